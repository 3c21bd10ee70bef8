# Loop: "settled" must accept the bang-bang limit cycle

**Seen.** The first loop that held lock at tt (band 9 from word 127 of the table then committed) toggled
between two line patterns in a cycle of eight periods, e running -75 to +167 ps, every period 24 cycles,
LOCK high; the loop bench's first rule for "settled" (means of the first and last five of the last ten
periods within 10 ps) read 74 ps and printed locked = 0, and its rule that every e lie above 0 failed too.

**Cause.** With a fine step of about 0.4% at 600 MHz (LSB_e about 165 ps against the 15 ps planned), the
bang-bang loop's steady state is a limit cycle longer than five periods, so half-windows differ; and e is
measured between the 50% points of S4 and INJN, where injection still acts a little below zero (the two
NAND3 inputs' edges overlap: the early e converged to -75 ps rather than running away).

**Fix.** The bench calls e settled when its envelope has stopped moving: the least and largest e over the
last ten periods within 10 ps of those over the ten before. e_min_ps and e_max_ps are printed beside the
spur, and the spur row stays pending: the limit cycle's size is the fine step's, which the sigma-delta dither
and a finer ring are to cut (signoff/pending).
