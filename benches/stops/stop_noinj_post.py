#!/usr/bin/env python3
"""Figures of the stops with injection off (stop_noinj.sp)."""
import numpy as np

from stop_waves import crossings, fail as stop, read_run

NAME = "stop_noinj"
STOPS = 8


def fail(message):
    stop(NAME, message)


def main():
    w, half = read_run(NAME, ("time", "vclkout", "vrefb", "ven", "vsup"), 700e-9)
    t = w["time"]
    clk = w["vclkout"]
    edges = crossings(t, clk, half)
    rises = crossings(t, clk, half, rising=True)
    refb = crossings(t, w["vrefb"], half, rising=True)
    en_up = crossings(t, w["ven"], half, rising=True)
    en_down = crossings(t, w["ven"], half, rising=False)
    if not len(refb):
        fail("REFB never rose")
    # EN can blip while the latches power up, so the stops count from the first reference edge
    en_up = en_up[en_up > refb[0]]
    en_down = en_down[en_down > refb[0]]
    if len(rises) < 20 * STOPS:
        fail(f"CLKOUT rose only {len(rises)} times: the ring hardly ran")
    period = float(np.median(np.diff(rises)))
    min_pulse = float(np.min(np.diff(edges))) / period

    widths = np.diff(edges)
    near = np.zeros(len(widths), dtype=bool)
    rest = clk[t < en_up[0]][-1] > half if len(en_up) else None
    after = 0
    rest_errors = 0
    delays = []
    phases = []
    for k, tf in enumerate(en_down):
        nxt = en_up[en_up > tf]
        end = nxt[0] if len(nxt) else t[-1]
        late = edges[(edges > tf + 0.6 * period) & (edges < end)]
        after += len(late)
        if (clk[t < end][-1] > half) != rest:
            rest_errors += 1
        edge = refb[refb < tf][-1]
        delays.append(tf - edge)
        last = rises[rises < edge]
        phase = ((edge - last[-1]) / period) % 1.0 if len(last) else float("nan")
        phases.append(phase)
        window = (edges[:-1] > edge - 2 * period) & (edges[1:] < tf + 2 * period)
        near |= window
        narrow = float(np.min(widths[window])) / period if np.any(window) else float("nan")
        print(f"stop {k}: REFB at {edge * 1e9:.3f} ns, ring phase {phase:.3f}, EN falls "
              f"{(tf - edge) * 1e9:.3f} ns later, narrowest pulse nearby {narrow:.4f} T, "
              f"{len(late)} late edges")
    covered = len({int(p * 8) % 8 for p in phases if p == p})
    print(f"period_ns = {period * 1e9:.4f}")
    print(f"stops = {len(en_down)}")
    print(f"starts = {len(en_up)}")
    print(f"phases_covered = {covered}")
    print(f"min_pulse_t = {min_pulse:.4f}")
    print(f"stop_pulse_t = {float(np.min(widths[near])) / period:.4f}")
    print(f"free_pulse_t = {float(np.min(widths[~near])) / period:.4f}")
    print(f"edges_after_stop = {after}")
    print(f"rest_errors = {rest_errors}")
    print(f"stop_delay_max_ns = {max(delays) * 1e9:.3f}")


if __name__ == "__main__":
    main()
