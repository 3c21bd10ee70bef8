* posring_dco: the digitally controlled ring of posring (SKY130, 1.8 V).
.subckt posring_dco EN INJN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ C16 C17 C18 C19 C20 C21 C22 C23 TAP1 TAP2 TAP3 TAP4 TAP5 VDDA VSS
* junction areas for one finger (ad = as = 0.29*W, pd = ps = 2*(W + 0.29)) until the ring is drawn


* stage 1: AOI222 S5 -> S1, VA = C19 (fine rank 3), VB = C20 (fine rank 4)
* each stage pairs a large fine rank with a small one, because two lines on one node do not add
* (notes/ring-fine-interplay.md)
XMNC1_1 S1 S5 nc1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ branch C, always on: with C2 sets the band-0 fall; L=0.3 for flicker
XMNC2_1 nc1 S5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ branch C, second device, as C1
XMNA1_1 S1 S5 na1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ branch A signal device, rank 3: minimum W, L=0.3: 1.1% of the period alone at band 9, tt
XMNA2_1 na1 C19 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ branch A control at the rail: same size as its signal device
XMNB1_1 S1 S5 nb1 VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ branch B signal device, rank 4: W=0.55, minimum L: 1.4% at band 9
XMNB2_1 nb1 C20 VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ branch B control at the rail: same size as its signal device
XMPA1_1 pa1 S5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up pair A signal device, one of a 3-high stack: sets the band-0 rise at minimum L (L=0.3 would double its gate load)
XMPA2_1 pa1 C19 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pair A control (VA): weak, L=4, so VA high slows the rise by little
XMPB1_1 pb1 S5 pa1 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair B signal device, as A1
XMPB2_1 pb1 C20 pa1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pair B control (VB), as A2
XMPC1_1 S1 S5 pb1 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair C, as A1
XMPC2_1 S1 S5 pb1 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair C, as A1
cw_nc1 nc1 VSS 0.5f
cw_na1 na1 VSS 0.5f
cw_nb1 nb1 VSS 0.5f
cw_pa1 pa1 VSS 1f
cw_pb1 pb1 VSS 1f
* tri-state 0 of stage 1, enable C0
XMNE10 eb10 C0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C0: static, minimum size
XMPE10 eb10 C0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_10 tn10 S5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ signal NMOS at the rail: band group 0: weakest, L=0.2 keeps the first band step near 12%
XMNT2_10 S1 C0 tn10 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_10 tp10 S5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_10 S1 eb10 tp10 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable PMOS at the output, as MPT1
cw_eb10 eb10 VSS 1f
cw_tn10 tn10 VSS 1f
cw_tp10 tp10 VSS 1f
* tri-state 1 of stage 1, enable C1
XMNE11 eb11 C1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C1: static, minimum size
XMPE11 eb11 C1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_11 tn11 S5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ signal NMOS at the rail: band group 1: about 1.5x group 0's drive
XMNT2_11 S1 C1 tn11 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_11 tp11 S5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_11 S1 eb11 tp11 VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ enable PMOS at the output, as MPT1
cw_eb11 eb11 VSS 1f
cw_tn11 tn11 VSS 1f
cw_tp11 tp11 VSS 1f
* tri-state 2 of stage 1, enable C2
XMNE12 eb12 C2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C2: static, minimum size
XMPE12 eb12 C2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_12 tn12 S5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ signal NMOS at the rail: band group 2: about 1.5x group 1's drive
XMNT2_12 S1 C2 tn12 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_12 tp12 S5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_12 S1 eb12 tp12 VDDA sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ enable PMOS at the output, as MPT1
cw_eb12 eb12 VSS 1f
cw_tn12 tn12 VSS 1f
cw_tp12 tp12 VSS 1f
* tri-state 3 of stage 1, enable C3
XMNE13 eb13 C3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C3: static, minimum size
XMPE13 eb13 C3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_13 tn13 S5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ signal NMOS at the rail: band group 3: strongest, sets fmax
XMNT2_13 S1 C3 tn13 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_13 tp13 S5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=4.2 L=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_13 S1 eb13 tp13 VDDA sky130_fd_pr__pfet_01v8 W=4.2 L=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ enable PMOS at the output, as MPT1
cw_eb13 eb13 VSS 1f
cw_tn13 tn13 VSS 1f
cw_tp13 tp13 VSS 1f

* stage 2: AOI222 S1 -> S2, VA = C18 (fine rank 2), VB = C21 (fine rank 5)
XMNC1_2 S2 S1 nc2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ branch C, always on: with C2 sets the band-0 fall; L=0.3 for flicker
XMNC2_2 nc2 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ branch C, second device, as C1
XMNA1_2 S2 S1 na2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ branch A signal device, rank 2: minimum W, L=0.75: 0.8% at band 9
XMNA2_2 na2 C18 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ branch A control at the rail: same size as its signal device
XMNB1_2 S2 S1 nb2 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ branch B signal device, rank 5: W=0.7, minimum L: 3.2% at band 9
XMNB2_2 nb2 C21 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ branch B control at the rail: same size as its signal device
XMPA1_2 pa2 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up pair A signal device, one of a 3-high stack: sets the band-0 rise at minimum L (L=0.3 would double its gate load)
XMPA2_2 pa2 C18 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pair A control (VA): weak, L=4, so VA high slows the rise by little
XMPB1_2 pb2 S1 pa2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair B signal device, as A1
XMPB2_2 pb2 C21 pa2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pair B control (VB), as A2
XMPC1_2 S2 S1 pb2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair C, as A1
XMPC2_2 S2 S1 pb2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair C, as A1
cw_nc2 nc2 VSS 0.5f
cw_na2 na2 VSS 0.5f
cw_nb2 nb2 VSS 0.5f
cw_pa2 pa2 VSS 1f
cw_pb2 pb2 VSS 1f
* tri-state 0 of stage 2, enable C4
XMNE20 eb20 C4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C4: static, minimum size
XMPE20 eb20 C4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_20 tn20 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ signal NMOS at the rail: band group 0: weakest, L=0.2 keeps the first band step near 12%
XMNT2_20 S2 C4 tn20 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_20 tp20 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_20 S2 eb20 tp20 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable PMOS at the output, as MPT1
cw_eb20 eb20 VSS 1f
cw_tn20 tn20 VSS 1f
cw_tp20 tp20 VSS 1f
* tri-state 1 of stage 2, enable C5
XMNE21 eb21 C5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C5: static, minimum size
XMPE21 eb21 C5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_21 tn21 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ signal NMOS at the rail: band group 1: about 1.5x group 0's drive
XMNT2_21 S2 C5 tn21 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_21 tp21 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_21 S2 eb21 tp21 VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ enable PMOS at the output, as MPT1
cw_eb21 eb21 VSS 1f
cw_tn21 tn21 VSS 1f
cw_tp21 tp21 VSS 1f
* tri-state 2 of stage 2, enable C6
XMNE22 eb22 C6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C6: static, minimum size
XMPE22 eb22 C6 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_22 tn22 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ signal NMOS at the rail: band group 2: about 1.5x group 1's drive
XMNT2_22 S2 C6 tn22 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_22 tp22 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_22 S2 eb22 tp22 VDDA sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ enable PMOS at the output, as MPT1
cw_eb22 eb22 VSS 1f
cw_tn22 tn22 VSS 1f
cw_tp22 tp22 VSS 1f
* tri-state 3 of stage 2, enable C7
XMNE23 eb23 C7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C7: static, minimum size
XMPE23 eb23 C7 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_23 tn23 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ signal NMOS at the rail: band group 3: strongest, sets fmax
XMNT2_23 S2 C7 tn23 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_23 tp23 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=4.2 L=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_23 S2 eb23 tp23 VDDA sky130_fd_pr__pfet_01v8 W=4.2 L=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ enable PMOS at the output, as MPT1
cw_eb23 eb23 VSS 1f
cw_tn23 tn23 VSS 1f
cw_tp23 tp23 VSS 1f

* stage 3: AOI222 S2 -> S3, VA = C17 (fine rank 1), VB = C22 (fine rank 6)
XMNC1_3 S3 S2 nc3 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ branch C, always on: with C2 sets the band-0 fall; L=0.3 for flicker
XMNC2_3 nc3 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ branch C, second device, as C1
XMNA1_3 S3 S2 na3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ branch A signal device, rank 1: minimum W, L=1: 0.45% at band 9
XMNA2_3 na3 C17 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ branch A control at the rail: same size as its signal device
XMNB1_3 S3 S2 nb3 VSS sky130_fd_pr__nfet_01v8 W=0.85 L=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ branch B signal device, rank 6: W=0.85, minimum L: 4.1% at band 9
XMNB2_3 nb3 C22 VSS VSS sky130_fd_pr__nfet_01v8 W=0.85 L=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ branch B control at the rail: same size as its signal device
XMPA1_3 pa3 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up pair A signal device, one of a 3-high stack: sets the band-0 rise at minimum L (L=0.3 would double its gate load)
XMPA2_3 pa3 C17 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pair A control (VA): weak, L=4, so VA high slows the rise by little
XMPB1_3 pb3 S2 pa3 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair B signal device, as A1
XMPB2_3 pb3 C22 pa3 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pair B control (VB), as A2
XMPC1_3 S3 S2 pb3 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair C, as A1
XMPC2_3 S3 S2 pb3 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair C, as A1
cw_nc3 nc3 VSS 0.5f
cw_na3 na3 VSS 0.5f
cw_nb3 nb3 VSS 0.5f
cw_pa3 pa3 VSS 1f
cw_pb3 pb3 VSS 1f
* tri-state 0 of stage 3, enable C8
XMNE30 eb30 C8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C8: static, minimum size
XMPE30 eb30 C8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_30 tn30 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ signal NMOS at the rail: band group 0: weakest, L=0.2 keeps the first band step near 12%
XMNT2_30 S3 C8 tn30 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_30 tp30 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_30 S3 eb30 tp30 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable PMOS at the output, as MPT1
cw_eb30 eb30 VSS 1f
cw_tn30 tn30 VSS 1f
cw_tp30 tp30 VSS 1f
* tri-state 1 of stage 3, enable C9
XMNE31 eb31 C9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C9: static, minimum size
XMPE31 eb31 C9 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_31 tn31 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ signal NMOS at the rail: band group 1: about 1.5x group 0's drive
XMNT2_31 S3 C9 tn31 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_31 tp31 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_31 S3 eb31 tp31 VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ enable PMOS at the output, as MPT1
cw_eb31 eb31 VSS 1f
cw_tn31 tn31 VSS 1f
cw_tp31 tp31 VSS 1f
* tri-state 2 of stage 3, enable C10
XMNE32 eb32 C10 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C10: static, minimum size
XMPE32 eb32 C10 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_32 tn32 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ signal NMOS at the rail: band group 2: about 1.5x group 1's drive
XMNT2_32 S3 C10 tn32 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_32 tp32 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_32 S3 eb32 tp32 VDDA sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ enable PMOS at the output, as MPT1
cw_eb32 eb32 VSS 1f
cw_tn32 tn32 VSS 1f
cw_tp32 tp32 VSS 1f
* tri-state 3 of stage 3, enable C11
XMNE33 eb33 C11 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C11: static, minimum size
XMPE33 eb33 C11 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_33 tn33 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ signal NMOS at the rail: band group 3: strongest, sets fmax
XMNT2_33 S3 C11 tn33 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_33 tp33 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=4.2 L=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_33 S3 eb33 tp33 VDDA sky130_fd_pr__pfet_01v8 W=4.2 L=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ enable PMOS at the output, as MPT1
cw_eb33 eb33 VSS 1f
cw_tn33 tn33 VSS 1f
cw_tp33 tp33 VSS 1f

* stage 4: AOI222 S3 -> S4, VA = C16 (fine rank 0), VB = C23 (fine rank 7)
XMNC1_4 S4 S3 nc4 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ branch C, always on: with C2 sets the band-0 fall; L=0.3 for flicker
XMNC2_4 nc4 S3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ branch C, second device, as C1
XMNA1_4 S4 S3 na4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ branch A signal device, rank 0: minimum W, L=0.9: the smallest, 0.4% at band 9
XMNA2_4 na4 C16 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ branch A control at the rail: same size as its signal device
XMNB1_4 S4 S3 nb4 VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ branch B signal device, rank 7: W=1.6, minimum L: the largest, 5.5% at band 9
XMNB2_4 nb4 C23 VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ branch B control at the rail: same size as its signal device
XMPA1_4 pa4 S3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up pair A signal device, one of a 3-high stack: sets the band-0 rise at minimum L (L=0.3 would double its gate load)
XMPA2_4 pa4 C16 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pair A control (VA): weak, L=4, so VA high slows the rise by little
XMPB1_4 pb4 S3 pa4 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair B signal device, as A1
XMPB2_4 pb4 C23 pa4 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pair B control (VB), as A2
XMPC1_4 S4 S3 pb4 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair C, as A1
XMPC2_4 S4 S3 pb4 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair C, as A1
cw_nc4 nc4 VSS 0.5f
cw_na4 na4 VSS 0.5f
cw_nb4 nb4 VSS 0.5f
cw_pa4 pa4 VSS 1f
cw_pb4 pb4 VSS 1f
* tri-state 0 of stage 4, enable C12
XMNE40 eb40 C12 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C12: static, minimum size
XMPE40 eb40 C12 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_40 tn40 S3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ signal NMOS at the rail: band group 0: weakest, L=0.2 keeps the first band step near 12%
XMNT2_40 S4 C12 tn40 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_40 tp40 S3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_40 S4 eb40 tp40 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable PMOS at the output, as MPT1
cw_eb40 eb40 VSS 1f
cw_tn40 tn40 VSS 1f
cw_tp40 tp40 VSS 1f
* tri-state 1 of stage 4, enable C13
XMNE41 eb41 C13 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C13: static, minimum size
XMPE41 eb41 C13 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_41 tn41 S3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ signal NMOS at the rail: band group 1: about 1.5x group 0's drive
XMNT2_41 S4 C13 tn41 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_41 tp41 S3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_41 S4 eb41 tp41 VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ enable PMOS at the output, as MPT1
cw_eb41 eb41 VSS 1f
cw_tn41 tn41 VSS 1f
cw_tp41 tp41 VSS 1f
* tri-state 2 of stage 4, enable C14
XMNE42 eb42 C14 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C14: static, minimum size
XMPE42 eb42 C14 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_42 tn42 S3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ signal NMOS at the rail: band group 2: about 1.5x group 1's drive
XMNT2_42 S4 C14 tn42 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_42 tp42 S3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_42 S4 eb42 tp42 VDDA sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ enable PMOS at the output, as MPT1
cw_eb42 eb42 VSS 1f
cw_tn42 tn42 VSS 1f
cw_tp42 tp42 VSS 1f
* tri-state 3 of stage 4, enable C15
XMNE43 eb43 C15 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter making the complement of C15: static, minimum size
XMPE43 eb43 C15 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its NMOS; a static line needs no drive
XMNT1_43 tn43 S3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ signal NMOS at the rail: band group 3: strongest, sets fmax
XMNT2_43 S4 C15 tn43 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable NMOS at the output, as MNT1: an off tri-state shows the ring one drain
XMPT1_43 tp43 S3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=4.2 L=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ signal PMOS: about 2x-4x the NMOS; the band range is carried mostly by the rise
XMPT2_43 S4 eb43 tp43 VDDA sky130_fd_pr__pfet_01v8 W=4.2 L=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ enable PMOS at the output, as MPT1
cw_eb43 eb43 VSS 1f
cw_tn43 tn43 VSS 1f
cw_tp43 tp43 VSS 1f

* stage 5: S5 = NAND3(S4, INJN, EN); S4 nearest the output (it moves every cycle)
XMN5A S5 S4 n5a VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ S4 input of the 3-high stack: wide so stage 5 stays under 15% of the period at band 16
XMN5B n5a INJN n5b VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ INJN input, as MN5A
XMN5C n5b EN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ EN input, as MN5A
XMP5A S5 S4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ free-running rise of S5 (S4 falling): matched to the AOI stages' rise at band 16
XMP5B S5 INJN VDDA VDDA sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ injection: INJN falling lifts S5 as fast as S4 would
XMP5C S5 EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN = 0 holds S5 high at rest; static, so small
cw_n5a n5a VSS 1f
cw_n5b n5b VSS 1f

* taps: one identical inverter on each node, TAPk = NOT Sk
XMNTAP1 TAP1 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tap NMOS: minimum, loads the ring node by ~1 fF
XMPTAP1 TAP1 S1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap PMOS: 2x for equal edges into a few fF
XMNTAP2 TAP2 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tap NMOS: minimum, loads the ring node by ~1 fF
XMPTAP2 TAP2 S2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap PMOS: 2x for equal edges into a few fF
XMNTAP3 TAP3 S3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tap NMOS: minimum, loads the ring node by ~1 fF
XMPTAP3 TAP3 S3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap PMOS: 2x for equal edges into a few fF
XMNTAP4 TAP4 S4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tap NMOS: minimum, loads the ring node by ~1 fF
XMPTAP4 TAP4 S4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap PMOS: 2x for equal edges into a few fF
XMNTAP5 TAP5 S5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tap NMOS: minimum, loads the ring node by ~1 fF
XMPTAP5 TAP5 S5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap PMOS: 2x for equal edges into a few fF

* ring node wire loads: each node reaches five gates and its tap
cw_s1 S1 VSS 3f
cw_s2 S2 VSS 3f
cw_s3 S3 VSS 3f
cw_s4 S4 VSS 3f
cw_s5 S5 VSS 3f
.ends posring_dco
