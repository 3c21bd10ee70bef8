#!/usr/bin/env python3
"""Figures of the loop run (loop.sp) over its last ten reference periods.

e is t(S4 falls) - t(INJN falls) at half the supply on the NAND3's inputs, so injection still acts a
little below e = 0, where the two inputs' edges overlap. The spectrum and the time-interval error are
taken over a whole number of the loop's limit cycles within the last nineteen periods, or over the last
ten periods when e and the fine word do not repeat. The run has no device noise, so tie_rms_ps is only
the deterministic part of the jitter.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import printout  # noqa: E402
from runlog import logic_message, logic_not_loaded  # noqa: E402
from waves import WaveError, crossings, read_columns  # noqa: E402

N = int(os.environ.get("POSRING_N", "24"))
FREF = 25e6
SETTLE_PS = 10.0
LAST = 10
CYCLE_TOL_PS = 3.0          # e repeats to within the time grid's interpolation error
SPAN = 2 * LAST - 1         # reference periods that the spectrum's whole cycles may fill
INBAND_HZ = 12.5e6
TIE_BAND_HZ = (10e3, 12.5e6)
FS = 200e9                  # CLKOUT resampled at 5 ps for the spectrum
COLUMNS = ["time", "vclkout", "vrefb", "vinjn", "vs4", "vlockd", "vfine", "ivdda", "ivddd", "vsup"]


class PostError(Exception):
    pass


def read_waves(path):
    """Columns of loop.txt by name; PostError when the file is missing, garbled or short."""
    try:
        return read_columns(path, COLUMNS, min_rows=1000)
    except WaveError as err:
        raise PostError(str(err)) from None


def limit_cycle(e_ps, fine, longest=LAST, tol_ps=CYCLE_TOL_PS):
    """Shortest P <= longest with which e (ps) and the fine word repeat over the given periods: the
    periods a multiple of P apart hold one fine word and e within tol_ps, so a slow drift is no cycle."""
    e_ps, fine = np.asarray(e_ps, float), np.round(np.asarray(fine, float))
    for p in range(1, min(longest, len(e_ps) // 2) + 1):
        if all(np.ptp(e_ps[r::p]) <= tol_ps and np.ptp(fine[r::p]) == 0 for r in range(p)):
            return p
    return None


def period_counts(clk, starts, fref=FREF):
    """Output rising edges (clk) in each of the reference periods that the injection times starts bound
    (len(starts) - 1 of them). Each window is one reference period long, its boundary moved into the widest
    gap of the edges' phase so that no edge sits on one, and by less than half a period either way, so
    that every window lies within half a period of the injections around it: the ring must run from half a
    period before starts[0] to half a period after starts[-1]."""
    starts = np.asarray(starts)
    tref = 1 / fref
    edges = clk[(clk >= starts[0]) & (clk < starts[-1])]
    if len(edges) < 2:
        raise PostError("CLKOUT has no edges in the counted periods")
    phase = np.sort(np.mod(edges - starts[0], tref))
    gaps = np.diff(np.concatenate([phase, [phase[0] + tref]]))
    g = int(np.argmax(gaps))
    off = phase[g] + gaps[g] / 2
    if off > tref / 2:
        off -= tref
    return [int(np.sum((clk >= s + off) & (clk < s + off + tref))) for s in starts[:-1]]


def spectrum(t, v, a, b, fs=FS):
    """Magnitude spectrum of v resampled evenly on [a, b): bins exactly 1 / (b - a) apart."""
    n = int(round((b - a) * fs))
    ts = a + np.arange(n) * (b - a) / n
    x = np.interp(ts, t, v)
    x = x - np.mean(x)
    mag = np.abs(np.fft.rfft(x)) / n
    return np.arange(len(mag)) / (b - a), mag


def spur_figures(f, mag, f0, fref=FREF, inband=INBAND_HZ):
    """(reference spur, largest line within inband of f0), each in dB against the carrier."""
    df = f[1] - f[0]

    def at(fr):
        return mag[int(round(fr / df))]

    carrier = at(f0)
    spur = max(at(f0 - fref), at(f0 + fref))
    near = (np.abs(f - f0) <= inband + df / 2) & (np.abs(f - f0) > df / 2)
    if not np.any(near):
        raise PostError("the spectrum's window is too short to resolve lines near the carrier")
    return 20 * math.log10(spur / carrier), 20 * math.log10(np.max(mag[near]) / carrier)


def tie_rms(edges, a, b, period, band=TIE_BAND_HZ):
    """rms (s) over band of the time-interval error of the edges in a window of length b - a (a whole
    number of periods) against an ideal clock of the given period. The window's ends are moved
    forward, by less than a period, into the widest gap of the edges' phase, so no edge sits on one."""
    edges = np.asarray(edges)
    inside = edges[(edges >= a) & (edges < b)]
    if len(inside) < 2:
        raise PostError("no output edges in the time-interval error's window")
    phase = np.sort(np.mod(inside - a, period))
    gaps = np.diff(np.concatenate([phase, [phase[0] + period]]))
    g = int(np.argmax(gaps))
    shift = (phase[g] + gaps[g] / 2) % period
    # a loop that slips has more or fewer edges than periods, so its error grows along the window
    x = edges[(edges >= a + shift) & (edges < b + shift)]
    m = len(x)
    tie = x - period * np.arange(m)
    tie = tie - np.mean(tie)
    spec = np.fft.rfft(tie) / m
    fk = np.arange(len(spec)) / (m * period)
    keep = (fk >= band[0]) & (fk <= band[1] * (1 + 1e-9)) & (np.arange(len(spec)) > 0)
    if not np.any(keep):
        raise PostError("the time-interval error's window is too short for its band")
    return float(np.sqrt(np.sum(2 * np.abs(spec[keep]) ** 2)))


def figures(w):
    """Every figure of the run from its waveforms (read_waves), with the periods' table and a note."""
    t = w["time"]
    vdd = float(np.median(w["vsup"]))
    half = vdd / 2
    injn = crossings(t, w["vinjn"], half, False)
    injr = crossings(t, w["vinjn"], half, True)
    s4 = crossings(t, w["vs4"], half, False)
    clk = crossings(t, w["vclkout"], half, True)
    if len(injn) < LAST + 2 or len(s4) < 10:
        raise PostError(f"too few injections ({len(injn)}) or ring edges ({len(s4)}): "
                        "the ring did not run or injection is off")
    tout = 1.0 / (N * FREF)
    rows = []
    for ti in injn:
        ends = injr[injr > ti]
        wp = ends[0] - ti if len(ends) else float("nan")
        near = s4[np.abs(s4 - ti) < tout / 2]
        e = near[0] - ti if len(near) else float("nan")
        rows.append((ti, e, wp))
    rows = np.array(rows)

    # the ring has started at the first injection with a ring edge near it
    started = np.nonzero(~np.isnan(rows[:, 1]))[0]
    if len(started) < LAST + 1:
        raise PostError("the ring ran for fewer than eleven injections")
    first = started[0]
    out = {"start_error_ps": abs(rows[first, 1]) * 1e12}
    start_sign = "early" if rows[first, 1] < 0 else "late"
    last = rows[-LAST:]
    if np.any(np.isnan(last[:, 1])):
        raise PostError("a ring edge is missing near one of the last ten injections")
    e_last = last[:, 1] * 1e12
    wp_last = last[:, 2] * 1e12

    # cycles a period over the last ten periods
    counts = period_counts(clk, rows[-LAST - 1:, 0])
    out["count_error"] = max(abs(c - N) for c in counts)

    # lock and settling over the last ten periods against the ten before
    win = t >= rows[-LAST, 0]
    lock_ok = bool(np.all(w["vlockd"][win] > half))
    before = rows[-2 * LAST:-LAST]
    if len(rows) - first < 2 * LAST or np.any(np.isnan(before[:, 1])):
        raise PostError("the ring ran for fewer than twenty injections, or a ring edge is missing in "
                        "the ten before the last")
    e_before = before[:, 1] * 1e12
    trend = max(abs(np.min(e_last) - np.min(e_before)), abs(np.max(e_last) - np.max(e_before)))
    out["locked"] = int(lock_ok and out["count_error"] == 0 and trend <= SETTLE_PS)

    # spectrum and time-interval error over whole limit cycles, ending at the last injection
    fine = w["vfine"]
    fine_at = np.interp(rows[:, 0], t, fine)
    cycle = limit_cycle(rows[-2 * LAST:, 1] * 1e12, fine_at[-2 * LAST:])
    b = rows[-1, 0]
    if cycle is None:
        a = b - LAST / FREF
        note = "no limit cycle of ten periods or less repeats: spectrum over the last ten periods"
    else:
        whole = SPAN // cycle
        a = b - whole * cycle / FREF
        note = f"limit cycle of {cycle} periods: spectrum over {whole} of them"
    if a < t[0]:
        raise PostError("the run is shorter than the spectrum's window")
    f, mag = spectrum(t, w["vclkout"], a, b)
    out["spur_dbc"], out["spur_inband_dbc"] = spur_figures(f, mag, N * FREF)
    out["tie_rms_ps"] = tie_rms(clk, a, b, tout) * 1e12

    # power of the analog blocks over the last ten periods
    p = -(w["ivdda"][win] + w["ivddd"][win]) * vdd
    out["power_mw"] = float(np.trapezoid(p, t[win]) / (t[win][-1] - t[win][0])) * 1e3
    out["e_min_ps"] = float(np.min(e_last))
    out["e_max_ps"] = float(np.max(e_last))
    out["e_envelope_move_ps"] = trend
    out["late_past_pulse"] = int(np.sum(e_last >= wp_last))
    out["fine_moves"] = int(np.sum(np.abs(np.diff(np.round(fine))) > 0.5))
    periods = [(ti, e, wp, fv) for (ti, e, wp), fv in zip(rows, fine_at)]
    comment = (f"# loop: N {N}, {len(rows)} injections, ring started at injection {first} ({start_sign});"
               f" cycles in the last ten periods {counts}; e over the last ten "
               f"{np.round(e_last, 1).tolist()} ps; {note}")
    return out, periods, comment


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    try:
        library = logic_not_loaded(d)
        if library:
            raise PostError(logic_message(library))
        out, periods, comment = figures(read_waves(os.path.join(d, "loop.txt")))
    except PostError as err:
        print(f"loop_post: {err}", file=sys.stderr)
        return 1
    with open(os.path.join(d, "loop_periods.csv"), "w") as f:
        f.write("# written by benches/loop_post.py: one row a reference period of the loop run\n")
        f.write("t_inj_ns,e_ps,wp_ps,fine\n")
        for ti, e, wp, fv in periods:
            f.write(f"{ti * 1e9:.4f},{e * 1e12:.2f},{wp * 1e12:.2f},{fv:.0f}\n")
    print(comment)
    printout.show(out, "locked", "count_error", "start_error_ps:.1f", "spur_dbc:.2f", "spur_inband_dbc:.2f",
                  "tie_rms_ps:.1f", "power_mw:.3f", "e_min_ps:.1f", "e_max_ps:.1f", "e_envelope_move_ps:.1f",
                  "late_past_pulse", "fine_moves")
    return 0


if __name__ == "__main__":
    sys.exit(main())
