# Ring: fine capacitors fed from the control line read their driver

**Seen.** Four NMOS varactors, one on each of S1..S4, saved 1.2846% of the period on one line and 1.2520% on
four lines (band 9, tt), though the devices were the same. Sixty-four varactors on the lines' tb_drv cells
also came out 1 to 2% short of binary.

**Cause.** A varactor's channel charge flows through whatever drives its source and drain on every edge. A
logic output cell that drives several of them bounces by a good part of a volt, so each capacitor is worth
less the more capacitors share the driver, and the logic's supply reaches the ring.

**Fix.** The large ranks are switched cells: the charge returns to VSS through each cell's own switch, and
the gate net that the line drives is static. Each line's gate inverter has one 0.42 um finger for every
cell it drives, so every cell sees the same gate drive. The two varactor ranks have a two-inverter buffer
on VDDA of their own.
