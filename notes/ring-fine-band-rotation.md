# Ring: one-node fine loads move against four-node ranks from band to band

**Seen.** With rank 4 one switched cell on S4, rank 5 two cells on S2 and S3 and ranks 0 to 3 on S1 and S5,
the rank-4 and rank-5 carries left gaps of 0.2 to 0.48% of the period (band 5 at tt: ranks 0 to 4 together
1.30%, rank 5 alone 1.77%), far over the 0.045% LSB.

**Cause.** The bands add tri-states one stage at a time, so in band 4m+q the first q stages have one more
tri-state than the rest. A load on one node is worth 0.56 to 1.64 times the four-node average depending on
q, while ranks 6 to 8 (the same cells on all four nodes) stay exactly binary. The per-band table follows the
values but cannot fill a gap in the hardware.

**Fix.** Ranks 1 to 4 sit on S4 together, so their ratios do not move with the band, and ranks 0 to 3 sum to
1.0 to 1.2 times the rank-4 cell. The rank-5 carry still opens by 0.2% in bands 4 and 5 and by 0.06% in bands
8 and 9 at tt, and the rank-2 and rank-3 carries step by about 0.1%. Larger small ranks (1.2 to 1.3 times the
cell, LSB 0.04 to 0.09%) closed every gap but 0.11% in bands 4 and 5. Closing them all needs a rank 5 spread
over the four nodes, which takes a cell smaller than a bare switch's own load (about 0.25% a node). On the AOI222 ring rank 3 is stage 4's A2 branch, which acts on
S4 as well, so ranks 1 to 4 still move together with the band.
