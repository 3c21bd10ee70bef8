# Model sweeps: theta, the LSB, k and the sigma-delta at the 600 MHz lock codes

`make model-sweeps` (scripts/sweeps.py) runs the tracking loop from the lock word of each corner's N = 24
band on the committed tables, 30 us to settle and 56 us recorded, with one setting changed at a time.
The detector's threshold theta is moved in the tables. The LSB is scaled by scaling every line's and
pair's change on the stages (the bend over the same factor), so each step between words, and LSB_e with
it, scales about the band's base word. k is TRACK.SHIFT_K and the sigma-delta CTRL.SD. The figures below
are from the run on 654f120, on the tables of c2c12c0, 70 CPU-seconds, with no noise. Every setting stayed
locked over its record.

Spur at f0 ± fref and deterministic jitter (10 kHz to 12.5 MHz) against theta, at the extracted LSB:

| theta moved | tt, spur / jitter | ss | ff |
|---|---|---|---|
| -40 ps | -41.16 dBc / 2.57 ps | -42.89 / 5.25 | -40.37 / 1.88 |
| -20 ps | -37.30 / 1.98 | -38.83 / 3.18 | -36.50 / 0.95 |
| 0 | -33.83 / 0.99 | -35.74 / 2.34 | -33.05 / 0.59 |
| +20 ps | -31.43 / 2.00 | -32.92 / 2.14 | -31.07 / 1.64 |
| +40 ps | -29.50 / 1.20 | -30.83 / 2.32 | -29.15 / 1.65 |

The spur follows theta, about 3.7 dB lower for every 20 ps that theta moves early, at every LSB of the
sweep. The line at f0 ± fref comes from the correction that the injection makes each period, and a
balance point nearer the pulse takes a larger one. The deterministic jitter is least at the extracted
theta at tt and ff.

Deterministic jitter and the limit cycle's span against the LSB, theta as extracted:

| LSB | tt, step / jitter / span | ss | ff |
|---|---|---|---|
| x0.5 | 0.021% / 1.03 ps / 1.16 LSB | 0.027% / 1.19 / 1.07 | 0.024% / 0.42 / 0.63 |
| x1 | 0.044% / 0.99 / 0.60 | 0.058% / 2.34 / 1.31 | 0.051% / 0.59 / 0.62 |
| x1.5 | 0.068% / 1.19 / 0.60 | 0.087% / 3.92 / 1.08 | 0.083% / 1.56 / 0.62 |
| x2 | 0.095% / 1.86 / 0.60 | 0.121% / 5.17 / 1.38 | 0.121% / 2.68 / 0.62 |

Against k and the sigma-delta (deterministic jitter, e over the record):

| setting | tt | ss | ff |
|---|---|---|---|
| k = 4 | 2.41 ps, -104.5 to -91.4 ps | 3.88, -166.3 to -149.5 | 1.30, -88.0 to -79.4 |
| k = 5 (reset) | 0.99, -103.0 to -99.2 | 2.34, -161.1 to -149.5 | 0.59, -87.3 to -82.4 |
| k = 6 | 0.89, -102.8 to -99.3 | 1.92, -159.8 to -151.7 | 0.50, -87.0 to -82.7 |
| k = 7 | 0.89, -102.8 to -99.2 | 1.84, -159.5 to -151.9 | 0.43, -87.0 to -83.0 |
| sigma-delta off | 5.64, -118.6 to -99.2 | 15.85, -209.1 to -151.4 | 4.00, -89.5 to -67.6 |
| sigma-delta off, LSB x2 | 13.12 | 40.94 | 9.29 |

Without the sigma-delta the word dithers between two patterns a whole LSB apart and e spreads over 20 to
60 ps. At k = 6 and 7 the limit cycle is as at k = 5 within 0.5 ps of jitter, while the tracking
bandwidth halves with each step of k. At ff with theta 40 ps late and twice the LSB, e reached +170.7 ps
in the record and the jitter read 40.9 ps.

**Failure seen while building the target.** With 10 us to settle, as make model-limit-cycle has it, k = 6
read LOCK low over the record and k = 7 lost the ring's edge at an injection at every corner. The model's
override start runs the trim's trial naps before its first LOCK, and at k = 7 that LOCK comes after 10 us,
so the record held a trial nap. Every setting now settles for 30 us.
