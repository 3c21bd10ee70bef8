# Model: warm relock stalls on the pulse's trailing edge

**Seen.** In the model at tt, N = 24, with the ring 0.2% fast after a 40-cycle nap, the ring restarts
about 340 ps early, slides further early and settles at e = -623.6 ps, where the detector reads early
every period and the fine word never moves; LOCK stays low for the 400 cycles watched. The same happens
at N = 12 (+0.2%) and N = 18 (-0.2%).

**Cause.** The ring restarts at the end of the pulse through the EN latch, T/2 - Wp - t_nand early, not at
a restart delay chosen from N. Once stage 4 rises again inside the pulse, the pulse's trailing edge holds
stage 5 and so the ring's phase (the false lock of the first transistor loop). The warm restart in the
logic waits for capture (two late decisions) before its search steps the code, and an early ring never
gives one.

**Fix.** Not made here. The architecture's timed restart (first edge placed inside (theta, Wp)) or a
search that also runs on a run of early decisions after a restart would leave the trailing-edge hold.
