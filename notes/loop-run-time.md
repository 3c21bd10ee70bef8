# Loop: a transistor loop run costs about 25 minutes

**Seen.** The loop deck (355 MOSFETs of posring, 28 output cells of the logic, d_cosim) ran 300 ns in
5 minutes: about 8 ms a time step at 8.33 ps a step (200 a 600 MHz cycle), 1.6 us in 25 minutes.

**Cause.** The step count is set by the 200-steps-a-cycle rule; the cost of a step by the device count.

**Fix.** The 24 static control lines are driven through a standard cell's output resistance (1 kohm) and a
wire load instead of a 4-transistor output cell each (20% faster on a 60 ns test); the four enables keep
their tb_drv cells (RUN times the ring's start). The logic leaves reset 0.7 ns into the run and REF's first
edge is at 1 ns, so the ring starts at 201 ns. `.save` keeps only what the post script reads (the first
run held 2.4 GB). The bench's time-out is 100 minutes because CI runs the three corners beside the ring and
detector benches on 8 cores.
