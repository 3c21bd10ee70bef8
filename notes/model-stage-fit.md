# Model: stage tables fitted over random patterns missed the period by 1 to 3%

**Seen.** The first stage tables came from 40 control patterns in which every stage took its 20 states
(tri-states on, VA, VB) in its own shuffled order. The fit of one value a state plus shared input-slew and
load sensitivities left 5 to 14 ps rms on each edge, and at band 9 the model's ring was non-monotonic by
2 to 3% between fine words that the transistor ring holds within 0.4% of each other (word 124 against 113
at tt).

**Cause.** Across all bands a stage's input slew runs from 45 ps to 900 ps and the delay is far from
linear in it, and the AOI signal devices' gate charge depends on the next stage's AOI lines (a control
device that is off leaves the signal device's source floating), which the fit did not carry.

**Fix.** The tables are measured only in the bands that hold N = 12, 18 and 24, sixteen patterns a band
in an orthogonal array over the four stages' AOI lines, and the fit carries the next stage's VA and VB.
The residual is 3.6 to 3.7 ps rms an edge at tt, and the tables' period at the lock code is within 0.8% of
the measured one before the model scales every delay to the measured period there.
