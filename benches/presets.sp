* The loop bench's preset codes and run length, for each corner (the corner's supply names it: 1.71 V is
* ss_125C_1v71, 1.89 V ff_n40C_1v89, 1.8 V tt_025C_1v80).
* Presets are read from data/ring_n24_CORNER.csv (200 time steps a period) with the committed encoder
* table. The ring starts early by T/2 - Wp - t_nand and slides late into capture.
*   tt: band 9, word 121 (lines 01011001, 597.6 MHz), the pattern just slow of 600 MHz, next up 122
*   ss: band 13, word 83 (00101010, 602.0 MHz), next down 82 (00001010, 598.8 MHz)
*   ff: band 6, word 145 (00001101, 596.6 MHz), the pattern just slow of 600 MHz, next up 146
* At tt a preset in the fast pattern (122) held the ring early and left it unsettled after 2 us. At ss the
* slow pattern (82) runs fast in the loop, and the early-run search from it slipped a cycle (count_error 1),
* so ss starts one pattern up, where it held every count (notes/loop-presets-search.md).
.param pband = {vdd < 1.75 ? 13 : (vdd > 1.85 ? 6 : 9)}
.param pfine = {vdd < 1.75 ? 83 : (vdd > 1.85 ? 145 : 121)}
* ring start (about 280 ns) + slide and capture + tracking + twenty periods for the settled test
.param tstop = 2.0u
