#!/usr/bin/env python3
"""Run as: python3 scripts/ring_pushing.py [--netlist FILE] [CORNER ...]

Supply pushing of posring_dco at each corner's N = 24 preset code (benches/presets.sp): the ring's
free-running frequency with VDDA at the corner's supply and 20 mV either side, each code a run of its
own from rest (benches/ring/ringsim.py periods, 200 time steps a period), printed in %/V of f. The
netlist is the schematic unless --netlist names another (the extracted ring,
build/extracted/posring_dco.spice from `signoff extract signoff/posring_dco.toml posring_dco`).
"""
import argparse
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "ring"))
sys.path.insert(0, os.path.join(ROOT, "benches", "loop"))
import loop  # noqa: E402
import ringsim  # noqa: E402

enc = ringsim.lib_path()
CORNERS = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
DV = 0.02
STEPS = 200


def pushing_pct_per_v(f_low, f_high, f_mid, dv):
    """(f(V + dv) - f(V - dv)) / (2 dv f(V)), in % of f a volt."""
    if min(f_low, f_high, f_mid) <= 0 or dv <= 0:
        raise ValueError("frequencies and the supply step must be positive")
    return (f_high - f_low) / (2 * dv * f_mid) * 100


def header(corner, vdd, path):
    proc, temp, _ = ringsim.parse_corner(corner)
    with open(path, "w") as f:
        f.write(f"* {corner} at VDDA {vdd:g} V, header written by scripts/ring_pushing.py\n"
                f".lib {ringsim.PDK_LIB} {proc}\n.temp {temp:g}\n.param vdd={vdd:g}\n")


def measure(corner, netlist, work):
    vdd = ringsim.parse_corner(corner)[2]
    p = loop.read_presets(vdd)
    code = enc.ctrl_lines(enc.load_table(), p["pband"], p["pfine"])
    freq = {}
    for k, v in (("low", vdd - DV), ("mid", vdd), ("high", vdd + DV)):
        path = os.path.join(work, f"header_{k}.spice")
        header(corner, v, path)
        per = ringsim.periods(path, netlist, [code], [1.2 / 600e6], v, work, procs=1, tag=f"push_{k}",
                              fast=[0.8 / 600e6], steps=STEPS)[0]
        if per is None:
            raise RuntimeError(f"{corner}: no period at VDDA {v:g} V")
        freq[k] = 1 / per
    return p, freq


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corners", nargs="*", default=CORNERS)
    ap.add_argument("--netlist", default=os.path.join(ROOT, "cells", "posring_dco.sp"))
    args = ap.parse_args()
    netlist = os.path.abspath(args.netlist)
    if not os.path.exists(netlist):
        print(f"ring_pushing: no netlist {netlist}", file=sys.stderr)
        return 2
    print(f"netlist {os.path.relpath(netlist, ROOT)}")
    for corner in args.corners:
        with tempfile.TemporaryDirectory() as work:
            p, f = measure(corner, netlist, work)
        push = pushing_pct_per_v(f["low"], f["high"], f["mid"], DV)
        print(f"{corner} band {p['pband']} fine {p['pfine']}: f {f['mid'] / 1e6:.2f} MHz, "
              f"{f['low'] / 1e6:.2f} and {f['high'] / 1e6:.2f} MHz at -/+{DV * 1000:.0f} mV, "
              f"pushing {push:.1f} %/V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
