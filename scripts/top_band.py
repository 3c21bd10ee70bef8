#!/usr/bin/env python3
"""The model's free-running frequency in band 15 against the transistors', at five words drawn with a
fixed seed away from the word the band is characterised at (make model-top-band).

The transistor runs are the detector bench's deck with injection and the detector off, through the header
and netlist of the model bench's run that made data/model_tables_CORNER.txt, so the taps carry the loads
of cells/posring_top.sp as in the characterisation. The frequency is read over the last 24 stage-4 falls
of a 70 ns run.
"""
import os
import random
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = {"tt_025C_1v80": 1.8, "ss_125C_1v71": 1.71, "ff_n40C_1v89": 1.89}
MODEL = os.path.join(ROOT, "build", "model", "posring_model")
ENCODER = os.path.join(ROOT, "rtl", "posring_enc_table.json")
BAND = 15
WORDS = 5
SEED = 25


def transistors(corner, run, work, words):
    env = dict(os.environ, SIGNOFF_HEADER=os.path.join(run, "header.spice"),
               SIGNOFF_NETLIST=os.path.join(run, "cells.spice"), SIGNOFF_DIR=work, SIGNOFF_CORNER=corner,
               SIGNOFF_VDD=f"{VDD[corner]:g}")
    os.makedirs(work, exist_ok=True)
    code = (f"import sys; sys.path.insert(0, {os.path.join(ROOT, 'benches', 'detector')!r}); import detector as d\n"
            "t = d.posring_enc.load_table()\n"
            "sp = d.Spice('top', d.deck(d.FIRST_EDGE, '.ic v(xpulse.enbi)={vdd} v(xpulse.sb)={vdd}'))\n"
            f"for w_ in {words!r}:\n"
            f"    sp.set(vinji=0, vdeti=0, **d.ctrl_levels(t, {BAND}, w_))\n"
            "    tt, w = sp.tran(70e-9, 1 / (200 * 650e6))\n"
            "    s4 = d.cross(tt, w['xdco.s4'], d.VDD / 2, 'f')\n"
            "    print(f'top {w_} {24 / (s4[-1] - s4[-25]):.6e}', flush=True)\n"
            "sp.close()\n")
    p = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=env, cwd=work)
    with open(os.path.join(work, "top_band.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    rows = [ln.split() for ln in p.stdout.splitlines() if ln.startswith("top ")]
    if p.returncode or len(rows) != len(words):
        sys.exit(f"top_band: the transistor runs at {corner} failed ({work}/top_band.log)")
    return {int(r[1]): float(r[2]) for r in rows}


def model(corner, word):
    p = subprocess.run([MODEL, "--tables", os.path.join(ROOT, "data", f"model_tables_{corner}.txt"), "--encoder",
                        ENCODER, "--free-period", "--code", str(BAND), str(word)], capture_output=True, text=True)
    if p.returncode:
        sys.exit(f"top_band: posring_model failed: {p.stderr.strip()}")
    return 1.0 / float(p.stdout.split()[2])


def main(argv):
    sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
    import posring_enc
    top = posring_enc.fine_max(posring_enc.load_table(), BAND)
    for corner in argv[1:] or list(VDD):
        if corner not in VDD:
            sys.exit(f"top_band: no corner {corner}")
        run = os.path.join(ROOT, "build", "signoff", f"model_{corner}", "spec", "model", corner)
        if not os.path.exists(os.path.join(run, "cells.spice")):
            sys.exit(f"top_band: no model bench run at {run} (make model-tables)")
        words = sorted(random.Random(SEED).sample(range(1, top), WORDS))
        f_tr = transistors(corner, run, os.path.join(ROOT, "build", "top_band", corner), words)
        worst = 0.0
        for w in words:
            f_mo = model(corner, w)
            d = 100 * (f_mo / f_tr[w] - 1)
            worst = max(worst, abs(d))
            print(f"{corner} band {BAND} word {w}: transistors {f_tr[w] / 1e6:.3f} MHz, model {f_mo / 1e6:.3f} MHz, "
                  f"model less transistors {d:+.4f}%")
        print(f"top_band_worst_pct = {worst:.4f}  ({corner}, {WORDS} words of band {BAND})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
