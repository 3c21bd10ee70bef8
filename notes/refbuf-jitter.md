# refbuf: added jitter over budget with a minimum first stage (first cut)

**Seen.** The first cut of `posring_refbuf` had four inverters, NMOS/PMOS 0.84/1.68, 0.42/0.84, 0.6/1.2 and
1.5/3 um, all at L = 0.15. `benches/blocks/refbuf.sp` at tt_025C_1v80 (2 ns pad edges, REFB into the
kit's inv_4 and clkbuf_1 plus 4 fF) gave 3.3 uW, well inside 15 uW. Its added jitter was over the
0.3 ps budget: 0.39 ps rms thermal (impulse sensitivity) and 0.20 ps flicker over 10 kHz to 12.5 MHz
(quasi-static), so 0.44 ps in all. Both are estimates, not a noisy transient.

**Cause.** The pad's slow edge (0.9 V/ns at 2 ns) holds stage 1 in its high-gain region for about a
nanosecond, and any noise at its input moves the crossing by noise / slope. The per-node breakdown
showed stage 1 with 90% of the thermal variance and stage 2 with 7%. Stage 1 was small, so it had little
gm against its own noise, and its small gate area gave it high flicker noise.

**Fix.** Widen stage 1 and keep L at 0.15. Stage-1 variants measured with the same deck (tt, 2 ns):

| stage 1 N/P (um) | L | thermal | flicker | total | power |
|---|---|---|---|---|---|
| 0.84/1.68 | 0.15 | 0.39 ps | 0.20 ps | 0.44 ps | 3.3 uW |
| 1.68/3.36 | 0.15 | 0.31 ps | - | - | 4.0 uW |
| 1.68/3.36 | 0.30 | 0.38 ps | - | - | 3.0 uW |
| 3.36/6.72 (stage 2 0.84/1.68) | 0.15 | 0.22 ps | - | - | 5.9 uW |
| 5.04/10.08 (stage 2 1.26/2.52) | 0.15 | 0.19 ps | 0.08 ps | 0.20 ps | 7.8 uW |
| 6.72/13.44 (stage 2 1.68/3.36) | 0.15 | 0.17 ps | 0.07 ps | 0.18 ps | 9.8 uW |

The thermal variance fell about as W^-0.85. At L = 0.3 the thermal part grew, because stage 1's gain and
speed fall faster than its noise. The cell takes the 5.04/10.08 um row, with stage 2 at a quarter of
stage 1. That gives 0.20 ps against 0.3 ps and 7.8 uW against 15 uW. The 8x row buys 0.02 ps for 2 uW more.
Both figures depend on the pad edge: with 1 ns edges they fall, and 2 ns is the worst case.
