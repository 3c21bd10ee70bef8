# Ring bench: frequency that moved with the run's length, and a bench five times over its budget

**Seen.** (1) The same code read 629.8 MHz in one run and 635.5 MHz in another. (2) The first ring bench
took 54 core-minutes at tt (1,267 codes, each a run from rest), against about 10.

**Cause.** (1) The time step came from the guessed period, and guesses were long on purpose, so some runs
had 27 steps a period: at band 10 the ring reads 631.8 MHz at 25 steps a period, 636.8 at 50, 639.0 at
100, 639.5 at 200 and 639.7 at 400. The measured times also printed to 6 digits (1 ps late in a 200 ns
run). (2) A run from rest spends half its time starting, and each control line had its own driver.

**Fix.** Each run's time step is set from the shortest period it can meet (the band's fine maximum), one
step for a whole band, and the period comes from the difference of the crossing times. Each band's
codes follow one another in one transient (the fine lines stepping through their tb_drv; the 16 static
enables on two shared tb_drv outputs), two periods a code after one period of settling. With the measured table the bench takes 9.1 core-minutes at tt (398 codes,
2.6 minutes wall), 9.4 at ss_125C_1v71 and 7.5 at ff_n40C_1v89, on a machine shared with other runs. The 50-step reading is 0.4% under the 200-step one at 600 MHz: the
loop bench (200 steps) sees the ring that much faster than this table, so the N = 24 preset is also given
at 200 steps (data/ring_n24_tt_025C_1v80.csv).

**Still open.** At 50 steps a period one code read again in the same run scatters by up to 0.14% of f
(band 9 at tt, data/ring_n24_tt_025C_1v80.csv: one line pattern read 595.00 to 595.83 MHz); at 200 steps
the same words agree to 0.002%. Part of that was meas placing a crossing before its td
(notes/ring-bench-meas-td.md); the rest is the time grid: single periods of one code scatter by 0.1 to
0.2% of f at 50 steps, so a two-period reading moves by about 0.05%. The fine-step figure (0.4% limit)
carries that scatter. Not yet tried: the transition runs at 100 or 200 steps a period (two to four
times the bench's time). The bench's cost is in notes/ring-bench-cost.md.
