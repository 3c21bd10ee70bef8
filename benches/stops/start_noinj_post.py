#!/usr/bin/env python3
"""Figures of the start from reset with injection off (benches/start_noinj.sp), from
$SIGNOFF_DIR/start_noinj.txt.

  started            1 when EN rose once after RUN and CLKOUT ran from then to the end at a steady period
  en_before_run      EN's rises before RUN rose: the latch leaving the deck's initial state, which at
                     ff_n40C_1v89 the .ic does not hold (EN high from 0.3 to 1.7 ns, one CLKOUT pulse)
  edges_before_run   CLKOUT edges before RUN rose
  en_after_refb_ps   EN's rise after the REFB edge that latched RUN
  first_edge_ps      CLKOUT's first edge after EN's rise
  min_pulse_t        the narrowest CLKOUT pulse from the start on, as a share of the ring's period
  fout_mhz           the free-running frequency after the start
  injn_edges         INJN edges over the run (none with injection off)
  sclk_edges         SCLK edges over the run (none with the detector off)
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "lib"))
from waves import WaveError, crossings, read_columns  # noqa: E402

NAME = "start_noinj"


def fail(msg):
    print(f"{NAME}_post: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        w = read_columns(os.path.join(os.environ.get("SIGNOFF_DIR", "."), NAME + ".txt"), ("time", "vclkout", "vrefb", "ven", "vinjn", "vsclk", "vsup", "vrun"))
    except WaveError as err:
        fail(str(err))
    t = w["time"]
    if t[-1] < 145e-9:
        fail("the run ended before 145 ns")
    half = float(np.median(w["vsup"])) / 2
    edges = crossings(t, w["vclkout"], half)
    rises = crossings(t, w["vclkout"], half, rising=True)
    en_up = crossings(t, w["ven"], half, rising=True)
    refb = crossings(t, w["vrefb"], half, rising=True)
    injn = crossings(t, w["vinjn"], half)
    sclk = crossings(t, w["vsclk"], half)
    run_up = crossings(t, w["vrun"], half, rising=True)
    if len(run_up) != 1:
        fail(f"RUN rose {len(run_up)} times")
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
