# Flow: posring_ctrl on the stock sky130hd flow

`flow/run.sh` runs OpenROAD-flow-scripts (`$FLOW_HOME`, platform sky130hd) on the RTL in `rtl/` with
`flow/config.mk` and `flow/posring_ctrl.sdc`, in a work folder under `build/` (`build/flow` for
`make flow`, the run folder for the flow bench). After the routed design it reports the worst slack at
each of its corners (`flow/corners.tcl`, 7_corners.rpt) and the power at 600 MHz out
(`flow/power.tcl`, 7_power.rpt). The SDC times clk_pre at 5 ns and clk_ref at 40 ns, with a 5% derate
early and late on cells and nets, 0.1 ns of setup and 0.05 ns of hold uncertainty, and the flow adds a
hold margin of 0.1 ns. Timing is repaired at the slow corner (ss_100C_1v60) and the fast one
(ff_n40C_1v95).

## Figures

One run, the flow bench's command in `signoff sim signoff/posring.toml flow --corner tt_025C_1v80`
on the RTL of 00e198d, on this host beside other work (load 13 to 20 on 8 cores). The flow itself ran
to its end. `flow/corners.tcl` then stopped on a Tcl error (report_worst_slack takes no corner here),
so that run gave no figure. The corner script was corrected and run, with the power script, on the
run's own results (`make run` in its work folder). The bench's readers were applied to those
reports by hand. The bench has not been run whole since.

| figure | slow (ss_100C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| worst setup slack | -13.958 ns | 1.105 ns |
| worst hold slack | 0.240 ns | 0.117 ns |

| figure | value |
|---|---|
| routed DRC markers (5_route_drc.rpt) | 0 |
| nets with antenna violations (last check of 5_2_route.log) | 0 |
| violations, setup_slack_ns, hold_slack_ns as the bench prints them | 0, -13.9584, 0.1165 |
| cells after synthesis (synth_stat) | 6,695, 53,514 um² |
| standard cells placed, without taps and fillers | 8,713 (622 registers, 97 clock buffers, 58 clock inverters, 2,285 repair buffers) |
| tap cells | 1,755 |
| cell area, core area, die area | 72,795 um², 132,129 um² (55% used), 135,251 um² |
| power at 600 MHz out, tt_025C_1v80 | 19.4 mW (sequential 1.19, combinational 17.1, clock 1.11) |
| wall time, CPU time | 60.4 min of flow steps, 61.4 min and 113 CPU-min for the whole signoff sim (6,471 s user, 316 s system, `/usr/bin/time -v`) |

The power comes from `flow/power.tcl` on the routed design and its extraction, with clk_pre at 75 MHz
(13.33 ns) and clk_ref at 25 MHz, on the platform's typical Liberty. No activity file is read, so
OpenSTA's default activity holds on every input and is propagated through the logic. The combinational part
rests on that assumption, and no simulated activity was tried. The clock tree and the registers alone take 2.3 mW.
The flow's own report at clk_pre = 200 MHz reads 18.7 mW at the slow corner.

The stages took 85 s (floorplan, its repair included), 286 s (CTS with its repair), 668 s (global
routing with its repair) and 2,282 s (detailed routing, 0 markers after 6 iterations from 5,310, then one antenna
diode and 4 more iterations) of wall time. The repair in CTS and global routing went nearly all on
the path below. After detailed routing's third iteration 2,563 of its 3,438 markers were shorts on met1, while global
routing had used 11% of met3. A lower placement density was not tried. The flow alone costs about as much CPU as
the whole of CI's aim of 120 core-minutes.

## Failure: the decision's half-cycle path misses the slow corner

**Seen.** The worst setup slack at the slow corner is -13.96 ns, at u_lines.bank_lo, bank_hi and
ctrl_ref (about 100 endpoints). The path starts at late_q, which the falling edge of clk_ref loads, and
ends at the next rising edge, 20 ns later. At the slow corner it takes about 33 ns.

**Cause.** The RTL, not the flow. The decision captured on the falling edge
(`rtl/posring_ctrl.sv`, late_q, lines 227 to 232) feeds the tracking loop's next accumulator
(`rtl/posring_track.sv`, the always_comb block from line 69 and fine_d at lines 190 to 192), then
code_fine and fine_hi (`rtl/posring_ctrl.sv` lines 460 to 476), both encoders with their greedy search
over nine ranks (`rtl/posring_enc.sv` lines 27 to 40), and is registered on the rising edge into the
banks and ctrl_ref (`rtl/posring_lines.sv` lines 23 to 40). That is one half period of clk_ref for the
whole update and two encodings. The same path from the accumulator's own register, a whole period,
took 34 ns in synthesis against 40 ns.

**Fix.** Not made here, because the logic is outside this work. The path needs an RTL change: the
accumulator and both encodings computed in the first half period for either decision, with the
decision selecting at the end, or a register between fine_d and the encoders (one reference period
more of loop delay for the model). The platform's ripple-carry adder map made the path about 20 ns
longer still. `flow/config.mk` clears ADDER_MAP_FILE, so ABC maps the adders itself.

With a false path from late_q set in a separate OpenSTA run on the same routed design (not in the
SDC), the slow corner's worst setup slack reads -2.30 ns, at prdata[4] from u_refmon.lost (the STATUS
bit below), then -1.74 ns at the banks from whole-period starts and -2.22 ns at u_lines.ctrl_pre. The
fast corner and hold do not move. These paths had only the limited repair described next.

## Failure: repair time

**Seen.** With the flow's default of repairing every failing endpoint, CTS took 9.3 minutes of wall
(1,182 CPU-s) and global routing's repair went past 10 minutes without reaching the end, while the
worst slack moved between -13.2 and -15.3 ns. That run was stopped.

**Cause.** Repair works on a path that it can't close, again at each stage.

**Fix.** TNS_END_PERCENT = 5 and SKIP_LAST_GASP = 1. CTS then took 4.8 minutes and global routing 11.1.
The cost is that failing endpoints outside the worst 5% are left alone. The clk_pre paths into
u_lines.ctrl_pre (the sigma-delta's carry selecting between the two shadow words) read -2.22 ns at the
slow corner after routing, against -0.99 ns after placement, and were not repaired. Whether full
repair closes them is not known yet. Once the half-cycle path is fixed, the defaults can return.

## Crossings and what the SDC does with them

| crossing | RTL | SDC |
|---|---|---|
| toggle into u_lines.toggle_sync | two-stage synchroniser | 5 ns bound, no hold check |
| banks into u_lines.shadow | held by the toggle handshake | 5 ns bound, no hold check |
| gray_rise, gray_fall into u_refmon.gray_sync | Gray count, two stages | 5 ns bound, no hold check |
| u_count.win into win_sync | two-stage synchroniser | 5 ns bound, no hold check |
| rst_s_n and div_rstn into pre_sync's reset | reset synchroniser | 5 ns bound, no hold check |
| lost_pre into lost_sync | two-stage synchroniser | 5 ns bound, no hold check |
| u_count.ack into ack_sync | two-stage synchroniser | 5 ns bound, no hold check |
| u_count.tally into count | read after the synchronised ack | 5 ns bound, no hold check |
| standby into standby_sync, rst_n into rst_sync | synchronisers | false path |
| n_reg into u_refmon (limit, `rtl/posring_refmon.sv` line 18, used at line 38) | none | timed as clk_ref to clk_pre |
| lost_pre into inj_en, det_en, lock, ref_lost and STATUS bit 4 (`rtl/posring_ctrl.sv` lines 187 and 513) | none | timed as clk_pre to the outputs |

The clocks are not declared asynchronous, so the two crossings without a synchroniser are timed at the
closest edges of 5 and 40 ns, which is only a stand-in because the two clocks have no fixed phase. The
limit in u_refmon can read a mixed value for one clk_pre cycle after a write of N. An APB read of
STATUS while the reference is lost can sample LOCK as it falls. Both are left to the logic.

Synthesis merges ready with rst_sync[1] (`rtl/posring_ctrl.sv` lines 65 to 75), because both load
rst_sync[0], so pready is driven by the reset net's register after all. Timing is not affected.

## The bench in the configuration

The bench ran under this entry of `signoff/posring.toml`, which is taken out again until the bench has
finished a whole run under signoff sim and the slow corner's path is fixed in the RTL, because the flow
alone costs about CI's whole aim and a host 2.4 times slower would pass CI's 120 minutes on it:

    [[bench]]
    name = "flow"
    command = "python3 benches/flow/flow.py"
    no_corners = "the stock OpenROAD flow times the logic at its own slow and fast corners (the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty), which no corner of the analog blocks bears on"
    minutes = 180

Until then the rows flow_violations, flow_setup and flow_hold fail for want of the bench, and
signoff/pending gives the figures above. `make flow` runs the flow alone into build/flow.
