posring reference loss in lock: the reference stops and returns with INJ_EN and DET_EN cleared (transistors)
* The ring runs injection-locked at the N = 24 band of the corner with the fine word one pattern below the
* preset (benches/presets.sp), so it free-runs a little slow and injection alone holds it. The reference
* stops low after eight periods. Three periods later the logic's reference monitor clears INJ_EN and DET_EN
* (clk_ref has stopped, so the change comes from the clk_pre side, at no reference edge), and the reference
* returns 527.913 ns into the run, at a phase of the ring that nothing has set. RUN stays high. With
* refmon = 0 the enables stay high, the case that the reference monitor must prevent.
.include cells/posring_top.sp
.include benches/lib/drivers.sp
.include benches/codes_n24.sp

.param refmon = 1

* fine lines one pattern below the preset: C16 to C23 of the preset's lower neighbour (tt band 13 word 176,
* ss band 15 word 252, ff band 11 word 67; C0 to C15 are those of the preset)
.param fl16 = {vdd < 1.75 ? 0 : (vdd > 1.85 ? 0 : 1)}
.param fl17 = {vdd < 1.75 ? 0 : (vdd > 1.85 ? 0 : 0)}
.param fl18 = {vdd < 1.75 ? 1 : (vdd > 1.85 ? 0 : 0)}
.param fl19 = {vdd < 1.75 ? 0 : (vdd > 1.85 ? 1 : 0)}
.param fl20 = {vdd < 1.75 ? 1 : (vdd > 1.85 ? 0 : 0)}
.param fl21 = {vdd < 1.75 ? 1 : (vdd > 1.85 ? 0 : 1)}
.param fl22 = {vdd < 1.75 ? 0 : (vdd > 1.85 ? 1 : 1)}
.param fl23 = {vdd < 1.75 ? 0 : (vdd > 1.85 ? 0 : 1)}

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vdrv vdrv 0 {vdd}

* the reference: the pad's 1.5 ns edges through a 50 ohm source, 0.5 pF of pad; eight edges from 5 ns,
* none from 305 ns, three from 527.913 ns. Every time is 0.3 ps off the round value, and the step is
* 33 ps: with 20 ps steps ngspice stopped with "timestep too small" on a quiet breakpoint at 145 ns.
Vref refsrc 0 pwl(0 0
+ 5.0003n 0 6.5003n {vdd} 25.0003n {vdd} 26.5003n 0 45.0003n 0 46.5003n {vdd} 65.0003n {vdd} 66.5003n 0
+ 85.0003n 0 86.5003n {vdd} 105.0003n {vdd} 106.5003n 0 125.0003n 0 126.5003n {vdd} 145.0003n {vdd} 146.5003n 0
+ 165.0003n 0 166.5003n {vdd} 185.0003n {vdd} 186.5003n 0 205.0003n 0 206.5003n {vdd} 225.0003n {vdd} 226.5003n 0
+ 245.0003n 0 246.5003n {vdd} 265.0003n {vdd} 266.5003n 0 285.0003n 0 286.5003n {vdd} 305.0003n {vdd} 306.5003n 0
+ 527.9133n 0 529.4133n {vdd} 547.9133n {vdd} 549.4133n 0 567.9133n 0 569.4133n {vdd} 587.9133n {vdd} 589.4133n 0
+ 607.9133n 0 609.4133n {vdd} 627.9133n {vdd} 629.4133n 0)
Rref refsrc ref 50
Cpad ref 0 0.5p

* the logic: RUN, INJ_EN and DET_EN rise 1.5 ns after the first edge; the monitor clears the enables
* three periods after the last edge (285 ns)
Vrun runi 0 pwl(0 0 6.5n 0 6.55n {vdd})
Vinj inji 0 pwl(0 0 6.5n 0 6.55n {vdd} 407n {vdd} 407.05n {vdd*(1-refmon)})
Vdet deti 0 pwl(0 0 6.5n 0 6.55n {vdd} 407n {vdd} 407.05n {vdd*(1-refmon)})
Vdiv divi 0 pwl(0 0 6.5n 0 6.55n {vdd})
xdrun runi run vdrv 0 tb_drv
xdinj inji inj_en vdrv 0 tb_drv
xddet deti det_en vdrv 0 tb_drv
xddiv divi div_rstn vdrv 0 tb_drv

* code lines: the logic's output resistance and 5 fF of wire each
Vc0 c0i 0 {vdd*cl0}
Rd0 c0i c0 1k
Cw0 c0 0 5f
Vc1 c1i 0 {vdd*cl1}
Rd1 c1i c1 1k
Cw1 c1 0 5f
Vc2 c2i 0 {vdd*cl2}
Rd2 c2i c2 1k
Cw2 c2 0 5f
Vc3 c3i 0 {vdd*cl3}
Rd3 c3i c3 1k
Cw3 c3 0 5f
Vc4 c4i 0 {vdd*cl4}
Rd4 c4i c4 1k
Cw4 c4 0 5f
Vc5 c5i 0 {vdd*cl5}
Rd5 c5i c5 1k
Cw5 c5 0 5f
Vc6 c6i 0 {vdd*cl6}
Rd6 c6i c6 1k
Cw6 c6 0 5f
Vc7 c7i 0 {vdd*cl7}
Rd7 c7i c7 1k
Cw7 c7 0 5f
Vc8 c8i 0 {vdd*cl8}
Rd8 c8i c8 1k
Cw8 c8 0 5f
Vc9 c9i 0 {vdd*cl9}
Rd9 c9i c9 1k
Cw9 c9 0 5f
Vc10 c10i 0 {vdd*cl10}
Rd10 c10i c10 1k
Cw10 c10 0 5f
Vc11 c11i 0 {vdd*cl11}
Rd11 c11i c11 1k
Cw11 c11 0 5f
Vc12 c12i 0 {vdd*cl12}
Rd12 c12i c12 1k
Cw12 c12 0 5f
Vc13 c13i 0 {vdd*cl13}
Rd13 c13i c13 1k
Cw13 c13 0 5f
Vc14 c14i 0 {vdd*cl14}
Rd14 c14i c14 1k
Cw14 c14 0 5f
Vc15 c15i 0 {vdd*cl15}
Rd15 c15i c15 1k
Cw15 c15 0 5f
Vc16 c16i 0 {vdd*fl16}
Rd16 c16i c16 1k
Cw16 c16 0 5f
Vc17 c17i 0 {vdd*fl17}
Rd17 c17i c17 1k
Cw17 c17 0 5f
Vc18 c18i 0 {vdd*fl18}
Rd18 c18i c18 1k
Cw18 c18 0 5f
Vc19 c19i 0 {vdd*fl19}
Rd19 c19i c19 1k
Cw19 c19 0 5f
Vc20 c20i 0 {vdd*fl20}
Rd20 c20i c20 1k
Cw20 c20 0 5f
Vc21 c21i 0 {vdd*fl21}
Rd21 c21i c21 1k
Cw21 c21 0 5f
Vc22 c22i 0 {vdd*fl22}
Rd22 c22i c22 1k
Cw22 c22 0 5f
Vc23 c23i 0 {vdd*fl23}
Rd23 c23i c23 1k
Cw23 c23 0 5f

xtop ref inj_en det_en run div_rstn
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23
+ refb late clkpre clkout vdda vddd 0 posring_top
Crefb refb 0 3f
Clate late 0 3f
Cpre clkpre 0 3f
Cload clkout 0 200f

* reset: the EN latch and the stop latch low, the ring at rest
.ic v(xtop.xpulse.enbi)={vdd} v(xtop.xpulse.sb)={vdd}
.save v(clkout) v(refb) v(xtop.en) v(xtop.injn) v(xtop.sclk) v(xtop.xdco.s4) v(inj_en) v(vdda)
.options method=trap
.tran 33p 640n 0 33p
.control
set num_threads=1
run
let vclkout = v(clkout)
let vrefb = v(refb)
let ven = v(xtop.en)
let vinjn = v(xtop.injn)
let vsclk = v(xtop.sclk)
let vs4 = v(xtop.xdco.s4)
let vinjen = v(inj_en)
let vsup = v(vdda)
set wr_singlescale
set wr_vecnames
wrdata refloss.txt vclkout vrefb ven vinjn vsclk vs4 vinjen vsup
.endc
.end
