# Logic: a too-slow CAL_FAIL left BAND at 0

**Seen.** After a too-slow calibration failure STATUS read BAND 0, and the lines carried band 0
while the ring stopped, where the top band was expected.

**Cause.** posring_seq loaded band 0 and fine 0 at the cold start and took the calibration's codes
only on success. STATUS BAND shows the calibration's band only in CAL, so after the stop it showed
the sequencer's band 0.

**Fix.** On either failure the sequencer loads the calibration's band and fine word as it stops the
ring. Too fast leaves band 0 and fine 0. Too slow leaves the top band (15) with the fine word on its
rail, since the band search runs at the top fine word. A count whose clk_pre side did not answer is
also taken as too slow, and posring_bandcal then moves its band to the top band, so the park is the
same from any band. tb_ctrl checks band 15 and the rail in STATUS after the too-slow case, and band
0 and fine 0 after the too-fast case.
