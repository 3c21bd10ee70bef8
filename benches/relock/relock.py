#!/usr/bin/env python3
"""Relock from a nap at N = 24 on transistors, with the logic's own standby sequence in d_cosim.

The nap run starts the ring in lock at the word and e where the loop bench's run A settles, with the
reference edges moved once to meet that e as in run B. The logic takes the restart word's slip over APB
after RUN, as the trim finds it on run A's tables (build/model/posring_slip). STANDBY rises thirty-two
periods later and falls six periods after that, and the run goes on for RELOCK_BOUND reference periods
from its fall.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "loop"))
import loop as lb  # noqa: E402
import printout  # noqa: E402
from waves import crossings  # noqa: E402

N = lb.N
T_REF = 1 / lb.FREF
# reference edge k rises at 1 ns + k T_REF; the ring starts at edge 7 and meets edge 8 in lock.
# STANDBY waits thirty-two periods, because LOCK after the nap needs codes locked before it, and the
# warm rule needs decisions of both signs within eight, which a start a few ps off the transistors'
# flip reaches only once the word has moved that far at 1/32 LSB a period.
STANDBY_EDGE = 40
WAKE_EDGE = 46
RELOCK_BOUND = 32
COLS = lb.B_COLS + ["vstandby", "vrun"]


def edge(k, shift):
    return 1e-9 + k * T_REF + (shift if k >= 8 else 0.0)


SLIP = os.path.join(lb.ROOT, "build", "model", "posring_slip")


def model_slip(work, vdd):
    """The slip that the logic's trim finds on run A's tables from the preset codes, as the model runs it."""
    presets = lb.read_presets(vdd)
    p = subprocess.run([SLIP, "--tables", os.path.join(work, "settle", "tables.txt"), "--encoder", lb.ENCODER,
                        "--code", str(presets["pband"]), str(presets["pfine"])], capture_output=True, text=True)
    with open(os.path.join(work, "settle", "slip.txt"), "w") as f:
        f.write(p.stdout + p.stderr)
    m = re.search(r"^slip = (\d+)$", p.stdout, re.M)
    if p.returncode != 0 or not m:
        raise lb.Fail(f"posring_slip failed or printed no slip ({work}/settle/slip.txt)")
    return int(m.group(1))


def nap_run(work, vdd, band, word, slip, t_next, shift):
    t_standby = edge(STANDBY_EDGE, shift) + 9e-9
    t_wake = edge(WAKE_EDGE, shift) + 9e-9
    # coarse from eight ns after the injection that stops the ring (four edges after STANDBY) to four ns
    # before RUN rises at the exit's sixth falling edge
    t_nap = edge(STANDBY_EDGE + 4, shift) + 8e-9
    t_back = edge(WAKE_EDGE + 5, shift) + 17e-9
    t_stop = t_wake + RELOCK_BOUND * T_REF + 15e-9
    params = {"pband": band, "pfine": word, "pslip": slip, "plocked": 1, "tsettle": f"{lb.TSETTLE_NS:g}n",
              "tfine": f"{lb.TFINE_NS:g}n", "tnap": f"{t_nap:.6g}", "tback": f"{t_back:.6g}", "tstop": f"{t_stop:.6g}"}
    standby = (f"Vstandby standbyi 0 pwl(0 0 {t_standby:.6e} 0 {t_standby + 1e-10:.6e} {vdd:g} {t_wake:.6e} "
               f"{vdd:g} {t_wake + 1e-10:.6e} 0)")
    wn = os.path.join(work, "nap")
    lb.deck(wn, "nap", lb.COMMON + ["benches/loop/logic.sp", "benches/relock/nap.sp"], params,
            [lb.ref_source(vdd, t_next - 20e-9, shift, t_stop), standby])
    wall, cpu = lb.simulate(wn, "nap", 180)
    w = lb.waves(wn, "nap", COLS)
    return w, (t_nap, t_back), wall, cpu


def nap_figures(w, coarse):
    t = w["time"]
    rows, s4, half = lb.periods(w)
    for lo, hi in ((lb.TSETTLE_NS * 1e-9, lb.TFINE_NS * 1e-9), coarse):
        moved = s4[(s4 > lo) & (s4 < hi)]
        if len(moved):
            raise lb.Fail(f"nap run: the ring ran at {moved[0] * 1e9:.2f} ns, between {lo * 1e9:.1f} and "
                          f"{hi * 1e9:.1f} ns where the time step is coarse")
    run_falls = crossings(t, w["vrun"], half, False)
    wakes = crossings(t, w["vstandby"], half, False)
    if len(run_falls) == 0 or len(wakes) == 0:
        raise lb.Fail("nap run: RUN never fell or STANDBY never fell")
    run_rises = crossings(t, w["vrun"], half, True)
    run_rises = run_rises[run_rises > run_falls[0]]
    if len(run_rises) == 0:
        raise lb.Fail("nap run: RUN did not rise after the nap")
    t_wake, run_back = wakes[0], run_rises[0]
    locked_before = int(np.interp(run_falls[0], t, w["vlockd"]) > half)
    inj = rows[:, 0]
    restarted = s4[s4 > run_back]
    after = inj[inj > run_back]
    if len(restarted) == 0 or len(after) == 0 or restarted[0] < after[0]:
        raise lb.Fail("nap run: the ring did not restart")
    k0 = int(np.nonzero(inj < restarted[0])[0][-1])
    clk = crossings(t, w["vclkout"], half, True)
    starts = inj[k0 + 1:]
    starts = starts[starts <= t[-1] - T_REF / 2]
    c = lb.counts(clk, starts)
    lines = []
    relock = None
    for j, ti in enumerate(starts[:-1]):
        k = k0 + 1 + j
        e = rows[k, 1] * 1e12
        mid = ti + 20e-9
        late = np.interp(mid, t, w["vlate"]) > half
        fine = int(round(float(np.interp(mid, t, w["vfine"]))))
        lock = int(np.interp(ti + 1e-9, t, w["vlockd"]) > half)
        since = math.ceil((ti - t_wake) / T_REF)
        if lock and relock is None:
            relock = since
        lines.append(f"# period {since:2d} after STANDBY fell: injection {ti * 1e9:9.2f} ns, count {c[j]}, "
                     f"e {e:7.1f} ps, {'late ' if late else 'early'}, fine {fine}, LOCK {lock}")
    bound_ok = starts[-1] >= t_wake + RELOCK_BOUND * T_REF - T_REF / 2
    if relock is None and not bound_ok:
        raise lb.Fail("nap run: the run ended before the bound with LOCK low")
    return {"locked_before_nap": locked_before, "relock_periods": relock if relock is not None else RELOCK_BOUND + 1,
            "relocked": relock is not None, "restart_e_ps": rows[k0 + 1, 1] * 1e12,
            "count_errors": int(sum(x != N for x in c)), "lines": lines,
            "wake_ns": t_wake * 1e9, "restart_ns": inj[k0] * 1e9}


def main():
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(k):
            raise lb.Fail(f"${k} is not set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    work = os.environ["SIGNOFF_DIR"]
    for path in (lb.COSIM, SLIP):
        if not os.path.exists(path):
            raise lb.Fail(f"{path} is not built (make cosim model)")
    a = lb.run_a(work, vdd)
    slip = model_slip(work, vdd)
    params = {"pband": a["band"], "pfine": a["word"], "pslip": slip, "plocked": 1, "tsettle": f"{lb.TSETTLE_NS:g}n",
              "tfine": f"{lb.TFINE_NS:g}n", "tinlock": f"{lb.B1_NS}n"}
    wb1 = os.path.join(work, "start")
    lb.deck(wb1, "inlock", lb.COMMON + ["benches/loop/logic.sp", "benches/loop/inlock.sp"], params,
            [lb.ref_source(vdd, 1.0, 0.0, lb.B1_NS * 1e-9)])
    wall1, cpu1 = lb.simulate(wb1, "inlock", 20)
    k0, t_next, e0 = lb.start_of(lb.waves(wb1, "inlock", lb.B_COLS))
    shift = e0 - a["e"]
    w, coarse, wall2, cpu2 = nap_run(work, vdd, a["band"], a["word"], slip, t_next, shift)
    f = nap_figures(w, coarse)
    print(f"# relock run B1 (start, transistors): ring started at injection {k0}, e {e0 * 1e12:.1f} ps at the "
          f"next, {cpu1:.0f} s CPU")
    print(f"# relock nap run (transistors): band {a['band']} word {a['word']}, reference edges from "
          f"{t_next * 1e9:.2f} ns moved {shift * 1e12:+.1f} ps to meet run A's e {a['e'] * 1e12:.1f} ps; STANDBY "
          f"fell at {f['wake_ns']:.2f} ns, the ring restarted at the injection of {f['restart_ns']:.2f} ns; "
          f"{wall2:.0f} s wall, {cpu2:.0f} s CPU")
    for line in f["lines"]:
        print(line)
    if not f["relocked"]:
        print(f"# LOCK did not return within {RELOCK_BOUND} reference periods of STANDBY's fall")
    f["cpu_min"] = (a["cpu_s"] + cpu1 + cpu2) / 60
    f["slip"] = slip
    printout.show(f, "locked_before_nap", "relock_periods", "restart_e_ps:.1f", "slip", "count_errors", "cpu_min:.1f")
    return 0


if __name__ == "__main__":
    printout.run(main, "relock bench", lb.Fail)
