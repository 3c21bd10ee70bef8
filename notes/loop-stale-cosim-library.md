# Loop: the co-simulated logic carried an old encoder table (25 cycles a period)

**Seen.** The first loop run from preset codes (band 9, fine 140, at tt) counted 25 output cycles in most
reference periods, and the ring's edge met the injection only every other period: the ring ran near 625 MHz
where the ring bench's table put that code at 599 MHz.

**Cause.** `build/cosim/posring_cosim.so` had been built before the encoder table was regenerated with
measured weights. The deck loads the library as it is; `signoff sim` does not rebuild it. So the logic
encoded fine 140 with the old weights, into other lines than the ones the preset was chosen from.

**Fix.** Every command that runs a deck with the logic (`make loop`, `make test`, `make ring|detector|standby`)
depends on `make cosim`, whose library depends on `rtl/*.sv` and `rtl/posring_enc_table.svh`; presets are
chosen from the committed table (benches/presets.sp says which line patterns they are, so a new table can
be checked against them).
