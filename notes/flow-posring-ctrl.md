# Flow: posring_ctrl on the stock sky130hd flow

`flow/run.sh` runs OpenROAD-flow-scripts (`$FLOW_HOME`, platform sky130hd) on the RTL in `rtl/` with
`flow/config.mk`, `flow/posring_ctrl.sdc`, `flow/fastroute.tcl` and `flow/pins.tcl`, in a work folder under `build/`
(`build/flow` for `make flow`, the run folder for the flow bench), on 2 threads. After the routed design
it reports the worst slack at each of its corners (`flow/corners.tcl`, 7_corners.rpt) and the power at
600 MHz out (`flow/power.tcl`, 7_power.rpt). The SDC times clk_pre at 5 ns and clk_ref at 40 ns, with a
5% derate early and late on cells and nets, 0.1 ns of setup and 0.05 ns of hold uncertainty, and the
flow adds setup and hold margins of 0.1 ns. Timing is repaired at the slow corner (ss_100C_1v60) and
the fast one (ff_n40C_1v95), at the flow's own repair defaults.

## Figures

The last whole run of the flow bench that ended is the one on 53e973f, before the relock logic and
the port cells: `signoff sim signoff/posring.toml flow --corner tt_025C_1v80` under `/usr/bin/time -v`,
with only short OpenSTA reads of its own intermediate results beside it.

| figure | slow (ss_100C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| worst setup slack | -0.757 ns | 1.566 ns |
| worst hold slack | 0.321 ns | 0.120 ns |

| figure | value |
|---|---|
| violations, setup_slack_ns, hold_slack_ns as the bench prints them | 0, -0.7566, 0.1203 |
| routed DRC markers, nets with antenna violations | 0, 0 |
| cells after synthesis (synth_stat) | 9,277 (72,083 um²) |
| standard cells placed, without taps, fillers and the 11 antenna diodes | 10,683 (709 registers, 117 clock buffers, 60 clock inverters, 1,810 repair buffers) |
| cell area with taps, core area, die area | 88,515 um², 204,584 um², 207,772 um² |
| wall time, CPU time | 24.4 minutes, 45 CPU-minutes (2590 s user, 114 s system) |

The same bench on 64cb444 (the port cells, 45% and 0.55, the ring-facing pins on one edge, the
outputs unbuffered), alone in this host's share of 2 cores, did not end within the bench's 60 minutes.
Its stages took 57 s (synthesis), 22 s (floorplan), 2.6 minutes (placement), 2.3 minutes (CTS with its
repair) and 16.7 minutes (global routing: 277 s of pin access, 619 s of repair), and detailed routing
took 3.9 minutes of pin access and eight iterations from 4,786 markers (then 2,201, 1,800, 337, 50, 28,
28 and 0) in about 26 minutes. The antenna repair's 8 diodes took five more iterations (247 markers to 0),
and a second antenna pass was inserting 3 more when the bench stopped it. Global routing used 85.0% of
met1's derated tracks, 59.7% of met2's and 50.3% of met3's. By the flow's own estimates the ports
read -0.038 ns at ss at the end of CTS's repair (ctrl[0]) and -0.004 ns at the end of global
routing's (ctrl[19]). No routed figure exists for that run.

In that run global routing's repair spent its 619 s on the whole-period paths into u_lines.bank_lo and bank_hi,
from u_seq.band and the tracking state through a next state and an encoder: -3.1 ns at ss when it
started, closed after 1,487 iterations (937 cells resized, 130 buffers inserted). The same paths read -1.0 to
-1.9 ns early in CTS's repair in the trials below, at 35% as at 45%, and closed there.

In the synthesis statistics of 64cb444 the two next states of the tracking loop (`posring_track_next`) hold
2,503 cells, the four encoders 2,581, the 24 port cells 144 and the sum's six adders 72. The rest of
the logic, flattened, holds 5,495 (the calibration and its counter, the sequencer with the restart
word's walk, the trim, the lines' clk_pre side, the lock detector and the registers), against 4,559
before the relock logic.

## Trials

| run | RTL and settings | global routing | detailed routing | end |
|---|---|---|---|---|
| 00e198d (earlier work) | half-cycle path; 40%, density 0.55; TNS_END_PERCENT 5, SKIP_LAST_GASP | 11.1 min | 38 min, 5,310 markers, 0 after 6 iterations and 4 more | -13.958 ns at ss, 61 min |
| trial 1 (flow/run.sh on 75c0758) | precomputed words; 35%, 0.50; repair defaults | 6.9 min (repair 197 s at -1.80 ns on u_lines.sum[7]) | 6,337, then 3,986 and 3,585 after iterations of 3.3 and 3.1 min, mostly met1 shorts | stopped in detailed routing at 26 min |
| bench run (signoff sim on 53e973f) | carry-select sum; 35%, 0.45; met1 derated 0.7 | 5.1 min | 15.6 min, 3,439 markers to 0 | -0.757 ns at ss, 24.4 min |
| sign-off run of 4403fab | the relock logic; as 53e973f | | | -1.685 ns at ss, 41.2 min beside other benches |
| bench run (signoff sim on 64cb444) | port cells; 45%, 0.55; ring-facing pins on one edge; outputs unbuffered | 16.7 min (repair 619 s on the banks) | 4,786 markers to 0 in eight iterations, about 26 min, then the antenna repair | stopped by the bench's limit at 60 min; -0.004 ns at ss after global routing, by the flow's estimate |

The port trials ran the flow to the clock tree alone on one thread each, two at a time
(`make ... cts`), and read the ports at ss with OpenSTA on 4_cts.odb, its clocks propagated and its
wires estimated from placement. The tree is clk_pre's latency at the port register on the worst path.

| trial | RTL | floorplan | tree | worst slack at ctrl[*], ss |
|---|---|---|---|---|
| 1 | a select register of each line's own, set to 1 at reset (dfstp, 1.19 ns clock to Q), one and-or cell (a221o) | 35%, 0.45, pins free | 1.53 ns | -0.771 ns |
| 2 | the select reset to 0, an inverter before the and-or cell | 35%, 0.45, ctrl[*] and clk_pre on one edge | 1.47 ns | -0.433 ns |
| 2 | as above | 45%, 0.55, as above | 1.37 ns | -0.338 ns |
| 3 | a nand of nands, the clk_pre copy without a reset, mapped to the enable flop edfxtp (1.01 ns) | 45%, 0.55, as above | 1.38 ns | -0.205 ns |
| 3 | as above | 55%, 0.65, as above | 1.17 ns | -0.917 ns (a hold delay cell at a port, the first nand into 22 fF) |
| 4 | as 3, edfxtp not used, so synthesis took edfxbp (1.02 ns) | 45%, 0.55, the ring-facing pins on one edge | 1.42 ns | -0.203 ns |
| 4 | as above | as above, no port buffers | 1.30 ns | -0.168 ns |
| 5 | one or-and-invert (o211ai) at the port, no enable flops | 45%, 0.55, the ring-facing pins on one edge | 1.44 ns | -0.198 ns from pre_side, -0.073 ns from the clk_pre copy |
| 6 | as 5 (64cb444) | 35%, 0.45, the ring-facing pins on one edge, outputs unbuffered | 1.47 ns | -0.044 ns |
| 6 | as above | 35%, 0.45, pins free, port buffers | 1.45 ns | -0.183 ns |

Trial 5 with the outputs left unbuffered is the bench run on 64cb444, and the first trial 6 is the
floorplan committed after it, which was not run whole. Its CTS repair ended at
-0.038 ns at ctrl[0] and its global routing's at -0.004 ns at ctrl[19], on the flow's own estimates.
In every trial the 180 clk_pre registers spread over the whole die: the lines' registers sit at the
ring's edge, while the band calibration's counter (20 registers) and the reference monitor's
clk_pre side (27) sit in the far corner with the logic that reads them, so the tree's root drives
about 0.3 pF and the port's wire to it 0.08 pF.

Synthesis trials, each checked by OpenSTA at ss on 1_synth.odb before placement: flattened candidates
(the decision back at the head, -14.9 ns), registered weights with kept modules (-14.75 ns), the table
in each kept encoder (-0.46 to -2.43 ns at the banks), and the carry-select sum (clk_pre +0.18 ns,
clk_ref +1.49 ns).

## Power

`make flow-power` (`flow/activity.sh`) reads the decisions of the model's settling run at N = 24 from
the preset (band 13, fine 186, `build/model/posring_model --settle` on the committed tt tables, which
has no noise and needs no seed), replays them in Icarus on the routed netlist (6_final.v with the
kit's functional cell models, clk_ref at 25 MHz and clk_pre at 75 MHz, the ring locked as in the
model), dumps 5 to 30 µs (625 reference periods, LOCK high in every one) and reads the VCD into
OpenSTA on the flow's extraction at tt (`flow/power.tcl`).

| figure, routed logic of the bench run, tt_025C_1v80, 600 MHz out | value |
|---|---|
| power from the VCD | 2.83 mW (sequential 1.10, combinational 0.37, clock 1.37) |
| pins annotated from the VCD | 37,636 of 37,647 |
| power by OpenSTA's default activity on every input | 43.7 mW (sequential 1.42, combinational 40.9, clock 1.33) |

The default activity drives every input at once and propagates it through both next states and all
four encoders, which switch only when a decision moves the word. The clock tree and the registers hold
most of the simulated figure.

## Crossings and what the SDC does with them

clk_pre is the ring's own clock divided by 8, so it has no fixed phase to clk_ref, and the SDC cuts
every path between the two clocks except those in the table. OpenSTA drops a `set_max_delay` that a
clock-wide false path or `set_clock_groups -asynchronous` also covers, so the cut names every other
register pin and port.

| crossing | RTL | SDC |
|---|---|---|
| toggle into u_lines.toggle_sync | two-stage synchroniser | 5 ns bound, no hold check |
| banks into u_lines.shadow and u_lines.taken_frac | held by the toggle handshake | 5 ns bound, no hold check |
| gray_rise, gray_fall into u_refmon.gray_sync | Gray count, two stages | 5 ns bound, no hold check |
| u_refmon.limit_ref into u_refmon.limit_sync | two stages, taken when two samples agree | 5 ns bound, no hold check |
| u_count.win into win_sync | two-stage synchroniser | 5 ns bound, no hold check |
| rst_s_n and div_rstn into pre_sync's reset | reset synchroniser | 5 ns bound, no hold check |
| lost_pre into lost_sync | two-stage synchroniser | 5 ns bound, no hold check |
| u_count.ack into ack_sync | two-stage synchroniser | 5 ns bound, no hold check |
| u_count.tally into count | read after the synchronised ack | 5 ns bound, no hold check |
| u_refmon.lost into INJ_EN, DET_EN, LOCK and REF_LOST | the monitor's clear, at once | 5 ns bound from the flag, no hold check |
| lost into STATUS (LOCK bit) | through lost_sync | cut |
| standby into standby_sync, rst_n into rst_sync | synchronisers | false path |
| every other path between the clocks | none | cut |

The monitor's limit is formed on clk_ref from N, the calibration stage and its pace, and crosses as one
5-bit value. It moves at most once a reference period, and a sample is mixed only within the bits' skew
of a move, so two agreeing samples in a row are a value it held. STATUS now reads LOCK with the loss
through lost_sync, so an APB read in the first two reference periods after the reference returns can
still see LOCK from before the loss. The enables, LOCK and REF_LOST at the pins still fall straight
from the monitor's flag, because they must act with the reference gone.

Synthesis merges ready with rst_sync[1] (`rtl/posring_ctrl.sv`), because both load rst_sync[0], so
pready is driven by the reset net's register after all. Timing is not affected.

## Failure: the decision's half-cycle path missed the slow corner

**Seen.** In the run of 00e198d the worst setup slack at the slow corner was -13.96 ns, at
u_lines.bank_lo, bank_hi and ctrl_ref. The path started at late_q, loaded on clk_ref's fall, and ran
through the tracking update and both greedy encoders into the banks by the next rise, about 33 ns
against 20.

**Cause.** The RTL. One half period held the whole update and two encodings.

**Fix.** Both next states of the tracking loop, for a late and an early decision, are formed from
registered state in two instances of `posring_track_next`, and the four encoders (w and w + 1 for each
sign) run over the whole period. late_q selects at the rise by an and-or, so the lines move at the same
edge as before. The lock detector gives probe and alarm for an early decision ahead of it. A load
joins at the end of the path, outside the two instances. The logic bench's cases and the lines on a
recorded decision stream (tests/rtl/tb_decisions.sv) are unchanged.

## Failure: flattened synthesis put the decision back at the head of the path

**Seen.** With the two candidates and the and-or written flat, the synthesised netlist still had late_q
at the start of a 34 ns path into the banks at ss (synthesis trial, OpenSTA on 1_synth.odb).

**Cause.** Synthesis merged the two candidates' logic and moved the selection forward, which saves
area and, with every input at time 0 in ABC's view, costs no depth.

**Fix.** The two `posring_track_next` instances and the four encoders carry `keep_hierarchy`, and the
selections are and-ors. late_q then reaches the banks in 2.4 ns at tt. A kept module sees its inputs at
time 0 as well, so the load's codes, which arrive late from the sequencer, are muxed in outside the
kept instances.

## Failure: registered weights made the encoders slower

**Seen.** With the band's weights registered and fed to the encoders, the whole-period path read
-14.75 ns at ss in synthesis, against -0.46 ns with each encoder reading its band's table.

**Cause.** Against variable weights each of the nine greedy stages is a full compare and subtract.
With the table, synthesis reduces each stage's compare for the band's constants.

**Fix.** The encoders keep the table. The rail of the band in force, which the tracking loop clamps to,
is registered (`posring_rail`), and only a load or the calibration reads the table's rail.

## Failure: the sigma-delta's sum missed clk_pre

**Seen.** In the first trial global routing's repair stopped at -1.80 ns on u_lines.sum[7] at the slow
corner, through a ripple of six majority gates (0.68 ns each at ss).

**Cause.** The sum of the residue and the fraction, kept a cycle ahead, was one seven-bit ripple
behind the multiplexer that picks the fraction taken from the bank.

**Fix.** The taken bank's fraction is sampled a cycle ahead into taken_frac, which the handshake holds
still, and the sum is a carry-select adder for the fraction kept and the one taken, its halves kept
apart in synthesis (`posring_add`). The sum has no enable, because a loss of the reference holds the
lines and ends in the restart that resets the clk_pre side.

## Failure: detailed routing through met1 shorts

**Seen.** In the run of 00e198d detailed routing took 38 minutes through 5,310 markers, 2,563 of them
met1 shorts at its third iteration, around 2,285 repair buffers. In the first trial here global routing
still used 43.9% of met1's tracks and 4.5% of met3's, and 3,092 of the 3,986
markers after the first iteration were met1 shorts.

**Cause.** The platform's global routing derates every layer by 0.2, so signals stay on met1, where the
cells' pins are.

**Fix.** `flow/fastroute.tcl` derates met1 by 0.7 and the placement density is 0.45. In the bench run
detailed routing started from 3,439 markers (1,266 met1 shorts against 3,826 in the first trial's
first pass) and ended clean in 15.6 minutes, still over the 20 minutes that the whole flow is allowed.

## Failure: repair time

**Seen.** In the run of 00e198d, with repair of every failing endpoint, CTS took 9.3 minutes and global
routing's repair went past 10 minutes on the half-cycle path, so that run limited repair to the worst 5%
(TNS_END_PERCENT = 5, SKIP_LAST_GASP = 1).

**Cause.** Repair worked again at each stage on a path it could not close.

**Fix.** The paths are fixed in the RTL, and the flow repairs at its defaults again.

## Failure: the ring's lines at the ports miss the slow corner

**Seen.** In the bench run on 53e973f the 24 ports ctrl[*] missed setup at ss_100C_1v60 by up to
0.757 ns, from u_lines.use_pre through the line multiplexer, and by 1.685 ns in the sign-off run of
4403fab, once the nap's walk (`direct`) had joined the select.

**Cause.** The SDC leaves the clk_pre side of the lines 2.9 ns from the clk_pre port (5 ns less the
2 ns output delay and 0.1 ns of uncertainty), and clk_pre's tree takes 1.3 to 1.5 ns of it at the
slow corner. One select register drove all 24 multiplexers through fanout buffers, and its and with
direct added a gate.

**Fix.** Each line has a port cell of its own, `posring_port`, kept whole in synthesis. It holds the
clk_pre copy of the line and a select register pre_side, both loaded at every clk_pre edge from the
first copy on, and one or-and-invert gate that takes pre_side, the clk_ref copy, the walk's copy and
the clk_pre copy's nand. pre_side reaches the port through one gate and the clk_pre copy through two.
pre_side is reset to 0 rather than set to 1 (0.30 ns less clock to Q at ss), the clk_pre copy has no
reset (it counts only once pre_side is set), and the flow uses no enable flop (0.35 ns more clock to
Q than a flop behind a mux). The floorplan stays at 35% and 0.45, the pins that face the ring (clk_pre
among the lines, clk_ref, late, run, div_rstn and the enables) are on one edge (`flow/pins.tcl`), and
the outputs leave through their last gate, sized by repair, without a port buffer (0.16 ns after CTS at 45%, trial 5 against the bench run). The lines move at
the same edges as before: tb_decisions reads the same 1,467 samples, and the logic bench fails the
same 30 checks in the same 16 cases (signoff sim on 64cb444). No routed figure exists: the bench on 64cb444, at 45% and 0.55, stopped at its 60-minute limit, after -0.004 ns at the ports by the flow's estimate at the end of global routing. The committed 35% and 0.45 read -0.044 ns there at the end of CTS's repair and were not run whole, so flow_setup stays in `signoff/pending`. clk_pre's tree still takes 1.45 ns there.

## The bench in the configuration

The flow bench is in `signoff/posring.toml` with a time-out of 60 minutes, sized from the bench run's
24.4 minutes so that a host 2.4 times slower still ends. signoff counts it as one run, and it runs 2
threads.

In the clean-clone sign-off run of 4403fab, with the relock logic merged (the nap walk's select of the
clk_ref lines is a third input of the same line multiplexer), the same ports miss by 1.685 ns at the slow
corner, hold reads 0.312 and 0.108 ns and the routed design has no DRC marker or antenna net. The bench
took 41.2 minutes of wall and 81.6 CPU-minutes there, beside the other benches. Its first clean-clone run,
on ff4b551, stopped at the floorplan: under `make test`'s `-j2` the flow's own make inherited the
jobserver flags and started a step before the one it needs. flow/run.sh clears MAKEFLAGS, MFLAGS and
MAKELEVEL before it calls the flow.

`make flow-power` replays the model's settling run from the preset. With the restart word's trim the
model runs trial naps with the override codes until about 8 us, while the replayed logic asks for no trim,
so the target now dumps 10 to 35 us (25 us of locked periods, as before) from the tt preset of the drawing
with group 3 at 2.1 um (band 13, word 177). The 2.83 mW above is from the earlier target on 53e973f; the
new one was not run, because no flow run of the logic with the relock and the port cells has ended here.

On 64cb444 the bench, alone, reached its 60-minute limit in the antenna repair after detailed routing
(above). That run's floorplan, at 45% and 0.55, is not the committed one.

## The port cells in the sign-off run

In the clean-clone sign-off run of 7e252b7 the flow bench ran the committed floorplan (35% and 0.45,
the ring-facing pins on one edge, outputs unbuffered, posring_port at each line) to its end: 0 routed
DRC markers, 0 antenna nets, setup slack 0.124 ns at ss_100C_1v60 and 1.851 ns at ff_n40C_1v95, hold
slack 0.273 and 0.136 ns, so flow_setup is met. The bench took 2388 s of wall and 4752 s of CPU beside
the other benches, and started 28 minutes into the run. Global routing took 12 minutes with its repair
of the paths into the banks, and detailed routing with the antenna repair's second pass 22 minutes.
flow-minutes stays open.
