# Model: the sum of single-line changes missed the fast end of a band by 0.2 to 0.3%

**Seen.** With the switched-capacitor fine DAC, the first stage tables held each stage edge at a band's
fine word 0 and the change that each of the nine fine lines made alone, summed over the lines high. At
tt the summed period met the transistor runs within 0.01% while only the small lines were high, but at
the band's top word (every fine line high) it was 0.20 to 0.31% fast in bands 5, 8 and 10, about six fine
steps. A bend fitted to each stage edge on its own (q = base + S + kappa (S^2 - sum d^2)) brought the top
word within 0.03%, but left 0.05% in the middle of band 5, where the lines' singles are largest.

**Cause.** Nearly all of the shortfall is the interaction of fine rank 8 (16 cells over S1 to S4) with the
others: with rank 8 high the nodes are lighter, so every further cell takes a larger share of the
period (rank 8 with rank 7 alone: 0.11%). A single bend fitted to each edge was led by the top word, so
it overstated the pairs among the small ranks. Each stage's rise and fall also trade 0.2 to 0.5 ps
between them from pattern to pattern at 300 MHz while their sum adds, and a bend fitted to each edge
took that trade for curvature.

**Fix.** The largest line (the lead) is measured with each other line, and these pairs enter the tables
exactly. The bend covers the other pairs only, fitted over the lowest k lines together (k = 2..8), with
one value on the delays for the whole ring, fitted to the period. A further bend for the lead high,
fitted on the lead with the lowest 3, 5 and 7 lines, was tried and dropped: it moved the top word to
0.06 to 0.12% off. Four fine words that no fit uses check each band: at tt (bands 5, 8 and 11) the three
inside the band meet the runs within 0.023% and the top word within 0.057%.
