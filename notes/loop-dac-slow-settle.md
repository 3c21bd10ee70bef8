# Loop bench: the fine DAC ring does not settle within the 2 us run

**Seen.** On the fine DAC ring the loop bench keeps every count at every corner, and the spur is -38.1 dBc at
tt and -38.4 dBc at ss, but no corner ends locked. At tt the ring starts 522 ps early, slides late at 10 to
30 ps a period for about twenty periods, and the early-run search moves the word from 94 down to 90; after
capture the word hunts over 90 to 95 with a cycle of about 1.2 us, and LOCK rises at 1.5 us while e still
moves (-189 to -84 ps over the last ten periods). At ff e settles at -19 to -11 ps within 0.6 us, but the
word moves from 232 to 233 only, LOCK stays low, and the spur reads -29.15 dBc (loop bench by signoff sim,
schematic, presets 11/94, 13/344 and 8/232).

**Cause.** The preset word sits within a few LSB of the lock word, so the start's slide is slow and long
enough to arm the search, which overshoots by several words. After the first turn the search only halves
(notes/rtl-search-redoubling.md), and at k = 5 the tracking moves one LSB in 32 periods, about 1.3 us. The
model shows the same hunt over the first 3 us at tt and settles later. A preset 4 or 8 words slow of the lock
word makes it worse in the model (LOCK held from 5 and 10 us instead of 1.7 us).

**Tried.** (1) Presets 4 and 8 words slow of the lock word, in the model: LOCK held from 5 and 10 us
instead of 1.7 us. (2) A search that may double until its second turn: in the model at tt the word then
swings over 91 to 97 and the jitter is 53 ps. (3) A preset load that arms no search, with a 2.4 us run: on
transistors e settles within 4.4 ps at tt (-96 to -87 ps) and 8.3 ps at ss, the spur is -33.4 and -34.7 dBc
and the in-band time-interval error 1.7 and 2.7 ps, but LOCK is not high through the last ten periods, and in
the logic bench three cases of the reference stopped at standby entry in preset mode no longer relock
(loop bench by signoff sim on a copy; not adopted).

(4) The specification's two runs with the settling run in ngspice on a behavioural ring (B-source stages
fitted to the ring bench's periods about N = 24) and the behavioural divider, the other blocks
transistors. Three things were met. Stages that switched over 0.08 V stalled the operating point through
the pulse generator's start latch (over 10 CPU-minutes for 30 ns); 0.3 V cured it. Taps without the
transistor tap's 100 ps from S4 to TAP4 locked the loop about 115 ps late of the transistors; fitted taps
cured that. But the ring's injection was not fitted: it slid into capture in 4 periods where the
transistors take about 20, then decided late for the rest of 4 us at tt (word 94 to 97, e +49 to -13 ps),
and at ss it stood at e = 11.3 ps on words 346 and 347, which drive the same lines. It cost 16 to 18
CPU-minutes a corner at 100 steps a cycle (loop bench by signoff sim on copies). Set aside for the model,
whose stage 5 is the injection table measured at the corner (R5). (5) On that run the early decisions of
the start's slide were kept from disarming the search: at ss the search then hunted with e over -520 to
+148 ps and LOCK high, and in the logic bench three standby-entry cases no longer relocked (52 failed
checks against 45); not adopted.

**Now.** The loop bench is the specification's two runs: the settling run on the model, characterised
at the corner from the preset code, then ten reference periods on transistors started in lock at the
model's word and e (benches/loop/loop.py). The model settles at every corner within 20 us. The whole
transistor run of 2 us stays as `make loop-full`.
