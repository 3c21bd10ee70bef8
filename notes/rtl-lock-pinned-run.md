# Logic: a ring held by the trailing edge kept LOCK for 61 periods

**Seen.** In the logic bench's 0.2% step fast while locked at N = 24 (case step_fast at each
corner's tables) the ring reached the trailing-edge hold within three periods of the step and sat
at e = -479 ps (tt) with every decision early, while LOCK stayed high until the early run passed
RUN_LIMIT 63, 64 to 65 periods after the step. 61 to 62 locked periods were held. RUN_LIMIT 12 and
24 had been tried and dropped LOCK in genuine lock, where the ring sat just early of theta for up
to 64 decisions under the temperature ramps.

**Cause.** The long early runs in genuine lock come from the encoder table at the ring's own rank
strengths. At tt in band 11, words 369 to 372 give the same lines (the greedy rest of 8 to 10 is
below rank 3's weight of 11 and above ranks 0 to 2 together), and word 373 runs 0.029% slower
than 372 in the model's tables. A ring balanced at 373 that drifts fast must come down to 368
before it runs slower, and at 1/32 LSB a decision the shift-k loop needs 64 to 128 early
decisions for that. At ff in band 9, word 317 runs 0.023% slower than 316. Meanwhile the
injection's pull just early of theta holds e within 30 ps of it. Over those decisions a held ring
and a pinned ring give the same signs and the same trend of the word, so no rule on the run alone
can tell them apart sooner than the pinned runs last.

**Fix.** posring_lockdet raises a probe, not an alarm, on the early decision that makes the run
longer than RUN_LIMIT with LOCK high. posring_track then steps the word slow one LSB a decision
with the sigma-delta on, which crosses a run of dead words in as many decisions. A pinned ring
turns late within a few steps, and at that late decision the probe gives back the loop delay's
overshoot (two LSB, three below N = 18, never its first step) and hands over to the shift-k loop
with LOCK kept. A held ring stays early, because its edge must first slip back from -(T/2 - Wp)
into the pull. If the run lasts 8 decisions more, the alarm clears LOCK and the probe goes on as
the walk from the early side. RUN_LIMIT now resets to 12. A first try stepped through the walk
with the sigma-delta off and handed over with a step back of 4 LSB, and at ff the big encoder
steps then swung e 190 ps slow of theta (214 locked periods off the balance point in the ff,
N = 24 ramp). Giving back the whole overshoot at once put a ring that turned at the first step
faster than before the probe, and it ran into the hold at -812 ps with LOCK high. RUN_LIMIT 8
with the probe cut the held periods to 14 to 15, but the cold rule then refused LOCK at ff,
N = 24 within 9 ms, and the ramps put up to 873 locked periods off the balance point, so the
reset value stays 12.

| case (logic bench by signoff sim, tt tables unless named) | before | after |
|---|---|---|
| step_fast at tt, ss, ff: LOCK falls after the step | 64, 65, 65 periods | 21, 22, 22 periods |
| step_fast: held locked periods | 61, 62, 61 | 18, 19, 18 |
| longest early run while locked, over the hop ramps | 18 to 64 | 16 to 21 |
| hop_ramp_tt_025C_1v80_n24: locked at the end of the ramp | no | yes |
| hop_drift_two: LOCK low in the 8 periods after a hop, locked at the end | 8, no | 0, yes |
| locked periods more than 0.05 T from the balance point, hop ramps tt 12 and 24, ss 12 and 24, ff 12 and 24 | 0, 0, 0, 101, 2, 8 | 0, 8, 0, 5, 15, 8 |
| the same, drift past one and two bands | 2, 516 | 2, 543 |

The step_fast case still fails: 18 to 19 held locked periods remain, because the ring leaves
0.05 T of theta one period after the step and a sign-only detector can't call the hold sooner than
RUN_LIMIT plus the probe's 8 decisions. In relock_ff_n40C_1v89_n12_-0.2pct the alarm now clears a
warm LOCK that the trailing edge held (16 of its 19 locked periods), and the cold rule does not
raise LOCK again within the 600 periods that the case watches. The figures after are from the run
that also carries the nap bound (notes/rtl-nap-bound.md), which changes no case without a nap.
