# Ring: steps against the word and wide steps near the lock codes

At N = 24 the band search stops at the first band whose top word reaches 600 MHz, and the tracking loop
then dithers over the few words around the lock word, so a step there that runs against the word or spans
several LSB widens the limit cycle. `make ring-lsb` measures every word of a 24-word window around 600 MHz
in each band that holds it (bench ring_lsb, `benches/ring/ring.py --lsb`, schematic with wire loads, by
`signoff sim` at each corner, on the bench with every line on its own driver). The window is placed
linearly in F between the band's ends.

| corner | band | window | f over the window | median step |
|---|---|---|---|---|
| tt_025C_1v80 | 11 | fine 261 to 285 | 590.86 to 597.33 MHz | 0.0514% |
| tt_025C_1v80 | 12 | fine 35 to 59 | 594.80 to 601.01 MHz | 0.0452% |
| ss_125C_1v71 | 14 | fine 288 to 312 | 592.27 to 598.45 MHz | 0.0512% |
| ss_125C_1v71 | 15 | fine 19 to 43 | 596.64 to 601.97 MHz | 0.0529% |
| ff_n40C_1v89 | 8 | fine 302 to 326 | 591.95 to 599.44 MHz | 0.0414% |
| ff_n40C_1v89 | 9 | fine 94 to 118 | 591.45 to 598.88 MHz | 0.0415% |

Every step of those windows that reads below zero or over twice its window's median:

| corner | band | fine word | f | step |
|---|---|---|---|---|
| tt_025C_1v80 | 11 | 262 to 263 | 590.86 MHz | -0.0253% |
| tt_025C_1v80 | 11 | 268 to 269 | 591.73 MHz | +0.1048% |
| tt_025C_1v80 | 11 | 269 to 270 | 592.35 MHz | +0.1052% |
| tt_025C_1v80 | 11 | 275 to 276 | 594.04 MHz | +0.1030% |
| tt_025C_1v80 | 11 | 283 to 284 | 596.41 MHz | +0.1034% |
| tt_025C_1v80 | 12 | 35 to 36 | 594.80 MHz | +0.1135% |
| ss_125C_1v71 | 15 | 24 to 25 | 597.65 MHz | -0.0225% |
| ss_125C_1v71 | 15 | 35 to 36 | 599.70 MHz | +0.1250% |
| ff_n40C_1v89 | 8 | 303 to 304 | 592.20 MHz | -0.0411% |
| ff_n40C_1v89 | 8 | 307 to 308 | 592.78 MHz | +0.0882% |
| ff_n40C_1v89 | 8 | 308 to 309 | 593.31 MHz | +0.1004% |
| ff_n40C_1v89 | 8 | 312 to 313 | 594.77 MHz | +0.0831% |
| ff_n40C_1v89 | 8 | 316 to 317 | 596.15 MHz | -0.0513% |
| ff_n40C_1v89 | 8 | 320 to 321 | 596.68 MHz | +0.0936% |
| ff_n40C_1v89 | 8 | 321 to 322 | 597.24 MHz | +0.1322% |
| ff_n40C_1v89 | 8 | 325 to 326 | 598.93 MHz | +0.0859% |
| ff_n40C_1v89 | 9 | 97 to 98 | 592.29 MHz | +0.0900% |
| ff_n40C_1v89 | 9 | 101 to 102 | 593.68 MHz | +0.0853% |
| ff_n40C_1v89 | 9 | 109 to 110 | 595.93 MHz | +0.0890% |
| ff_n40C_1v89 | 9 | 114 to 115 | 597.48 MHz | +0.0875% |

Band 14 at ss holds neither kind. The wide steps recur every few words, and in ff band 8 they alternate
with steps of about 0.038%.

## Lock and hop codes

The loop locks in the lower band of each pair (11, 14 and 8). The lock words of the loop bench's run A
(the model, README) are 296 at tt, 314 at ss and 325 at ff. Only the ff lock word lies inside its window,
and the step from 325 to 326 (+0.0859%, 2.1 times the median) is the one listed step at a lock word.
At tt the window ends 11 words under the lock word and at ss 2 words under it, because the band's curve
is not linear in F, so the steps at the tt and ss lock words are not measured by these runs.

The hop table holds, for the found band, the code of the band above that matches the found band's top
word and the code of the band below that matches its word 0 (posring_bandcal). Taken on the measured
band ends with f linear in F, they are band 12, fine 223 and band 10, fine 220 at tt, band 15, fine 196
and band 13, fine 207 at ss, and band 9, fine 204 and band 7, fine 150 at ff. These are estimates, not
codes read from a logic run. Each lies at least 86 words from any window, so no listed step is at a
hop code.
