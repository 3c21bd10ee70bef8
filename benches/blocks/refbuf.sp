posring_refbuf unit check: power at 25 MHz, edges, input capacitance, added jitter (estimate)
* A plain ngspice deck, run by hand from the project's root:  ngspice -b benches/blocks/refbuf.sp
* (with a .spiceinit in the working folder: set num_threads=1 / set ng_nomodcheck / set ngbehavior=hsa).
* The corner is set by the two lines marked "corner" below, here tt_025C_1v80. For ss_125C_1v71 use
* ss / vdd=1.71 tempc=125; for ff_n40C_1v89 use ff / vdd=1.89 tempc=-40.
*
* Stimulus: the 25 MHz reference from the pad, edges of tedge (0 to 100%; the pad gives 1 to 2 ns, 2 ns is
* the slow end and the worst for crowbar current and jitter) through a 50 ohm source and 0.5 pF of pad,
* then an ammeter (0 V) into REF. REFB is loaded with its next stages: the pulse generator's input (the
* kit's inv_4, about 10 fF, the top of its 5 to 10 fF), the logic's clock input (the kit's clkbuf_1) and
* 4 fF of wire (posring_top's cw_refb).
*
* Prints, at the corner:
*   power_uw          refbuf's supply power at 25 MHz, crowbar current of the slow edge included
*   tpd_rise_ps, tpd_fall_ps   REF (50%) to REFB (50%)
*   refb_rise_ps, refb_fall_ps REFB's 10-90% edges into its load
*   cin_ref_ff        REF input capacitance: charge into REF over an edge / vdd, mean of rise and fall
*   jit_thermal_fs    rms timing noise of REFB's rising edge from the channel thermal noise of the four
*                     stages, an estimate: each output node's impulse sensitivity (charge kicks of
*                     +-0.5 fC at 24 instants across its transition, edge shift per charge) is squared
*                     and weighted with that node's noise density, 4kT(gm+gds) summed over its devices, taken
*                     along the same transient, then integrated (sigma^2 = sum of integral G^2 S/2 dt);
*                     gamma = 1 (an upper value for these lengths)
*   jit_flicker_fs    rms timing noise from stage 1 over 10 kHz to 12.5 MHz, quasi-static (the noise is
*                     slow beside the edge): .noise at stage 1's trip point, input-referred noise
*                     integrated over the band, over the slope of REF at the trip point
*   jit_total_fs      root sum of squares of the two: refbuf's added jitter, an estimate (not a transient
*                     with noise: ngspice's devices are silent in transient)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 tempc=25
* (the two lines above are the corner)
.temp {tempc}
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/posring_refbuf.sp

.param tedge=2n vdc=0 q1=0 q2=0 q3=0 q4=0 tk=0
.csparam tedgec={tedge} tempcc={tempc}

* refbuf's own supply (its power) and the bench's
Vdut vdut 0 {vdd}
Vbench vdd 0 {vdd}
Vss vss 0 0

* the pad: 25 MHz, edges of tedge, 50 ohm, 0.5 pF
Vref refsrc 0 dc {vdc} ac 1 pulse(0 {vdd} 1n {tedge} {tedge} {20n-tedge} 40n)
Rref refsrc ref 50
Cpad ref 0 0.5p
Vcm ref refin 0

Xdut refin refb vdut vss posring_refbuf

* next stages: pulse generator's input, logic's clock input, wire
cw_refb refb vss 4f
Xpg refb vss vss vdd vdd pgo sky130_fd_sc_hd__inv_4
cw_pgo pgo vss 5f
Xlg refb vss vss vdd vdd lgo sky130_fd_sc_hd__clkbuf_1
cw_lgo lgo vss 5f

* charge kicks for the impulse sensitivity: q (coulomb) in a 10 ps pulse at tk into one output node;
* zero except in the jitter estimate
Ik1 vss xdut.r1 pulse(0 {q1/10p} {tk} 1p 1p 9p 1)
Ik2 vss xdut.r2 pulse(0 {q2/10p} {tk} 1p 1p 9p 1)
Ik3 vss xdut.r3 pulse(0 {q3/10p} {tk} 1p 1p 9p 1)
Ik4 vss refb pulse(0 {q4/10p} {tk} 1p 1p 9p 1)

* the stage devices' small-signal conductances along each transient (for the jitter estimate)
.save all
+ @m.xdut.xmn1a.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xmn1a.msky130_fd_pr__nfet_01v8[gds]
+ @m.xdut.xmn1b.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xmn1b.msky130_fd_pr__nfet_01v8[gds]
+ @m.xdut.xmp1a.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xmp1a.msky130_fd_pr__pfet_01v8[gds]
+ @m.xdut.xmp1b.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xmp1b.msky130_fd_pr__pfet_01v8[gds]
+ @m.xdut.xmp1c.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xmp1c.msky130_fd_pr__pfet_01v8[gds]
+ @m.xdut.xmp1d.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xmp1d.msky130_fd_pr__pfet_01v8[gds]
+ @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[gds]
+ @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[gds]
+ @m.xdut.xmn3.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xmn3.msky130_fd_pr__nfet_01v8[gds]
+ @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[gds]
+ @m.xdut.xmn4.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xmn4.msky130_fd_pr__nfet_01v8[gds]
+ @m.xdut.xmp4.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xmp4.msky130_fd_pr__pfet_01v8[gds]
.options method=trap
.control
set num_threads=1
* ---- 1. power, delays, edges and input capacitance: two reference periods, 1 ps steps at most
tran 10p 81n 0 10p
let vddv = v(vdut)[0]
let vh = vddv/2
let v1 = 0.1*vddv
let v9 = 0.9*vddv
meas tran iav avg i(vdut) from=41n to=81n > /dev/null
let pw = -iav*vddv*1e6
echo "power_uw = $&pw"
meas tran tpr trig v(ref) val=$&vh rise=2 targ v(refb) val=$&vh rise=2 > /dev/null
meas tran tpf trig v(ref) val=$&vh fall=2 targ v(refb) val=$&vh fall=2 > /dev/null
let a = tpr*1e12
let b = tpf*1e12
echo "tpd_rise_ps = $&a"
echo "tpd_fall_ps = $&b"
meas tran trr trig v(refb) val=$&v1 rise=2 targ v(refb) val=$&v9 rise=2 > /dev/null
meas tran tff trig v(refb) val=$&v9 fall=2 targ v(refb) val=$&v1 fall=2 > /dev/null
let a = trr*1e12
let b = tff*1e12
echo "refb_rise_ps = $&a"
echo "refb_fall_ps = $&b"
* charge into REF over the second rising edge (41 ns on) and the second falling edge (61 ns on)
let tb1 = 41n + tedgec + 1n
let tb2 = 61n + tedgec + 1n
meas tran qr integ i(vcm) from=40.5n to=$&tb1 > /dev/null
meas tran qf integ i(vcm) from=60.5n to=$&tb2 > /dev/null
let cin = (abs(qr) + abs(qf))/(2*vddv)*1e15
echo "cin_ref_ff = $&cin"
destroy all

* ---- 2. thermal jitter of REFB's rising edge by impulse sensitivity (one reference edge, 1 ps steps)
let kt4 = 4*1.380649e-23*(tempcc + 273.15)
set kt4s = "$&kt4"
* each output node and its kick parameter
set nodes = ( xdut.r1 xdut.r2 xdut.r3 refb )
set qs = ( q1 q2 q3 q4 )
set sum = 0
foreach k 1 2 3 4
  set nd = $nodes[$k]
  set qk = $qs[$k]
  alterparam q1 = 0
  alterparam q2 = 0
  alterparam q3 = 0
  alterparam q4 = 0
  reset
  tran 1p 6n 0 1p
  let vddv = v(vdut)[0]
  let vh = vddv/2
  let v05 = 0.05*vddv
  let v95 = 0.95*vddv
  set vhs = "$&vh"
  * the node's window: 5% off its first rail less 100 ps to 5% off the other rail plus 50 ps
  meas tran tlo when v($nd)=$&v05 cross=1 > /dev/null
  meas tran thi when v($nd)=$&v95 cross=1 > /dev/null
  let ta = tlo - 100p
  let tb = thi + 50p
  if thi < tlo
    let ta = thi - 100p
    let tb = tlo + 50p
  end
  let dtau = (tb - ta)/24
  set tas = "$&ta"
  set dts = "$&dtau"
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    let tau = $tas + ($j + 0.5)*$dts
    set taus = "$&tau"
    alterparam tk = $taus
    alterparam $qk = 0.5e-15
    reset
    tran 1p 6n 0 1p
    meas tran tp when v(refb)=$vhs rise=1 > /dev/null
    * the node's noise density over 4kT: gm + gds of the stage's devices
    if $k = 1
      let snv = abs(@m.xdut.xmn1a.msky130_fd_pr__nfet_01v8[gm]) + abs(@m.xdut.xmn1a.msky130_fd_pr__nfet_01v8[gds]) + abs(@m.xdut.xmn1b.msky130_fd_pr__nfet_01v8[gm]) + abs(@m.xdut.xmn1b.msky130_fd_pr__nfet_01v8[gds]) + abs(@m.xdut.xmp1a.msky130_fd_pr__pfet_01v8[gm]) + abs(@m.xdut.xmp1a.msky130_fd_pr__pfet_01v8[gds]) + abs(@m.xdut.xmp1b.msky130_fd_pr__pfet_01v8[gm]) + abs(@m.xdut.xmp1b.msky130_fd_pr__pfet_01v8[gds]) + abs(@m.xdut.xmp1c.msky130_fd_pr__pfet_01v8[gm]) + abs(@m.xdut.xmp1c.msky130_fd_pr__pfet_01v8[gds]) + abs(@m.xdut.xmp1d.msky130_fd_pr__pfet_01v8[gm]) + abs(@m.xdut.xmp1d.msky130_fd_pr__pfet_01v8[gds])
    end
    if $k = 2
      let snv = abs(@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[gm]) + abs(@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[gds]) + abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[gm]) + abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[gds])
    end
    if $k = 3
      let snv = abs(@m.xdut.xmn3.msky130_fd_pr__nfet_01v8[gm]) + abs(@m.xdut.xmn3.msky130_fd_pr__nfet_01v8[gds]) + abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8[gm]) + abs(@m.xdut.xmp3.msky130_fd_pr__pfet_01v8[gds])
    end
    if $k = 4
      let snv = abs(@m.xdut.xmn4.msky130_fd_pr__nfet_01v8[gm]) + abs(@m.xdut.xmn4.msky130_fd_pr__nfet_01v8[gds]) + abs(@m.xdut.xmp4.msky130_fd_pr__pfet_01v8[gm]) + abs(@m.xdut.xmp4.msky130_fd_pr__pfet_01v8[gds])
    end
    meas tran sn find snv at=$taus > /dev/null
    set tps = "$&tp"
    set sns = "$&sn"
    alterparam $qk = -0.5e-15
    reset
    tran 1p 6n 0 1p
    meas tran tm when v(refb)=$vhs rise=1 > /dev/null
    let gam = ($tps - tm)/1e-15
    let s2 = $sum + gam*gam*$kt4s*$sns/2*$dts
    set sum = "$&s2"
  end
end
let jth = sqrt($sum)*1e15
echo "jit_thermal_fs = $&jth"
set jths = "$&jth"

* ---- 3. flicker noise of stage 1, quasi-static: its trip point, REF's slope there, .noise at that point
alterparam q1 = 0
alterparam q2 = 0
alterparam q3 = 0
alterparam q4 = 0
alterparam tk = 0
reset
dc vref 0.4 1.4 0.2m
let vh = v(vdut)[0]/2
meas dc vt when v(xdut.r1)=$&vh cross=1 > /dev/null
set vts = "$&vt"
tran 1p 6n 0 1p
meas tran ttr when v(ref)=$vts rise=1 > /dev/null
let t1 = ttr - 20p
let t2 = ttr + 20p
meas tran va find v(ref) at=$&t1 > /dev/null
meas tran vb find v(ref) at=$&t2 > /dev/null
let sl = (vb - va)/40p
set sls = "$&sl"
alterparam vdc = $vts
reset
noise v(xdut.r1) vref dec 20 10k 12.5meg
setplot noise2
* inoise_total: REF-referred noise of stage 1 integrated over 10 kHz to 12.5 MHz, in V rms
let jfl = inoise_total/$sls*1e15
echo "jit_flicker_fs = $&jfl"
let jtot = sqrt($jths*$jths + jfl*jfl)
echo "jit_total_fs = $&jtot"
.endc
.end
