# detector: SCLK through a replica of stage 5 samples far too late

**Seen.** The first pulse generator made SCLK as the architecture first had it: INJN through a replica of
stage 5 (NAND3 of the same sizes, the other inputs tied high, stage 1's load as a MIM cap) and a replica
tap inverter, then a NOR with DET_EN. In the detector bench (a stand-in ring with the draft stage 5 of
cells/posring_dco.sp, tt) SCLK rose 288 ps after INJN fell and LATE flipped at e = +180 ps, while stage 5
started to move at e = -140 ps: threshold_ps about 320 against 0..50.

**Cause.** The threshold is measured from the start of injection, and that is not e = 0: INJN still speeds
stage 5's rise while S5 has not yet crossed half the supply, so injection starts at about e = -t(stage 5),
-85 to -170 ps with the ring's stage 5 as built. The replica path puts the sampling instant at INJN +
t(stage 5) + t(tap) + the gate: the threshold then holds t(stage 5) twice, and more as the replica is
loaded like the ring. A replica also moves the sampling instant the wrong way across corners and codes: a
slower stage 5 makes the start of injection earlier but the replica's edge later.

**Fix.** SCLK starts from the pulse itself (gn, the node that starts INJN's driver), through a NOR with
the enables, eight inverters and a MIM trim cap (XCt, about 1.5 ps/fF at tt), in parallel with INJN's own
driver: SCLK rises about 200 ps after INJN falls. With the input gate of notes/detector-slew.md the trim
(22.5 fF) puts the threshold at 26.8 to 30.5 ps at tt. No replica of stage 5 is left in posring_pulsegen.
