# Loop: a fast preset locks to the pulse's trailing edge (a false lock)

**Seen.** A loop run at tt from band 9, fine 136 (a pattern that free-runs just fast of 600 MHz in the loop)
settled at once with e = -733 ps (the ring's free-running edge 733 ps before INJN falls) and counted 23 or
24 cycles a period: the loop bench printed count_error = 1 and locked = 0.

**Cause.** With the ring fast, its stage-4 edge comes before the pulse; the next stage-4 rise then falls
inside the pulse, and stage 5, held high by INJN, falls only when INJN rises: the pulse's trailing edge
delays the ring by up to Wp each period, which holds a fast ring in a false lock, and slips a cycle now and
then. The bang-bang detector reads "early" there and steps the fine word down only one LSB every 2^k
periods, too slowly to leave within the run.

**Fix.** The loop bench starts on the slow side of the toggle point (benches/presets.sp: the lowest word of a
pattern a little fast, with the pattern below it a little slow), so the early decisions take it into the
slow pattern within 2^(k-1) periods and the phase slides late into capture. The count of every period is
checked, so a false lock can't pass as locked. The logic's present lock rule does not see this case.
Cold LOCK (a 1024-cycle count of 128N ± 1) is to catch it and is not built yet.
