# Model: the tracking loop's limit cycle at the lock codes

**Seen.** With the one encoder table measured at tt, the ring bench's 600 MHz windows hold steps that run
against the word or span several LSB (schematic, sign-off run of b826001). At ff band 8, fine 316 to 317
reads -0.055% inside the window of fine 302 to 326, whose median step is 0.043% and which also holds
+0.137%. Band 15's window at ss holds -0.023% and +0.123%, and band 11's at tt holds +0.000% and +0.109%.
A bang-bang loop whose limit cycle spans such a step could dither over 2 to 3 LSB.

**Run.** `make model-limit-cycle` (model/limit_cycle.cpp and scripts/limit_cycle.py) at commit 8f5e6e7
reads the committed tables of each corner (data/model_tables_CORNER.txt), which carry the stage tables
measured on the schematic ring (their digests match the cells of b826001). The target fails on stale tables. At N = 24 it runs every band
that holds 600 MHz, and at N = 18 and 12 the band that `posring_model --find-code` picks. The loop starts at
the band's lock word (the word nearest N·fref on the slow side whose next word is fast), with the logic
acting, the sigma-delta on and k = 5. Every figure below is taken as the model bench takes its lock run,
over 56 µs after 10 µs to settle (1399 reference periods). The spur is the line of the ring's stage-5
edges at f0 ± fref against the carrier, and the in-band line is the largest within 12.5 MHz. Every
figure comes from the model on the committed tables of the schematic ring, and the runs have no noise.

| corner | N | band | lines in force (fine word: share of time) | span | cycle (periods) | e (ps) min..max, mean | spur, in-band (dBc) | deterministic jitter (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 24 | 11 (model bench, loop bench) | 294-296: 58.4%, 297: 41.6% | 0.107%, 2.07 LSB | 12 | -86.9..-78.7, -82.6 | -36.12, -51.03 | 1.466 |
| tt | 24 | 12 | 51: 44.3%, 52: 55.7% | 0.043%, 0.94 LSB | 88 | -84.7..-78.8, -82.3 | -37.45, -58.56 | 0.898 |
| ss | 24 | 14 (model bench, loop bench) | 314: 92.9%, 315: 7.1% | 0.054%, 1.03 LSB | 28 | -107.3..-99.7, -102.2 | -38.09, -53.85 | 1.974 |
| ss | 24 | 15 | 31: 41.7%, 32: 58.3% | 0.054%, 1.00 LSB | 12 | -103.3..-98.8, -101.3 | -36.00, -57.03 | 0.709 |
| ff | 24 | 8 (loop bench) | 326: 64.3%, 327: 35.7% | 0.042%, 1.00 LSB | 28 | -65.8..-57.7, -62.1 | -41.72, -51.88 | 1.420 |
| ff | 24 | 9 (model bench) | 120: 75.0%, 121: 25.0% | 0.057%, 1.35 LSB | 4 | -63.8..-60.1, -61.9 | -33.58, -53.85 | 1.167 |
| tt | 18 | 8 | 297: 16.7%, 298: 83.3% | 0.067%, 1.71 LSB | 24 | -83.9..-71.6, -79.1 | -33.81, -50.06 | 2.803 |
| tt | 12 | 5 | 120: 33.3%, 121: 66.7% | 0.034%, 0.99 LSB | 2 | -88.4..-80.9, -84.6 | -39.74, -53.26 | 0.759 |
| ss | 18 | 11 | 321-324: 19.5%, 325: 80.5% | 0.106%, 2.26 LSB | 16 | -111.9..-89.8, -101.4 | -38.49, -47.31 | 4.318 |
| ss | 12 | 7 | 222: 25.0%, 223: 75.0% | 0.091%, 2.42 LSB | 16 | -107.7..-82.3, -97.3 | -35.35, -46.98 | 5.523 |
| ff | 18 | 6 | 142: 33.3%, 143: 66.7% | 0.072%, 1.97 LSB | 8 | -71.2..-56.4, -63.3 | -40.43, -52.81 | 2.057 |
| ff | 12 | 2 | 97: 25.0%, 98: 75.0% | 0.086%, 1.51 LSB | 8 | -70.5..-46.3, -60.3 | -41.13, -44.28 | 5.274 |

A range such as 294-296 is a run of fine words that drive one pattern of lines. The span is the spread
of free-running frequency over the lines in force, and its LSB is the median step of the 24-word window
about the lock word in the model's own tables. The loop was locked with N cycles in every period of
every case. At tt band 11 the cycle's e at each injection reads -78.7, -85.0, -79.3, -85.6, -79.9,
-85.3, -79.3, -85.6, -79.9, -85.3, -86.9 and -80.3 ps, late and early in turn but for one pair of early
decisions. In the model bench's bands the deterministic jitter is that of `posring_model --bench` on the
same tables, to the figure printed (1.466, 1.974 and 1.167 ps at tt, ss and ff).

**What it means.** In every case the accumulator's integer part holds one fine word over the whole
record. The bang-bang limit cycle stays within the fraction, and the sigma-delta alternates the lines
between the encodings of w and w + 1 in the share the fraction sets. The limit cycle therefore spans
exactly one step of the encoder, the step from the held word to the next, and never two or three words.
Its width in LSB is the size of that one step. None of the steps against the word in the model's windows
lies at a held pair. The least steps there read -0.026% (tt band 11, fine 290 to 291), -0.022% (ss band
15, fine 24 to 25) and -0.021% (ff band 8, fine 316 to 317 and 329 to 330). Over the ring bench's own
window at ff band 8 (fine 302 to 326) the model's steps run from -0.021% to +0.102% about a median of
0.0415%, where the ring bench reads -0.055% to +0.137% about 0.043%, so the model's tables carry the
worst steps' places and signs but not their full size there. The ring bench's window steps are being
read again (review R30), and these figures hold for the committed tables only.

Three limit cycles are wider than 2 LSB, and each is recorded as a case for the plan's start-up
measurement of the rank weights, which is not built:

| corner | N | band | step in force | cause |
|---|---|---|---|---|
| tt | 24 | 11 | 296 to 297, +0.107% (2.07 LSB) | the encoder table's rank 2 (weight 6) is heavier than ranks 0 and 1 (1 + 2) by more than one word, so words 294 to 296 drive one pattern and 297 swaps ranks 0 and 1 for rank 2 |
| ss | 18 | 11 | 324 to 325, +0.106% (2.26 LSB) | the same table's rank 3 (weight 13) against ranks 0 to 2 (1 + 2 + 6): words 321 to 324 drive one pattern |
| ss | 12 | 7 | 222 to 223, +0.091% (2.42 LSB) | rank 1 replaces rank 0, a step of one word in the table that weighs 2.42 median steps at ss |

Note that the measurement the plan names counts ranks 4 to 8, while all three steps are made by ranks 0 to
3. In the first two a rank is heavier than the sum of the ranks under it, in the table and in the
ring's step alike, and such a gap is one that no measured weight closes. The third is a weight that moves
with the corner. At N = 18 and 12 the widest limit cycles give the largest
deterministic jitter (4.318 and 5.523 ps at ss), but at N = 24 the 2.07 LSB of tt band 11 gives 1.466 ps
against 1.974 ps for the 1.03 LSB of ss band 14, so the span does not set the jitter alone. The spur at
f0 ± fref reads -33.58 to -41.72 dBc over every case, and the model bench's own ff band gives the
highest (ff band 9, 1.35 LSB).
