# posring

posring is an injection-locked clock multiplier IP for SKY130 at 1.8 V (±5%, -40 to 125 °C): a 25 MHz
reference in, N = 12..24 times that out (300 to 600 MHz in 25 MHz steps). Every reference edge injects into a
five-stage digitally controlled ring (four AOI222 stages with tri-state band drivers and a fine DAC of
varactor cells on the ring nodes, and a NAND3 stage that takes the injection pulse), so no divide-by-N sits in the
loop. A sense-amplifier bang-bang detector and a slow
drift-tracking loop in the logic hold the ring's free-running frequency just under N·fref. A TSPC divide-by-8
clocks the logic, and a tapered buffer drives the 200 fF output. Every analog block is hand-written SPICE on
the kit's devices. The logic is synthesisable SystemVerilog with an APB3 register port, co-simulated inside
ngspice, and a C++ event-driven model around the Verilated logic predicts jitter, relock and the loop's
response.

```
          always on                        stopped in standby
REF ──►[refbuf]──REFB──┬──►[pulsegen]──INJN, EN────────►┌───────────────┐──TAP5──►[outbuf]──► CLKOUT
 25 MHz                │      ▲    └──SCLK──►[bbpd]◄──TAP4─│  posring_dco  │                     (200 fF)
                       │      │ inj_en det_en run  │ LATE  │  4 × AOI222   │──TAP2──►[div8]──┐
                       ▼      │                    ▼       │ + tri-states  │                 │ clk_pre
             ┌────────────────┴────────────────────────┐   │  NAND3 stage  │                 │ (fout/8)
             │ posring_ctrl (SystemVerilog, APB3)       │══►└───────────────┘ ctrl[56:0]      │
             │ seq bandcal track lockdet refmon standby │◄────────────────────────────────────┘
             └──────────────────────────────────────────┘──► LOCK CAL_FAIL REF_LOST
```

## Results

The ring (posring_dco) is drawn (the drawn ring, below), and every bench of `signoff/posring.toml` and
`signoff/posring_range.toml` simulates its C-only extraction beside the other five blocks' schematics.
"Extracted" below is ngspice on that netlist, with the other blocks as hand-written cells carrying
junction areas and estimated wire loads; "model" is the C++ loop model on tables that its
characterisation measured through the same netlists at that corner. "The sign-off run" is the whole
`.ci/run` on a clean clone of 0270e90 (the CI section): the drawing of 4de0aa2, with its top groups 3
graded for the seams with slow devices cold, the pulse generator of e2a7c75, whose SCLK runs through a
copy of the detector's input gate so that the threshold holds over temperature, and the tables of
660c691 measured on that extraction; the later clean-clone run of f13132f, on the same drawing, tables
and benches, read the same figure in every row. "signoff sim" is `signoff sim signoff/posring.toml BENCH --corner
CORNER` on the committed cells and logic. Figures are at tt / ss / ff unless named.

| row (limit) | figure in the sign-off run | run | status |
|---|---|---|---|
| lock_tt, lock (locks at tt, at every corner) | run A, the model started from the preset codes, settles with LOCK held through its last ten periods (band 13 word 191, e -80.1 to -74.9 ps; band 15 word 309, -97.8 to -91.0 ps; band 11 word 183, -81.1 to -76.2 ps); run B, the transistor loop started there from the same codes taken as locked, counts 24 in each of ten periods with 10 of 10 corrections of the right sign, e -83.6 to -69.3 / -100.8 to -84.0 / -70.5 to -61.1 ps, decisions ELLLEEEEEEE / LLLLLLLLLLE / ELLLLLLLLLL | loop bench: run A model on tables characterised at the corner, run B extracted | met |
| lock_count (0 cycles) | 0 / 0 / 0 | loop bench, run B | met |
| lock_start_error (≥ 200 ps) | 459.9 / 367.8 / 567.4 ps, all early | loop bench, run B1 | met |
| spur (≤ -30 dBc), spur_stretch (≤ -35 dBc) | -36.07 / -34.29 / -34.39 dBc over run B's ten locked periods (in-band line within 12.5 MHz -41.60 / -40.31 / -43.57 dBc, time-interval error 3.5 / 4.2 / 2.9 ps rms, deterministic: the run has no device noise); spur_stretch missed at ss and ff | loop bench, run B | spur met; spur_stretch (a stretch row, printed, gates nothing) missed at ss and ff |
| spur_ss_cold (≤ -30 dBc, signoff/posring_range.toml) | -35.14 dBc with slow transistors at -40 °C and 1.71 V (band 15 word 271; run B's e -121.4 to -86.8 ps, in-band -33.82 dBc); every other crossing of the range in the datasheet | loop bench in posring_range.toml | met |
| power (≤ 15 mW at tt) | 1.615 / 1.495 / 1.740 mW, analog blocks, CLKOUT into 200 fF | loop bench, run B | met |
| standby_power (≤ 100 µW at tt) | 7.25 µW with the reference running, no CLKOUT edge in standby, narrowest CLKOUT pulse 0.485 T over the entry and the exit, restart e -264.5 ps | standby bench, extracted | met |
| model_agreement (≤ 20%) | 5.59 / 6.15 / 7.77%, the model against the corner's transistor deck under phase steps of ±50 and ±150 ps | agree bench, extracted and model | met |
| jitter (≤ 12 ps at tt), jitter_stretch (≤ 9 ps) | 3.017 ps at tt: a random part of 2.715 ps (an estimate from impulse-sensitivity functions and .noise, high-passed by the slope of the measured advance) and 1.317 ps deterministic from the limit cycle and the sigma-delta | model bench | met |
| relock (≤ 20 cycles) | 39 / 326 / 67 cycles, the N = 12 cases the worst at each corner | model bench | missed (signoff/pending) |
| track_bandwidth (≤ 1 MHz) | 0.359 / 0.368 / 0.334 MHz (k = 5) | model bench | met |
| range_low (≤ 300 MHz), range_high (≥ 600 MHz) | fmin 132.40 / 102.75 / 167.61 MHz, fmax 816.28 / 615.43 / 1055.36 MHz (range_high also in `signoff/posring_dco.toml`, which reads the same) | ring bench, extracted | met |
| band_overlap (≥ 20% of a step) | 51.9 / 49.7 / 49.0% at the least over 300 to 600 MHz | ring bench, extracted | met |
| band_overlap_ss_cold (≥ 20%, signoff/posring_range.toml) | 31.3% with slow transistors at -40 °C and 1.71 V (the seam of bands 10 and 11), fmin 96.57 and fmax 624.11 MHz there; every crossing in the datasheet | bench ring_ends in posring_range.toml, extracted | met |
| fine_step (≤ 0.4%) | 0.080 / 0.073 / 0.073% over the bands that hold part of 300 to 600 MHz | ring bench, extracted | met |
| fine_step_mismatch (≤ 0.4%) | 0.069, 0.128, 0.102, 0.093 and 0.084% over the five tt samples | ring bench with its samples, extracted | met |
| detector_threshold (0 to 50 ps) | the e of the flip less the e at which injection starts to move stage 5's rise: 18.97 to 20.40 ps at tt, 17.81 to 20.25 at ss and 12.05 to 19.75 at ff over N = 12, 18, 24; the flip itself at N = 24 lies at e = -77.44 / -100.70 / -78.44 ps (on the codes that the bench takes from the tuning tables, a few MHz under 600 MHz at ss and ff; the loop's own balance, -77 / -97 / -78 ps, is in the balance table below) | detector bench, extracted | met |
| detector_threshold_mismatch (0 to 50 ps) | 7.23 to 31.77 ps over the ten tt samples and N = 12, 18, 24 | detector bench with its samples, extracted | met |
| logic_reset (0 bits) | 0 unknown output bits after reset | Icarus reset test | met |
| logic_cases (≥ 6), logic_bench (0 failures) | 102 cases run to the end (78, the 18 recorded relocks of 0.5% and six starts from codes taken as locked), 40 failed checks in 18 of them, each failing case listed by name in `signoff/pending`: the one-period reference stop at N = 12, the stops of 64 and 10^4 periods in tracking, five relocks of 0.2% slow (21 or 22 periods against 20), the 0.2% step fast while locked at each corner, five hop ramps and the two drift cases | logic bench: the logic closed around the model on the committed tables of each corner (data/model_tables_CORNER.txt, `make model-tables` through the extracted ring, each with a digest of every input; a stale table fails the bench) | logic_cases met, logic_bench missed (signoff/pending) |
| flow_violations, flow_setup, flow_hold | the logic through the stock sky130hd flow at its repair defaults: 0 routed DRC markers and 0 antenna nets; worst setup slack 0.018 ns at the slow corner (ss_100C_1v60, 5% derate) and 1.802 ns at the fast one (ff_n40C_1v95); worst hold slack 0.372 and 0.137 ns; 21.5 minutes of wall and 102 CPU-minutes on 8 threads, the last run of the sign-off run | flow bench, routed layout | met (setup by 0.018 ns) |

Each ring line has a port cell of its own (posring_port) in the logic, a select register and the line's
clk_pre copy one and two gates from the port, the ring-facing pins sit on one edge and the outputs are
unbuffered, on a floorplan of 35% and 0.45; the whole-period paths into the line banks are shortened in
the RTL (notes/flow-posring-ctrl.md). The setup margin at the slow corner, 0.018 ns, is small, and the
flow takes more than the 20 minutes that flow-minutes asks (signoff/pending).

The logic's power at 600 MHz out is 3.00 mW at tt, from the switching of 25 µs of locked periods at
N = 24: the model's decisions replayed in Icarus on the routed netlist, with 42,340 of 42,363 pins
annotated (`make flow-power` on the layout of the flow bench's run on 29a5178, the logic before the
tracking bank, extracted layout; not run on the present logic). The clock tree takes 1.43 mW of it and
the registers 1.22 mW. With the analog blocks' 1.615 mW the IP takes about 4.6 mW. OpenSTA's default
activity on every input reads 37.0 mW on the same layout, a figure that no simulated activity backs.

The model runs a simulated microsecond in 1.4 to 2.7 ms of CPU time; the transistor deck of the agree bench
with the extracted ring needs 2172 to 2380 CPU-seconds for the same, so the model is 8.0·10⁵ to 1.7·10⁶
times faster (agree bench in the sign-off run, at each corner, beside the run's other benches).

At its lock codes the tracking loop holds one fine word, and the sigma-delta alternates the lines between
that word's pattern and the next, which on the tracking bank differ by one unit, so the limit cycle spans
about one unit. The figures below are from the model on the committed tables of each corner (660c691,
the extraction of the drawing of 4de0aa2), with no noise (`make model-limit-cycle` on 660c691, 60
CPU-seconds; the code is the one the model settles on). The spur is the ring's line at f0 ± fref.

| corner, N, band | lines in force (share of time) | span | e | spur | deterministic jitter |
|---|---|---|---|---|---|
| tt, 24, 13 | words 192 (30.9%), 191 (69.1%) | 0.052%, 0.97 LSB | -82.4 to -70.4 ps | -35.49 dBc | 2.156 ps |
| tt, 18, 11 | 127 (7.7%), 126 (91.1%), 125 (1.2%) | 0.087%, 1.96 LSB | -84.9 to -68.1 ps | -37.93 dBc | 2.220 ps |
| tt, 12, 7 | 208 (50.0%), 207 (50.0%) | 0.043%, 0.97 LSB | -84.6 to -73.8 ps | -40.61 dBc | 2.752 ps |
| ss, 24, 15 | 310 (68.6%), 309 (31.4%) | 0.046%, 0.98 LSB | -103.3 to -91.5 ps | -34.41 dBc | 1.801 ps |
| ss, 18, 13 | 183 (56.3%), 182 (43.7%) | 0.051%, 0.98 LSB | -107.2 to -85.9 ps | -37.10 dBc | 2.806 ps |
| ss, 12, 10 | 118 (32.3%), 117 (66.9%), 116 (0.8%) | 0.102%, 1.96 LSB | -112.5 to -53.1 ps | -40.59 dBc | 3.526 ps |
| ff, 24, 11 | 184 (85.7%), 183 (14.3%) | 0.044%, 0.98 LSB | -81.0 to -74.2 ps | -36.32 dBc | 1.384 ps |
| ff, 18, 8 | 306 (28.2%), 307 (71.8%) | 0.048%, 1.00 LSB | -84.0 to -72.7 ps | -39.07 dBc | 1.519 ps |
| ff, 12, 5 | 160 (11.1%), 159 (88.9%) | 0.045%, 0.97 LSB | -87.8 to -76.2 ps | -42.70 dBc | 2.919 ps |

Every case holds LOCK. Seven limit cycles span about one LSB; at tt, N = 18 and at ss, N = 12 the fine
word itself moves between two words now and then, so the lines span three patterns, 1.96 LSB, and at ss,
N = 12 e spans 59.4 ps, the widest of the nine.

`make model-sweeps` runs the same loop with one setting changed at a time: theta moved from -40 to +40 ps,
the LSB scaled from 0.5 to 2 times, k from 4 to 7 and the sigma-delta off (170 CPU-seconds on 660c691,
its committed tables, model, no noise). The spur follows theta, -45.96 / -41.84 / -47.49 dBc at tt / ss
/ ff with theta 40 ps early against -30.35 / -30.10 / -30.92 with it 40 ps late, and hardly moves with
the LSB. The deterministic jitter grows with the LSB (3.10 / 3.76 / 3.33 ps at twice the LSB) and
without the sigma-delta (10.44 / 9.49 / 8.42 ps); k = 4 raises it to 3.70 / 3.32 / 2.14 ps, and k = 6
or 7 lower it to 1.09 to 1.32 ps (notes/model-sweeps.md holds the earlier tables' sweep).

The loop's balance point, the e at which LATE flips with the word held at the lock code, is measured by a
bisection on one reference edge's offset in the model and on transistors, after a late and after an early
decision (`make model-balance` on 660c691, from the model bench's runs of `make model-tables`; the
transistor runs are the detector bench's deck with the extracted ring, about 20 CPU-minutes a corner).
The lock codes are those where the model's settling run ends. The same target then places a reference
edge for the model's settled e and reads e over the next seven periods with the word held, on both
(notes/model-balance-point.md).

| corner, lock code | flip after a late / an early decision, the tables' θ | extracted ring | held word's e after seven periods, model | extracted ring |
|---|---|---|---|---|
| tt, band 13 word 191 | -77.68 / -77.04 ps | -77.07 / -76.50 ps | -66.6 ps | -66.4 ps |
| ss, band 15 word 309 | -97.57 / -96.41 ps | -97.61 / -97.03 ps | -73.1 ps | -76.4 ps |
| ff, band 11 word 183 | -77.92 / -77.30 ps | -77.74 / -77.74 ps | -50.0 ps | -53.3 ps |

The model's θ lies within 0.7 ps of the transistors' flip after either sign at every corner, and the held
word's e within 3.3 ps after seven periods. With the word held, the ring's lag each reference period
must equal the phase advance an injection gives it; the characteriser measures that advance on the
corner's transistor deck, and the model takes it (`make model-advance` compares the two). In band 15, at
five words away from the characterised one with the taps loaded as in the top, the model read within
0.031% at tt, 0.022% at ss and 0.050% at ff (`make model-top-band`, on the tables of 24abd71, not run on
the present drawing).

Starts and stops with injection off and the reference's return ran on the drawn ring's extraction at the
three corners (`make stops`, signoff sim on a011a25, not part of CI, about 60 minutes of wall for the nine
runs side by side). No stop left an edge after it, and no INJN or SCLK edge followed the reference
monitor's clear of the enables.

| deck | figure | tt | ss | ff |
|---|---|---|---|---|
| start from reset, injection off | narrowest CLKOUT pulse | 0.4812 T | 0.4595 T | 0.4973 T |
| | EN after the REFB edge, first CLKOUT edge after EN | 507 ps, 405 ps | 719 ps, 531 ps | 382 ps, 310 ps |
| eight stops at eight ring phases | narrowest CLKOUT pulse | 0.4810 T | 0.4591 T | 0.4963 T |
| | the ring's own duty (shorter half) | 0.4810 T | 0.4595 T | 0.4972 T |
| reference lost and back | narrowest CLKOUT pulse, and within three periods of the return | 0.4815 T, 0.4816 T | 0.4621 T, 0.4624 T | 0.4925 T, 0.4943 T |

At ff the start deck's pulse-generator latch leaves the state its `.ic` sets. EN is high from 0.4 to
1.7 ns, before RUN rises at 46.6 ns, and CLKOUT gives one 0.85 ns pulse. The deck prints this as
en_before_run = 1 and times the start from EN's rise after RUN. The eight stops' phases are 0.125 T apart,
and phases_covered reads 8 of 8 at every corner.

After a nap the ring's first period runs on a restart word, slower than the retained word by a slip
that trial naps at the first LOCK trimmed, so that its first edge meets the first injection about 130 ps
late of the detector's flip. From there the word walks up two LSB a decision on lines driven from
clk_ref, steps back five LSB at the first early decision and hands over to tracking through eight
decisions of a quarter and an eighth LSB (doc/registers.md, "Restart after a nap"). In the logic
bench's relock cases (the ring moved 0.2% in a 40-period nap, N = 12, 18 and 24, every corner, on the
committed tables) LOCK returns 14 to 22 periods after the exit, five of the eighteen cases over 20, but
the phase error settles within 10 ps of its final envelope only 21 to 39 cycles after it in fifteen of
the eighteen cases in the model bench on the same tables, because the walk lands up to a LSB off the
balance point and the phase then relaxes at the tracking loop's pace, or a run of early decisions near
the balance starts the probe. The other three, all at N = 12, read 67 cycles at ff and 104 and 326 at
ss (model bench in the sign-off run); their cause is not examined yet
(notes/relock-walk-direct.md, seventeen trials recorded).

A relock from a nap at N = 24 runs on transistors at tt as `make relock-tt` (not part of CI, about 40
CPU-minutes). The d_cosim wrapper writes the restart word's slip that the logic's trim finds on the
model's tables of the same run (build/model/posring_slip), because trial naps on transistors would cost
about 60 more periods of the whole chip, and it starts the loop from run A's codes taken as locked
(OVERRIDE.LOCKED), 32 periods before the nap. It was last run on 83388ac, on an earlier drawing (37.0
CPU-minutes): LOCK was high before the nap, the slip was 26 LSB, the ring restarted at e = +35.8 ps, the
walk took the word from 171 to 183 in six decisions and stepped back to 178 at the first early one, and
LOCK returned 19 periods after STANDBY fell, with every period counting 24 and e within 10 ps of -100 ps
from the 24th period. It has not been run on the present drawing. The plot sets that run beside the
model's two cases on that run's tables (`scripts/plots.py`).

![relock tt](data/relock_tt_025C_1v80.png)

The whole transistor loop of 2 µs from the preset codes stays as `make loop-full` (not part of CI, about 35
CPU-minutes a corner). It was last run on e9c9b08, on an earlier drawing, at tt: it counted 24 in each of
the last ten periods with e at -166.8 to -150.6 ps after 27 moves of the fine word, and LOCK stayed low
through the run, the walk of the override start leaving the word fast (the register map, "Tracking and
hops"). It has not been run on the present drawing.

`make plots` draws the lock plot of each corner from the committed design (`make plots
SIGNOFF_RUN=CLONE/build/signoff/posring`, here on the sign-off run of 0270e90). On the left is the logic
bench's cold start at N = 24 on the model (case cold_CORNER_n24_fast on the committed tables of every
band, stage delays 1% under the tables), with the states read from STATUS: band search, fine search and
the hop table with injection off, then tracking, the trim's trial naps and LOCK, at 7595.3 / 3976.1 /
7547.4 µs from reset at tt / ss / ff, e -81.2 to -74.4 / -100.3 to -93.2 / -79.9 to -75.6 ps over the
last ten periods. On the right is run B of the loop bench on transistors in the sign-off run, from run
A's codes taken as locked (band 13 word 191, band 15 word 309, band 11 word 183): 24 in each of its ten
periods, decisions ELLLEEEEEEE / LLLLLLLLLLE / ELLLLLLLLLL. LOCK is high in 6 of run B's 11 periods at tt
and low through run B at ss and ff, where no early decision follows the first two late ones within
eight (LOCK's warm rule, the register map).

![lock tt](data/lock_tt_025C_1v80.png) ![lock ss](data/lock_ss_125C_1v71.png) ![lock ff](data/lock_ff_n40C_1v89.png)

The tracking bank is read at the lock codes by `make ring-lsb` (bench ring_lsb at each corner, by
signoff sim on the drawing of 4de0aa2 with the encoder table of 660c691, about 59 minutes of wall a
corner beside other work, not part of CI): for N = 12, 18 and 24 the band that the band search stops at
and the word that the logic's own bit-by-bit fine search finds on the ring, and there every unit step u to
u + 1 with the coarse pattern held, over six periods a code. Every unit step at the lock codes is
positive and within 0.5 to 1.5 of its median: 0.922 to 1.056 at tt, 0.897 to 1.062 at ss, and 0.913 to
1.068 at ff at N = 18 and 24. At ff at N = 12 (band 4, coarse pattern 62) they read 0.688 to 1.356, the
extremes an adjacent pair (units 13 and 14) whose sum is about two steps, as when one code's period
reads off; at three periods a code the same code read up to 1.506 (notes/ring-lsb-unit-step-scatter.md).
The medians are 0.0441 to 0.0563% of f. Every band at tt, ss and ff meets both of the bank's sizing
conditions: the tightest needs 32.96 of the 36 units (ss band 0), and each coarse rank leaves at least
27.28 units of room under the bank plus the ranks below it. With slow devices at -40 °C and 1.71 V the
unit steps read 0.843 to 1.203 of their median, and bands 0 and 1, which run below 130 MHz there, need
37.58 and 37.03 units (signoff/pending, ring-bank-span-cold); every band that holds part of 300 to
600 MHz there needs 34.48 units at most (band 12; notes/ring-cold-band-overlap.md). Extracted figures. The
mismatch samples were not run on this drawing.

Tuning curves of the drawn ring's extraction (`make ring-tables`, scripts/ring_table.py on the drawing of
4de0aa2 with its encoder table, committed in 660c691: band ends and every 32nd fine word of every band,
data/ring_CORNER.csv). Band 0 starts at 132.35 / 102.72 / 167.60 MHz and band 15 ends at 816.01 /
615.21 / 1054.99 MHz at tt / ss / ff, and the least overlap over 300 to 600 MHz reads 52.0 / 49.7 /
48.9% of a step:

![tuning tt](data/tuning_tt_025C_1v80.png) ![tuning ss](data/tuning_ss_125C_1v71.png) ![tuning ff](data/tuning_ff_n40C_1v89.png)

Phase noise by source at 600 MHz (model: an estimate from simulated sensitivities and device noise, with the
injection's transfer at the lock point; the detector's noise has no linear path to the output and is left
out). `make plots` drew it from the tables of `make model-tables` at tt and of `make jitter-corners` at ss
and ff, each characterised through the drawn ring's extraction on 660c691's design (3.017 / 3.729 / 2.875
ps in all, the random parts 2.715 / 3.133 / 2.337 ps):

![phase noise tt](data/phase_noise_tt_025C_1v80.png) ![phase noise ss](data/phase_noise_ss_125C_1v71.png) ![phase noise ff](data/phase_noise_ff_n40C_1v89.png)

## The drawn ring

posring_dco is drawn by `layout/posring_dco.py` (klayout.db, `make layout`), which writes
build/layout/posring_dco.gds. The block is 92.3 by 23.9 um in three rows. The upper row holds the five
stages in the order 1 2 5 3 4, each stage's tri-states, AOI222 or NAND3 and tap together. The middle
row, drawn mirrored so that it shares the upper row's VSS rail, holds the coarse ranks with each node's
varactor cells under its stage. The lower row shares the middle row's VDDA rail and holds the tracking
bank, centred under stage 3, whose node S3 runs down into it on one riser. Its 36 units are drawn as
18 pairs whose two varactors are stacked on one gate, and the pairs are mirrored two by two so that
each twin has one S3 pad. Series devices share diffusion, and the varactors of two cells share one gate.

![layout](data/layout_posring_dco.png)

Its own configuration, `signoff/posring_dco.toml` (kind analog), reads SIGNOFF PASS: zero DRC errors in
the kit's KLayout deck and in Magic's full rules, LVS matching the schematic (cells/posring_dco.sp, which
carries no estimated wire loads now that the extraction gives them), and the row range_high on the
extracted netlist (C only) at every corner. Its fault exchanges stage 5's inputs S4 and INJN in the
drawing (tests/faults/dco_nand3_inputs_swapped.patch), and LVS catches it.

| corner | range_high (fmax, ≥ 600 MHz) |
|---|---|
| tt_025C_1v80 | 816.28 MHz |
| ss_125C_1v71 | 615.43 MHz |
| ff_n40C_1v89 | 1055.36 MHz |

These are extracted figures from the ring bench's `--fmax` mode (band 15 at its fine maximum, every
coarse line high and every unit line low), in `signoff run signoff/posring_dco.toml` on 4de0aa2. The
margin at ss is 2.6%.

The top of the band ladder is sized for slow devices cold at the low supply, where the coarse
varactors' span is least and the top steps are largest. Bands 13, 14 and 15 each switch on one group 3,
of stages 1, 2 and 3 in that order, and each comes on with more of the period left on its own node, so
the groups 3 are graded (2.5, 1.8 and 1.3 um nfets). Stage 3's pull-up and branch C are 1.25 times the
other stages', because S3 carries the tracking bank. Stage 4's group 2 (1.05 / 3.9 um) and stage 5's
pmos (5.8 um) give back the fmax that the graded groups cost, and the coarse varactors are 0.42/1.1 um
(notes/ring-cold-band-overlap.md, notes/ring-bank-band-ladder.md).

## Set-up and the two commands

posring needs the machine's sign-off command, `signoff`: it is the project's sign-off, and its last line is the
verdict; only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failing item stands in
`signoff/pending`). It also needs ngspice 45 (with d_cosim and `vlnggen`), Verilator, Icarus Verilog, Yosys,
a C++17 compiler, Python 3 with NumPy, and the SKY130 kit under `$PDK_ROOT`. Each command below does its own
set-up first (`make deps`: installs what is missing from Debian's packages or PyPI, and stops if a tool can't
be had).

    make loop     # the main job: the closed loop at N = 24 locked at the typical corner (the model's settling run, then ten periods on transistors)
    make test     # the tests: the project's own tests beside signoff run on every configuration (what .ci/run calls)

Other targets: `make layout` (the drawn ring's GDS), `make ring`, `make detector`, `make standby`, `make logic` (one bench at
`CORNER=tt_025C_1v80`, the default), `make standby-corners` (the standby bench at the three corners),
`make relock-tt` (the relock from a nap on transistors at tt, below), `make stops` (the start and stop decks at the three corners),
`make model` (the C++ model), `make model-tables` (the model bench and then the logic bench's model tables of every band at the three
corners, about 75 CPU-minutes a corner, committed under `data/`), `make ring-tables` (the drawn ring's tuning
tables at the three corners, for the tuning curves), `make plots` (the plots above), `make loop-full` (the whole 2 µs transistor loop at the three
corners, about 35 CPU-minutes each, recorded below), `make ring-lsb` (the ring's steps over the 600 MHz
windows at the three corners, recorded above), `make ring-history` (one fine step read three ways,
notes/ring-step-history.md), `make ring-pushing` (the ring's supply pushing at the preset codes),
`make ring-bank-trial` (the tracking bank's size against the coarse ranks' weights, notes/ring-tracking-bank.md),
`make flow` (the logic through the stock OpenROAD flow into build/flow, 21.5 minutes of wall and
102 CPU-minutes on 8 threads as the flow bench in the sign-off run), `make flow-power` (the logic's power from a locked stretch at N = 24 on
the routed netlist of build/flow, or of the run that FLOW_WORK names, below), `make model-limit-cycle` (the tracking loop at the lock codes on the committed tables, recorded above, 23 CPU-seconds), `make model-sweeps` (the same loop against theta, the LSB, k and the sigma-delta, recorded above, 70 CPU-seconds), `make model-balance`, `make model-advance` and `make model-top-band` (the balance point and the injection's advance on transistors beside the model, and the model's top band away from its characterised word, recorded above) `make jitter-corners` (the model bench's
noise runs and jitter estimate at ss and ff, recorded above), and `make ring-crossings`, `make spur-crossings` and `make detector-crossings` (the band ends, the loop's spur at N = 24 and the detector's threshold at every crossing of 1.71 and 1.89 V with -40 and 125 °C at tt, ss and ff, about 5, 60 and 15 CPU-minutes a crossing; the datasheet records them).

## Where things are

| path | what |
|---|---|
| `cells/` | the six blocks, one subcircuit a file, and `posring_top.sp`, which wires them (included by decks) |
| `rtl/` | the logic: `posring_ctrl` (APB3 registers and the top), `posring_seq`, `posring_bandcal` and `posring_count`, `posring_track` with `posring_track_next` (the next state for a late and an early decision), `posring_trim` (the restart word's slip by trial naps), `posring_rail`, `posring_lines` (the clk_pre side and the sigma-delta, with `posring_add` and `posring_port`, one ring line at its port), `posring_lockdet`, `posring_refmon`, `posring_standby`, `posring_cg`, `posring_enc` with its table and generator `scripts/gen_enc_table.py`, `posring_pick` (the late or early word's lines at the rise) |
| `model/` | the C++ loop model, its characterisation (`model/characterise`), `slip.cpp` (the trim's slip on given tables, for the transistor relock) and its tests |
| `benches/` | `loop/` (the loop bench's two runs: `loop.py` with `inlock.sp`, and the logic's part `logic.sp`), `loop.sp` (+ `loop_post.py`, the whole transistor run, `make loop-full`), `ring/`, `detector/`, `standby.sp` (+ `standby_post.py`), `relock/` (the relock from a nap, `make relock-tt`), `model/` (the model and agree benches), `logic/`, `stops/` (with `stop_waves.py`, the stop decks' shared read), `cosim/` (the d_cosim wrapper and its build), `lib/` (with `printout.py`, the figure lines and the exit), `behavioural/`, `blocks/` (unit decks) |
| `layout/` | `posring_dco.py`, the ring's drawing; `scripts/layout_png.py` draws its picture in `data/` |
| `flow/` | `run.sh` (`make flow`), the logic through the stock sky130hd OpenROAD flow with its `config.mk`, `posring_ctrl.sdc`, `fastroute.tcl`, `pins.tcl`, corner and power scripts, `activity.sh` and `activity.sv` (`make flow-power`), and `layout_png.py` (`make flow-png`, doc/layout_posring_ctrl.png); `benches/flow/flow.py` reads its reports |
| `signoff/` | `posring.toml` (the locked rows' configuration and the faults), `posring_range.toml` (the spur and band overlap rows with slow transistors at -40 °C and 1.71 V), `parts/posring_design.toml` (the cells and benches that both include), `posring_dco.toml` (the drawn ring: DRC, LVS, extraction and range_high), `posring.limits.toml` and `posring_dco.limits.toml` (the locked rows, copied, never edited), `pending` |
| `doc/` | `ports.md` (node names and the control-line map), `registers.md` (the register map), `design_review.rst` (the review findings R1 to R54, their tests and results) |
| `notes/` | each design failure met, its cause and its fix |
| `tests/` | `run.sh` (the project's own tests), `rtl/`, `bench/`, `faults/` (planted bugs and the faults' own tests), `cases/` |
| `data/` | generated tuning tables, the logic bench's model tables and the plots, each with its generator named in its header |

## CI

`.ci/run` does all set-up and then calls `make test`: the project's own tests (`tests/run.sh`) beside
`signoff run` on each configuration in `signoff/` (posring.toml, posring_dco.toml and posring_range.toml,
side by side), and then prints `signoff/pending`.

The whole `.ci/run` on a clean clone of f13132f, with an empty HOME and 8 cores and nothing beside it,
took 3581 s (59.7 minutes) and 435 core-minutes (25843 s user and 239 s system, from `/usr/bin/time -v`),
and was green. The clone lay in the folder that holds the shared lock, and signoff's lock check passed in
it. The verdicts:

- `signoff/posring.toml`: SIGNOFF OPEN. Spec passed 22 of 24 items in 3438 s; the two that failed,
  relock and logic_bench, stand in `signoff/pending`. The three faults (lockdet_no_reset,
  dco_unit_varactor_long, div8_stage3_clock) were caught, each by its own test, in 92 s.
- `signoff/posring_range.toml`: SIGNOFF PASS, its two rows in 2186 s, beside posring.toml from the start.
- `signoff/posring_dco.toml`: SIGNOFF PASS, its spec phase in 31 s.
- The project's own tests passed 5 of 5, beside sign-off.

posring.toml's runs started in the order of its locked rows, eight at a time (the times of the files that
each run wrote): the loop bench at three corners, the standby bench, the agree bench at three corners and
the model bench at tt held the cores for 34 to 38 minutes (the standby bench 11, the model bench at tt
29.5), each but the standby bench with its own characterisation at the corner; the model bench at ss and
ff followed, the ring bench and its samples ran 34 to 47 minutes in, the detector runs 42 to 47, the
logic bench 46 to 50 and the flow bench 46 to 57 (11.1 minutes of wall on its 8 threads), and the faults'
phase followed. posring_range.toml's loop bench and ring_ends ran inside posring.toml's first 37 minutes.

The same runs on a clean clone of 0270e90, on a host of this kind about 1.9 times slower (the same
figures in every row), took 6936 s (115.6 minutes) and 829 core-minutes, with the flow bench 21.5
minutes of wall and 102 CPU-minutes.

The run is inside the 100 minutes that a landing may take on this host, but not on the slower host of
0270e90, and far over the aim of 30 minutes and 120 core-minutes on this host, with the faults' phase at
most 5 minutes, so that a host 2.4 times slower or a 2-core machine still ends inside CI's 120 minutes (signoff/pending, ci-core-minutes, with its attempts;
notes/ci-budget.md, notes/ci-bank-cost.md). The CI run of 660c691 took 7131 s and failed for a pending
row under which nothing failed (flow_setup, met there). The model bench leaves out its noise runs at ss
and ff, and the ring bench its 600 MHz windows, where no row reads them (`make jitter-corners`, `make
ring-lsb`). Each bench simulates what its own figures need, with no table shared between benches.
