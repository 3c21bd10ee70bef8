# Loop bench at tt: the early-run search overshoots both ways

**Seen.** The first loop run with the new logic (N = 24, tt, preset band 9 word 122, the wrapper's
APB start) ended with locked = 0: count_error 0, start_error 515.3 ps, but e over the last ten
periods ran from -431.2 to +53.8 ps and its envelope moved 160.6 ps. The fine word went 122 to 119
while the ring slid late from -515 ps, was captured at e near 160 ps, climbed back to 125 and left
the ring early again (loop_periods.csv of that run).

**Cause.** At tt the preset pattern (words 122 to 124) free-runs only 0.02% slow, the next one down
(113 to 121) 0.41% slow and the next one up (125 and above) 0.44% fast. From 515 ps early every
decision is early for about 15 periods, so the search doubles its step up to a whole LSB a
decision. Captured at e near 160 ps, the decisions are late again for eight periods and more, and
the step doubles once more. The loop delay is about three periods, not two: the decision taken at
an edge moves the accumulator at the next edge, and the lines follow two to three clk_pre cycles
later through the handshake. Each turn therefore overshoots by two to three words, and the
sigma-delta spread the word over 124 and 125 while the search ran.

**Fix.** The sigma-delta is held off while the search steps by more than one unit, so the lines
carry w alone during a search. A behavioural run of the RTL with the tt table of
data/ring_n24_tt_025C_1v80.csv (ideal full correction inside (0, Wp)) then raises LOCK at period 34
after the start and settles into a limit cycle of e between 8 and 60 ps near period 75, beyond the
bench's 40 periods (benches/presets.sp, tstop = 1.6 us). The search rule itself (double every
second decision beyond a run of 8, halve at each turn) is the specification's and is kept.
