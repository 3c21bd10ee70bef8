# detector: the threshold moved with the code, then with the corner

**Seen.** With the StrongARM comparing TAP4 with an ordinary complement (threshold near mid-supply),
the detector bench at tt gave threshold_ps = 47, 33 and 27 at the N = 12, 18 and 24 codes, 20 ps from
code to code against 30 +- 5 ps. Once the codes agreed, the corners did not: 28 ps at tt, 50 to 52 at
ss_125C_1v71 and 13 to 16 at ff_n40C_1v89, with the sampling delay built of minimum inverters.

**Cause.** The codes change stage 4's drive, so S4 falls in 600 ps at N = 12 (band 3) and in 260 ps at
N = 24 (band 9-10). Stage 5 (a 4.5 um pfet into stage 1's load) slows far more with that slow input than
the small tap inverter does: S4-to-S5 went from 123 to 182 ps between the codes, S4-to-TAP4 (half
supply) only from 103 to 147 ps. The start of injection follows stage 5, and the flip follows the tap.
Across the corners the sampling delay must slow as the ring does, and the ring's narrow devices (0.42 um)
slow more at ss than wide ones.

**Fix.** The detector's input gate (a = nand(D, DET_EN)) has a high threshold, about 1.4 V (0.42 um lvt
nfets at L = 0.33, a 3 um pfet). D must rise further before the latch sees stage 4 as fallen, which takes
longer the slower TAP4 rises, and that makes up the difference: at tt the spread across the codes fell to
1 to 3 ps. The lvt nfets turned the corner trend part of the way (tt 26.9 to 29.8, ss 37.5 to 43.7, ff
11.9 to 19.5 ps). The sampling delay is built of fingers of minimum width, which slow with the corner as
the ring does (1.43 to 1.45 of tt at ss, 0.73 at ff). With six fingers (for matching), a 2 um NOR ahead of
them, eight inverters and 22.5 fF of trim, the bench gives tt 26.8 to 30.5, ss 21.0 to 24.8 and ff 21.2 to
23.8 ps over the three codes.

**Tried.** A poly-resistor RC in the SCLK path did not help. In this kit's ngspice model xhigh_po shows no
temperature coefficient (21.90 kohm at 25 C, 21.87 kohm at 125 C, tt), so an RC moves with the res/cap
corner much as gates do, and an RC on a 350 ps pulse squashed it at ss. The input gate's nfets at L = 0.45
and 0.6 reversed the trend, with the threshold near the top of TAP4's edge, where the slope is small.
Single wide devices in the sampling delay (3x, for matching, notes/detector-mismatch.md) slowed too little
at ss (1.32 of tt against the ring's 1.47), so ss fell to -2.5 to 3.9 ps, a miss.
