# Relock: the restart word, the walk on direct lines, and the phase's slow settling

**Seen.** With the nap bound and the slide from an untimed restart, the model relocked in 58 to 138
cycles in 15 of its 18 cases and not within 400 in three (one at N = 12 at each corner), and the logic
bench's 18 relock cases all failed (LOCK 19 to 32 periods after the exit, four not locked 600 periods
after it, most with locked periods on the pulse's trailing edge).

**Causes.** Three, one after the other.
1. The ring restarts at the end of a pulse, so its first edge meets the first injection about T/2
   early. The first decisions then read that phase, not the ring's speed, and the walk stepped the word
   slow for five to nine periods on a ring that was already slow.
2. The walk's word reached the lines through the clk_ref to clk_pre handshake, one to two periods
   late, and the phase error lags the lines by about a period more. At two LSB a decision the walk's
   first early decision came seven LSB past the balance point, and with the plan's step back of three
   the ring sat four LSB fast, ran past the injection's pull and was held by the trailing edge.
3. After the hand-over the phase error approaches the balance point slowly from the late side. With
   the word right it takes about eight periods, but a word one or two LSB slow at k = 5 moves 1/32 LSB a
   decision and the phase takes 30 to 100 periods to settle inside the limit cycle.

**Fixes.**
1. The restart word (`rtl/posring_trim.sv`, `rtl/posring_track_next.sv`): from the ring's start to the
   first injection the lines carry the word less SLIP, held in the tracking state and skipped by the
   banks that the prescaler side copies. SLIP comes from trial naps at the first LOCK, a binary search
   on the first injected decision, plus 8 LSB (doc/registers.md, "Restart after a nap").
2. The walk drives the lines from the clk_ref side while it runs and through its hand-over, so its loop
   delay is one period at every N. It steps two LSB a decision at every N (one below N = 18 before) and
   seven back at its first early decision.
3. The hand-over steps half an LSB for four decisions, a quarter for four and an eighth for four, then
   2^-k. After the trim's own relock, LOCK waits for the hand-over to end.

**Trials.** Model bench's relock on the committed tables of each corner (`posring_model --bench`, the
drawn ring's extraction before the last table chain), and the logic bench's 18 relock cases
(`posring_cases --only relock`, LOCK after the exit). "Settled" is the model bench's figure: LOCK and e
inside the envelope it keeps to the end of the run, within 10 ps. The slip of rows 2 to 9 was set by
hand per case to put the first e 130 ps late of theta, before the trim was built.

| trial | logic bench relock, LOCK after the exit | model settled, worst at tt / ss / ff |
|---|---|---|
| 1. walk of one LSB (half below N = 18) from the untimed restart, step back 2, relock search (as it was) | 19 to 32, 4 not locked | 138, 3 cases not within 400 (sign-off run of d13bcab) |
| 2. the walk from the untimed restart, two LSB from N = 18 and one below, step back 3, k = 2 for 8 | 44 to 117 | not run |
| 3. restart word, lines through the handshake, step back 7 | 14 to 30, 11 over 20 | not run |
| 4. restart word, direct lines, two LSB from N = 18 and one below, step back 7 | 12 to 23, N = 12 0.2% slow over 20 | not run |
| 5. restart word, direct lines, two LSB at every N, step back 7, k = 2 for 8 | 12 to 20 | not run |
| 6. as 5 with the trim built | 12 to 19, 16 of 18 pass every check | 86 / 95 / 70 |
| 7. as 6, then one LSB a decision, after two decisions let pass, until the next early one, step back 3 | 20 to 29 | 95 / 101 / 96 |
| 8. as 6 with steps of 1/2, 1/4, 1/8 LSB for 4 decisions each | 12 to 19, 16 of 18 pass | 61 / 67 / 58 |
| 9. as 6, a search halving at each turn from 1/2 or 1 LSB, best of four variants | 12 to 22 | 84 / 86 / 116 |
| 10. as 8, step back 5, the eighth-LSB steps ending only at turns of sign | 12 to 20, 18 of 18 pass | 102 / 86 / 101 |
| 11. as 8 with a fourth gear of 1/16 LSB, ladders of 24 and 28 decisions | 12 to 20 | 68 / 68 / 100 at best |
| 12. as 8, up to two early decisions let pass after the step back, ended by the first late one | 12 to 20, 14 of 18 pass | 61 / 126 / 68 |
| 13. as 8, the walk's pace one LSB from its third late decision, a step back of 3 after it (7 before) | 12 to 23, 13 of 18 pass | 65 / 68 / 34 |
| 14. as 13, the eighth-LSB gear held until a turn of sign | 12 to 23, 13 of 18 pass | 109 / 166 / 83 |
| 15. as 8, on the tables with the measured injection advance (c2c12c0), step backs of 7 (built), 6, 5 and 4 | 14 to 22 at 7 and 6, 14 to 24 at 5 and 4 | 134 / 309 / 86 at 7, 134 / 309 / 68 at 6, 344 / 72 / 86 at 5, 344 / 72 / 86 at 4 |
| 16. as 15, step back 5 and a hand-over of four quarter-LSB and four eighth-LSB decisions (built); on the same tables and on the model bench's own tables of the sign-off run of 7e252b7 | 14 to 23, 16 of 18 pass | 59 / 35 / 40 (7e252b7's own tables: 336 / 260 / 61, the tt and ss worst at N = 12) |
| 17. as 16 over step backs of 4 to 6 and hand-overs of 6, 8 and 10 decisions, on the tables of the trial that took theta from a bisection (not adopted, notes/model-balance-point.md) and on the tables of its model bench runs | 4 to 6 cases over 20 at 4, 3 to 5 at 6 | 70 to 90 / 70 to 118 at 4, 106 to 154 / 81 to 91 at 6, 71 / 61 at 5 with 8 (the built 7 with 12: 140 / 100) |

Rows 12 to 14 ran on the committed tables of the last table chain (24abd71), where row 8 reads 61 / 60 /
77, and row 15 on the tables made with the measured injection advance. The rows above them ran on the
tables before 24abd71. On the new tables the walk's first early decision comes 4 to 6 LSB past the word
the loop settles on in 16 of the 18 cases (in the other two the first injected decision already reads
early), so a step back of 5 lands within one LSB, yet the worst case moves rather than falls. The
traces of the slowest cases with the built step back show three mechanisms. At ss, N = 12, 0.2% slow,
the step back lands 2 LSB slow and e relaxes from -80 to -150 ps over 40 late decisions at the k = 5
pace. At ff, N = 12, 0.2% fast, e reaches the balance by the 20th period, but 17 early decisions in a row
just early of it pass RUN_LIMIT, the probe steps the word down 3 LSB and e goes back late by 100 ps. At
tt, N = 18, 0.2% slow, e lies within -99 to -108 ps from the 25th period, and the figure counts later
excursions of the limit cycle (-86 ps at the 42nd) that the last 50 periods of the run, over which the
envelope is taken, do not hold.

Row 16 is built. Its step back of five fits the overshoot of four to six LSB that the traces of row 15 show, and the hand-over of eight decisions, from a quarter LSB, no longer starts at half an LSB while e is still coming back from the walk's overshoot, when its early decisions stepped the word slow. On the tables of row 17 the relock's worst falls from 140 to 71 cycles, and the logic bench's failing relock cases from six to four, each of them LOCK 21 to 24 periods after the exit with no locked period off the balance point. Row 8 was built before it. With two decisions let pass after the step back, the same hand-over read 92, 123 and 88
at worst for step backs of 6, 7 and 8, and a hand-over that stays at half an LSB until its first turn
read 81.

In the model bench's cases of row 8 the walk's first early decision came 3 to 6 LSB past the word the
loop settles on (4 to 5 in most), and 3 to 9 at 0.5%. Step backs of 4, 5 and 6 with the hand-over of row
8 read 99, 99 and 90 at worst. In a slow case traced at tt (N = 24, 0.2% fast, step back 5) the loop
reached the balance 23 periods after the exit, then read early 15 times running with e 7 to 13 ps early
of theta while the k = 5 loop stepped 1/32 LSB a decision. That run passed RUN_LIMIT (12), the probe
stepped the word down 3 LSB, and e settled 41 periods later.

**What is left.** The row allows 20 cycles after the exit. With trial 16 LOCK returns within 14 to 23
periods in every case of the logic bench, but in the model bench of the sign-off run of 9b71dd1 the phase
error settles inside its limit cycle 22 to 55 cycles after the exit at N = 18 and 24, and 22 to 336 at
N = 12. The walk's overshoot spreads over four to six LSB with the drift and the corner, so the fixed step
back of five lands up to a LSB off, and the phase error then relaxes at the pace of the tracking loop. At
N = 12 the bands that hold 300 MHz have gaps in the greedy encoder's words (band 7 words 85 to 88 drive
one pattern at tt, band 9 words 260 and 261 at ss). After the hand-over the ring sits on such words with
decisions of one sign for tens of periods, and the limit cycle's excursions recur over about 100 periods,
more than the 50 over which the figure takes its envelope. The row stays unmet (`signoff/pending`).

**On transistors.** `make relock-tt` on 83388ac (trial 16, the start from run A's codes taken as locked
32 periods before the nap, the slip of 26 LSB from the model's trim) had LOCK high before the nap. The
ring restarted at e = +35.8 ps, the walk climbed from 171 to 183 in six decisions and stepped back to 178,
and LOCK returned 19 periods after STANDBY fell, every period counting 24. With the step back of seven
the same bench raised LOCK 17 periods after STANDBY fell.

**Side effects in the logic bench.** The trim's trial naps stop the ring before the first LOCK, and each
stop's reset of the prescaler side hands the lines to clk_ref with the ring halted, which the handshake
cases counted as a line change launched by clk_ref (one in some divider phases). Those cases now count
from the first LOCK, the span that their review (R22) is about. The first trial takes the nap bound's bias
only once the ring has stopped, because the walk's lines from clk_ref would else move while the prescaler
side drove them. The model asks for the trim with every override start in `model/logic_port.cpp`, since
`model/main.cpp` and the model's headers are inputs of the committed tables.
