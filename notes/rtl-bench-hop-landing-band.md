# Logic bench: a hop's landing read on the old band's lines

**Seen.** In hop_drift_two_tt_025C_1v80_n24 the hop down from band 14 at 9317.12 us was counted as
landing inside (theta, theta + 40 ps) at e = -56 ps. The periods around it show the landing's lines
(band 13, word 363, d6f77f) first in force at 9317.16 us, and the period run on them ending at e =
-0.3 ps, 51 ps slow of the window.

**Cause.** The bench took the landing as the first period whose lines differ from those of the
period before the band changed. The old band's word was still stepping (band 14 word 4 to 3, lines
0477ff to 0377ff) in the period of the hop, so that change was read as the landing.

**Fix.** The landing is the first period whose lines drive the new band, read from the tri-state
lines (band b enables tri-states 0 to b - 1). A known-answer case (lines_band_known_codes) reads
every band's end words and three fixed patterns. No other landing of the hop cases moved: the
drift past two bands now lands outside the window at both hops (-108 and -0.3 ps), where it was
listed with one.
