* posring_bbpd: the bang-bang phase detector.
.subckt posring_bbpd SCLK D DET_EN LATE VDDA VSS
* input gate a = nand(D, DET_EN), the only load on TAP4
* D must rise to about 1.4 V to count as stage 4 fallen. A slow S4 delays stage 5 more than the tap, and
* the high threshold delays the decision by as much, so the threshold holds across the codes
* (notes/detector-slew.md).
XMa1n a D a1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, long, lvt: with the wide pfet, a threshold near 1.4 V that lvt moves less across the corners
XMa2n a1 DET_EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.33 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, as XMa1n
XMa1p a D VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ sets the high threshold; with XMa1n, 4.4 fF on TAP4. With dp and dn it takes most of the block's 42 uW at tt
XMa2p a DET_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: holds a high while off
XMb1n dp a VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ dp = not a sharpens a's slow edge
XMb1p dp a VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x the nfet
XMb2n dn dp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dn = not dp: D's complement, one gate later, so the latch sees two sharp edges that cross once
XMb2p dn dp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x the nfet
cw_a a VSS 1f
cw_a1 a1 VSS 0.5f
cw_dp dp VSS 1f
cw_dn dn VSS 1f
* StrongARM latch, precharged while SCLK is low
XMf ft DET_EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ foot: off while the detector is off; wide, so the tail sets the current
XMt tl SCLK ft VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail: a fast integration, then regeneration
XM1 xp dp tl VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input pair: wide for a fast integration; its offset is under 1 ps of dp's edge
XM2 xn dn tl VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input pair: as XM1
XM3 op on xp VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cross-coupled nfet: regeneration
XM4 on op xn VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cross-coupled nfet
XM5 op on VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cross-coupled pfet
XM6 on op VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ cross-coupled pfet
XMr1 op SCLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ precharge: resets op within the pulse's gap
XMr2 on SCLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ precharge
XMr3 xp SCLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: precharge of the pair's drain, no memory of the last decision
XMr4 xn SCLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min: precharge
cw_op op VSS 1f
cw_on on VSS 1f
cw_xp xp VSS 0.5f
cw_xn xn VSS 0.5f
cw_tl tl VSS 0.5f
cw_ft ft VSS 0.5f
* output inverters with a low threshold, so the early common-mode dip can't set the SR latch
XMin sn on VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as wide as the pfet: threshold near 0.75 V
XMip sn on VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small: a light load on the latch's output
XMpn rn op VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the other side
XMpp rn op VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the other side
cw_sn sn VSS 1f
cw_rn rn VSS 1f
* NOR SR latch: sn sets q (D was low), rn resets it
XMs1n q rn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ resets q
XMs2n q qb VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ holds q
XMs1p s1 rn VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x for the two-high stack
XMs2p q qb s1 VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as its partner
XMs3n qb sn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the other side
XMs4n qb q VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ as the other side
XMs3p s3 sn VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as the other side
XMs4p qb q s3 VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ as the other side
cw_q q VSS 1f
cw_qb qb VSS 1f
cw_s1 s1 VSS 0.5f
cw_s3 s3 VSS 0.5f
* LATE = not qb, high when stage 4 had not fallen at SCLK
XMon LATE qb VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ drives the logic's input and ~30 um of wire
XMop LATE qb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 2x the nfet
.ends posring_bbpd
