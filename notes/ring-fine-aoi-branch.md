# Ring: an AOI branch cannot be a small fine rank

**Seen.** On stage 4 of the AOI222 ring (band 11 at tt, 569 MHz, 100 steps a period, six periods a code), an
A branch with a 0.42/0.3 um signal device and a 0.42/L control saved 1.43, 0.85 and 0.57% of the period for
L = 0.3, 1 and 4 um with its pfet A2 out of the way, and about 0.41% at L = 4 with pfet A2 (0.42/4 um)
in place. No size came near the 0.05% of the lower fine ranks. Against four switched cells, one on each
node, the branch moved by far more than the cells did over the corners: branch over cell 0.63 to 0.69 at
tt, 0.94 to 0.95 at ss_125C_1v71 and 0.66 to 0.70 at ff_n40C_1v89. A varactor on S4 moved the same way (ss
over ff 1.40, the branch 1.43), so an AOI branch tracks the ring's own gates, not the cells.

**Cause.** A weaker branch needs a longer control device, and the longer channel adds charge that S4
shares into it on every fall, so the saving levels off near 0.5% (0.52% at L = 8 um on S1). The pfet
A2 sits in parallel with the pull-up's signal pfet and works the other way, line high slowing the
rise. Tried as well: a pair of branches on one stage driven by a line and its complement (the saving
is then the difference of the two, but pfets A2 and B2 sit at different heights in the pull-up and left
1.0 to 1.4%), and a stronger always-on branch C on stage 4 (W = 2 and 3 um), which brought the branch
to 0.06 to 0.33% but as a difference of the nfet gain and the pfet loss, one to three times apart from
band to band and corner to corner.

**Fix.** Stage 4's A2 carries fine rank 3 (line C19), the smallest rank that one clean branch fits,
in place of the earlier 0.42/0.2 um switched cell. Every other AOI input is tied high. A fine rank on
an AOI input moves against the cells by up to about a third over the corners, and one encoder table
serves every corner, so the lower the rank the less that error counts: at rank 3 it reaches about
0.1% of the period on the carries above it at ss and ff.
