# posring

posring is an injection-locked clock multiplier IP for SKY130 at 1.8 V (±5%, -40 to 125 °C): a 25 MHz
reference in, N = 12..24 times that out (300 to 600 MHz in 25 MHz steps). Every reference edge injects into a
five-stage digitally controlled ring (four AOI222 stages with tri-state band drivers, and a NAND3 stage that
takes the injection pulse), so no divide-by-N sits in the loop. A sense-amplifier bang-bang detector and a slow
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
             │ posring_ctrl (SystemVerilog, APB3)       │══►└───────────────┘ ctrl[23:0]      │
             │ seq bandcal track lockdet refmon standby │◄────────────────────────────────────┘
             └──────────────────────────────────────────┘──► LOCK CAL_FAIL REF_LOST
```

## Results

No block is drawn yet, so no figure comes from an extracted layout. "Schematic" is ngspice on the
hand-written cells with junction areas and estimated wire loads; "model" is the C++ loop model on tables
that its characterisation measured on the same cells at that corner. Each run is named: "signoff sim" is
`signoff sim signoff/posring.toml BENCH --corner CORNER` on the committed cells and logic, and "the
sign-off run" is the whole `.ci/run` on a clean clone (below). Every figure of a row in the table was
printed again, unchanged, by the sign-off run, except where the mismatch samples' figures say otherwise.

| row (limit) | figure | source and run | status |
|---|---|---|---|
| lock_tt (locks at tt) | locked = 1: LOCK high, 24 cycles in each of the last ten periods, e settled between -76.8 and -0.4 ps | schematic, loop bench at tt by signoff sim | met |
| lock (every corner) | tt locked; ss and ff keep every count but e has not settled after 2 µs (ss -609 to +112 ps, ff -152 to +168 ps) | schematic, loop bench by signoff sim at ss and ff | missed at ss and ff |
| lock_count (0 cycles) | 0 at tt, ss and ff | schematic, the same loop runs | met |
| lock_start_error (≥ 200 ps) | 361.4 ps at tt, 573.1 at ss, 338.4 at ff, all early | schematic, the same loop runs | met |
| power (≤ 15 mW at tt) | 1.243 mW, analog blocks, CLKOUT into 200 fF | schematic, loop bench at tt | met |
| spur (≤ -30 dBc) | -30.15 dBc at tt, -24.45 at ss, -24.21 at ff (spectrum over whole limit cycles) | schematic, the same loop runs | missed at ss and ff |
| standby_power (≤ 100 µW at tt) | 7.25 µW, no CLKOUT edge in standby, narrowest CLKOUT pulse 0.485 T | schematic, standby bench at tt by signoff sim | met |
| range_low (≤ 300 MHz), range_high (≥ 600 MHz) | fmin 193.8 / 145.5 / 252.2 MHz, fmax 1114 / 816 / 1499 MHz at tt / ss / ff | schematic, ring bench by signoff sim | met |
| band_overlap (≥ 20% of a step) | 40.9 / 81.5 / 41.3% at tt / ss / ff | schematic, ring bench by signoff sim | met |
| fine_step, fine_step_mismatch (≤ 0.4%) | 2.29 / 1.94 / 3.21% at tt / ss / ff; 2.12 to 2.67% over the five tt samples | schematic, ring bench in the sign-off run | missed |
| detector_threshold (0 to 50 ps) | 26.8 to 30.5 ps at tt, 21.0 to 24.8 at ss, 22.4 to 23.5 at ff, over N = 12, 18, 24 | schematic, detector bench by signoff sim | met |
| detector_threshold_mismatch (0 to 50 ps) | 17.5 to 35.6 ps over ten tt samples | schematic, detector bench in the sign-off run | met |
| jitter (≤ 12 ps at tt) | 85.4 ps: random part 3.6 ps (an estimate from impulse-sensitivity functions and .noise), deterministic part of the limit cycle 85.3 ps | model bench at tt by signoff sim | missed |
| relock (≤ 20 cycles) | 51 to over 400 cycles over N = 12, 18, 24 with the ring moved ±0.2% in the nap, or not locked before the nap | model bench in the sign-off run, three corners | missed |
| track_bandwidth (≤ 1 MHz) | 0.011 MHz at ff; not measured at tt and ss, where the model did not lock or the gain does not cross 1/√2 within 10 kHz to 5 MHz | model bench in the sign-off run | missed |
| model_agreement (≤ 20%) | 16.5% at tt, 9.1% at ss, 13.0% at ff (phase steps of ±50 and ±150 ps) | agree bench by signoff sim, the model against the corner's transistor deck | met |
| logic_reset (0 bits) | 0 unknown output bits after reset | Icarus reset test, logic bench by signoff sim | met |
| logic_bench, logic_cases | the closed-loop cases around the model are not built; the logic's cases run in Icarus around a stand-in ring (tests/rtl/tb_ctrl.sv: 29 checks, 0 failures) | | not built |
| flow_violations, flow_setup, flow_hold | the OpenROAD flow is not built | | not built |

The model runs a simulated microsecond in 1.4 ms of wall time; the transistor deck of the agree bench needs
791 CPU-seconds for the same, so the model is 5.7·10⁵ times faster (agree bench at tt, by signoff sim).

Starts and stops with injection off and the reference's return (`make stops`, schematic, not part of CI):

| deck | tt | ff |
|---|---|---|
| start from reset with injection off (`start_noinj`) | starts, narrowest CLKOUT pulse 0.4905 T | not run |
| eight stops with injection off at eight ring phases (`stop_noinj`) | narrowest pulse 0.4893 T, no edge after a stop | narrowest pulse 0.4601 T, no edge after a stop |
| reference lost and back with the enables cleared (`refloss`) | no INJN or SCLK edge after the clear, narrowest pulse 0.4898 T | not run |

The lock transient of a loop run at tt with the first logic, which had no search and no sigma-delta
(phase error e at each injection, and the fine word):

![lock transient](data/lock_transient_tt.png)

Tuning curves at tt (every band, from `scripts/ring_table.py`):

![tuning](data/tuning_tt.png)


## Set-up and the two commands

posring needs the machine's sign-off command, `signoff`: it is the project's sign-off, and its last line is the
verdict; only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failing item stands in
`signoff/pending`). It also needs ngspice 45 (with d_cosim and `vlnggen`), Verilator, Icarus Verilog, Yosys,
a C++17 compiler, Python 3 with NumPy, and the SKY130 kit under `$PDK_ROOT`. Each command below does its own
set-up first (`make deps`: installs what is missing from Debian's packages or PyPI, and stops if a tool can't
be had).

    make loop     # the main job: the closed loop on transistors, N = 24, locked, at the typical corner
    make test     # the tests: the project's own tests, then signoff run on every configuration (what .ci/run calls)

Other targets: `make ring`, `make detector`, `make standby`, `make logic` (one bench at
`CORNER=tt_025C_1v80`, the default), `make stops` (the start and stop decks at the three corners),
`make model` (the C++ model), `make ring-sweep` (every code of every band at a corner, recorded),
`make plots`.

## Where things are

| path | what |
|---|---|
| `cells/` | the six blocks, one subcircuit a file, and `posring_top.sp`, which wires them (included by decks) |
| `rtl/` | the logic: `posring_ctrl` (APB3 registers and the top), `posring_seq`, `posring_bandcal` and `posring_count`, `posring_track`, `posring_lines` (the clk_pre side and the sigma-delta), `posring_lockdet`, `posring_refmon`, `posring_standby`, `posring_cg`, `posring_enc` with its table and generator `scripts/gen_enc_table.py` |
| `model/` | the C++ loop model, its characterisation (`model/characterise`) and its tests |
| `benches/` | `loop.sp` (+ `loop_post.py`), `ring/`, `detector/`, `standby.sp` (+ `standby_post.py`), `model/` (the model and agree benches), `logic/`, `stops/`, `cosim/` (the d_cosim wrapper and its build), `behavioural/`, `blocks/` (unit decks) |
| `signoff/` | `posring.toml` (cells, benches, faults), `posring.limits.toml` and `posring_dco.limits.toml` (the locked rows, copied, never edited), `pending` |
| `doc/` | `ports.md` (node names and the control-line map), `registers.md` (the register map), `design_review.rst` (the review findings R1 to R24, their tests and results) |
| `notes/` | each design failure met, its cause and its fix |
| `tests/` | `run.sh` (the project's own tests), `rtl/`, `bench/`, `faults/` (planted bugs), `cases/` |
| `data/` | generated tuning tables and plots, each with its generator named in its header |

## CI

The whole `.ci/run`, on a clean clone of the committed tree with an empty HOME and 8 cores, took 2270 s
(37.8 minutes) and 270 core-minutes of CPU (16068 s user and 162 s system, from `/usr/bin/time -v`). Its
verdict was SIGNOFF OPEN: every failing item stands in `signoff/pending`, and the fault lockdet_no_reset
was caught. The aim is 30 minutes and 200 core-minutes, so that a 2-core machine ends inside CI's 120
minutes. The three transistor loop runs of 2 µs cost about 100 of the 270 core-minutes, and this budget
is listed as missed in `signoff/pending`.
