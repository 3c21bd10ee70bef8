#!/usr/bin/env python3
"""Figures of the standby run (standby.sp): the nap's power, CLKOUT over the entry and the exit, and e at
the restart. The run fails when the ring or CLKOUT moves where the deck steps coarsely.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
from runlog import logic_message, logic_not_loaded  # noqa: E402
from waves import WaveError, crossings, read_columns  # noqa: E402

N = 24
T_REF = 40e-9
T_OUT = T_REF / N
WINDOW_NS = (530, 650)
COARSE_NS = ((20, 275), (448, 495), (508, 526), (652, 778))
END_NS = 880
# the ring rests with stage 5 high once the stopping injection ends, and CLKOUT follows within a gate or two
REST_S = 2e-9
COLUMNS = ("time", "vclkout", "vinjn", "vs4", "vs5", "vrun", "vinj", "vlockd", "ivdda", "ivddd", "vsup")


class PostError(Exception):
    pass


def injection_e(t_inj, s4):
    """e at each injection: stage 4's nearest fall less the injection instant (nan with none within T/2)."""
    out = []
    for ti in t_inj:
        near = s4[np.abs(s4 - ti) < T_OUT / 2]
        out.append(near[np.argmin(np.abs(near - ti))] - ti if len(near) else np.nan)
    return np.array(out)


def figures(w):
    """The bench's figures and the times of the sequence, from the columns of standby.txt."""
    t = w["time"]
    if t[-1] < END_NS * 1e-9:
        raise PostError(f"the run ended at {t[-1] * 1e9:.1f} ns, before {END_NS} ns")
    vdd = float(np.median(w["vsup"]))
    half = vdd / 2
    # rising and falling apart, because the two-way search misses a sample exactly on the threshold
    edges = np.sort(np.concatenate([crossings(t, w["vclkout"], half, True), crossings(t, w["vclkout"], half, False)]))
    s4 = crossings(t, w["vs4"], half, False)
    injections = crossings(t, w["vinjn"], half, False)
    run_falls = crossings(t, w["vrun"], half, False)
    if len(run_falls) == 0:
        raise PostError("RUN never fell: the logic did not enter standby")
    run_fall = run_falls[0]
    if np.sum(edges < run_fall) < 20:
        raise PostError("CLKOUT hardly ran before RUN fell: the ring did not start")
    run_rises = crossings(t, w["vrun"], half, True)
    run_rises = run_rises[run_rises > run_fall]
    if len(run_rises) == 0:
        raise PostError("RUN did not rise again: the logic did not leave standby")
    run_rise = run_rises[0]
    inj_falls = crossings(t, w["vinj"], half, False)
    inj_falls = inj_falls[inj_falls > run_fall]
    if len(inj_falls) == 0 or inj_falls[0] > run_rise:
        raise PostError("INJ_EN did not fall in standby")
    inj_off = inj_falls[0]
    stopping = injections[injections > run_fall]
    if len(stopping) == 0:
        raise PostError("no injection after RUN fell")
    t_stop = stopping[0]

    for name, times in (("CLKOUT", edges), ("the ring's stage 5", crossings(t, w["vs5"], half))):
        for lo, hi in COARSE_NS:
            moved = times[(times > lo * 1e-9) & (times < hi * 1e-9)]
            if len(moved):
                raise PostError(f"{name} moved at {moved[0] * 1e9:.2f} ns, where the deck steps coarsely "
                                f"({lo} to {hi} ns)")
    if not (inj_off < WINDOW_NS[0] * 1e-9 and run_rise > WINDOW_NS[1] * 1e-9):
        raise PostError(f"the power window ({WINDOW_NS[0]} to {WINDOW_NS[1]} ns) is not inside the nap "
                        f"(injection off at {inj_off * 1e9:.2f} ns, RUN back at {run_rise * 1e9:.2f} ns)")

    sel = (t >= WINDOW_NS[0] * 1e-9) & (t <= WINDOW_NS[1] * 1e-9)
    p = -(w["ivdda"][sel] + w["ivddd"][sel]) * vdd
    power_uw = float(np.trapezoid(p, t[sel]) / (t[sel][-1] - t[sel][0])) * 1e6

    toggles = int(np.sum((edges > t_stop + REST_S) & (edges < run_rise)))
    last_before = edges[edges < t_stop + REST_S]
    after = edges[edges > run_rise]
    if len(after) < 4:
        raise PostError("the ring did not start again after the exit")
    entry = edges[(edges > run_fall - T_REF / 2) & (edges < t_stop + REST_S)]
    widths_entry = np.diff(entry)
    widths_exit = np.diff(after)
    min_entry = float(np.min(widths_entry)) / T_OUT if len(widths_entry) else float("inf")
    min_exit = float(np.min(widths_exit)) / T_OUT

    # the restart, by the injection before the ring's first fall after the exit
    running = s4[s4 > run_rise]
    inj_after = injections[injections > run_rise]
    if len(running) == 0 or len(inj_after) == 0 or running[0] < inj_after[0]:
        raise PostError("stage 4 did not fall after the exit's first injection: the ring did not restart")
    k0 = int(np.nonzero(inj_after < running[0])[0][-1])
    if k0 + 1 >= len(inj_after):
        raise PostError("the run ended before the injection after the ring's restart")
    e_next = injection_e(inj_after[k0 + 1:k0 + 2], s4)[0]
    if np.isnan(e_next):
        raise PostError(f"no ring edge within T/2 of the injection at {inj_after[k0 + 1] * 1e9:.2f} ns")

    lock_before = bool(np.interp(run_fall, t, w["vlockd"]) > half)
    return {
        "power_uw": power_uw,
        "min_pulse_t": min(min_entry, min_exit),
        "min_pulse_entry_t": min_entry,
        "min_pulse_exit_t": min_exit,
        "standby_toggles": toggles,
        "restart_e_ps": e_next * 1e12,
        "run_fall_ns": run_fall * 1e9,
        "stop_ns": t_stop * 1e9,
        "last_edge_ns": last_before[-1] * 1e9,
        "inj_off_ns": inj_off * 1e9,
        "run_rise_ns": run_rise * 1e9,
        "restart_ns": inj_after[k0] * 1e9,
        "e_injection_ns": inj_after[k0 + 1] * 1e9,
        "lock_before": lock_before,
    }


def report(f):
    print(f"# sequence: RUN fell at {f['run_fall_ns']:.2f} ns, the ring stopped at the injection of "
          f"{f['stop_ns']:.2f} ns (last CLKOUT edge {f['last_edge_ns']:.2f} ns), injection off at "
          f"{f['inj_off_ns']:.2f} ns, RUN back at {f['run_rise_ns']:.2f} ns, ring restarted by the injection "
          f"of {f['restart_ns']:.2f} ns; LOCK {'high' if f['lock_before'] else 'low'} when RUN fell")
    print(f"# narrowest CLKOUT pulse: {f['min_pulse_entry_t']:.3f} T over the entry, "
          f"{f['min_pulse_exit_t']:.3f} T over the exit")
    print(f"power_uw = {f['power_uw']:.2f}")
    print(f"standby_toggles = {f['standby_toggles']}")
    print(f"min_pulse_t = {f['min_pulse_t']:.3f}")
    print(f"# e at the injection of {f['e_injection_ns']:.2f} ns")
    print(f"restart_e_ps = {f['restart_e_ps']:.1f}")


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    library = logic_not_loaded(d)
    try:
        if library:
            raise PostError(logic_message(library))
        try:
            w = read_columns(os.path.join(d, "standby.txt"), COLUMNS, min_rows=1000)
        except WaveError as err:
            raise PostError(str(err)) from None
        report(figures(w))
    except PostError as err:
        print(f"standby_post: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
