* The loop bench's preset codes and run length, for each corner (the corner's supply names it: 1.71 V is
* ss_125C_1v71, 1.89 V ff_n40C_1v89, 1.8 V tt_025C_1v80).
* Presets are read from data/ring_n24_CORNER.csv (scripts/ring_n24.py, 200 time steps a period, the drawn
* ring's extraction) with the committed encoder table: in each, the word 0.12 to 0.17% slow of 600 MHz,
* so that the ring, which starts early by T/2 - Wp - t_nand, slides late into capture within a few periods.
*   tt: band 13, word 190 (598.98 MHz), 600 MHz between words 193 and 194
*   ss: band 15, word 310 (599.05 MHz), 600 MHz between words 314 and 315
*   ff: band 11, word 181 (598.99 MHz), 600 MHz between words 184 and 185 (band 10's top lies under
*   600 MHz)
*   ss at -40 C (the row spur_ss_cold): band 15, word 272 (599.12 MHz, data/ring_n24_ss_n40C_1v71.csv),
*   600 MHz between words 275 and 276. The decks take the three corners' codes; the loop bench takes
*   these when SIGNOFF_PROCESS is ss and SIGNOFF_TEMP under 50 C.
.param pband_ss_cold = 15
.param pfine_ss_cold = 272
.param pband = {vdd < 1.75 ? 15 : (vdd > 1.85 ? 11 : 13)}
.param pfine = {vdd < 1.75 ? 310 : (vdd > 1.85 ? 181 : 190)}
* the restart word's slip stays at its reset value in these benches, and the preset codes start a walk
.param pslip = 0
.param plocked = 0
* ring start (about 280 ns) + slide and capture + tracking + twenty periods for the settled test
.param tstop = 2.0u
