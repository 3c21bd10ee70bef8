#!/usr/bin/env python3
"""Tests of the model's measurements, on signals and tables with known answers.

    python3 model/tests/run.py
"""
import importlib.machinery
import math
import os
import subprocess
import sys
import tempfile
import traceback

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
MODEL = os.path.join(ROOT, "build", "model", "posring_model")
ENC = os.path.join(ROOT, "rtl", "posring_enc_table.json")
ch = importlib.machinery.SourceFileLoader("characterise", os.path.join(ROOT, "model", "characterise")).load_module()

VDD = 1.8
CASES = []


def case(fn):
    CASES.append(fn)
    return fn


def ramp_wave(t, edges, slew, start_level):
    """A node that moves linearly over slew / 0.6 (so its 20-80% time is slew) about each edge time."""
    v = np.full_like(t, VDD * start_level)
    level = start_level
    for te in edges:
        level = 1 - level
        w = slew / 0.6
        x = np.clip((t - (te - w / 2)) / w, 0, 1)
        seg = t >= te - w / 2
        v[seg] = VDD * ((1 - level) + (2 * level - 1) * x[seg])
    return v


def ring_waves(rise_delay, fall_delay, slew, periods=4, dt=0.5e-12):
    """Five inverting nodes, stage s's output rising rise_delay[s] after its input falls and falling
    fall_delay[s] after it rises. Returns t and {node: v}."""
    T = sum(rise_delay[s] + fall_delay[s] for s in range(1, 6))
    t = np.arange(0, periods * T, dt)
    edges = {n: [] for n in range(1, 6)}
    level = {1: 0, 2: 1, 3: 0, 4: 1, 5: 1}
    start = dict(level)
    when = 0.2e-9
    node, new = 5, 0          # S5 falls first, then the wave goes round
    while when < t[-1]:
        edges[node].append(when)
        level[node] = new
        nxt = 1 if node == 5 else node + 1
        new = 1 - level[node]
        when += rise_delay[nxt] if new else fall_delay[nxt]
        node = nxt
    return t, {n: ramp_wave(t, edges[n], slew, start[n]) for n in range(1, 6)}


@case
def segment_edges_known_delays():
    rise = {1: 110e-12, 2: 130e-12, 3: 150e-12, 4: 170e-12, 5: 60e-12}
    fall = {1: 90e-12, 2: 70e-12, 3: 95e-12, 4: 85e-12, 5: 45e-12}
    t, nodes = ring_waves(rise, fall, 40e-12)
    ctrl = [0] * 24
    got = ch.segment_edges(t, nodes, VDD, 1.5e-9, t[-1] - 0.3e-9, ctrl)
    assert len(got) > 20, f"only {len(got)} edges"
    for s, rising, own, nxt, sin, d, sout in got:
        want = rise[s] if rising else fall[s]
        assert abs(d - want) < 0.3e-12, f"stage {s} {'rise' if rising else 'fall'}: {d} against {want}"
        assert abs(sout - 40e-12) < 0.5e-12 and abs(sin - 40e-12) < 0.5e-12, (sin, sout)


@case
def band_codes_cover_every_state():
    for band in (0, 5, 9, 16):
        codes = ch.band_codes(band)
        on = ch.band_on(band)
        assert sum(on) == band, (band, on)
        states = [ch.stage_states(c) for c in codes]
        for s in range(4):
            seen = [st[s] for st in states]
            for v in range(4):
                assert seen.count(4 * on[s] + v) == 4, (band, s, seen)
            pairs = set((st[s], st[(s + 1) % 4]) for st in states)
            assert len(pairs) == 16, (band, s, len(pairs))
        # the band's enables are the encoder's
        enc = ch.posring_enc.ctrl_lines(ch.posring_enc.load_table(), band, 0)
        assert all(c[:16] == enc[:16] for c in codes)


@case
def fit_recovers_known_coefficients():
    samples = []
    value = {}
    for band in (5, 9):
        on = ch.band_on(band)
        for s in range(1, 5):
            for v in range(4):
                value[(s, 4 * on[s - 1] + v)] = 100e-12 + 7e-12 * s + 3e-12 * v + 1e-12 * band
    slope = {1: 0.30, 2: 0.25, 3: 0.20, 4: 0.35, 5: 0.15}
    for rising in (True, False):
        for i, ((s, st), d0) in enumerate(sorted(value.items())):
            for k in range(4):
                sin = 40e-12 + 15e-12 * k + 3e-12 * (i % 5)
                samples.append((s, rising, st, 0, sin, d0 + slope[s] * (sin - 70e-12), 50e-12))
        for k in range(40):
            sin = 40e-12 + 1.5e-12 * k
            nxt = 4 * (k % 3)
            samples.append((5, rising, 0, nxt, sin, 55e-12 + slope[5] * (sin - 70e-12) + 2e-12 * (nxt // 4 - 2),
                            50e-12))
    rows, resid = ch.fit_stages(samples)
    assert max(v for k, v in resid.items() if k[1] == "delay") < 1e-15, resid
    got, slopes = {}, {}
    for r in rows:
        f = r.split()
        if f[0] == "stage" and f[1] != "5" and f[2] == "rise" and f[3] == "delay":
            got[(int(f[1]), int(f[4]))] = float(f[5])
        if f[0] == "slope" and f[2] == "rise" and f[3] == "delay":
            slopes[int(f[1])] = tuple(map(float, f[4:9]))
    for (s, st), d0 in value.items():
        ref = slopes[s][0]
        want = d0 + slope[s] * (ref - 70e-12)
        assert abs(got[(s, st)] - want) < 1e-15, (s, st, got[(s, st)], want)
    for s in range(1, 6):
        assert abs(slopes[s][1] - slope[s]) < 1e-6, (s, slopes[s])
    assert abs(slopes[5][4] - 2e-12) < 1e-16, slopes[5]
    assert len(got) == len(value), "a state that was not measured has a row"


@case
def fit_refuses_what_it_cannot_determine():
    aoi = [(s, r, 4, 0, 50e-12 + 1e-12 * k, 100e-12, 50e-12) for s in range(1, 5) for r in (True, False)
           for k in range(10)]
    nand = [(5, r, 0, 0, 50e-12 + 1e-12 * k, 60e-12, 50e-12) for r in (True, False) for k in range(10)]
    for bad in ([], aoi, nand[:6] + aoi):
        try:
            ch.fit_stages(bad)
        except ch.Fail:
            continue
        raise AssertionError(f"a fit of {len(bad)} undetermined edges passed")
    # a term that the edges do not move is left out, not guessed
    rows, _ = ch.fit_stages(aoi + nand)
    assert all(float(r.split()[6]) == 0.0 for r in rows if r.startswith("slope")), rows


@case
def flip_point_and_its_sign():
    e = np.arange(-100, 101, 10) * 1e-12
    rows = np.zeros((len(e), 8))
    rows[:, 0] = e
    rows[:, 3] = (e > 20e-12).astype(float)
    rows[:, 4] = np.nan
    theta, bracket, *_ = ch.detector_figures(rows)
    assert abs(theta - 25e-12) < 1e-15 and abs(bracket - 10e-12) < 1e-15, (theta, bracket)
    rows[:, 3] = (e < 20e-12).astype(float)   # decisions the wrong way round
    try:
        ch.detector_figures(rows)
    except ch.Fail:
        return
    raise AssertionError("a decision that reads early for late edges passed")


@case
def exposed_dco_needs_the_cell():
    with tempfile.TemporaryDirectory() as d:
        bad = os.path.join(d, "cells.spice")
        with open(bad, "w") as f:
            f.write(".subckt posring_refbuf REF REFB VDDA VSS\n.ends\n")
        try:
            ch.exposed_dco(bad, d)
        except ch.Fail:
            pass
        else:
            raise AssertionError("a netlist without posring_dco passed")
        good = os.path.join(d, "dco.spice")
        with open(good, "w") as f:
            f.write(".subckt posring_dco EN INJN\n+ VDDA VSS\nXM1 S1 S5 VSS VSS n W=1 L=1\n.ends posring_dco\n")
        text = open(ch.exposed_dco(good, d)).read()
        assert text.startswith(".subckt posring_dco_nodes EN INJN  VDDA VSS S1 S2 S3 S4 S5\n"), text[:80]


def tables_text(rise=100e-12, fall=100e-12, nand_rise=None, nand_fall=None, extra=()):
    rows = ["corner test", "vdd 1.8", "fref 25e6"]
    for s in range(1, 6):
        for edge, d in (("rise", rise if s < 5 else (nand_rise or rise)), ("fall", fall if s < 5 else (nand_fall or fall))):
            for q, v in (("delay", d), ("slew", 50e-12)):
                for st in range(ch.STATES if s < 5 else 1):
                    rows.append(f"stage {s} {edge} {q} {st} {v:.6e}")
                rows.append(f"slope {s} {edge} {q} 5.0e-11 0 0 0 0")
    return "\n".join(rows + list(extra)) + "\n"


def model(args, tables=None, stdin=None):
    cmd = [MODEL] + (["--tables", tables] if tables else []) + ["--encoder", ENC] + args
    return subprocess.run(cmd, capture_output=True, text=True, input=stdin)


def value(out, name):
    for ln in out.splitlines():
        if ln.startswith(name + " = "):
            return float(ln.split("=")[1])
    raise AssertionError(f"no {name} in {out!r}")


@case
def free_period_is_the_sum_of_the_stages():
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "t.txt")
        with open(p, "w") as f:
            f.write(tables_text(rise=120e-12, fall=80e-12, nand_rise=50e-12, nand_fall=30e-12))
        r = model(["--free-period", "--code", "9", "100"], p)
        assert r.returncode == 0, r.stderr
        want = 4 * (120e-12 + 80e-12) + 50e-12 + 30e-12
        assert abs(value(r.stdout, "period") - want) < 1e-15, (r.stdout, want)


@case
def garbled_tables_fail():
    with tempfile.TemporaryDirectory() as d:
        good = tables_text()
        for bad in (good.replace("stage 3 fall delay 7", "stage 3 fall delay x"),       # garbled
                    "\n".join(ln for ln in good.splitlines() if not ln.startswith("stage 2 rise slew 4 ")),
                    good.replace("vdd 1.8", "vdd"),
                    good + "unknown 1\n",
                    ""):
            p = os.path.join(d, "t.txt")
            with open(p, "w") as f:
                f.write(bad)
            r = model(["--free-period", "--code", "0", "0"], p)
            assert r.returncode != 0, "garbled tables passed"
        r = model(["--free-period", "--code", "0", "0"], os.path.join(d, "missing.txt"))
        assert r.returncode != 0, "a missing tables file passed"


@case
def band_rms_of_known_sines():
    fs = 600e6
    n = 1 << 15
    k = np.arange(n)
    f_in = 128 * fs / n          # on a bin, inside 10 kHz..12.5 MHz
    f_out = 2048 * fs / n        # 37.5 MHz, outside
    x = 3e-12 * np.sin(2 * np.pi * f_in * k / fs) + 5e-12 * np.sin(2 * np.pi * f_out * k / fs)
    r = model(["--band-rms", f"{fs}", "10e3", "12.5e6"], stdin="\n".join(f"{v:.9e}" for v in x))
    assert r.returncode == 0, r.stderr
    got = value(r.stdout, "band_rms")
    assert abs(got - 3e-12 / math.sqrt(2)) < 1e-15, got
    r = model(["--band-rms", f"{fs}", "10e3", "12.5e6"], stdin="1e-12\n2e-12\nabc\n")
    assert r.returncode != 0, "garbled samples passed"


@case
def random_estimate_matches_its_integral():
    # one node, one kick: white noise only, so the estimate is sigma^2 = h^2 S/2 w a cycle
    h, sw, w, T = 2e3, 4e-24, 30e-12, 1.6e-9
    extra = [f"isf 1 0 1.0e-10 {h:.6e} {sw:.6e} 0 {w:.6e}", f"isf_period {T:.6e}"]
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "t.txt")
        with open(p, "w") as f:
            f.write(tables_text(extra=extra))
        r = model(["--random-jitter", "1"], p)
        assert r.returncode == 0, r.stderr
        var = h * h * sw / 2 * w
        assert abs(value(r.stdout, "sigma_cycle") - math.sqrt(var)) < 1e-6 * math.sqrt(var)
        c = var / T
        f = np.logspace(4, math.log10(12.5e6), 200001)
        y = c / (2 * np.pi ** 2 * f ** 2) * 4 * np.sin(np.pi * f / 25e6) ** 2
        want = math.sqrt(np.trapezoid(y, f))
        got = value(r.stdout, "rms")
        assert abs(got - want) < 0.01 * want, (got, want)
        # half the correction a period: |1 - z^-1|^2 / |1 - z^-1 / 2|^2
        r2 = model(["--random-jitter", "0.5"], p)
        z = np.exp(2j * np.pi * f / 25e6)
        y2 = c / (2 * np.pi ** 2 * f ** 2) * np.abs((1 - 1 / z) / (1 - 0.5 / z)) ** 2
        want2 = math.sqrt(np.trapezoid(y2, f))
        got2 = value(r2.stdout, "rms")
        assert abs(got2 - want2) < 0.01 * want2 and abs(want2 - want) > 0.1 * want, (got2, want2, want)


bench = importlib.machinery.SourceFileLoader("model_bench", os.path.join(ROOT, "benches", "model", "model.py")).load_module()


@case
def step_error_known_answer():
    steps = (-50.0, 150.0)
    e_tr = np.array([0, 10, 10, 10, 60, 30, 30, -120, -60]) * 1e-12
    e_model = e_tr.copy()
    e_model[4] += 10e-12          # 10 ps off after the 50 ps step: 20%
    e_model[7] -= 15e-12          # 15 ps off after the 150 ps step: 10%
    got = bench.step_error(e_tr, e_model, steps, 4, 2)
    assert abs(got - 20.0) < 1e-9, got
    flipped = e_tr.copy()
    flipped[4:6] = e_tr[3] - (e_tr[4:6] - e_tr[3])   # a response of the wrong sign
    assert bench.step_error(e_tr, flipped, steps, 4, 2) > 150
    short = e_tr[:6]
    for bad in ((short, short), (e_tr, e_tr[:5])):
        try:
            bench.step_error(bad[0], bad[1], steps, 4, 2)
        except bench.Fail:
            continue
        raise AssertionError("too few periods passed")
    gap = e_model.copy()
    gap[5] = np.nan
    try:
        bench.step_error(e_tr, gap, steps, 4, 2)
    except bench.Fail:
        return
    raise AssertionError("a missing ring edge passed")


@case
def benches_refuse_a_missing_corner():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    for cmd in ([sys.executable, os.path.join(ROOT, "model", "characterise")],
                [sys.executable, os.path.join(ROOT, "benches", "model", "model.py")]):
        r = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=ROOT)
        assert r.returncode != 0 and "SIGNOFF_" in r.stderr, (cmd, r.returncode, r.stderr[-200:])
    with tempfile.TemporaryDirectory() as d:
        env.update(SIGNOFF_HEADER=os.path.join(d, "none.spice"), SIGNOFF_NETLIST=os.path.join(d, "none.spice"),
                   SIGNOFF_DIR=d)
        r = subprocess.run([sys.executable, os.path.join(ROOT, "model", "characterise")], capture_output=True,
                           text=True, env=env, cwd=ROOT)
        assert r.returncode != 0 and "missing" in r.stderr, r.stderr[-200:]


logic = importlib.machinery.SourceFileLoader("logic_bench",
                                             os.path.join(ROOT, "benches", "logic", "logic.py")).load_module()
CASES_BIN = os.path.join(ROOT, "build", "model", "posring_cases")
DATA = os.path.join(ROOT, "data")


def cases(args):
    assert os.access(CASES_BIN, os.X_OK), f"{CASES_BIN} is not built (make model)"
    return subprocess.run([CASES_BIN, "--encoder", ENC] + args, capture_output=True, text=True, cwd=ROOT)


@case
def logic_bench_counts_checks_and_cases():
    text = ("case a: passed 3 checks\ncase b: failed 2 of 5 checks: x; y\n#   a note\n"
            "case c: failed 1 of 1 checks: z\nfailures = 3\ncases = 3\n")
    assert logic.parse_cases(text) == (3, 3)
    for bad in (text.replace("failures = 3", "failures = 2"), text + "garbage\n", text.replace("cases = 3\n", ""),
                text.replace("case c: failed 1 of 1 checks: z\n", "")):
        try:
            logic.parse_cases(bad)
        except logic.Fail:
            continue
        raise AssertionError(f"the logic bench read {bad!r}")


@case
def cases_refuse_missing_or_garbled_inputs():
    with tempfile.TemporaryDirectory() as d:
        r = cases(["--data", d])
        assert r.returncode != 0 and "cannot be read" in r.stderr and "cases =" not in r.stdout, r.stderr
        for name in os.listdir(DATA):
            if name.startswith("model_tables_"):
                with open(os.path.join(DATA, name)) as src, open(os.path.join(d, name), "w") as dst:
                    dst.write(src.read())
        with open(os.path.join(d, "model_temperature.txt"), "w") as f:
            f.write("period tt_025C_1v80 24 9 131 -40 x 0.98\n")
        r = cases(["--data", d, "--only", "cal_fail_fast"])
        assert r.returncode != 0 and "garbled" in r.stderr, r.stderr
        with open(os.path.join(d, "model_temperature.txt"), "w") as f:
            f.write("period tt_025C_1v80 24 9 131 25 1.6e-9 1\n")
        r = cases(["--data", d, "--only", "cal_fail_fast"])
        assert r.returncode != 0 and "-40 to 125" in r.stderr, r.stderr
    r = cases(["--data", DATA, "--bogus", "1"])
    assert r.returncode == 2, r.stderr


@case
def calibration_out_of_reach_fails_on_band_zero():
    # the ring 5% fast of 12 x fref at band 0, fine 0: CAL_FAIL with the ring stopped and no injection
    r = cases(["--data", DATA, "--only", "cal_fail_fast"])
    assert r.returncode == 0, r.stderr
    assert "case cal_fail_fast_ff_n40C_1v89_n12: passed 8 checks" in r.stdout, r.stdout
    assert logic.parse_cases(r.stdout) == (0, 1)


def main():
    if not os.access(MODEL, os.X_OK):
        print(f"FAIL setup: {MODEL} is not built (make model)")
        return 1
    failed = 0
    for fn in CASES:
        try:
            fn()
            print(f"PASS {fn.__name__}")
        except Exception:  # noqa: BLE001
            failed += 1
            print(f"FAIL {fn.__name__}")
            traceback.print_exc(limit=3)
    print(f"model tests: {len(CASES) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
