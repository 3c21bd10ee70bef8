# Logic: the early-run search overshot into the fast side and ran away

**Seen.** In the logic bench, 24 -> 12 while locked (tt) never locked at N = 12: the fine search
parked band 4 at word 343 with e near 40 ps, the late decisions ran past 8, and the search doubled
its step to 8 LSB a decision (343 to 367 in ten periods). The ring left the pulled region, e ran
through -780 ps, the detector's reading wrapped to late, and the word climbed to the rail and hopped
a band fast. At 3.3 times N·fref the reference monitor counted a quiet gap and set REF_LOST with the
reference running. The handshake cases at N = 12 and 13 showed the same runaway from the preset
codes: periods that did not count 12, and a false REF_LOST whose stop reset the divider, so the
lines fell back to the clk_ref bank (the "line change launched by clk_ref").

**Cause.** The search rule doubled on a run of late decisions as on a run of early ones. A late
decision is a direct reading of the frequency error, and the handshake puts two to three periods
of delay behind each step, so a doubled step crossed the balance point by several LSB. On the fast
side nothing corrects the edge, and 8 LSB at N = 12 moves e by about 160 ps a period.

**Fix.** A load (cold start, hop, preset) starts a walk in posring_track. A late decision steps the
word one LSB (half an LSB below N = 18, where the delay is longer). The first early decision after a
late one steps the word back by 4 LSB, sets the fraction at one half and hands over to the shift-k
loop, so the ring enters lock from the slow side. An early start still steps slow, one LSB a
decision, doubling every second decision beyond a run of 8 up to 8 LSB. The relock search keeps its
own rule. The logic bench then locks 24 -> 12 at band 4 word 347, and both handshake cases pass at
every divider phase. tb_track checks the walk, the step back and the early start against its model.
