# Ring bench --lsb: ff's N = 12 unit steps read past 1.5 of the median at three periods a code

**Seen.** On the drawing of 4de0aa2 the bank's bench (ring_lsb, by signoff sim at ff_n40C_1v89) read
the unit steps at the N = 12 lock code (band 4, coarse pattern 62, near 300 MHz) at 0.716 to 1.506 of
their median, unit 30's step past the 1.5 that the design review's R45 allows. The other lock codes at
ff, and every lock code at tt and ss, read within 0.86 to 1.17.

**Cause.** The reading, not the bank. The same 37 codes measured again in another layout of runs (four
chained runs side by side, three periods a code, 100 time steps a period, the extraction of 4de0aa2)
read 0.649 to 1.320, with unit 30 at 1.32 and the extremes at other units. So at ff's band 4 the
three-period reading scatters by about 0.3 of the median, and the scatter moves with where each code
falls in its run. At six periods a code the four chained runs read 0.864 to 1.177.

**Fix.** The bench's unit-step runs measure six periods a code (benches/ring/ring.py, lsb_main); the
band ends, the weights, the lock words' search and the ring bench's own step runs, which CI runs, keep
their periods. `signoff sim signoff/posring.toml ring_lsb --samples 0` at each corner then read:

| corner | N = 12 | N = 18 | N = 24 | medians (% of f) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.935 / 1.056 | 0.946 / 1.052 | 0.922 / 1.050 | 0.0441, 0.0563, 0.0535 |
| ss_125C_1v71 | 0.897 / 1.058 | 0.928 / 1.062 | 0.966 / 1.044 | 0.0549, 0.0525, 0.0470 |
| ff_n40C_1v89 | 0.688 / 1.356 | 0.913 / 1.068 | 0.967 / 1.047 | 0.0455, 0.0468, 0.0441 |
| ss, -40 °C, 1.71 V | 0.883 / 1.141 | 0.843 / 1.203 | 0.952 / 1.063 | 0.0448, 0.0451, 0.0415 |

(least / largest step of the median.) At ff's N = 12 code the extremes are now units 13 and 14, an
adjacent pair at 1.36 and 0.69 whose sum is about two steps, as when one code's period reads off; the
code still reads wider than the others, within the bound. The bank's sizing conditions are read from
the weights and are unchanged.
