* The loop bench's preset codes and run length, for each corner (the corner's supply names it: 1.71 V is
* ss_125C_1v71, 1.89 V ff_n40C_1v89, 1.8 V tt_025C_1v80).
* Presets are read from data/ring_n24_CORNER.csv (scripts/ring_n24.py, 200 time steps a period) with the
* committed encoder table: in each, the word 0.12 to 0.17% slow of 600 MHz, so that the ring, which starts
* early by T/2 - Wp - t_nand, slides late into capture within a few periods.
*   tt: band 11, word 294 (599.12 MHz), 600 MHz between words 297 and 298
*   ss: band 14, word 314 (599.01 MHz), 600 MHz between words 317 and 318
*   ff: band 8, word 324 (599.12 MHz), 600 MHz between words 326 and 327
.param pband = {vdd < 1.75 ? 14 : (vdd > 1.85 ? 8 : 11)}
.param pfine = {vdd < 1.75 ? 314 : (vdd > 1.85 ? 324 : 294)}
* ring start (about 280 ns) + slide and capture + tracking + twenty periods for the settled test
.param tstop = 2.0u
