# Logic: the drift past two bands lags on words of the same lines

**Seen.** In the logic bench's drift past two bands (tt, N = 24, stage delays up 25% and back over
2 ms) LOCK fell in the 8 periods after one hop and was low at the end of the ramp, and 516 locked
periods lay more than 0.05 T from the balance point. With the probe of an early run
(notes/rtl-lock-pinned-run.md) LOCK is held across the three hops and to the end, but 543 locked
periods lie off the balance point, and two of the three hops land outside (theta, theta + 40 ps).

**Cause.** Every one of the 543 is on the slow side, in the first leg (7.6 to 8.1 ms, then a few
tens near 8.9 and 9.2 ms), with e up to about +20 ps, 100 ps late of theta. The ring slows by
about 0.001% a period and the shift-k loop follows at most 1/32 LSB a decision (0.0016% a
period), so it keeps up only where each word moves the ring. In band 11 the encoder table gives
the same lines to runs of three or four words once in each cycle of rank 3 (words 350 to 353 all
drive 67b777, 369 to 372 drive 77b777), and the loop needs 32 decisions for each of them, while
the drift moves the ring 0.03% a word of them. The table comes from rtl/posring_enc_table.*, which
is made from the ring's measured steps and is not changed here.

**Tried, not adopted.** A climb on a late run beyond RUN_LIMIT with LOCK high (one LSB a decision
with the sigma-delta on, the loop delay given back at the first early decision) took the drift
case to 2524 locked periods off the balance point, and every ramp rose with it (tt, N = 12 from 0
to 353, ff, N = 24 from 8 to 1079), because the climb's steps after a hop's step back and its
overshoot on the big steps at ff left e 100 to 200 ps either side of theta. A shift-k loop that
steps a whole LSB while fine_q and the word above it give the same lines brought this case to
106 off the balance point with one landing outside the window, but the drift past one band rose
from 2 to 409 (e -343 to 148 ps), ss at N = 24 from 5 to 124, and 8 to 11 locked periods came out
with e over 0.05 T. The case stays failing and listed.
