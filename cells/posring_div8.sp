* posring_div8: TSPC divide-by-8 prescaler (three true-single-phase-clock divide-by-2 stages in a chain).
.subckt posring_div8 CLK RSTN Q VDD VSS
* L = 0.15 throughout: the dynamic nodes are refreshed every cycle, so speed and CLK's load count and
* flicker does not. Junction areas are for one finger.

* stage 1: the TSPC flip-flop of Yuan and Svensson, clocked by CLK (TAP2), o1 fed back as its data
* reset: every node is driven and none floats, with CLK running or stopped either way
XM1_1 p1 o1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two PMOS in series pull x up in half a clock period: each 2x minimum
XM2_1 x1 CLK p1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked, in series with M1: as M1 (one of the four gates on TAP2)
XM3_1 x1 o1 nx1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls x down within a half period: minimum
XMR3_1 nx1 RSTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ reset: opens the pull-down of x; 1.5x M3 so that M3 sets the stack's speed
XMRX_1 x1 RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: holds x high; static, minimum
XMRP_1 p1 RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: ties the p-stack node high (M1 and M2 are both off in reset with CLK high); minimum
XM4_1 y1 CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge of y, a single device with a whole low phase: minimum, keeps CLK's load small
XM5_1 y1 x1 ny1 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ evaluation of y: a two-high NMOS stack at 1.5x minimum discharges y early in the high phase
XM6_1 ny1 CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocked foot of the y stack: as M5
XM7_1 o1 y1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls o1 up: it drives stage 2's four clocked gates and stage 1's own data gates (about 4 fF)
XM8_1 o1 CLK no1 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clocked top of the o1 pull-down stack: 1.5x minimum for the two-high stack into the same 4 fF
XM9_1 no1 y1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ bottom of the o1 pull-down stack: as M8
XMRO_1 o1 RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: holds o1 high, which holds stage 2's clock high; static, minimum
* stage 1 wire loads
cw_x1 x1 VSS 0.8f
cw_p1 p1 VSS 0.3f
cw_nx1 nx1 VSS 0.3f
cw_y1 y1 VSS 0.8f
cw_ny1 ny1 VSS 0.3f
cw_o1 o1 VSS 1.5f
cw_no1 no1 VSS 0.3f

* stage 2: clocked by o1 (at most 1.15 GHz at ff), minimum size
XM1_2 p2 o2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ p-stack of x: minimum (half of stage 1's rate)
XM2_2 x2 o1 p2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked p-stack device: minimum
XM3_2 x2 o2 nx2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down of x: minimum
XMR3_2 nx2 RSTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: opens x's pull-down; minimum
XMRX_2 x2 RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: holds x high; minimum
XMRP_2 p2 RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: ties the p-stack node high; minimum
XM4_2 y2 o1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge of y: minimum
XM5_2 y2 x2 ny2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluation of y: minimum
XM6_2 ny2 o1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked foot of the y stack: minimum
XM7_2 o2 y2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pulls o2 up into stage 3's clocked gates: 1.5x minimum
XM8_2 o2 o1 no2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ o2 pull-down stack: minimum
XM9_2 no2 y2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ o2 pull-down stack: minimum
XMRO_2 o2 RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: holds o2 high (stage 3's clock); minimum
* stage 2 wire loads
cw_x2 x2 VSS 0.8f
cw_p2 p2 VSS 0.3f
cw_nx2 nx2 VSS 0.3f
cw_y2 y2 VSS 0.8f
cw_ny2 ny2 VSS 0.3f
cw_o2 o2 VSS 1.5f
cw_no2 no2 VSS 0.3f

* stage 3: clocked by o2 (at most 575 MHz at ff), minimum size
XM1_3 p3 o3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ p-stack of x: minimum
XM2_3 x3 o2 p3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked p-stack device: minimum
XM3_3 x3 o3 nx3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down of x: minimum
XMR3_3 nx3 RSTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: opens x's pull-down; minimum
XMRX_3 x3 RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: holds x high; minimum
XMRP_3 p3 RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: ties the p-stack node high; minimum
XM4_3 y3 o2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge of y: minimum
XM5_3 y3 x3 ny3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluation of y: minimum
XM6_3 ny3 o2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked foot of the y stack: minimum
XM7_3 o3 y3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pulls o3 up into the output inverter's 1.95 um of gate: 1.5x minimum
XM8_3 o3 o2 no3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ o3 pull-down stack: minimum
XM9_3 no3 y3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ o3 pull-down stack: minimum
XMRO_3 o3 RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: holds o3 high, so Q is low in reset; minimum
* stage 3 wire loads
cw_x3 x3 VSS 0.8f
cw_p3 p3 VSS 0.3f
cw_nx3 nx3 VSS 0.3f
cw_y3 y3 VSS 0.8f
cw_ny3 ny3 VSS 0.3f
cw_o3 o3 VSS 1.0f
cw_no3 no3 VSS 0.3f

* output inverter: keeps the logic's clock wire off the dynamic node o3
XMQN Q o3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as the kit's inv_1: about 150 ps edges into the logic's clock input and wire (15 fF) at tt
XMQP Q o3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ PMOS twice the NMOS for equal edges
.ends posring_div8
