# benches/cosim: posring_ctrl for ngspice's d_cosim

`posring_cosim.sv` wraps `rtl/posring_ctrl.sv` in one input and one output vector (vlnggen takes
ports in Verilator's order, not the source's). It keeps the pin list of the loop deck and turns the
preset pins into APB writes after reset: OVERRIDE (PRESET from the preset pin, the band and fine
word), TRACK when shift_k is not 0, then CTRL with RUN and SD set. STANDBY is the logic's own pin: the loop decks tie it low and the
standby and relock benches drive it. The first
write is held by pready until the reset is released, so RUN is written at the fifth rising edge of
clk_ref after rst_n rises and the ring is started two periods later than by the former preset pins.
`build.sh` (`make cosim`) builds `build/cosim/posring_cosim.so` from the wrapper and every
`rtl/posring_*.sv`, the package `rtl/posring_pkg.sv` first; it takes about 15 s. The build uses a
copy of ngspice's Verilator shim with 64-bit bit masks (`notes/rtl-cosim-shim-64bit.md`).
`cosim.mk` adds `make rtl-test` (tests/rtl/run.sh) and `make cosim-check` (tests/rtl/cosim_check.py).

## Bit map (d_cosim lists each vector from its top bit down)

| d_cosim input (in order) | din bit | | d_cosim output (in order) | dout bit |
|---|---|---|---|---|
| standby | 22 | | frac[6] .. [0] (observation only) | 49 .. 43 |
| clk_ref | 21 | | C23 .. C0 (ctrl[23:0]) | 42 .. 19 |
| clk_pre | 20 | | inj_en | 18 |
| rst_n | 19 | | det_en | 17 |
| late | 18 | | run | 16 |
| preset | 17 | | div_rstn | 15 |
| preset_band[4] .. [0] | 16 .. 12 | | lock | 14 |
| preset_fine[8] .. [0] | 11 .. 3 | | band[4] .. [0] | 13 .. 9 |
| shift_k[2] .. [0] | 2 .. 0 | | fine[8] .. [0] | 8 .. 0 |

## Lines that ran (tests/rtl/cosim_check.sp, ngspice 45, tt 1.8 V)

    Aadc [standby clk_ref clk_pre rst_n late preset pb4 pb3 pb2 pb1 pb0 pf8 pf7 pf6 pf5 pf4 pf3 pf2
    + pf1 pf0 sk2 sk1 sk0] [standby_d clk_ref_d clk_pre_d ... sk0_d] adc_logic
    .model adc_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
    Alogic [standby_d clk_ref_d clk_pre_d ... sk0_d] [fr6_q ... fr0_q c23_q ... c0_q inj_en_q det_en_q run_q div_rstn_q
    + lock_q b4_q ... b0_q f8_q ... f0_q] posring_logic
    .model posring_logic d_cosim simulation="./posring_cosim.so" delay=300p
    Adac [c23_q ... f0_q] [c23_i ... f0_i] dac_logic
    .model dac_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
    + t_rise=100p t_fall=100p)

Inputs reach the adc_bridge through `tb_drv` (benches/lib/drivers.sp); each dac_bridge output
drives a `tb_drv`, the logic's output cell. In a signoff deck, name the library
`simulation="$ROOT/build/cosim/posring_cosim.so"` (signoff puts the project's root for `$ROOT`).
Only one instance of the library a deck: the shim keeps its output state in a static.
Verilator starts every variable at 0 and the loop deck releases rst_n before the first clk_ref
edge, so the wrapper's first write is encoded 0 and the logic's flops take their reset values at
the first edge they see.
