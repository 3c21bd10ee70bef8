Design review
=============

The architecture was reviewed five times against the specification: before any circuit existed (R1 to
R12), after the first transistor loop (R13 to R24), after the logic, the model and the three corners
(R25 to R29), on the varactor-cell DAC (R30 to R32), after the drawn ring's landings (R33 to R44), and on
the results of the drawn ring with its plan for a tracking bank (R45 to R52, of which R45, R47, R49 and
R51 are closed with the bank in the ring; R46, R48, R50 and R52 wait for the loop on the bank). R53 and
R54 are faults that runs over the specification's whole range of supply and temperature showed, beyond
the three characterisation corners.
Every finding is a failing case worked through
the architecture, and the architecture was changed for each one. The table keeps, for every finding, the case, its severity, the fix, the test or run
that covers it and its result on the cells as they stand.
A finding is high when a row of the specification can't be met or the output can carry runts or slipped
cycles in normal operation, and medium when the fault is confined to a mode change, a misuse or a margin.

The ring is drawn, and every bench of the loop, the ring rows, the detector, standby and the model
simulates its C-only extraction beside the other blocks' schematics (ngspice on the hand-written cells,
with junction areas and estimated wire loads), or runs the model on tables made through those netlists.
Each result names its run. A result of the sign-off run of d13bcab comes from the extraction, and one of
an earlier run from the wire-loaded schematic before the ring was drawn. The sign-off run is the whole
CI run on a clean clone, on 8 cores, named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 24 16 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R1
     - Sixteen band steps falling from 10% to 4% multiply to 2.95:1, while the corners need 6.2 to 7.1:1
       at tt. At ss no band reaches N = 17 and above, and at ff none comes down to N = 16.
     - high
     - The ladder is planned as a product. The tri-states grow about 1.5 times a group, stage 5 is a
       strong NAND3, and the wire-loaded schematic must reach fmin ≤ 255 MHz at ff and fmax ≥ 700 MHz
       at ss (the architecture, section The ring).
     - Ring bench: the ends of all 17 bands at every corner.
     - Met. On the extraction of the drawing of 4de0aa2 fmin is 132.40, 102.75 and 167.61 MHz and fmax
       816.28, 615.43 and 1055.36 MHz at tt, ss and ff, and adjacent bands over 300 to 600 MHz overlap by
       at least 51.9, 49.7 and 49.0% of a step (ring bench in the sign-off run of 0270e90); over every
       crossing of the supply and temperature range by 31.3% at the least (R54).
   * - R2
     - Binary fine weights spread over the stages are not monotonic. At ff in band 0 the code 63 to 64
       lowers f by about 1.2%, and in band 1 a carry steps 17 to 20 LSB.
     - high
     - Sub-binary weights on the eight AOI lines, a large rank paired with a small one on each stage.
       The encoder converts greedily against measured per-band weights, committed with its generator.
     - ``make ring-tables`` (band ends and every 32nd word of every band at every corner, recorded on
       the extraction). The ring bench checks each encoder transition in CI.
     - Met. The largest step over the bands that hold part of 300 to 600 MHz is 0.152, 0.125 and
       0.181% at tt, ss and ff on the extraction of the 2.1 um drawing with the encoder table measured
       on it at tt, and 0.072 to 0.186% over five tt mismatch samples (ring bench by signoff sim on
       24abd71 and, with the samples, on 640c689). The fine DAC is varactor cells with small elements under them (R30 to R32).
       ``make ring-sweep`` has not been run on the extraction.
   * - R3
     - At ff, 600 MHz sits mid-ladder where a fine step is about 0.1%, so LSB_e is 40 ps, ē reaches 60 ps
       and the spur is -28.9 dBc. With θ = 10 ps, e falls below zero and injection misses for several
       periods.
     - high
     - LSB_e ≤ 15 ps at the codes that hold 600 MHz, from the ring or from a first-order ΣΔ on the fine
       word's fraction clocked by clk_pre, and θ = 30 ± 5 ps so that θ ≥ LSB_e + 3σ_e.
     - Loop bench at ff and ss, printing the least e over the locked run beside the spur. A model
       sweep of θ against LSB_e.
     - The least e over run B's ten locked periods is -139.9 ps at tt, -145.2 ps at ss and -67.8 ps at ff, with
       the spur under R18. θ is met (R4). The ΣΔ and the model are built (R18, R20); a model sweep of θ
       against LSB_e is not built yet.
   * - R4
     - Comparing TAP4 with TAP3 puts T/20 into θ, about 70 ps at N = 24 and 155 ps at N = 12, which is
       outside 0 to 50 ps and moves 80 ps across N. A bench with injection off never shows that
       injection acts.
     - high
     - The detector compares TAP4 with its own complement. θ is measured with injection on, against the e
       where INJN starts to move stage 5. SCLK starts from the pulse itself through a trimmed delay,
       because a replica of stage 5 samples twice its delay too late (the note "detector: SCLK through a
       replica of stage 5 samples far too late").
     - Detector bench at the N = 12, 18 and 24 codes, every corner, and ten tt mismatch samples.
     - Met at the corners and under mismatch. On the extraction of the drawing of 4de0aa2, with the
       pulse generator's SCLK through a copy of the detector's input gate (R53), the threshold is 18.97
       to 20.40 ps at tt, 17.81 to 20.25 at ss and 12.05 to 19.75 at ff over the three codes, and 7.23
       to 31.77 ps over the ten tt samples (detector bench in the sign-off run of 0270e90), 9.88 to
       27.15 ps at N = 24 over the crossings of the range.
   * - R5
     - With e near θ and below the NAND's own delay, both PMOS of stage 5 conduct and the correction is
       about half of e. A model with an either/or injection rule answers a 40 ps step in one period where
       the transistors halve it each period, an error of about 50%.
     - high
     - Stage 5 is characterised at each corner as a table of output time over the INJN-to-stage-4
       separation (-T/2 to +T/2), with both slews and the trailing-edge hold, and the model uses it.
     - Agree bench: reference steps of ±20, ±50 and ±150 ps, each within 20%.
     - Met. The model carries stage 5 as its measured injection table, and the agree bench (steps of -50, +50,
       -150 and +150 ps) gives 16.5% at tt, 9.1% at ss and 13.0% at ff (agree bench by signoff sim, the model
       against the corner's transistor deck).
   * - R6
     - The capture window is 0 < e < Wp, not T/2. A 64-cycle fine search leaves e off by up to ±210 ps
       at N = 24 and ±830 ps at N = 12, and a fast ring passes the lock detector while slipping cycles.
     - high
     - The fine search ends on a 1024-cycle count and parks e near 100 ps. Cold LOCK needs a 1024-cycle
       count of 128N ± 1 and no run of one decision sign longer than 8.
     - Logic bench: cold starts 1% fast and 1% slow at N = 12, 18 and 24 around the model with each
       corner's table. LOCK is never high while a count misses.
     - Built in the logic: the fine search ends on a 1024-cycle count and cold LOCK needs 128N ± 1, no run over
       8 and the word in its window (tests/rtl/tb_ctrl.sv in Icarus around a stand-in ring: cold LOCK at N = 24
       and 12). Around the model (logic bench), all 18 cold starts lock with every count right and every
       locked period within 0.05·T of the balance point, LOCK at 7.5 to 7.6 ms with the hop table over five
       bands. Tracking walks into lock from the slow side: one LSB a late decision, and the first early
       one steps back 4 LSB and hands over (notes/rtl-search-overshoot-fast.md).
   * - R7
     - A band hop lands blind. The upward search never counted the band above, one 64-cycle count is T/8
       of e (208 ps at 600 MHz), and a rule of "slower by less than 1/(2N)" lets e reach T/2, beyond Wp.
       Every hop then brings runts, slips and a recalibration.
     - high
     - At cold start, long counts measure the hop table (for each band that drift can reach, the fine
       code that matches a neighbour's rail). A hop moves there before the rail and lands with e in
       (θ, θ + 40 ps) on the slow side.
     - Model at ss and ff, N = 12 and 24, under a -40 to 125 to -40 °C ramp that forces at least four hops
       each way. A logic-bench hop case.
     - Built in the logic: the hop table from 4096-cycle counts for the two neighbours of the calibrated band,
       and a hop that lands on the slow side and searches (tb_ctrl: a hop under drift with LOCK kept). The
       table holds eight entries over five bands (two below to two above the calibrated one), so a second
       hop finds its code (tb_ctrl). The model's tables at two temperatures are not built yet.
   * - R8
     - An EN from a clk_ref flop falls 1 to 2 ns after REFB, inside a low half-cycle at 600 MHz, and cuts
       a runt into CLKOUT and div8. Relock from half a period early at N = 12, ss takes 28 cycles against
       20, and a restart later than Wp leaves a runt.
     - high
     - EN passes a latch on VDDA that is open only while INJN is low, and injection stays on until EN has
       fallen. The restart phase is then known, the slide is sized in time, the code is restored after
       capture, the accumulator is retained and counts that span a nap are discarded (R14, R21 and R23
       refine it).
     - Standby bench at ss and ff: no CLKOUT pulse narrower than 0.45·T. Model relock over 3 corners,
       N = 12, 18 and 24, 32 start phases and ±0.5% drift: at most 20 cycles.
     - Entry and exit are met at every corner. With the logic's own sequence from the N = 24 preset
       start, the narrowest CLKOUT pulse over the entry and the exit is 0.482 / 0.460 / 0.497·T at tt /
       ss / ff on the drawn ring's extraction, no CLKOUT edge follows in standby, the ring restarts with
       e = -379.6 / -301.4 / -473.5 ps, and standby power is 7.25 / 7.59 / 9.63 µW (standby bench, sign-off
       run of d13bcab at tt, make standby-corners at ss and ff, notes/standby-corners.md). At ss the
       narrowest pulse lies 0.002·T under the ring's own duty. Relock is R14's.
   * - R9
     - N = 11 at ff accepts band 0 with the ring too fast, so injection gives runts and N+1 periods with
       CAL_FAIL low. N = 25 at ff drives clk_pre to about 175 MHz.
     - medium
     - N takes 12 to 24 only (other writes are refused and flagged, reset is legal). Band calibration
       fails both ways, with injection and the detector off.
     - Logic-bench cases: too fast (ff table +5%, N = 12), too slow (ss table -5%, N = 24), and writes
       of N = 0, 11, 25 and 255.
     - Built in the logic: writes outside 12 to 24 are refused with PSLVERR and flagged in N_ERR, and
       calibration fails both ways with injection and detector off and the ring stopped (tb_ctrl: writes of 0,
       11, 25 and 255; too fast and too slow). Around the model (logic bench) both calibration failures and
       the four refused writes pass; CAL_FAIL now parks the calibration's codes (notes/rtl-cal-fail-park.md).
   * - R10
     - The logic runs on clk_ref, so a lost reference goes unseen. LOCK stays at 1, the clk_pre counter
       wraps, and on return a garbage count picks a wrong band.
     - medium
     - A reference monitor in the clk_pre domain clears LOCK, sets REF_LOST, freezes the codes and voids
       open windows after 3 periods with no reference edge. Counters saturate, and the loop restarts
       through the standby exit.
     - Logic bench: REF stopped for 1, 64 and 10⁴ cycles during band search, tracking and standby entry,
       returned at 16 phases. LOCK falls within 4 periods, nothing hangs or wraps, relock within 20.
     - Built in the logic: the reference monitor in the clk_pre domain clears LOCK and both enables and sets
       REF_LOST (tb_ctrl: injection and LOCK off within 4 periods, LOCK again 13 periods after the return). On
       transistors the reference's return with the enables cleared gives no INJN or SCLK edge and a narrowest
       CLKOUT pulse of 0.490 T at tt (refloss deck, signoff sim, first ring). Around the model (logic bench) the
       reference stopped for 1, 64 and 10⁴ cycles passes in band search and at standby entry, and for one
       cycle in tracking; after 64 and 10⁴ cycles in tracking the relock takes over 20 periods at every
       return phase, as R14.
   * - R11
     - A staircase over every code (2,176 to 4,352 codes) is 2 to 4 million time points a run, and 3
       corners with 5 mismatch samples make 10 to 50 core-hours against CI's 4. The detector's slow
       phase walk adds 1.5 core-hours.
     - high
     - CI's ring bench measures every band's ends and each encoder transition in the bands that hold
       300 to 600 MHz, in one-thread runs. The full sweep is a make target with recorded results. The
       detector bench bisects on short runs.
     - A whole ``signoff run`` timed on 8 cores, within 30 minutes and 200 core-minutes, recorded.
     - The ring bench runs one ngspice process at a time and a mismatch sample measures only its fine steps.
       The sign-off run took 2270 s (37.8 minutes) on 8 cores and 270 core-minutes, against 30 minutes and 200:
       missed, with the three 2 µs transistor loop runs about 100 of the core-minutes.
   * - R12
     - Band search overshoots clk_pre to 82 to 90 MHz and a band override can reach about 175 MHz, which an
       SDC at 75 MHz would not time.
     - medium
     - The SDC times clk_pre at 200 MHz.
     - Flow bench: no negative slack with clk_pre at 5 ns, slow and fast corners, 5% derate.
     - Missed. The SDC times clk_pre at 5 ns and clk_ref at 40 ns with a 5% derate, and the stock flow
       routes the logic with no routing or DRC violation. Setup misses by 13.96 ns at the slow corner
       (1.105 ns of slack at the fast one, hold 0.240 and 0.117 ns), on the RTL's half-period path from the
       decision taken on clk_ref's falling edge through the tracking loop and both encoders into the lines
       (one run of flow/run.sh on 00e198d, notes/flow-posring-ctrl.md). The flow bench is not in the
       configuration yet.
   * - R13
     - If the EN latch opens only on injection pulses, the ring can't start from reset, because injection
       is off in band search. An EN of 1 at power-up would never stop in standby or after CAL_FAIL.
     - high
     - The pulse generator's chain runs once whenever RUN and EN differ, injection on or off (R23 gives
       the stop).
     - Transistor runs of a start from reset with injection off and of a stop after CAL_FAIL.
     - Met. On the drawn ring's extraction the start from reset with injection off starts the ring with a
       narrowest CLKOUT pulse of 0.4812 / 0.4595 / 0.4973 T at tt / ss / ff (start_noinj deck, make stops
       on a011a25; 0.4935 / 0.4644 / 0.4645 T on the schematic before), and the stop with injection off is
       R23's. At ff the deck's latch leaves its initial
       state before RUN rises (notes/stops-start-init.md).
   * - R14
     - A nap that moves the ring 0.2% faster (80 ps a period at N = 24) leaves e at -50 ps after the
       restore. At one LSB per 16 decisions, relock then takes over 50 cycles against 20.
     - high
     - After capture, a LATE-steered search with large halving steps (R21), then the shift-k loop.
     - Model relock at every corner, N = 12, 18 and 24, with the ring moved ±0.2% during the nap. A
       logic-bench case.
     - Not met. The relock search is built in the logic, and the warm capture wait is bounded
       (notes/rtl-warm-capture-wait.md). On the model the ring moved 0.2% slow in the nap relocks in 66 to 169
       cycles and 0.2% fast does not relock within 400, at N = 12, 18 and 24 and every corner (model bench by
       signoff sim). The restart timed from N (R21) is not built. On transistors at tt, N = 24, a nap
       with no drift left LOCK low 32 periods after the exit. On the wire-loaded schematic the ring
       restarted at -497 ps and slid back with every decision early (notes/relock-nap-no-drift.md). On the
       drawn ring's extraction, with the nap bound, it restarted on the slow side at -379.7 ps, walked up
       through +106 ps and was still stepping down on early decisions at the end (make relock-tt), while the
       model's cases of 0.2% either way raise LOCK 26 and 27 periods after the exit (README, relock).
   * - R15
     - A write of N = 12 while locked at 24 leaves the ring at 600 MHz with LOCK high for 41 µs, and warm
       LOCK after standby would confirm the old multiple.
     - high
     - A write of N clears LOCK at once and restarts band search. Warm LOCK is allowed only for codes
       locked at the N in force, and a count miss restarts band search.
     - Logic-bench case: 24 to 12 while locked. LOCK falls at the write and returns only at 300 MHz.
     - Met in the logic: a write of N clears LOCK at once and restarts band search, and warm LOCK needs codes
       locked at the N in force (tb_ctrl: 24 to 12 while locked, LOCK falls at the write and returns at 300
       MHz). Around the model (logic bench) LOCK falls at the write and rises only once the loop has locked
       at N = 12 (met since the slow-side walk).
   * - R16
     - A hop needs 0.1% accuracy, but a 1024-cycle count gives 26 ps of e a code at N = 12 (52 ps between
       two codes), and the table is used after drift has moved the drive ratio. A hop can land at e < 0
       with LOCK high.
     - medium
     - The hop table comes from 4096-cycle counts, and after each hop a LATE-steered search runs until the
       decisions alternate.
     - Model and logic-bench hops under a -40 to 125 to -40 °C ramp, with tables made at one temperature.
     - Partly built: the hop table from 4096-cycle counts over five bands and the search after a hop are in
       the logic (tb_ctrl). Hops start MARGIN inside the rail and land 2 LSB slow. Around the model (logic
       bench) each ramp now starts at the ring's fastest end and forces a hop, but every ramp fails its
       check of LOCK high with e < 0 after a hop, some locked periods lie over 0.05·T from the balance
       point, and the drift of 25% past two bands hops but does not follow: listed misses. The check of e < 0
       conflicts with a balance point that sits at θ, below zero, and is kept as written. Tables made at one
       temperature and used at another are not built.
   * - R17
     - At ss the transistor loop sat early at e ≈ -117 ps, the fine word stepping down one LSB every 16
       periods, and had not settled when the run ended. A fast ring is also held in a false lock by the
       pulse's trailing edge.
     - high
     - A run of one decision sign longer than 8 starts a search. The accumulator's step doubles every
       second period up to 8 LSB and halves at each sign change.
     - Loop bench locks at ss and ff. The model starts from the early side at every corner.
     - Met by the specification's two runs (loop bench by signoff sim). The model, started from the preset
       codes at each corner on tables characterised there, holds LOCK with e settled (tt word 94, ss 344, ff
       235, within 20 µs), and the transistor loop started there counts 24 in each of ten periods with every
       correction of the right sign. The whole transistor run of 2 µs (`make loop-full`) still ends unsettled
       at every corner: the search is disarmed by the start's slide and the tracking at k = 5 moves one LSB in
       32 periods (notes/loop-dac-slow-settle.md, five attempts recorded, among them a search that ignores the
       slide, not adopted).
   * - R18
     - As built, LSB_e is 165 ps at tt and about 300 ps at ff. e toggles over 240 and 400 ps, and the
       spur is -27.7 and -21.8 dBc against -30 at every corner.
     - high
     - ē of about 35 ps at most, with e's toggle within about 20 ps. This needs a smaller LSB at the lock
       codes (R20), the ΣΔ at clk_pre (steps of LSB_e·8/N, R22) and θ of 20 to 30 ps, all sized with the
       model.
     - Loop bench spur at the three corners. Model sweep of θ, LSB_e and the ΣΔ.
     - Met on the extraction of the drawing of 4de0aa2: -36.07, -34.29 and -34.39 dBc at tt, ss and ff
       (run B of the loop bench in the sign-off run of 0270e90, from run A's codes taken as locked), and
       -32.29 to -37.98 dBc over the crossings of the supply and temperature range (R53).
   * - R19
     - A clean-clone CI run took 79 minutes on 8 cores and 376 core-minutes and failed, because the standby
       bench hit its 10-minute time-out beside a loop run. The ring bench costs about 180 core-minutes and
       a transistor loop run 41 to 45 CPU-minutes a corner. On a 2-core machine that is over 3 hours
       against CI's 120 minutes.
     - high
     - At most 200 core-minutes and 30 minutes on 8 cores, every bench budgeted from measured run times.
       Command benches run their simulations one at a time under sign-off, a mismatch sample measures only
       its sampled rows, and time-outs are three times the measured run. The loop runs under 30 minutes a
       corner or gives way to the two-run method. The model runs at least 4·10⁴ times faster than the
       transistor loop.
     - The whole CI run timed and its core-minutes recorded with the results. The model's speed
       measured side by side with the transistor loop.
     - Missed. The ring bench costs about 40 core-minutes with the fine DAC (its samples measure the rank-6
       and higher carries alone, 2.6 to 2.9 CPU-minutes each) and the detector about 45, and the model runs
       7.5·10⁵ to 1.4·10⁶ times faster than the transistor deck (agree bench). The loop bench is the
       specification's two runs (27.1 to 28.0 CPU-minutes a corner in the sign-off run, against about 32 for
       the whole 2 µs run, which stays as `make loop-full`). The sign-off run of f3aec7c took 48.3 minutes and
       298 core-minutes.
   * - R20
     - The bang-bang limit cycle is the loop's largest error. Over 16 locked periods the output's
       time-interval error is 60 ps rms at tt (54 ps inside 10 kHz to 12.5 MHz) and 125 ps at ff, and the
       largest spur within 12.5 MHz is -17 dBc at 3.1 MHz (tt). The jitter row can't be met with LSB_e of
       165 to 300 ps, and a 10-period spectrum of an 8-period cycle reads the reference spur about 2 dB
       low.
     - high
     - The fine LSB at the lock codes comes down to about 15 to 20 ps of e (0.04 to 0.05%) by a ring change
       made before the ring is drawn, with the ΣΔ on top. The loop bench takes its spectrum over a whole
       number of limit cycles and prints the largest spur within 12.5 MHz and the in-band rms of the
       time-interval error. The model reports random and deterministic jitter apart.
     - Loop bench figures at every corner. The model's jitter by source.
     - Met in the model; on transistors run B's e spans 30 to 42 ps. The ring's fine
       element is a 9-bit DAC on the AOI222 stages and 16 bands, ranks 4 to 8 of varactor cells: the
       largest step is 0.220 / 0.174 / 0.248% at tt / ss / ff and the LSB at the 600 MHz codes 0.041 to
       0.053% (ring bench, schematic, notes/ring-fine-dac.md, notes/ring-fine-mismatch.md). The model's
       jitter is 3.11 ps at tt (2.74 ps random estimate, 1.46 ps deterministic), 4.06 at ss and 3.17 at ff
       (model bench, schematic tables). Run B of the loop bench (schematic, no device noise) reads e over
       -103.8 to -73.4 ps at tt, an in-band line of -35.55 / -32.09 / -35.56 dBc and a time-interval error
       of 7.5 / 11.1 / 7.5 ps rms at tt / ss / ff.
   * - R21
     - The ring restarts T/2 − Wp − t_nand early (1.3 ns at N = 12, ff). A slide capped at 0.8·(Wp − θ) a
       period takes 10 periods with no drift and 27 with the ring 0.2% fast, and a search started from a
       run of 8 crosses at decision 15. None of these fits 20 cycles.
     - high
     - A restart delay chosen from N puts the first edge inside (θ, Wp). From capture the search starts
       at half the nap bound, decides every second period and halves at each sign change.
     - Model relock at N = 12, ff, with ±0.2% drift (must hold) and ±0.5% (recorded).
     - Not built yet: the restart delay chosen from N. The relock search from capture is built in the logic
       (first step 2^RELOCK LSB, a decision every second period, halving at each turn). A placement in the
       logic was tried on the model: a slow restart word held until the first reference edge, its slip
       trimmed by trial naps, put the first e within about 80 ps of the trimmed point at every corner, but
       none of three searches after it both met 20 periods and kept the ring out of the pulse's
       trailing-edge hold (notes/relock-restart-slip.md). The logic bench now counts a locked period with
       e below -200 ps as held.
   * - R22
     - A ΣΔ on clk_pre drives lines that are registered on clk_ref. At odd N a clk_pre edge meets the
       clk_ref flops switching, the encoder's ranks on a 5 ns path need about 12 ns at ss, and a hop could
       run the ring a band fast for 8 ring cycles (e of 2.5 ns, a slip).
     - high
     - Both words w and w+1 are encoded on clk_ref and copied by a toggle handshake into clk_pre shadow
       registers, and the ΣΔ bit selects between them. The handshake's delay is loop delay in the model,
       and the crossing is declared in the SDC.
     - Logic bench over every N and divider phase. Flow bench timing of the crossing.
     - Built in the logic: both words are encoded on clk_ref and copied by a toggle handshake into clk_pre
       shadow registers (tests/rtl/tb_lines.sv: 92 checks, 0 failures). Around the model (logic bench) 12 of
       the 13 multiples pass at every divider phase; at N = 13 one line change is launched by clk_ref and
       some locked periods miscount. That change was a false REF_LOST from a search that ran the ring fast,
       and with the slow-side walk every multiple from 12 to 24 passes at every divider phase. The flow's
       timing is not built yet.
   * - R23
     - Stopping a ring that is not locked (injection off, as in standby during band search or after
       CAL_FAIL) drops EN at a fixed delay after REFB. Half the time stage 5 is low, and the cut leaves a
       CLKOUT pulse under 0.45·T. After REF_LOST, INJ_EN stays high and the returning edge injects at a
       random e.
     - medium
     - EN falls only while stage 4 is low (stage 5 already high). The reference monitor clears INJ_EN and
       DET_EN at once.
     - Standby bench: stops with injection off and the reference's return, with no CLKOUT pulse under
       0.45·T.
     - Met on transistors. EN now falls only after TAP1 rises (stage 5 high), through a latch clocked by the
       ring. On the drawn ring's extraction eight stops with injection off at eight ring phases leave a
       narrowest CLKOUT pulse of 0.4810 / 0.4591 / 0.4963 T at tt / ss / ff, each within 0.0009 T of the
       ring's own duty, with no edge after a stop (stop_noinj deck, make stops on a011a25; 0.4934 / 0.4633 /
       0.4645 T on the schematic), where the former cell left 0.195 and 0.242 T at tt and ff on the first
       ring. The reference monitor clears both enables at once (R10). The standby bench gives a narrowest
       CLKOUT pulse of 0.495 T at tt with no edge in standby (sign-off run of 58275e6).
   * - R24
     - The standby exit ignores the state that standby was entered from. After CAL_FAIL (5% fast, fine on
       its rail) a nap restarts the ring with injection on, and after a nap in band search the retained
       band is a step low (runts for 41 µs).
     - medium
     - The state survives standby. The exit restarts warm only from track or LOCK with codes locked at
       the N in force, and from a search it runs band search again with injection off. After CAL_FAIL the
       ring stays stopped until a write of N or a reset.
     - Logic-bench cases: naps after CAL_FAIL and during band search.
     - Built in the logic: the state survives standby, the warm exit needs codes locked at this N, and after
       CAL_FAIL the ring stays stopped until a write of N or a reset (tb_ctrl: CAL_FAIL with the ring kept
       stopped after RUN and after a nap; warm LOCK 14 periods after STANDBY fell). Around the model (logic
       bench) STANDBY during band search and after CAL_FAIL, with the exits that follow, both pass.
   * - R25
     - The restart word's end, ordered at the first reference edge, reaches the lines through the
       clk_ref-to-clk_pre handshake 16 to 24 ring cycles late. The word runs about 1.2% slow at N = 24 and
       3.3% at N = 12, so the second e gains 320 to 480 ps at N = 24 (past Wp, 281 ps at ff) and about 1.3 ns
       at N = 12, with runts and slipped counts. At N = 12 the slip is 61 to 90 words, so a retained word of
       40 at ff clamps and the first e lands about 770 ps early, and a slip fixed in words moves the first e
       by 130 ps for a 10% change of the LSB.
     - high
     - The clk_pre side owns the restart word. It holds for a fixed number of clk_pre cycles from EN (8 or
       16 ring cycles, below N), or a select clocked by the first injection pulse ends it. The slip is a
       fraction of the period, converted with the measured weights at each exit and trimmed again after a
       hop or a write of N. Near the low rail the restart word comes from the band below.
     - Model relock at N = 12, 18 and 24 at every corner with ±0.2% drift, every period's count and e
       printed. The transistor relock run at tt.
     - Built in the logic with the reference side owning the restart word: the prescaler side is in reset
       from the nap to past the first injection, so the lines come from clk_ref there, the restart word is
       held in the tracking state from the ring's start to the first injection, and the banks the prescaler
       side copies skip it. The slip is in LSB of the band in force, trimmed by trial naps at the first LOCK
       and after a write of N (doc/registers.md), not after a hop. Near the low rail the restart word stops
       at word 0; the band below is not used. Results under R36.
   * - R26
     - At ff the LSB at the lock codes is 0.039%, so 0.2% is 5.1 LSB. With B = 5 a ring moved 0.2% slow
       starts 10.1 LSB slow and walks 11 decisions, and with a front end of at least 3 cycles N = 12 at ff
       needs 3 + 1 + 11 + 2 + 3 = 20 cycles with no margin. The walk hands the shift-k loop a word 1.5 to
       2.5 LSB fast, so e leaves the pulled region within two periods and warm LOCK sees no late decision.
     - high
     - B and the walk's counts come from the measured LSB of the band in force. At the first early
       decision the word steps back by the loop delay plus one LSB. The walk takes two LSB a decision
       where the model shows the one-LSB walk too long.
     - Model relock at ff, N = 12, with ±0.2% drift (must hold) and ±0.5% (recorded).
     - Built with direct lines for the walk, so the loop delay is one period at every N and the walk steps
       two LSB at every N. The step back is seven LSB, not the loop delay plus one, because the first early
       decision comes three to nine LSB past the balance point (notes/relock-walk-direct.md). B still
       counts words of the encoder table. Results under R36.
   * - R27
     - A ring locked at N = 24 at ss that runs 0.2% fast (a 4 mV supply step) moves e 80 ps a period early
       and reaches the pulse's trailing-edge hold at about -403 ps in four periods, while the search arms
       only after 8 early decisions. A held ring still counts N, and LOCK falls only on a count miss, a
       write of N, a rail or REF_LOST, so LOCK stays high through the hold.
     - high
     - LOCK falls and the search arms on a run of early decisions longer than the limit cycle shows. The
       logic bench fails every locked period whose e lies more than 0.05·T from the balance point.
     - Logic-bench case: a 0.2% step fast while locked at N = 24 at each corner's tables. Every cold start,
       hop and N write checked the same way.
     - Built: with LOCK high an early run longer than RUN_LIMIT (LOCKWIN[13:8], 63 from reset) drops LOCK
       and starts the walk, and the logic bench fails every locked period more than 0.05·T from the balance
       point at every entry to tracking. A shorter limit dropped LOCK in true lock, where the model's ring
       sits a few ps early of θ for up to 64 decisions. The 0.2% step fast while locked still holds about 61
       locked periods on the trailing edge before LOCK falls at each corner's tables, a listed miss
       (notes/rtl-lock-held-ring.md).
   * - R28
     - The CI budget is spent. The landed run took 247 core-minutes on the host that landed it, and 604
       core-minutes and 113 minutes (7 inside CI's limit) from a clean clone on a slower host, with the
       model and agree benches sharing one characterisation, standby at tt only and no flow or drawn
       ring. Agree's own characterisation, standby at ss and ff and the drawn ring's ring bench add about
       60, or about 154 minutes on 2 cores against 120.
     - high
     - Agree characterises only what the phase-step response reads, the drawn ring's configuration measures
       only its row and the model's characterisation only the bands its cases use. Fewer time steps only
       where 200 steps a cycle shows the figures unchanged, faults on the shortest bench, and an extracted
       ring run timed before the layout lands. The target is 120 core-minutes and 30 minutes on the
       developer's host, with the faults' phase at most 5 minutes.
     - The whole `.ci/run` timed on a clean clone, its core-minutes in the README.
     - Not met. The whole `.ci/run` on a clean clone of 34ca28e took 56.0 minutes and 400 core-minutes on
       8 cores of the developer's host with nothing beside it, its faults' phase 196 s, with every figure
       as in the run of 58275e6 (60.3 minutes, 409 core-minutes). The faults' phase is inside its aim since
       each fault is shown by its own short test. Each bench characterises on its own, agree and the loop's
       run A only the bands they read, and the detector, loop, standby and agree benches are cheaper with
       their figures unchanged (the agree deck on KLU). KLU in the characteriser moved the model's and
       agree's figures through the time grid of its band-end run, and in the standby deck it failed at ss,
       so neither is used. As benched, the rows cost about 350 core-minutes at the least
       (notes/ci-budget.md). The drawn ring's own configuration is estimated at 1 to 3 CPU-minutes.
   * - R29
     - The R7 ramp forces at least four hops each way, so the ring ends two to four bands from the
       calibrated one. With weights measured only in the calibrated band and its two neighbours, the
       encoder falls back to the tt table there (0.56 to 0.69% steps on the samples, 0.11% run-backs at
       ss), while a ring bench that emulates the measurement in every band it checks would pass.
     - medium
     - The weights are measured in every band that the hop table reaches (about 1.6 ms a band), and the
       ring bench emulates the measurement in that set only.
     - Ring bench on the samples with the emulated measurement. Logic-bench hop ramp with weights away from
       the table.
     - Not needed with the DAC as built. Ranks 4 to 8 are varactor cells whose own mismatch holds the row
       with the one table measured at tt (notes/ring-fine-mismatch.md): fine_step_mismatch reads 0.147 to
       0.217% over the five tt samples (ring bench with its samples in the sign-off run, schematic), so a hop into any band
       keeps the table's weights and no start-up measurement is built.
   * - R30
     - A chained ring run read a step differently with the codes run before it: on sample 1, band 4,
       fine 349 to 350 read +0.272% as the first pair of a run, +0.157% after fine 233 to 292 and
       +0.207% with each code alone from rest. The spread is two LSB and a quarter of the fine_step limit,
       and the encoder, tuning and model tables come from such runs.
     - medium
     - The lines that held one level over a run shared two tb_drv outputs, which tied the ring's coupling
       into them together. Every line now has its own driver, and one settling rule in
       benches/ring/ringsim.py serves the ring bench, the table generators and the characteriser
       (notes/ring-step-history.md).
     - ``make ring-history`` on the nominal ring and samples 1 and 2. The settling and reading rule by
       tests/bench/test_ring_settle.py.
     - Met. The three readings agree within 0.0037% nominal, 0.0078% on sample 1 and 0.0011% on sample 2
       (schematic, signoff sim at tt).
   * - R31
     - The 600 MHz windows hold steps that run against the word or span several LSB, and a bang-bang loop
       whose limit cycle spans such a code dithers over 2 to 3 LSB.
     - medium
     - Every negative step and every step over twice the window's median, listed by corner, band and word,
       and the tracking loop's limit cycle on the model at each corner's lock codes.
     - `make ring-lsb` at the three corners. The model's limit cycle at the lock codes.
     - Listed in notes/ring-lock-code-steps.md from the fixed bench (schematic, signoff sim): one step
       against the word at tt and ss and two at ff, the least -0.0513% at ff band 8, fine 316 to 317, and
       a step of 2.1 times the median at the ff lock word. The windows miss the tt and ss lock words. On
       the model at each corner's committed tables (``make model-limit-cycle``), the loop holds one word
       and the sigma-delta toggles it with the next, so a limit cycle spans one encoder step. Three
       spans are over 2 LSB, tt N = 24 band 11 (2.07), ss N = 18 band 11 (2.26) and ss N = 12 band 7
       (2.42), each from ranks 0 to 3, which the planned start-up measurement of ranks 4 to 8 does not
       reach (notes/model-lock-code-limit-cycle.md). The spur that follows is -33.6 to -41.7 dBc (model) over the
       bands that hold 600 MHz at N = 24.
   * - R32
     - CI computes figures that no row judges: the ring bench's 600 MHz windows and the model bench's noise
       runs at ss and ff.
     - low
     - Those runs become make targets whose results are recorded, and the rows judged in CI keep their
       benches.
     - The clean-clone `.ci/run` timed, its minutes and core-minutes in the README.
     - The ring's windows run by ``make ring-lsb`` and the model bench's noise runs at ss and ff by
       ``make jitter-corners``, neither in CI (2.4 and 4.1 CPU-minutes saved at ss and ff).
   * - R33
     - The decision, loaded on clk_ref's fall, ran through the tracking update and both greedy encoders
       into the lines by the next rise: about 33 ns against 20 at ss_100C_1v60, worst setup slack
       -13.958 ns in the routed flow.
     - high
     - Both next states of the tracking loop and the four line patterns (w and w + 1 for a late and an
       early decision) are formed from registered state over the whole period, each in a module kept
       whole in synthesis, and the decision selects by an and-or at the rise, so the lines move at the
       same edge.
     - Flow bench (setup slack at both corners); the logic bench before and after; tb_decisions, the
       lines on the model's recorded decision stream against the logic of 6ff026e.
     - Met for this path. late_q no longer limits at either corner (flow bench by signoff sim on
       53e973f). The logic bench reads 78 cases and 65 failed checks in the same 30 cases, every case
       line as on 6ff026e, and tb_decisions holds 1,467 samples of the lines, 663 after a late and 804
       after an early decision, equal to the old logic's.
       With the relock logic and the port cells the logic bench reads 96 cases and 30 failed checks in
       the same 16 cases as the sign-off run of 4403fab (signoff sim on 64cb444), and tb_decisions is
       unchanged.
   * - R34
     - One flow run cost 61 minutes of wall and 113 CPU-minutes, with repair cut to the worst 5%, and the
       clocks' crossings were not declared: n_reg and lost_pre crossed with no synchroniser.
     - high
     - The flow at its repair defaults with a density that routes in a few iterations, within 20
       minutes on 2 cores; clk_ref and clk_pre asynchronous in the SDC, every crossing through a
       synchroniser or a handshake, or named with its reason; the monitor's limit crossing safely.
     - The flow bench in `signoff/posring.toml`, timed; the SDC's exceptions read by the flow.
     - Partly met. The flow runs at its defaults in 26.9 minutes of wall and 48.7 CPU-minutes on 2
       threads (flow bench by signoff sim on 29a5178, `/usr/bin/time -v`, the host's other work at a
       load of 7 to 8), so the 20 minutes are missed. The whole-period paths into the banks are
       shortened in the RTL (R43), and global routing's repair on them takes 56 s where it took most
       of 12 minutes in the sign-off run of 7e252b7 (39.8 minutes beside the other benches). The time
       left is pin access, run three times at 2.8 to 3.1 minutes, the first four iterations of
       detailed routing at about 2.5 minutes each (3,927 markers to 0), and the second detailed route
       that the antenna repair of 5 nets starts. The clocks are asynchronous in the SDC with the
       bounded crossings kept, the monitor's direct clear bounded with its reason, and the limit formed
       on clk_ref and taken in clk_pre when two samples agree.
   * - R35
     - The logic's power, 19.4 mW at 600 MHz, came from OpenSTA's default activity on every input,
       over the power row's 15 mW for the whole IP if it stood.
     - medium
     - Power from the switching of a simulated locked stretch at N = 24, with the share of annotated
       nets stated, and the default-activity figure beside it, named.
     - ``make flow-power``: the model's settling run replayed in Icarus on the routed netlist, the VCD
       read by OpenSTA at tt.
     - 3.00 mW at 600 MHz from 25 µs of locked periods, 42,340 of 42,363 pins annotated, against
       37.0 mW by the default activity (routed logic of the flow bench's run on 29a5178; 2.83 mW on
       53e973f). With the analog blocks' 1.567 mW the IP takes about 4.6 mW, well inside 15 mW.
   * - R36
     - Relock's old budget was exactly 20 cycles. With no restart placement the ring relocked in 58 to 138
       cycles in 15 of the 18 model cases and not within 400 in three (one at N = 12 at each corner), and on
       transistors at tt LOCK was not back 32 periods after a nap.
     - high
     - A restart word held to the first reference edge, its slip trimmed by trial naps; slow-side entry; the
       walk with a hand-over (R40); N = 12 the binding case, closed on the model.
     - Model relock at N = 12, 18 and 24 at every corner, ±0.2% (the row) and ±0.5% (recorded). The logic
       bench's relock cases. The transistor relock at tt.
     - Built (notes/relock-walk-direct.md, trial 16: a step back of five and a hand-over of eight
       decisions at a quarter, then an eighth LSB). On the committed tables the row's figure, the phase
       settled within 10 ps of its final envelope, reads 16 to 59 cycles (model bench, posring_model on
       c41d7f3), so the row is missed; the figure of the sign-off run is in the README. LOCK returns 14 to
       23 periods after the exit in the logic bench's cases of 0.2%, 16 of its 18 relock cases pass every
       check, and no locked period lies off the balance point (two raise LOCK 23 periods after the exit).
       On transistors at tt (make relock-tt on 83388ac, the slip from the model's trim, the start from run
       A's codes taken as locked) LOCK was high before the nap, the ring restarted at e = +35.8 ps, and
       LOCK returned 19 periods after STANDBY fell.
   * - R37
     - On the extraction the least band overlap at ss is 7.7% of a step (bands 14 and 15), against 20%,
       because each group-3 tri-state steps about 16% at ss against a fine span of 16 to 17.5%.
     - medium
     - Group 3's nfets at 2.1 um in the schematic and the drawing, and every ring table made again from
       that extraction.
     - Ring bench: band_overlap at every corner. ``signoff run signoff/posring_dco.toml`` for the range.
     - Met: on the drawing of 4de0aa2, with the groups 3 graded (R54), the ring bench in the sign-off run
       of 0270e90 reads 51.9 / 49.7 / 49.0% at tt / ss / ff, and the drawn ring's configuration reads
       SIGNOFF PASS with fmax 816.28 / 615.43 / 1055.36 MHz, 2.6% over the row at ss.
   * - R38
     - On the extraction the detector's threshold spreads to 22.42 to 57.96 ps over the ten tt samples,
       three samples over 50 ps at N = 12.
     - medium
     - The SCLK trim at 12 fF, in the same table chain as R37, with the model tables made from both.
     - Detector bench: detector_threshold at every corner and detector_threshold_mismatch over the ten tt
       samples.
     - Met: 7.23 to 31.77 ps over the ten tt samples in the sign-off run of 0270e90, with the sampling
       path of R53 in place of the trim capacitor; samples 2 and 9 read the least (7.23 and 7.39 ps).
   * - R39
     - Run B, started on transistors at the model's settled state, leaves it at every corner: at tt and
       ss every decision after the first reads early and e moves about 35 and 30 ps earlier, and at ff
       the walk runs and e swings from -41 to -157 ps, while the model holds e within 2 to 7 ps with
       decisions of both signs.
     - medium
     - The balance point (the e where LATE flips with the word held at the lock code) measured on
       transistors beside the model's, the cause found, and the model fixed where it is wrong.
     - ``make model-balance``: both flips at each corner's lock code, and the held word's e over eight
       periods from the model's settled e on both.
     - Fixed: the injection's advance here, the flip's bisection after each sign in R49. On transistors
       with reference edges 40 ns apart and the word held (scripts/advance.py, extracted ring) an injection at the balance advances
       the ring 23.0 / 26.7 / 40.3 ps at tt / ss / ff, nearly all of it at stage 1 on the injected S5 edge,
       where the earlier model gave 10.8 / 6.8 / 37.8 ps through its slope rule. Stage 5's own edge matched
       the inject run, so the spacing of its edges was not the cause. The characteriser now measures the
       advance and the model takes it (notes/model-balance-point.md). On the tables of 660c691 (``make
       model-balance``) the held word's e after seven periods reads -66.6 / -73.1 / -50.0 ps at tt / ss /
       ff in the model and -66.4 / -76.4 / -53.3 ps on transistors, and the model's flips lie within
       0.7 ps of the transistors' (R49). Run B starts from the codes taken as locked (OVERRIDE.LOCKED) at
       the model's settled e; in the sign-off run of 0270e90 its decisions read ELLLEEEEEEE /
       LLLLLLLLLLE / ELLLLLLLLLL, e stays within -100.8 to -61.1 ps, and the spur reads -36.07 / -34.29 /
       -34.39 dBc.
   * - R40
     - After the walk's step back the word is up to about one LSB slow of the crossing, and the shift-k loop
       at k = 5 climbs 1/32 LSB a decision, so no early decision comes within warm LOCK's eight periods.
     - high
     - For eight decisions after the hand-over the loop runs at k = 2, then at the register's k.
     - Model relock cases at k = 4 to 7.
     - Built as twelve decisions at a half, a quarter and an eighth LSB, four each, which read 61 / 67 / 58
       cycles settled at worst against 86 / 95 / 70 with k = 2 for eight (notes/relock-walk-direct.md, trials
       6 and 8, at the register's reset k = 5). The cases at k = 4, 6 and 7 were not run.
   * - R41
     - The threshold-DAC read: code 0 at the detector's own threshold spends 5 to 7 codes below the entry
       window, the window's top needs 16.2 codes at tt, N = 12, and 17.4 at ff against 15, and the SCLK step
       spreads 0.73 to 1.44 of tt over the corners against LSB_e's 1.28:1.
     - high
     - Not adopted: the walk stays. A later attempt would need a read-mode offset of five bits at 0.4 to 0.7
       LSB_e a step at every corner, sized on the model before a table chain.
     - None while not adopted.
     - Not adopted.
   * - R42
     - The threshold-DAC read: the code-to-LSB ratio measured once after cold LOCK follows the SCLK delay's
       1.3× change over -40 to 125 °C while LSB_e does not, so a nap after cooling moves the word 11.7 LSB
       for 9 and leaves it 1.7 LSB fast and held.
     - high
     - As R41.
     - None while not adopted.
     - Not adopted.
   * - R43
     - With the half-period path false-pathed, the routed slow corner still read -1.74 ns at the banks
       from whole-period starts, -2.22 ns at u_lines.ctrl_pre and -2.30 ns at prdata[4] from
       u_refmon.lost.
     - high
     - The band's weights registered, the sigma-delta's carry a clk_pre cycle ahead, STATUS reading
       REF_LOST from its synchroniser.
     - Flow bench setup and hold slack at both corners; synthesis trials checked by OpenSTA at ss.
     - Met. Registered weights made the greedy encoders compare
       against variable weights (-14.75 ns in synthesis), so the encoders keep their table and the
       tracking loop's rail is registered instead. The sum is kept a cycle ahead as a carry-select
       adder on registered fractions, and STATUS reads LOCK through lost_sync. The slow corner missed
       by 0.757 ns at the 24 ports ctrl[*] on 53e973f and by 1.685 ns in the sign-off run of 4403fab,
       from u_lines.use_pre against the 2 ns output delay after clk_pre's tree of 1.3 to 1.5 ns. Each
       line now has a port cell with its own select register, one gate from the port, and its clk_pre
       copy two gates from it. In the sign-off run of 7e252b7 the routed logic meets setup by 0.124 ns at
       the slow corner and 1.851 ns at the fast one, hold by 0.273 and 0.136 ns, with 0 DRC markers
       and 0 antenna nets, but global routing's repair started at -3.1 ns on the paths into the banks.
       The encoders are now flattened behind a kept selection of the decision, take two ranks a step
       and encode w + 1 without an incrementer, and the hop landings are registered, so the worst of
       those paths reads 35.37 ns of the 39.59 allowed in synthesis at ss (39.65 before) and the repair
       starts at -2.70 ns and takes 56 s. The flow bench by signoff sim on 29a5178 reads setup 0.107
       and 1.876 ns, hold 0.282 and 0.130 ns, 0 DRC markers and 0 antenna nets, and the logic bench
       prints every case line as before (notes/flow-posring-ctrl.md).
   * - R44
     - CI at 100 minutes on the developer's host would be about 240 on a host 2.4 times slower and
       about 255 core-minutes on 2 cores, and the faults' phase already takes 387 s against its 5
       minutes.
     - high
     - The 100-minute bar for landings; the aim of 30 minutes and 120 core-minutes stays pending with
       its attempts; every part added to CI states its core-minutes.
     - The clean-clone `.ci/run` timed at each landing.
     - The flow bench adds 45 CPU-minutes and 24.4 minutes of wall on its 2 threads (one run). The
       whole `.ci/run` was not run with it, and the aim stays in `signoff/pending`.
   * - R45
     - The fine DAC had missing codes at the lock words: in the encoder table measured at tt, rank 3
       (stage 4's A2 branch) weighed 8 to 15 LSB while ranks 0 to 2 summed to 7, so 12 of the 16 bands
       had steps of 2 to 5 LSB where three or four words drove one pattern (band 7 words 85 to 88 at the
       N = 12 lock word at tt), and the 600 MHz windows held 1, 7 and 8 zero steps at tt, ss and ff.
       The tracking loop pinned on the dead words (relock at N = 12 336 cycles at tt, a limit cycle of
       2.79 LSB).
     - high
     - Ranks 0 to 2 removed, stage 4's A2 tied high, a coarse rank 3 of a 0.42/0.5 um varactor on S4
       (about half rank 4), and a tracking bank of 36 minimum varactor units on S3, each on its own line,
       thermometer-coded; the encoder takes ranks 8 to 3 greedily against weights in units measured on
       the extraction and leaves the rest as the unit count (notes/ring-tracking-bank.md). The bank's
       load on S3 then grew the steps of the S3 tri-states' bands, closing the seam of bands 14 and 15,
       so stage 3's pull-up and branch C are 1.25x and its group 3 0.8x (notes/ring-bank-band-ladder.md).
     - `make ring-lsb` (bench ring_lsb): every unit step at the lock codes of N = 12, 18 and 24 at each
       corner and over five samples; `make model-limit-cycle`; relock at N = 12 in the model bench.
     - Met on the extraction of the drawing of 4de0aa2 with the encoder table of 660c691 (bench ring_lsb
       by signoff sim at each corner, six periods a code): every unit step at the lock codes of N = 12,
       18 and 24 is positive and within 0.922 to 1.056 times its median at tt, 0.897 to 1.062 at ss and
       0.688 to 1.356 at ff (0.913 to 1.068 there at N = 18 and 24), and 0.843 to 1.203 with slow
       devices at -40 °C and 1.71 V. At three periods a code ff's N = 12 code read up to 1.506, a
       scatter of the reading (notes/ring-lsb-unit-step-scatter.md). The mismatch samples were not run
       on this drawing. The model bench's relock at N = 12 reads 39, 326 and 67 cycles at tt, ss and ff
       (the relock row, pending); the limit cycles are in the README. The ring's other rows are those
       of the sign-off run in the README.
   * - R47
     - The lock transients did not show the design as it stood: the ss and ff plots were from the
       varactor-DAC ring before it was drawn, and the tt plot showed LOCK low through its 2 µs.
     - medium
     - One lock plot a corner from the committed design: the model's cold start at N = 24 on the
       committed tables (band search, fine search, tracking and LOCK, read from STATUS) beside the loop
       bench's run B on transistors from the sign-off run's folders.
     - `make plots SIGNOFF_BUILD=CLONE/build` after the sign-off run; each plot names its run.
     - Met. ``make plots`` on the sign-off run of 0270e90 drew the lock plot of every corner from the
       committed tables (the model's cold start at N = 24, LOCK at 7595.3 / 3976.1 / 7547.4 µs) and that
       run's loop benches (run B, 24 in each of its ten periods at every corner).
   * - R49
     - Run B's spur at tt, -31.26 dBc, stood 1.26 dB inside its row with every decision late, because
       run B started 6 ps late of the transistors' flip: the model's flip was the middle of a 12 to 17 ps
       bracket, and on transistors the flip lay 5.9 / 8.2 / 3.5 ps earlier at tt / ss / ff after a late
       decision than after an early one.
     - medium
     - The characteriser bisects the flip after each sign of a preceding decision and the model picks by
       its last decision. The flip's dependence on the previous decision was the detector's own memory:
       a decision near the threshold outlasted SCLK's pulse, and the precharge dropped it, so the SR
       latch kept the previous state. SCLK is now held high through REFB's high half, and the two flips
       lie within 0.6 ps of each other (notes/detector-previous-decision.md).
     - `make model-balance` at every corner; `make detector-previous`; run B's decisions in the sign-off
       run.
     - Met (``make model-balance`` on 660c691, on the model bench runs of ``make model-tables``, the
       extraction of the drawing of 4de0aa2): at tt (band 13 word 191) the transistors flip at -77.07 ps
       after a late decision and -76.50 ps after an early one, against the tables' -77.68 and -77.04 ps;
       at ss (band 15 word 309) at -97.61 and -97.03 ps against -97.57 and -96.41 ps; at ff (band 11 word
       183) at -77.74 ps after either sign against -77.92 and -77.30 ps. The model's theta lies within
       0.7 ps of the transistors' flip at every corner. Run B's decisions in the sign-off run are in the
       README.
   * - R51
     - With U = 32 and guards of the nap bound plus D at each end, the bank between its guards spanned
       13 to 15 units, less than the step between neighbouring coarse patterns (12 to 19 units), so a
       re-centring could step into the other guard and back with no end.
     - high
     - U = 36 units with a coarse rank 3 of about half rank 4 (option B of the ring trial, which needs
       33.8 units at ss band 15, against 42.6 for ranks 4 to 8 alone); every coarse rank weighs at most
       the bank plus the ranks under it less 4 units, which the encoder table's generator enforces.
     - `make ring-lsb`: the coarse steps against U and both sizing conditions in every band at every
       corner and sample.
     - Met at tt, ss and ff on the extraction of the drawing of 4de0aa2 (bench ring_lsb by signoff sim at
       each corner): in every band the 36 units cover each coarse rank with at least 27.28 units of
       room (ss band 4) and span both guards plus the largest neighbouring coarse step plus 4 units,
       needing 32.96 units at the most (ss band 0). With slow devices at -40 °C and 1.71 V bands 0 and
       1, which run below 130 MHz there, need 37.58 and 37.03 units and miss; every band that holds part
       of 300 to 600 MHz there needs 34.48 at most (signoff/pending, ring-bank-span-cold). The
       mismatch samples were not run on this drawing. The re-centring rule is the loop on the bank's,
       not built yet.
   * - R53
     - With slow transistors at -40 °C and 1.71 V the detector's flip lay 62 ps later in e than at
       125 °C, the onset of injection unmoved, so the threshold read 67.95 ps at N = 24 and the loop
       balanced deep in the injection's pull: spur -27.37 dBc against -30. The threshold ran from -8.78
       ps (ff, 125 °C, 1.89 V) to 77.44 ps over the crossings of the range, while the characterisation
       corners gave 4.88 to 31.78 ps.
     - high
     - The detector's input gate discharges through weak lvt nfets whose current falls with temperature.
       The sampling path carries four copies of that gate with their dp loads, and a poly RC into its
       last inverter sets the threshold's level (notes/detector-cold-threshold.md).
     - posring_range.toml: spur_ss_cold (loop bench at ss, -40 °C, 1.71 V). Detector bench at each
       crossing and ``make spur-crossings`` for the spur at each crossing.
     - Met on the extraction. In the sign-off run spur_ss_cold reads -35.14 dBc at ss, -40 °C and
       1.71 V (run B's e -121.4 to -86.8 ps). ``make spur-crossings`` on 660c691 reads -32.29 to
       -37.98 dBc over the other crossings (the least at tt, -40 °C, 1.71 V), and the detector's
       threshold at N = 24 over the crossings reads 9.88 to 27.15 ps, its flip at -95.60 to -65.16 ps
       (the datasheet's table over the range); the three corners' figures are the sign-off run's.
   * - R54
     - With slow transistors at -40 °C and 1.71 V the seams of bands 13/14 and 14/15 overlapped by 15.8%
       and 6.2% of a step, against 20%: the coarse varactors' span shrinks cold while the top groups 3,
       switched on in stage order, step more each time. Stage 3's sizes had been chosen at ss and 125 °C
       alone.
     - high
     - Groups 3 graded (2.5, 1.8 and 1.3 um in stages 1, 2 and 3), stage 4's group 2 and stage 5's pmos
       wider for fmax, the coarse varactors 0.42/1.1 um (notes/ring-cold-band-overlap.md).
     - posring_range.toml: band_overlap_ss_cold (the band ends at ss, -40 °C, 1.71 V). ``make
       ring-crossings`` at every crossing, ``signoff run signoff/posring_dco.toml`` for the range.
     - Met on the extraction. In the sign-off run band_overlap_ss_cold reads 31.3% at ss, -40 °C and
       1.71 V (the seam of bands 10 and 11; bands 13/14 and 14/15 at 33.4 and 34.5%). ``make
       ring-crossings`` on the drawing of 4de0aa2 reads 31.3 to 64.6% over the twelve crossings and
       51.9 / 49.7 / 49.0% at tt / ss / ff; range_high reads 816.28 / 615.43 / 1055.36 MHz
       (``signoff run signoff/posring_dco.toml``).

Both reviews also checked and found sound the spur relation 20·log10(ē/T), the count arithmetic of the
64-, 1024- and 4096-cycle windows, Wp against T/2 at 600 MHz and against the NAND's delay, the power and
standby budgets, random jitter near 3.5 ps, the NAND's stop state, the split of VDDA and VDD, the guard on
N, and clk_pre at most about 188 MHz under the top-band override, within the 200 MHz SDC.
