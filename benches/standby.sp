posring standby: every block with STANDBY held and the reference running (transistors)
* Until the logic's standby sequence exists, the entry is a fixed stimulus of RUN and the enables, in the
* order the architecture gives (Logic: standby): the ring runs injection-locked at the N = 24 codes for
* four reference periods; RUN falls, and EN follows while INJN holds stage 5 high; two periods later
* injection and the detector stop and div8 is reset. Power is the mean over the last three periods (290 to 410 ns).
.include benches/lib/drivers.sp
.include benches/codes_n24.sp
.include cells/posring_top.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
* the bench drivers' own supply (not posring's power)
Vdrv vdrv 0 {vdd}

* 25 MHz reference: the pad's 1.5 ns edges through a 50 ohm source, 0.5 pF of pad
Vref refsrc 0 pulse(0 {vdd} 5n 1.5n 1.5n 18.5n 40n)
Rref refsrc ref 50
Cpad ref 0 0.5p

* enables from the logic's output cells: on at 0, RUN falls at 170 ns, the rest at 250 ns
Vrun runi 0 pwl(0 {vdd} 170n {vdd} 170.1n 0)
Vinj inji 0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
Vdet deti 0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
Vdiv divi 0 pwl(0 0 20n 0 20.1n {vdd} 250n {vdd} 250.1n 0)
xdrun runi run vdrv 0 tb_drv
xdinj inji inj_en vdrv 0 tb_drv
xddet deti det_en vdrv 0 tb_drv
xddiv divi div_rstn vdrv 0 tb_drv
* control lines: the N = 24 codes of this corner (benches/codes_n24.sp), through the logic's output cells
Vc0 c0i 0 {vdd*cl0}
Vc1 c1i 0 {vdd*cl1}
Vc2 c2i 0 {vdd*cl2}
Vc3 c3i 0 {vdd*cl3}
Vc4 c4i 0 {vdd*cl4}
Vc5 c5i 0 {vdd*cl5}
Vc6 c6i 0 {vdd*cl6}
Vc7 c7i 0 {vdd*cl7}
Vc8 c8i 0 {vdd*cl8}
Vc9 c9i 0 {vdd*cl9}
Vc10 c10i 0 {vdd*cl10}
Vc11 c11i 0 {vdd*cl11}
Vc12 c12i 0 {vdd*cl12}
Vc13 c13i 0 {vdd*cl13}
Vc14 c14i 0 {vdd*cl14}
Vc15 c15i 0 {vdd*cl15}
Vc16 c16i 0 {vdd*cl16}
Vc17 c17i 0 {vdd*cl17}
Vc18 c18i 0 {vdd*cl18}
Vc19 c19i 0 {vdd*cl19}
Vc20 c20i 0 {vdd*cl20}
Vc21 c21i 0 {vdd*cl21}
Vc22 c22i 0 {vdd*cl22}
Vc23 c23i 0 {vdd*cl23}
xd0 c0i c0 vdrv 0 tb_drv
xd1 c1i c1 vdrv 0 tb_drv
xd2 c2i c2 vdrv 0 tb_drv
xd3 c3i c3 vdrv 0 tb_drv
xd4 c4i c4 vdrv 0 tb_drv
xd5 c5i c5 vdrv 0 tb_drv
xd6 c6i c6 vdrv 0 tb_drv
xd7 c7i c7 vdrv 0 tb_drv
xd8 c8i c8 vdrv 0 tb_drv
xd9 c9i c9 vdrv 0 tb_drv
xd10 c10i c10 vdrv 0 tb_drv
xd11 c11i c11 vdrv 0 tb_drv
xd12 c12i c12 vdrv 0 tb_drv
xd13 c13i c13 vdrv 0 tb_drv
xd14 c14i c14 vdrv 0 tb_drv
xd15 c15i c15 vdrv 0 tb_drv
xd16 c16i c16 vdrv 0 tb_drv
xd17 c17i c17 vdrv 0 tb_drv
xd18 c18i c18 vdrv 0 tb_drv
xd19 c19i c19 vdrv 0 tb_drv
xd20 c20i c20 vdrv 0 tb_drv
xd21 c21i c21 vdrv 0 tb_drv
xd22 c22i c22 vdrv 0 tb_drv
xd23 c23i c23 vdrv 0 tb_drv

xtop ref inj_en det_en run div_rstn
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23
+ refb late clkpre clkout vdda vddd 0 posring_top
* the logic's inputs (standard-cell gates) on REFB, LATE and CLKPRE
Crefb refb 0 3f
Clate late 0 3f
Cpre clkpre 0 3f
* CLKOUT's load, as the specification gives it
Cload clkout 0 200f

* keep only what the post script reads
.save v(clkout) v(refb) v(xtop.xdco.s5) i(vdda) i(vddd) v(vdda)
* the EN latch powers up holding EN low, as after reset, so the solver can't pick the other state
.ic v(xtop.xpulse.enbi)={vdd}
* no KLU: with it this deck stopped on an overflow in a power (1.07e237 ^ 2) after 49372 time points on the fine DAC ring
.options method=trap
* the step is 8.33 ps (200 a cycle) while the ring runs and stops, over the entry's last edges and over
* the power window, and a fiftieth of the run from 228 to 243 ns and from 256 to 283 ns, where the ring is
* held and only the reference buffer moves: nostepsizelimit makes that fiftieth ngspice's default tmax.
* Coarse steps over the entry's edges or between the reference's edges in the window move power_uw.
.tran 8.33p 410n
.control
unset nostepsizelimit
stop when time = 228n
stop when time = 243n
stop when time = 256n
stop when time = 283n
run
set nostepsizelimit
resume
unset nostepsizelimit
resume
set nostepsizelimit
resume
unset nostepsizelimit
resume
let vclkout = v(clkout)
let vrefb = v(refb)
let vs5 = v(xtop.xdco.s5)
let ivdda = i(vdda)
let ivddd = i(vddd)
let vsup = v(vdda)
set wr_singlescale
set wr_vecnames
wrdata standby.txt vclkout vrefb vs5 ivdda ivddd vsup
.endc
.end
