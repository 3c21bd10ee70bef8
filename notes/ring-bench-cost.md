# Ring bench: 180 core-minutes of CI for eight runs

**Seen.** In the clean-clone CI run the ring bench took about 180 of the run's 376 core-minutes: three
corners and five mismatch samples, each run starting up to four ngspice processes that signoff counted
as one core, beside the loop and detector runs on 8 cores.

**Cause.** Three things added up. The runs oversubscribed the machine, so every process ran slower
than it would alone. Every mismatch sample measured all 34 band ends from rest, though its only row
(fine_step_mismatch) reads the fine step alone. The transition runs measured 398 fine words at tt where
the ring sees 342 line patterns (greedy words often share one), and gave each word 4.6 estimated
periods where 4.2 hold its settling, the wait for an edge and two measured periods.

**Fix.** `benches/ring/ring.py` runs one ngspice process at a time. The band ends are chained like the
transitions, fine word 0 and then the band's fine maximum in one run a band from rest, five periods
each as before; the time step is a 50th of the shortest period the ladder estimate allows, and a band
that runs faster than that is run again at its own step. A sample ($SIGNOFF_SEED set) measures the ends
of the bands that may hold 300 to 600 MHz (two periods each, to choose the bands and size the runs),
widened until a band outside the range bounds them on either side, and prints fine_step_pct alone.
Each line pattern is measured once, with its run sized at 1.03 times the period linear in f between the
band's ends and 1.1 periods of margin, and KLU solves the matrix (10 to 13% faster than SPARSE, the
same periods to six digits).

| run at tt (machine loaded with other work, load 5 to 9 on 8 cores) | time points | CPU | wall |
|---|---|---|---|
| nominal, before (two processes at a time) | 138,080 | 492 s | 4.9 min |
| nominal | 106,739 | 369 s | 6.6 min |
| sample 1 | 93,604 | 321 s | 6.0 min |

With three corners and five samples that is about 45 core-minutes of CI.

With the nine-line fine DAC the step runs moved to 100 time steps a period and four periods a code
(notes/ring-fine-step-resolution.md), and they measure the carries of rank 5 and up in every band over
300 to 600 MHz and a 24-word window at 600 MHz: 161 to 211 line patterns. A corner then takes 9.6
CPU-minutes at tt, 9.1 at ss_125C_1v71 and 12.2 at ff_n40C_1v89, one ngspice process at a time.

**Figures.** On the same cells the nominal run at tt reads fmin_mhz 193.76 (193.58 before), fmax_mhz
1114.01 (1115.40), overlap_pct 40.9 (40.7) and fine_step_pct 2.290 (2.213); sample 1 reads 2.394
(2.254). The band ends moved by 0.1% and the steps by up to 0.14 points, which is the bench's own
scatter: with two periods a code at 50 steps a period a reading moves by about 0.05% of f with the
time grid's phase. Band 4's largest step (fine 192 to 193) read over ten periods at 50 steps is 2.213%
at tt (2.228% at 200 steps) and 2.33% in sample 1, between the two benches' readings. A fine step near
the 0.4% limit, and the 0.04% that the lock codes are to reach, needs more periods a code or more steps
a period than this bench gives.
