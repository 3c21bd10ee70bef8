# CI: the tracking-bank ring ran past CI's 120 minutes

**Seen.** The first CI run of the design with the tracking bank (commit d1cf6d8) did not end within
CI's 7200 s; it printed the project's own tests (5 passed) and no sign-off row. A clean-clone `.ci/run`
of the same commit, stopped after 45 minutes, showed where the time goes: `signoff run` starts the runs
in the order of the locked rows, so the first eight (the loop bench at three corners, the standby bench,
the agree bench at three corners and the model bench at tt) held the eight cores for their first 45
minutes, and the flow bench, whose rows come last, starts only when every other run has started.

| run, tt, on the bank design | CPU in the sign-off run (8 runs on 8 cores) | before the bank |
|---|---|---|
| the characteriser's timing path (inject, advance, the flips after each sign) | about 28 minutes | about 17 (advance 660 s) |
| of it, the advance run | 864 s | 660 s |
| the characterisation of a loop or agree run | 42 minutes | |
| standby bench | 19.6 minutes | 12.8 to 17 |

A time point of the timing path's deck costs about a quarter more than before the bank (the extraction
has 389 MOSFETs and 1,333 capacitors), the flips after each sign of the previous decision (review R49)
added two 24-period runs and their bisections to every characterisation, and the logic for 57 lines
made the flow bench 43 minutes of wall on 2 threads. Nine characterisations run in every CI (the loop,
agree and model benches at three corners), each bench its own, so the timing path alone is about 250
CPU-minutes of the run.

**Fix.** Each bench still simulates what its own figures need; the runs that give them are cheaper.

- *The advance run, two periods a side.* The ring takes its whole advance in the injected cycle, so each
  measured injection now follows its capture by two ring periods in place of three. At tt, from the same
  start and inject runs, every advance of the table moved by at most 0.035 ps (at e = -146.6 ps: 7.355
  against 7.390 ps) in 0.75 of the time.
- *KLU from the sparse solver's operating point.* The timing path's latches (the pulse generator's RUN,
  enable and stop latches and the detector's) are bistable. Started from rest, KLU settled them elsewhere:
  at tt EN stood high and the ring at its balanced point (every stage near 0.85 V), so the ring started
  8.4 ps apart from the sparse solver's run and LATE moved once more in the inject run. The characteriser
  now solves the operating point once with the sparse solver and starts every timing-path run from it
  (.ic on every node), solving with KLU. From there the start run's edges lie within 0.58 fs of the
  sparse solver's, the advance table within 0.016 ps (0.07 ps at its first point), and the runs take
  about a fifth less time (inject 318 s against 388, precede 101 against 124, side by side).
- *The ring bench's band ends.* The nominal run measures the ends of the bands that may hold part of 300
  to 600 MHz (the set widened until a band outside bounds it on either side, as a sample's), band 0's and
  the top band's, and no longer the bands between that no figure reads; `make ring-tables` measures
  every band.
- *The fault test of the bank* runs its 36 unit steps as four chained runs side by side (each step within
  one run): 2.3 minutes of wall against 6.6, the same steps (0.83 to 1.12 of the median at tt on the
  unpatched extraction).
- *The ring bench's step runs* measure three periods a code in place of four, as ring_lsb reads the unit
  steps at the lock codes. At ss (signoff sim, beside the characterisations here) the nominal run read
  fine_step 0.082% against 0.085% with four periods, at the same carry (band 14, fine 191 to 192, into
  rank 7), every band's largest step within 0.005% of the four-period run's, and range, overlap and
  fmax unchanged (104.89 MHz, 22.6%, 610.36 MHz), in 1279 s of wall against 1691 s.
- *The flow bench* runs on 8 threads. It starts last, when the other runs are ending and leave the cores
  free. flow/run.sh on 6 threads on d1cf6d8's RTL, beside the characterisations here (host load 10 to
  14), took 33.6 minutes of wall and 103 CPU-minutes: synthesis 1.3 minutes, placement 3.8, CTS 0.8,
  global routing 4.8, detailed routing 20.0, reports 1.3. It routed with 0 DRC markers and 0 antenna
  nets, setup slack -0.151 ns at ss_100C_1v60 and 1.789 ns at ff_n40C_1v95, hold 0.247 and 0.084 ns
  (signoff/pending, flow_setup).

At tt, the loop bench's characterisation (band 13 word 236, no noise runs) with these changes read the
same tables as before to the digit but for the advance rows (within 0.035 ps) and the flips after each
sign (-92.81 and -92.82 ps, within 0.01 fs), in 1505 CPU-seconds against 1710 with KLU and three
periods a side, side by side at a host load of 10 to 14; the committed characteriser took 2049 CPU-seconds in the
loop bench run of 53bd59a at another load.

The model tables (`make model-tables`) are made again with this characteriser, since their headers name
it, from the model bench runs of da36d44: against the tables before, the advance curve moved by at most
0.035 / 0.044 / 0.066 ps at tt / ss / ff at the same e (0.014 to 0.027 ps rms), the inject rows by at
most 0.01 ps and the flips after each sign by under 1 fs. Each corner took 64 minutes of wall, the three
side by side, against about 98 before. `model/bench_tables` now runs the bands' stage runs two at a time (`--procs 2`), the same rows in the
same order, and each run's CPU is read from its own rusage so runs side by side count apart.

**Tried and not adopted.**

| change | what moved |
|---|---|
| 100 time steps a period in the advance run in place of 200 | the free ring's period from 1669.01 to 1670.33 ps, 0.08%, one and a half units of the bank |
| the inject run's early separations every 16 ps from -80 ps in place of every 8 (29 injections against 46, 13,050 time points against 19,960) | the flip's bracket from 6.1 to 30.5 ps wide, about -106.4 ps against -92.9, and the regeneration time constant from 58.3 to 271.7 ps |

**The run of 1f85eda.** A clean-clone `.ci/run` with these changes (empty HOME, 8 cores, nothing beside
it): the first eight runs took 22 (standby) to 61 minutes, each characterisation of the timing path about
34 minutes (its advance run 527 s against 864), the ring bench's nominal runs and samples started 59 to
81 minutes in, the detector runs 82 to 92, the logic bench 94 and the flow bench, last, 94. The flow
was still in detailed routing at 104 minutes, so the run is over the 100 minutes a landing may take.
Every bench that had ended met its rows but relock and logic_bench, which are pending (README).

**Still open.** What is left
changes what a run measures or how the characteriser plans its runs:

- the inject run folded into the advance run. The model now takes the injection from the advance table
  and reads the inject run's rows only for the flip's bracket, the regeneration time, stage 5's output at
  a capture (which places the advance run's and the precede runs' captures) and the agree bench's held
  period. The advance run's measured injections give the same quantities after a capture two periods
  before, so one run could serve both if its captures were placed from the start run alone; about 5
  minutes a characterisation of the nine;
- the agree bench's first step at edge 4 in place of 6: the transistors' held e settles by edge 2
  (-35.8, -35.6, -35.5 ps in an agree bench run by signoff sim at tt), the model's by edge 5, so the
  model's drift would enter the figure; about 4 minutes a corner;
- the ring bench's mismatch samples and whole-bank sweep at two periods a code.

**The run of 0270e90.** The clean-clone `.ci/run` of 0270e90 (the drawing of 4de0aa2, the pulse
generator of e2a7c75, the tables of 660c691, and signoff/posring_range.toml run beside posring.toml
from the start) took 6936 s and 829 core-minutes and was green; the CI run of 660c691 took 7131 s.
From a monitor that looked every minute: the first eight runs of posring.toml took 49 to 65 minutes
(the standby bench 21), the ring bench and its samples started 57 to 78 minutes in, the detector runs
79 to 89, the logic and flow benches 90 and 91. Every run but the flow's had ended 97 minutes in; the
flow bench ended 112 minutes in (21.5 minutes of wall, 102 CPU-minutes on 8 threads), and the faults'
phase took 227 s after it, the bank fault's test on the clean and on the patched drawing one after the
other. posring_range.toml's two runs (its loop bench 50.4 CPU-minutes, ring_ends 9 minutes) ended 62
minutes in.

Two cuts were tried on that run's times and not adopted. The bank fault's steps in eight chained runs in
place of four took 90 s against 109 s for one invocation on an idle host, and moved the steps' ratios to
the median by up to 0.01, for 40 s of the run. The flow's floorplan at 30% and 0.40, side by side with
the committed 35% and 0.45 (flow/run.sh on 2 threads each on the RTL of 660c691), read global routing
in 12.8 against 11.3 minutes and the first iteration of detailed routing in 4.6 against 5.1 minutes.
A schedule with more runs side by side (signoff run -j) would start the flow bench earlier. A
processor-sharing estimate from these runs' times gains about 1 minute at -j 9 to 12 and about 9 at
-j 14, where 17 runs share the 8 cores from the start, so that each takes about twice its wall time
here, past the model bench's 75-minute time-out; it was not tried.

**The run of f13132f.** The clean-clone `.ci/run` of f13132f (the drawing, tables and benches of 0270e90;
since then only the ring bench's unit-step runs, a unit deck and a make target's script changed, none
of which a CI row runs) took 3581 s and
435 core-minutes and was green, on a host of this kind about 1.9 times faster than that of 0270e90, with
the same figures in every row. From the times of the files each run wrote: the first eight runs of
posring.toml took 34 to 38 minutes (the standby bench 11), the ring bench and its samples ran 34 to 47
minutes in, the detector runs 42 to 47, the logic bench 46 to 50 and the flow bench 46 to 57 (11.1
minutes of wall), and the faults' phase took 92 s. So the whole run is inside the 100 minutes a landing
may take on the faster host and over it on the slower; on a host 2.4 times slower than the faster one it
would be about 143 minutes, past CI's 120.
