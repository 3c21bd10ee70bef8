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

**Cause.** The detector's flip agrees within 3.3 to 4.7 ps, and the free period within 0.034%, so the
difference lies in how far one injection advances the ring near the balance. With the word held, the ring's
own lag each reference period (24 free periods less 40 ns) must equal that advance. `make model-advance`
(scripts/advance.py) measures it on transistors as the loop sees it: the characteriser's timing-path deck at
the lock code, the word held, five trains of five reference edges 40 ns apart, each train started after a
captured injection at e from 40 ps under the tables' flip to the flip. Every injection's advance is read
from the S4 falls, the free ring's line before it against the falls after it, and the ring takes the whole
advance in the injected cycle (the S4 falls from the first one after it on lie within 0.05 ps of one line).
The model's advance at the same e comes from its held runs on the committed tables, as e before an injection
plus the lag less e after it. The run was made before the fix, through the header and netlist that signoff
sim of the model bench writes at the corner, on the tables of d5bc24f. In that run each first capture came
early of its placed e, because the start's reference pulse was longer than the start run's, and the target
now gives it the start run's width:

| corner, lock code | lag a period | e | advance, transistors | of it at S5 | at S1 | advance, model at that e |
|---|---|---|---|---|---|---|
| tt, band 13 word 179 | 23.3 ps | -120.0 ps | 22.97 ps | 2.51 ps | 21.15 ps | 10.8 ps |
| ss, band 15 word 252 | 27.6 ps | -153.3 ps | 26.72 ps | 1.28 ps | 25.00 ps | 6.8 ps |
| ff, band 11 word 69 | 41.4 ps | -77.2 ps | 40.32 ps | 19.82 ps | 38.25 ps | 37.8 ps |

Each e in the table is where the transistor trains end, at their balance. The model's own held ring
balances at -99.8, -115.3 and -70.0 ps, where its advance meets the same lag. At every corner stage 5's
rise moves by what the inject run measured: at ss and e = -153.3 ps the 40 ns trains give S5 10.8 ps after
INJN with a 108.0 ps slew, and the inject run, with its edges 2.3 ns and more apart, 10.4 ps and 107.8 ps.
The spacing of the edges is therefore not the cause. The advance arises at stage 1. At ss stage 1's fall
comes 23.7 ps early beyond stage 5's own 1.3 ps. The slope rule gives 4.5 ps for the S5 slew's drop of 39
ps (stage 1's fall slope of 0.114, fitted to a 6 fF load switched onto the node). At tt the rule gives 6.7
ps against 18.6 ps, and at ff 8.1 ps against 18.4 ps. The rule holds for an edge made slower as a whole by a
load, but INJN's pull-up reshapes the top of S5's rise, and stage 1 answers that far more than the 20-80%
slew says. Beyond S1 the rest of the ring adds 1.7 to 2.1 ps.

**Fix.** The characteriser measures the ring's advance against e directly (the advance run in
notes/model-loop.md). One injection is placed at e three ring periods after a captured one that sets the
ring's phase, over -300 to +200 ps. The advance is read from the S4 falls on either side, and the rows are
written as `advance E A`. At the three corners, at the lock codes above, this run matches the 40 ns trains
within 0.1 ps (ss at -152.7 ps: 27.01 against 26.97 ps), so the shorter spacing costs nothing. The run took
6.1 to 6.8 CPU-minutes a corner alone and 7.4 to 7.8 in the model bench's runs of `make model-tables`. The
model places stage 5's rise at S4 + d5 - a(e) with stage 5's steady slew, so the ring takes the measured
advance and the slope rule adds nothing to it. The inject run still gives theta, the regeneration time and
the runts. Injections whose pulse still holds S5 high when S4 rises are left out of the advance rows,
because the model's gate holds S5 there by itself. The random estimate's injection share is the advance's
slope at theta. The agree bench's phase steps are unchanged.

**Result.** `make -j3 model-tables` made every model table again on ffae1eb, and `make model-balance`
then ran on those tables (the lock code at tt is now band 13 word 178). The held word's e after seven
periods, from the model's settled e:

| corner, lock code | balance, model | balance, transistors | held e, model | held e, transistors | before the fix, model / transistors |
|---|---|---|---|---|---|
| tt, band 13 word 178 | -100.25 ps | -103.97 ps | -99.2 ps | -105.1 ps | -99.8 / -123.2 ps (word 179) |
| ss, band 15 word 252 | -153.92 ps | -149.15 ps | -151.4 ps | -153.4 ps | -115.3 / -153.4 ps |
| ff, band 11 word 69 | -84.58 ps | -87.89 ps | -70.3 ps | -78.1 ps | -70.0 / -78.1 ps |

At ss, where the lock code is the characterised one, the two now settle within 2.0 ps. At tt and ff
the rest is the free period at the lock word, not the injection. There the model's ring is 0.008% slow
of the transistors' (1668.07 against 1667.95 ps at tt, 1668.47 against 1668.33 ps at ff), which adds
about 3 ps of lag a reference period. The advance grows about 0.5 ps for each ps of e near the balance,
so those 3 ps move the held e about 6 ps later. At ff the loop also sits in band 11, while the tables
measure the advance at their own code in band 10, which gives about 1 ps less advance there. At ff the
old model's advance near -70 ps was already within about 1 ps of the measured one, because stage 5's own
edge carries half the advance there, so the held e did not move. The agree bench at ss now reads 2.40%
(16.14% before), by signoff sim on ffae1eb.

The loop bench's spur at ss still reads -29.93 dBc (signoff sim on ffae1eb). Run A settles with e about
the model's flip, and run B starts there, at -156.8 ps. That is below the transistors' flip, so the first
five decisions read early and the preset walk steps the word down five LSB and back. The model's flip
is the middle of the inject run's bracket between its nearest early and late decisions, which is 17.4 ps
wide at ss (12.2 at tt, 6.9 at ff), and so it lies 4.8 ps early of the bisected flip. A flip found by
bisection in the characteriser needs a further table chain and is not built yet.
At tt the loop bench by signoff sim on ffae1eb reads -42.04 dBc (met), but run B walks there too, late first
(decisions LLLLLEEEEEE, e -97.8 to -209.6 ps, 42.3 ps rms of time-interval error). The loop bench at ff
was not run on these tables.

## Tried: theta from a bisection in the characteriser, not adopted

**Tried.** After the inject run the characteriser narrowed its bracket on transistors, with one reference
edge placed inside it one period after the start's edge and bisected to 1 ps or less in at most eight runs
(branch h-theta, 2accb9a, tables made again by make -j3 model-tables). theta read -97.36 / -141.08 /
-81.75 ps at tt / ss / ff, and `make model-balance` on those tables put the model's flip 6.8 / 8.6 / 6.1 ps
late of the transistors' (-104.12 / -149.72 / -87.89 ps), where the bracket's middle had been 3.3 to 4.8
ps early. The bisection cost 3.3 to 4.5 CPU-minutes a characterisation, which the model, agree and loop
benches each run at every corner.

**Cause.** The detector's flip depends on its previous decision. The bisection's edge follows the start's
own decision, which reads early. On the same deck at ss, with a captured injection read late one period
before the measured edge, the flip came at -148.93 ps, within 0.8 ps of the detector bench, whose saved
state holds LATE high. The flip after a late decision lies about 7.9 ps earlier than after an early one,
and the tracking loop's limit cycle meets both.

**Not adopted.** The tables stayed those of c2c12c0. A model that takes the flip after each sign of the
previous decision, from two bisections, and picks by its last decision is not built. In the loop bench at
ss on those tables (run B from the codes taken as locked) the spur read -44.36 dBc, but run B started at
-140.8 ps, late of the transistors' flip, and its decisions LLLLEEEEEEE ended with the ring held by the
pulse's trailing edge.
