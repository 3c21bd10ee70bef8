# Detector threshold under mismatch over its row on the drawn ring

**Seen.** In the sign-off run of d13bcab, the first with the drawn ring's extraction in the detector
bench, the threshold at tt read 37.97, 33.05 and 29.49 ps at N = 12, 18 and 24 (33.29 ps at most on the
wire-loaded schematic), and over the ten tt mismatch samples 23.62 to 56.71 ps over N = 12, 18 and 24.
Samples 5 and 6 passed the row's 50 ps at N = 12 (50.79 and 56.71 ps). The sign-off run of bef5e83 read
22.42 to 57.96 ps on the codes of the committed tuning tables. On the schematic the samples read 20.23 to
46.49 ps.

**Cause.** The bench reads the threshold as the phase error at which LATE flips less the phase error at
which stage 5 starts to move, and both ends move with the ring's own nodes: at N = 12 at tt LATE flipped
at e = -137.16 ps and stage 5 started to move at -175.12 ps, with a free delay of 181.6 ps through stage 5.
The detector itself did not change. The extracted ring's slower nodes put the flip point later against
the start of injection, by 4.7 ps at N = 12 at tt, and widened the spread over the samples from 26.3 to
33.1 ps. The row's window of 0 to 50 ps then has to hold three things at once: the spread over N (the
threshold at N = 12 lies 8 to 11 ps above N = 24, because stage 5 is slower in the low bands), the
mismatch spread at tt, and the nominal at ss, which sits lowest. The trim cap XCt on SCLK's first delay
stage moves all of them together.

**Attempts.** The first three rows are the detector bench by signoff sim on the extraction of the ring with
group 3 at 2.8 um, in a working copy of 00e198d with only XCt changed (w = 1.37 um).

| XCt | ring's group 3 | tt nominal, N = 12 / 18 / 24 | tt, ten samples | ss nominal | ff nominal |
|---|---|---|---|---|---|
| 17 fF (l = 6.24 um; sign-off run of d13bcab) | 2.8 um | 37.97 / 33.05 / 29.49 | 23.62 to 56.71 | 20.12 to 30.92 | 31.93 to 39.18 |
| 10 fF (l = 3.67 um) | 2.8 um | 25.10 / 20.21 / 16.59 | 9.56 to 42.56 | 9.68 / 1.45 / -0.98 | 29.25 / 20.32 / 17.90 |
| 12 fF (l = 4.40 um) | 2.8 um | 32.12 / 23.68 / 21.28 | 14.24 to 45.00 | 15.63 / 8.47 / 6.05 | 34.51 / 27.33 / 24.92 |
| 12 fF (committed) | 2.1 um | 29.75 / 23.76 / 21.36 | 13.04 to 35.71 | 12.15 / 6.05 / 3.71 | 34.55 / 28.56 / 23.76 |

10 fF meets the mismatch row but takes ss below 0 at N = 24, where the injection would no longer act
before the decision. The trim does not act linearly (1.2 ps/fF from 17 to 12 fF at N = 12 at tt,
3.5 ps/fF from 12 to 10 fF).

**Fix.** XCt is 12 fF, committed with the ring at 2.1 um and the model tables made again from both. The
last row is the detector bench by signoff sim on the committed tree, on the codes of the committed tuning
tables, at tt with its ten samples and at ss and ff. The top of the samples leaves 14.3 ps to the row,
but ss at N = 24 sits 3.71 ps over 0 (band 15 word 256 from the tuning table, 600.67 MHz, where LATE
flips at e = -151.38 ps). That lower margin is thin. A threshold that moved less
with the band (a sampling clock that follows stage 5's slew, or a detector input that reads S5 rather than
TAP4) would widen it, and none is tried yet.
