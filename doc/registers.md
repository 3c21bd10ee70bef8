# posring registers

posring_ctrl is an APB3 slave clocked by `clk_ref`, which is never gated inside the logic, so every
register can be read and written in standby. Addresses are byte addresses of 32-bit words on
`paddr[7:0]`. A transfer takes a setup and an access cycle. `pready` is low only for the two `clk_ref`
cycles in which the reset is released, so the first transfer after reset is held by wait states.
`pslverr` is asserted in the access phase of a write of an illegal N and of any transfer to an address
that is not in the table, and such a transfer changes nothing. Unused bits read 0 and ignore writes.

## Map

| address | register | field | bits | access | reset | meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | RUN | 0 | RW | 0 | 1 starts the loop (cold calibration, or the override codes with PRESET); 0 stops the ring |
| 0x00 | CTRL | SD | 1 | RW | 1 | sigma-delta on the accumulator's fraction (held off during calibration and while a search runs); 0 leaves the word w on the lines |
| 0x00 | CTRL | FREEZE | 2 | RW | 0 | decisions are not applied, the codes hold |
| 0x04 | N | N | 4:0 | RW | 24 | multiplication factor; only 12 to 24 is taken |
| 0x08 | TRACK | SHIFT_K | 2:0 | RW | 1 | tracking shift k = 4 + SHIFT_K, at most 7 (k = 5 from reset holds the tracking bandwidth under 1 MHz at every corner in the model) |
| 0x0c | LOCKWIN | MARGIN | 7:0 | RW | 4 | cold LOCK needs the fine word at least MARGIN from both rails, and tracking hops when the word comes within MARGIN of a rail |
| 0x0c | LOCKWIN | RUN_LIMIT | 13:8 | RW | 12 | longest run of one decision sign that the lock rules take as the limit cycle's |
| 0x10 | OVERRIDE | BAND | 4:0 | RW | 0 | preset band, 0 to 15 |
| 0x10 | OVERRIDE | FINE | 16:8 | RW | 0 | preset fine word, 0 to the band's rail |
| 0x10 | OVERRIDE | PRESET | 24 | RW | 0 | RUN starts from BAND and FINE with injection on, without calibration |
| 0x10 | OVERRIDE | LOCKED | 25 | RW | 0 | with PRESET, BAND and FINE are taken as locked: tracking starts without the walk |
| 0x14 | STATUS | STATE | 3:0 | RO | 0 | see below |
| 0x14 | STATUS | LOCK | 4 | RO | 0 | LOCK |
| 0x14 | STATUS | CAL_FAIL | 5 | RO | 0 | calibration failed, the ring is stopped and parked |
| 0x14 | STATUS | REF_LOST | 6 | RW1C | 0 | the reference stopped while the ring ran (sticky) |
| 0x14 | STATUS | N_ERR | 7 | RW1C | 0 | a write of N outside 12 to 24 was refused (sticky) |
| 0x14 | STATUS | BAND | 12:8 | RO | 0 | band in force |
| 0x14 | STATUS | OVR_ERR | 15 | RW1C | 0 | override codes outside the table were loaded clamped (sticky) |
| 0x14 | STATUS | FINE | 24:16 | RO | 0 | fine word in force (integer part of the accumulator) |
| 0x18 | COUNT | COUNT | 15:0 | RO | 0 | clk_pre cycles of the last count window |
| 0x1c | HOP | UP_CODE | 8:0 | RO | 0 | fine code in the band above that matches the top rail |
| 0x1c | HOP | UP_VALID | 15 | RO | 0 | UP_CODE was measured for the band in force |
| 0x1c | HOP | DOWN_CODE | 24:16 | RO | 0 | fine code in the band below that matches fine word 0 |
| 0x1c | HOP | DOWN_VALID | 31 | RO | 0 | DOWN_CODE was measured for the band in force |
| 0x20 | NAP | BOUND | 3:0 | RW | 5 | largest drift of the ring's frequency over a nap, in fine LSB of the band in force |
| 0x20 | NAP | SLIP | 14:8 | RW | 0 | the restart word's slip in fine LSB, set by the trim; written only with SLIP_WRITE |
| 0x20 | NAP | TRIALS | 19:16 | RO | 0 | trial naps of the last trim |
| 0x20 | NAP | TRIM | 24 | RW | 0 | a write of 1 runs the trim at the next LOCK; reads 1 while the trim is pending or running |
| 0x20 | NAP | SLIP_WRITE | 25 | WO | 0 | a write with this bit set takes SLIP |

STATE reads as follows.

| STATE | meaning |
|---|---|
| 0 | idle, ring stopped |
| 1 | band search |
| 2 | fine search |
| 3 | hop table |
| 4 | tracking, not locked |
| 5 | locked |
| 6 | standby (from STANDBY's rise until the first clock after its fall) |
| 7 | calibration failed |
| 8 | starting (divider released, ring and enables coming on) |
| 9 | stopping |
| 10 | tracking with a walk or a search active |
| 11 | the trim's trial naps |

## Behaviour of the registers

A legal write of N clears LOCK in the same cycle and restarts the loop from band search (or from the
override codes with PRESET), whatever the state. It is also the only way out of CAL_FAIL other than a
reset. The new N is used for every count from the restart on. A write taken in standby acts at the first
clock after the exit.

After CAL_FAIL the codes are parked where the calibration gave up. A ring too fast at band 0 and fine
word 0 is left there, and a ring too slow at the top band's rail (or one whose clk_pre did not answer a
count) is left at band 15 with the fine word on that band's rail, so STATUS reads BAND 15. CAL_FAIL is
also set when tracking restarts the loop for the fourth time with no LOCK between the restarts, and the codes
are then left as tracking had them.

RUN is read by the sequencer at every clock. A 0 stops the ring by the stop sequence (RUN low, injection
and detector kept until EN has followed, then the divider reset) and leaves the codes and the accumulator
as they were. After CAL_FAIL the ring stays stopped whatever RUN is written.

OVERRIDE is used when RUN rises with PRESET set. The band and fine word are loaded while the ring is
stopped, the fraction set to half an LSB, then the divider is released, RUN, INJ_EN and DET_EN rise
together one period later, and tracking starts with the second decision. LOCK is then raised by the warm
rule (two late decisions, then both signs within eight), as the codes are taken as locked at the N in
force. No hop table exists in this mode, so a rail drops LOCK and tracking goes on. A count miss also
drops LOCK and tracking goes on from the codes in force, without a restart, because a restart would load
the same override codes and band search would discard them. LOCK then returns only by the cold rule. A
nap or a lost reference in this mode restarts from the retained codes, and the warm rule applies after it
only if LOCK has been high since the last count miss.

With LOCKED set as well, the override codes are taken as a locked state, for codes read back from a
loop that was locked at the same N and conditions. Tracking then starts in the shift-k loop without the
walk, so a decision moves the word by 1/2^k LSB from the first one on. The ring still starts early by
about T/2 and slides into capture on the held word before the warm rule can raise LOCK. Without LOCKED
the codes start a walk, as every other load does.

The band takes 16 values (0 to 15) and the fine word 9 bits. The fine word's top is the band's rail, the
sum of the band's coarse weights and the bank's 36 units (at most 511), so it differs from band to band.
An override band above 15 is loaded as 15 and an override fine word above the band's rail as the rail,
and either sets OVR_ERR. The override is loaded at every clock while the loop is idle with PRESET set, so
OVR_ERR cannot be cleared until the codes are corrected or PRESET is cleared.

COUNT holds the result of the last window of any length (64, 1024 or 4096 reference cycles). It saturates
at 65535. A window whose clk_pre side does not answer within 16 reference cycles reads 0.

## Codes on the lines

The band and the fine word in force reach the ring as the 57 lines of `doc/ports.md`. Band b drives the
first b tri-state enables. The fine word is taken greedily against the band's coarse weights, from rank
8 down to rank 3, each rank taken while the rest of the word still holds its weight, and what is left is
the count u of the tracking bank's units that run fast: unit k's line is low for k below u and high from
u on. A rest above 36 leaves every unit fast. The weights, in units, are those of the encoder table
(`rtl/posring_enc_table.json`). The words w and w + 1 that the sigma-delta alternates differ in one unit
line, except at a coarse carry. From reset until the first codes are loaded the lines carry band 0 and
fine word 0, with every unit's load on.

## Tracking and hops

Every load of codes (the end of calibration, a hop, a start from OVERRIDE without LOCKED) starts a walk.
While the decisions are late the fine word steps up one LSB a decision (half an LSB for N below 18). The
first early decision after a late one steps the word back by 2 LSB (the loop delay plus one), sets the
fraction at one half and hands over to the shift-k loop. Because the phase error lags the lines, that
first early decision comes several LSB past the balance word, so the step back of 2 LSB leaves the word
fast, and the shift-k loop must bring it back at 2^-k LSB a decision before LOCK can rise. This case
fails on transistors. On the extracted ring inside posring_top with this logic at N = 24 (runs on
e48d335, on the drawing before the present one), started by OVERRIDE with PRESET and without LOCKED 4 LSB below the word that runs free just
under 600 MHz (at band 13 word 232, band 15 word 311 and band 11 word 140 at tt, ss and ff), the first
early decision came at words 242, 324 and 148, 6, 9 and 4 LSB past that word (236, 315 and 144). After
the step back the word stood 4, 7 and 2 LSB above it, every later decision read early, and LOCK was not
raised within the 34 reference periods run, although every period counted 24. The 2 µs transistor run
from the preset codes (`make loop-full` on e9c9b08) shows the same walk with LOCK low. A walk that starts with early
decisions steps the word down one LSB a decision, doubling every second decision of a run longer than 8,
up to 8 LSB. The sigma-delta is held off while a walk runs.

When the fine word comes within MARGIN of a rail and the hop table holds the neighbour's code, the band
moves to that neighbour at its code for the word in force, 2 LSB slow (UP_CODE less MARGIN and 2 going
up, DOWN_CODE plus MARGIN less 2 going down), and a walk starts there. The lines follow the hop through
the clk_pre handshake, so the walk lets the two decisions after the hop pass (three for N below 18),
which read the old band's lines.

The hop table is measured at calibration from 4096-cycle counts with injection off. For each band from
two below to one above the calibrated band it holds the code in the band above that matches the top rail,
and for each band from one below to two above the code in the band below that matches fine word 0, so two
hops each way and the hops back find their codes. Entries whose bands do not exist are skipped. The table
takes about 0.9 ms an entry, so a cold start at N = 24 locks about 7.6 ms after RUN (logic bench, tt). In
a band with no entry the word runs on to the rail, LOCK falls and band search starts again.

## LOCK

Cold LOCK is raised by a 1024-cycle lock count of 128N ± 1 with no run of one decision sign longer than
RUN_LIMIT and the fine word at least MARGIN from both rails.

With LOCK high, the decision that makes a run of early decisions longer than RUN_LIMIT starts a probe,
and LOCK is kept. The fine word steps slow by one LSB a decision with the sigma-delta on. A ring pinned
just early of the balance point, on encoder words that give the same lines or on a word that runs slower
than the one above it, turns late within a few steps. At its first late decision the probe gives back two
LSB of the loop delay's overshoot (three for N below 18), but never its first step, and hands over to the
shift-k loop. A ring held by the trailing edge of the injection pulse still counts N and stays early,
because its edge must first slip back into the injection's pull. When the early run goes on beyond
RUN_LIMIT for 7 decisions (8 for N below 18), LOCK is cleared, the warm rule ends and the probe goes on
as the walk from the early side. LOCK then returns only by the cold rule. The warm rule (capture by two
late decisions, then both signs within eight) is armed after a nap or a lost reference only when the
retained codes were locked at the N in force, and after an override start. A count miss clears LOCK and
ends the warm rule, so LOCK returns only by a right count. Outside preset mode a miss with LOCK high, or
the fourth with LOCK low since the calibration, restarts band search.

## Restart after a nap

The ring starts again at the end of an injection pulse, half a period less the pulse from the next
reference edge. On the retained word its first edge would meet the first injection about T/2 early (-470
ps at N = 24, -1.3 ns at N = 12). So from the ring's start to the first injection the lines carry a
restart word, SLIP LSB slower than the word from the first injection on. The banks that the prescaler
side copies skip the restart word, because that side is still in reset at the restart.

SLIP is set by the trim. At the first LOCK after a cold start, or after a write of TRIM with the override
codes, LOCK is held low and the loop runs trial naps: each stops the ring by the stop sequence and starts
it again as a nap exit does, and its first injected decision steps a binary search of SLIP (six bits from
N = 16 up, seven below), from 32 or 64. The search ends on the largest slip whose first decision is
early, the slip that lands the first edge at the detector's flip, and SLIP is that plus 8 LSB, about
130 ps late. A nap that moves the ring by 0.2% either way then still lands the first edge inside the
pulse. After the search the ring is restarted once more on the slip found and relocks as after a nap, and
LOCK waits for the hand-over below. The trim takes about 60 reference periods. A nap, or a lost
reference, during the trim ends it, and it runs again at the next LOCK. A stop, a failure or a write of N
drops it, and the next cold start asks for it again. The trim is not run again after a hop.

At the first clock after a nap from tracking or LOCK, the accumulator is set BOUND + 1 LSB slow of the
retained word, with the fraction at one half, before the ring starts again. The ring then restarts slow
of the balance point whichever way it drifted in the nap, as long as the drift is within BOUND. The reset
value covers a drift of 0.2%, which is 4 LSB at the tt and ss codes of the 600 MHz band and 5.1 at ff.
BOUND counts words of the encoder table, because the rank weights of the band in force are not measured
in the logic yet. A restart after a lost reference takes the same bias and walk.

The walk then steps the word two LSB a late decision, with the lines driven from the clk_ref side so that
no handshake adds to the loop delay. Its first early decision comes four to six LSB past the word that
the loop settles on, because the phase error lags the lines, so it steps the word back five LSB with the
fraction at one half. For eight decisions after that the tracking loop steps a quarter LSB (four
decisions) and an eighth (four), then 2^-k LSB. The warm rule (two late decisions, then both signs within
eight after the walk) raises LOCK.
