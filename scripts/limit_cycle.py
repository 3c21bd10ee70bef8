#!/usr/bin/env python3
"""The tracking loop at its lock codes on the committed model tables (make model-limit-cycle).

At N = 24 every measured band that holds 600 MHz is run, and at N = 18 and 12 the band that
posring_model --find-code picks. Each run starts at the band's lock word and is recorded as the model
bench's lock run is (10 us to settle, 56 us recorded).
"""
import importlib.machinery
import importlib.util
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "posring_model")
LIMIT = os.path.join(ROOT, "build", "model", "posring_limit_cycle")
ENCODER = os.path.join(ROOT, "rtl", "posring_enc_table.json")
BENCH_TABLES = os.path.join(ROOT, "model", "bench_tables")
MULTIPLES = (24, 18, 12)
N_WINDOW = 24      # every band that holds it, as the ring bench's 600 MHz windows
WIDE_LSB = 2


class Fail(Exception):
    pass


def bench_tables():
    loader = importlib.machinery.SourceFileLoader("bench_tables", BENCH_TABLES)
    spec = importlib.util.spec_from_loader("bench_tables", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


def run(cmd, what):
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    if p.returncode != 0:
        raise Fail(f"{what} failed (rc {p.returncode}): {p.stderr.strip()[-400:]}")
    return p.stdout


def figures(text):
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def lock_code(tables, n):
    out = run([MODEL, "--tables", tables, "--encoder", ENCODER, "--find-code", str(n)], "posring_model --find-code")
    m = re.search(r"^code (\d+) (\d+) ", out, re.M)
    if not m:
        raise Fail(f"posring_model --find-code {n} printed no code")
    return int(m.group(1)), int(m.group(2))


def holding(tables, n):
    out = run([LIMIT, "--tables", tables, "--encoder", ENCODER, "--n", str(n), "--holding"], "posring_limit_cycle")
    bands = [int(b) for b in re.findall(r"^holds (\d+)$", out, re.M)]
    if not bands:
        raise Fail(f"no measured band holds N = {n}")
    return bands


def main(corners):
    if not corners:
        raise Fail("usage: scripts/limit_cycle.py CORNER ...")
    for binary in (MODEL, LIMIT):
        if not os.access(binary, os.X_OK):
            raise Fail(f"{os.path.relpath(binary, ROOT)} is not built (make model-limit-cycle)")
    made = bench_tables()
    rows = []
    for corner in corners:
        tables = os.path.join(ROOT, "data", f"model_tables_{corner}.txt")
        if not os.path.exists(tables):
            raise Fail(f"{os.path.relpath(tables, ROOT)} is missing (make model-tables)")
        stale = made.stale_inputs(ROOT, tables, corner)
        if stale:
            raise Fail(f"{os.path.relpath(tables, ROOT)} was made from another {', '.join(stale)} (make model-tables)")
        for n in MULTIPLES:
            code_band, _ = lock_code(tables, n)
            bands = [code_band]
            if n == N_WINDOW:
                bands = holding(tables, n)
                if code_band not in bands:
                    raise Fail(f"posring_model's band {code_band} for N = {n} is not among those holding it")
            for band in bands:
                out = run([LIMIT, "--tables", tables, "--encoder", ENCODER, "--n", str(n), "--band", str(band)],
                          "posring_limit_cycle")
                mark = " (the model bench's lock band)" if band == code_band else ""
                print(f"## {corner} N = {n} band {band}{mark}")
                sys.stdout.write(out)
                f = figures(out)
                fine = int(re.search(r"code band \d+ fine (\d+)", out).group(1))
                held = re.search(r"^# limit cycle: fine word \(.*?\):(.*)$", out, re.M).group(1)
                lines = re.search(r"^# limit cycle: lines in force \(.*?\):(.*)$", out, re.M).group(1)
                rows.append((corner, n, band, fine, held.strip(), lines.strip(), f))

    print("## summary (model on the committed tables)")
    print("# corner N band code | fine word held (share) | lines in force (words:share:MHz) | span % (LSB) | cycle | "
          "e min..max (mean) ps | spur, in-band dBc | jitter_det ps | locked")
    wide = []
    for corner, n, band, fine, held, lines, f in rows:
        print(f"{corner} {n} {band} {fine} | {held} | {lines} | {f['span_pct']:.3f} ({f['span_lsb']:.2f}) | "
              f"{f['cycle_periods']:.0f} | {f['e_min_ps']:.1f}..{f['e_max_ps']:.1f} ({f['e_mean_ps']:.1f}) | "
              f"{f['spur_dbc']:.2f}, {f['spur_inband_dbc']:.2f} | {f['jitter_det_ps']:.3f} | {f['locked']:.0f}")
        if f["span_lsb"] > WIDE_LSB:
            wide.append(f"{corner} N = {n} band {band} ({f['span_lsb']:.2f} LSB)")
    if wide:
        print(f"# wider than {WIDE_LSB} LSB, each a case for the start-up measurement of the rank weights: "
              + "; ".join(wide))
    else:
        print(f"# no limit cycle wider than {WIDE_LSB} LSB")
    unlocked = [f"{c} N = {n}" for c, n, *_, f in rows if not f["locked"]]
    if unlocked:
        raise Fail("not locked over the record: " + "; ".join(unlocked))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Fail as exc:
        print(f"limit_cycle: {exc}", file=sys.stderr)
        sys.exit(1)
