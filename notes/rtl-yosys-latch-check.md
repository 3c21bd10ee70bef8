# Synthesis check: read_slang flattens the clock gate into the top

**Seen.** `select -assert-none ... posring_cg/* %d` in the synthesis check still listed the clock
gate's latch, as `posring_ctrl/$auto$ff.cc:337:slice...`.

**Cause.** `read_slang` elaborates the whole design into one module unless told otherwise, so no
module named posring_cg is left for the exception to name.

**Fix.** tests/rtl/run.sh reads the sources with `read_slang --keep-hierarchy`; the modules are then
named after their instance (`posring_cg$posring_ctrl.u_cg`), and the check excludes `posring_cg*/*`
and asserts exactly one latch there.
