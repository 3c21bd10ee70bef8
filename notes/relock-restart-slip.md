# Relock: a restart placed by a slow restart word, and the searches after it

**Seen.** After a nap the ring restarts at the end of the pulse, T/2 - Wp - t_nand early: the first e is
-470 / -432 / -549 ps at N = 24 and -1295 / -1200 / -1384 ps at N = 12 (tt / ss / ff, model on the logic
bench's tables). A ring the nap made 0.2% fast is then held by the pulse's trailing edge near e = -464 ps
(tt, N = 24), and the 20-period capture wait passes with the fine word frozen. LOCK comes only by the cold
rule, over 1024 periods later.

**Cause.** The restart delay chosen from N is not built, so nothing places the first edge inside
(theta, Wp), and once held the bang-bang decisions read early whatever the code.

**Tried.** The restart was placed in the logic, without a new analog block. The lines hold a restart word,
the fine word less a slip, from the restart until the next reference edge or the first clk_pre edge out
of reset, whichever comes first (a fixed number of ring cycles for each N). The slip is trimmed at start-up
by trial naps, a binary search on the first injected decision, plus a margin from N. Its trials and the
searches below were run on the model with the committed tables (`posring_cases --only relock`, 18 cases:
three corners, N = 12, 18 and 24, the ring moved 0.2% either way in a 40-period nap).

1. With the restart word ending at the third clk_pre edge (20 cycles) and one un-injected period after
   the restart, the first e spread by twice the nap's 80 ps either way. The fast cases fell into the hold
   again: LOCK after 11 to 38 periods, 17 of 18 within 20 at best, and no single margin served every corner.
2. With the restart word ending at the first reference edge (no un-injected period), the first e landed
   within about 80 ps of the trimmed point at every corner, and a successive-approximation search (first
   step 2, 4 or 8 LSB, from the slip found and N, halving every second period, then one LSB a decision to
   the first turn) brought LOCK back in 15 to 19 periods in 17 of 18 cases (ss, N = 24, 0.2% slow: 27).
   But a search that overshoots to the fast side leaves the ring sliding into the trailing-edge hold
   after LOCK: 9 to 88 locked periods with e below -200 ps in most cases, and in cold starts after the
   trim too.
3. A one-sided search (a code that reads early sends the word back to the last one that read slow) ended
   several LSB slow, because the phase remembers the excursion: decisions two periods after a step still
   read the earlier phase. LOCK came after 14 to 151 periods. Holding LOCK until the search ends, or
   spacing the decisions three periods apart, gave 21 to 65 periods.

None is adopted: each either misses 20 periods or leaves LOCK high on a held ring, which the logic bench
now counts (a locked period with e below -200 ps). The restart placement of (2) works and is the part to
keep. What is missing is a search that reads frequency rather than phase memory near theta, for example
a short count of clk_pre against the reference during the first periods after the restart, or an analog
restart delay that needs no search.
