# Relock from a nap with no drift: the ring slides back from the early side and is never captured

**Seen.** `make relock-tt` (signoff sim relock_nap at tt_025C_1v80, schematic, every block transistors,
the logic in d_cosim) started the ring in lock at the model's settled word (band 11, word 296, e -82.4
ps), with LOCK high when RUN fell on the entry. STANDBY was held for six reference periods, and the ring
was stopped for eight. After STANDBY fell the ring restarted at e = -497.2 ps and slid late by 48 ps a
period at first, then ever more slowly, to -84 to -91 ps by period 21. Every decision read early, the
20-period capture wait passed without a late one, and at period 28 the relock search began to step the
word slow (296 to 292). The first late decision came at period 31, and LOCK had not returned 32 periods
after STANDBY fell, the run's bound. Every period counted 24 output cycles. The run took 68.2
CPU-minutes (the model's settling run 8.6, the start 2.6, the nap run 57.0).

The model has no relock case without drift, so the table sets the transistor run beside the model's two
cases at N = 24 on tables characterised at tt on the same cells (signoff sim model at tt, then
`posring_model --bench --trace` on that run's tables). Periods are counted from STANDBY's fall, as the
model counts them, and the model's nap is 40 periods long.

| period | transistors, no drift: e (ps), decision, fine, LOCK | model, ring 0.2% slow | model, ring 0.2% fast |
|---|---|---|---|
| 7 | -497.2, early, 296, 0 | -420.0, early, 296, 0 | -576.4, early, 296, 0 |
| 8 | -448.9, early, 296, 0 | -297.5, early, 296, 0 | -478.9, early, 296, 0 |
| 9 | -412.8, early, 296, 0 | -181.6, early, 296, 0 | -485.5, early, 296, 0 |
| 10 | -378.8, early, 296, 0 | -80.9, early, 296, 0 | -498.1, early, 296, 0 |
| 11 | -351.7, early, 296, 0 | 1.4, late, 296, 0 | -493.1, early, 296, 0 |
| 12 | -324.8, early, 296, 0 | 26.8, late, 296, 0 | -499.6, early, 296, 0 |
| 14 | -270.8, early, 296, 0 | 47.2, late, 296, 0 | -493.1, early, 296, 0 |
| 16 | -206.7, early, 296, 0 | 43.6, late, 298, 0 | -498.1, early, 296, 0 |
| 18 | -145.3, early, 296, 0 | -38.5, late, 300, 0 | -499.6, early, 296, 0 |
| 20 | -106.8, early, 296, 0 | -123.4, early, 302, 1 | -493.1, early, 296, 0 |
| 22 | -90.7, early, 296, 0 | -188.8, early, 301, 1 | -490.5, early, 296, 0 |
| 24 | -88.2, early, 296, 0 | -254.5, early, 300, 1 | -499.6, early, 296, 0 |
| 26 | -90.7, early, 296, 0 | -283.3, early, 299, 1 | -498.1, early, 296, 0 |
| 28 | -83.5, early, 294, 0 | -251.4, early, 298, 1 | -499.6, early, 294, 0 |
| 30 | -82.8, early, 292, 0 | -177.5, early, 297, 1 | -478.9, early, 292, 0 |
| 31 | -73.6, late, 292, 0 | -104.1, early, 296, 1 | -478.9, early, 292, 0 |

The first e lies between the model's two cases, 77 ps earlier than the slow case and 79 ps later than the
fast one, as a ring that did not move in the nap should. The logic acts on the same periods in both: the
capture wait ends and the search starts at period 28. The model's slow case raised LOCK at period 20 and
then held it with e down to -283 ps, and its fast case was held by the pulse's trailing edge near -495 ps
to the end of its 400-period watch.

**Cause.** The restart timed from N is not built, so the ring restarts T/2 - Wp - t_nand early whatever
the nap did. A ring that did not move in the nap runs at the retained word's balance point and approaches
it from the early side with no frequency error to carry it past, so the two late decisions that the warm
rule needs for capture do not come within its 20-period wait. The search then starts with the warm rule
withdrawn, and LOCK can return only by the cold rule, two lock counts of 1024 periods. The model's relock
cases move the ring 0.2% either way and have no case without drift, so they did not show this.

**Fix.** Not built. The restart placement and the searches tried in the model are recorded in
notes/relock-restart-slip.md. A relock case without drift belongs in the model's and the logic bench's
cases, beside the 0.2% ones.
