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

**Fix.** The bound is a register field, RUN_LIMIT in LOCKWIN. With LOCK high, the decision that
makes an early run longer than RUN_LIMIT drops LOCK, ends the warm rule and starts the walk in
posring_track from the early side. With LOCK low a long early run only blocks the cold rule.

The field first reset to 12, above the longest run of 8 in the settled limit cycle (cold start at
ff, N = 24, ring 1% slow). The logic bench then dropped LOCK in genuine lock. With the reference
stopped at standby entry, the warm LOCK fell at 12 and at 24 within 80 periods of the exit and was
not back 1200 periods later. In each such drop the ring sat pinned 5 to 40 ps early of theta,
inside 0.05 T of it, while the shift-k loop walked the word through the injection's pull at 1/32
LSB a decision. Under the temperature ramps those early runs reach 47 decisions at N = 12 and 64 at
N = 24, where the alarm stood at 63 and cut them. The reset value is the field's top, 63. The tt,
N = 24 ramp still drops LOCK on such runs during its return leg and ends with LOCK low. At ss,
N = 24, the return leg ran the ring out of the pull to the trailing-edge hold (e to -386 ps), and
the alarm took it out after 64 decisions. In step_fast LOCK now falls about 65 periods after the
step and returns by the cold rule about 1500 periods after it. The 60 or so held locked periods
before the fall stay listed: a sign-only detector can't tell the hold from the pinned limit cycle
sooner than the pinned runs last.
