# Reference monitor: false REF_LOST from a sampled toggle

**Seen.** In tb_ctrl the first cut of posring_refmon raised REF_LOST with the reference running. It
sampled, on clk_pre, a flop that toggled at every rising edge of clk_ref, and flagged a loss after
3N/8 + 2 clk_pre cycles without a change. Tightened to meet "LOCK low within 4 periods" at N = 12,
it fired again and again during band search and right after a write of N = 12 while locked at 24.

**Cause.** Three things. At band 0 the ring runs near 194 MHz at tt, so clk_pre (24 MHz) samples a
12.5 MHz toggle close to twice its rate and misses changes in pairs. A write of N shortens the limit
at once while the ring still runs at the old N. The synchroniser's three stages read equal for the
first two cycles after the divider's reset, which already counts as two quiet cycles.

**Fix.** The reference side keeps a 2-bit Gray count of each edge of clk_ref (rising and falling),
which clk_pre reads without missing a change while fewer than four edges of one kind fall between
two of its edges. The limit is (3N + 7)/8 - 3 clk_pre cycles (2 at N = 12, 6 at N = 24), giving 3.2
to 3.7 reference periods from the last edge to the flag. A ring slower than N*fref only delays the
flag; one up to twice as fast still sees a change every 1.5 cycles. Quiet cycles are counted only
once the synchroniser has filled. tb_ctrl now runs band search at N = 12 and 24 without a false
loss and sees injection, detection and LOCK off within 4 periods of the reference stopping.
