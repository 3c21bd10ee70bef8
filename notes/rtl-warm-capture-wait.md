# Logic: the warm restart waited for capture without a bound

**Seen.** After a nap or a lost reference, a ring that restarted early and was held there by the
trailing edge of the injection pulse never regained LOCK. In tb_ctrl a nap that left the ring 0.15%
fast at N = 12 put e near -30 ps, inside the stand-in's hold range, and LOCK was still low 5100
periods after the exit. The logic bench found the same hang around the model.

**Cause.** posring_seq held the accumulator frozen after W_CAP until capture (two late decisions).
A ring held early by the trailing edge decides early every period, so capture never came. Its lock
counts were right, so no count miss restarted the loop, and the early run kept cold LOCK away.

**Fix.** The wait for capture is bounded at 20 decisions, one relock budget. A capture later than
that cannot give LOCK within the budget. A shorter bound would gain little, since the cold rule then
takes two lock counts, and it would cut off captures that still give a warm LOCK soon after the
budget. At the bound
the relock search starts from the early side, stepping the fine word slow by the LATE-steered rule,
and the warm rule is withdrawn (warm_arm with warm_ok low, and the codes no longer count as locked
at this N). The search was chosen over a band search with injection off because the codes were
locked at this N before the nap and a trailing-edge hold sits within a few LSB of the lock point, so
the ring is back in capture within a few decisions, where a calibration would take about 55000
periods. LOCK then comes only by the cold rule, so a ring that the search cannot bring back also
ends in the count-miss restart. In tb_ctrl the search moves the word from 382 to 374 within ten
decisions and LOCK returns 2070 periods after the exit, on the second lock count.
