posring start with injection off: the ring starts from reset on RUN alone (transistors)
* As the logic's band search does: reset leaves the ring at rest, then RUN rises with INJ_EN and DET_EN low
* and div8 running. The chain runs once when RUN and EN differ, and EN rises at the next REFB edge.
* The ring is at the N = 24 codes of the corner (benches/codes_n24.sp).
.include cells/posring_top.sp
.include benches/lib/drivers.sp
.include benches/codes_n24.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vdrv vdrv 0 {vdd}

* 25 MHz reference: the pad's 1.5 ns edges through a 50 ohm source, 0.5 pF of pad
Vref refsrc 0 pulse(0 {vdd} 5n 1.5n 1.5n 18.5n 40n)
Rref refsrc ref 50
Cpad ref 0 0.5p

* the logic's levels change 1.5 ns after a reference ramp starts: RUN rises after the second edge
Vrun runi 0 pwl(0 0 46.5n 0 46.55n {vdd})
Vinj inji 0 0
Vdet deti 0 0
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
Vc16 c16i 0 {vdd*cl16}
Rd16 c16i c16 1k
Cw16 c16 0 5f
Vc17 c17i 0 {vdd*cl17}
Rd17 c17i c17 1k
Cw17 c17 0 5f
Vc18 c18i 0 {vdd*cl18}
Rd18 c18i c18 1k
Cw18 c18 0 5f
Vc19 c19i 0 {vdd*cl19}
Rd19 c19i c19 1k
Cw19 c19 0 5f
Vc20 c20i 0 {vdd*cl20}
Rd20 c20i c20 1k
Cw20 c20 0 5f
Vc21 c21i 0 {vdd*cl21}
Rd21 c21i c21 1k
Cw21 c21 0 5f
Vc22 c22i 0 {vdd*cl22}
Rd22 c22i c22 1k
Cw22 c22 0 5f
Vc23 c23i 0 {vdd*cl23}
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
.save v(clkout) v(refb) v(xtop.en) v(xtop.injn) v(xtop.sclk) v(vdda) v(run)
.options method=trap
.tran 33p 150n 0 33p
.control
set num_threads=1
run
let vclkout = v(clkout)
let vrefb = v(refb)
let ven = v(xtop.en)
let vinjn = v(xtop.injn)
let vsclk = v(xtop.sclk)
let vsup = v(vdda)
let vrun = v(run)
set wr_singlescale
set wr_vecnames
wrdata start_noinj.txt vclkout vrefb ven vinjn vsclk vsup vrun
.endc
.end
