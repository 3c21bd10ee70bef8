posring_dco fine cell under mismatch: the varactor cell of ranks 4 to 8 and the switched cell it replaced, 16 copies each
* Run by hand from the project's root:  ngspice -b benches/blocks/dac_cell.sp   (tt with mismatch, seed 1;
* about 6 CPU-minutes; a .spiceinit with set num_threads=1 in the working folder)
* Each copy is a logic edge into two ring stages with the cell on the second stage's output and a
* third stage as its load, at 600 MHz. A cell's weight is the rise plus fall delay of that stage with
* the line low (cell on) less the same with the line high, in ps. Every copy draws its own mismatch.
* Prints, for the switched cell (sw) and the varactor cell (var):
*   sw_weight_ps, var_weight_ps        mean weight over the copies
*   sw_sigma_pct, var_sigma_pct        standard deviation of the weight, % of the mean
*   sw_off_ps, var_off_ps              mean delay the cell adds with its line high, against bare copies
*   sw_switch_corr                     correlation of a switched cell's weight with its switch's vth shift
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 25
.param vdd=1.8
.option seed=1
.include benches/lib/drivers.sp
.options method=trap

* a ring stage as posring_dco's stage 1 in band 5 (tri-states 0 and 1 enabled), with its tap
.subckt stage IN OUT VDDA VSS
XMNC1 OUT IN nc VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC2 nc IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA1 OUT IN na VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA2 na VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB1 OUT IN nb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB2 nb VDDA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA1 pa IN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMPA2 pa VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB1 pb IN pa VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMPB2 pb VDDA pa VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC1 OUT IN pb VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMPC2 OUT IN pb VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
cw_nc nc VSS 0.5f
cw_na na VSS 0.5f
cw_nb nb VSS 0.5f
cw_pa pa VSS 1f
cw_pb pb VSS 1f
XMNT1_0 tn0 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT2_0 OUT VDDA tn0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT1_0 tp0 IN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPT2_0 OUT VSS tp0 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNT1_1 tn1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT2_1 OUT VDDA tn1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT1_1 tp1 IN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPT2_1 OUT VSS tp1 VDDA sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNT1_2 tn2 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMNT2_2 OUT VSS tn2 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMPT1_2 tp2 IN VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMPT2_2 OUT VDDA tp2 VDDA sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMNT1_3 tn3 IN VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMNT2_3 OUT VSS tn3 VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMPT1_3 tp3 IN VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPT2_3 OUT VDDA tp3 VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_tn0 tn0 VSS 1f
cw_tp0 tp0 VSS 1f
cw_tn1 tn1 VSS 1f
cw_tp1 tp1 VSS 1f
cw_tn2 tn2 VSS 1f
cw_tp2 tp2 VSS 1f
cw_tn3 tn3 VSS 1f
cw_tp3 tp3 VSS 1f
XMNTAP tap OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPTAP tap OUT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_tap tap VSS 4f
cw_out OUT VSS 4f
.ends stage

* switched cell, as ranks 4 to 8 had it: nfet switch into an nfet gate capacitor
.subckt cell_sw S LINE VDDA VSS
XMN fg LINE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP fg LINE VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS S fg fx VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC VSS fx VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_fx fx VSS 0.3f
.ends cell_sw

* varactor cell, as ranks 4 to 8 have it (XMFI8_0, XMFJ8_0, XMFV8_0): its own inverter holds the channel low (on) or high (off)
.subckt cell_var S LINE VDDA VSS
XMN fg LINE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP fg LINE VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI fx fg VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ fx fg VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV fx S fx VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_fx fx VSS 0.3f
.ends cell_var

.subckt copy_sw CLK LINE m s VDDA VSS
xd CLK in VDDA VSS tb_drv
xa in m VDDA VSS stage
xb m s VDDA VSS stage
xc s o VDDA VSS stage
xcell s LINE VDDA VSS cell_sw
.ends copy_sw

.subckt copy_var CLK LINE m s VDDA VSS
xd CLK in VDDA VSS tb_drv
xa in m VDDA VSS stage
xb m s VDDA VSS stage
xc s o VDDA VSS stage
xcell s LINE VDDA VSS cell_var
.ends copy_var

.subckt copy_bare CLK LINE m s VDDA VSS
xd CLK in VDDA VSS tb_drv
xa in m VDDA VSS stage
xb m s VDDA VSS stage
xc s o VDDA VSS stage
.ends copy_bare

Vdda VDDA 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0.2n 60p 60p 0.773n 1.666n)
Vline line_i 0 0
xline line_i LINE VDDA 0 tb_drv
xs0 clk LINE ms0 ss0 VDDA 0 copy_sw
xs1 clk LINE ms1 ss1 VDDA 0 copy_sw
xs2 clk LINE ms2 ss2 VDDA 0 copy_sw
xs3 clk LINE ms3 ss3 VDDA 0 copy_sw
xs4 clk LINE ms4 ss4 VDDA 0 copy_sw
xs5 clk LINE ms5 ss5 VDDA 0 copy_sw
xs6 clk LINE ms6 ss6 VDDA 0 copy_sw
xs7 clk LINE ms7 ss7 VDDA 0 copy_sw
xs8 clk LINE ms8 ss8 VDDA 0 copy_sw
xs9 clk LINE ms9 ss9 VDDA 0 copy_sw
xs10 clk LINE ms10 ss10 VDDA 0 copy_sw
xs11 clk LINE ms11 ss11 VDDA 0 copy_sw
xs12 clk LINE ms12 ss12 VDDA 0 copy_sw
xs13 clk LINE ms13 ss13 VDDA 0 copy_sw
xs14 clk LINE ms14 ss14 VDDA 0 copy_sw
xs15 clk LINE ms15 ss15 VDDA 0 copy_sw
xv0 clk LINE mv0 sv0 VDDA 0 copy_var
xv1 clk LINE mv1 sv1 VDDA 0 copy_var
xv2 clk LINE mv2 sv2 VDDA 0 copy_var
xv3 clk LINE mv3 sv3 VDDA 0 copy_var
xv4 clk LINE mv4 sv4 VDDA 0 copy_var
xv5 clk LINE mv5 sv5 VDDA 0 copy_var
xv6 clk LINE mv6 sv6 VDDA 0 copy_var
xv7 clk LINE mv7 sv7 VDDA 0 copy_var
xv8 clk LINE mv8 sv8 VDDA 0 copy_var
xv9 clk LINE mv9 sv9 VDDA 0 copy_var
xv10 clk LINE mv10 sv10 VDDA 0 copy_var
xv11 clk LINE mv11 sv11 VDDA 0 copy_var
xv12 clk LINE mv12 sv12 VDDA 0 copy_var
xv13 clk LINE mv13 sv13 VDDA 0 copy_var
xv14 clk LINE mv14 sv14 VDDA 0 copy_var
xv15 clk LINE mv15 sv15 VDDA 0 copy_var
xb0 clk LINE mb0 sb0 VDDA 0 copy_bare
xb1 clk LINE mb1 sb1 VDDA 0 copy_bare
xb2 clk LINE mb2 sb2 VDDA 0 copy_bare
xb3 clk LINE mb3 sb3 VDDA 0 copy_bare

.control
alter vline dc = 0
tran 5p 4.6n
alter vline dc = 1.8
tran 5p 4.6n

* delays of each copy, line low (tran1) and line high (tran2)
foreach p tran1 tran2
  setplot $p
  let ds = vector(16)
  let dv = vector(16)
  let db = vector(4)
  let k = 0
  while k < 16
    meas tran r trig v(ms$&k) val=0.9 rise=2 targ v(ss$&k) val=0.9 fall=2
    meas tran f trig v(ms$&k) val=0.9 fall=2 targ v(ss$&k) val=0.9 rise=2
    let ds[$&k] = r + f
    meas tran r trig v(mv$&k) val=0.9 rise=2 targ v(sv$&k) val=0.9 fall=2
    meas tran f trig v(mv$&k) val=0.9 fall=2 targ v(sv$&k) val=0.9 rise=2
    let dv[$&k] = r + f
    let k = k + 1
  end
  let k = 0
  while k < 4
    meas tran r trig v(mb$&k) val=0.9 rise=2 targ v(sb$&k) val=0.9 fall=2
    meas tran f trig v(mb$&k) val=0.9 fall=2 targ v(sb$&k) val=0.9 rise=2
    let db[$&k] = r + f
    let k = k + 1
  end
end

* switch thresholds of the switched cells
let vts = vector(16)
set dev = .xcell.xms.msky130_fd_pr__nfet_01v8[delvto]
let k = 0
while k < 16
  set copy = @m.xs$&k
  let vts[$&k] = $copy$dev
  let k = k + 1
end

* weights, spread and off-load
let ws = (tran1.ds - tran2.ds) * 1e12
let wv = (tran1.dv - tran2.dv) * 1e12
let sw_weight_ps = mean(ws)
let var_weight_ps = mean(wv)
let sw_sigma_pct = 100 * sqrt(mean((ws - sw_weight_ps) * (ws - sw_weight_ps)) * 16 / 15) / sw_weight_ps
let var_sigma_pct = 100 * sqrt(mean((wv - var_weight_ps) * (wv - var_weight_ps)) * 16 / 15) / var_weight_ps
let sw_off_ps = (mean(tran2.ds) - mean(tran2.db)) * 1e12
let var_off_ps = (mean(tran2.dv) - mean(tran2.db)) * 1e12
let dvt = vts - mean(vts)
let dws = ws - sw_weight_ps
let sw_switch_corr = mean(dvt * dws) / sqrt(mean(dvt * dvt) * mean(dws * dws))
echo "sw_weight_ps = $&sw_weight_ps"
echo "sw_sigma_pct = $&sw_sigma_pct"
echo "sw_off_ps = $&sw_off_ps"
echo "sw_switch_corr = $&sw_switch_corr"
echo "var_weight_ps = $&var_weight_ps"
echo "var_sigma_pct = $&var_sigma_pct"
echo "var_off_ps = $&var_off_ps"
.endc
.end
