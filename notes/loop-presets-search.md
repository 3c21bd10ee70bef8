# Loop: the early-run search kept the transistor loop from settling

**Seen.** With the logic's early-run search and sigma-delta in place, the loop bench from the former
presets (band 9 word 122 at tt, band 13 word 83 at ss, band 6 word 146 at ff) ended unlocked at every
corner. At tt the fine word sat at 122 with e held at a fixed point near -77 ps for ten periods and more,
then at 121 with e near +156 ps for as long, and the cycle never repeated within ten periods. From the
slow pattern at ss (word 82) the ring still ran early in the loop, the search stepped the word down to 58
and back up to 98, and the run ended in a false lock at e = -606 ps with a period of 23 cycles
(count_error 1).

**Cause.** The search doubled the step on every run of more than eight decisions of one sign, in
tracking too. At this ring's fine step (0.4% a pattern, with runs of up to ten words that drive the same
lines) each pattern holds e on one side for more than eight periods, so the search started again at
every turn and overshot by words. The loop delay of about three periods adds to the overshoot.

**Fix.** The search is armed by a load (start, a hop) or a relock, and disarmed at the turn that brings
its step back to one unit; in steady tracking the shift-k loop alone acts. The tt preset is the slow
pattern (word 121), so the ring is captured within four periods, and the run is 2 us. With these the loop
bench at tt gives locked = 1, count_error 0, spur -30.15 dBc; at ss from word 83 and at ff from word 145
every count holds (count_error 0) but e has not settled after 2 us, and word 82 at ss still slips.
A smaller fine step (the note "Ring: a switched-capacitor fine DAC") is what the search rule was sized for.
