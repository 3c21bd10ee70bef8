* posring_div8_beh: a behavioural divide-by-8 with posring_div8's ports, for the settling run of the
* two-run method (specification: "Its check"). A bench model, not IP: XSPICE flip-flops between an
* adc_bridge and a dac_bridge, every bridge and gate with an explicit delay.
*
* It follows the transistor divider (cells/posring_div8.sp) edge for edge:
*   - three toggle stages o1, o2, o3, each toggling on the rising edge of its clock (CLK, o1, o2);
*   - RSTN low sets o1 = o2 = o3 = 1 (d_dff set), so Q = NOT o3 = 0, whatever CLK does;
*   - from RSTN rising, Q rises after the 4th rising CLK edge, then toggles every 4th.
* Delays fitted at tt_025C_1v80 to the transistor divider in benches/blocks/div8.sp, which runs this model
* beside it on an identical tap replica and load and prints both. Measured there, 600 MHz, 200 time steps a
* cycle: CLK rising (50%) to Q rising (50%) 425.3 ps, this model 428.1 ps; to Q falling 471.9 ps, this
* model 475.6 ps. That is within half of the 8.3 ps time step, the adc_bridge's resolution: a 0.2 fF change
* of cin_clk moved this model's delay by 6 ps.
* Q's 10-90% edges there: 135 ps rising, 96 ps falling.
* Here: CLK bridge 1 ps, stages 1 and 2 100 ps, stage 3 132 ps (o3 falling, Q rising) and 204 ps (o3
* rising, Q falling), then the output ramp (10-90% = 0.8 of t_rise, t_fall).
* The adc_bridge sees CLK only at the simulator's time points, so it adds up to one time step of delay
* and jitter: the fit is made at 200 steps a cycle of 600 MHz (8.3 ps). No figure may time an edge through
* this model.
* The delays are tt's; at ss and ff the transistor divider is slower and faster (benches/blocks/div8.sp
* prints tdq at each corner).
* CLK carries the transistor divider's measured input capacitance (2.5 fF at tt) so the ring's tap sees the
* same load; it is this bench model's plain capacitor, not a wire load.
.subckt posring_div8_beh CLK RSTN Q VDD VSS
* the transistor divider's CLK load
cin_clk CLK VSS 2.5f
* thresholds at mid-supply, 1 ps bridges
Ain [CLK RSTN] [dclk drstn] div8b_adc
.model div8b_adc adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1e-12 fall_delay=1e-12)
* RSTN low -> set (active high), 1 ps
Ars drstn dset div8b_inv
.model div8b_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
* three toggle stages: data = Nout; set in reset
As1 do1b dclk dset null do1 do1b div8b_dff12
As2 do2b do1 dset null do2 do2b div8b_dff12
As3 do3b do2 dset null do3 do3b div8b_dff3
.model div8b_dff12 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=100e-12 fall_delay=100e-12 ic=1)
.model div8b_dff3 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=132e-12 fall_delay=204e-12 ic=1)
* Q = NOT o3, ramped as the transistor Q's edges
Aout [do3b] [Q] div8b_dac
.model div8b_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15
+ t_rise=169e-12 t_fall=120e-12)
.ends posring_div8_beh
