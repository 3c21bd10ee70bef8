* Bench drivers: what feeds posring from outside, with real source impedance and real edges.
* Not part of the IP. Sizes follow the kit's sky130_fd_sc_hd__buf_2 (two inverters), the kind of
* cell that drives posring's control lines and enables from the logic.

* tb_drv: a logic output cell. IN is an ideal level from a source or a dac_bridge (the logic's own
* value); OUT is what the block sees: a CMOS edge of about 60 ps into a few fF.
.subckt tb_drv IN OUT VDD VSS
* first inverter: as buf_2's input stage
XMN1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
XMP1 mid IN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15 ad=0.173 as=0.173 pd=1.82 ps=1.82
* output inverter: as buf_2's two fingers, merged
XMN2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.351 as=0.351 pd=3.14 ps=3.14
XMP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.0 L=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* the cell's own output wire
Cw OUT VSS 1f
.ends tb_drv
