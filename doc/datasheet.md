# posring datasheet

posring is an injection-locked clock multiplier for SKY130 at 1.8 V. It takes a 25 MHz reference and
delivers N times that frequency, N = 12 to 24, so 300 to 600 MHz in 25 MHz steps, into 200 fF. Every
reference edge injects into a five-stage digitally controlled ring, so the output's jitter is reset once a
reference period and no divide-by-N sits in the loop. A bang-bang detector and a slow tracking loop in the
logic keep the ring's free-running frequency just under N times the reference. A standby state stops the
ring and keeps every code, with the reference buffer and the registers alive.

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

## Functional description

The ring has four AOI222 stages used as inverters and a NAND3 stage. Each AOI stage has up to four
tri-state inverters beside it, and band b (0 to 15) enables the first b of the 15 tri-states in
thermometer order. A 9-bit fine word drives coarse ranks of varactor cells and a tracking bank of 36 unit
cells on the ring nodes. The encoder takes the coarse ranks greedily against the band's weights in units
and leaves the rest as the count of units switched fast. The NAND3 takes stage 4,
the enable EN and the injection pulse INJN.

The pulse generator makes INJN low for about 350 ps after each buffered reference rise, and the sampling
clock SCLK of the detector from the same edge through a trimmed delay. SCLK stays high until shortly after
the reference falls, so a decision near the threshold always completes. The detector is a
StrongARM latch that compares TAP4 with its own complement and reports LATE when the free-running edge
came late of its flip. The flip lies at a negative e = t(S4 falls) - t(INJN falls), about -77 ps at tt,
so in lock INJN falls after S4, while stage 5's rise is under way, and the injection speeds the rest of
that rise (the threshold, under electrical characteristics). The divide-by-8 prescaler clocks the logic's fast side (clk_pre).

The logic runs on the buffered reference (clk_ref) and on clk_pre. At start it searches the band by
counting clk_pre over 64 reference cycles, finds the fine word by 1024-cycle counts, parks it a few LSB
slow and turns injection on. Tracking then steps the fine word by the detector's decisions through an
accumulator with a right shift k (k = 5 from reset), with a first-order sigma-delta on the fraction
clocked by clk_pre. LOCK is raised by a 1024-cycle count of 128N ± 1 with no run of one decision sign
longer than RUN_LIMIT (12 at reset).

## Pins

| pin | direction | description |
|---|---|---|
| REF | in | reference clock, 25 MHz, CMOS levels on VDDA |
| CLKOUT | out | output clock, N × 25 MHz, rated into 200 fF |
| STANDBY | in | standby request, asynchronous, synchronised on clk_ref |
| RST_N | in | reset, active low, asserted at once and released on clk_ref |
| PSEL, PENABLE, PWRITE, PADDR[7:0], PWDATA[31:0] | in | APB3 slave port on clk_ref |
| PRDATA[31:0], PREADY, PSLVERR | out | APB3 slave port |
| LOCK | out | the loop is locked at the N in force |
| CAL_FAIL | out | calibration failed, the ring is stopped |
| REF_LOST | out | the reference stopped while the ring ran |
| VDDA | supply | ring, pulse generator, detector and reference buffer, 1.8 V |
| VDD | supply | prescaler, output buffer and logic, 1.8 V |
| VSS | ground | common ground |

The control lines between the logic and the ring, and the node names, are listed in `doc/ports.md`.

## Registers

The register map is in `doc/registers.md`. In short:

| address | register | contents |
|---|---|---|
| 0x00 | CTRL | RUN, SD (sigma-delta on), FREEZE |
| 0x04 | N | multiplication factor, 12 to 24 only |
| 0x08 | TRACK | tracking shift k |
| 0x0c | LOCKWIN | fine-word margin from the rails for cold LOCK |
| 0x10 | OVERRIDE | preset band and fine word, PRESET, LOCKED (the codes taken as locked, no walk) |
| 0x14 | STATUS | state, LOCK, CAL_FAIL, REF_LOST, N_ERR, OVR_ERR, band and fine word in force |
| 0x18 | COUNT | clk_pre cycles of the last count window |
| 0x1c | HOP | hop codes into the neighbour bands |
| 0x20 | NAP | largest drift of the ring over a nap in fine LSB (a warm restart starts one LSB more than that slow of the retained word), the restart word's slip, its trial naps and the trim request |

## Operating modes

**Cold start.** RUN set from idle starts band search with injection off, then the fine search, the hop
table, and tracking with injection on. LOCK is raised by the cold rule. A write of a legal N clears LOCK
and restarts the loop from band search.

**Tracking.** The detector's decisions step the fine word. Near a rail of the fine word the loop hops
into the neighbour band at the code of the hop table, on the slow side, and searches from there. Every
load of codes (the end of calibration, a hop, an OVERRIDE start without LOCKED) starts a walk up from the
slow side. Its first early decision comes several LSB past the balance word, so its step back of 2 LSB
leaves the word fast, and the tracking loop must bring the word back at 2^-k LSB a decision before LOCK
can rise. On transistors at N = 24 (runs on e48d335, the drawing before the present one) an OVERRIDE
start 4 LSB below the word that runs free just under 600 MHz did not raise LOCK within 34 reference
periods at tt, ss or ff (posring registers, "Tracking and hops"): a case seen failing.

**Standby.** STANDBY high stops the ring: RUN falls, EN follows while stage 5 is high so that no
shortened cycle reaches CLKOUT or the prescaler, then the detector stops, the prescaler is reset and the
logic's clock is gated. The codes and the accumulator are kept, the reference buffer and the registers
stay alive. STANDBY low restarts the ring warm from the retained codes when they were locked at the N in
force, and from band search otherwise. On a warm restart the ring's first period runs on a restart word,
slower than the retained word by the slip that the trim found, so that its first edge meets the first
injection just late of the detector's threshold. The loop then walks the word up two LSB a decision from
the slow side and hands over to tracking. The trim runs at the first LOCK after a cold start (or on
request with the override codes): LOCK is held low for about 60 reference periods of trial naps, in
which the ring is stopped and restarted, and CLKOUT stops in each.

**Reference loss.** When no reference edge arrives for three periods the logic clears LOCK, freezes the
codes, clears the injection and detector enables at once and sets REF_LOST. The ring runs free until the
reference returns, and then restarts as from standby.

**Calibration failure.** A ring that no band and fine word can bring to N × 25 MHz, or a clk_pre that does
not answer a count, sets CAL_FAIL with injection and the detector off and the ring stopped. The codes are
parked where the calibration gave up. Only a write of N or a reset leaves this state.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA, VDD | 1.71 | 1.80 | 1.89 | V |
| junction temperature | -40 | 25 | 125 | °C |
| reference frequency | | 25 | | MHz |
| N | 12 | | 24 | |
| output load | | 200 | | fF |

The corners of characterisation are tt at 25 °C and 1.80 V (tt_025C_1v80), ss at 125 °C and 1.71 V
(ss_125C_1v71) and ff at -40 °C and 1.89 V (ff_n40C_1v89). The figures below are given at those corners, and
the band ends, the overlap, the spur and the detector's threshold also at every crossing of 1.71 and
1.89 V with -40 and 125 °C at tt, ss and ff (over the supply and temperature range, below).

## Electrical characteristics

Every figure names its source. "Extracted" is ngspice on the drawn ring's C-only extraction beside the
other blocks' hand-written cells, which carry junction areas and estimated wire loads. "Model" is the C++
loop model on tables that its own characterisation measured through the same netlists at that corner.
"Sign-off run" is the whole CI run on a clean clone of 0270e90, recorded in the README: the drawing of
4de0aa2, the pulse generator of e2a7c75 and the tables of 660c691.

| parameter | tt | ss | ff | unit | source |
|---|---|---|---|---|---|
| lowest frequency, band 0 | 132.40 | 102.75 | 167.61 | MHz | extracted, ring bench in the sign-off run |
| highest frequency, band 15 | 816.28 | 615.43 | 1055.36 | MHz | extracted, ring bench in the sign-off run and `signoff run signoff/posring_dco.toml` |
| least band overlap over 300 to 600 MHz | 51.9 | 49.7 | 49.0 | % of a band step | extracted, ring bench in the sign-off run; 31.3 to 64.6 over the range (below) |
| largest fine step over 300 to 600 MHz | 0.080 | 0.073 | 0.073 | % of f | extracted, ring bench in the sign-off run; 0.069 to 0.128 over five mismatch samples at tt |
| tracking bank's unit step at the lock codes, N = 12 to 24 | 0.0441 to 0.0563 | 0.0470 to 0.0549 | 0.0441 to 0.0468 | % of f (median) | extracted, `make ring-lsb` on 4de0aa2 with the table of 660c691, six periods a code; every step within 0.922 to 1.056 / 0.897 to 1.062 / 0.688 to 1.356 of its median |
| supply pushing of VDDA at the N = 24 preset code | 103.9 | 103.7 | 96.0 | %/V | extracted, `make ring-pushing` (±20 mV, the ring free-running) on an earlier drawing (group 3 at 2.8 um), not run on the present one |
| reference spur at 600 MHz | -36.07 | -34.29 | -34.39 | dBc | extracted, loop bench run B in the sign-off run; -32.29 to -37.98 over the range (below) |
| integrated jitter, 10 kHz to 12.5 MHz, 600 MHz | 3.017 | 3.729 | 2.875 | ps rms | model bench in the sign-off run at tt, `make jitter-corners` at ss and ff; its random part an estimate from impulse-sensitivity functions and .noise |
| tracking bandwidth (k = 5) | 0.359 | 0.368 | 0.334 | MHz | model bench in the sign-off run |
| power at 600 MHz, analog blocks, 200 fF load | 1.615 | 1.495 | 1.740 | mW | extracted, loop bench run B in the sign-off run |
| power at 600 MHz, logic, locked at N = 24 | 3.00 | | | mW | extracted layout of the logic before the tracking bank, `make flow-power` on the flow bench's run on 29a5178 (simulated activity), not run on the present logic |
| standby power, analog blocks, reference running | 7.25 | 7.59 | 9.63 | µW | extracted, standby bench in the sign-off run at tt; ss and ff by `make standby-corners` on an earlier drawing and logic, not run again |
| narrowest CLKOUT pulse over standby entry and exit | 0.485 | 0.460 | 0.497 | T | as above |
| ring's first e after the standby exit, slip 0 | -264.5 | -301.4 | -473.5 | ps | as above |
| detector threshold over N = 12, 18, 24: the flip's e less the e at which injection starts to move stage 5's rise | 18.97 to 20.40 | 17.81 to 20.25 | 12.05 to 19.75 | ps | extracted, detector bench in the sign-off run; 7.23 to 31.77 over ten mismatch samples at tt |
| the flip's e at N = 24 (e = t(S4 falls) - t(INJN falls)) | -77.44 | -100.70 | -78.44 | ps | as above; at the loop's lock codes -77.07 / -97.61 / -77.74 after a late decision (`make model-balance` on 660c691) |

The threshold row gives the flip relative to the onset of injection, which is what the detector bench
measures: the e at which LATE turns high, less the e at which an injection starts to move stage 5's
rise. In e itself the flip is negative, so the loop balances with INJN falling after S4, while stage 5's
rise is under way. The spur is read over the ten locked periods of run B, which start from the model's
settled codes taken as locked (OVERRIDE.LOCKED) at the model's settled e.

The tt jitter divides into a random part of 2.715 ps (an estimate) and a deterministic part of 1.317 ps
from the tracking loop's limit cycle and the sigma-delta. At ss and ff the deterministic part reads 2.021
and 1.675 ps (model bench in the sign-off run, without its noise runs, where no row reads the jitter),
and `make jitter-corners` (the model bench with its noise runs by signoff sim on 0270e90, not part of CI)
estimates the random part at 3.133 and 2.337 ps, 3.729 and 2.875 ps in all.

### Over the supply and temperature range

The rows hold at every crossing of 1.71 and 1.89 V with -40 and 125 °C at tt, ss and ff, as well as at
the three corners of characterisation. Each figure is extracted: the drawn ring's C-only extraction of
4de0aa2 beside the other blocks' cells of 660c691. The overlap is the least over the seams in 300 to
600 MHz, from the band ends of bench ring_ends (`make ring-crossings`). The spur is that of the loop
bench's run B at the balance that its run A finds, from N = 24 codes found at the crossing (`make
spur-crossings` on 660c691). The detector's threshold at N = 24 is the e of its flip less the e at
which injection starts to move stage 5's rise, and the flip's e is given beside it (the detector bench's
N = 24 case by signoff sim at each crossing on a copy of 660c691's tree; `make detector-crossings` runs
N = 12, 18 and 24). The three corners of characterisation are the sign-off run's figures, and so are the
overlap and the spur at ss, -40 °C and 1.71 V (signoff/posring_range.toml). The least spur margin is at
tt, -40 °C, 1.71 V, 2.29 dB inside the row, and the least overlap at ss, -40 °C, 1.71 V.

| transistors, temperature, supply | fmin (MHz) | fmax (MHz) | least overlap (seam) | spur (dBc) | detector threshold at N = 24 (flip e) |
|---|---|---|---|---|---|
| tt, -40 °C, 1.71 V | 115.70 | 744.29 | 36.9% (10/11) | -32.29 | 19.93 ps (-86.79 ps) |
| tt, -40 °C, 1.89 V | 146.13 | 919.16 | 45.8% (10/11) | -32.95 | 22.56 ps (-65.16 ps) |
| tt, 25 °C, 1.80 V (tt_025C_1v80) | 132.40 | 816.28 | 51.9% (11/12) | -36.07 | 18.97 ps (-77.44 ps) |
| tt, 125 °C, 1.71 V | 121.09 | 727.51 | 56.1% (13/14) | -34.66 | 14.52 ps (-92.04 ps) |
| tt, 125 °C, 1.89 V | 141.74 | 851.46 | 62.1% (11/12) | -35.61 | 21.72 ps (-74.43 ps) |
| ss, -40 °C, 1.71 V | 96.57 | 624.11 | 31.3% (10/11) | -35.14 | 23.35 ps (-95.60 ps) |
| ss, -40 °C, 1.89 V | 124.24 | 784.71 | 39.6% (13/14) | -34.50 | 27.15 ps (-82.79 ps) |
| ss, 125 °C, 1.71 V (ss_125C_1v71) | 102.75 | 615.43 | 49.7% (13/14) | -34.29 | 17.81 ps (-100.70 ps) |
| ss, 125 °C, 1.89 V | 121.42 | 727.43 | 53.4% (13/14) | -35.60 | 25.11 ps (-84.22 ps) |
| ff, -40 °C, 1.71 V | 135.88 | 870.99 | 40.5% (10/11) | -34.61 | 10.66 ps (-82.58 ps) |
| ff, -40 °C, 1.89 V (ff_n40C_1v89) | 167.61 | 1055.36 | 49.0% (10/11) | -34.39 | 12.05 ps (-78.44 ps) |
| ff, 125 °C, 1.71 V | 140.34 | 843.26 | 60.8% (11/12) | -34.05 | 9.88 ps (-83.51 ps) |
| ff, 125 °C, 1.89 V | 162.68 | 976.15 | 64.6% (11/12) | -37.98 | 15.92 ps (-68.87 ps) |

Cold start takes 7.53 to 7.60 ms of the model's time, and 3.98 ms in the two cases at ss at N = 24 (the
logic bench's cold starts at N = 12, 18 and 24 at every corner, in the sign-off run).

With the tracking bank's 57 lines and the encoder table measured on it, the logic, taken through the
kit's stock OpenROAD flow at its repair defaults (the flow bench in the sign-off run, routed layout),
holds 113,669 µm² of cells (43%) in a 261,806 µm² core and routes with 0 DRC markers and 0 antenna nets.
It meets setup and hold at both corners with the 5% derate: 0.018 ns of setup slack at the slow corner
(ss_100C_1v60) and 1.802 ns at the fast one (ff_n40C_1v95), hold 0.372 and 0.137 ns.

The logic's power figure is of the logic before the tracking bank: 3.00 mW at tt from the switching of a
simulated locked stretch at N = 24 (`make flow-power` on the layout of the flow bench's run on 29a5178,
42,340 of 42,363 pins annotated), of which the clock tree takes 1.43 mW and the registers 1.22 mW.
OpenSTA's default activity on every input reads 37.0 mW on the same layout.

Relock from standby within 20 reference cycles is not met. After a nap in which the ring moved 0.2%
either way, LOCK returns 14 to 22 reference periods after the exit at N = 12, 18 and 24 at every corner
(the logic bench's cases in the sign-off run; five of the eighteen over 20), but the phase error settles
within 10 ps of its final envelope only 39 / 326 / 67 cycles after the exit at worst, each at N = 12
(model bench in the sign-off run; N = 18 and 24 read 21 to 32 cycles). On transistors at tt (`make
relock-tt` on 83388ac, on an earlier drawing, not run on the present one) LOCK returned 19 periods after
STANDBY fell.

## Plots

Tuning curves (extracted, band ends and every 32nd fine word, `make ring-tables`):

![tuning tt](../data/tuning_tt_025C_1v80.png)

Lock at tt (`make plots` on the sign-off run): the logic bench's cold start at N = 24 on the model, on the
committed tables of every band, through band search, fine search, the hop table and tracking to LOCK at
7595.3 µs from reset, beside run B of the loop bench on transistors (the extracted ring with the other
blocks' schematics, from the settled codes taken as locked). Run B counts 24 in each of its ten periods,
its decisions ELLLEEEEEEE, and LOCK is high in 6 of its 11 periods.

![lock tt](../data/lock_tt_025C_1v80.png)

Phase noise by source at 600 MHz (model on tables characterised through the extracted ring, an estimate
from simulated sensitivities and device noise):

![phase noise tt](../data/phase_noise_tt_025C_1v80.png)

Relock from a nap at tt (transistor run of `make relock-tt` on 83388ac, on an earlier drawing, beside the
model's two relock cases at N = 24 on that run's tables; not run on the present drawing):

![relock tt](../data/relock_tt_025C_1v80.png)

The drawn ring (layout/posring_dco.py, 92.3 × 23.9 µm, `scripts/layout_png.py`):

![layout](../data/layout_posring_dco.png)
