# Detector threshold under mismatch over its row on the drawn ring

**Seen.** In the sign-off run of d13bcab, the first with the drawn ring's extraction in the detector
bench, the threshold at tt read 37.97, 33.05 and 29.49 ps at N = 12, 18 and 24 (33.29 ps at most on the
wire-loaded schematic), and over the ten tt mismatch samples 23.62 to 56.71 ps over N = 12, 18 and 24. Samples 5 and 6 pass the row's
50 ps at N = 12 (50.79 and 56.71 ps). On the schematic the samples read 20.23 to 46.49 ps.

**Cause.** Not analysed yet. The bench reads the threshold as the phase error at which LATE flips less
the phase error at which stage 5 starts to move, and both ends move with the ring's own nodes: at N = 12
at tt LATE flips at e = -137.16 ps and stage 5 starts to move at -175.12 ps, with a free delay of 181.6
ps through stage 5. The detector itself did not change, so the shift comes with the extracted ring's
slower nodes (TAP4, which the detector samples, and S5, which sets the reference point).

**Fix.** Not made yet. The detector's trim and the replica of stage 5 in the pulse generator that times
SCLK were sized on the schematic ring, and must be set again for the extraction's stage delays.
