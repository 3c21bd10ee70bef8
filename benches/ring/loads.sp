* What each of the ring's taps drives: the input devices of the next stage, as kit MOSFETs (not the IP).
* Each load is the gate of the next block's input devices with their drains on a 1 fF stub, so the tap
* sees gate, overlap and Miller charge as it will in posring_top; the wire from the ring to the block
* is posring_top's cw_tap* (2 fF), added in the bench beside these.

* TAP5 -> posring_outbuf: its first inverter (cells/posring_outbuf.sp, XMN1 0.42 um, XMP1 0.84 um).
.subckt ld_outbuf IN VDD VSS
XMN1 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ outbuf XMN1
XMP1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ outbuf XMP1
cw_n1 n1 VSS 1f $ the first stage's output stub
.ends ld_outbuf

* TAP2 -> posring_div8: the four devices that CLK gates in its first TSPC stage (cells/posring_div8.sp:
* XM2_1 PMOS 0.84 um, XM4_1 PMOS 0.42 um, XM6_1 NMOS 0.64 um, XM8_1 NMOS 0.64 um).
.subckt ld_div8 IN VDD VSS
XM2 x1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ div8 XM2_1
XM4 y1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ div8 XM4_1
XM6 y1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ div8 XM6_1
XM8 x1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ div8 XM8_1
cw_x1 x1 VSS 1f $ stage 1's nodes
cw_y1 y1 VSS 1f
.ends ld_div8

* TAP4 -> posring_bbpd, and the dummies on TAP1 and TAP3 (doc/ports.md): the gate that D drives in
* cells/posring_bbpd.sp, a = nand(D, DET_EN) with DET_EN high (XMa1n lvt 0.42/0.33 um over XMa2n, XMa1p
* 3/0.15 um, XMa2p off), about 4 fF.
.subckt ld_bbpd IN VDD VSS
XMa1n a IN a1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bbpd XMa1n
XMa2n a1 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bbpd XMa2n, DET_EN high
XMa1p a IN VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bbpd XMa1p
XMa2p a VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bbpd XMa2p, off
cw_a a VSS 1f $ the gate's output stub
cw_a1 a1 VSS 0.5f $ its stack node
.ends ld_bbpd
