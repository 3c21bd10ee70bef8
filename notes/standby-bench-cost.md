# Standby bench: 15 CPU-minutes a run at tt, every step at 8.33 ps

**Seen.** The standby bench at tt took 914 CPU-s beside other work (load 7 to 10 on 8 cores), 49,372 time
points at 8.33 ps over its 410 ns (`signoff sim signoff/posring.toml standby --corner tt_025C_1v80`,
schematic). It is to run at every corner.

**Cause.** The deck stepped at 200 a cycle throughout. The ring runs and stops over the first 206 ns, where
min_pulse_t reads every CLKOUT pulse, and power_uw integrates the supply current from 290 to 410 ns. Between
them every block is held but the reference buffer, whose edges and the entry's last events (injection and
the detector off, div8 reset, at 245 to 250 ns) still draw current.

**Fix.** benches/standby.sp steps at a fiftieth of the run from 228 to 243 ns and from 256 to 283 ns, and at
8.33 ps elsewhere. It stops the run at those times and sets or unsets ngspice's nostepsizelimit, which makes
the largest step a fiftieth of the run instead of the print step. benches/standby_post.py fails a run whose
CLKOUT or stage 5 moves inside those stretches.

| standby run at tt, schematic | time points | CPU | power_uw | standby_toggles | min_pulse_t |
|---|---|---|---|---|---|
| 8.33 ps throughout (before) | 49,372 | 914 s | 7.2704 | 0 | 0.498 |
| coarse 228 to 243 and 256 to 283 ns | 44,375 | 773 s | 7.2707 | 0 | 0.498 |

Both rows are the same sign-off sim, the second beside a little less work (load about 8). The bench prints
power_uw to two decimals, 7.27 on both (the table gives the same mean to four decimals), and every CLKOUT
edge lies where it did before. The points fall by 10%, and CPU by 15% at the lighter load; ngspice alone
on the same deck, at the load of the tried runs below, took 836 s.

**Tried and dropped.** Each is ngspice on the sign-off sim's deck at tt with other control lines:

| coarse stretch | time points | CPU | power_uw |
|---|---|---|---|
| 260 to 410 ns, the power window included | 31,477 | 517 s | 9.19 |
| 212 to 284 ns | 40,816 | 618 s | 7.2732 |
| 228 to 283 ns, the entry's last events included | 42,849 | 773 s | 7.2730 |
| 212 to 284 ns and between the reference's edges from 289 ns (8.33 ps for 4 to 6 ns at each edge) | 29,506 | 534 s | 7.31 |

Coarse steps over the reference buffer's edges put 221 fJ into a rising edge that takes 177 fJ at 8.33 ps.
The smaller shifts come from the trapezoidal rule's point-to-point ringing in the supply current: after the
ring stops the current samples alternate by about 25 uA at 210 ns, and by a few nA still in the power
window, so the state that a coarse stretch hands on and the samples the window integrates both carry it.
Only the two quiet stretches that keep the entry's events at 8.33 ps leave power_uw within 0.01% of before.

The bench now runs the logic's own entry and exit (notes/standby-corners.md) over 885 ns, so its coarse
stretches are those of that run where the ring is held (20 to 275, 448 to 495, 508 to 526 and 652 to
778 ns). The power window keeps the fine step throughout, for the reason above, and a run costs 12.8
CPU-minutes at tt.
