* posring_refbuf: the reference buffer, a chain of four inverters from the pad's REF to REFB.
* REF comes from the pad with 1 to 2 ns edges; REFB drives the pulse generator's input (5 to 10 fF), the
* logic's clock input (~3 fF) and their wire. Four stages (even), so REFB is in phase with REF.
* It keeps running in standby (about 8 uW at 25 MHz, tt, 2 ns edges).
*
* Stage 1 sets the added jitter: the slow pad edge leaves it in its high-gain region for about a
* nanosecond, where its own channel noise and flicker noise move the crossing (noise / slope of REF).
* The jitter variance falls a little faster than 1/W with its width, while its crowbar current grows as W.
* Sizes by simulation (benches/blocks/refbuf.sp, tt, 2 ns edges; notes/refbuf-jitter.md):
*   stage 1 NMOS/PMOS (um)   0.84/1.68: 0.39 ps thermal + 0.20 ps flicker, 3.3 uW
*                            5.04/10.08: 0.19 ps thermal + 0.07 ps flicker, 7.7 uW (this cell)
* L = 0.15 throughout: at L = 0.3 and the same width the thermal part grew (stage 1's gain and speed
* fall faster than its noise), and the flicker part is already the smaller one.
* Stage 2 is a quarter of stage 1, so its noise is under a tenth of the variance; stages 3 and 4 give
* REFB edges under 80 ps into its ~17 fF of load.
* Wide devices are split into fingers of 2.52 um, each carrying its own junction areas for one finger:
* ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt posring_refbuf REF REFB VDDA VSS

* ---- stage 1: NMOS 5.04 um in two fingers; wide for low noise at the slow pad edge (see above)
XMN1a r1 REF VSS VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* NMOS finger 2 of 2
XMN1b r1 REF VSS VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* PMOS 10.08 um in four fingers, 2x the NMOS: trip point near mid-supply (0.87 V at tt)
XMP1a r1 REF VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* PMOS finger 2 of 4
XMP1b r1 REF VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* PMOS finger 3 of 4
XMP1c r1 REF VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* PMOS finger 4 of 4
XMP1d r1 REF VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
cw_r1 r1 VSS 1f

* ---- stage 2: a quarter of stage 1 (its share of the jitter under a tenth)
XMN2 r2 r1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* PMOS 2x the NMOS
XMP2 r2 r1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
cw_r2 r2 VSS 1f

* ---- stage 3: drives stage 4's 4.5 um of gate
XMN3 r3 r2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS 2x the NMOS
XMP3 r3 r2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_r3 r3 VSS 1f

* ---- stage 4: drives REFB's ~17 fF (pulse generator, logic clock input, wire) with edges under 80 ps
XMN4 REFB r3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* PMOS 2x the NMOS
XMP4 REFB r3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends posring_refbuf
