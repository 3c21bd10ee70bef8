# detector: the threshold moved with the code, then with the corner

**Seen.** With the StrongARM comparing TAP4 with an ordinary complement (threshold near mid-supply),
the detector bench at tt gave threshold_ps = 47, 33 and 27 at the N = 12, 18 and 24 codes: 20 ps from
code to code, against 30 +- 5 ps.

**Cause.** The codes change stage 4's drive, so S4 falls in 600 ps at N = 12 (band 3) and in 260 ps at
N = 24 (band 9-10). Stage 5 (a 4.5 um pfet into stage 1's load) slows far more with that slow input than
the small tap inverter does: S4-to-S5 went from 123 to 182 ps between the codes, S4-to-TAP4 (half
supply) only from 103 to 147 ps. The start of injection follows stage 5, the flip follows the tap.

**Fix.** The detector's input gate (a = nand(D, DET_EN)) has a high threshold, about 1.4 V (0.42 um
nfets at L = 0.33, a 3 um pfet): D must rise further before the latch sees "stage 4 has fallen", which
takes longer the slower TAP4 rises, and that makes up the difference. At tt the spread across the codes
fell to 1 to 3 ps.

**Then.** Across corners the threshold still moved: tt 28, ss_125C_1v71 50 to 52, ff_n40C_1v89 13 to
16 ps, with the sampling delay built of minimum inverters. A poly-resistor RC in the SCLK path did not
help: in this kit's ngspice model xhigh_po shows no temperature coefficient (21.90 kohm at 25 C, 21.87
kohm at 125 C, tt), so an RC moves with the res/cap corner much as gates do, and an RC on a 350 ps pulse
squashed it at ss. Low-Vt nfets in the input gate turned the trend part of the way (L = 0.33: tt 26.9 to
29.8, ss 37.5 to 43.7, ff 11.9 to 19.5 ps); at L = 0.45 and 0.6 it reversed, with the threshold near the
top of TAP4's edge, where the slope is small. Single wide devices in the sampling delay (3x, for matching,
notes/detector-mismatch.md) then slowed too little at ss (the delay's ss/tt ratio 1.32 against the ring's
1.47): ss -2.5 to 3.9 ps, a miss. The ring's own devices are narrow (0.42 um), and narrow sky130 devices
slow more at ss. Three fingers of minimum width for each delay device (the same area as 3x) give the
ring's ratio (1.45 at ss, 0.73 at ff) and, with the trim reset (18.9 fF): tt 26.9 to 29.8, ss 22.2 to
29.6, ff 21.2 to 21.5 ps.
