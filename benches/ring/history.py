#!/usr/bin/env python3
"""One fine step of posring_dco read three ways, which must agree (bench ring_history, make ring-history)."""
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import ring  # noqa: E402
import ringsim  # noqa: E402
from waves import crossings  # noqa: E402

enc = ring.enc

BAND, WORD = 4, 349         # the step of band 4 from fine 349 to 350
PRIOR = (233, 292)          # a run that reaches it from lower codes
AGREE = 0.02                # % of f
HOLD = 20                   # periods a code is held in the settling run
SETTLING = (233, 292, 349, 350, 233)


def guesses(table, lo, hi, words):
    fm = enc.fine_max(table, BAND)
    return [ring.GUESS / (lo + (hi - lo) * F / fm) for F in words]


def step(periods):
    return (periods[0] / periods[1] - 1) * 100


def settling(header, netlist, vdd, work, table, lo, hi):
    """Every whole period after each change of the settling run against the code's settled period."""
    codes = [enc.ctrl_lines(table, BAND, F) for F in SETTLING]
    text, starts, _, ends = ringsim._chain_deck(header, netlist, codes, guesses(table, lo, hi, SETTLING),
                                                vdd, nper=HOLD, fast=1.0 / hi, spare=ring.SPARE,
                                                steps=ring.STEPS)
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write(ringsim.SPICEINIT)
    with open(os.path.join(work, "settling.sp"), "w") as f:
        f.write(text.replace("wrdata tap5.txt", "wrdata settling.txt"))
    r = subprocess.run(["ngspice", "-b", "settling.sp"], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "settling.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    wave = os.path.join(work, "settling.txt")
    if r.returncode != 0 or not os.path.exists(wave):
        raise RuntimeError("ngspice failed on settling.sp (its log is settling.log)")
    a = np.loadtxt(wave, ndmin=2)
    os.remove(wave)
    rises = crossings(a[:, 0], a[:, 1], vdd / 2, True)
    rows = []
    for k in range(1, len(codes)):
        p = np.diff(rises[(rises > starts[k]) & (rises <= ends[k])])
        if len(p) < HOLD:
            raise RuntimeError(f"settling run: fine {SETTLING[k]} gave {len(p)} whole periods")
        settled = np.mean(p[len(p) // 2:])
        rows.append((SETTLING[k - 1], SETTLING[k], (settled / p[:4] - 1) * 100,
                     np.std(p[len(p) // 2:]) / settled * 100))
    return rows


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    proc = os.environ.get("SIGNOFF_PROCESS", "tt")
    table = enc.load_table()

    try:
        lo, hi = ring.band_ends(header, netlist, [BAND], ringsim.F0_EST.get(proc, 120e6), vdd, work, 2,
                                "ends")[BAND]
        pair, prior = (WORD, WORD + 1), PRIOR + (WORD, WORD + 1)
        jobs = [([enc.ctrl_lines(table, BAND, F) for F in words], guesses(table, lo, hi, words), 1.0 / hi)
                for words in (pair, prior)]
        chained = ringsim.band_periods(header, netlist, jobs, vdd, work, procs=1, tag="chain",
                                       nper=ring.NPER, spare=ring.SPARE, steps=ring.STEPS)
        alone = ringsim.periods(header, netlist, jobs[0][0], jobs[0][1], vdd, work, procs=1, tag="rest",
                                fast=[1.0 / hi] * 2, steps=ring.STEPS)
        rows = settling(header, netlist, vdd, work, table, lo, hi)
    except RuntimeError as err:
        print(f"ring_history: {err}", file=sys.stderr)
        return 1
    readings = [("first pair of a run", chained[0][:2]), (f"after fine {PRIOR[0]} -> {PRIOR[1]}", chained[1][2:]),
                ("each code alone from rest", alone)]
    if any(p is None for _, ps in readings for p in ps):
        print("ring_history: a reading found no steady oscillation", file=sys.stderr)
        return 1

    for a, b, first, sd in rows:
        print(f"fine {a} -> {b}: first whole periods after the change "
              f"{' '.join(f'{x:+.3f}' for x in first)}% of the settled period (spread {sd:.4f}%)")
    steps = [step(ps) for _, ps in readings]
    for (name, _), s in zip(readings, steps):
        print(f"band {BAND}, fine {WORD} -> {WORD + 1}, {name}: {s:+.4f}%")
    spread = max(steps) - min(steps)
    print(f"step_spread_pct = {spread:.4f}")
    if spread > AGREE:
        print(f"ring_history: the three readings differ by {spread:.4f}% of f, over {AGREE}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
