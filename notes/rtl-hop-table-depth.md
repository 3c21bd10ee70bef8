# Logic: a second hop found no entry

**Seen.** In the logic bench's drift case past two bands (tt, N = 24, stage delays up 25% and back)
the loop hopped from band 11 to band 12, reached band 12's rail at word 401 with no entry, dropped
LOCK and restarted band search at 2977 us, inside the ramp.

**Cause.** posring_bandcal measured two entries, the code in the band above that matches the
calibrated band's top rail and the code in the band below that matches its fine word 0, and
posring_seq marked the table used after the first hop.

**Fix.** The table has eight entries from 4096-cycle counts at calibration: for each band from two
below to one above the calibrated band, the code in the band above that matches its top rail, and
for each band from one below to two above, the code in the band below that matches its fine word 0.
Entries whose bands do not exist are skipped. The entries for the band in force are looked up from
the calibrated band, so HOP and the hops read them, and a hop no longer marks the table used.
Each entry costs about 0.9 ms, so a cold start at tt, N = 24, now locks at 7.6 ms (2.15 ms before),
and the logic bench's cold limit is 9 ms. In the drift case the loop now hops up twice and down once
with no restart. That case still fails: LOCK is low in the 8 periods after one hop, and 516 locked
periods lie more than 0.05 T from the balance point, because the 25% drift moves the ring by about
0.001% a period, close to the 1/32 LSB a period (0.0016%) that the shift-k loop can follow. tb_ctrl
drifts its stand-in ring through a second band and checks the second hop with LOCK held. The rank
weights are still not measured in the bands that the table reaches.
