# Ring: varactor fine ranks that do not track the switched cells over the corners

**Seen.** In a first cut of the switched-capacitor fine DAC, ranks 0 to 3 were NMOS varactors (gate on a ring
node, channel on a buffered copy of the line) and ranks 4 to 8 switched cells. In band 10 the four varactor
ranks summed to 10.1% of rank 7 at tt, 11.6% at ss_125C_1v71 and 9.2% at ff_n40C_1v89, and the rank-4 carry
stepped by -0.078% of the period at ss (tt -0.029%), against a tt encoder table.

**Cause.** A varactor's switched charge follows the ring's own gate loads, so its share of the period hardly
moves with the corner, while a switched cell (switch into an NMOS gate capacitor) loses about 13% at ss,
where the switch passes less of the swing and the capacitor inverts later. Among themselves the switched
cells track to 0.1% (rank 8 over rank 7: 1.9916, 1.9923, 1.9915 at tt, ss, ff). One table serves every
corner, so any mismatch between element kinds lands on the carries.

**Fix.** Ranks 2 to 4 are switched cells on S4 (a bare switch, a cell with a 0.42/0.2 um capacitor, a full
cell), and only ranks 0 and 1, 0.11 to 0.15% together, are varactors. Their corner error is then under a
third of the LSB. The AOI222 stages later took rank 3 onto stage 4's A2 (the note "Ring: an AOI branch
cannot be a small fine rank"), and that branch moves over the corners as the varactors do.
