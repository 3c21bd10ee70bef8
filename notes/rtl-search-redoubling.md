# Logic: the early-run search doubled again after every turn

**Seen.** With the fine DAC ring (LSB about 0.05% at the 600 MHz codes) the model at tt, preset band 11
word 94, k = 4, never settled: over the last 1000 periods e ran from -802 to +430 ps and the fine word
from 70 to 110, with LOCK high and 23 to 25 cycles a period. With the search capped at one LSB a
decision e still ran from -309 to +83 ps, the word swinging 89 to 97 in a cycle of about 30 periods.

**Cause.** The search is armed by a load and disarmed only at the turn that halves it back to one unit.
After each turn the loop's own run of one sign (e integrates by N times the ring's error while the ring
is outside the injection's reach) is longer than eight decisions, so the step doubled again before it
could halve to one unit, and the search never ended. With the old 0.4% LSB the turns came sooner.

**Fix.** After its first turn the search only halves (posring_track, tests/rtl/tb_track.sv). The model
then locks at tt with e -91 to -70 ps. At k = 4 the tracking bandwidth at ss came out 1.04 MHz against
the 1 MHz limit, so SHIFT_K resets to 1 (k = 5): model at tt jitter 3.0 ps, tracking bandwidth 0.16 MHz;
at ss 3.4 ps and 0.61 MHz (model bench runs on the tables of that day's signoff sim runs). tb_ctrl's
drift case slows the ring over 8000 periods instead of 4000, because at k = 5 the loop follows at most
one LSB in 32 periods.
