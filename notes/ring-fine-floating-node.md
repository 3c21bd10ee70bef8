# Ring: a varactor switched off by a floating channel remembers its past

**Seen.** With a varactor whose channel node went to VSS through a switch (switch off, node floating), the
same code read 0.33% of the period apart at the start and at the end of one run (band 9, tt, 100 steps a
period); the switched-cell runs beside it agreed to 0.005%.

**Cause.** The floating channel node couples straight to the ring node through the varactor, and its charge,
so the load the ring sees, depends on the codes that went before.

**Fix.** No fine element leaves a node that couples to the ring floating. In a switched cell the node that
floats when the cell is off sits behind the off switch, which couples to the ring only through its overlap.
The AOI branch of rank 3 leaves its middle node (na4) floating when its line is low, but the branch's signal
device joins that node to S4 on every fall, so it starts each cycle at S4's low level and holds no history.
