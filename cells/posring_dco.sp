* posring_dco: the digitally controlled ring of posring (SKY130, 1.8 V).
.subckt posring_dco EN INJN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31 C32 C33 C34 C35
+ C36 C37 C38 C39 C40 C41 C42 C43 C44 C45 C46 C47 C48 C49 C50 C51 C52 C53 C54 C55 C56
+ TAP1 TAP2 TAP3 TAP4 TAP5 VDDA VSS
* drawn by layout/posring_dco.py: the benches simulate its C-only extraction, which gives the wiring and the
* junctions; the areas here (one finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29)) serve this netlist alone

* stage 1: AOI222 S5 -> S1, A2 = VDDA, B2 = VDDA
XMNC1_1 S1 S5 nc1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch C, always on: with C2 sets the band-0 fall; L=0.3 for flicker
XMNC2_1 nc1 S5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as C1
XMNA1_1 S1 S5 na1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ branch A, on while A2 is tied high: adds to C's pull-down, L=0.3 as C for flicker
XMNA2_1 na1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ A2 tied high: no fine rank here, a branch is at least 0.4% and moves against the cells over the corners
XMNB1_1 S1 S5 nb1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ branch B, as A
XMNB2_1 nb1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ B2 tied high, as A2
XMPA1_1 pa1 S5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ pull-up A1, B1 and the pair C1, C2 three-high: sets the band-0 rise at minimum L
XMPA2_1 pa1 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet A2, held off by A2 high: minimum, only its junction on pa1
XMPB1_1 pb1 S5 pa1 VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as A1
XMPB2_1 pb1 VDDA pa1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet B2, as pfet A2
XMPC1_1 S1 S5 pb1 VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as A1
XMPC2_1 S1 S5 pb1 VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ in parallel with C1
* tri-state 0 of stage 1, enable C0
XMNE10 eb10 C0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the enable's complement: static, minimum size
XMPE10 eb10 C0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMNT1_10 tn10 S5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ signal nfet at the rail, group 0: weakest, L=0.2 keeps the first band step near 12%
XMNT2_10 S1 C0 tn10 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable nfet at the output: an off tri-state shows the ring one drain
XMPT1_10 tp10 S5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pfets about 2x to 4x the nfets: the band range is carried mostly by the rise
XMPT2_10 S1 eb10 tp10 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMPT1_10
* tri-state 1 of stage 1, enable C1
XMNE11 eb11 C1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNE10
XMPE11 eb11 C1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMNT1_11 tn11 S5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ group 1: about 1.5x group 0's drive
XMNT2_11 S1 C1 tn11 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPT1_11 tp11 S5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10
XMPT2_11 S1 eb11 tp11 VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10
* tri-state 2 of stage 1, enable C2
XMNE12 eb12 C2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPE12 eb12 C2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMNT1_12 tn12 S5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ group 2: 0.7/2.6 um, over the ladder's 1.5x to keep fmax at ss over 700 MHz
XMNT2_12 S1 C2 tn12 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as XMNT1_12
XMPT1_12 tp12 S5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10
XMPT2_12 S1 eb12 tp12 VDDA sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10
* tri-state 3 of stage 1, enable C3
XMNE13 eb13 C3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPE13 eb13 C3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMNT1_13 tn13 S5 VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ group 3: strongest, sets fmax (stage 4 has none: its line carries coarse rank 8). Graded 2.5 / 1.8 / 1.3 um over stages 1 to 3: each switches on after the one before, when its own node holds more of the period, and equal sizes stepped bands 14 and 15 past the fine span with slow devices cold at 1.71 V (notes/ring-cold-band-overlap.md)
XMNT2_13 S1 C3 tn13 VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMNT1_13
XMPT1_13 tp13 S5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10
XMPT2_13 S1 eb13 tp13 VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10

* stage 2: AOI222 S1 -> S2, A2 = VDDA, B2 = VDDA
XMNC1_2 S2 S1 nc2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMNC2_1
XMNC2_2 nc2 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMNC2_1
XMNA1_2 S2 S1 na2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNB2_1
XMNA2_2 na2 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNB2_1
XMNB1_2 S2 S1 nb2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNB2_1
XMNB2_2 nb2 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNB2_1
XMPA1_2 pa2 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPC2_1
XMPA2_2 pa2 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMPB1_2 pb2 S1 pa2 VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPC2_1
XMPB2_2 pb2 VDDA pa2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMPC1_2 S2 S1 pb2 VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPC2_1
XMPC2_2 S2 S1 pb2 VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPC2_1
* tri-state 0 of stage 2, enable C4
XMNE20 eb20 C4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPE20 eb20 C4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMNT1_20 tn20 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT2_10
XMNT2_20 S2 C4 tn20 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT2_10
XMPT1_20 tp20 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMPT1_10
XMPT2_20 S2 eb20 tp20 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMPT1_10
* tri-state 1 of stage 2, enable C5
XMNE21 eb21 C5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPE21 eb21 C5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMNT1_21 tn21 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMNT2_21 S2 C5 tn21 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPT1_21 tp21 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10
XMPT2_21 S2 eb21 tp21 VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10
* tri-state 2 of stage 2, enable C6
XMNE22 eb22 C6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPE22 eb22 C6 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMNT1_22 tn22 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as XMNT1_12
XMNT2_22 S2 C6 tn22 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as XMNT1_12
XMPT1_22 tp22 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10
XMPT2_22 S2 eb22 tp22 VDDA sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10
* tri-state 3 of stage 2, enable C7
XMNE23 eb23 C7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPE23 eb23 C7 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMNT1_23 tn23 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.8 L=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ group 3 of stage 2 at 1.8 um, graded as XMNT1_13
XMNT2_23 S2 C7 tn23 VSS sky130_fd_pr__nfet_01v8 W=1.8 L=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as XMNT1_23
XMPT1_23 tp23 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=5.1 L=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78 $ 0.85x stage 1's group 3 pfets, as XMNT1_23
XMPT2_23 S2 eb23 tp23 VDDA sky130_fd_pr__pfet_01v8 W=5.1 L=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78 $ as XMPT1_23

* stage 3: AOI222 S2 -> S3, A2 = VDDA, B2 = VDDA
XMNC1_3 S3 S2 nc3 VSS sky130_fd_pr__nfet_01v8 W=1.25 L=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ branch C 1.25x the other stages': S3 carries the tracking bank, and a slower S3 gave the tri-states on it steps too large for the bands' overlap (notes/ring-bank-band-ladder.md)
XMNC2_3 nc3 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=0.3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as XMNC1_3
XMNA1_3 S3 S2 na3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNB2_1
XMNA2_3 na3 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNB2_1
XMNB1_3 S3 S2 nb3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNB2_1
XMNB2_3 nb3 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNB2_1
XMPA1_3 pa3 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.25x the other stages' pull-up, as XMNC1_3
XMPA2_3 pa3 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMPB1_3 pb3 S2 pa3 VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.25x the other stages' pull-up, as XMNC1_3
XMPB2_3 pb3 VDDA pa3 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMPC1_3 S3 S2 pb3 VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.25x the other stages' pull-up, as XMNC1_3
XMPC2_3 S3 S2 pb3 VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.25x the other stages' pull-up, as XMNC1_3
* tri-state 0 of stage 3, enable C8
XMNE30 eb30 C8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPE30 eb30 C8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMNT1_30 tn30 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT2_10
XMNT2_30 S3 C8 tn30 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT2_10
XMPT1_30 tp30 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMPT1_10
XMPT2_30 S3 eb30 tp30 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMPT1_10
* tri-state 1 of stage 3, enable C9
XMNE31 eb31 C9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPE31 eb31 C9 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMNT1_31 tn31 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMNT2_31 S3 C9 tn31 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPT1_31 tp31 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10
XMPT2_31 S3 eb31 tp31 VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10
* tri-state 2 of stage 3, enable C10
XMNE32 eb32 C10 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPE32 eb32 C10 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMNT1_32 tn32 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as XMNT1_12
XMNT2_32 S3 C10 tn32 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as XMNT1_12
XMPT1_32 tp32 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10
XMPT2_32 S3 eb32 tp32 VDDA sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10
* tri-state 3 of stage 3, enable C11
XMNE33 eb33 C11 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPE33 eb33 C11 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMNT1_33 tn33 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ group 3 on S3, the bank's node, at 1.3 um, graded as XMNT1_13: it switches on last and steps the most
XMNT2_33 S3 C11 tn33 VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as XMNT1_33
XMPT1_33 tp33 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 0.6x stage 1's group 3 pfets, as XMNT1_33
XMPT2_33 S3 eb33 tp33 VDDA sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ as XMPT1_33

* stage 4: AOI222 S3 -> S4, A2 = VDDA, B2 = VDDA
XMNC1_4 S4 S3 nc4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMNC2_1
XMNC2_4 nc4 S3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMNC2_1
XMNA1_4 S4 S3 na4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNB2_1
XMNA2_4 na4 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNA2_1: a branch on S4 levels off near 0.4% and cannot be a fine rank (notes/ring-fine-aoi-branch.md)
XMNB1_4 S4 S3 nb4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNA1_4
XMNB2_4 nb4 VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNB2_1
XMPA1_4 pa4 S3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPC2_1
XMPA2_4 pa4 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPA2_1
XMPB1_4 pb4 S3 pa4 VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPC2_1
XMPB2_4 pb4 VDDA pa4 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMPC1_4 S4 S3 pb4 VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPC2_1
XMPC2_4 S4 S3 pb4 VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMPC2_1
* tri-state 0 of stage 4, enable C12
XMNE40 eb40 C12 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPE40 eb40 C12 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMNT1_40 tn40 S3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT2_10
XMNT2_40 S4 C12 tn40 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT2_10
XMPT1_40 tp40 S3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMPT1_10
XMPT2_40 S4 eb40 tp40 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMPT1_10
* tri-state 1 of stage 4, enable C13
XMNE41 eb41 C13 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPE41 eb41 C13 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMNT1_41 tn41 S3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMNT2_41 S4 C13 tn41 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPT1_41 tp41 S3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10
XMPT2_41 S4 eb41 tp41 VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ the group's pfets, 2x to 4x its nfets for the rise, as XMPT1_10
* tri-state 2 of stage 4, enable C14
XMNE42 eb42 C14 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNT1_11
XMPE42 eb42 C14 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMNT1_42 tn42 S3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.05 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ group 2 of stage 4 at 1.5x the other groups 2: S4 has no group 3, so this adds to fmax and widens mostly the step into band 12, whose seam has room
XMNT2_42 S4 C14 tn42 VSS sky130_fd_pr__nfet_01v8 W=1.05 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as XMNT1_42
XMPT1_42 tp42 S3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=3.9 L=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ 1.5x the other groups 2's pfets, as XMNT1_42
XMPT2_42 S4 eb42 tp42 VDDA sky130_fd_pr__pfet_01v8 W=3.9 L=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ as XMPT1_42

* coarse ranks: a line high takes its load off the ring, so the ring runs faster
* ranks 8 to 6 put the same number of varactor cells on each of S1..S4, so their weights stay binary in
* every band and corner; a load on one node moves by up to 40% against them from band to band, so ranks
* 3 and 4 sit together on S4 (notes/ring-fine-band-rotation.md)
* coarse rank 8, line C15: 16 varactor cells
XMFN8 fg8 C15 VSS VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ line inverter, one finger a cell: every cell sees the same gate drive
XMFP8 fg8 C15 VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ line inverter, as XMFN8: its width halves with the rank, as the cells it drives
XMFI8_0 fx8_0 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell inverter: holds the varactor's channel low (line low, load on) or high; one a cell, so no two ring nodes share a driver
XMFJ8_0 fx8_0 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0, pfet
XMFV8_0 fx8_0 S1 fx8_0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ varactor, gate on the ring node: 0.42/1.1 um, 1.1 um long because the fine span shrinks with slow devices cold at 1.71 V and must still cover the top band steps; no switch's threshold sets its swing, so the carries of ranks 7 and 8 hold under mismatch
XMFI8_1 fx8_1 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ8_1 fx8_1 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV8_1 fx8_1 S1 fx8_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI8_2 fx8_2 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ8_2 fx8_2 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV8_2 fx8_2 S1 fx8_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI8_3 fx8_3 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ8_3 fx8_3 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV8_3 fx8_3 S1 fx8_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI8_4 fx8_4 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ8_4 fx8_4 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV8_4 fx8_4 S2 fx8_4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI8_5 fx8_5 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ8_5 fx8_5 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV8_5 fx8_5 S2 fx8_5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI8_6 fx8_6 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ8_6 fx8_6 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV8_6 fx8_6 S2 fx8_6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI8_7 fx8_7 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ8_7 fx8_7 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV8_7 fx8_7 S2 fx8_7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI8_8 fx8_8 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ8_8 fx8_8 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV8_8 fx8_8 S3 fx8_8 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI8_9 fx8_9 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ8_9 fx8_9 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV8_9 fx8_9 S3 fx8_9 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI8_10 fx8_10 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ8_10 fx8_10 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV8_10 fx8_10 S3 fx8_10 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI8_11 fx8_11 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ8_11 fx8_11 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV8_11 fx8_11 S3 fx8_11 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI8_12 fx8_12 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ8_12 fx8_12 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV8_12 fx8_12 S4 fx8_12 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI8_13 fx8_13 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ8_13 fx8_13 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV8_13 fx8_13 S4 fx8_13 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI8_14 fx8_14 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ8_14 fx8_14 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV8_14 fx8_14 S4 fx8_14 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI8_15 fx8_15 fg8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ8_15 fx8_15 fg8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV8_15 fx8_15 S4 fx8_15 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
* coarse rank 7, line C20: 8 varactor cells
XMFN7 fg7 C20 VSS VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ line inverter, as XMFN8: its width halves with the rank, as the cells it drives
XMFP7 fg7 C20 VDDA VDDA sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ line inverter, as XMFN8: its width halves with the rank, as the cells it drives
XMFI7_0 fx7_0 fg7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ7_0 fx7_0 fg7 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV7_0 fx7_0 S1 fx7_0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI7_1 fx7_1 fg7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ7_1 fx7_1 fg7 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV7_1 fx7_1 S1 fx7_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI7_2 fx7_2 fg7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ7_2 fx7_2 fg7 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV7_2 fx7_2 S2 fx7_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI7_3 fx7_3 fg7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ7_3 fx7_3 fg7 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV7_3 fx7_3 S2 fx7_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI7_4 fx7_4 fg7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ7_4 fx7_4 fg7 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV7_4 fx7_4 S3 fx7_4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI7_5 fx7_5 fg7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ7_5 fx7_5 fg7 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV7_5 fx7_5 S3 fx7_5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI7_6 fx7_6 fg7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ7_6 fx7_6 fg7 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV7_6 fx7_6 S4 fx7_6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI7_7 fx7_7 fg7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ7_7 fx7_7 fg7 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV7_7 fx7_7 S4 fx7_7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
* coarse rank 6, line C19: 4 varactor cells
XMFN6 fg6 C19 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ line inverter, as XMFN8: its width halves with the rank, as the cells it drives
XMFP6 fg6 C19 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ line inverter, as XMFN8: its width halves with the rank, as the cells it drives
XMFI6_0 fx6_0 fg6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ6_0 fx6_0 fg6 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV6_0 fx6_0 S1 fx6_0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI6_1 fx6_1 fg6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ6_1 fx6_1 fg6 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV6_1 fx6_1 S2 fx6_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI6_2 fx6_2 fg6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ6_2 fx6_2 fg6 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV6_2 fx6_2 S3 fx6_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI6_3 fx6_3 fg6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ6_3 fx6_3 fg6 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV6_3 fx6_3 S4 fx6_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
* coarse rank 5, line C18: 2 varactor cells
XMFN5 fg5 C18 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ line inverter, as XMFN8: its width halves with the rank, as the cells it drives
XMFP5 fg5 C18 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ line inverter, as XMFN8: its width halves with the rank, as the cells it drives
XMFI5_0 fx5_0 fg5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ5_0 fx5_0 fg5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV5_0 fx5_0 S2 fx5_0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
XMFI5_1 fx5_1 fg5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ5_1 fx5_1 fg5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV5_1 fx5_1 S3 fx5_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
* coarse rank 4, line C17: 1 varactor cell
XMFN4 fg4 C17 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ line inverter, one finger for its one cell, as XMFN8
XMFP4 fg4 C17 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMFI4_0 fx4_0 fg4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ4_0 fx4_0 fg4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV4_0 fx4_0 S4 fx4_0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFV8_0
* coarse rank 3, line C16: 1 varactor cell, half rank 4
XMFN3 fg3 C16 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFN4
XMFP3 fg3 C16 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPB2_1
XMFI3_0 fx3_0 fg3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFI8_0
XMFJ3_0 fx3_0 fg3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMFJ8_0
XMFV3_0 fx3_0 S4 fx3_0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ varactor 0.42/0.55 um beside rank 4's on S4: half its length, so about half its weight

* tracking bank, lines C21..C56: 36 unit cells on S3, thermometer-coded by the logic
* a unit line high puts its load on, so the ring runs slower; the unit has no line inverter
XMUI0 ux0 C21 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter, minimum: its own for every unit, so the units stay alike and no node shares a driver
XMUJ0 ux0 C21 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0, pfet
XMUV0 ux0 S3 ux0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit varactor, minimum, gate on S3: 0.036 to 0.054% of the period a unit on the extraction, least where stage 3 gains a tri-state
XMUI1 ux1 C22 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ1 ux1 C22 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV1 ux1 S3 ux1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI2 ux2 C23 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ2 ux2 C23 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV2 ux2 S3 ux2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI3 ux3 C24 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ3 ux3 C24 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV3 ux3 S3 ux3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI4 ux4 C25 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ4 ux4 C25 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV4 ux4 S3 ux4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI5 ux5 C26 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ5 ux5 C26 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV5 ux5 S3 ux5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI6 ux6 C27 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ6 ux6 C27 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV6 ux6 S3 ux6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI7 ux7 C28 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ7 ux7 C28 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV7 ux7 S3 ux7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI8 ux8 C29 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ8 ux8 C29 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV8 ux8 S3 ux8 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI9 ux9 C30 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ9 ux9 C30 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV9 ux9 S3 ux9 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI10 ux10 C31 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ10 ux10 C31 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV10 ux10 S3 ux10 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI11 ux11 C32 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ11 ux11 C32 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV11 ux11 S3 ux11 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI12 ux12 C33 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ12 ux12 C33 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV12 ux12 S3 ux12 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI13 ux13 C34 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ13 ux13 C34 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV13 ux13 S3 ux13 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI14 ux14 C35 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ14 ux14 C35 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV14 ux14 S3 ux14 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI15 ux15 C36 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ15 ux15 C36 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV15 ux15 S3 ux15 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI16 ux16 C37 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ16 ux16 C37 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV16 ux16 S3 ux16 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI17 ux17 C38 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ17 ux17 C38 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV17 ux17 S3 ux17 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI18 ux18 C39 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ18 ux18 C39 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV18 ux18 S3 ux18 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI19 ux19 C40 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ19 ux19 C40 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV19 ux19 S3 ux19 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI20 ux20 C41 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ20 ux20 C41 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV20 ux20 S3 ux20 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI21 ux21 C42 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ21 ux21 C42 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV21 ux21 S3 ux21 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI22 ux22 C43 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ22 ux22 C43 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV22 ux22 S3 ux22 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI23 ux23 C44 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ23 ux23 C44 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV23 ux23 S3 ux23 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI24 ux24 C45 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ24 ux24 C45 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV24 ux24 S3 ux24 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI25 ux25 C46 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ25 ux25 C46 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV25 ux25 S3 ux25 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI26 ux26 C47 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ26 ux26 C47 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV26 ux26 S3 ux26 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI27 ux27 C48 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ27 ux27 C48 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV27 ux27 S3 ux27 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI28 ux28 C49 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ28 ux28 C49 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV28 ux28 S3 ux28 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI29 ux29 C50 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ29 ux29 C50 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV29 ux29 S3 ux29 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI30 ux30 C51 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ30 ux30 C51 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV30 ux30 S3 ux30 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI31 ux31 C52 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ31 ux31 C52 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV31 ux31 S3 ux31 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI32 ux32 C53 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ32 ux32 C53 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV32 ux32 S3 ux32 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI33 ux33 C54 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ33 ux33 C54 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV33 ux33 S3 ux33 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI34 ux34 C55 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ34 ux34 C55 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV34 ux34 S3 ux34 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0
XMUI35 ux35 C56 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUI0
XMUJ35 ux35 C56 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUJ0
XMUV35 ux35 S3 ux35 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMUV0

* stage 5: S5 = NAND3(S4, INJN, EN); S4 nearest the output (it moves every cycle)
XMN5A S5 S4 n5a VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ S4 input of the 3-high stack: wide so stage 5 stays under 15% of the period at the top band
XMN5B n5a INJN n5b VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ INJN input, as MN5A
XMN5C n5b EN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ EN input, as MN5A
XMP5A S5 S4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=5.8 L=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ free-running rise of S5 (S4 falling): 5.8 um buys back the fmax that the graded groups 3 cost, at little cost in band step
XMP5B S5 INJN VDDA VDDA sky130_fd_pr__pfet_01v8 W=5.8 L=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ injection: INJN falling lifts S5 as fast as S4 would, so as XMP5A
XMP5C S5 EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN = 0 holds S5 high at rest; static, so small

* taps: one identical inverter on each node, TAPk = NOT Sk
XMNTAP1 TAP1 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tap NMOS: minimum, loads the ring node by ~1 fF
XMPTAP1 TAP1 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap PMOS: 2x for equal edges into a few fF
XMNTAP2 TAP2 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNTAP1
XMPTAP2 TAP2 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMPTAP1
XMNTAP3 TAP3 S3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNTAP1
XMPTAP3 TAP3 S3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMPTAP1
XMNTAP4 TAP4 S4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNTAP1
XMPTAP4 TAP4 S4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMPTAP1
XMNTAP5 TAP5 S5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNTAP1
XMPTAP5 TAP5 S5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMPTAP1

* ring node wire loads: each node reaches the next AOI, four tri-states, its tap and up to nine fine cells
.ends posring_dco
