# Detector: the threshold rose in the cold, and the spur with it

**Seen.** The loop bench with slow transistors at -40 °C and 1.71 V (row spur_ss_cold, signoff sim on
212f5b2, extracted ring) read -27.37 dBc against -30. Run A settled at band 15 word 273 with e at -68 to
-76 ps, where the same bench at ss and 125 °C settles near -134 ps. The detector bench at the N = 24
code read the threshold (the flip's e less the e at which injection starts to move stage 5's rise) far
apart over the specification's range, while the characterisation corners gave 4.9 to 31.8 ps:

| process | -40 °C, 1.71 V | -40 °C, 1.89 V | 125 °C, 1.71 V | 125 °C, 1.89 V |
|---|---|---|---|---|
| tt | 45.65 | 35.43 | -7.84 | -6.51 |
| ss | 67.95 | 49.39 | 4.88 | 2.78 |
| ff | | 24.93 (the characterisation corner) | | -8.78 |

Each is ps at N = 24 (signoff sim of the detector bench at each crossing, extracted ring). At ss and
-40 °C, N = 12 and 18 read 77.44 and 71.51 ps, over the row's 50. The onset of injection hardly moved
(-140.51 ps at -40 °C, -139.08 at 125 °C), so the whole change was in the flip.

**Cause.** Edge times at the flip, ss at both temperatures, relative to INJN's fall (a probe run on the
detector bench's own deck, 200 steps a ring period):

| edge | 125 °C | -40 °C |
|---|---|---|
| SCLK rises | 259.4 ps | 286.0 ps |
| S4 falls | -138.8 | -76.0 |
| TAP4 at half the supply | -5.0 | 71.7 |
| the input gate's output a falls | 198.4 | 210.0 |
| dp rises | 294.8 | 316.8 |

From S4's fall to dp's rise the detector's input path took 433.6 ps hot and 392.8 ps cold, and nearly
all of that difference is the input gate: a falls 203 ps after TAP4's half swing hot and 138 ps cold.
The gate's weak lvt nfets discharge a at full gate drive, where the current falls with temperature,
and the high threshold that the gate needs (notes/detector-slew.md) keeps them weak. The sampling delay
of six-finger minimum inverters went the other way, 27 ps slower in the cold. The characterisation
corners put the cold at ff and the heat at ss, so the two trends were tuned against process there and
never seen apart.

**Fix.** The sampling path after the NOR (sc0) is a copy of the input gate and its dp inverter, four of
them side by side, then an RC of an xhigh_po resistor into the last inverter's gates and the SCLK
driver. The copy's fall moves the sampling instant with temperature and process as the input gate moves
the input, and the poly RC, which moves with the res/cap corner only, sets the threshold's level. The
trim capacitor, the six-finger trim stage and five of the six delay inverters are gone. Trials on the
committed ring's extraction, detector bench by signoff sim (N = 24 unless three figures are given, for
N = 12, 18, 24):

| sampling path after sc0 | tt | ss, 125 °C | ss, -40 °C | ff, -40 °C | ten tt samples |
|---|---|---|---|---|---|
| the committed chain (12 fF trim) | 20.08 | 4.88 | 67.95 | 24.93 | |
| one copy, then sd5 and the driver | -8.01 | -6.84 | -10.76 | -5.48 | |
| one copy, 16 fF MIM on its dp output | 74.12 | 118.92 | | 48.40 | |
| one copy, 14 fF MIM on sd5 | 21.26 | 42.46 | 32.68 | 13.24 | |
| one copy, 3.4 kohm RC into sd5 | 24.48, 21.53, 18.85 | 34.47, 28.43, 27.18 | 22.08 | 21.33, 18.18, 14.40 | 1.46 to 38.05 |
| four copies, sc0's pull-up at 2 um, 3.0 kohm | 83.31 | 91.74 | | 71.87 | samples 1 and 2 within 3.5 ps of nominal |
| four copies, sc0's pull-up at 8 um, 3.0 kohm | -40.76 | -54.85 | | -32.39 | |
| four copies, 4 um, 3.0 kohm | 8.51, 3.78, 2.52 | 4.04, -2.15, -3.32 | -0.20 | 5.24, 3.95, 2.69 | |
| four copies, 4 um, 5.3 kohm | 27.26, 23.69, 22.47 | 28.60, 23.66, 22.48 | 25.62 | 21.62, 19.39, 17.88 | 11.92 to 33.30 |

A MIM trim on a gate spreads the threshold over the corners by the gate's own ratio (ss 1.7 and ff
0.64 times tt on sd5), and the poly RC by about 1.26 and 0.74. With one copy, mismatch sample 2 read 17
ps under nominal, the copy's weak nfets being its largest source; four copies brought that sample within
1.1 ps of nominal. With the one-copy RC path and the committed ring, the loop bench at ss, -40 °C and
1.71 V read -32.26 dBc (run B's e -127.0 to -114.4 ps, signoff sim on a copy of 212f5b2 with that
pulse generator), against -27.37 before.

The ring as now drawn (notes/ring-cold-band-overlap.md) has a wider pmos in stage 5, which moved the
onset of injection 10 to 22 ps later in e while the flip moved less: with the 5.3 kohm trim its
extraction read 9.57 ps at tt and 1.67 to 16.54 ps over the crossings at N = 24 (ff, 125 °C, 1.71 V the
least), too close to the mismatch row's floor. The trim resistor is therefore 6.2 kohm (l = 2 um): 6.9
and 7.8 kohm read 24.84 and 33.07 ps at tt. The figures of the built design are in the datasheet.
