# posring

posring is an injection-locked clock multiplier IP for SKY130 at 1.8 V (±5%, -40 to 125 °C): a 25 MHz
reference in, N = 12..24 times that out (300 to 600 MHz in 25 MHz steps). Every reference edge injects into a
five-stage digitally controlled ring (four AOI222 stages with tri-state band drivers, and a NAND3 stage that
takes the injection pulse), so no divide-by-N sits in the loop; a sense-amplifier bang-bang detector and a slow
drift-tracking loop in the logic hold the ring's free-running frequency just under N·fref. A TSPC divide-by-8
clocks the logic, and a tapered buffer drives the 200 fF output. Every analog block is hand-written SPICE on
the kit's devices; the logic is synthesisable SystemVerilog, co-simulated inside ngspice.

```
          always on                        stopped in standby
REF ──►[refbuf]──REFB──┬──►[pulsegen]──INJN, EN────────►┌───────────────┐──TAP5──►[outbuf]──► CLKOUT
 25 MHz                │      ▲    └──SCLK──►[bbpd]◄──TAP4─│  posring_dco  │                     (200 fF)
                       │      │ inj_en det_en run  │ LATE  │  4 × AOI222   │──TAP2──►[div8]──┐
                       ▼      │                    ▼       │ + tri-states  │                 │ clk_pre
             ┌────────────────┴────────────────────────┐   │  NAND3 stage  │                 │ (fout/8)
             │ posring_ctrl (SystemVerilog)             │══►└───────────────┘ ctrl[23:0]      │
             │ preset · encoder · track · lockdet       │◄────────────────────────────────────┘
             └──────────────────────────────────────────┘──► LOCK
```

## Results

Every figure here is from the schematic (ngspice on the hand-written cells with junction areas and estimated
wire loads, transistors); no block is drawn yet, so none is extracted, and the C++ model is not built yet.
"Run" names the bench and corner that made the figure.

| row (limit) | figure | run | status |
|---|---|---|---|
| lock_tt: locks from preset codes at tt (1) | locked = 1: LOCK high, 24 cycles in each of the last ten periods, e's limit cycle settled (-74.6 to +167.4 ps), fine word moved 12 times | loop bench at tt in the sign-off run of a clean clone (this issue; the run's other benches had not all ended when the session did) | met |
| lock_count (0 cycles) | 0 at tt (that run), ss and ff (`signoff sim`, committed cells) | loop bench | met at every corner |
| lock_start_error (≥ 200 ps) | 520.4 ps at tt, 571.7 at ss, 570.2 at ff, all on the early side | loop bench, sign-off run (tt), signoff sim (ss, ff) | met |
| power (≤ 15 mW at tt) | 1.233 mW (analog blocks, CLKOUT into 200 fF) | loop bench at tt, sign-off run | met |
| spur (≤ -30 dBc) | -27.7 dBc at tt; e's limit cycle runs -74.6 to +167.4 ps | loop bench at tt, sign-off run | missed: fine step 0.4% at 600 MHz, no sigma-delta yet |
| standby_power (≤ 100 uW at tt) | 7.24 uW; no CLKOUT edge in standby; narrowest CLKOUT pulse 0.485 T on entry | standby bench, tt | met |
| lock (every corner) | tt: see lock_tt; ff: locked = 1 (count 0, start 570.2 ps early, e from -173.6 to +231.9 ps); ss: locked = 0, the ring still early at -117 ps with the fine word stepping down when the run ended (count 0, start 571.7 ps) | loop bench by `signoff sim`, ss and ff, committed cells | ss missed (signoff/pending) |
| spur at ss and ff | ss -37.8 dBc (still early-locked, not toggling); ff -21.8 dBc | same runs | ff missed |
| range_low (≤ 300 MHz), range_high (≥ 600 MHz) | fmin 193.6 / 145.6 / 252.0 MHz, fmax 1115 / 818 / 1500 MHz at tt / ss / ff | ring bench, sign-off run | met |
| band_overlap (≥ 20% of a step) | 40.7 / 81.2 / 40.8% at tt / ss / ff | ring bench, sign-off run | met |
| fine_step, fine_step_mismatch (≤ 0.4%) | 2.21 / 1.95 / 3.22% at tt / ss / ff; 2.08 to 2.58% over five tt mismatch samples | ring bench, sign-off run | missed (notes/ring-fine-interplay.md) |
| detector_threshold (0..50 ps) | 25.7 to 29.8 ps at tt, 22.2 to 29.6 at ss, 21.2 to 21.5 at ff over N = 12, 18, 24 | detector bench, sign-off run | met |
| detector_threshold_mismatch (0..50 ps) | 10.7 to 45.9 ps over ten tt samples | detector bench, sign-off run | met |
| jitter, relock, track_bandwidth, model_agreement | not built | the model is the next issue's | pending |
| logic_bench, logic_cases, logic_reset, flow_* | not built | next issues | pending |

The lock transient of a loop run at tt by hand with the same codes (before the pulse generator's last trim; the sign-off run's e ran over the same values) (phase error e at each injection, and the fine word):

![lock transient](data/lock_transient_tt.png)

Tuning curves at tt (every band, from `scripts/ring_table.py`):

![tuning](data/tuning_tt.png)

Whole CI run (`.ci/run` on a clean clone of commit 28bc201, 8 cores, with other work on the machine): 3878 s
(65 minutes; signoff's spec check 3719 s). Its verdict was SIGNOFF FAIL only through five rows of the pending
list that the runs then met (range_low, range_high, band_overlap, lock_count, lock_start_error); the list has
lost them since, with no bench or cell changed. The aim is 30 minutes.

## Set-up and the two commands

posring needs the machine's sign-off command, `signoff`: it is the project's sign-off, and its last line is the
verdict; only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failing item stands in
`signoff/pending`). It also needs ngspice 45 (with d_cosim and `vlnggen`), Verilator, Icarus Verilog, Yosys,
Python 3 with NumPy, and the SKY130 kit under `$PDK_ROOT`. Each command below does its own set-up first
(`make deps`: installs what is missing from Debian's packages or PyPI, and stops if a tool can't be had).

    make loop     # the main job: the closed loop on transistors, N = 24, locked, at the typical corner
    make test     # the tests: the logic's own tests, then signoff run on every configuration (what .ci/run calls)

Other targets: `make ring`, `make detector`, `make standby` (one bench at `CORNER=tt_025C_1v80`, the default),
`make ring-sweep` (every code of every band at a corner, recorded), `make plots`.

## Where things are

| path | what |
|---|---|
| `cells/` | the six blocks, one subcircuit a file, and `posring_top.sp`, which wires them (included by decks) |
| `rtl/` | the logic: `posring_ctrl` (sequencer, decision capture), `posring_enc` (band/fine encoder), `posring_track` (drift tracking), `posring_lockdet`; the encoder table and its generator `scripts/gen_enc_table.py` |
| `benches/` | `loop.sp` (+ `loop_post.py`), `ring/`, `detector/`, `standby.sp` (+ `standby_post.py`), `cosim/` (the d_cosim wrapper and its build), `behavioural/` (ring and divider for the two-run method), `blocks/` (unit decks) |
| `signoff/` | `posring.toml` (cells, benches), `posring.limits.toml` (the locked rows, copied, never edited), `pending` |
| `docs/` | `ports.md` (node names and the control-line map), `review.md` (the review findings R1 to R12 and their tests) |
| `notes/` | each design failure met, its cause and its fix |
| `data/` | generated tuning tables and plots, each with its generator named in its header |
