* posring_refbuf: the reference buffer, a chain of four inverters from the pad's REF to REFB.
.subckt posring_refbuf REF REFB VDDA VSS
* L = 0.15 throughout: at L = 0.3 stage 1's thermal jitter grew, since its gain and speed fall faster
* than its noise. Fingers of 2.52 um, each with its own junction areas.

* stage 1 sets the added jitter: the pad's slow edge holds it in its high-gain region for about a
* nanosecond. Widening it brought the jitter to 0.20 ps rms against 0.3 ps, at 7.8 uW (notes/refbuf-jitter.md).
XMN1a r1 REF VSS VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ NMOS 5.04 um in two fingers
XMN1b r1 REF VSS VSS sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ NMOS finger 2 of 2
XMP1a r1 REF VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ PMOS 10.08 um in four fingers, 2x the NMOS: trip point near mid-supply (0.87 V at tt)
XMP1b r1 REF VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ PMOS finger 2 of 4
XMP1c r1 REF VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ PMOS finger 3 of 4
XMP1d r1 REF VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ PMOS finger 4 of 4
cw_r1 r1 VSS 1f

* stage 2: a quarter of stage 1, under a tenth of the jitter
XMN2 r2 r1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ a quarter of stage 1
XMP2 r2 r1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ PMOS 2x the NMOS
cw_r2 r2 VSS 1f

* stage 3: into stage 4's 4.5 um of gate
XMN3 r3 r2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives stage 4
XMP3 r3 r2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS 2x the NMOS
cw_r3 r3 VSS 1f

* stage 4: REFB edges under 80 ps into its ~17 fF (pulse generator, logic clock input, wire)
XMN4 REFB r3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ edges under 80 ps into the 17 fF on REFB
XMP4 REFB r3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ PMOS 2x the NMOS
.ends posring_refbuf
