#!/usr/bin/env python3
"""The loop's balance point at each corner: the e where LATE flips with the word held at the lock code,
on transistors beside the model.

    python3 scripts/balance.py [CORNER ...]      (make model-balance, after make model-tables)

The lock code is the word where the model's settling run (posring_model --settle from the preset of
benches/presets.sp, on the committed tables data/model_tables_CORNER.txt) ends. With that word held, the
model runs the ring under a 25 MHz reference (--steps), and one reference edge is moved by s; a bisection on
s finds the e at which the decision at that edge turns late. On transistors the detector bench's deck
(benches/detector/detector.py: refbuf, pulsegen, the extracted ring and bbpd) runs at the same word, and the
bench's own bisection on the second reference edge's time finds the e at which LATE turns high, once with
that edge one reference period after the first, as in the loop, and once at the detector bench's own
spacing. Both sides read e = t(S4 falls) - t(INJN falls) at half the supply. The transistor runs go through
the header and netlist of the model bench's run that made the committed tables (build/signoff/model_CORNER),
so both sides see the same cells.
"""
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "loop"))
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))
import loop  # noqa: E402
import logic  # noqa: E402

VDD = {"tt_025C_1v80": 1.8, "ss_125C_1v71": 1.71, "ff_n40C_1v89": 1.89}
MODEL = os.path.join(ROOT, "build", "model", "posring_model")
ENCODER = os.path.join(ROOT, "rtl", "posring_enc_table.json")
T_REF = 40e-9
RUN_US = 6.0
STEP_EDGE = 120            # the moved edge, after the held ring has settled
STEP_SPAN = (-300e-12, 300e-12)
STEP_TOL = 0.2e-12
N = 24
TRAIN = 8                  # injections read from the placed edge on, the word held
REF_HIGH = 18.5e-9
NEAR = 2.5                 # ring periods from the start to the measured edge in the detector bench


def model(args):
    p = subprocess.run([MODEL] + args, capture_output=True, text=True)
    if p.returncode:
        sys.exit(f"balance: posring_model {' '.join(args)} failed: {p.stderr.strip()}")
    return p.stdout


def lock_code(tables, vdd):
    presets = loop.read_presets(vdd)
    out = model(["--tables", tables, "--encoder", ENCODER, "--settle", "--code", str(presets["pband"]),
                 str(presets["pfine"]), "--run-us", f"{loop.SETTLE_US:g}"])
    locked, _, e_settled, band, word, _ = loop.settle_figures(loop.model_periods(out))
    return band, word, e_settled, locked


def held(tables, band, word, step):
    """(e, late) at the moved edge of a held-word run, and the held ring's settled e before it."""
    args = ["--tables", tables, "--encoder", ENCODER, "--steps", "--code", str(band), str(word),
            "--ref-period", f"{T_REF:.6e}", "--run-us", f"{RUN_US:g}"]
    if step:
        args += ["--step", f"{STEP_EDGE}:{step:.6e}"]
    rows = [ln.split() for ln in model(args).splitlines() if ln.startswith("e ")]
    rows = {int(r[1]): (float(r[3]), int(r[4])) for r in rows}
    if STEP_EDGE not in rows or not np.isfinite(rows[STEP_EDGE][0]):
        sys.exit(f"balance: the model's held run gave no e at edge {STEP_EDGE}")
    return rows[STEP_EDGE], rows[STEP_EDGE - 1][0]


def model_flip(tables, band, word):
    """Bisection on the moved edge's offset: the e where the model's decision turns late."""
    (e0, late0), e_held = held(tables, band, word, 0.0)
    lo, hi = STEP_SPAN
    (e_lo, l_lo), _ = held(tables, band, word, lo)
    (e_hi, l_hi), _ = held(tables, band, word, hi)
    if l_lo == l_hi:
        sys.exit(f"balance: the model's decision does not flip over steps of {lo * 1e12:g} to {hi * 1e12:g} ps")
    while hi - lo > STEP_TOL:
        mid = 0.5 * (lo + hi)
        (e_m, l_m), _ = held(tables, band, word, mid)
        if l_m == l_lo:
            lo, e_lo = mid, e_m
        else:
            hi, e_hi = mid, e_m
    return 0.5 * (e_lo + e_hi), abs(e_hi - e_lo), e_held, late0


def transistor_flip(corner, band, word, run, work, startup):
    run = os.path.abspath(run)
    env = dict(os.environ, SIGNOFF_HEADER=os.path.join(run, "header.spice"),
               SIGNOFF_NETLIST=os.path.join(run, "cells.spice"), SIGNOFF_DIR=work, SIGNOFF_CORNER=corner,
               SIGNOFF_VDD=f"{VDD[corner]:g}")
    os.makedirs(work, exist_ok=True)
    code = (f"import sys; sys.path.insert(0, {os.path.join(ROOT, 'benches', 'detector')!r}); import detector as d\n"
            f"d.STARTUP = {startup:g}\n"
            f"c = d.Code(d.posring_enc.load_table(), 24); c.given = ({band}, {word})\n"
            "sp = d.Spice('code', d.deck(d.FIRST_EDGE, '.ic v(xpulse.enbi)={vdd} v(xpulse.sb)={vdd}'))\n"
            "c.search(sp); c.calibrate(sp); sp.close()\n"
            "sp = d.Spice('phase', c.restart_deck())\n"
            "sp.set(vinji=d.VDD, vdeti=d.VDD, **c.ctrl); c.check_restart(sp); c.flip(sp); sp.close()\n"
            "print(f'flip {c.e_flip:.3f} {c.f_cal:.6e} {c.d_free:.3f}')\n")
    p = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=env, cwd=work)
    with open(os.path.join(work, "balance.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    flips = [ln.split() for ln in p.stdout.splitlines() if ln.startswith("flip ")]
    if p.returncode or not flips:
        sys.exit(f"balance: the transistor runs at {corner} failed ({work}/balance.log)")
    _, e, f, d_free = flips[-1]
    return float(e), float(f), float(d_free)


def transistor_train(corner, band, word, run, work, e_start):
    """e and the decision at each injection on transistors with the word held, the ring started by the
    first reference edge and the 25 MHz edges from the second on placed for e_start at the second."""
    run = os.path.abspath(run)
    env = dict(os.environ, SIGNOFF_HEADER=os.path.join(run, "header.spice"),
               SIGNOFF_NETLIST=os.path.join(run, "cells.spice"), SIGNOFF_DIR=work, SIGNOFF_CORNER=corner,
               SIGNOFF_VDD=f"{VDD[corner]:g}")
    os.makedirs(work, exist_ok=True)
    code = (f"import sys; sys.path.insert(0, {os.path.join(ROOT, 'benches', 'detector')!r}); import detector as d\n"
            "import numpy as np\n"
            f"d.STARTUP = {N - 1}\n"
            f"c = d.Code(d.posring_enc.load_table(), 24); c.given = ({band}, {word})\n"
            "sp = d.Spice('code', d.deck(d.FIRST_EDGE, '.ic v(xpulse.enbi)={vdd} v(xpulse.sb)={vdd}'))\n"
            "c.search(sp); c.calibrate(sp); sp.close()\n"
            "sp = d.Spice('train', c.restart_deck())\n"
            "sp.set(vinji=d.VDD, vdeti=d.VDD, **c.ctrl)\n"
            f"td = c.t_s4 - c.lat - {e_start:.6e} - c.t_c\n"
            f"sp.set_ref(f'[ 0 {{d.VDD:g}} {{td:.6e}} {{d.RAMP:.6e}} {{d.RAMP:.6e}} {REF_HIGH:.6e} {T_REF:.6e} ]')\n"
            f"t, w = sp.tran(td + {TRAIN * T_REF + 2e-9:.6e}, c.tmax); sp.close()\n"
            "h = d.VDD / 2\n"
            "inj = d.cross(t, w['injn'], h, 'f'); s4 = d.cross(t, w['xdco.s4'], h, 'f')\n"
            "for ti in inj:\n"
            "    near = s4[np.abs(s4 - ti) < 0.5 / c.f]\n"
            f"    late = np.interp(min(ti + {T_REF / 2:.6e}, t[-1]), t, w['late']) > h\n"
            "    e = (near[0] - ti) * 1e12 if len(near) else float('nan')\n"
            "    print(f'train {ti:.6e} {e:.3f} {int(late)}')\n")
    p = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=env, cwd=work)
    with open(os.path.join(work, "balance.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    rows = [ln.split() for ln in p.stdout.splitlines() if ln.startswith("train ")]
    if p.returncode or len(rows) < TRAIN:
        sys.exit(f"balance: the held transistor run at {corner} failed ({work}/balance.log)")
    return [(float(r[2]), int(r[3])) for r in rows[:TRAIN]]


def model_train(tables, band, word, e_start, e_held):
    """The model's e and decisions from the moved edge on, the edge placed for e_start."""
    args = ["--tables", tables, "--encoder", ENCODER, "--steps", "--code", str(band), str(word),
            "--ref-period", f"{T_REF:.6e}", "--run-us", f"{RUN_US:g}", "--step", f"{STEP_EDGE}:{e_held - e_start:.6e}"]
    rows = [ln.split() for ln in model(args).splitlines() if ln.startswith("e ")]
    rows = {int(r[1]): (float(r[3]) * 1e12, int(r[4])) for r in rows}
    return [rows[k] for k in range(STEP_EDGE, STEP_EDGE + TRAIN)]


def main(argv):
    corners = argv[1:] or list(VDD)
    stale = logic.stale_tables(ROOT)
    for corner in corners:
        if corner not in VDD:
            sys.exit(f"balance: no corner {corner}")
        tables = os.path.join(ROOT, "data", f"model_tables_{corner}.txt")
        if os.path.relpath(tables, ROOT) in stale:
            sys.exit(f"balance: data/model_tables_{corner}.txt is stale (make model-tables)")
        run = os.path.join(ROOT, "build", "signoff", f"model_{corner}", "spec", "model", corner)
        if not os.path.exists(os.path.join(run, "cells.spice")):
            sys.exit(f"balance: no model bench run at {run} (make model-tables)")
        band, word, e_settled, locked = lock_code(tables, VDD[corner])
        e_model, width, e_held, late_held = model_flip(tables, band, word)
        base = os.path.join(ROOT, "build", "balance", corner)
        e_tr, f_tr, d_free = transistor_flip(corner, band, word, run, os.path.join(base, "period"), N - 1)
        e_near, _, _ = transistor_flip(corner, band, word, run, os.path.join(base, "near"), NEAR)
        print(f"{corner}: lock code band {band} word {word} (the model's settling run "
              f"{'locked' if locked else 'not locked'}, e {e_settled * 1e12:.1f} ps over its last ten periods); "
              f"word held: the model's ring settles at e {e_held * 1e12:.1f} ps, decision "
              f"{'late' if late_held else 'early'}; transistors {f_tr / 1e6:.2f} MHz free-running, stage 5's "
              f"free delay {d_free:.1f} ps; the flip with the second injection {NEAR:g} ring periods after "
              f"the ring's start (the detector bench's spacing) {e_near:.2f} ps")
        tr = transistor_train(corner, band, word, run, os.path.join(base, "train"), e_settled)
        mo = model_train(tables, band, word, e_settled, e_held)
        for who, rows in (("transistors", tr), ("model", mo)):
            print(f"{corner}: word held, from e {e_settled * 1e12:.1f} ps, {who}: e "
                  f"{' '.join(f'{e:.1f}' for e, _ in rows)} ps, decisions "
                  f"{''.join('L' if x else 'E' for _, x in rows)}")
        print(f"drift_transistors_ps = {tr[-1][0] - tr[0][0]:.2f}  ({corner}, e over {TRAIN - 1} periods, word held)")
        print(f"drift_model_ps = {mo[-1][0] - mo[0][0]:.2f}  ({corner})")
        print(f"balance_model_ps = {e_model * 1e12:.2f}  ({corner}, bracket {width * 1e12:.2f} ps)")
        print(f"balance_transistors_ps = {e_tr:.2f}  ({corner}, the second injection one reference period "
              "after the first)")
        print(f"balance_difference_ps = {e_tr - e_model * 1e12:.2f}  ({corner}, transistors less model)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
