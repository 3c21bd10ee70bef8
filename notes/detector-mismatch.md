# detector: mismatch moved the threshold by up to 30 ps

**Seen.** The detector bench over the ten fixed-seed mismatch samples at tt (the
detector_threshold_mismatch row, 0..50 ps) gave, for N = 12, 18, 24: nominal 29.8, 27.0, 26.9 ps,
samples from 42.6 down to -1.9, 0.0, -2.4 ps (seed 7): the row failed at seed 7.

**Cause.** The sampling delay in posring_pulsegen (gn -> NOR -> an inverter loaded by the 6 fF trim
cap -> four inverters -> SCLK's driver) was built of minimum devices: 200 ps of delay whose Vt mismatch
moves it by several per cent. At N = 24, seed 7 moved the threshold by -29 ps; doubling only the
trim stage and the NOR cut that to -19 ps, and a wider input gate in the bbpd (0.84/0.66 nfets) or
doubled dp/dn inverters changed nothing (-28 and -8.3 ps against -29 and -8.3). Stage 5 and the ring's
tap account for about 2 ps of it.

**Fix.** The trim inverter, its MIM cap and the delay inverters carry more area: first as 3x wide devices
(seed 7 then moved the threshold at N = 24 by -8.3 ps, 25.7 -> 17.5; ten samples 17.5 to 35.6 ps); then,
because wide devices changed the corner trend (notes/detector-slew.md), as fingers of minimum width: three
fingers gave 10.7 to 45.9 ps over the ten samples (narrow devices match worse for their area), six fingers
(and a 2 um NOR to drive them) give 13.8 to 42.6 ps (N = 12, 18, 24 at seeds 1..10, nominal 26.8 to 30.5).
The row holds with about 8 ps to spare at each end; the spread that is left is about 8 ps rms, and no single
part of the bbpd or the pulse path tried (input gate 4x area, dp/dn 2x) moved seed 7 by more than 1 ps.
