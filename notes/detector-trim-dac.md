# Detector: the threshold moved up by 10 ps with the fine DAC ring

**Seen.** With the fine DAC ring and the first-landing trim (22.5 fF) the detector bench at tt gave
43.6, 37.5 and 35.1 ps at N = 12, 18 and 24, against 26.8 to 30.5 ps before. The limit is 50 ps, and the
ten mismatch samples spread about 12 ps either way, so the samples at N = 12 would cross it.

**Cause.** Stage 5 now carries the DAC's rank-0 varactor and the heavier nodes of the DAC ring, so its free
delay grew from 87 to 129 ps at N = 24. Injection starts to act about 120 ps before INJN falls instead of
76, while the sampling instant, set from the pulse itself, did not move.

**Fix.** The trim capacitor on sc1 is 17 fF (1.37 x 6.24 um, about 1.5 ps/fF). The detector bench then
gives 31.5, 28.2 and 24.5 ps at tt, 21.3, 16.3 and 17.5 ps at ss_125C_1v71 and 40.2, 26.1 and 22.3 ps at
ff_n40C_1v89 (signoff sim, schematic).
