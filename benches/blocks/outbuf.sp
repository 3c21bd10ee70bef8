posring_outbuf unit check: output edges into 200 fF, power at 600 MHz, IN input capacitance
* A plain ngspice deck, run by hand from the project's root:  ngspice -b benches/blocks/outbuf.sp
* (with a .spiceinit in the working folder: set num_threads=1 / set ng_nomodcheck / set ngbehavior=hsa).
* The corner is set by the two lines marked "corner" below, here tt_025C_1v80. For ss_125C_1v71 use
* ss / vdd=1.71 tempc=125; for ff_n40C_1v89 use ff / vdd=1.89 tempc=-40.
*
* Stimulus, as the ring delivers it: a 600 MHz source with edges of 0.2 of its period (a ring node's edge)
* through 2 kohm into a replica of the ring's tap inverter on S5 (posring_dco's: NMOS 0.42 um / PMOS
* 0.84 um) with its 2 fF wire, then an ammeter (0 V) into IN. OUT drives the specified 200 fF.
* 200 time steps a cycle (timing).
*
* Prints, at the corner:
*   out_rise_ps, out_fall_ps   OUT's 10-90% edges into 200 fF
*   tpd_rise_ps, tpd_fall_ps   IN (50%) to OUT (50%)
*   power_mw          outbuf's supply power at 600 MHz into 200 fF (mean over 8 periods)
*   cin_in_ff         IN input capacitance: charge into IN over an edge / vdd, mean of rise and fall
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 tempc=25
* (the two lines above are the corner)
.temp {tempc}
.include cells/posring_outbuf.sp

.param fclk=600e6 tc={1/fclk} tr={0.2*tc}
.csparam fclkc={fclk}

* outbuf's own supply (its power) and the bench's
Vdut vdut 0 {vdd}
Vbench vdd 0 {vdd}
Vss vss 0 0

Vckp ckp 0 pulse(0 {vdd} 0.3n {tr} {tr} {tc/2-tr} {tc})
Rck ckp ckd 2k
* replica of the ring's tap inverter on S5 (posring_dco: NMOS 0.42 um / PMOS 0.84 um) and its wire to outbuf
XTN tap ckd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP tap ckd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_tap5 tap vss 2f
Vcm tap in 0

Xdut in out vdut vss posring_outbuf
* the specified load
Cload out vss 200f

.options method=trap
.control
set num_threads=1
let tcv = 1/fclkc
let tstep = tcv/200
let tstop = 0.3n + 14*tcv
tran $&tstep $&tstop
let vddv = v(vdut)[0]
let vh = vddv/2
let v1 = 0.1*vddv
let v9 = 0.9*vddv
meas tran trr trig v(out) val=$&v1 rise=5 targ v(out) val=$&v9 rise=5 > /dev/null
meas tran tff trig v(out) val=$&v9 fall=5 targ v(out) val=$&v1 fall=5 > /dev/null
let a = trr*1e12
let b = tff*1e12
echo "out_rise_ps = $&a"
echo "out_fall_ps = $&b"
meas tran tpr trig v(in) val=$&vh rise=5 targ v(out) val=$&vh rise=5 > /dev/null
meas tran tpf trig v(in) val=$&vh fall=5 targ v(out) val=$&vh fall=5 > /dev/null
let a = tpr*1e12
let b = tpf*1e12
echo "tpd_rise_ps = $&a"
echo "tpd_fall_ps = $&b"
meas tran ta when v(out)=$&vh rise=4 > /dev/null
meas tran tb when v(out)=$&vh rise=12 > /dev/null
meas tran iav avg i(vdut) from=$&ta to=$&tb > /dev/null
let pw = -iav*vddv*1e3
echo "power_mw = $&pw"
meas tran tr1 when v(in)=$&vh rise=6 > /dev/null
meas tran tf1 when v(in)=$&vh fall=6 > /dev/null
let a1 = tr1 - tcv/4
let b1 = tr1 + tcv/4
let a2 = tf1 - tcv/4
let b2 = tf1 + tcv/4
meas tran qr integ i(vcm) from=$&a1 to=$&b1 > /dev/null
meas tran qf integ i(vcm) from=$&a2 to=$&b2 > /dev/null
let cin = (abs(qr) + abs(qf))/(2*vddv)*1e15
echo "cin_in_ff = $&cin"
.endc
.end
