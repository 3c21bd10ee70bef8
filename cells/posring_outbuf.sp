* posring_outbuf: the clock output buffer, a tapered chain of four inverters into 200 fF.
.subckt posring_outbuf IN OUT VDD VSS
* fingers of at most 4.5 um, each with its own junction areas: no shared diffusion until it is drawn

* stage 1: minimum, about 1.6 fF on the ring's tap
XMN1 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the ring tap sees about 1.6 fF
XMP1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ PMOS 2x the NMOS
cw_n1 n1 VSS 1f

* stage 2: 3x stage 1, into stage 3's 13 fF
XMN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 3x stage 1
XMP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ PMOS about 2.2x the NMOS for equal edges
cw_n2 n2 VSS 2f

* stage 3: 3.4x stage 2, into the output stage's 44 fF
XMN3 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.4x stage 2
XMP3a n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ PMOS 9 um in two fingers of 4.5: 2.25x the NMOS, so the output stage's falling edge keeps up
XMP3b n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ second finger of MP3
cw_n3 n3 VSS 3f

* stage 4: into OUT's 200 fF, sized for edges well under 150 ps at ss_125C_1v71
XMN4a OUT n3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS 12 um in three fingers of 4 um
XMN4b OUT n3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS finger 2 of 3
XMN4c OUT n3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS finger 3 of 3
XMP4a OUT n3 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS 32 um in eight fingers of 4 um, 2.7x the NMOS: the PMOS is slowest at ss, hot (about 108 ps rising)
XMP4b OUT n3 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS finger 2 of 8
XMP4c OUT n3 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS finger 3 of 8
XMP4d OUT n3 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS finger 4 of 8
XMP4e OUT n3 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS finger 5 of 8
XMP4f OUT n3 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS finger 6 of 8
XMP4g OUT n3 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS finger 7 of 8
XMP4h OUT n3 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS finger 8 of 8
.ends posring_outbuf
