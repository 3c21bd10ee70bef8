#!/usr/bin/env python3
"""Figures of the standby run (benches/standby.sp), from $SIGNOFF_DIR/standby.txt.

  power_uw           mean power from VDDA and VDD over the last three reference periods (290 to 410 ns),
                     all blocks in standby, the reference running
  standby_toggles    CLKOUT edges after 260 ns (none once in standby)
  min_pulse_t        the narrowest CLKOUT pulse, high or low, over the whole run (entry included), as a
                     share of the output period at N = 24 (review R8 asks for no pulse under 0.45 T)
A run whose logic library did not load (run.log) fails with that cause, and one whose ring or CLKOUT moved
where the deck steps coarsely (228 to 243 ns, 256 to 283 ns) fails too.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
from runlog import logic_message, logic_not_loaded  # noqa: E402
from waves import WaveError, crossings, read_columns  # noqa: E402

T_OUT = 1 / 600e6
COARSE_NS = ((228, 243), (256, 283))


def fail(msg):
    print(f"standby_post: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    library = logic_not_loaded(d)
    if library:
        fail(logic_message(library))
    try:
        w = read_columns(os.path.join(d, "standby.txt"), ("time", "vclkout", "vs5", "ivdda", "ivddd", "vsup"))
    except WaveError as err:
        fail(str(err))
    t = w["time"]
    if t[-1] < 400e-9:
        fail("the run ended before 400 ns")
    vdd = float(np.median(w["vsup"]))
    sel = t >= 290e-9
    p = -(w["ivdda"][sel] + w["ivddd"][sel]) * vdd
    power_uw = float(np.trapezoid(p, t[sel]) / (t[sel][-1] - t[sel][0])) * 1e6
    edges = crossings(t, w["vclkout"], vdd / 2)
    if len(edges) < 20:
        fail("CLKOUT hardly ran before standby: the ring did not start")
    for name, times in (("CLKOUT", edges), ("the ring's stage 5", crossings(t, w["vs5"], vdd / 2))):
        for lo, hi in COARSE_NS:
            moved = times[(times > lo * 1e-9) & (times < hi * 1e-9)]
            if len(moved):
                fail(f"{name} moved at {moved[0] * 1e9:.2f} ns, where the deck steps coarsely ({lo} to {hi} ns)")
    toggles = int(np.sum(edges > 260e-9))
    widths = np.diff(edges)
    min_pulse = float(np.min(widths)) / T_OUT
    print(f"power_uw = {power_uw:.2f}")
    print(f"standby_toggles = {toggles}")
    print(f"min_pulse_t = {min_pulse:.3f}")


if __name__ == "__main__":
    main()
