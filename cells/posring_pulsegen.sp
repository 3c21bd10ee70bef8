* posring_pulsegen: the injection pulse generator, the detector's sampling clock and the ring's enable latch.
.subckt posring_pulsegen REFB INJ_EN DET_EN RUN INJN SCLK EN TAP1 VDDA VSS
* RUN, INJ_EN and DET_EN are latched while REFB is low, so no change of theirs can start, cut or add a pulse
* REFB complement for the three input latches
XMrbn refbb REFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: drives six latch clock gates
XMrbp refbb REFB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet for a balanced edge
cw_refbb refbb VSS 1.5f
* latch RUN -> runl (runb = not runl), static and minimum: it settles in REFB's low half
XMrun1p run1p REFB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ min pfet: clock side of the input clocked inverter
XMrun2p runb RUN run1p VDDA sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ min pfet: data side
XMrun2n runb RUN run1n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min nfet: data side
XMrun1n run1n refbb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min nfet: clock side
XMrun3n runl runb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: the latch's forward inverter
XMrun3p runl runb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min: the latch's forward inverter
XMrun4p run4p refbb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback, on while REFB is high
XMrun5p runb runl run4p VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback
XMrun5n runb runl run4n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback
XMrun4n run4n REFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback
cw_runb runb VSS 1f
cw_runl runl VSS 1f
cw_run1p run1p VSS 0.5f
cw_run1n run1n VSS 0.5f
cw_run4p run4p VSS 0.5f
cw_run4n run4n VSS 0.5f
* latch INJ_EN -> injl (injb = not injl), as the RUN latch
XMinj1p inj1p REFB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ min pfet: clock side of the input clocked inverter
XMinj2p injb INJ_EN inj1p VDDA sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ min pfet: data side
XMinj2n injb INJ_EN inj1n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min nfet: data side
XMinj1n inj1n refbb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min nfet: clock side
XMinj3n injl injb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: the latch's forward inverter
XMinj3p injl injb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min: the latch's forward inverter
XMinj4p inj4p refbb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback, on while REFB is high
XMinj5p injb injl inj4p VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback
XMinj5n injb injl inj4n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback
XMinj4n inj4n REFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback
cw_injb injb VSS 1f
cw_injl injl VSS 1f
cw_inj1p inj1p VSS 0.5f
cw_inj1n inj1n VSS 0.5f
cw_inj4p inj4p VSS 0.5f
cw_inj4n inj4n VSS 0.5f
* latch DET_EN -> detl (detb = not detl), as the RUN latch
XMdet1p det1p REFB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ min pfet: clock side of the input clocked inverter
XMdet2p detb DET_EN det1p VDDA sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ min pfet: data side
XMdet2n detb DET_EN det1n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min nfet: data side
XMdet1n det1n refbb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min nfet: clock side
XMdet3n detl detb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: the latch's forward inverter
XMdet3p detl detb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min: the latch's forward inverter
XMdet4p det4p refbb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback, on while REFB is high
XMdet5p detb detl det4p VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback
XMdet5n detb detl det4n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback
XMdet4n det4n REFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback
cw_detb detb VSS 1f
cw_detl detl VSS 1f
cw_det1p det1p VSS 0.5f
cw_det1n det1n VSS 0.5f
cw_det4p det4p VSS 0.5f
cw_det4n det4n VSS 0.5f
* pe = injl + (runl xor en): the chain runs when injecting, or once when EN must follow RUN, so the ring
* starts and stops with injection off too
* peb = AOI221: not(injl + runl.enbi + runb.eni)
XMpe1n peb injl VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: a static level, settled before REFB rises
XMpe2n peb runl pe2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
XMpe3n pe2 enbi VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
XMpe4n peb runb pe4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
XMpe5n pe4 eni VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
XMpe1p pe1p injl VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min for a three-high stack
XMpe2p pe2p runl pe1p VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
XMpe3p pe2p enbi pe1p VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
XMpe4p peb runb pe2p VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
XMpe5p peb eni pe2p VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
XMpe6n pe peb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
XMpe6p pe peb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
cw_peb peb VSS 1f
cw_pe pe VSS 1f
cw_pe2 pe2 VSS 0.5f
cw_pe4 pe4 VSS 0.5f
cw_pe1p pe1p VSS 0.5f
cw_pe2p pe2p VSS 0.5f
* xb = nand(REFB, pe) starts the pulse and the delay
XMxb1n xb REFB xb1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ REFB next to the output: the late input
XMxb2n xb1 pe VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as its partner
XMxb1p xb REFB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ rise only resets the chain: not fast
XMxb2p xb pe VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as its partner
XMxn x xb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the pulse NAND
XMxp x xb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x the nfet
cw_xb xb VSS 1.5f
cw_xb1 xb1 VSS 0.5f
cw_x x VSS 1f
* delay: xb through the poly resistor into the MIM cap
* xhigh_po shows no temperature coefficient in this kit's ngspice model, so the RC moves with the
* res/cap corner only (+28 % at ss, -24 % at ff) and Wp spreads less than an inverter chain would
* (notes/pulsegen-wp-corners.md)
XRd xb rc VSS sky130_fd_pr__res_xhigh_po_0p35 l=1  $ about 7 kohm: with the 8.5 fF cap and the reader's gate, about half of Wp
XCd rc VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=1.94  $ about 8.5 fF: l cut from 2.1 for the SCLK hold's gates on xdb, so Wp stays 355 ps at tt
cw_rc rc VSS 1f
XMd2n d2 rc VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, long: reads the slow ramp with little crowbar current
XMd2p d2 rc VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
XMd3n xdb d2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ sharpens the edge into the pulse NAND and the SCLK hold
XMd3p xdb d2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 2x the nfet
cw_d2 d2 VSS 1f
cw_xdb xdb VSS 1.5f
* gn = nand(x, xdb), low from REFB's rise until the delayed edge, and p = not gn
XMg1n gn x g1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sets the pulse's start
XMg2n g1 xdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as its partner
XMg1p gn x VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unused edge (x falls 20 ns later)
XMg2p gn xdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sets the pulse's end
XMpn p gn VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ drives the INJN NAND and the EN latch's clock
XMpp p gn VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 2x the nfet
cw_gn gn VSS 1f
cw_g1 g1 VSS 0.5f
cw_p p VSS 1.5f
* INJN = not(p and injl), a tapered driver into the ring's NAND3
XMj1n ij1 p j1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ p next to the output: the moving input
XMj2n j1 injl VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static while the pulse runs
XMj1p ij1 p VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the nfets: balanced NAND2
XMj2p ij1 injl VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds INJN high with injection off
XMj3n ij2 ij1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ taper towards the INJN driver
XMj3p ij2 ij1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2x the nfet
XMi1n INJN ij2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the injection edge: ~20 ps fall into the NAND3 gate and wire
XMi1p INJN ij2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ the pulse's end releases stage 5: as sharp
cw_ij1 ij1 VSS 1f
cw_j1 j1 VSS 0.5f
cw_ij2 ij2 VSS 1.5f
* EN latch: runl -> EN, open only while pd2 (p delayed by two inverters) is high, so EN moves only after
* INJN has fallen and holds stage 5 high, and settles before INJN rises again (review R8)
XMk1n pd1 p VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: delays the latch's clock past INJN's fall
XMk1p pd1 p VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
XMk2n pd2 pd1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
XMk2p pd2 pd1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
cw_pd1 pd1 VSS 1f
cw_pd2 pd2 VSS 1f
XMe1p e1p pd1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ min: clock side, on while the pulse runs
XMe2p enbi runl e1p VDDA sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ min: data side
XMe2n enbi runl e1n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: data side
XMe1n e1n pd2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: clock side
XMe3n eni enbi VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: forward inverter
XMe3p eni enbi VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
XMe4p e4p pd2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback, on outside the pulse
XMe5p enbi eni e4p VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak
XMe5n enbi eni e4n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak
XMe4n e4n pd1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak
cw_enbi enbi VSS 1f
cw_eni eni VSS 1f
cw_e1p e1p VSS 0.5f
cw_e1n e1n VSS 0.5f
cw_e4p e4p VSS 0.5f
cw_e4n e4n VSS 0.5f
* stop latch: with injection off, EN falls only just after TAP1 rises, so the stop leaves the last cycle
* whole. Stage 1 falls two stages after stage 4 (stage 5 already high, and high for three stages more).
* TAP1 and not TAP4 clocks it because a gate on TAP4 slowed the detector's input and moved its threshold
* by 17 to 28 ps. A master-slave latch on TAP1 samples eni at that edge, and the slave's sb holds EN high
* until then. With injection on, sb stays high and EN = eni. t1b = nor(TAP1, injl) and t1 clock the two
* halves, and they stand still with injection on, so the latch costs no power in lock
XMt1n t1b TAP1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: the only gate on TAP1; its fall starts the stop
XMt3n t1b injl VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: static
XMt3p t3p injl VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: static
XMt1p t1b TAP1 t3p VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, not 2x: less load on TAP1; t1b's slow rise only opens the master
cw_t3p t3p VSS 0.5f
XMt2n t1 t1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
XMt2p t1 t1b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
cw_t1b t1b VSS 1f
cw_t1 t1 VSS 1f
* master: mb = not eni while TAP1 is low, m = not(mb or injl)
XMm1p m1p t1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: clock side
XMm2p mb eni m1p VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: data side
XMm2n mb eni m1n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: data side
XMm1n m1n t1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: clock side
XMm3n m mb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: NOR
XMm4n m injl VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: injection on holds m low
XMm4p m4p injl VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min for a two-high stack
XMm3p m mb m4p VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
XMm5p m5p t1b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback, on while TAP1 is high
XMm6p mb m m5p VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak
XMm6n mb m m5n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak
XMm5n m5n t1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak
cw_mb mb VSS 1f
cw_m m VSS 1f
cw_m1p m1p VSS 0.5f
cw_m1n m1n VSS 0.5f
cw_m4p m4p VSS 0.5f
cw_m5p m5p VSS 0.5f
cw_m5n m5n VSS 0.5f
* slave: sb = not m while TAP1 is high; its rise through t1b starts EN's fall on a stop
XMl1p l1p t1b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clock side of the stop path: 2x min, as its partner
XMl2p sb m l1p VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ data side of the stop path
XMl2n sb m l1n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: data side
XMl1n l1n t1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: clock side
XMl3n hold sb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: the slave's forward inverter
XMl3p hold sb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
XMl4p l4p t1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback, on while TAP1 is low
XMl5p sb hold l4p VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak
XMl5n sb hold l4n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak
XMl4n l4n t1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak
cw_sb sb VSS 1f
cw_hold hold VSS 0.5f
cw_l1p l1p VSS 0.5f
cw_l1n l1n VSS 0.5f
cw_l4p l4p VSS 0.5f
cw_l4n l4n VSS 0.5f
* EN = not(enbi and (sb or injl)), an OAI21 into the ring's NAND3
XMo1n EN enbi o1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two high, so 2x: falls into the NAND3 EN gate (~8 fF) as one 1 um nfet would
XMo2n o1 injl VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the fall with injection on, as XMo1n
XMo3n o1 sb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the fall on a stop with injection off, as XMo1n
XMo1p EN enbi VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ EN's rise: one device, 2x the nfet pair's 1 um
XMo2p o2p injl VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ holds EN high until the stop edge: static, so small
XMo3p EN sb o2p VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XMo2p
cw_o1 o1 VSS 1f
cw_o2p o2p VSS 0.5f
* SCLK: sc0 = not(gn.xdb + dsb), dsb = nand(detl, injl), then a copy of the detector's input gate,
* the trim resistor and two inverters
* SCLK starts from the pulse itself. INJN through a replica of stage 5 would sample twice stage 5's delay
* too late (notes/detector-sclk-replica.md).
XMq1n dsb detl q1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: a static level
XMq2n q1 injl VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
XMq1p dsb detl VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
XMq2p dsb injl VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
cw_dsb dsb VSS 1f
cw_q1 q1 VSS 0.5f
* gn starts SCLK, and xdb, low from the pulse's end until a delay after REFB falls, holds it high through
* REFB's high half. A decision near the threshold can take longer than the pulse to resolve, and a
* precharge at the pulse's end dropped it, so LATE kept its previous value over a band of 3.6 to 8.3 ps.
XMs1n sc0 gn s1n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: with XMh1n, resets the clock a delay after REFB's fall
XMh1n s1n xdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: a slow reset costs nothing
XMs2n sc0 dsb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: holds SCLK low with the detector off
XMs1p s1p dsb VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ static, as wide as its partner
XMs2p sc0 gn s1p VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the sampling edge starts here: 4 um for the four copies' gates
XMh1p sc0 xdb s1p VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: only holds sc0, and xdb falls before gn rises
cw_s1p s1p VSS 0.5f
cw_s1n s1n VSS 0.5f
cw_sc0 sc0 VSS 2f
* the bbpd's input gate a falls through weak lvt nfets, about 65 ps slower at 125 C than at -40 C at ss,
* and the flip moved with it. A copy of the gate here moves the sampling instant by as much, which holds
* the threshold over temperature and process (notes/detector-cold-threshold.md). The copy is four of the
* gate side by side, each with its own dp load, because one copy moved the threshold of a mismatch
* sample by 17 ps.
XMy1n0 sa sc0 sa1_0 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the bbpd's XMa1n: the slow fall that sets the temperature trend
XMy2n0 sa1_0 VDDA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMa2n, its gate high as DET_EN is in lock
XMy1p0 sa sc0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMa1p: the same high threshold
XMy2p0 sa VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XMa2p, held off: only its junction on sa
XMz1n0 sdp sa VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the bbpd's dp inverter, one for each copy
XMz1p0 sdp sa VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x the nfet
cw_sa1_0 sa1_0 VSS 0.5f
XMy1n1 sa sc0 sa1_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy 2 of 4
XMy2n1 sa1_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy 2 of 4
XMy1p1 sa sc0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy 2 of 4
XMy2p1 sa VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy 2 of 4
XMz1n1 sdp sa VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ copy 2 of 4
XMz1p1 sdp sa VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ copy 2 of 4
cw_sa1_1 sa1_1 VSS 0.5f
XMy1n2 sa sc0 sa1_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy 3 of 4
XMy2n2 sa1_2 VDDA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy 3 of 4
XMy1p2 sa sc0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy 3 of 4
XMy2p2 sa VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy 3 of 4
XMz1n2 sdp sa VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ copy 3 of 4
XMz1p2 sdp sa VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ copy 3 of 4
cw_sa1_2 sa1_2 VSS 0.5f
XMy1n3 sa sc0 sa1_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy 4 of 4
XMy2n3 sa1_3 VDDA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy 4 of 4
XMy1p3 sa sc0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy 4 of 4
XMy2p3 sa VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy 4 of 4
XMz1n3 sdp sa VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ copy 4 of 4
XMz1p3 sdp sa VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ copy 4 of 4
cw_sa1_3 sa1_3 VSS 0.5f
cw_sa sa VSS 4f
cw_sdp sdp VSS 4f
* the trim: an RC of the poly resistor and sd5's gates, which moves with the res/cap corner alone, so the
* threshold spreads less over the corners than with a MIM cap on a gate
XRt sdp src VSS sky130_fd_pr__res_xhigh_po_0p69 l=2  $ about 6.2 kohm: the threshold near 19 ps at tt at N = 24, about 10 ps over the lowest of the ten mismatch samples
cw_src src VSS 1f
XMdl5na sd5 src VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a delay stage
XMdl5nb sd5 src VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger 2 of 6
XMdl5nc sd5 src VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger 3 of 6
XMdl5nd sd5 src VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger 4 of 6
XMdl5ne sd5 src VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger 5 of 6
XMdl5nf sd5 src VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger 6 of 6
XMdl5pa sd5 src VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
XMdl5pb sd5 src VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ finger 2 of 6
XMdl5pc sd5 src VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ finger 3 of 6
XMdl5pd sd5 src VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ finger 4 of 6
XMdl5pe sd5 src VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ finger 5 of 6
XMdl5pf sd5 src VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ finger 6 of 6
cw_sd5 sd5 VSS 1f
XMs4n SCLK sd5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the bbpd's tail and precharge gates
XMs4p SCLK sd5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x the nfet: the sampling edge
.ends posring_pulsegen
