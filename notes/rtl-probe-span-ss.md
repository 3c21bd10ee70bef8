# Logic: LOCK held through the whole hold at ss

**Seen.** In the logic bench's 0.2% step fast while locked at N = 24 (step_fast_ss_125C_1v71_n24)
LOCK never fell. The ring reached the trailing-edge hold at e = -411 ps within five periods and
decided early 20 times in a row, and the probe raised at the 13th early decision walked the word
down from 164 to 156. The 21st decision was late, as the ring slipped back out of the hold, so the
probe handed over with LOCK kept. 20 locked periods were held. At tt and ff the same hold lasted
one or two decisions longer, and LOCK fell 21 and 22 periods after the step.

**Cause.** The probe waited 8 decisions at every N for a late one, one more than a pinned ring
needs at N = 24. A ring pinned on words of the same lines turns late within three steps of the
probe, the loop delay (two to three periods at N = 24, one more below N = 18) and one step more.
Over the hop ramps and the drifts the longest probe in genuine lock took 6 decisions at N = 24 and
7 at N = 12 (early runs of 18 and 19 with LOCK high). The held ring at ss took 9.

**Fix.** The probe waits 7 decisions from N = 18 up and 8 below, so at N = 24 LOCK falls at the
20th early decision. At ss LOCK now falls 22 periods after the step and returns by the cold rule
1506 periods after it. The held locked periods are not cut by much, since a sign-only detector
still can't call the hold before the pinned runs end.

| case (posring_cases on the committed tables, walk step back 4 LSB) | before | after |
|---|---|---|
| step_fast_tt_025C_1v80_n24: LOCK falls, held locked periods | 21 periods after the step, 18 | 20, 17 |
| step_fast_ss_125C_1v71_n24 | never, 20 | 22, 20 |
| step_fast_ff_n40C_1v89_n24 | 22, 19 | 21, 18 |
| hop ramps, hop_drift (failed checks) | 7 | 7 (the same) |

Both ends of the span are read back in tb_ctrl (7 at N = 24, 8 at N = 12).

With the walk's step back at 2 LSB (logic bench by signoff sim at 8128f09) LOCK falls 21, 22
and 21 periods after the step at tt, ss and ff, with 18, 20 and 18 held locked periods.
