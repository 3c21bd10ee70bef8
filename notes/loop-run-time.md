# Loop: a transistor loop run costs about 25 minutes

**Seen.** The loop deck (355 MOSFETs of posring, 28 output cells of the logic, d_cosim) ran 300 ns in
5 minutes: about 8 ms a time step at 8.33 ps a step (200 a 600 MHz cycle), 1.6 us in 25 minutes.

**Cause.** The step count is set by the 200-steps-a-cycle rule; the cost of a step by the device count.

**Fix.** The 24 static control lines are driven through a standard cell's output resistance (1 kohm) and
a wire load instead of a 4-transistor output cell each (20% faster on a 60 ns test); the four enables
keep their tb_drv cells (RUN times the ring's start). The logic leaves reset 0.7 ns into the run and
REF's first edge is at 1 ns, so the ring starts at 201 ns. `.save` keeps only what the post script reads
(the first run held 2.4 GB). KLU solves the matrix: the tt run gives the same figures as with SPARSE,
and the first 300 ns run side by side took 152 s against 199 s.

**Tried and dropped: 100 steps a cycle.** The same run at tt with 16.67 ps steps took 12.8 CPU-minutes
against 22.2 at 8.33 ps (both beside other work on the machine), but it is another loop: the ring runs
about 0.1% slower, the first injection meets it 483.8 ps early instead of 515.8 ps, and the loop then
holds e near -13 ps with the fine word creeping (locked = 0) where the 200-step run settles into an
8-period limit cycle from -75.1 to +167.4 ps (locked = 1). The figures hang on the ring's frequency to
0.1%, so the loop keeps 200 steps.

**Tried and dropped: a shorter run.** At tt the limit cycle repeats from 842 ns and LOCK rises at
762 ns. The settling test compares the last ten periods with the ten before, so the run needs twenty
settled periods after that: the same waveform cut at 1.2 to 1.4 us reads locked = 0, and at 1.5 us the
last twenty periods hold no whole repeat of the cycle. The run keeps 1.6 us.

**Still open.** A loop run costs about 20 CPU-minutes a corner on a loaded machine (ss with KLU: 19.7),
against a CI budget of about 12. The 200 ns before the ring starts cost an eighth of it at the full step
count. What is left is the specification's two runs (a behavioural settling run, then ten transistor
periods from lock), or a logic that starts the ring at the first reference edge after reset.

**Run B held at a coarse step until the ring starts.** In the two-run bench (benches/loop/loop.py) run B1
(345 ns) and run B (0.742 us) each integrated the 275 ns before the ring starts, at the injection of about
282 ns, at 8.33 ps a step: 30,700 of run B1's 41,700 time points. Both decks now step at 8.33 ps up to
20 ns, at a fiftieth of the run from 20 to 275 ns, where the ring is held and only the reference buffer,
the logic's sequence and the enables move, and at 8.33 ps again from 275 ns. benches/loop/inlock.sp
stops the run at both times and sets or unsets ngspice's nostepsizelimit, which makes the largest step a
fiftieth of the run instead of the print step. Run B1 now ends at 330 ns, about 7 ns after the edge it
reads. The first 20 ns keep the fine step because the detector's latch starts from a metastable operating
point (LATE at 0.94 V) and the ring runs three cycles before EN holds it: at a coarse step from 0 the latch
resolved high, where at 8.33 ps it resolves low. The bench fails when a ring edge falls between 20 and
275 ns, or when the injection that starts the ring comes before 275 ns.

| run B1 and B at run A's codes, schematic (load 6 to 10 on 8 cores) | B1 points | B points | B1 CPU | B CPU |
|---|---|---|---|---|
| tt_025C_1v80, before | 41,671 | 90,276 | 435 s | 1016 s |
| tt_025C_1v80, coarse while held | 9,799 | 60,207 | 137 s | 854 s |
| ff_n40C_1v89, before | 41,824 | 91,325 | 419 s | 1149 s |
| ff_n40C_1v89, coarse while held | 9,949 | 61,314 | 120 s | 904 s |

The run before at tt is that of `signoff sim signoff/posring.toml loop --corner tt_025C_1v80`; at ff
the sign-off sim's run B1 was repeated from the committed decks (it matched to the last digit) and run B
followed it. The runs after took run A's band, word and e from the same folders, so the two sides differ
in the step alone.
Every figure of run B and B1 reads the same at both corners, and so do the comment lines with their
cycles, e, decisions and positions: at tt locked 1, count_error 0, sign_errors 0, spur_dbc -46.18,
spur_inband_dbc -36.48, tie_rms_ps 6.7, power_mw 1.394, e_min_ps -139.9, e_max_ps -105.8 and
start_error_ps 521.8; at ff locked 1, count_error 0, sign_errors 0, spur_dbc -34.47, spur_inband_dbc
-38.78, tie_rms_ps 4.8, power_mw 1.445, e_min_ps -67.8, e_max_ps -48.8 and start_error_ps 511.4. The
ring's edges over run B lie within 0.015 ps of those before (the start's e is -521.809 ps against -521.819
at tt). The transistor runs take 32 to 35% less CPU, less than the 47% fewer points, since a step of the
running ring costs more than one of the held ring. The whole bench at tt by signoff sim afterwards, with run
A's characterisation of the preset's band alone, printed the same figures in 23.1 CPU-minutes (run A
390 s, B1 157 s, B 842 s) against 36.4 before. At ss_125C_1v71 it printed the same figures as the
sign-off run of 1345e33 (spur_dbc -43.80, spur_inband_dbc -32.88, tie_rms_ps 10.4,
power_mw 1.274, start_error_ps 414.1, locked 1), run B1 in 142 s and run B in 903 s CPU.
