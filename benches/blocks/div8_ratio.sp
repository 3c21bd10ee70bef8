posring_div8 ratio at 600 MHz, tt_025C_1v80: the division ratio of the prescaler alone, for a short check
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include benches/lib/drivers.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/posring_div8.sp

.param fclk=600e6 tc={1/fclk} tr={0.2*tc}
Vdd vdd 0 {vdd}
Vss vss 0 0

* ring-like clock through 2 kohm into a replica of the ring's tap inverter and its wire
Vckp ckp 0 pulse(0 {vdd} 0.3n {tr} {tr} {tc/2-tr} {tc})
Rck ckp ckd 2k
XTN clk ckd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP clk ckd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_tap2 clk vss 2f

* reset from a logic output cell, released at 2 ns
Vrs rsi 0 pwl(0 0 2n 0 2.02n {vdd})
Xdrs rsi rstn vdd vss tb_drv

Xdut clk rstn q vdd vss posring_div8

* the logic's clock input and its wire
cw_q q vss 10f
Xld q vss vss vdd vdd qb sky130_fd_sc_hd__clkbuf_1
cw_qb qb vss 5f

.options method=trap
.control
set num_threads=1
tran 33.3p 110n
let vh = 0.9
let worst = 0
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
    let r = (tb - ta)*600e6
  end
  if abs(r - 8) > abs(worst - 8)
    let worst = r
  end
  if k = 2
    let worst = r
  end
  let k = k + 1
end
echo "ratio_600mhz = $&worst"
.endc
.end
