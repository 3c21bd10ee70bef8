* The loop bench's preset codes and run length, for each corner (the corner's supply names it: 1.71 V is
* ss_125C_1v71, 1.89 V ff_n40C_1v89, 1.8 V tt_025C_1v80).
* Each preset is the lowest fine word of a line pattern that free-runs a little fast of 600 MHz, with the next
* pattern below it a little slow (data/ring_n24_CORNER.csv, 200 time steps a period, read with the committed
* encoder table): the ring starts early, the early decisions step the word down into the slow pattern, the
* phase slides late into capture, and the loop then toggles between the two patterns.
*   tt: band 9, word 122 (lines 00111001, C16 first), below it 121 (01011001); run loop at tt locked from it
*   ss: band 13, word 83 (the pattern above 00001010), below it 82 (00001010, 598.7 MHz)
*   ff: band 6, word 146 (00000011, 601.0 MHz), below it 145 (00001101, 596.5 MHz)
.param pband = {vdd < 1.75 ? 13 : (vdd > 1.85 ? 6 : 9)}
.param pfine = {vdd < 1.75 ? 83 : (vdd > 1.85 ? 146 : 122)}
* ring start (about 200 ns) + slide and capture (about 20 periods) + twenty periods for the settled test
.param tstop = 1.6u
