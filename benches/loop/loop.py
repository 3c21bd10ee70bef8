#!/usr/bin/env python3
"""The loop bench: the specification's two runs in place of one transistor run of over 30 minutes a corner.

Run A, settling: the C++ loop model (build/model/posring_model --settle), its behavioural ring, divider
and detector taken from block simulations made here at the corner (model/characterise at the preset
code, its band alone and without the noise runs, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST), the
Verilated logic acting, started from the preset codes of benches/presets.sp with the ring's early start
of T/2 - Wp - t_nand. It runs SETTLE_US and shows that the loop reaches and holds lock: LOCK high
through the last ten reference periods, N output cycles in each, and the least and largest e there
within SETTLE_PS of those over the ten before.

Run B, in lock on transistors (benches/loop/inlock.sp): every block transistors (cells/posring_top.sp),
the logic in preset mode at the word where run A settled. A first short run (B1) finds the ring's start
and its free-running edge at the next injection; the reference's later edges are then moved, once, so
that this edge meets the injection at the e where run A settled, and run B goes on ten reference periods
from there. It shows N output cycles in each period and a correction of the right sign: after each late
decision of the detector the logic's fine position (word and fraction) rises, after each early one it
falls, and, where both signs occur, the late periods' e lies above the early ones'.

Figures, each under a comment line naming its run:
  locked          1 when run A locked and run B counted right with every correction of the right sign
  count_error     largest |cycles in a period - N| over run B's ten periods (transistors)
  start_error_ps  size of e at the first injection after the ring started, run B1 (transistors)
  spur_dbc, spur_inband_dbc, tie_rms_ps, power_mw   over run B's ten periods (transistors; tie_rms_ps is
                  the deterministic part of the jitter, the run having no device noise)
  sign_errors     run B's corrections against the detector's decision, and 1 more if, with both signs,
                  the late periods' e does not lie above the early ones'
  settle_us       run A's time from the ring's start to the first of its settled periods (model)
Each run writes its deck or tables, its log and a table of its periods in its own folder under $SIGNOFF_DIR.
"""
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
from loop_post import PostError, limit_cycle, period_counts, spectrum, spur_figures, tie_rms  # noqa: E402
from runlog import logic_message, logic_not_loaded  # noqa: E402
from waves import WaveError, crossings, read_columns  # noqa: E402

N = 24
FREF = 25e6
T_OUT = 1.0 / (N * FREF)
LAST = 10
SETTLE_PS = 10.0
COSIM = os.path.join(ROOT, "build", "cosim", "posring_cosim.so")
MODEL = os.path.join(ROOT, "build", "model", "posring_model")
CHARACTERISE = os.path.join(ROOT, "model", "characterise")
ENCODER = os.path.join(ROOT, "rtl", "posring_enc_table.json")
# run A's length: about three times the longest settling that the model showed at the three corners
# (6.5 us at ff from the preset codes)
SETTLE_US = 20.0
# the preset sequence starts the ring at the injection of about 282 ns, and run B1 reads it up to the
# ring's edge at the next injection (about 323 ns). The decks step at 200 a cycle up to TSETTLE_NS and
# from TFINE_NS on, and coarsely between, where the ring is held.
B1_NS = 330.0
TSETTLE_NS = 20.0
TFINE_NS = 275.0
B_PERIODS = LAST + 1       # the injection that meets the aligned edge, then ten whole periods
MIN_CORRECTIONS = 5        # run B must show at least this many corrections that moved the position
REF_RISE = 1.5e-9
REF_HIGH = 18.5e-9
B_COLS = ["time", "vclkout", "vrefb", "vinjn", "vs4", "vlockd", "vfine", "vfrac", "vlate", "vsup",
          "ivdda", "ivddd"]


class Fail(Exception):
    pass


def deck(work, name, parts, params, lines=()):
    """Writes work/name.sp: a title, the corner's header and cells, the parameters and lines, then the
    parts (paths under the project, their includes made absolute, $ROOT replaced)."""
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    L = [f"* posring loop bench, {name}: written by benches/loop/loop.py",
         f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    L += [f".param {k} = {v}" for k, v in params.items()]
    L += list(lines)
    L.append(f".model logic d_cosim(simulation=\"{COSIM}\" delay=100p)")
    for p in parts:
        with open(os.path.join(ROOT, p)) as f:
            text = f.read().replace("$ROOT", ROOT)
        text = re.sub(r"^\.include (?!/)(\S+)", lambda m: f".include {ROOT}/{m.group(1)}", text, flags=re.M)
        L.append(f"* ---- {p} ----")
        L.append(text)
    L.append(".end")
    path = os.path.join(work, f"{name}.sp")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    return path


def simulate(work, name, minutes):
    """Runs work/name.sp in ngspice, one thread; (wall s, CPU s). Fails on an error or a time-out."""
    t0, c0 = time.time(), os.times()
    try:
        p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True,
                           timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise Fail(f"run {name} took over {minutes} minutes") from None
    c1 = os.times()
    with open(os.path.join(work, "run.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    library = logic_not_loaded(work)
    if library:
        raise Fail(logic_message(library))
    if p.returncode != 0 or re.search(r"timestep too small|\bfatal\b", p.stdout + p.stderr, re.I):
        raise Fail(f"run {name} failed ({work}/run.log)")
    return time.time() - t0, (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)


def waves(work, name, cols):
    try:
        return read_columns(os.path.join(work, f"{name}.txt"), cols, min_rows=1000)
    except WaveError as err:
        raise Fail(f"run {name}: {err}") from None


def periods(w):
    """Per injection (INJN falling at half the supply): (t_inj, e = S4's nearest fall - t_inj or nan)."""
    t = w["time"]
    half = float(np.median(w["vsup"])) / 2
    inj = crossings(t, w["vinjn"], half, False)
    s4 = crossings(t, w["vs4"], half, False)
    rows = []
    for ti in inj:
        near = s4[np.abs(s4 - ti) < T_OUT / 2]
        rows.append((ti, near[0] - ti if len(near) else np.nan))
    return np.array(rows).reshape(-1, 2), s4, half


def counts(clk, starts):
    """benches/loop_post.py's period_counts, failing with this bench's error."""
    try:
        return period_counts(clk, starts, FREF)
    except PostError as err:
        raise Fail(str(err)) from None


def model_periods(text):
    """Rows (t_inj, e, late, band, fine, lock, cycles) of posring_model --settle's output; Fail on a garbled
    or missing line."""
    rows = []
    for ln in text.splitlines():
        if ln.startswith("#") or not ln.strip():
            continue
        parts = ln.split()
        if parts[0] != "period" or len(parts) != 8:
            raise Fail(f"run A: the model printed a line the bench does not read: {ln!r}")
        try:
            rows.append([float(x) for x in parts[1:]])
        except ValueError:
            raise Fail(f"run A: a garbled number in {ln!r}") from None
    if not rows:
        raise Fail("run A: the model printed no periods")
    return np.array(rows)


def settle_figures(rows):
    """Run A: (locked, settle time from the ring's start in us, e settled mean in s, word, comment)."""
    started = np.nonzero(np.isfinite(rows[:, 1]))[0]
    if len(started) < 2 * LAST + 1:
        raise Fail("run A: the ring ran for fewer than twenty-one injections")
    first = started[0]
    last, before = rows[-LAST:], rows[-2 * LAST:-LAST]
    if not (np.all(np.isfinite(last[:, 1])) and np.all(np.isfinite(before[:, 1]))):
        raise Fail("run A: a ring edge is missing near one of the last twenty injections")
    e_last, e_before = last[:, 1] * 1e12, before[:, 1] * 1e12
    trend = max(abs(np.min(e_last) - np.min(e_before)), abs(np.max(e_last) - np.max(e_before)))
    cycles = last[:, 6].astype(int)
    lock_ok = bool(np.all(last[:, 5] > 0))
    locked = int(lock_ok and np.all(cycles == N) and trend <= SETTLE_PS)
    word = int(np.median(last[:, 4]))
    band = int(np.median(last[:, 3]))
    # the settling time: the earliest period from which every later ten-period window is settled
    settled_from = None
    e = rows[:, 1] * 1e12
    for k in range(first + 1, len(rows) - 2 * LAST + 1):
        if all(max(abs(np.min(e[j + LAST:j + 2 * LAST]) - np.min(e[j:j + LAST])),
                   abs(np.max(e[j + LAST:j + 2 * LAST]) - np.max(e[j:j + LAST]))) <= SETTLE_PS
               for j in range(k, len(rows) - 2 * LAST + 1)):
            settled_from = k
            break
    settle_us = (rows[settled_from, 0] - rows[first, 0]) * 1e6 if settled_from is not None else float("nan")
    comment = (f"# loop run A (settling, model): {len(rows)} injections, ring started at injection {first}, "
               f"LOCK {'high' if lock_ok else 'not high'} through the last ten periods, cycles "
               f"{cycles.tolist()}, e over the last ten {np.round(e_last, 1).tolist()} ps (envelope moved "
               f"{trend:.1f} ps), band {band} word {word} at the end")
    return locked, settle_us, float(np.mean(e_last)) * 1e-12, band, word, comment


def held(name, s4):
    """Fails when the ring ran where the deck steps coarsely."""
    early = s4[(s4 > TSETTLE_NS * 1e-9) & (s4 < TFINE_NS * 1e-9)]
    if len(early):
        raise Fail(f"run {name}: the ring ran at {early[0] * 1e9:.2f} ns, between {TSETTLE_NS:g} and "
                   f"{TFINE_NS:g} ns where the time step is coarse")


def start_of(w):
    """Run B1: (injection that started the ring, the next injection's time, e there)."""
    rows, s4, half = periods(w)
    held("B1", s4)
    inj = rows[:, 0]
    # the ring runs from an injection (the pulse generator's latch): its first fall after the first
    # injection marks the start (a node settling from the operating point may fall before any)
    run = s4[s4 > inj[0]] if len(inj) else s4[:0]
    if len(run) < 4:
        raise Fail("run B1: the transistor ring did not start")
    k0 = int(np.nonzero(inj < run[0])[0][-1])
    if inj[k0] < TFINE_NS * 1e-9:
        raise Fail(f"run B1: the ring started at the injection of {inj[k0] * 1e9:.2f} ns, before the time step "
                   f"tightens at {TFINE_NS:g} ns")
    if k0 + 1 >= len(rows) or np.isnan(rows[k0 + 1, 1]):
        raise Fail("run B1 ended before the ring's edge at the injection after its start")
    return k0, rows[k0 + 1, 0], rows[k0 + 1, 1]


def ref_source(vdd, shift_after, shift, tstop):
    """Vref: the 25 MHz reference of the loop decks (rising at 1 ns + 40 ns k, 1.5 ns edges), each edge after
    shift_after moved by shift."""
    pts = [(0.0, 0.0)]
    k = 0
    while True:
        r = 1e-9 + k / FREF
        if r > tstop:
            break
        if r > shift_after:
            r += shift
        pts += [(r, 0.0), (r + REF_RISE, vdd), (r + REF_RISE + REF_HIGH, vdd), (r + 2 * REF_RISE + REF_HIGH, 0.0)]
        k += 1
    return "Vref refsrc 0 pwl(" + " ".join(f"{a:.7e} {b:g}" for a, b in pts) + ")"


def inlock_figures(w, k_first, vdd):
    """Run B: figures over the ten reference periods from injection k_first."""
    t = w["time"]
    rows, s4, half = periods(w)
    held("B", s4)
    rows_b = rows[k_first:k_first + B_PERIODS]
    if len(rows_b) < B_PERIODS or np.any(np.isnan(rows_b[:, 1])):
        raise Fail("run B: a ring edge is missing near one of its eleven injections")
    clk = crossings(t, w["vclkout"], half, True)
    c = counts(clk, rows_b[:, 0])
    out = {"count_error": max(abs(x - N) for x in c)}
    # decisions and corrections, read 20 ns into each period (between decisions and clk_ref's edges)
    mid = rows_b[:, 0] + 20e-9
    late = np.interp(mid, t, w["vlate"]) > half
    pos = np.round(np.interp(mid, t, w["vfine"])) + np.round(np.interp(mid, t, w["vfrac"])) / 128
    moves = np.diff(pos)
    wrong = int(np.sum((late[:-1] & (moves < 0)) | (~late[:-1] & (moves > 0))))
    moved = int(np.sum(moves != 0))
    e = rows_b[:, 1] * 1e12
    sense_ok = True
    both = bool(np.any(late) and np.any(~late))
    if both:
        sense_ok = bool(np.mean(e[late]) > np.mean(e[~late]))
        sense = f"late periods' e {'above' if sense_ok else 'not above'} the early ones'"
    else:
        sense = (f"every decision {'late' if late[0] else 'early'}, so the late periods' e was not set "
                 "against the early ones'")
    out["sign_errors"] = wrong + (0 if sense_ok else 1)
    out["corrections"] = moved
    # spectrum over whole limit cycles inside the ten periods, ending at the last injection
    fine_at = np.interp(rows_b[:, 0], t, w["vfine"])
    cycle = limit_cycle(e[1:], fine_at[1:], longest=LAST // 2)
    b = rows_b[-1, 0]
    if cycle is None:
        a = b - LAST / FREF
        note = "no limit cycle of five periods or less repeats: spectrum over the ten periods"
    else:
        a = b - (LAST // cycle) * cycle / FREF
        note = f"limit cycle of {cycle} periods: spectrum over {LAST // cycle} of them"
    f, mag = spectrum(t, w["vclkout"], a, b)
    out["spur_dbc"], out["spur_inband_dbc"] = spur_figures(f, mag, N * FREF)
    out["tie_rms_ps"] = tie_rms(clk, a, b, T_OUT) * 1e12
    win = (t >= rows_b[1, 0]) & (t <= b)
    p = -(w["ivdda"][win] + w["ivddd"][win]) * vdd
    out["power_mw"] = float(np.trapezoid(p, t[win]) / (t[win][-1] - t[win][0])) * 1e3
    out["e_min_ps"], out["e_max_ps"] = float(np.min(e[1:])), float(np.max(e[1:]))
    comment = (f"# loop run B (in lock, transistors): cycles {c}, e {np.round(e, 1).tolist()} ps, detector "
               f"{''.join('L' if x else 'E' for x in late)}, position "
               f"{[round(float(x), 4) for x in pos]}; {moved} corrections, {wrong} of the wrong sign, {sense}; {note}")
    return out, comment, c


def main():
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(k):
            raise Fail(f"${k} is not set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    work = os.environ["SIGNOFF_DIR"]
    if not os.path.exists(COSIM):
        raise Fail(f"{COSIM} is not built (make cosim)")
    if not os.access(MODEL, os.X_OK):
        raise Fail(f"{MODEL} is not built (make model)")
    a = run_a(work, vdd)
    b = run_b(work, vdd, a["band"], a["word"], a["e"])
    report(a, b)
    return 0


COMMON = ["benches/lib/drivers.sp"]


def run_a(work, vdd):
    """The settling run on the model: its figures and the codes and e where it ended."""
    presets = corner_presets(vdd)
    wa = os.path.join(work, "settle")
    os.makedirs(wa, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=wa)
    c0 = os.times()
    # --settle reads the preset's band alone, and neither the kicks nor the noise
    p = subprocess.run([sys.executable, CHARACTERISE, "--code", str(presets["pband"]), str(presets["pfine"]),
                        "--multiples", "--no-noise"], cwd=ROOT, env=env, capture_output=True, text=True)
    with open(os.path.join(wa, "characterise.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise Fail(f"run A: model/characterise failed ({wa}/characterise.log)")
    p = subprocess.run([MODEL, "--tables", os.path.join(wa, "tables.txt"), "--encoder", ENCODER, "--settle",
                        "--code", str(presets["pband"]), str(presets["pfine"]), "--run-us", f"{SETTLE_US:g}"],
                       cwd=ROOT, capture_output=True, text=True)
    c1 = os.times()
    with open(os.path.join(wa, "settle.txt"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise Fail(f"run A: posring_model --settle failed ({wa}/settle.txt)")
    rows = model_periods(p.stdout)
    locked_a, settle_us, e_a, band, word, comment_a = settle_figures(rows)
    cpu = (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
    print(comment_a)
    print(f"# loop run A: the model's tables characterised at band {presets['pband']} word {presets['pfine']} and "
          f"{SETTLE_US:g} us run in {cpu:.0f} s CPU")
    return {"locked": locked_a, "settle_us": settle_us, "e": e_a, "band": band, "word": word, "cpu_s": cpu}


def run_b(work, vdd, band, word, e_a):
    """Run B1 (the start) and run B (ten periods in lock), both on transistors, at run A's codes and e."""
    common = COMMON
    # started in lock: the codes are taken as locked, without the walk that a load of codes starts
    params = {"pband": band, "pfine": word, "pslip": 0, "plocked": 1, "tsettle": f"{TSETTLE_NS:g}n", "tfine": f"{TFINE_NS:g}n"}
    wb1 = os.path.join(work, "start")
    deck(wb1, "inlock", common + ["benches/loop/logic.sp", "benches/loop/inlock.sp"],
         dict(params, tinlock=f"{B1_NS}n"), [ref_source(vdd, 1.0, 0.0, B1_NS * 1e-9)])
    wall1, cpu1 = simulate(wb1, "inlock", 20)
    k0, t_next, e0 = start_of(waves(wb1, "inlock", B_COLS))
    shift = e0 - e_a
    tstop = t_next + shift + B_PERIODS / FREF - 0.5 / FREF
    wb = os.path.join(work, "inlock")
    deck(wb, "inlock", common + ["benches/loop/logic.sp", "benches/loop/inlock.sp"],
         dict(params, tinlock=f"{tstop:.6g}"), [ref_source(vdd, t_next - 20e-9, shift, tstop)])
    wall2, cpu2 = simulate(wb, "inlock", 60)
    out, comment_b, _ = inlock_figures(waves(wb, "inlock", B_COLS), k0 + 1, vdd)
    print(f"# loop run B1 (start, transistors): ring started at injection {k0}, e {e0 * 1e12:.1f} ps at the "
          f"next; {B1_NS:.0f} ns (coarse steps from {TSETTLE_NS:g} to {TFINE_NS:g} ns) in {wall1:.0f} s wall, "
          f"{cpu1:.0f} s CPU")
    print(f"# loop run B: preset band {params['pband']} word {word} (run A's), reference edges from "
          f"{t_next * 1e9:.2f} ns moved {shift * 1e12:+.1f} ps to meet run A's e {e_a * 1e12:.1f} ps; "
          f"{tstop * 1e6:.3f} us in {wall2:.0f} s wall, {cpu2:.0f} s CPU")
    print(comment_b)
    out.update({"start_error_ps": abs(e0) * 1e12, "cpu_s": cpu1 + cpu2})
    return out


def report(a, out):
    """Prints the figures, each under the run that made it."""
    locked_a, settle_us = a["locked"], a["settle_us"]
    locked = int(locked_a and out["count_error"] == 0 and out["sign_errors"] == 0
                 and out["corrections"] >= MIN_CORRECTIONS)
    print("# locked: run A settled with LOCK held, and run B counted N with every correction of the right sign")
    print(f"locked = {locked}")
    print("# from run B (transistors):")
    print(f"count_error = {out['count_error']}")
    print(f"sign_errors = {out['sign_errors']}")
    print(f"corrections = {out['corrections']}")
    print(f"spur_dbc = {out['spur_dbc']:.2f}")
    print(f"spur_inband_dbc = {out['spur_inband_dbc']:.2f}")
    print(f"tie_rms_ps = {out['tie_rms_ps']:.1f}")
    print(f"power_mw = {out['power_mw']:.3f}")
    print(f"e_min_ps = {out['e_min_ps']:.1f}")
    print(f"e_max_ps = {out['e_max_ps']:.1f}")
    print("# from run B1 (transistors):")
    print(f"start_error_ps = {out['start_error_ps']:.1f}")
    print("# from run A (model):")
    print(f"settled_a = {locked_a}")
    if np.isfinite(settle_us):
        print(f"settle_us = {settle_us:.3f}")
    print(f"cpu_min = {(a['cpu_s'] + out['cpu_s']) / 60:.1f}")


def read_presets(vdd, process=None, temp=None):
    """The preset band and word of benches/presets.sp for the corner's supply, or its codes for slow
    transistors cold when process is ss and temp under 50 C."""
    with open(os.path.join(ROOT, "benches", "presets.sp")) as f:
        text = f.read()
    out = {}
    cold = process == "ss" and temp is not None and temp < 50
    for name in ("pband", "pfine"):
        if cold:
            m = re.search(rf"^\.param {name}_ss_cold = (\d+)$", text, re.M)
            if not m:
                raise Fail(f"benches/presets.sp: no {name}_ss_cold line of the expected form")
            out[name] = int(m.group(1))
            continue
        m = re.search(rf"^\.param {name} = \{{vdd < 1\.75 \? (\d+) : \(vdd > 1\.85 \? (\d+) : (\d+)\)\}}", text, re.M)
        if not m:
            raise Fail(f"benches/presets.sp: no {name} line of the expected form")
        lo, hi, mid = (int(x) for x in m.groups())
        out[name] = lo if vdd < 1.75 else (hi if vdd > 1.85 else mid)
    return out


def corner_presets(vdd):
    """The preset codes of this run: LOOP_PRESET=BAND:WORD where a sweep over the range gives its own
    (scripts/spur_corners.py), else benches/presets.sp by the corner's supply, process and temperature."""
    given = os.environ.get("LOOP_PRESET", "").strip()
    if given:
        m = re.fullmatch(r"(\d+):(\d+)", given)
        if not m:
            raise Fail(f"LOOP_PRESET={given!r} is not BAND:WORD")
        return {"pband": int(m.group(1)), "pfine": int(m.group(2))}
    temp = os.environ.get("SIGNOFF_TEMP")
    return read_presets(vdd, os.environ.get("SIGNOFF_PROCESS"), float(temp) if temp else None)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Fail as exc:
        print(f"loop bench: {exc}", file=sys.stderr)
        sys.exit(1)
