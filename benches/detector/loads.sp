* Next-stage loads for the detector bench: the input devices of the blocks that the bench leaves out,
* as kit MOSFETs, so the ring's taps and LATE see the gate, overlap and Miller charge they see in
* posring_top. Not part of the IP. Keep them equal to the cells they stand for.

* TAP2 -> posring_div8 CLK: the four devices that CLK gates in its first TSPC stage
* (cells/posring_div8.sp: XM2_1 PMOS 0.84 um, XM4_1 PMOS 0.42 um, XM6_1 NMOS 0.64 um, XM8_1 NMOS 0.64 um)
.subckt tb_load_div8 IN VDD VSS
XM2 x1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 y1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 y1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM8 x1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Cw_x1 x1 VSS 1f
Cw_y1 y1 VSS 1f
.ends tb_load_div8

* TAP5 -> posring_outbuf IN: its first inverter (cells/posring_outbuf.sp: XMN1 0.42 um, XMP1 0.84 um)
.subckt tb_load_outbuf IN VDD VSS
XMN1 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_n1 n1 VSS 1f
.ends tb_load_outbuf

* LATE -> the logic: a sky130_fd_sc_hd flip-flop's D input, about a minimum inverter's gate
.subckt tb_load_logic IN VDD VSS
XMN n1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP n1 IN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Cw_n1 n1 VSS 0.5f
.ends tb_load_logic
