* posring_bbpd unit check: decision point, decision time, power, and DET_EN holding the block still.
* Run by hand from the project's root:  ngspice -b benches/blocks/bbpd.sp        (tt; under a minute)
* Another corner: change the .lib section, .temp and vdd together (ss: 125 and 1.71; ff: -40 and 1.89).
* The kit's .lib ss and ff sections keep resistance and capacitance nominal, unlike signoff's corners.
*
* D is driven as in the ring: a stage-4-like node (300 ps ramps through 1 kohm at 600 MHz) into a tap
* inverter of the ring's sizes (0.42/0.84 um), with posring_top's 2 fF of wire on TAP4. SCLK comes from
* a logic-size driver (tb_drv) as 350 ps pulses every 10.004 ns: each pulse lands 4 ps later on D's
* rising edge than the one before, so 25 decisions walk across the flip (LATE = 1 while D is still low).
* The 10 ns spacing only saves time: the block keeps no state between decisions but LATE.
* Prints: flip_offset_ps  D's 50 % rise less SCLK's 50 % rise, halfway between the two decisions around
*                         the flip (the detector's own offset; the detector bench measures the threshold)
*         resolve_ps      SCLK's rise to LATE's edge at the flip (the slowest decision of the sweep)
*         power_uw        VDDA at 25 MHz of decisions with D toggling at 600 MHz
*         off_power_uw    the same with DET_EN low (D still toggling)
*         off_toggles     edges of the input gate, the latch and LATE while DET_EN is low (must be 0)
*         d_cap_ff        D's input capacitance (charge over a 0 -> vdd ramp, a second copy of the block)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8
.include cells/posring_bbpd.sp
.include benches/lib/drivers.sp
.options method=trap

Vdda vdda 0 {vdd}
* the stage-4-like node and the ring's tap inverter (cells/posring_dco.sp: XMNTAP4 0.42, XMPTAP4 0.84)
Vs4 s4s 0 pulse({vdd} 0 1.37n 300p 300p 533.3p 1.6667n)
Rs4 s4s s4 1k
cw_s4 s4 0 3f
XMnt tap4 s4 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpt tap4 s4 vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_tap4 tap4 0 2f
* SCLK: 350 ps pulses, the first 10.004 ns in, then every 10.004 ns
Vsc sci 0 pulse(0 {vdd} 10.004n 20p 20p 350p 10.004n)
Xsc sci sclk vdda 0 tb_drv
cw_sclk sclk 0 2f
* DET_EN: high for the sweep (25 decisions), low for the last 40 ns
Vde dei 0 pwl(0 {vdd} 262n {vdd} 262.05n 0)
Xde dei det vdda 0 tb_drv
Xdut sclk tap4 det late vdut 0 posring_bbpd
* LATE into a logic input
XMnl ln late 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpl ln late vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cw_late late 0 3f
* the bbpd's own current, apart from the tap's and the drivers'
Vmeas vdda vdut 0
* a second copy, for D's input capacitance: D ramped 0 -> vdd in 300 ps at 5 ns (SCLK low, DET_EN high),
* the charge through Vcin over the ramp, divided by the swing
Vcs cds 0 pwl(0 0 5n 0 5.3n {vdd})
Vcin cds cd 0
Xcap clo cd vdda cq vdda 0 posring_bbpd
Vclo clo 0 0
cw_cq cq 0 3f
.ic v(xdut.q)={vdd}
.tran 4.9p 302n 0 4.9p
.control
set num_threads=1
run
let vdd = v(vdda)[0]
let h = vdd/2
let per = 10.004e-9
let n = 25
let k = 0
let lastlate = 1
let flip = -1
while k < n
  let t0 = per*(k+1) - 1e-9
  let t1 = per*(k+1) + 2e-9
  meas tran tsc when v(sclk)=$&h rise=1 from=$&t0 to=$&t1
  meas tran tdr when v(tap4)=$&h rise=1 from=$&t0 to=$&t1
  meas tran lv find v(late) at=$&t1
  let offk = (tdr - tsc)*1e12
  echo "decision $&k: D rise less SCLK rise $&offk ps, LATE $&lv V"
  if lastlate > h
    if lv < h
      let flip = (offk + lastoff)/2
      meas tran tlf when v(late)=$&h fall=1 from=$&t0 to=$&t1
      let resolve = (tlf - tsc)*1e12
    end
  end
  let lastlate = lv
  let lastoff = offk
  let k = k + 1
end
echo "flip_offset_ps = $&flip"
echo "resolve_ps = $&resolve"
meas tran ptog avg i(vmeas) from=2.1667n to=8.8333n
meas tran pwin avg i(vmeas) from=$&per to=25*$&per
let edec = (pwin - ptog) * vdd * per
let ptoggle = ptog * vdd
let pw = (ptoggle + edec * 25e6) * 1e6
echo "power_uw = $&pw"
meas tran poff avg i(vmeas) from=270n to=300n
let po = poff * vdd * 1e6
echo "off_power_uw = $&po"
let tog = 0
meas tran pa pp v(xdut.a) from=263n to=302n
meas tran pdp pp v(xdut.dp) from=263n to=302n
meas tran pop pp v(xdut.op) from=263n to=302n
meas tran pq pp v(xdut.q) from=263n to=302n
meas tran pl pp v(late) from=263n to=302n
if pa > h
  let tog = tog + 1
end
if pdp > h
  let tog = tog + 1
end
if pop > h
  let tog = tog + 1
end
if pq > h
  let tog = tog + 1
end
if pl > h
  let tog = tog + 1
end
echo "off_toggles = $&tog"
meas tran qin integ i(vcin) from=4.9n to=6.5n
let cin = qin/vdd*1e15
echo "d_cap_ff = $&cin"
.endc
.end
