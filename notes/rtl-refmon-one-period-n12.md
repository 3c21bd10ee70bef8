# Logic: a one-period reference stop at N = 12 raises REF_LOST

**Seen.** The reference-stop cases run at N = 24 only. The same one-period stop in tracking at
N = 12 (ref_stop_tracking_1_tt_025C_1v80_n12, added to the logic bench) raises REF_LOST with 1.87
and 1.94 periods from the last reference edge to the returning one (phases 6 and 7 of 16), where
the bench allows none up to two periods. After it the loop restarts warm and the slowest relock
takes 2074 periods. At phases 1, 5, 9 and 13, where no loss is flagged, LOCK stays high through
a period that counts 13: the reference comes back out of phase with the ring, which is pulled to
the new phase by one cycle.

**Cause.** The monitor's limit in tracking is (3N + 7)/8 - 3 clk_pre cycles, 2 at N = 12, where
clk_pre runs at 37.5 MHz. A loss is flagged after more than L quiet cycles, so two quiet periods
need L of at least 3. The flag comes L + 3 to L + 4 clk_pre cycles after the last edge (the
two-flop synchroniser, the change detector and the flag), so with L = 3 it comes 4.0 to 4.7
periods after the last edge, up to 4.2 periods after the first missing one, past the 4 periods that the review
of reference loss allows for LOCK. With a two-flop synchroniser no limit meets both at N = 12.

**Tried, not kept.** A limit of N/4 rounded up (3 at N = 12, the same 6 at N = 24): the N = 12
case raised no REF_LOST and relocked within 2 periods, but tb_ctrl's ten-period stop at N = 12 had
neither LOCK low nor REF_LOST high four periods after the last edge, and would pass only if read
from the first missing edge, half a period later. The limit stays as it was, and the case stays
failing and listed.
