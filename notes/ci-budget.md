# CI: four times its core-minute budget

**Seen.** The clean-clone `.ci/run` of 58275e6 (empty HOME, 8 cores, nothing beside it) took 60.3 minutes
and 409 core-minutes, against 30 minutes and 120 core-minutes. Its spec phase packed the machine well
(51.8 minutes for about 400 core-minutes of runs), so the wall time follows the core-minutes.

| bench | runs | CPU-minutes a run | core-minutes |
|---|---|---|---|
| agree | 3 corners | 30 to 33 (characterisation 10, transistor deck 22) | 95 |
| ring | 3 corners, 5 samples | 21 a corner, 7 a sample | 99 |
| loop | 3 corners | 27 to 32 (run A 9.6, B1 2.7, B 16) | 87 |
| model | 3 corners | 18 to 19 | 55 |
| detector | 3 corners, 10 samples | 3.2 to 3.7 | 45 |
| standby | tt | 17 | 17 |
| logic | one | 3.5 | 3.5 |

The times are those of the run folders, one ngspice process a run.

**Cause.** The rows are transistor runs of the whole chip or the ring at every corner, and a time point
costs what the devices cost. A 60 ns stretch of the standby deck at tt (585 MOSFETs, 3,852 equations,
because every kit MOSFET has its body network and series resistances) took 7,235 points and 24,175 Newton
iterations, 3.3 a point, and 102 s: 72% in device evaluation, 12% in factoring and 5% in solving. On the
first 30 ns of the agree deck at tt, relaxing reltol to 2e-3 or 5e-3 (with KLU) saved 2% and 5% of the
iterations, ngspice's bypass saved 18% of the CPU and, with KLU, gave another count of stage-4 edges
(18 against 17), so neither is used, and Debian's ngspice 44 took 40.0 s against 42.6 s for the installed
ngspice 45, so the build is not the cause.

**Fix.** The agree bench's transistor deck solves with KLU. The deck of the sign-off run of 58275e6 at tt,
run again with KLU, gave INJN's edges to 1 fs and stage 4's within 0.155 ps over the start, and within
0.007 ps from the first phase step on (0.0001 ps from 320 ns), so phase_step_error_pct reads as before
(its last digit is 0.015 ps of a 150 ps step). A 30 ns stretch of it took 35.3 s against 45.4 s side by
side. The project's own tests (about 5 CPU-minutes) run beside sign-off in `make test`. The clean-clone
`.ci/run` of 34ca28e (empty HOME, 8 cores, nothing beside it) took 56.0 minutes and 400 core-minutes,
its spec phase 3106 s and its faults' phase 196 s, and every figure read as in the run of 58275e6. The
agree deck took 866 to 987 CPU-s a corner there, against 1314 at tt before, and the agree bench 80.5
core-minutes for its three corners against 95.

**Tried and not adopted.**

| change | speed | what moved |
|---|---|---|
| KLU in every transient of model/characterise | a deck run side by side: inject 130 s against 174, stages 70 against 80 | every edge of a given deck within 4 fs, but the band-end run (ends0, 24 to 35 steps a period) takes another time grid after a line change and its edges drift apart by up to 11 ps; the runs after it are sized from its reading, and the input-slew slopes moved by up to 45% (band 11, stage 1, rising delay: 0.933 against 0.643). Model bench at tt: jitter_ps 3.370 against 3.106 (jitter_det_ps 1.959 against 1.457, the random estimate 2.743 against 2.742), track_bw_mhz 0.0672 against 0.0723. Agree bench at tt: 8.81% against 6.59%, its reference period following the characterised one (39930.6 ps against 39937.4). The loop bench at tt: the same row figures (locked 1, count_error 0, spur_dbc -36.76, power_mw 1.397, start_error_ps 497.9), spur_inband_dbc -35.39 against -35.55, tie_rms_ps 7.6 against 7.5 and settle_us 2.800 against 3.080 |
| KLU in the standby deck | 636 CPU-s against 810 at tt | at tt the same CLKOUT edges (within 1e-5 ps) and power (7.25593 uW both); at ss_125C_1v71 a Newton step of the operating point overflowed the body expression of the pulse generator's kit resistor (xpulse.xrd), ngspice printed the error and the run failed |

The characteriser's KLU trial shows how much the model's deterministic figures move with the time grid of
its runs: a quarter to a third of jitter_det_ps, 7% of the tracking bandwidth and 2 points of the
agreement. KLU there waits for the next remaking of every table (from the extracted ring), where every
figure moves anyway.

**Still open.** Earlier attempts made each bench cheaper with its figures unchanged
(notes/detector-bench-cost.md, notes/loop-run-time.md, notes/standby-bench-cost.md,
notes/model-bench-cost.md, notes/ring-bench-cost.md). What is left would change what a bench measures:
fewer measured periods a ring code (about 9 core-minutes), fewer settling periods before the agree
bench's steps (about 8), the ring's 600 MHz windows out of CI (about 9), the model's noise runs only
where jitter is judged (about 5). Together with KLU in the characteriser (about 20) that is about 50
core-minutes, so the rows as they are benched cost about 350 core-minutes on this host, nearly three
times the budget. Reaching 120 needs benches of another kind, such as the ring's steps predicted from rank weights
measured in one run a band, the detector's flip found from the latch's early imbalance instead of a
bisection, and decks that hold only the blocks a row reads, with their next stages as loads. The budget
stays pending.

**Run of bb544b8.** The clean-clone `.ci/run` took 74.6 minutes and 471 core-minutes on 8 cores (spec
phase 4125 s, faults' phase 249 s with three faults, the drawn ring's configuration 19 s of spec). The logic
bench now takes 11 CPU-minutes, because a cold start with the hop table over five bands runs 7.6 ms of
model time, and as the last row it runs alone at the end of the spec phase. The ring bench drives every
line from its own tb_drv (16% more devices) and no longer reads the 600 MHz windows (about a fifth less a
nominal run), and the model bench runs its noise runs at tt alone.

**Run of d13bcab.** The first clean-clone `.ci/run` with the drawn ring's extraction in every bench that
holds the ring took 68.6 minutes and 466 core-minutes on 8 cores (spec phase 3845 s, faults' phase 166 s,
the drawn ring's configuration 12 s of spec). The ring bench's nominal run at tt took 26.6 minutes beside
other work against about 12 on the schematic, and the loop bench 31.8 to 33.3 CPU-minutes a corner, yet
the whole run was shorter than that of bb544b8; how the benches shared the machine was not analysed.


**Run of bef5e83.** The clean-clone `.ci/run` took 74.0 minutes and 467 core-minutes on 8 cores (spec
phase 3963 s, faults' phase 387 s, the drawn ring's configuration 24 s of spec), green. The detector bench
now takes its codes from the committed tuning tables, the logic bench runs 78 cases in about 10
CPU-minutes, and the faults' phase took 221 s more than in the run of d13bcab, which passes its 5 minutes;
which fault's test took it was not analysed. The logic's stock flow, one run of 113 CPU-minutes, is not in
CI yet.
