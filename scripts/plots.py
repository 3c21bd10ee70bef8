#!/usr/bin/env python3
"""Makes the README's plots (small PNGs) from runs that the benches wrote; `make plots` calls it.

  data/lock_transient_tt.png   the loop run at tt: e per reference period, the fine word, LOCK
                               (reads RUN/loop.txt and RUN/loop_periods.csv of a loop run folder)
  data/tuning_tt.png           f(band, fine) at tt from data/ring_tt_025C_1v80.csv (scripts/ring_table.py)

  python3 scripts/plots.py [LOOP_RUN_FOLDER]
  default folder: build/signoff/posring/spec/loop/tt_025C_1v80 (signoff run), else the signoff sim one
"""
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def loop_folder():
    if len(sys.argv) > 1:
        return sys.argv[1]
    for d in ("build/signoff/posring/spec/loop/tt_025C_1v80", "build/signoff/posring.sim.loop/spec/loop/tt_025C_1v80"):
        p = os.path.join(ROOT, d)
        if os.path.exists(os.path.join(p, "loop_periods.csv")):
            return p
    sys.exit("plots: no loop run folder with loop_periods.csv; run `make loop` first")


def lock_transient(folder):
    rows = [r for r in csv.DictReader(line for line in open(os.path.join(folder, "loop_periods.csv"))
                                       if not line.startswith("#"))]
    t = np.array([float(r["t_inj_ns"]) for r in rows])
    e = np.array([float(r["e_ps"]) for r in rows])
    fine = np.array([float(r["fine"]) for r in rows])
    fig, ax = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=80)
    ax[0].plot(t, e, "o-", ms=3)
    ax[0].axhline(0, color="grey", lw=0.5)
    ax[0].set_ylabel("e (ps)")
    ax[0].set_title("posring loop, N = 24, tt (schematic, transistors): phase error a period", fontsize=9)
    ax[1].step(t, fine, where="post")
    ax[1].set_ylabel("fine word")
    ax[1].set_xlabel("injection time (ns)")
    fig.tight_layout()
    out = os.path.join(ROOT, "data", "lock_transient_tt.png")
    fig.savefig(out)
    print(f"plots: wrote {out} from {folder}")


def tuning():
    path = os.path.join(ROOT, "data", "ring_tt_025C_1v80.csv")
    rows = [r for r in csv.DictReader(line for line in open(path) if not line.startswith("#"))]
    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=80)
    bands = sorted({int(r["band"]) for r in rows})
    for b in bands:
        pts = sorted((int(r["fine"]), float(r["f_mhz"])) for r in rows if int(r["band"]) == b)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], lw=0.8)
    ax.axhspan(300, 600, color="grey", alpha=0.15)
    ax.set_xlabel("fine word")
    ax.set_ylabel("free-running f (MHz)")
    ax.set_title("posring_dco tuning, bands 0..16, tt (schematic; ring_table.py)", fontsize=9)
    fig.tight_layout()
    out = os.path.join(ROOT, "data", "tuning_tt.png")
    fig.savefig(out)
    print(f"plots: wrote {out}")


if __name__ == "__main__":
    lock_transient(loop_folder())
    tuning()
