* posring_pulsegen: the injection pulse generator, the detector's sampling clock and the ring's enable latch.
* REFB rise -> INJN low for Wp (a poly-resistor/MIM delay and a NAND) when INJ_EN is high.
* SCLK: INJN through a replica of the ring's stage 5 and its tap inverter, gated by DET_EN.
* EN: RUN through a latch open only during the pulse, so EN moves only while INJN holds stage 5 high.
* RUN, INJ_EN and DET_EN are first latched while REFB is low, so nothing they do can start, cut or
* add a pulse; with INJ_EN low and EN equal to RUN the delay chain does not run at all.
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
* ---- the delay: xb through the poly resistor into the MIM cap. The RC sets most of Wp; xhigh_po's
* temperature coefficient (-0.25 %/K) offsets its process corner (ss: +15 % and hot; ff: -15 % and cold),
* so the RC moves about 10 % across the corners where inverter delays move 2x.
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
* ---- INJN = not(p and injl), through a tapered driver: a sharp fall into the ring's NAND3. The two
* inverters also put INJN's fall two gates behind SCLK's rise (the detector samples ahead of INJN)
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
* ---- EN latch: RUN (latched) -> EN, open only while p is high, i.e. while INJN holds stage 5 high
XMe1p e1p gn VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ min: clock side, on while the pulse runs
XMe2p enbi runl e1p VDDA sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ min: data side
XMe2n enbi runl e1n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: data side
XMe1n e1n p VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: clock side
XMe3n eni enbi VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: forward inverter
XMe3p eni enbi VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
XMe4p e4p p VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak: feedback, on outside the pulse
XMe5p enbi eni e4p VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak
XMe5n enbi eni e4n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak
XMe4n e4n gn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, weak
XMeon EN enbi VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the ring's NAND3 EN gate
XMeop EN enbi VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x the nfet
cw_enbi enbi VSS 1f
cw_eni eni VSS 1f
cw_e1p e1p VSS 0.5f
cw_e1n e1n VSS 0.5f
* ---- SCLK = nor(gn, dsb), dsb = nand(detl, injl): rises with p, one gate ahead of INJN's fall;
* low unless both enables (latched) are high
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
XMs3n sc1 sc0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: with the trim cap, the delay that sets the sampling instant
XMs3p sc1 sc0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
cw_sc1 sc1 VSS 1f
XMd0n sd0 sc1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: a delay stage
XMd0p sd0 sc1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
XMd1n sd1 sd0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: a delay stage
XMd1p sd1 sd0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
cw_sd0 sd0 VSS 1f
cw_sd1 sd1 VSS 1f
XMd2n sd2 sd1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: a delay stage
XMd2p sd2 sd1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
XMd3n sd3 sd2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: a delay stage
XMd3p sd3 sd2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x the nfet
cw_sd2 sd2 VSS 1f
cw_sd3 sd3 VSS 1f
XMs4n SCLK sd3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the bbpd's tail and precharge gates
XMs4p SCLK sd3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x the nfet: the sampling edge
.ends posring_pulsegen
