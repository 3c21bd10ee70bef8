# Logic: a hop's walk took decisions made on the old band's lines

**Seen.** In the logic bench's hop ramps the walk after a hop stepped the landing code down before
the ring had run on it. At tt, N = 24, the hop from band 12 word 423 loaded word 103 of band 13,
and the two early decisions that followed took it to 101. The third decision, the first made on
the new lines, was late (e -1 ps), and the walk climbed to 109 before stepping back to 105. Four
locked periods after that hop lay more than 0.05 T from the balance point (15 at ss, N = 24, and 4
in the drift past one band).

**Cause.** The lines follow a hop through the clk_pre handshake, 16 to 24 ring cycles after the
clk_ref edge that loads the code, so they change late in the period after the hop. The decision
taken at that edge and the next one read periods run on the old band's lines, near the balance
point of the old band's limit cycle. The walk from the landing took them as its own and stepped
slow of the landing.

**Fix.** posring_track lets land_wait decisions pass after a hop's load (2 from N = 18 up, 3 below,
where the handshake takes up to two periods) before the walk steps. The walk's sigma-delta stays
off meanwhile, so the lines hold the landing code.

| case (posring_cases on the committed tables, walk step back 4 LSB) | before | after |
|---|---|---|
| hop_ramp_tt_025C_1v80_n24: locked periods off the balance point | 4 | 1 |
| hop_ramp_ss_125C_1v71_n24 | 15 | 1 |
| hop_drift_tt_025C_1v80_n24 | 4 | 0 |
| hop_drift_two_tt_025C_1v80_n24 | 10 | 11 |
| landings outside (theta, theta + 40 ps) | 7 of 9 hops | the same 7 |

The landings do not move, because the landing's period runs on the landing code either way. They
miss the window by up to 17 ps early and 50 ps slow because the table gives a whole word 0 to 1 LSB slow of the match
(up to 59 ps of e a period at tt) and was measured at calibration, before the ramp moved the ratio
of the bands.

**Tried, not kept.** The hop table measured at the words where tracking hops (fine_max - MARGIN
going up, MARGIN going down) and no HOP_SLOW, in place of the rails with a landing MARGIN + 2 words
from the code: the tt landings came to -26 and -27 ps (from -32 and -1), but ss, N = 12, landed at
-160 ps against (-133, -93 ps), ff, N = 24, at theta itself, and the hop cases failed 11 checks
against 8.

tb_track checks that two decisions after a hop's load pass with the landing code held, that the
third walks, and that a load that is no hop walks at once.

With the walk's step back at 2 LSB (logic bench by signoff sim at 8128f09) the hop ramps read the
same, but the drift past one band has 10 locked periods off the balance point and the drift past
two bands 25, with LOCK low at the end of its ramp.
