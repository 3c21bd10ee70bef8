* The loop bench's preset codes and run length, for each corner (the corner's supply names it: 1.71 V is
* ss_125C_1v71, 1.89 V ff_n40C_1v89, 1.8 V tt_025C_1v80).
* Each preset is the highest fine word of the line pattern just slow of 600 MHz (data/ring_n24_CORNER.csv,
* 200 time steps a period, read with the committed encoder table). The ring starts early by
* T/2 - Wp - t_nand, slides late into capture within a few periods, and the tracking loop then mixes this
* pattern with the next one up.
* A preset in the fast pattern holds the ring early for tens of periods and starts the early-run search,
* which at this ring's fine step overshoots by two to three words (notes/rtl-loop-search-overshoot.md).
*   tt: band 9, word 121 (lines 01011001, 597.6 MHz), next up 122 (00111001, 599.9 MHz)
*   ss: band 13, word 82 (00001010, 598.8 MHz), next up 83 (00101010, 602.0 MHz)
*   ff: band 6, word 145 (00001101, 596.6 MHz), next up 146 (00000011, 601.1 MHz)
.param pband = {vdd < 1.75 ? 13 : (vdd > 1.85 ? 6 : 9)}
.param pfine = {vdd < 1.75 ? 82 : (vdd > 1.85 ? 145 : 121)}
* ring start (about 280 ns) + slide and capture + tracking + twenty periods for the settled test
.param tstop = 2.0u
