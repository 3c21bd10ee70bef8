# posring: ports, nodes and the control-line map

The blocks, the logic and the benches share the names below. The block list and the port order are the
architecture's (section "Blocks"), and the node names and the control-line map are the design's own.

## Ring nodes and taps (`posring_dco`)

- The ring nodes `S1`..`S5` are inside the block. Stage k (k = 1..4) is an AOI222 from `S(k-1)` to `Sk` with
  up to four tri-states beside it, with `S0 = S5`. Stage 5 is `S5 = NAND3(S4, EN, INJN)`.
- `TAPk` is the output of the tap inverter on `Sk`, so `TAPk = NOT Sk`. Every node has one identical tap inverter.
  `TAP5` drives `posring_outbuf`, `TAP2` drives `posring_div8`, `TAP4` drives `posring_bbpd`, and `TAP1` clocks
  the pulse generator's stop latch (one minimum NOR input). `TAP3` carries only its wire stub in
  `posring_top`. The ring bench loads `TAP1` and `TAP3` with a dummy equal to the bbpd input.
- At rest (`EN` = 0) `S5` is high, `S1` low, `S2` high, `S3` low and `S4` high.
- The free-running edge is `S4` falling; either `S4` or `INJN` falling makes `S5` rise. The phase error e
  of a reference period is t(`S4` falls) − t(`INJN` falls), both at 50% of the supply at the NAND3's
  inputs. It is 0 when both inputs move together.
- The loop does not balance near e = 0: it balances at a negative e, where the detector's decision flips,
  about -77 ps at tt, -97 ps at ss and -78 ps at ff on the extracted ring (`make model-balance` on
  660c691, after either sign of the previous decision). In lock `INJN` therefore falls after `S4`, while
  stage 5's rise is under way, and the injection's pull-up speeds the rest of that rise; an `INJN` falling
  while `S4` is still high is an injection early of the ring, as at a start, not the locked state.
  Injection starts to move stage 5's rise at about -96 ps at tt at N = 24 (the detector bench), and the detector's
  threshold is measured from that e (the datasheet).

## Pulse generator (`posring_pulsegen`)

The pulse generator has one port more than the architecture lists, `TAP1`:

    posring_pulsegen REFB INJ_EN DET_EN RUN INJN SCLK EN TAP1 VDDA VSS

`TAP1` clocks the latch that lets EN fall, with injection off, only while stage 5 is high (the note
"pulsegen: a stop with injection off cut the last CLKOUT cycle").

`SCLK` rises a trimmed delay after `INJN` falls and stays high until shortly after `REFB` falls, so the
detector's StrongARM evaluates through the reference's high half and its decision never depends on the
previous one (the note "Detector: the flip followed the previous decision"). The reference must
therefore stay high for longer than a decision near the threshold takes to complete, about 1 ns at
600 MHz and half a ring period more at 300 MHz.

## Control lines `C0`..`C56`

| lines | meaning |
|---|---|
| `C(4s+j)`, s = 0..3, j = 0..3, except `C15` | enable of tri-state j of stage s+1 (high = driving) |
| `C15` | coarse rank 8 |
| `C16`..`C20` | coarse ranks 3..7, rank r on `C(13+r)` |
| `C21`..`C56` | tracking bank, unit k (0..35) on `C(21+k)` |

- There are 15 tri-states, because stage 4 has no tri-state 3 and its line `C15` carries the largest coarse
  rank. Band b (0..15) enables the tri-states t = 0..b-1 in thermometer order. Tri-state t sits in stage
  (t mod 4)+1 as its number j = t div 4, on line `C(4·(t mod 4) + t div 4)`.
- The 9-bit fine word is split by the encoder. Coarse ranks 8 down to 3 are taken greedily against the
  band's weights in units, and the rest is the unit count u, which drives lines `C21`..`C(20+u)` low and
  the other unit lines high. A coarse line high takes its load off the ring, so the ring runs faster. A
  unit line high puts that unit's load on, so the ring runs slower.

| rank or unit | line | element | node |
|---|---|---|---|
| coarse 8, 7, 6 | `C15`, `C20`, `C19` | 16, 8 and 4 varactor cells | S1..S4 alike |
| coarse 5 | `C18` | 2 varactor cells | S2, S3 |
| coarse 4 | `C17` | 1 varactor cell | S4 |
| coarse 3 | `C16` | 1 varactor cell with a 0.42/0.55 um varactor, about half rank 4 | S4 |
| unit k | `C(21+k)` | a minimum varactor (0.42/0.15 um) on a minimum inverter of its own | S3 |

- A varactor cell is an nfet of 0.42/1.1 um with its gate on the node and its channel on an inverter of its
  own, which the rank's line inverter drives. A coarse line high drives the channel high, so the varactor
  sees less of the node's swing and the node's load falls. A unit has no line inverter, so its line high
  drives its channel low and its load is on.
- Every AOI input `A2` and `B2` is tied high in the cell.
- Every control line is a static CMOS level from the logic's output cells. The ring makes the tri-states'
  complementary enables and the coarse cells' gate drives itself.

## Logic signals (`posring_ctrl`)

| signal | dir | meaning |
|---|---|---|
| `clk_ref` | in | `REFB`, the buffered reference, 25 MHz |
| `clk_pre` | in | `posring_div8.Q`, fout/8 |
| `rst_n` | in | reset, active low: asserted at once, released on `clk_ref` |
| `late` | in | `posring_bbpd.LATE`; 1 when the free-running edge came late, at an e above the flip (about -77 ps at tt in lock; the loop's balance, above). It changes just after each `REFB` rise and is captured on the falling edge of `clk_ref` |
| `ctrl[56:0]` | out | `C0`..`C56`: the band's tri-state enables, the coarse ranks and the tracking bank's units, from the encoder of the band and fine word (`doc/registers.md`). From reset until the first codes they carry band 0 and fine word 0, every unit's load on |
| `inj_en`, `det_en`, `run` | out | `posring_pulsegen.INJ_EN`, `DET_EN`, `RUN` |
| `div_rstn` | out | `posring_div8.RSTN` |
| `lock` | out | LOCK |
| `cal_fail`, `ref_lost` | out | CAL_FAIL, REF_LOST. `ref_lost` rises from the reference monitor (clk_pre) on the loss itself, while `clk_ref` is stopped, and is then held by the sticky STATUS flag |
| `standby` | in | STANDBY, asynchronous; synchronised on the ungated `clk_ref` |
| `psel`, `penable`, `pwrite`, `paddr[7:0]`, `pwdata[31:0]` | in | APB3, on `clk_ref` (the register map) |
| `prdata[31:0]`, `pready`, `pslverr` | out | APB3 |
| `band[4:0]`, `fine[8:0]` | out | band and fine word in force, for observation |
