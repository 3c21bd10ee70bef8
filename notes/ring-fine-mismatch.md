# Ring: switched fine cells lose the fine step to their switches' thresholds under mismatch

**Seen.** With ranks 4 to 8 built of switched cells (a 0.42/0.15 um nfet switch into a 0.42/0.8 um gate
capacitor), the ring bench over its five fixed-seed samples at tt (`signoff sim signoff/posring.toml ring
--corner tt_025C_1v80 --samples 5 -j 3`, schematic with wire loads, 46 CPU-minutes) read fine_step_pct =
0.557, 0.579, 0.603, 0.692 and 0.688% against 0.197% for the nominal run. The worst steps sat at the carries
of ranks 7 and 8 (band 6, fine 365 and 243; band 5, fine 294; band 11, fine 193). The rank-8 carry of band 5
(fine 196 to 197) read +0.063% nominal and -0.410, -0.482, -0.052, -0.106 and +0.074% in the samples, a
standard deviation of 0.24% of f about their mean.

**Cause.** The switch passes the node only up to VDD less its threshold, and the minimum switch's threshold
has a standard deviation of about 52 mV. The cell deck (benches/blocks/dac_cell.sp: one cell on a ring node
driven as in band 5, 16 copies with mismatch at tt, seed 1, 6 CPU-minutes) gives a switched cell's weight as
9.41 ps of stage delay with a standard deviation of 4.1%, and its correlation with the switch's threshold
shift as -0.94, so the switch carries nearly all of it; the capacitor (13 mV) adds little. In the ring a cell
is 0.76% of the period in band 5, so one cell's deviation is about 0.03% of the period. A rank-8 carry swaps
31 cells and a rank-7 carry 15, about 0.17% and 0.12%; the samples' 0.24% is that estimate within the scatter
of five samples and the ring stages' own mismatch on the one-node ranks. Three sigma of a rank-8 carry is
about 0.5% of the period, which the 0.4% row cannot hold with one table.

The same deck with the cell swapped (seed 7, those decks not kept) screened four other cells:

| cell | weight | spread | off-load | what dominates |
|---|---|---|---|---|
| transmission gate (0.42/0.15 nfet and pfet), 0.42/0.2 capacitor | 10.6 ps | 2.57% | 3.6 ps | nfet threshold (82% of the variance) |
| transmission gate, 0.42 nfet, 0.84 pfet, 0.42/0.15 capacitor | 12.6 ps | 2.15% | about 7 ps | nfet threshold |
| transmission gate, 0.84 nfet and pfet, no capacitor | 14.2 ps | 1.47% | about 10 ps | both thresholds |
| varactor 0.42/0.8, channel on its own inverter | 7.77 ps | 1.09% | 4.7 ps | varactor threshold (10 mV) |

A transmission gate lets the capacitor see the whole swing, but the switch's own channel charge and its
resistance at mid-swing still follow the threshold, and a wider switch that hides them loads the node with
its junctions when off. Redundant upper ranks with one committed table (each rank's weight below the sum of
the ranks under it by three standard deviations of its carry plus 8% of ranks 0 to 5 for the corner shift)
were worked through on the measured savings of every band (scripts/gen_enc_table.py --measured tt_025C_1v80
on the switched-cell ring): in band 4 ranks 0 to 5 sum to 3.9 cells against rank 6's four, so ranks 6 to 8
would have to lose 18 to 24% of their weight, and the least overlap at ss would fall from 46% to 11 to 20%.

**Fix.** Ranks 4 to 8 are varactor cells: an nfet of 0.42/1 um with its gate on the ring node and its source
and drain on a minimum inverter of its own, driven from the rank's gate line. With the line low the inverter
holds the channel low and the gate inverts over most of the swing; with the line high the channel sits at
VDDA, cannot invert, and leaves depletion and overlap. No switch's threshold sets the swing, and the
varactor's area keeps its own threshold near 10 mV: the cell deck gives 9.64 ps with a spread of 0.98% and
an off-load of 6.9 ps (2.4 ps for the switched cell). One inverter a cell keeps the ring nodes apart and no
node floats. A rank-8 cell is 0.57 to 0.68% of the period (0.76 to 0.86% before), the ring at fine word 0
runs about 6% slower, and 600 MHz moves to bands 11 and 12 at tt, 14 and 15 at ss, 8 and 9 at ff. A varactor
tracks the ring's own gates over the corners, as ranks 0, 1 and 3 do, so the fine range no longer shrinks at
ss.

The ring bench with the table measured at tt (scripts/gen_enc_table.py), schematic with wire loads, by
`signoff sim signoff/posring.toml ring` at each corner:

| run | fmin | fmax | least overlap | largest step | least step | 600 MHz windows: median step |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 174.75 MHz | 966.24 MHz | 107.4% | 0.238% | +0.000% | 0.0502% (band 11) |
| ss_125C_1v71 | 133.84 MHz | 706.82 MHz | 83.0% | 0.174% | -0.034% | 0.0514%, 0.0533% (bands 14, 15) |
| ff_n40C_1v89 | 224.52 MHz | 1302.53 MHz | 106.2% | 0.248% | -0.055% | 0.0430%, 0.0410% (bands 8, 9) |
| tt, samples 1 to 5 | | | | 0.262, 0.205, 0.212, 0.207, 0.149% | | |

The sign-off run of 58275e6 (the bench and cells of the table, from a clean clone) read fine_step 0.220%
at tt (band 4, fine 407 to 408) and 0.158, 0.205, 0.212, 0.217 and 0.147% over the samples, with fmin,
fmax, overlap and the ss and ff steps the same. The runs of the table were not repeated to find where the
tt readings differ.
The tt run with its samples took 44 CPU-minutes, the ss and ff runs 15.5 each. The power into the ring at
600 MHz, tt (band 12, fine 58, 601.01 MHz at 200 time steps a period, the ring on a supply of its own, a
deck run on its own, from benches/ring/ringsim.py's), is 0.729 mW against 0.593 mW for the switched cells at
band 10, fine 361 by the same run.

**In the loop.** With the varactor cells in the cell, the encoder table, presets, codes and model tables
made again, each bench by `signoff sim` at its corner (schematic, the model on tables of the same cells):
run B of the loop bench counted 24 in each of ten periods with every correction right at tt, ss and ff
(spur -36.76, -43.24 and -34.17 dBc, e over -103.8 to -73.4 ps at tt), the model's jitter read 3.11, 4.06
and 3.17 ps, the agree bench 6.59, 6.32 and 8.88%, and the detector's thresholds 24.86 to 33.29 ps at tt and
20.23 to 46.49 ps over its ten samples. The stop decks ran at the three corners with no edge after a stop
(README). fmax at ss is 706.8 MHz on the schematic, 1% over the 700 MHz kept for layout, so the drawn
ring's extracted range at ss is the first thing to measure. The LSB at the ss 600 MHz codes is 0.051 to
0.053% of f (0.049 to 0.051% before), set by rank 0, a minimum varactor on S5. The bench's chained runs
read a step by up to 0.1% differently with the codes around it: band 4's fine 349 to 350 of sample 1 read
+0.272% as the first pair of its run, +0.157% after fine 233 to 292, and +0.207% from rest, each code
alone, while one code repeated within a run agreed to 0.01%. The cause was the chained runs' shared line drivers, and the
fixed bench reads that step the three ways within 0.01% of f (notes/ring-step-history.md).
