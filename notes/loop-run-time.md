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
