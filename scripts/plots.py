#!/usr/bin/env python3
"""The README's plots at each corner, small PNGs under data/ (make plots).

The phase-noise and relock plots need build/model/posring_model, and the relock plot the run of make
relock-tt. A plot whose run is missing is named and skipped, and the script exits 1 after drawing the
others.
"""
import csv
import os
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
from model import NOISE_CORNERS  # noqa: E402
from waves import WaveError, read_columns  # noqa: E402

CORNERS = ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
MODEL = os.path.join(ROOT, "build", "model", "posring_model")
N = 24
FREF = 25e6
SIZE = (6, 4)
DPI = 100


class Missing(Exception):
    pass


def rows_of(path):
    if not os.path.exists(path):
        raise Missing(f"{os.path.relpath(path, ROOT)} is missing")
    with open(path) as f:
        return list(csv.DictReader(line for line in f if not line.startswith("#")))


def save(fig, name):
    out = os.path.join(ROOT, "data", name)
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    return os.path.relpath(out, ROOT)


def caption(fig, text):
    fig.text(0.01, 0.01, text, fontsize=7, color="dimgrey")


def tuning(corner):
    path = os.path.join(ROOT, "data", f"ring_{corner}.csv")
    rows = rows_of(path)
    bands = sorted({int(r["band"]) for r in rows})
    if not bands:
        raise Missing(f"{os.path.relpath(path, ROOT)} holds no rows")
    fig, ax = plt.subplots(figsize=SIZE)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(bands)))
    for b, colour in zip(bands, colours):
        pts = sorted((int(r["fine"]), float(r["f_mhz"])) for r in rows if int(r["band"]) == b)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], lw=0.9, color=colour)
        ax.text(pts[-1][0] + 6, pts[-1][1], str(b), fontsize=6, va="center", color=colour)
    ax.axhspan(300, 600, color="grey", alpha=0.12, lw=0)
    ax.set_xlabel("fine word", fontsize=8)
    ax.set_ylabel("free-running frequency (MHz)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.set_title(f"posring_dco tuning, bands {bands[0]} to {bands[-1]}, {corner}\n"
                 "runs of the drawn ring's C-only extraction (scripts/ring_table.py)", fontsize=9)
    caption(fig, f"source: data/ring_{corner}.csv; grey: the 300 to 600 MHz output range")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return save(fig, f"tuning_{corner}.png")


def lock(corner):
    folder = os.path.join(ROOT, "build", "signoff", "loop_full", corner, "spec", "loop_full", corner)
    rows = rows_of(os.path.join(folder, "loop_periods.csv"))
    if len(rows) < 2:
        raise Missing(f"{os.path.relpath(folder, ROOT)}/loop_periods.csv holds fewer than two periods")
    try:
        w = read_columns(os.path.join(folder, "loop.txt"), ["time", "vlockd", "vfine", "vsup"], min_rows=1000)
    except WaveError as err:
        raise Missing(str(err)) from None
    t_inj = np.array([float(r["t_inj_ns"]) for r in rows])
    e = np.array([float(r["e_ps"]) for r in rows])

    # waveforms on a 1 ns grid
    grid = np.arange(w["time"][0], w["time"][-1], 1e-9)
    half = float(np.median(w["vsup"])) / 2
    fine = np.round(np.interp(grid, w["time"], w["vfine"]))
    locked = (np.interp(grid, w["time"], w["vlockd"]) > half).astype(int)
    t_ns = grid * 1e9

    fig, ax = plt.subplots(3, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2, 1]})
    ax[0].plot(t_inj, e, "o-", ms=2.5, lw=0.8)
    ax[0].axhline(0, color="grey", lw=0.5)
    ax[0].set_ylabel("e (ps)", fontsize=8)
    ax[1].plot(t_ns, fine, lw=0.8, drawstyle="steps-post")
    # the preset's load before the first injection would flatten the tracking steps
    tracked = fine[t_ns >= t_inj[0]]
    ax[1].set_ylim(tracked.min() - 3, tracked.max() + 3)
    ax[1].set_ylabel("fine word", fontsize=8)
    ax[2].plot(t_ns, locked, lw=0.8, drawstyle="steps-post", color="tab:green")
    ax[2].set_ylim(-0.2, 1.2)
    ax[2].set_yticks([0, 1])
    ax[2].set_ylabel("LOCK", fontsize=8)
    ax[2].set_xlabel("time (ns)", fontsize=8)
    for a in ax:
        a.tick_params(labelsize=7)
    ax[0].set_title(f"posring loop at N = {N}, {corner}: phase error at each injection\n"
                    "2 us on transistors, extracted ring, logic in d_cosim (make loop-full)", fontsize=9)
    last = e[-10:]
    rise = np.nonzero(np.diff(locked) > 0)[0]
    lock_text = f"LOCK rises at {t_ns[rise[-1] + 1]:.0f} ns" if len(rise) else "LOCK stays low"
    caption(fig, f"source: build/signoff/loop_full/{corner}; {len(rows)} injections, e over the last ten "
                 f"{np.nanmin(last):.0f} to {np.nanmax(last):.0f} ps; {lock_text}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return save(fig, f"lock_{corner}.png")


def noise_run(corner):
    """The model bench's run with its noise runs: make model-tables' where the jitter rows are judged,
    make jitter-corners' elsewhere."""
    if corner in NOISE_CORNERS:
        return os.path.join("build", "signoff", f"model_{corner}", "spec", "model", corner), "make model-tables"
    return os.path.join("build", "signoff", "jitter", corner, "spec", "model_noise", corner), "make jitter-corners"


def model_tables(corner):
    run, target = noise_run(corner)
    tables = os.path.join(ROOT, run, "tables.txt")
    if not os.path.exists(tables):
        raise Missing(f"{run}/tables.txt is missing (the model bench's characterisation, {target})")
    if not os.access(MODEL, os.X_OK):
        raise Missing(f"{os.path.relpath(MODEL, ROOT)} is not built (make model)")
    return tables


def relock(corner):
    log = os.path.join(ROOT, "build", "signoff", "relock_nap", "spec", "relock_nap", corner, "command.log")
    if not os.path.exists(log):
        raise Missing(f"{os.path.relpath(log, ROOT)} is missing (make relock-tt)")
    ours = []
    with open(log) as f:
        for line in f:
            m = re.match(r"# period\s+(\d+) after STANDBY fell: .* e\s+(\S+) ps, .* fine (\d+), LOCK (\d)", line)
            if m:
                ours.append([float(x) for x in m.groups()])
    if len(ours) < 10:
        raise Missing(f"{os.path.relpath(log, ROOT)} holds fewer than ten periods")
    ours = np.array(ours)
    # the model on the committed tables of every band, which the logic bench runs on
    tables = os.path.join(ROOT, "data", f"model_tables_{corner}.txt")
    if not os.path.exists(tables):
        raise Missing(f"{os.path.relpath(tables, ROOT)} is missing (make model-tables)")
    if not os.access(MODEL, os.X_OK):
        raise Missing(f"{os.path.relpath(MODEL, ROOT)} is not built (make model)")
    r = subprocess.run([MODEL, "--tables", tables, "--encoder",
                        os.path.join(ROOT, "rtl", "posring_enc_table.json"), "--bench", "--trace"],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise Missing(f"posring_model --bench --trace failed: {r.stderr.strip()[-300:]}")
    # the model's nap: STANDBY from 30 us for 40 reference periods
    wake = 30e-6 + 40 / FREF
    cases = {}
    for line in r.stdout.splitlines():
        p = line.split()
        if len(p) == 18 and p[0] == "relock" and p[1] == str(N) and p[6] != "nan":
            k = int(np.ceil(round((float(p[3]) * 1e-6 - wake) * FREF, 3)))
            if 0 < k <= ours[-1, 0]:
                cases.setdefault(p[2], []).append([k, float(p[6]), float(p[13]), float(p[15])])
    if set(cases) != {"+0.002", "-0.002"}:
        raise Missing("posring_model --bench --trace printed no relock periods at N = 24")

    fig, ax = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    ax[0].plot(ours[:, 0], ours[:, 1], "o-", ms=3, lw=1, color="black", label="transistors, no drift")
    locked = ours[ours[:, 3] > 0]
    ax[0].plot(locked[:, 0], locked[:, 1], "s", ms=5, mfc="none", color="black")
    for key, label, colour in (("-0.002", "model, ring 0.2% slow", "tab:blue"),
                               ("+0.002", "model, ring 0.2% fast", "tab:red")):
        m = np.array(cases[key])
        ax[0].plot(m[:, 0], m[:, 1], ".-", ms=3, lw=0.8, color=colour, label=label)
        held = m[m[:, 3] > 0]
        ax[0].plot(held[:, 0], held[:, 1], "s", ms=4, mfc="none", color=colour)
        ax[1].plot(m[:, 0], m[:, 2], lw=0.8, drawstyle="steps-post", color=colour)
    ax[1].plot(ours[:, 0], ours[:, 2], lw=1, drawstyle="steps-post", color="black")
    ax[0].axhline(0, color="grey", lw=0.5)
    ax[0].set_ylabel("e (ps)", fontsize=8)
    ax[0].legend(fontsize=7, loc="upper right")
    ax[1].set_ylabel("fine word", fontsize=8)
    ax[1].set_xlabel("reference periods after STANDBY fell", fontsize=8)
    for a in ax:
        a.tick_params(labelsize=7)
    ax[0].set_title(f"posring relock from a nap at N = {N}, {corner}: e at each injection\n"
                    "transistors, extracted ring (make relock-tt); model on the committed tables", fontsize=9)
    caption(fig, "squares: LOCK high\n"
                 f"source: build/signoff/relock_nap/spec/relock_nap/{corner} and data/model_tables_{corner}.txt")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    return save(fig, f"relock_{corner}.png")


def phase_noise(corner):
    tables = model_tables(corner)
    run, _ = noise_run(corner)
    r = subprocess.run([MODEL, "--tables", tables, "--phase-noise"], capture_output=True, text=True)
    if r.returncode != 0:
        raise Missing(f"posring_model --phase-noise failed: {r.stderr.strip()}")
    points, figures = [], {}
    for line in r.stdout.splitlines():
        if line.startswith("pn "):
            points.append([float(x) for x in line.split()[1:]])
        elif " = " in line and not line.startswith("#"):
            name, number = line.split(" = ")
            figures[name] = float(number)
    need = ("rms_white_ps", "rms_flicker_ps", "rms_total_ps", "jitter_random_estimate_ps")
    if len(points) < 10 or any(k not in figures for k in need):
        raise Missing(f"posring_model --phase-noise printed too little: {r.stdout[-300:]!r}")
    p = np.array(points)

    fig, ax = plt.subplots(figsize=SIZE)
    ax.semilogx(p[:, 0], p[:, 4], "--", lw=0.8, color="grey", label="free ring (no injection)")
    ax.semilogx(p[:, 0], p[:, 1], lw=1, label=f"ring white ({figures['rms_white_ps']:.2f} ps)")
    ax.semilogx(p[:, 0], p[:, 2], lw=1, label=f"ring flicker ({figures['rms_flicker_ps']:.2f} ps)")
    ax.semilogx(p[:, 0], p[:, 3], lw=1.6, color="black", label=f"total ({figures['rms_total_ps']:.2f} ps)")
    ax.set_xlim(p[0, 0], p[-1, 0])
    ax.set_xlabel("offset from 600 MHz (Hz)", fontsize=8)
    ax.set_ylabel("L(f) (dBc/Hz)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, which="both", lw=0.3, alpha=0.5)
    ax.legend(fontsize=7, loc="upper right", title="rms 10 kHz to 12.5 MHz", title_fontsize=7)
    ax.set_title(f"CLKOUT phase noise at 600 MHz by source, injection locked, {corner}\n"
                 "model estimate from simulated sensitivities and device noise", fontsize=9)
    caption(fig, f"source: posring_model --phase-noise on {run}/tables.txt\n"
                 "detector input noise left out (bang-bang, no linear share); integral = "
                 f"jitter_random_estimate_ps = {figures['jitter_random_estimate_ps']:.3f}")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    return save(fig, f"phase_noise_{corner}.png")


def main():
    corners = sys.argv[1:] or CORNERS
    unknown = [c for c in corners if c not in CORNERS]
    if unknown:
        sys.exit(f"plots: unknown corner {unknown[0]} (one of {', '.join(CORNERS)})")
    failed = 0
    for corner in corners:
        for plot in (tuning, lock, phase_noise) + ((relock,) if corner == "tt_025C_1v80" else ()):
            try:
                print(f"plots: wrote {plot(corner)}")
            except Missing as why:
                failed += 1
                print(f"plots: FAIL {plot.__name__} {corner}: {why}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
