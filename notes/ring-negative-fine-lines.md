# Ring: small fine lines that slow the ring

**Seen.** With small fine weights made by long devices (signal and control NMOS 0.42 um at L 1.2 to 2.0,
and the A2/B2 PMOS at 0.42/1.0 um), ranks 0 and 1 measured -0.28 to -0.03% of the period from band 9 up
at tt: a line high made the ring slower, against the control-line contract, and the encoder had a weight
it could not use.

**Cause.** Turning a line on also turns its PMOS (A2 or B2) off in the AOI's 3-high pull-up, which slows
the stage's rise by a fixed amount; a long-channel branch's gate and channel charge load the stage before
it; and the branch's small current saves less as the tri-states make the fall fast. Above band 8 the
fixed costs won.

**Fix.** The A2/B2 PMOS are at L = 4 um (their conductance in the stack is then about 1.5% of a signal
PMOS's), and the small branches are shorter (L 0.3 to 1.0 um) with both devices alike. Every line alone
is now positive in every band at tt (the least, rank 1 in band 16, 0.05% of the period); with its stage
partner on, a small line can still go slightly negative (notes/ring-fine-interplay.md).
