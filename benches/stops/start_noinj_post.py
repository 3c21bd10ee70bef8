#!/usr/bin/env python3
"""Figures of the start from reset with injection off (start_noinj.sp)."""
import numpy as np

from stop_waves import crossings, fail as stop, read_run

NAME = "start_noinj"


def fail(message):
    stop(NAME, message)


def main():
    w, half = read_run(NAME, ("time", "vclkout", "vrefb", "ven", "vinjn", "vsclk", "vsup", "vrun"), 145e-9)
    t = w["time"]
    edges = crossings(t, w["vclkout"], half)
    rises = crossings(t, w["vclkout"], half, rising=True)
    en_up = crossings(t, w["ven"], half, rising=True)
    refb = crossings(t, w["vrefb"], half, rising=True)
    injn = crossings(t, w["vinjn"], half)
    sclk = crossings(t, w["vsclk"], half)
    run_up = crossings(t, w["vrun"], half, rising=True)
    if len(run_up) != 1:
        fail(f"RUN rose {len(run_up)} times")
    # at ff_n40C_1v89 the .ic does not hold the EN latch, which rises before RUN (0.3 to 1.7 ns, one
    # CLKOUT pulse)
    before = en_up[en_up < run_up[0]]
    en_up = en_up[en_up >= run_up[0]]
    edges_before = edges[edges < run_up[0]]
    started = 0
    en_after = first = min_pulse = fout = float("nan")
    if len(en_up) == 1:
        ten = en_up[0]
        en_after = (ten - refb[refb < ten][-1]) * 1e12
        run = rises[rises > ten]
        if len(run) > 10:
            periods = np.diff(run)
            period = float(np.median(periods))
            fout = 1e-6 / period
            steady = np.all(np.abs(periods / period - 1) < 0.1)
            ran = t[-1] - run[-1] < 2 * period
            later = edges[edges > ten]
            first = (later[0] - ten) * 1e12
            widths = np.diff(np.concatenate(([ten], later)))
            min_pulse = float(np.min(widths[1:])) / period
            started = int(bool(steady and ran))
    print(f"started = {started}")
    print(f"en_before_run = {len(before)}")
    print(f"edges_before_run = {len(edges_before)}")
    print(f"en_after_refb_ps = {en_after:.1f}")
    print(f"first_edge_ps = {first:.1f}")
    print(f"min_pulse_t = {min_pulse:.4f}")
    print(f"fout_mhz = {fout:.2f}")
    print(f"injn_edges = {len(injn)}")
    print(f"sclk_edges = {len(sclk)}")
    if not started:
        fail("the ring did not start, or did not run steadily to the end")


if __name__ == "__main__":
    main()
