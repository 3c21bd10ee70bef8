# Ring runs sized for the schematic overran on the extraction

**Seen.** The first encoder-table run on the drawn ring's extraction (`scripts/gen_enc_table.py
--measured tt_025C_1v80`, four one-thread ngspice runs) finished its sixteen chained band runs after
22 minutes, and then measured nearly every code again, one run a code, for another 35 minutes.

**Cause.** Every ring run sizes its windows and its first time step from the ladder estimate in
benches/ring/ringsim.py (`F0_EST`, `LADDER`), which had been set on the wire-loaded schematic: band 0
at 190 / 139 / 246 MHz at tt / ss / ff and a ratio of 1.115 a band. The extraction runs at 0.69 to 0.77
of those figures (band 0 at 134.5 / 104.1 / 170.5 MHz, band 15 at fine 0 746.6 / 564.7 / 964.6 MHz), so
most codes' periods were longer than their segments, every such code failed its window, and ringsim
measured it again alone at one and a half times its guess.

**Fix.** The estimate is the extraction's, rounded down: band 0 at 132 / 101 / 168 MHz and 1.118 a band,
which sits within 5% of the measured fine-0 frequency of bands 0, 4, 8, 12 and 15 at every corner. The
estimate sets only run lengths and time steps, never a figure. Characterisation now takes its range runs'
windows from the same estimate instead of the recorded tuning table, so data/ring_CORNER.csv no longer
feeds the model tables.
