# The transistor loop leaves the model's balance point

**Seen.** In the sign-off run of 6ff026e, run B of the loop bench, started on transistors at the state
where the model had settled, left it at every corner. At tt (e -91 ps) and ss (-131 ps) every decision
after the first read early and e went to -126.8 and -161.1 ps, and at ff (-83 ps) the walk ran
(EELLLLLEEEE) with e from -41 to -157 ps. The model held e within 2 to 7 ps there, with decisions of both
signs.

**Measured.** `make model-balance` (scripts/balance.py) takes each corner's lock code from the model's
settling run on the committed tables and holds that word. The balance point is the e at which LATE flips
at one moved reference edge, by bisection, in the model and on transistors (the detector bench's deck
with the extracted ring, through the model bench's netlist, the second reference edge one reference
period after the first). The same run then places a reference edge for the model's settled e and reads e
over eight periods with the word held, on both. Figures of the run on 9bbfc6c, on the tables of 24abd71:

| corner, lock code | balance, model | balance, transistors | held word's e after 7 periods, model | transistors |
|---|---|---|---|---|
| tt, band 13 word 179 | -100.19 ps | -103.53 ps | -99.8 ps (from -101.5) | -123.2 ps, still moving 0.1 ps a period |
| ss, band 15 word 252 | -153.84 ps | -149.15 ps | -115.3 ps (from -154.5) | -153.4 ps |
| ff, band 11 word 69 | -84.57 ps | -87.89 ps | -70.0 ps (from -85.7) | -78.1 ps |

With the second edge 2.5 ring periods after the start, as the detector bench places it, the transistor
flip reads -103.52, -150.32 and -89.06 ps. The free-running frequency at the lock code (the same deck with
injection and the detector off, 500 ns from the ring's start) is 599.649 / 599.562 / 599.347 MHz at tt /
ss / ff and steady from the first 24 cycles on, and the model's is 0.020%, 0.015% and 0.034% faster.
`make model-top-band` (scripts/top_band.py) reads band 15 at five words drawn away from its
characterised word, with the taps loaded as in the top: the model is within 0.031%, 0.022% and 0.050% at
tt, ss and ff, fast at every word but one at tt and one at ss. The review's 0.145% and 0.211% in band 15
at tt and ss were not reproduced, and the loads of its runs were not checked.

**Cause.** The detector's flip agrees within 3.3 to 4.7 ps, and the model's free period within 0.034%,
which would put the model's e earlier, not later. The difference lies in how far one injection advances
the ring near the balance, found by elimination rather than by a run that isolates it. With the word held, each period the ring's own lag (24 periods of its free
period less 40 ns, about 26 ps at ss) must equal the advance that the injection gives it. On transistors
that happens at e = -153.4 ps at ss, where the model's injection table (stage 5's rise against e, from
the inject run) still gives stage 5 less than 2 ps of advance; in the model it happens only at -115 ps.
The table does show stage 5's output slew falling from 146 to about 108 ps there, and the model
passes that on to stage 1 through its slope rule. Two parts are suspect and were not separated: the slope
rule, fitted to a 6 fF load switched on one node, against a slew change of a quarter, and the inject run,
which places its reference edges 2.3 ns and more apart (about 1.4 ring periods at 600 MHz) where the loop
places them 40 ns apart.

**Fix, not made yet.** The agree bench's phase steps are kept. The model's injection needs the ring's
phase advance measured as the loop sees it: one injection a reference period, at e from about 30 ps under
the flip to the flip, over several periods, and the model's stage-5 response fitted to that advance. That
changes model/characterise and so every model table, which is a further table chain. Until then the logic
bench's cases judge LOCK against the model's balance point, which the transistor loop leaves by 8 to 38 ps
with the word held.
