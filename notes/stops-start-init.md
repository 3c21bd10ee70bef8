# Stops: at ff the start deck's latch leaves its initial state

**Seen.** `make stops` on the varactor-DAC ring failed the start deck at ff_n40C_1v89 (schematic): "the ring
did not start". EN rose twice, at 0.33 ns and at 86.2 ns, and CLKOUT gave one pulse of 0.92 ns at 0.63 ns.
The start on RUN itself was clean: EN 376 ps after the REFB edge, a steady 597.4 MHz, and a narrowest
pulse of 0.4645 T.

**Cause.** The deck sets the pulse generator's EN latch and stop latch to rest by `.ic` on two nodes. At
ff and -40 °C that operating point does not hold once the run starts: EN rises, the chain runs once because
RUN and EN differ, and EN falls again at 1.7 ns, before any reference edge. The post script counted every
EN rise and wanted exactly one.

**Fix.** The deck writes RUN as well, and the post script times the start from the first EN rise after RUN
and prints the rises and CLKOUT edges before RUN as en_before_run and edges_before_run (1 and 2 at ff, 0
at tt and ss). Whether a chip's power-up leaves the latch at rest is a question for a supply-ramp deck,
which is not built yet.
