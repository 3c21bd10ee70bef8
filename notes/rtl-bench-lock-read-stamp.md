# Logic bench: a STATUS read saw LOCK before the first locked period

**Seen.** With the walk in place, the case 24 -> 12 while locked (tt) locked at N = 12 and still
failed "LOCK high before the loop locked at N = 12". The STATUS read that saw LOCK completed at
4332.801 us, and the first period record with LOCK high was stamped 0.46 ns later.

**Cause.** The case timed the new LOCK by the first period record with LOCK high. A period is
stamped at its injection, the pulse generator's latency after the reference edge, while a read
completes on the edge itself. After the write the case steps the model in hundredths of a period,
so its reads fall on reference edges, ahead of that period's stamp. Both saw the same rise of LOCK.

**Fix.** A read counts as early only if it comes more than half a period before the first locked
period. The case then passes with LOCK at N = 12 2133 us after the write.
