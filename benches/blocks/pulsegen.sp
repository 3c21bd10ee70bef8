* posring_pulsegen unit check: pulse width, EN timing on standby entry and exit, and standby stillness.
* Run by hand from the project's root:  ngspice -b benches/blocks/pulsegen.sp     (tt; about two minutes)
* Another corner: change the .lib section, .temp and vdd together (ss: 125 and 1.71; ff: -40 and 1.89).
* The kit's .lib ss and ff sections keep resistance and capacitance nominal; signoff's ss_125C_1v71 and
* ff_n40C_1v89 also take them high and low, and Wp follows (the detector bench prints it at those).
*
* REF: 25 MHz from a source with 1.5 ns edges (10-90 %) through 50 ohm into posring_refbuf. RUN, INJ_EN
* and DET_EN come from tb_drv cells whose inputs change 1.5 ns after REF's rising ramp starts (as a
* clk_ref flop would). INJN and EN drive posring_dco itself (its NAND3), held at band 0; SCLK drives
* posring_bbpd; the wire loads are posring_top's. The pulsegen has a supply of its own for its power.
* Sequence, one reference period each:
*   0  everything low (standby); RUN, INJ_EN, DET_EN rise
*   1  the first pulse: EN rises inside it and the ring starts as it ends
*   2  a steady pulse (width, power); RUN falls
*   3  entry: EN falls inside the pulse and the ring stops; INJ_EN and DET_EN fall
*   4  standby (no pulse, nothing toggles); RUN rises with injection off
*   5  cold start without injection: EN rises at the reference edge, INJN and SCLK stay still
* Prints: wp_ps, refb_to_injn_ps, en_rise_after_injn_ps and en_fall_after_injn_ps (EN's edge less INJN's
* fall, both inside the pulse), en_fall_before_injn_rise_ps, sclk_after_injn_ps (SCLK's rise less INJN's
* fall), s5_low_in_standby (1 if stage 5 fell below half the supply after the entry pulse), still_edges
* (edges of INJN, SCLK, EN and the delay line during standby: must be 0), cold_en_after_refb_ps,
* cold_injn_edges, power_uw (injecting, detector on) and standby_power_uw.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8
.include cells/posring_refbuf.sp
.include cells/posring_pulsegen.sp
.include cells/posring_dco.sp
.include cells/posring_bbpd.sp
.include benches/lib/drivers.sp
.options method=trap

Vdda vdda 0 {vdd}
Vpg vdda vpg 0
* REF: rising ramps start at 40 ns * k + 0.1 ns, 1.875 ns long (1.5 ns 10-90 %), 20 ns high
Vref refs 0 pulse(0 {vdd} 0.1n 1.875n 1.875n 18.125n 40n)
Rsrc refs ref 50
Xrefbuf ref refb vdda 0 posring_refbuf
* the logic's levels, 1.5 ns after each ramp start
Vrun runi 0 pwl(0 0 1.6n 0 1.65n {vdd} 81.6n {vdd} 81.65n 0 161.6n 0 161.65n {vdd})
Vinj inji 0 pwl(0 0 1.6n 0 1.65n {vdd} 121.6n {vdd} 121.65n 0)
Vdet deti 0 pwl(0 0 1.6n 0 1.65n {vdd} 121.6n {vdd} 121.65n 0)
Xdrun runi run vdda 0 tb_drv
Xdinj inji inj vdda 0 tb_drv
Xddet deti det vdda 0 tb_drv
Xdut refb inj det run injn sclk en tap1 vpg 0 posring_pulsegen
* the ring at band 0, fine 0 through the lines' drivers: C0..C20 (tri-states and coarse ranks) low,
* C21..C56 (the tracking bank's units) high, every unit's load on
Vlo lo 0 0
Vhi hi 0 {vdd}
Xdc lo clo vdda 0 tb_drv
Xdh hi chi vdda 0 tb_drv
Xdco en injn clo clo clo clo clo clo clo clo clo clo clo clo clo clo clo clo clo clo clo clo clo
+ chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi chi
+ tap1 tap2 tap3 tap4 tap5 vdda 0 posring_dco
Xbbpd sclk tap4 det late vdda 0 posring_bbpd
cw_refb refb 0 4f
cw_injn injn 0 3f
cw_sclk sclk 0 2f
cw_en en 0 2f
cw_tap4 tap4 0 2f
cw_late late 0 3f
* the EN latch and the stop latch start low (the ring at rest)
.ic v(xdut.enbi)={vdd} v(xdut.sb)={vdd}
.tran 9.7p 222n 0 9.7p
.control
set num_threads=1
run
let vdd = v(vdda)[0]
let h = vdd/2
* cycle 1 and 2 pulses (REFB rises near 41 ns and 81 ns)
meas tran ti1 when v(injn)=$&h fall=1
meas tran tie1 when v(en)=$&h rise=1
meas tran ti2 when v(injn)=$&h fall=2
meas tran tr2 when v(injn)=$&h rise=2
meas tran tsc2 when v(sclk)=$&h rise=2
meas tran tref2 when v(refb)=$&h rise=3
let wp = (tr2 - ti2)*1e12
let lat = (ti2 - tref2)*1e12
let enr = (tie1 - ti1)*1e12
let sca = (tsc2 - ti2)*1e12
echo "wp_ps = $&wp"
echo "refb_to_injn_ps = $&lat"
echo "en_rise_after_injn_ps = $&enr"
echo "sclk_after_injn_ps = $&sca"
* cycle 3: entry
meas tran ti3 when v(injn)=$&h fall=3
meas tran tr3 when v(injn)=$&h rise=3
meas tran tef when v(en)=$&h fall=1
let enf = (tef - ti3)*1e12
let enb = (tr3 - tef)*1e12
echo "en_fall_after_injn_ps = $&enf"
echo "en_fall_before_injn_rise_ps = $&enb"
meas tran s5min min v(xdco.s5) from=$&tr3 to=200n
let s5low = 0
if s5min < h
  let s5low = 1
end
echo "s5_low_in_standby = $&s5low"
* standby: from 0 to the first pulse, and from cycle 3's end to cycle 5's edge
let still = 0
meas tran a1 pp v(injn) from=143n to=199n
meas tran a2 pp v(sclk) from=143n to=199n
meas tran a3 pp v(en) from=143n to=199n
meas tran a4 pp v(xdut.x) from=143n to=199n
meas tran a5 pp v(xdut.gn) from=143n to=199n
meas tran a6 pp v(xdut.x) from=0.5n to=40n
if a1 > h
  let still = still + 1
end
if a2 > h
  let still = still + 1
end
if a3 > h
  let still = still + 1
end
if a4 > h
  let still = still + 1
end
if a5 > h
  let still = still + 1
end
if a6 > h
  let still = still + 1
end
echo "still_edges = $&still"
* cycle 5: cold start, injection off
meas tran tref5 when v(refb)=$&h rise=6
meas tran tec when v(en)=$&h rise=2
let cold = (tec - tref5)*1e12
echo "cold_en_after_refb_ps = $&cold"
meas tran b1 pp v(injn) from=162n to=222n
meas tran b2 pp v(sclk) from=162n to=222n
let cie = 0
if b1 > h
  let cie = cie + 1
end
if b2 > h
  let cie = cie + 1
end
echo "cold_injn_edges = $&cie"
* power: cycle 2 (injecting, detector on) and standby (cycle 4)
meas tran ion avg i(vpg) from=80.1n to=120.1n
meas tran ioff avg i(vpg) from=143n to=199n
let pon = ion*vdd*1e6
let poff = ioff*vdd*1e6
echo "power_uw = $&pon"
echo "standby_power_uw = $&poff"
.endc
.end
