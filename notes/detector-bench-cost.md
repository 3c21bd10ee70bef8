# Detector bench: 60 core-minutes of CI for thirteen runs

**Seen.** The clean-clone CI run spent about 60 core-minutes on the detector bench (three corners and
ten mismatch samples), against 30 in the CI budget. After the first fix below a run still took 5.1
CPU-minutes at tt on the developer's host, about 65 for the thirteen runs against a target of about 20.

**Cause.** Each run started up to two ngspice processes while signoff counted it as one core, so beside
the ring and loop runs every process ran slower. Each code also started one process for the flip search
and another for the start search, from the same snapshot. Then the phase runs themselves were longer and
more numerous than their figures need. Every phase run went on 0.8 ns past the pulse, where only the
flip runs read LATE. The brackets were 300 ps (flip) and 80 ps (start) wide, about answers that lay 25
to 51 ps and -3 to 11 ps from e = -d at the corners and in the samples. The calibration run went about a
ring period past its last edge, and the 24 static control lines each had a tb_drv (96 of the deck's 610
MOSFETs) holding a DC level.

**Fix.** The bench runs one ngspice process at a time, two a code (the code and calibration run, then
every phase run from its snapshot). The static control lines are DC levels through 1 kohm and 5 fF, as
in the loop bench. The calibration run ends 0.25 ring periods and 0.45 ns after the latest time its
sampled stage-4 edge can fall, where it went a whole period further. The restart run and the
start-of-injection runs end 0.2 ns after stage 5's free-running edge. A flip run ends 1.5 pulse widths
after the pulse, and is run again with twice the wait while the bbpd's latch (q, qb) is unresolved or
LATE is off its rail at the end. No run needed that at the three corners or in the samples, and at ss a
fixed wait of 0.5 ns needed it five times in 24 flip runs. The flip bracket is 0 to 75 ps about e = -d
(six steps) and the start bracket -15 to 25 ps (five steps), both ending 1.2 ps wide as before, and a
bracket that does not hold its answer moves by its own width and is bisected again (twice at most), so a
sample far from nominal costs runs instead of failing. A code takes 13 runs instead of 16. The phase
runs solve with KLU, which gives the same edges to 1e-15 s and the same thresholds in a third less time
on a phase deck run alone (4.8 CPU-seconds against 7.2, side by side).

| run (signoff sim, `--samples 0`) | corner | runs | thresholds N = 12, 18, 24 (ps) | CPU |
|---|---|---|---|---|
| before | tt_025C_1v80 | 48 | 34.22, 28.11, 24.53 | 361 s |
| control lines through 1 kohm | tt_025C_1v80 | 48 | 34.24, 28.11, 24.51 | 304 s |
| and the short runs above | tt_025C_1v80 | 48 | 34.24, 28.11, 24.51 | 251 s |
| and the narrow brackets, flip runs 1.5 pulse widths | tt_025C_1v80 | 39 | 34.75, 27.39, 24.92 | 165 s |
| and KLU on the phase runs | tt_025C_1v80 | 39 | 34.75, 27.39, 24.92 | 182 s |
| before | ff_n40C_1v89 | 48 | 40.17, 26.08, 22.34 | 326 s |
| after, without KLU | ff_n40C_1v89 | 39 | 39.46, 26.49, 22.73 | 183 s |
| after | ff_n40C_1v89 | 39 | 39.46, 26.49, 22.73 | 179 s |
| before (the sign-off run of 1345e33) | ss_125C_1v71 | 48 | 17.5 to 24.9 | not timed |
| after, without KLU | ss_125C_1v71 | 39 | 25.28, 18.03, 16.75 | 187 s |

The runs were made on the developer's host beside other work (load 6 to 11 on 8 cores), the first two
side by side and the fourth beside the 100-step run below, so the CPU times compare only roughly. The
KLU run's phase runs took 118 CPU-seconds against 141 in a run without KLU made just before it on the
same cells, and its code runs took more, with the host busier. The thresholds move by up to 0.8 ps at
the three corners, under the brackets' 1.2 ps, because the last bracket's ends now fall on another grid
of e. The flip point at ff, N = 24, moved by 1.26 ps with the drivers alone, one bracket width, because
a bisection step that lands within a fraction of a picosecond of the flip point can turn either way.
LATE last crosses half the supply 0.20 to 0.40 ns after the pulse at tt and ff and up to 0.60 ns at ss
(the pulse is 280, 355 and 430 ps).

The drivers move the mismatch samples, because the values a seed draws for each device depend on the
whole deck, bench devices included, so the samples before and after are not comparable. The ten tt
samples now read (N = 12, 18, 24, ps):

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| N = 12 | 23.06 | 38.19 | 40.58 | 38.45 | 48.83 | 37.02 | 38.26 | 46.46 | 38.11 | 22.73 |
| N = 18 | 19.16 | 28.55 | 33.23 | 29.72 | 37.85 | 32.05 | 28.43 | 35.55 | 30.88 | 21.42 |
| N = 24 | 16.74 | 24.85 | 30.79 | 26.01 | 36.64 | 30.77 | 28.40 | 31.88 | 28.42 | 19.02 |

The nominal run and the ten samples (signoff sim with `--samples 10 -j 2`, load 7 to 10) took 1887
CPU-seconds, 2.9 CPU-minutes a run (1971 without KLU, with the same thresholds in every sample), so the
thirteen runs of CI take about 37 CPU-minutes on this host beside other work.

**Tried and dropped.** At 100 time steps a ring cycle the thresholds at tt read 57.83, 34.34 and 29.78
ps (106 CPU-seconds), so the runs stay at 200. KLU on the code and calibration runs stops the bench:
from rest ngspice reports a singular matrix at the pulse generator's node t1 (the earlier text of this
note said the bench used KLU; it never did).
