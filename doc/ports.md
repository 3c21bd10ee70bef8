# posring: ports, nodes and the control-line map

The blocks, the logic and the benches share the names below. The block list and the port order are the
architecture's (section "Blocks"), and the node names and the control-line map are the design's own.

The pulse generator has one port more than the architecture lists: `posring_pulsegen REFB INJ_EN DET_EN RUN
INJN SCLK EN TAP1 VDDA VSS`. `TAP1` clocks the latch that lets EN fall, with injection off, only while stage 5
is high (the note "pulsegen: a stop with injection off cut the last CLKOUT cycle").

## Ring nodes and taps (`posring_dco`)

- Ring nodes `S1`..`S5` inside the block: stage k (k = 1..4) is an AOI222 from `S(k-1)` to `Sk`, with `S0 = S5`;
  stage 5 is `S5 = NAND3(S4, EN, INJN)`.
- `TAPk` is the output of the tap inverter on `Sk`, so `TAPk = NOT Sk`. Every node has one identical tap inverter.
  `TAP5` drives `posring_outbuf`, `TAP2` drives `posring_div8`, `TAP4` drives `posring_bbpd`, and `TAP1` clocks
  the pulse generator's stop latch (one minimum NOR input). `TAP3` carries only its wire stub in
  `posring_top`; the ring bench loads `TAP1` and `TAP3` with a dummy equal to the bbpd input.
- At rest (`EN` = 0): `S5` high, `S1` low, `S2` high, `S3` low, `S4` high.
- The free-running edge is `S4` falling. Injection is `INJN` falling while `S4` is still high: it makes `S5`
  rise early. The phase error e of a reference period is t(`S4` falls) − t(`INJN` falls), both at 50% of the
  supply at the NAND3's inputs; e = 0 when both inputs move together.

## Control lines `C0`..`C23`

| lines | meaning |
|---|---|
| `C(4s+j)`, s = 0..3, j = 0..3 | enable of tri-state j of stage s+1 (high = driving) |
| `C16`..`C23` | the AOI lines `VA` and `VB` of the four stages, fine ranks 0..7 (below) |

- Band b (0..16) enables the tri-states t = 0..b-1 in thermometer order; tri-state t sits in stage (t mod 4)+1
  as its number j = t div 4, that is on line `C(4·(t mod 4) + t div 4)`.
- The eight AOI lines carry the fine code. Fine rank r (0 = smallest weight, 7 = largest) is line `C(16+r)`.
  Which AOI input each rank drives is the cell's choice. A large rank shares a stage with a small one
  (stage 1 ranks 3 and 4, stage 2 ranks 2 and 5, stage 3 ranks 1 and 6, stage 4 ranks 0 and 7), because two
  lines on one node do not add (the note "Ring: two fine lines on one stage do not add"). A line high makes
  the ring faster.
- Every control line is a static CMOS level from the logic's output cells; the ring makes the tri-states'
  complementary enables itself.

## Logic signals (`posring_ctrl`)

| signal | dir | meaning |
|---|---|---|
| `clk_ref` | in | `REFB`, the buffered reference, 25 MHz |
| `clk_pre` | in | `posring_div8.Q`, fout/8 |
| `late` | in | `posring_bbpd.LATE`; 1 when the free-running edge came after the threshold. It changes just after each `REFB` rise and is captured on the falling edge of `clk_ref` |
| `ctrl[23:0]` | out | `C0`..`C23` |
| `inj_en`, `det_en`, `run` | out | `posring_pulsegen.INJ_EN`, `DET_EN`, `RUN` |
| `div_rstn` | out | `posring_div8.RSTN` |
| `lock` | out | LOCK |
| `cal_fail`, `ref_lost` | out | CAL_FAIL, REF_LOST |
| `standby` | in | STANDBY, asynchronous; synchronised on the ungated `clk_ref` |
| `psel`, `penable`, `pwrite`, `paddr[7:0]`, `pwdata[31:0]` | in | APB3, on `clk_ref` (the register map) |
| `prdata[31:0]`, `pready`, `pslverr` | out | APB3 |
| `band[4:0]`, `fine[7:0]` | out | band and fine word in force, for observation |
