#!/usr/bin/env python3
"""Figures of the reference-loss deck (refloss.sp)."""
import numpy as np

from stop_waves import crossings, fail as stop, read_run

NAME = "refloss"


def fail(message):
    stop(NAME, message)


def main():
    w, half = read_run(NAME, ("time", "vclkout", "vrefb", "vinjn", "vsclk", "vs4", "vinjen", "vsup"), 630e-9)
    t = w["time"]
    edges = crossings(t, w["vclkout"], half)
    rises = crossings(t, w["vclkout"], half, rising=True)
    injn_down = crossings(t, w["vinjn"], half, rising=False)
    injn_all = crossings(t, w["vinjn"], half)
    sclk_all = crossings(t, w["vsclk"], half)
    s4_down = crossings(t, w["vs4"], half, rising=False)
    clear = crossings(t, w["vinjen"], half, rising=False)
    t_clear = clear[0] if len(clear) else t[-1]

    loss = injn_down[injn_down < t_clear]
    if len(loss) < 4:
        fail(f"only {len(loss)} injections before the loss")
    errors = []
    for ti in loss[-3:]:
        after = s4_down[s4_down > ti - 0.2e-9]
        errors.append(after[0] - ti if len(after) else float("nan"))
    errors = np.array(errors)
    locked = int(bool(np.all(errors > 0) and np.ptp(errors) < 20e-12))

    start = loss[-1] + 2e-9
    free = rises[rises > start]
    if len(free) < 20:
        fail("CLKOUT hardly ran after the loss")
    periods = np.diff(free)
    period = float(np.median(periods))
    running = int(bool(np.all(np.abs(periods / period - 1) < 0.1) and t[-1] - free[-1] < 2 * period))
    late = edges[edges > start]
    min_pulse = float(np.min(np.diff(late))) / period
    widths = np.diff(late)
    refb_up = crossings(t, w["vrefb"], half, rising=True)
    back = refb_up[refb_up > t_clear]
    if len(back) == 0:
        fail("the reference did not return")
    near = (late[:-1] > back[0] - 3 * period) & (late[1:] < back[0] + 3 * period)
    return_pulse = float(np.min(widths[near])) / period
    duty = float(min(np.median(widths[0::2]), np.median(widths[1::2]))) / period
    print(f"period_ns = {period * 1e9:.4f}")
    print(f"locked_before = {locked}")
    print(f"e_before_ps = {np.mean(errors) * 1e12:.1f}")
    print(f"injn_edges_after_clear = {int(np.sum(injn_all > t_clear))}")
    print(f"sclk_edges_after_clear = {int(np.sum(sclk_all > t_clear))}")
    print(f"min_pulse_t = {min_pulse:.4f}")
    print(f"return_pulse_t = {return_pulse:.4f}")
    print(f"duty_t = {duty:.4f}")
    print(f"running = {running}")


if __name__ == "__main__":
    main()
