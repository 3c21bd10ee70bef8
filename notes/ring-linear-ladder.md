# Ring: identical tri-states step 23 to 45% in the lowest bands

**Seen.** The first cut had four identical tri-states in every stage (NMOS 1.0 um, PMOS 2.0 um, L 0.15) on
an AOI with fine branches: band steps at tt were 23, 32, 45, 28% over bands 0..4, then 10, 11, 13, 8%
(139 MHz to 886 MHz), and the fine range, far under the step, left negative overlaps everywhere.

**Cause.** Band b adds a tri-state to one stage at a time (stage (b mod 4)+1), and the period is the sum
of the stages' delays, each as 1/drive. Within a group of four bands the period falls linearly and f = 1/T
rises convexly; with identical tri-states the first group multiplies a stage's drive by 2.2 and its steps
spread 16 to 51% of f0, while the last group's are 5%.

**Fix.** Tri-state j (j = 0..3, the one that band group j adds) grows about 1.5x a group: NMOS/PMOS
0.42/0.84 um at L 0.2, 0.42/1.3, 0.6/2.2, 1.0/4.2 um at L 0.15, identical across the four stages. The
ladder is near-geometric: steps of 11 to 15% in groups 0 and 1 and 8 to 11% in groups 2 and 3 at tt,
193.6 MHz (band 0, fine 0) to 1115 MHz (band 16, fine max), least overlap 41% of a step over 300..600 MHz
(ss_125C_1v71: 145.6 to 817.8 MHz; ff_n40C_1v89: 252.0 to 1500 MHz).
