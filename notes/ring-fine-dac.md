# Ring: a switched-capacitor fine DAC on the AOI222 ring

**Seen.** The AOI fine lines gave a largest step of 2.2 / 1.95 / 3.2% at tt / ss / ff and an LSB at the
600 MHz codes of 0.3 to 0.5% (165 to 300 ps of e), against 0.4% for the fine step row and about 0.05% for
the limit cycle (review R20). Eight lines cannot reach 0.05% at all: the fine range must span about 1.2
band steps (about 20% of f), so eight binary lines give at best 20%/255, about 0.08%.

**Cause.** Two branches on one AOI node do not add (the note "Ring: two fine lines on one stage do not
add"), and the word is one bit too short for the LSB that the spur and the jitter rows need.

**Fix.** Stages 1 to 4 stay AOI222 gates (signal on A1, B1, C1 and C2) with their tri-states, and the
fine word moves to a switched-capacitor DAC on the ring nodes: a line high takes its load off the ring.
Ranks 4 to 8 use one cell (a 0.42/0.15 um nfet switch into a 0.42/0.8 um gate capacitor), 16, 8 and 4
cells for ranks 8, 7 and 6, the same number on each of S1 to S4, 2 cells for rank 5 (S2, S3) and 1 for
rank 4 (S4). Rank 3 is stage 4's AOI input A2 (a 0.42/4 um control, the note "Ring: an AOI branch cannot
be a small fine rank"), rank 2 a switch alone on S4, rank 1 a 0.42/0.2 um varactor on S4 and rank 0 a
minimum varactor on S5. The other AOI inputs are tied high, so branches A and B add to branch C's
pull-down. The line count stays 24, split 15 + 9: stage 4 loses tri-state 3, whose line C15 becomes
fine rank 8, so there are 16 bands and a 9-bit fine word. Tri-state groups 2 and 3 are 0.7/2.6 and
1.4/6.0 um, and the node wire estimate is 4 fF.

The ring bench (one ngspice process at a time; band ends at 50 steps a period, and every carry of rank
5 and up in every band over 300 to 600 MHz plus a 24-word window at 600 MHz at 100 steps a period and
four periods a code), with the table measured at tt (scripts/gen_enc_table.py):

| corner | fmin | fmax | least overlap | largest step | least step | 600 MHz window: median step | nearest 600 MHz, just slow |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 178.41 MHz | 1022.45 MHz | 109.3% | 0.197% | -0.027% | 0.048%, 0.050% (bands 10, 11) | band 10, fine 361 (599.997 MHz) |
| ss_125C_1v71 | 140.03 MHz | 742.67 MHz | 46.3% | 0.110% (-0.110%) | -0.110% | 0.049%, 0.051% (bands 13, 14) | band 14, fine 68 (599.848 MHz) |
| ff_n40C_1v89 | 224.53 MHz | 1386.60 MHz | 168.5% | 0.341% | -0.063% | 0.041%, 0.039%, 0.039% (bands 7 to 9) | band 7, fine 314 (599.845 MHz) |

The largest step is taken by size whatever its sign, so at ss it is a step against the word.

Power into the ring at 600 MHz, tt: 0.594 mW with its taps at band 10, fine 361 (600.66 MHz at 200 steps a
period), against 0.61 mW for the DAC on inverter stages and 0.50 mW for the AOI fine lines.

**Still open.** The word is not monotonic at ss and ff: the S4 and S5 ranks and the AOI branch gain
about 4.5% against the four-node cells at ss and lose about 8% at ff, so the carries of rank 6 and up
run back by up to 0.11% at ss, and a rank-3 carry by 0.063% at ff (the note "Ring: a tt encoder table
runs backwards at the ss carries"). One table measured at tt cannot hold both corners; measuring ranks 4
to 8 at start-up with the 4096-cycle counts could. The rank-2 carry still steps about twice the LSB,
because the switch alone (0.27%) is over ranks 0 and 1 together (0.18%). Adopting the DAC changes the
encoder, the accumulator, the sigma-delta words, the hop table, the override register and band search
to 9 bits and 16 bands. Under mismatch the five tt samples read 0.558 to 0.692% (row 0.4%), worst at the
carries of ranks 7 and 8 in bands 5 and 6, where 15 to 31 minimum cells swap at once. Ranks 4 to 8 then
became varactor cells (the note "Ring: switched fine cells lose the fine step to their switches' thresholds
under mismatch"). Flicker and the loop were not run on the switched cells.
