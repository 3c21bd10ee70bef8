posring_div8 unit check: divide ratio over input frequency, reset, power, CLK input capacitance
* A plain ngspice deck, run by hand from the project's root:  ngspice -b benches/blocks/div8.sp
* (with a .spiceinit in the working folder: set num_threads=1 / set ng_nomodcheck / set ngbehavior=hsa).
* The corner is set by the two lines marked "corner" below, here tt_025C_1v80. For ss_125C_1v71 use
* ss / vdd=1.71 tempc=125 fneed=0.9e9; for ff_n40C_1v89 use ff / vdd=1.89 tempc=-40 fneed=2.3e9.
* fneed is 1.3 times the ring's top band at the corner (architecture: Blocks).
*
* Stimulus, as the ring delivers it: a source with edges of 0.2 of its period (a ring node's edge) through
* 2 kohm into a replica of the ring's tap inverter (posring_dco's: NMOS 0.42 um / PMOS 0.84 um) with its
* 2 fF wire, then an ammeter (0 V) into CLK. RSTN comes from a logic output cell (tb_drv). Q is loaded
* with the logic's clock input: the kit's clkbuf_1 and 10 fF of wire.
*
* Prints, at the corner:
*   ratio_<f>mhz      the Q period over the CLK period, the worst of five periods, at each input frequency
*   fmax_ok_mhz       the highest frequency of the sweep up to which every ratio is 8 (within 0.5%)
*   fmax_over_need    fmax_ok_mhz / fneed
*   power_uw_600      div8's supply power at 600 MHz in (Q loaded as above)
*   cin_clk_ff        CLK input capacitance: charge into CLK over an edge / vdd, mean of rise and fall
*   reset_q_max_v     highest Q while RSTN is low (CLK running, then stopped high, then stopped low)
*   reset_node_off_mv the worst distance from a rail of x, p, y, o of all three stages, CLK stopped 200 ns
*   reset_edges_to_q_clkhigh, reset_edges_to_q_clklow   rising CLK edges from RSTN rising to Q's first
*                     rise (4 by design), RSTN released with CLK high and with CLK low
*   reset_ratio, reset_ratio_clklow   the first Q period after reset over the CLK period
*   tdq_rise_ps, tdq_fall_ps   CLK rising (50%) to Q rising / falling (50%) at 600 MHz, after reset
*   tq_rise_ps, tq_fall_ps     Q's 10-90% edges into its load
*   beh_edges_to_q, beh_tdq_rise_ps, beh_tdq_fall_ps   the same for the behavioural divider (fitted at tt)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 tempc=25 fneed=1.56e9
* (the two lines above are the corner)
.temp {tempc}
.include benches/lib/drivers.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/posring_div8.sp
.include benches/behavioural/div8_beh.sp

.param fclk=600e6 tc={1/fclk} tr={0.2*tc} trel=2n gate=0
* the corner's figures of need, for the control section
.csparam fneedc={fneed}

* div8's own supply (its power) and the bench's
Vdut vdut 0 {vdd}
Vbench vdd 0 {vdd}
Vss vss 0 0

* ring-like clock: a source of real edges; in the reset run (gate=1) it stops high 220-420 ns and low
* 440-640 ns (an ideal level into the 2 kohm source resistance)
Vckp ckp 0 pulse(0 {vdd} 0.3n {tr} {tr} {tc/2-tr} {tc})
Bck cks 0 V = {gate} > 0.5 ? ((time > 220n && time < 420n) ? {vdd} : ((time > 440n && time < 640n) ? 0 : v(ckp))) : v(ckp)
Rck cks ckd 2k
* replica of the ring's tap inverter on S2 (posring_dco: NMOS 0.42 um / PMOS 0.84 um) and its wire to div8
XTN tap ckd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP tap ckd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_tap2 tap vss 2f
Vcm tap clk 0

* RSTN from a logic output cell
Vrs rsi 0 pwl(0 0 {trel} 0 {trel+20p} {vdd})
Xdrs rsi rstn vdd vss tb_drv

Xdut clk rstn q vdut vss posring_div8

* next stage: the logic's clock input (kit clkbuf_1) and the wire to it
cw_q q vss 10f
Xld q vss vss vdd vdd qb sky130_fd_sc_hd__clkbuf_1
cw_qb qb vss 5f

* the behavioural divider (benches/behavioural/div8_beh.sp) beside it, on its own tap replica and load,
* so that its fit to the transistors is checked in the same run
XTNb tapb ckd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPb tapb ckd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_tap2b tapb vss 2f
Xbeh tapb rstn qm vdd vss posring_div8_beh
cw_qm qm vss 10f
Xldm qm vss vss vdd vdd qmb sky130_fd_sc_hd__clkbuf_1
cw_qmb qmb vss 5f

.options method=trap
.control
set num_threads=1
* ---- 1. divide ratio over input frequency (50 time steps a cycle), power and CLK capacitance at 600 MHz
set fl = ( 50e6 100e6 200e6 400e6 600e6 900e6 1200e6 1560e6 2000e6 2300e6 2600e6 3000e6 3500e6 4000e6 )
let fok = 0
let allok = 1
foreach f $fl
  alterparam fclk=$f
  alterparam trel=2n
  alterparam gate=0
  reset
  let tcv = 1/$f
  let tstop = 2.3e-9 + 64*tcv
  let tstep = tcv/50
  tran $&tstep $&tstop
  let vddv = v(vdut)[0]
  let vh = vddv/2
  let worst = 0
  let wdev = 0
  let k = 2
  while k < 7
    let ta = -1
    let tb = -1
    let kk = k + 1
    meas tran ta when v(q)=$&vh rise=$&k > /dev/null
    meas tran tb when v(q)=$&vh rise=$&kk > /dev/null
    if ta < 0 | tb < 0
      let r = 0
    else
      let r = (tb - ta)/tcv
    end
    let dev = abs(r/8 - 1)
    if dev > wdev
      let wdev = dev
      let worst = r
    end
    if k = 2
      let worst = r
      let wdev = dev
    end
    let k = k + 1
  end
  let fm = $f/1e6
  echo "ratio_{$&fm}mhz = $&worst"
  if wdev > 0.005
    let allok = 0
  end
  if allok > 0.5
    let fok = fm
  end
  if fm = 600
    let ta = -1
    let tb = -1
    meas tran ta when v(q)=$&vh rise=2 > /dev/null
    meas tran tb when v(q)=$&vh rise=6 > /dev/null
    meas tran iav avg i(vdut) from=$&ta to=$&tb > /dev/null
    let pw = -iav*vddv*1e6
    echo "power_uw_600 = $&pw"
    let tr1 = -1
    let tf1 = -1
    meas tran tr1 when v(clk)=$&vh rise=20 > /dev/null
    meas tran tf1 when v(clk)=$&vh fall=20 > /dev/null
    let a1 = tr1 - tcv/4
    let b1 = tr1 + tcv/4
    let a2 = tf1 - tcv/4
    let b2 = tf1 + tcv/4
    meas tran qr integ i(vcm) from=$&a1 to=$&b1 > /dev/null
    meas tran qf integ i(vcm) from=$&a2 to=$&b2 > /dev/null
    let cin = (abs(qr) + abs(qf))/(2*vddv)*1e15
    echo "cin_clk_ff = $&cin"
  end
  destroy all
end
echo "fmax_ok_mhz = $&fok"
let mrg = fok/(fneedc/1e6)
echo "fmax_over_need = $&mrg"
* ---- 2. reset: 600 MHz, RSTN low 0-660 ns with CLK running, stopped high, running, stopped low, running;
* released with CLK high (200 time steps a cycle: the delays are timing)
alterparam fclk=600e6
alterparam trel=660n
alterparam gate=1
reset
tran 8.33p 700n
let vddv = v(vdut)[0]
let vh = vddv/2
meas tran qmax max v(q) from=5n to=659n > /dev/null
echo "reset_q_max_v = $&qmax"
let off = 0
foreach tt 415n 635n
  foreach n x1 p1 y1 o1 x2 p2 y2 o2 x3 p3 y3 o3
    meas tran vn find v(xdut.$n) at=$tt > /dev/null
    let d = vn
    if vddv - vn < d
      let d = vddv - vn
    end
    if d > off
      let off = d
    end
  end
end
let offmv = off*1000
echo "reset_node_off_mv = $&offmv"
meas tran trl when v(rstn)=$&vh rise=1 > /dev/null
meas tran tq1 when v(q)=$&vh rise=1 td=$&trl > /dev/null
meas tran tq2 when v(q)=$&vh rise=2 td=$&trl > /dev/null
meas tran tqf when v(q)=$&vh fall=1 td=$&tq1 > /dev/null
let ne = 0
let k = 1
while k < 13
  meas tran tk when v(clk)=$&vh rise=$&k td=$&trl > /dev/null
  if tk < tq1
    let ne = k
    let tlast = tk
  end
  let k = k + 1
end
echo "reset_edges_to_q_clkhigh = $&ne"
let rr = (tq2 - tq1)*600e6
echo "reset_ratio = $&rr"
let tdr = (tq1 - tlast)*1e12
echo "tdq_rise_ps = $&tdr"
let k = 1
while k < 20
  meas tran tk when v(clk)=$&vh rise=$&k td=$&trl > /dev/null
  if tk < tqf
    let tlastf = tk
  end
  let k = k + 1
end
let tdf = (tqf - tlastf)*1e12
echo "tdq_fall_ps = $&tdf"
let v10 = 0.1*vddv
let v90 = 0.9*vddv
meas tran trq trig v(q) val=$&v10 rise=1 td=$&trl targ v(q) val=$&v90 rise=1 td=$&trl > /dev/null
meas tran tfq trig v(q) val=$&v90 fall=1 td=$&tq1 targ v(q) val=$&v10 fall=1 td=$&tq1 > /dev/null
let a = trq*1e12
let b = tfq*1e12
echo "tq_rise_ps = $&a"
echo "tq_fall_ps = $&b"
* the behavioural divider, timed from the edges of its own tap replica
meas tran tm1 when v(qm)=$&vh rise=1 td=$&trl > /dev/null
meas tran tmf when v(qm)=$&vh fall=1 td=$&tm1 > /dev/null
let nm = 0
let k = 1
while k < 20
  meas tran tk when v(tapb)=$&vh rise=$&k td=$&trl > /dev/null
  if tk < tm1
    let nm = k
    let tml = tk
  end
  if tk < tmf
    let tmlf = tk
  end
  let k = k + 1
end
echo "beh_edges_to_q = $&nm"
let a = (tm1 - tml)*1e12
let b = (tmf - tmlf)*1e12
echo "beh_tdq_rise_ps = $&a"
echo "beh_tdq_fall_ps = $&b"
destroy all
* ---- 3. reset released half a period later, with CLK low
alterparam trel=660.833n
reset
tran 33.3p 700n
let vddv = v(vdut)[0]
let vh = vddv/2
meas tran trl when v(rstn)=$&vh rise=1 > /dev/null
meas tran tq1 when v(q)=$&vh rise=1 td=$&trl > /dev/null
meas tran tq2 when v(q)=$&vh rise=2 td=$&trl > /dev/null
let ne = 0
let k = 1
while k < 13
  meas tran tk when v(clk)=$&vh rise=$&k td=$&trl > /dev/null
  if tk < tq1
    let ne = k
  end
  let k = k + 1
end
echo "reset_edges_to_q_clklow = $&ne"
let rr = (tq2 - tq1)*600e6
echo "reset_ratio_clklow = $&rr"
.endc
.end
