# Ring bench: a fine step that read with the codes run before it

**Seen.** On mismatch sample 1 at tt, band 4's step from fine 349 to 350 read +0.272% as the first pair
of a chained run, +0.157% after fine 233 to 292, and +0.207% with each code alone from rest, while one code
repeated within a run agreed to 0.01%. On the committed cells the bench's own functions, run outside sign-off on
the sample-1 header of `signoff sim`, gave +0.263%, +0.161% and +0.197% (100 time steps a period). The
spread of about 0.1% is two LSB and a quarter of the fine_step limit.

**Cause.** The chained runs put every line that holds one level over a run on one of two shared tb_drv
outputs, one for the high lines and one for the low, on the reasoning that a static level is the same
from one cell as from many. It is not. The ring's nodes couple into the band enables through the
tri-state drivers' gates and into the fine lines through the line inverters, and a shared output ties
that coupling together. Which lines shared an output depended on which lines the run changed, so a code
read differently with the codes around it. Code 349 of sample 1, band 4:

| run (outside sign-off, 100 steps a period) | lines on the shared outputs | f |
|---|---|---|
| alone from rest, `periods()` | none | 297.57 MHz |
| 349, 350, 233, 292, ... held 40 periods each | the 16 enables | 297.95 MHz |
| 349 then 350, the bench's first pair | the enables, C15 and C18 | 298.3 MHz |
| 349 alone, chained | all 24 | 300.07 MHz |
| 349, 350, 233, 292, ... held 40 periods each, after the fix | none | 297.54 MHz |

The other suspects were measured and are small. Held for 20 periods after each change (the settling run
of the history bench), the first whole period after a change reads up to 0.30% off the settled period,
and from the second on every period is within 0.025%, which is the scatter of single periods from the
time grid at 100 steps a period (it beats slowly against the period, so four periods average it to
about 0.01%). The first period after EN reads 1.6% slow, the second is settled. The old windows already
skipped that first period whenever the guessed period was at least the true one.

**Fix.** Every control line has its own tb_drv in the chained runs, as the logic drives each line from a
cell of its own. The settling rule now sits in one place, `benches/ring/ringsim.py`: a code is read from
the first TAP5 rise at least one guessed period after its lines changed (2.5 after EN for the first code
of a run), and never from the first rise after the change, so a guess short of the true period cannot
let the unsettled period in. `model/characterise` takes its windows from the same rule. The ring bench,
`scripts/gen_enc_table.py`, `scripts/ring_table.py`, `scripts/ring_n24.py` and
`benches/ring/rank_weights.py` all read through `band_periods()`. `tests/bench/test_ring_settle.py`
checks the window times and the reading on known inputs.

**Result.** `make ring-history` reads the step the three ways (schematic, `signoff sim` at tt):

| run | first pair of a run | after fine 233 to 292 | each code alone from rest | spread |
|---|---|---|---|---|
| nominal | +0.2004% | +0.1995% | +0.2031% | 0.0037% |
| sample 1 | +0.2002% | +0.1968% | +0.2045% | 0.0078% |
| sample 2 | +0.1860% | +0.1849% | +0.1849% | 0.0011% |

The target fails when the spread is over 0.02% of f. Of the three old readings the one from rest was
right, because every line already had its own driver there. The samples' settling runs read the first
whole period after a change up to 0.31% off and every later one within 0.026%, as on the nominal ring.
The target costs about 3 CPU-minutes a run, 9 in all.

The ring bench on the fix (schematic, `signoff sim` at each corner) reads fine_step 0.223, 0.174 and 0.250%
at tt, ss and ff and fine_step_mismatch 0.178 to 0.256% over the five tt samples, against 0.220, 0.174 and
0.248% and 0.147 to 0.217% in the sign-off run of b826001. fmin, fmax and the least overlap moved by 0.1%
of f and 0.1 points at most.
