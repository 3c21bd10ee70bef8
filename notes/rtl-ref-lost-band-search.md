# Logic: REF_LOST late in band search on the drawn ring

**Seen.** In the logic bench's reference stops during band search (ref_stop_band_search_64 and
_10000 at tt) REF_LOST was still low five periods into the loss at each of the four phases. The
same cases passed on the tables of the wire-loaded schematic. The check itself stands as written:
the plan sets REF_LOST after three periods with no reference edge, and five periods is the bench's
bound for it.

**Cause.** The reference monitor counts quiet clk_pre cycles, and its limit, (3N + 7)/8 - 3, is
three reference periods only for a ring at N x fref. Band search runs the ring far slower. The
stop falls 20 us into band search, at band 5, where the drawn ring's top word runs at 269 MHz at
tt. Six quiet cycles of a 34 MHz clk_pre, the synchroniser and the flag put it 6.7 to 7.4 periods
after the last reference edge, where the bench reads it at 5.5.

**Fix.** During calibration (sequencer states C_LOAD to CAL) the monitor takes its limit from the
ring's speed. posring_bandcal keeps, from each of its counts, the ring cycles a reference period
scaled by 5/4, because the next count is on the same band or at most one band step faster. The
limit is a quarter of that plus one, so every quiet run of two reference periods or less is
shorter than the limit and a one-period stop raises nothing. Before the first count the pace is
0 and the limit is the floor of two quiet cycles, on band 0's slowest word. In tracking the limit
is as before. The monitor also waits for two quiet cycles whatever the limit reads, so a limit
caught changing on clk_ref can't raise a false loss.

At band 5 at tt the flag now comes 4.5 to 5.2 periods after the last edge. Below about 270 MHz it
can't always come within the bench's 5.5, because the synchroniser, the change detector and the
flag take four clk_pre cycles beside the limit (at band 0, 135 MHz at tt and 104 MHz at ss, the
flag takes 7.4 to 8.9 and 9.6 to 11.5 periods).

| case (posring_cases on the committed tables, at 00e198d and 38ce14d) | before | after |
|---|---|---|
| ref_stop_band_search_1_tt_025C_1v80 | passed | passed (a first cut at (3P + 7)/8 - 3 raised REF_LOST on two quiet periods at phase 8) |
| ref_stop_band_search_64_tt_025C_1v80 | REF_LOST low at phases 0, 4, 8, 12 | passed |
| ref_stop_band_search_10000_tt_025C_1v80 | REF_LOST low at phases 0, 4, 8, 12 | passed |

tb_ctrl stops the reference in band search at band 3 of its ring stand-in (265 MHz): two quiet
periods raise nothing, and REF_LOST is high 5.5 periods after the last edge. On the logic before
the fix the second check fails.
