#!/usr/bin/env python3
"""The loop bench at one crossing of the specification's supply and temperature, from codes of its own.

    python3 scripts/spur_crossings.py CROSSING      CROSSING: as ss_n40C_1v71 (process, temperature, supply)

The presets of benches/presets.sp hold the three characterisation corners and slow transistors cold. At
any other crossing the N = 24 band and word are found here first, as the logic's band search and fine
search would take them, on the drawn ring's C-only extraction (build/ring_ext/posring_dco.spice, make
ring-extract): the first band whose top word reaches 600 MHz, then the highest word of that band that
runs at least PRESET_SLOW under it. The loop bench then runs through signoff sim at the process's
characterisation corner with the crossing's supply and temperature, with LOOP_PRESET set to those codes.
"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "ring"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import posring_enc as enc  # noqa: E402
import ringsim  # noqa: E402

TARGET = 600e6
PRESET_SLOW = 0.0015        # the presets' 0.12 to 0.17% slow of 600 MHz
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_125C_1v71", "ff": "ff_n40C_1v89"}
NETLIST = os.path.join(ROOT, "build", "ring_ext", "posring_dco.spice")
STEPS = 100                 # time steps a period: a preset needs no finer frequency


def frequency(header, work, table, vdd, codes, tag):
    """Free-running frequency of each (band, word), one run a code."""
    lines = [enc.ctrl_lines(table, b, w) for b, w in codes]
    per = ringsim.periods(header, NETLIST, lines, [1 / 400e6] * len(codes), vdd, work, procs=1, tag=tag,
                          fast=[1 / 700e6] * len(codes), steps=STEPS)
    if None in per:
        raise RuntimeError(f"no steady oscillation at {codes[per.index(None)]} ({work})")
    return [1 / p for p in per]


def find_preset(crossing, work):
    header = os.path.join(work, "header.spice")
    vdd = ringsim.own_header(crossing, header)
    table = enc.load_table()
    bands = list(range(9, enc.BANDS))
    tops = frequency(header, work, table, vdd, [(b, enc.fine_max(table, b)) for b in bands], "tops")
    reach = [b for b, f in zip(bands, tops) if f >= TARGET]
    if not reach:
        raise RuntimeError(f"no band reaches {TARGET / 1e6:.0f} MHz at {crossing}")
    band = reach[0]
    goal = TARGET * (1 - PRESET_SLOW)
    lo, hi = 0, enc.fine_max(table, band)
    if frequency(header, work, table, vdd, [(band, lo)], "lo")[0] > goal:
        raise RuntimeError(f"band {band} word 0 runs over {goal / 1e6:.2f} MHz at {crossing}")
    step = 0
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if frequency(header, work, table, vdd, [(band, mid)], f"w{step}_")[0] <= goal:
            lo = mid
        else:
            hi = mid
        step += 1
    return band, lo


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: scripts/spur_crossings.py CROSSING (as ss_n40C_1v71)")
    crossing = argv[1]
    proc, temp, vdd = ringsim.parse_corner(crossing)
    if proc not in CORNERS:
        sys.exit(f"spur_crossings: no characterisation corner for process {proc}")
    if not os.path.exists(NETLIST):
        sys.exit(f"spur_crossings: {NETLIST} is missing (make ring-extract)")
    work = os.path.join(ROOT, "build", "spur_crossings", crossing)
    os.makedirs(work, exist_ok=True)
    try:
        band, word = find_preset(crossing, work)
    except RuntimeError as err:
        sys.exit(f"spur_crossings: {err}")
    print(f"spur_crossings {crossing}: preset band {band} word {word}")
    env = dict(os.environ, LOOP_PRESET=f"{band}:{word}")
    out = os.path.join(ROOT, "build", "signoff", "loop_crossings", crossing)
    return subprocess.call(["signoff", "sim", "signoff/posring.toml", "loop", "--corner", CORNERS[proc],
                            "--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}", "--out", out], cwd=ROOT, env=env)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
