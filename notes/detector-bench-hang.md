# detector bench: a failing netlist hung the bench; a restart check failed at ff

**Seen (1).** With a device name used twice in a draft posring_pulsegen, the detector bench never ended:
two ngspice processes sat idle and the Python threads waited.

**Cause.** The netlist error was raised inside the pipe-mode ngspice wrapper's constructor, after it had
taken one of the two process slots and before the caller could close it, so the slot was never given back
and the other code chains waited for it for ever.

**Fix.** The wrapper closes its process and gives its slot back when the netlist fails; any failure sets
an abort flag that every waiting chain checks, so the bench stops with the first error and exits 1.
Since then the bench runs one ngspice process at a time with no threads (signoff counts it as one
core), so a failed netlist stops it at once and there is no slot to lose.

**Seen (2).** At ff_n40C_1v89 the phase runs' check failed: "the restarted run's stage-4 edge is 1.94 ps
off the calibration run's" (tolerance 0.5 ps).

**Cause.** Not the restart (every named node's voltage at t_c was restored exactly): the integration
error itself. The same run with reltol 1e-4 instead of 1e-3 moves stage 4's edges by 5 ps; halving the
time step moves them 5 to 8 ps. Runs on different time grids differ by ~2 ps at ff.

**Fix.** The restart check's tolerance is 3 ps: it catches a wrong restart (a missing node, another
mismatch draw), not the grid. The threshold is a difference of two e's measured on like grids from the
same restart point, so that offset cancels; the bench's resolution is about 1.2 ps.
