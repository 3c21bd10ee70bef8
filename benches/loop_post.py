#!/usr/bin/env python3
"""Figures of the loop run (benches/loop.sp), from the waveforms it wrote to $SIGNOFF_DIR/loop.txt.

Per reference period k (between REFB rises) it finds the injection instant (INJN falling at the ring's
NAND3) and the free-running edge (S4 falling) nearest to it; e_k = t(S4 falls) - t(INJN falls), both at
half the supply (docs/ports.md). Then, over the last ten reference periods of the run:
  locked          1 when LOCK is high throughout, each period holds exactly N output cycles, and e has
                  settled: the bang-bang loop's limit cycle has stopped moving, that is the least and the
                  largest e over the last ten periods lie within SETTLE_PS of those over the ten before
  count_error     largest |cycles in a period - N|
  start_error_ps  size of e at the first injection after the ring started (it starts early)
  spur_dbc        largest reference spur (f0 +- fref) of CLKOUT's spectrum, relative to the carrier
  power_mw        mean power from VDDA and VDD (the analog blocks, CLKOUT into 200 fF)
  e_min_ps        least e over the last ten periods (review R3). e is measured between the 50% points of
                  S4 and INJN at the NAND3, so injection still acts a little below 0 (the two inputs' edges
                  overlap); e_max_ps is the largest
  fine_moves      how many times the fine word changed during the run (the tracking loop acted)
It also writes loop_periods.csv (one row a reference period) beside the waveforms.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
from waves import crossings  # noqa: E402

N = int(os.environ.get("POSRING_N", "24"))
FREF = 25e6
SETTLE_PS = 10.0
LAST = 10


def fail(msg):
    print(f"loop_post: {msg}", file=sys.stderr)
    sys.exit(1)




def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(d, "loop.txt")
    if not os.path.exists(path):
        fail(f"{path} is missing: the deck did not write its waveforms")
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 1000:
        fail("too few points in loop.txt")
    col = {n.lower(): i for i, n in enumerate(names)}
    need = ["time", "vclkout", "vrefb", "vinjn", "vs4", "vlockd", "vfine", "vsup"]
    for n in need + ["ivdda", "ivddd"]:
        if n not in col:
            fail(f"loop.txt has no column {n}: {names}")
    t = data[:, col["time"]]
    vdd = float(np.median(data[:, col["vsup"]]))
    half = vdd / 2
    ref = crossings(t, data[:, col["vrefb"]], half, True)
    injn = crossings(t, data[:, col["vinjn"]], half, False)
    injr = crossings(t, data[:, col["vinjn"]], half, True)
    s4 = crossings(t, data[:, col["vs4"]], half, False)
    clk = crossings(t, data[:, col["vclkout"]], half, True)
    if len(injn) < LAST + 2 or len(s4) < 10:
        fail(f"too few injections ({len(injn)}) or ring edges ({len(s4)}): the ring did not run or injection is off")
    tout = 1.0 / (N * FREF)
    rows = []
    for k, ti in enumerate(injn):
        # the pulse width of this injection
        ends = injr[injr > ti]
        wp = ends[0] - ti if len(ends) else float("nan")
        near = s4[np.abs(s4 - ti) < tout / 2]
        e = near[0] - ti if len(near) else float("nan")
        rows.append((ti, e, wp))
    rows = np.array(rows)
    # the ring runs once its edges exist; the first injection with a ring edge near it is the start
    started = np.nonzero(~np.isnan(rows[:, 1]))[0]
    if len(started) < LAST + 1:
        fail("the ring ran for fewer than eleven injections")
    first = started[0]
    start_error_ps = abs(rows[first, 1]) * 1e12
    start_sign = "early" if rows[first, 1] < 0 else "late"
    last = rows[-LAST:]
    if np.any(np.isnan(last[:, 1])):
        fail("a ring edge is missing near one of the last ten injections")
    e_last = last[:, 1] * 1e12
    wp_last = last[:, 2] * 1e12
    # cycles a period: windows of one reference period, their boundary put in the widest gap of the
    # output edges' phase, so no edge sits on a boundary
    t_end = t[-1]
    t_begin = t_end - (LAST + 0.5) / FREF
    edges = clk[clk > t_begin]
    phase = np.sort(np.mod(edges - rows[-1, 0], 1 / FREF))
    gaps = np.diff(np.concatenate([phase, [phase[0] + 1 / FREF]]))
    g = int(np.argmax(gaps))
    offset = phase[g] + gaps[g] / 2
    counts = []
    for k in range(LAST):
        a = rows[-1, 0] + offset - (LAST - k) / FREF
        b = a + 1 / FREF
        counts.append(int(np.sum((clk >= a) & (clk < b))))
    count_error = max(abs(c - N) for c in counts)
    # LOCK over the last ten periods
    win = t >= rows[-LAST, 0]
    lock_ok = bool(np.all(data[win, col["vlockd"]] > half))
    before = rows[-2 * LAST:-LAST]
    if len(rows) - first < 2 * LAST or np.any(np.isnan(before[:, 1])):
        fail("the ring ran for fewer than twenty injections, or a ring edge is missing in the ten before the last")
    e_before = before[:, 1] * 1e12
    trend = max(abs(np.min(e_last) - np.min(e_before)), abs(np.max(e_last) - np.max(e_before)))
    settled = trend <= SETTLE_PS
    runts = int(np.sum(e_last >= wp_last))
    locked = int(lock_ok and count_error == 0 and settled)
    # spectrum of CLKOUT over the last ten reference periods, sampled evenly
    a = rows[-LAST, 0]
    b = a + LAST / FREF
    if b > t_end:
        b = t_end
        a = b - LAST / FREF
    fs = 1 / 5e-12
    ts = np.arange(a, b, 1 / fs)
    x = np.interp(ts, t, data[:, col["vclkout"]])
    x = x - np.mean(x)
    X = np.abs(np.fft.rfft(x)) / len(x)
    f = np.fft.rfftfreq(len(x), 1 / fs)
    f0 = N * FREF
    def mag(fr):
        i = int(round(fr / (f[1] - f[0])))
        return np.max(X[max(i - 1, 0):i + 2])
    carrier = mag(f0)
    spur = max(mag(f0 - FREF), mag(f0 + FREF))
    spur_dbc = 20 * math.log10(spur / carrier)
    # power of the analog blocks over the last ten periods
    p = -(data[win, col["ivdda"]] + data[win, col["ivddd"]]) * vdd
    power_mw = float(np.trapezoid(p, t[win]) / (t[win][-1] - t[win][0])) * 1e3
    fine = data[:, col["vfine"]]
    fine_moves = int(np.sum(np.abs(np.diff(np.round(fine))) > 0.5))
    with open(os.path.join(d, "loop_periods.csv"), "w") as out:
        out.write("# written by benches/loop_post.py: one row a reference period of the loop run\n")
        out.write("t_inj_ns,e_ps,wp_ps,fine\n")
        for ti, e, wp in rows:
            fv = float(np.interp(ti, t, fine))
            out.write(f"{ti * 1e9:.4f},{e * 1e12:.2f},{wp * 1e12:.2f},{fv:.0f}\n")
    print(f"# loop: N {N}, {len(rows)} injections, ring started at injection {first} ({start_sign});"
          f" cycles in the last ten periods {counts}; e over the last ten {np.round(e_last, 1).tolist()} ps")
    print(f"locked = {locked}")
    print(f"count_error = {count_error}")
    print(f"start_error_ps = {start_error_ps:.1f}")
    print(f"spur_dbc = {spur_dbc:.2f}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"e_min_ps = {float(np.min(e_last)):.1f}")
    print(f"e_max_ps = {float(np.max(e_last)):.1f}")
    print(f"e_envelope_move_ps = {trend:.1f}")
    print(f"late_past_pulse = {runts}")
    print(f"fine_moves = {fine_moves}")


if __name__ == "__main__":
    main()
