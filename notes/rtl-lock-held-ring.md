# Logic: LOCK stayed high on a ring held by the pulse's trailing edge

**Seen.** In the logic bench a ring locked at N = 24 from the preset codes and then run 0.2% fast
(a 4 mV supply step, the case step_fast at each corner's tables) moved e about 80 ps a period
early and was held near -(T/2 - Wp) within four periods. It still counted 24 a period, so no count
missed, and LOCK stayed high through the hold. The cold rule also refused LOCK at ss N = 12 with
the ring 1% fast, where the old search left a limit cycle with late runs of 9, one over its fixed
bound of 8.

**Cause.** posring_lockdet cleared LOCK only on a count miss, a write of N, a rail with no hop or
REF_LOST. A run of early decisions only withheld LOCK at the next count. The bound of 8 on runs of
one sign was fixed, while the limit cycle's runs depend on the corner and N.

**Fix.** The bound is a register field, RUN_LIMIT in LOCKWIN, reset to 12. The longest run of one
sign in the model's settled limit cycle is 8 (cold start at ff, N = 24, ring 1% slow, logic bench
on the committed tables). With LOCK high, the decision that makes an early run longer than
RUN_LIMIT drops LOCK, ends the warm rule and starts the walk in posring_track from the early side.
With LOCK low a long early run only blocks the cold rule, because after a walk the ring can sit
pinned a few ps early of theta for 13 to 20 decisions, and an alarm there would start the walk
again. In step_fast LOCK now falls 13 to 14 periods after the step and returns by the cold rule
about 1500 periods after it. The 10 to 11 locked periods between the step and the fall are held,
with e up to 490 ps early, and stay listed: a sign-only detector can't tell the hold from the
limit cycle sooner than the limit cycle's own longest run.
