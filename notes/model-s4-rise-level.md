# Model: stage 5 fell ahead of the S4 rise at ff in band 1

**Seen.** At ff_n40C_1v89 the model bench stopped in its first stage run with "band 1 base: stage 5 fall
has 3 clean edges in its window". Every edge in the window was clean, and the ring ran at 4044.9 ps
(247 MHz) at band 1's fine word 0, but stage 5's fall read 4043 ps.

**Cause.** Stage 5's NAND3 pull-down (three 6 um nfets) drives the light S5 node, so its output edge
(139 ps) is far faster than the S4 rise that drives it (727 ps in band 1 at ff). S5 crosses the middle with
S4 between 0.93 and 1.01 V over the band's patterns, and in the slow patterns 2 ps before S4 crosses the
middle itself. The edge pairing took the last input crossing before the output crossing, which was the
S4 rise of the cycle before, and read a delay of one period less 2 ps. The slew limit caught it here
because band 1's period is longer than 2.5 ns. In a band with a shorter period the same fault would have
passed and doubled the summed period. A true delay of -2 ps can't be used either, because the event model
schedules every edge after its cause and refuses a base delay that is not positive.

**Fix.** An S4 rise is timed where S4 crosses 30% of the supply, every other edge at the middle. Only
stage 4's rise and stage 5's fall meet at that point, so the ten delays still sum to the period. In band 1
at ff stage 5's fall now reads 261 ps and stage 4's rise 500 ps (763 ps and -2 ps at the middle). The input
edge of a stage is now the last one to leave its rail (80% falling, 20% rising) before the output's timing
point, and a delay that is still not positive stops the characterisation with the lead in ps.
