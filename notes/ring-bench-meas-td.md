# Ring bench: ngspice's meas put a crossing before its own td

**Seen.** Two runs of the ring bench at tt on the same cells read some codes 1.4 to 2.8% apart (band 4,
fine 184: 363.04 MHz in one run, 372.81 MHz in the other, where fine 192, the same line pattern, read
372.84 MHz). Most of those readings were rejected by the window check and measured again from rest,
which cost a run each; some were off by 0.3 to 0.5% and passed.

**Cause.** The chained runs found each code's first edge with `meas tran ... when v(tap5)=0.9 rise=1
td=W`. When the crossing falls inside the time step that holds W, ngspice 45 returns a time before W
(band 2, code 36: 563.481 ns for a crossing at 563.665 ns, td 563.650 ns). The period is then long by
that error over two periods.

**Fix.** The chained runs write TAP5's waveform (`wrdata`) and benches/ring/ringsim.py finds the rising
crossings itself, by linear interpolation as meas does: on codes that meas read right the two agree to
1.4e-5 of the period. The window is now the exact one, not its six-digit print. No code of the tt run
needed a second run from rest after the change.
