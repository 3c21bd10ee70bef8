# Ring: the top bands overlapped too little with slow devices cold at 1.71 V

**Seen.** The ring bench's band ends (bench ring_ends, `make ring-crossings`) on the extraction of the
drawing with stage 3 resized for the bank read bands 13, 14 and 15 at ss, -40 °C and 1.71 V as 403.07 to
472.30, 462.87 to 539.92 and 535.45 to 619.31 MHz. The seams 13/14 and 14/15 overlapped by 15.8% and
6.2% of a step, against the 20% that the ring row asks at every corner of the supply and temperature
range. The same run read 23.3% at the seam of bands 10 and 11. The other crossings of that drawing read
at least 21.0% (tt, -40 °C, 1.71 V, seam 13/14), and ss at 125 °C and 1.71 V read 22.6% (seam 14/15).

**Cause.** Two effects meet at the top of the ladder, and both are worst with slow devices cold at the
low supply.

- The fine span shrinks. A coarse varactor loads its node by the inversion charge above its threshold,
  and the high threshold of slow devices at -40 °C leaves the least of a 1.71 V swing above it. Band 14's
  rail over its word 0 is 1.1665 at -40 °C against 1.1811 at 125 °C (ss, 1.71 V).
- The top steps grow in turn. Bands 13, 14 and 15 each switch on one group 3, of stage 1, 2 and 3 in that
  order. Each comes on with the stages before it already fast, so its own node holds more of the period,
  and equal drivers step more each time. At ss, -40 °C and 1.71 V the steps into bands 13, 14 and 15 were
  11.9%, 14.8% and 15.7%, against 11.5%, 14.3% and 14.8% at 125 °C.

Group 3 of stage 3 and stage 3's AOI had been sized from trials at ss and 125 °C alone
(notes/ring-bank-band-ladder.md), where the seams held 22.6% and more.

**Trials.** Each trial is an edited copy of the extraction of that drawing: device widths scaled with
their junction areas and perimeters, or the coarse varactors' length scaled, with no wiring added. Every
band end was read with the ring bench's band-end decks (benches/ring/ringsim.py band_periods, 50 time
steps a period, five periods a code), one run a band. The least overlap is over the seams in 300 to
600 MHz.

| trial (on the extraction) | fmax at ss, 125 °C, 1.71 V (MHz) | least overlap at ss, -40 °C, 1.71 V | least overlap at ss, 125 °C, 1.71 V |
|---|---|---|---|
| none | 610.36 | 6.2% (14/15) | 22.6% (14/15) |
| group 3 of stage 2 x 0.8 | 603.42 | 8.2% (14/15), 13/14 at 34.2% | 24.6% (14/15) |
| group 3 of stage 3 x 0.8 | 602.20 | 17.8% (13/14), 14/15 at 25.8% | 33.4% (13/14) |
| group 3 of stage 1 x 1.2 | 614.51 | 4.7% (14/15) | 21.0% (14/15) |
| group 2 of stage 3 x 0.8 | 606.73 | -4.6% (14/15) | 11.5% (14/15) |
| group 2 of stage 4 x 1.5 | 627.40 | -0.3% (14/15), 11/12 at 23.9% | 15.9% (14/15) |
| every AOI's pull-up and branch C x 1.5 | 605.34 | 10.5% (14/15) | 26.5% (14/15) |
| stage 4's AOI x 1.5 | 613.05 | -1.1% (14/15) | 14.2% (14/15) |
| stage 5's pmos S4 and INJN x 1.45 | 617.94 | 6.2% (14/15) | 21.8% (14/15) |
| stage 5's nmos x 1.3 | 612.55 | 4.6% (14/15) | 20.9% (14/15) |
| coarse varactors' width x 1.1 | 606.75 | 13.8% (14/15), 13/14 at 23.7% | 30.8% (14/15) |
| coarse varactors' length x 1.1 | 606.95 | 14.6% (14/15), 13/14 at 24.8% | 31.8% (14/15) |
| the bank's units x 1.5 | 603.18 | 5.4% (14/15) | 22.4% (14/15) |
| A: groups 3 at 2.5/7.2, 1.8/5.1 and 1.3/3.6 um, stage 4's group 2 at 1.05/3.9 um, stage 5's pmos 5.8 um, coarse varactors 1.1 um long | 618.93 | 30.2% (11/12) | 49.8% (13/14) |
| A2: A with stage 1's group 3 pfets at 6.0 um and stage 4's group 2 pfets at 2.6 um | 609.66 | 34.3% (10/11) | 53.0% (13/14) |
| A3: A with stage 1's group 3 pfets at 6.0 um (adopted) | 617.69 | 30.4% (11/12) | 50.0% (13/14) |
| A5: A3 with stage 4's group 2 pfets at 3.0 um | 612.60 | 33.8% (10/11) | 52.0% (13/14) |
| A6: A3 with stage 5's pmos at 6.5 um | 619.60 | 28.9% (11/12) | 49.7% (13/14) |
| B: A with group 3 of stage 1 at 2.1/6.0 um | 614.67 | 30.6% (11/12) | 50.8% (13/14) |

A smaller group 3 of stage 2 or 3 shrinks its own step by 2.0 or 2.4 points for 6.9 or 8.2 MHz of
fmax, and coarse varactors 10% longer widen band 14's span by 1.4 points for 3.4 MHz, slightly more than
10% wider ones. The fmax comes back most cheaply from stage 5's pmos, which drives S5 with no tri-state
beside it, and from stage 4's group 2, which steps mostly the seam of bands 11 and 12. Stage 4's group 2
gives that fmax only with its pfets scaled as well (A2 against A3), and stage 1's group 3 pfets at 7.2 um
add 1.2 MHz (A against A3). Stronger AOIs gave little fmax and shrank the span, because their inputs load
the nodes that they drive faster, and larger units load S3 alone, which steps bands 11 and 15 more.

**Fix.** The sizes of trial A3, in cells/posring_dco.sp and in the drawing (STAGE_GROUPS, NAND_P and
VARACTOR_LENGTH in layout/posring_dco.py). Stage 1's group 3 pfets stay at 6.0 um, because two fingers
of 3.6 um would bring their joining li against the row's VDDA rail.

| devices | before | now |
|---|---|---|
| group 3 of stage 1 (XMNT1_13, XMNT2_13) | 2.1 um | 2.5 um |
| group 3 of stage 2, nfets / pfets (XMNT*_23, XMPT*_23) | 2.1 / 6.0 um | 1.8 / 5.1 um |
| group 3 of stage 3, nfets / pfets (XMNT*_33, XMPT*_33) | 1.7 / 4.8 um | 1.3 / 3.6 um |
| group 2 of stage 4, nfets / pfets (XMNT*_42, XMPT*_42) | 0.7 / 2.6 um | 1.05 / 3.9 um |
| stage 5's pmos S4 and INJN (XMP5A, XMP5B) | 4.5 um | 5.8 um |
| coarse varactors of ranks 4 to 8 (XMFV4..8) / rank 3 (XMFV3_0) | 0.42/1 / 0.42/0.5 um | 0.42/1.1 / 0.42/0.55 um |

`signoff run signoff/posring_dco.toml` on the new drawing (92.3 by 23.9 um) reads SIGNOFF PASS, with zero
DRC errors in both decks, LVS matching, and range_high 816.28 / 615.43 / 1055.36 MHz at tt / ss / ff
(809.32 / 610.36 / 1046.67 before), so the margin at ss is 2.6%. The drawing's own wiring costs 2.3 MHz
against the trial's 617.69 MHz.

The band ends of the new extraction (bench ring_ends, `make -j4 ring-crossings` and `signoff sim
signoff/posring.toml ring_ends` at the three characterisation corners):

| crossing | fmin (MHz) | fmax (MHz) | least overlap (seam) |
|---|---|---|---|
| tt, -40 °C, 1.71 V | 115.70 | 744.29 | 36.9% (10/11) |
| tt, -40 °C, 1.89 V | 146.13 | 919.16 | 45.8% (10/11) |
| tt, 125 °C, 1.71 V | 121.09 | 727.51 | 56.1% (13/14) |
| tt, 125 °C, 1.89 V | 141.74 | 851.46 | 62.1% (11/12) |
| ss, -40 °C, 1.71 V | 96.57 | 624.11 | 31.3% (10/11) |
| ss, -40 °C, 1.89 V | 124.24 | 784.71 | 39.6% (13/14) |
| ss, 125 °C, 1.71 V (ss_125C_1v71) | 102.75 | 615.43 | 49.7% (13/14) |
| ss, 125 °C, 1.89 V | 121.42 | 727.43 | 53.4% (13/14) |
| ff, -40 °C, 1.71 V | 135.88 | 870.99 | 40.5% (10/11) |
| ff, -40 °C, 1.89 V (ff_n40C_1v89) | 167.61 | 1055.36 | 49.0% (10/11) |
| ff, 125 °C, 1.71 V | 140.34 | 843.26 | 60.8% (11/12) |
| ff, 125 °C, 1.89 V | 162.68 | 976.15 | 64.6% (11/12) |
| tt_025C_1v80 | 132.40 | 816.28 | 51.9% (11/12) |

At ss, -40 °C and 1.71 V the seams from 10/11 to 14/15 now overlap by 31.3, 31.9, 47.7, 33.4 and 34.5%.
The seam of bands 10 and 11, a step of stage 3's group 2 on the bank's node, is now the least there.

The whole ring bench at ss, -40 °C and 1.71 V (`signoff sim signoff/posring.toml ring --corner
ss_125C_1v71 --at temp=-40 --samples 0`, build/signoff/ring_sscold_new) reads overlap_pct 31.3% and fmax
624.11 MHz. Its fine_step_pct of 0.165% (band 12's carry into rank 7) comes from the encoder table of
the drawing before this change, while the coarse ranks now weigh about 10% more units. With the encoder
table measured on the new extraction at tt (scripts/gen_enc_table.py --measured tt_025C_1v80, weights
found for every band with condition (a) met, the table now in rtl/), the ring bench reads fine_step_pct
0.087% at ss, -40 °C and 1.71 V and 0.073% at ss_125C_1v71.

## The tracking bank

The bank's bench (ring_lsb, with that table) read, on the new extraction at three periods a code (six
periods: notes/ring-lsb-unit-step-scatter.md):

| corner | unit steps at the lock codes N = 12, 18, 24 (least and largest, of the median) | condition (a) | condition (b) |
|---|---|---|---|
| ss_125C_1v71 | 0.865 / 1.152, 0.891 / 1.085, 0.949 / 1.074 | met in every band | met in every band, 32.96 of 36 units at most (band 0), 30.99 in band 15 |
| ss, -40 °C, 1.71 V | 0.833 / 1.209, 0.796 / 1.310, 0.930 / 1.152 | met in every band | missed in bands 0 and 1 (37.58 and 37.03 units), met elsewhere, 35.42 at most |
| tt_025C_1v80 | 0.889 / 1.093, 0.891 / 1.089, 0.902 / 1.102 | met in every band | met in every band, 32.41 of 36 units at most (band 0) |
| ff_n40C_1v89 | 0.716 / 1.506, 0.880 / 1.172, 0.924 / 1.084 | met in every band | met in every band, 32.25 of 36 units at most (band 0) |

At ff_n40C_1v89 the lock code of N = 12 (band 4, coarse pattern 62) read 0.716 to 1.506 of its
median at three periods a code, unit 30's step just past 1.5; at six periods a code, which the bench now
measures, 0.688 to 1.356 (notes/ring-lsb-unit-step-scatter.md). The steps there alternate about the median, as they did on the
drawing before this change (0.59 to 1.46, README), and the units were not changed.

Bands 0 and 1 run at 96.5 to 126.1 MHz with slow devices cold, far below 300 MHz, and every band that
holds part of 300 to 600 MHz there meets (b), with 34.48 units at most (band 12). Condition (b) is tight
there on any drawing: each nap guard is 11.3 units, because the unit is only 0.032% of the period and the
drift of 0.2% is 6.3 units, and the largest neighbouring coarse step is never below rank 3's weight of 6
to 8 units. The ring_lsb decks of a single band, on the extraction of the drawing before this change,
read 35.40 and 32.90 units in bands 0 and 1 and at most 34.13 in bands 2 to 9. The longer varactors add
10% to every coarse weight in units, and rank 5 (S2 and S3) gained more than ranks 3 and 4 (S4 alone), so
rank 5's carry in band 0 grew from 7.5 to 10.9 units. Longer varactors in ranks 3 to 5 move the miss from
band to band (the ring_lsb decks of single bands on the extraction of each drawing, units needed of 36):

| varactor lengths, ranks 3, 4, 5 | band 0 | band 1 | band 3 | band 4 | band 7 | band 15 at ss_125C_1v71 |
|---|---|---|---|---|---|---|
| 0.55, 1.1, 1.1 um (adopted, ring_lsb) | 37.58 | 37.03 | 35.42 | 35.42 | 35.30 | 30.99 |
| 0.62, 1.25, 1.1 um | 36.01 | 33.82 | not run | not run | not run | 32.04 |
| 0.62, 1.25, 1.15 um | 34.78 | 33.63 | 36.99 | 35.05 | 36.15 | 32.08 |

Rank 3 weighs 0.44 to 0.50 of rank 4 in these bands, so a heavier rank 4 widens the step from rank 3 to
rank 4 where rank 5's carry shrinks. The adopted lengths scale every rank alike.
