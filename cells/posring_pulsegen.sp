* posring_pulsegen: the injection pulse generator, the detector's sampling clock and the ring's enable latch.
* INJN: low for Wp after each REFB rise while INJ_EN is high: a poly-resistor/MIM delay and a NAND, then a
*   tapered driver into the ring's NAND3 (6 um nfet + 4.5 um pfet of gate). Wp (benches/blocks/pulsegen.sp):
*   about 350 ps at tt, 425 at ss_125C_1v71, 275 at ff_n40C_1v89 (limits: >= 250 at ff, <= 500 at ss).
* SCLK: the bang-bang detector's clock, high for about Wp from a fixed delay after the pulse starts; low
*   unless DET_EN and INJ_EN are both high. That delay sets the detector's threshold; its trim is XCt
*   (about 3 ps/fF at tt; 18.9 fF puts the threshold at 27 to 30 ps at tt, benches/detector).
*   It is not INJN through a replica of stage 5: that samples 2 x t(stage 5) too late (notes/detector-sclk-replica.md).
* EN: RUN through a latch that opens only while the pulse holds stage 5 high (INJN low): the ring stops
*   and starts at a known phase, without a runt, on entry to and exit from standby (review R8).
* RUN, INJ_EN and DET_EN are first latched while REFB is low, so no change of theirs can start, cut or add
* a pulse. The delay chain runs only while injecting, or once when EN must follow RUN; with both enables
* low and EN = RUN nothing toggles but the input latches' clock gates on REFB.
.subckt posring_pulsegen REFB INJ_EN DET_EN RUN INJN SCLK EN VDDA VSS
* ---- REFB complement for the three input latches (they are open while REFB is low)
XMrbn refbb REFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: drives six latch clock gates
XMrbp refbb REFB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet for a balanced edge
cw_refbb refbb VSS 1.5f
* ---- latch RUN -> runl (and runb = not runl), open while REFB is low; static, min size: it settles in REFB's low half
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
* ---- latch INJ_EN -> injl (and injb = not injl), open while REFB is low; static, min size: it settles in REFB's low half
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
* ---- latch DET_EN -> detl (and detb = not detl), open while REFB is low; static, min size: it settles in REFB's low half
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
* ---- pe = injl + (runl xor en): the chain runs when injecting, or once when EN must follow RUN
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
* ---- xb = nand(REFB, pe): the edge that starts the pulse and the delay
XMxb1n xb REFB xb1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ REFB next to the output: the late input
XMxb2n xb1 pe VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as its partner
XMxb1p xb REFB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ rise only resets the chain: not fast
XMxb2p xb pe VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as its partner
XMxn x xb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the pulse NAND
XMxp x xb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x the nfet
cw_xb xb VSS 1.5f
cw_xb1 xb1 VSS 0.5f
cw_x x VSS 1f
* ---- the delay: xb through the poly resistor into the MIM cap. The RC sets most of Wp and moves with
* the res/cap corner only (about +28 % at ss, -24 % at ff in this kit's ngspice model, where xhigh_po shows
* no temperature coefficient), so Wp spreads less across the corners than an inverter chain's delay
* (notes/pulsegen-wp-corners.md)
XRd xb rc VSS sky130_fd_pr__res_xhigh_po_0p35 l=1  $ about 7.0 kohm: RC near 0.4 ns with the cap
XCd rc VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1  $ about 9 fF
cw_rc rc VSS 1f
XMd2n d2 rc VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, long: reads the slow ramp with little crowbar current
XMd2p d2 rc VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
XMd3n xdb d2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ sharpens the edge into the pulse NAND
XMd3p xdb d2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 2x the nfet
cw_d2 d2 VSS 1f
cw_xdb xdb VSS 1f
* ---- gn = nand(x, xdb): low from REFB rise until the delayed edge; p = not gn
XMg1n gn x g1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sets the pulse's start
XMg2n g1 xdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as its partner
XMg1p gn x VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unused edge (x falls 20 ns later)
XMg2p gn xdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sets the pulse's end
XMpn p gn VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ drives the INJN NAND and the EN latch's clock
XMpp p gn VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 2x the nfet
cw_gn gn VSS 1f
cw_g1 g1 VSS 0.5f
cw_p p VSS 1.5f
* ---- INJN = not(p and injl), through a tapered driver: a sharp fall into the ring's NAND3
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
* ---- EN latch: RUN (latched) -> EN, open only while pd2 is high: p delayed by two inverters, so EN
* moves only after INJN has fallen (stage 5 is held high) and is still before INJN rises again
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
XMeon EN enbi VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the ring's NAND3 EN gate (~8 fF)
XMeop EN enbi VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x the nfet
cw_enbi enbi VSS 1f
cw_eni eni VSS 1f
cw_e1p e1p VSS 0.5f
cw_e1n e1n VSS 0.5f
* ---- SCLK: sc0 = nor(gn, dsb), dsb = nand(detl, injl), then a delay of six inverters and the trim cap
* (three fingers of minimum width each: at minimum size their mismatch moved the threshold by up to 29 ps,
* and single wide devices slowed less at ss than the ring does; notes/detector-mismatch.md);
* SCLK is low unless both enables (latched) are high
XMq1n dsb detl q1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: a static level
XMq2n q1 injl VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
XMq1p dsb detl VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
XMq2p dsb injl VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
cw_dsb dsb VSS 1f
cw_q1 q1 VSS 0.5f
XMs1n sc0 gn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: resets the clock at the pulse's end
XMs2n sc0 dsb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: holds SCLK low with the detector off
XMs1p s1p dsb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static
XMs2p sc0 gn s1p VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the sampling edge starts here
cw_s1p s1p VSS 0.5f
cw_sc0 sc0 VSS 1f
XMs3na sc1 sc0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ with the trim cap, sets the sampling instant; 3 fingers of minimum width: narrow like the ring's, so it slows with the corner as the ring does; area for matching
XMs3nb sc1 sc0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger 2 of 3
XMs3nc sc1 sc0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger 3 of 3
XMs3pa sc1 sc0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
XMs3pb sc1 sc0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ finger 2 of 3
XMs3pc sc1 sc0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ finger 3 of 3
cw_sc1 sc1 VSS 1f
XCt sc1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.775 l=5.33  $ the trim: about 18.9 fF puts the threshold at 27 to 30 ps at tt
XMdl0na sd0 sc1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a delay stage; 3 fingers of minimum width: narrow like the ring's, so it slows with the corner as the ring does; area for matching
XMdl0nb sd0 sc1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger 2 of 3
XMdl0nc sd0 sc1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger 3 of 3
XMdl0pa sd0 sc1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
XMdl0pb sd0 sc1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ finger 2 of 3
XMdl0pc sd0 sc1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ finger 3 of 3
XMdl1na sd1 sd0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a delay stage
XMdl1nb sd1 sd0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger 2 of 3
XMdl1nc sd1 sd0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger 3 of 3
XMdl1pa sd1 sd0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
XMdl1pb sd1 sd0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ finger 2 of 3
XMdl1pc sd1 sd0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ finger 3 of 3
cw_sd0 sd0 VSS 1f
cw_sd1 sd1 VSS 1f
XMdl2na sd2 sd1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a delay stage; 3 fingers of minimum width: narrow like the ring's, so it slows with the corner as the ring does; area for matching
XMdl2nb sd2 sd1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger 2 of 3
XMdl2nc sd2 sd1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger 3 of 3
XMdl2pa sd2 sd1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
XMdl2pb sd2 sd1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ finger 2 of 3
XMdl2pc sd2 sd1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ finger 3 of 3
XMdl3na sd3 sd2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a delay stage
XMdl3nb sd3 sd2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger 2 of 3
XMdl3nc sd3 sd2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ finger 3 of 3
XMdl3pa sd3 sd2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
XMdl3pb sd3 sd2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ finger 2 of 3
XMdl3pc sd3 sd2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ finger 3 of 3
cw_sd2 sd2 VSS 1f
cw_sd3 sd3 VSS 1f
XMs4n SCLK sd3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the bbpd's tail and precharge gates
XMs4p SCLK sd3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x the nfet: the sampling edge
.ends posring_pulsegen
