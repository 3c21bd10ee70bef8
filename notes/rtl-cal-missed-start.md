# Logic: a restart from tracking could hang in calibration

**Seen.** In tb_ctrl a ring that jumped 3% fast while locked at N = 12 lost LOCK at the count miss,
and the loop then sat in CAL for the 200000 periods watched with the ring running, injection off
and STATE reading 0 (idle).

**Cause.** A restart from TRACK (a count miss with LOCK high, the fourth miss, or a rail with no hop)
did not abort the open lock count, and posring_bandcal starts the next lock count in the cycle the
result arrives. Six periods later the cold start pulsed cal_start while bandcal was still counting,
the start was missed, and CAL waited for a result that never came.

**Fix.** A restart aborts the open count, and C_LOAD aborts it again, so bandcal is idle when
cal_start comes on every route into calibration. C_LOAD also clears the warm restart's wait, which
an interrupted warm restart could otherwise carry into cold tracking. In tb_ctrl LOCK returns 51125
periods after the miss, at band 3.
