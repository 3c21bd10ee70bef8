# Ring: fine cells and fifteen tri-states cost the top of the range

**Seen.** With the switched-capacitor DAC, fifteen tri-states and the first-landing tri-state sizes, band 15
with every fine line high ran at 960 MHz at tt, which puts the ss top near 700 MHz, the limit.

**Cause.** Every fine cell leaves its switch's drain on a ring node when off (about 0.15% of the period a
switch), the nodes' wire estimate grows from 3 to 4 fF, and the top band has lost stage 4's tri-state 3.

**Fix.** Tri-state groups 2 and 3 are 0.7/2.6 um and 1.4/6.0 um, and the AOI222 stages' inputs A2 and B2
that carry no fine rank are tied high, so branches A and B (0.42/0.3 um, two-high) add to branch C's
pull-down in every band. The ring bench then reads band 15 at its fine maximum at 1022.5 MHz at tt and
742.7 MHz at ss_125C_1v71 (6% over 700 MHz, against 721 MHz for the inverter stages), and band 0 at fine
word 0 at 178.4 MHz at tt and 224.5 MHz at ff_n40C_1v89.
