# Ring: a switched-capacitor fine DAC, measured on a copy of the ring (not in the cell yet)

**Seen.** The AOI fine lines give a largest step of 2.2 / 1.95 / 3.2% at tt / ss / ff and an LSB at the
600 MHz codes of 0.3 to 0.5% (165 to 300 ps of e), against 0.4% for the fine step row and about 0.05% for
the limit cycle (review R20). Eight lines cannot reach 0.05% at all: the fine range must span about 1.2
band steps (about 20% of f), so eight binary lines give at best 20%/255, about 0.08%.

**Cause.** Two branches on one AOI node do not add (the note "Ring: two fine lines on one stage do not
add"), and the word is one bit too short for the LSB that the spur and the jitter rows need.

**Tried.** Each of stages 1 to 4 became a plain inverter (nfet two-high 1.0/0.3 um, pfet three-high
1.2/0.15 um) with its tri-states, and the fine word a switched-capacitor DAC on the ring nodes: a line high
takes its load off the ring. Ranks 4 to 8 use one cell (a 0.42/0.15 um nfet switch into a 0.42/0.8 um gate
capacitor), 16, 8 and 4 cells for ranks 8, 7 and 6, the same number on each of S1 to S4, 2 cells for
rank 5 and 1 for rank 4. Ranks 3 to 1 are small elements on S4 and rank 0 a minimum varactor on S5. The
line count stays 24, split 15 + 9: stage 4 loses tri-state 3, whose line becomes fine rank 8, so there are
16 bands and a 9-bit fine word. Tri-state groups 2 and 3 grow to 0.7/2.6 and 1.4/6.0 um, and the node wire
estimate goes from 3 to 4 fF.

Measured on transistors (ngspice, trap, 100 steps a period and 4 periods a code for the steps, 50 for the
band ends; every carry of rank 5 and up in every band over 300 to 600 MHz, plus every code of a 24-word
window at 600 MHz, with a per-band table measured at tt):

| corner | fmin | fmax | least overlap | largest step | least step | median LSB at 600 MHz |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 152.3 MHz | 999.0 MHz | 99.8% | 0.220% | -0.011% | 0.048% |
| ss_125C_1v71 | 118.3 MHz | 721.3 MHz | 36.5% | 0.176% | -0.089% | 0.048% |
| ff_n40C_1v89 | 192.6 MHz | 1356.5 MHz | 154% | 0.298% | 0.000% | 0.039% |

Power into the ring at 600 MHz, tt: 0.61 mW with its taps (0.50 mW for the present cell).

**Still open.** One code in four steps 0.12 to 0.16%, because rank 2 (a bare switch, 0.24%) is larger than
ranks 0 and 1 together (0.13%): rank 2 should become a 0.42/0.25 um varactor on S4. At ss the small ranks on
S4 and S5 gain against the four-node cells, and the large carries of bands 12 to 14 go back by up to
0.089%, so a table measured at one corner is not monotonic at another: the ranks 4 to 8 could be measured
at start-up by the 4096-cycle counts (one count is 0.008% at N = 24). fmax at ss clears 700 MHz by only 3%.
Adopting the DAC changes the encoder and its table, the accumulator, the sigma-delta words, the hop table,
the override register and band search to 9 bits and 16 bands, and the ring bench must step line C15 with
the fine lines. Mismatch samples, flicker and the loop were not run on it.
