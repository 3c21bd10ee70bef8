# Logic: REF_LOST rose only after the reference came back

**Seen.** With the reference stopped for 64 or 10^4 periods, LOCK and the enables fell within four
periods of the first missing edge, but the REF_LOST output stayed low while the reference was away.
It rose at the third REFB rise after the return. The new check of the logic bench's reference-stop
cases (REF_LOST high five periods into the loss) failed at every phase on that logic, and tb_ctrl's
new check as well.

**Cause.** The output was the sticky STATUS flag, a clk_ref register set through a two-flop
synchroniser from the reference monitor. With clk_ref stopped, neither the synchroniser nor the
flag can move.

**Fix.** The output is the flag or the monitor's own clk_pre output, which holds from the loss
until the divider is reset by the restart, and the flag holds REF_LOST from the return on. The
STATUS bit, read on clk_ref, is still the flag.
