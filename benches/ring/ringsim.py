"""Free-running frequency of posring_dco at given control words, in one-thread ngspice runs.

Used by the ring bench (benches/ring/ring.py), by scripts/gen_enc_table.py --measured, by
scripts/ring_table.py and, for its settling rule, by model/characterise. Two kinds of run, both through
the header and netlist they are given, with every control line on a tb_drv output of
its own, as the logic drives them:
- periods(): each code a run of its own from the ring at rest. The lines are DC levels (alter); EN
  rises through its own tb_drv 0.2 ns into the run and stays high; INJN is held high through a tb_drv.
  Period of TAP5 (rising, at VDDA/2) averaged over its rising edges 3 to 8, after the start-up lap.
- band_periods(): one run a band, its codes following each other in one transient, each line stepping
  from code to code through its tb_drv (60 ps edges into the cell's own logic). A code is read by the
  settling rule below and then over a set number of periods, from TAP5's rising crossings in the
  written waveform (linear interpolation, as meas).
Both: the taps carry their next stages' inputs (loads.sp) and posring_top's 2 fF tap wires; trap
integration at most a 50th of the shortest period a run can meet (one step for a whole band's run;
callers that read fine steps ask for 100); KLU as the solver (the same periods as SPARSE to six
digits, in less time). The work is split over the processes by a fixed rule (code or band i goes to
process i mod procs); the ring bench runs one process.
At 50 steps a period the ring reads about 0.4% slow at 600 MHz against 200 or more steps
(notes/ring-bench-timestep.md): steps between neighbouring codes are integrated alike and hold.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
from waves import crossings  # noqa: E402
from posring_enc import LINES  # noqa: E402

DRIVERS = os.path.join(ROOT, "benches", "lib", "drivers.sp")
LOADS = os.path.join(HERE, "loads.sp")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
EDGE_A, EDGE_B = 3, 8          # TAP5 rising edges that bound the measured periods
STEPS = 50                     # time steps a period at most (tmax = period / STEPS): 50 for frequency
T_EN = 0.2e-9                  # EN starts to rise here
# rough band-0 frequency (fine 0) of the drawn posring_dco's extraction at each process corner and its
# ladder's ratio a band: they only set the runs' lengths and first time steps, never a figure
F0_EST = {"tt": 132e6, "ss": 101e6, "ff": 168e6}
LADDER = 1.118
PDK_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined",
                       "sky130.lib.spice")


def parse_corner(name):
    """('tt', 25.0, 1.8) from 'tt_025C_1v80' (also ss_125C_1v71, ff_n40C_1v89)."""
    m = re.fullmatch(r"([a-z]{2})_(n?)(\d+)C_(\d)v(\d+)", name)
    if not m:
        raise ValueError(f"corner name {name!r} is not like tt_025C_1v80")
    temp = float(m.group(3)) * (-1 if m.group(2) else 1)
    return m.group(1), temp, float(f"{m.group(4)}.{m.group(5)}")


def own_header(corner, path):
    """A header of our own for runs outside signoff: the kit's .lib section, temperature and vdd."""
    proc, temp, vdd = parse_corner(corner)
    with open(path, "w") as f:
        f.write(f"* {corner}, header written by benches/ring/ringsim.py\n"
                f".lib {PDK_LIB} {proc}\n.temp {temp:g}\n.param vdd={vdd:g}\n")
    return vdd


def _deck(header, netlist, codes, periods, vdd, fast=None, steps=None):
    L = ["* posring_dco free-running frequency (benches/ring/ringsim.py)",
         f".include {header}", f".include {netlist}", f".include {DRIVERS}", f".include {LOADS}",
         ".options method=trap klu",
         "Vdda VDDA 0 {vdd}",
         # EN: a logic edge from the pulse generator's latch, modelled by a tb_drv; INJN held high
         f"Ven en_i 0 PWL(0 0 {T_EN:g} 0 {T_EN + 60e-12:g} {{vdd}})",
         "xen en_i EN VDDA 0 tb_drv",
         "Vinj inj_i 0 {vdd}",
         "xinj inj_i INJN VDDA 0 tb_drv"]
    for i in range(LINES):
        L += [f"Vc{i} c{i}_i 0 0", f"xc{i} c{i}_i C{i} VDDA 0 tb_drv"]
    L.append("xdut EN INJN " + " ".join(f"C{i}" for i in range(LINES))
             + " TAP1 TAP2 TAP3 TAP4 TAP5 VDDA 0 posring_dco")
    # next stages on the taps (loads.sp) and posring_top's tap wires (cw_tap*, 2 fF each)
    L += ["xl1 TAP1 VDDA 0 ld_bbpd", "xl2 TAP2 VDDA 0 ld_div8", "xl3 TAP3 VDDA 0 ld_bbpd",
          "xl4 TAP4 VDDA 0 ld_bbpd", "xl5 TAP5 VDDA 0 ld_outbuf"]
    L += [f"cw_tap{k} TAP{k} 0 2f" for k in range(1, 6)]
    L += [".control", "save v(tap5)"]
    vh = vdd / 2
    fast = fast or periods
    for n, (code, per, pf) in enumerate(zip(codes, periods, fast)):
        for i, v in enumerate(code):
            L.append(f"alter vc{i} dc = {vdd if v else 0:g}")
        tstop = T_EN + (EDGE_B + 1.5) * per
        L.append(f"tran {pf / (steps or STEPS):.4g} {tstop:.4g}")
        L.append(f"meas tran ta when v(tap5)={vh:g} rise={EDGE_A}")
        L.append(f"meas tran tb when v(tap5)={vh:g} rise={EDGE_B}")
        L.append("let dt = tb - ta")
        L.append(f"echo RES {n} $&ta $&tb $&dt")
        L.append("destroy all")
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def _one(work, tag, header, netlist, codes, periods, vdd, fast=None, steps=None):
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    deck = os.path.join(work, f"{tag}.sp")
    with open(deck, "w") as f:
        f.write(_deck(header, netlist, codes, periods, vdd, fast, steps))
    r = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=work,
                       capture_output=True, text=True)
    with open(os.path.join(work, f"{tag}.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    out = [None] * len(codes)
    # ta and tb print to 6 digits, enough to check them; the period comes from dt, their difference
    for m in re.finditer(r"^RES (\d+) (\S+) (\S+) (\S+)\s*$", r.stdout, re.M):
        try:
            ta, tb, dt = float(m.group(2)), float(m.group(3)), float(m.group(4))
        except ValueError:
            continue
        n = int(m.group(1))
        if T_EN < ta < tb and abs(dt - (tb - ta)) < 1e-3 * dt:
            out[n] = dt / (EDGE_B - EDGE_A)
    return out


def periods(header, netlist, codes, guesses, vdd, work, procs=2, tag="run", fast=None, steps=None):
    """Measured period (s) of each code, each code a run of its own from the ring at rest.
    guesses: periods (s), at least the true one, that set each run's length; fast: periods (s), at
    most the true one, that set the time step (a steps-th of it, STEPS unless given; default: the
    guesses).
    A code whose edges did not all fall in its run is run again once, three times as long.
    Returns a list with None where a code still failed."""
    fast = fast or guesses
    res = [None] * len(codes)
    todo = list(range(len(codes)))
    for attempt, stretch in enumerate((1.0, 3.0)):
        if not todo:
            break
        groups = [todo[g::procs] for g in range(procs)]
        def job(g):
            idx = groups[g]
            if not idx:
                return []
            return list(zip(idx, _one(work, f"{tag}{attempt}_{g}", header, netlist,
                                      [codes[i] for i in idx],
                                      [guesses[i] * stretch for i in idx], vdd,
                                      [fast[i] for i in idx], steps)))
        with ThreadPoolExecutor(procs) as ex:
            for part in ex.map(job, range(procs)):
                for i, p in part:
                    res[i] = p
        todo = [i for i in todo if res[i] is None]
    return res



# chained runs
NPER, SPARE = 3, 1.3    # periods: measured a code, margin a code

# Settling rule of every chained run (notes/ring-step-history.md). A code is read from the first TAP5
# rise at least SETTLE of its periods after its lines changed (FIRST after EN for a run's first code),
# and never from the first rise after the change: the first whole period after a change reads up to
# 0.13% off, the second is within 0.01% of the settled period.
SETTLE = 1.0
FIRST = 2.5
SKIP = 1


def window_open(start, period, first=False):
    """Earliest time a code's window may open: its lines changed (or EN rose) at start."""
    return start + (FIRST if first else SETTLE) * period


def read_window(rises, start, opens, end, nper):
    """Mean period over nper periods of the rises in (opens, end], opened no earlier than the rise
    after the first SKIP rises that follow the change at start; None when they do not fit."""
    after_change = rises[rises > start]
    if len(after_change) <= SKIP:
        return None
    first = max(opens, after_change[SKIP - 1] if SKIP else start)
    inside = rises[rises > first]
    if len(inside) <= nper or inside[nper] > end:
        return None
    return (inside[nper] - inside[0]) / nper


def _as_codes(job):
    """A job as (codes of LINES lines, guesses, fast). The older form (16 enables, the other lines,
    guesses, fast) is taken too."""
    if len(job) == 4:
        en, fines, guesses, fast = job
        return [list(en) + list(f) for f in fines], guesses, fast
    return job


def _chain_deck(header, netlist, codes, guesses, vdd, nper=NPER, fast=None, edge=60e-12,
                spare=SPARE, steps=None, stagger=0.0):
    """One band: each line on its own tb_drv, stepping at the segment starts. A tb_drv shared by
    lines that hold one level over the run must not be used to save devices, because the ring's
    nodes couple into the lines through the band drivers and fine cells, and a shared output ties
    that coupling together: it moved one code by up to 1% with the set of lines the run changed."""
    L = ["* posring_dco free-running frequency, one band, codes in sequence (benches/ring/ringsim.py)",
         f".include {header}", f".include {netlist}", f".include {DRIVERS}", f".include {LOADS}",
         ".options method=trap klu", "Vdda VDDA 0 {vdd}",
         f"Ven en_i 0 PWL(0 0 {T_EN:g} 0 {T_EN + edge:g} {{vdd}})", "xen en_i EN VDDA 0 tb_drv",
         "Vinj inj_i 0 {vdd}", "xinj inj_i INJN VDDA 0 tb_drv"]
    starts, windows = [], []
    t = T_EN
    for k, g in enumerate(guesses):
        starts.append(t)
        windows.append(window_open(t, g, k == 0))
        t = windows[-1] + (nper + spare) * g
    tstop = t
    for i in range(LINES):
        levels = [c[i] for c in codes]
        pts = [(0.0, levels[0])]
        for k in range(1, len(codes)):
            if levels[k] != levels[k - 1]:
                pts += [(starts[k] + i * stagger, levels[k - 1]), (starts[k] + i * stagger + edge, levels[k])]
        if len(pts) == 1:
            L.append(f"Vc{i} c{i}_i 0 {vdd * levels[0]:g}")
        else:
            pwl = " ".join(f"{tt:.6g} {vdd * v:g}" for tt, v in pts)
            L.append(f"Vc{i} c{i}_i 0 PWL({pwl})")
        L.append(f"xc{i} c{i}_i C{i} VDDA 0 tb_drv")
    L.append("xdut EN INJN " + " ".join(f"C{i}" for i in range(LINES)) + " TAP1 TAP2 TAP3 TAP4 TAP5 VDDA 0 posring_dco")
    L += ["xl1 TAP1 VDDA 0 ld_bbpd", "xl2 TAP2 VDDA 0 ld_div8", "xl3 TAP3 VDDA 0 ld_bbpd",
          "xl4 TAP4 VDDA 0 ld_bbpd", "xl5 TAP5 VDDA 0 ld_outbuf"]
    L += [f"cw_tap{k} TAP{k} 0 2f" for k in range(1, 6)]
    # the crossings are found here from the waveform: ngspice's meas with td can return a crossing
    # time before td, off by up to a time step, when the crossing falls in the step that holds td
    L += [".control", "save v(tap5)",
          f"tran {(fast or min(guesses)) / (steps or STEPS):.4g} {tstop:.6g}",
          "wrdata tap5.txt v(tap5)", ".endc", ".end"]
    ends = starts[1:] + [tstop]
    return "\n".join(L) + "\n", starts, windows, ends


def _chain_one(work, tag, header, netlist, codes, guesses, vdd, nper=NPER, fast=None,
               spare=SPARE, steps=None):
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    text, starts, windows, ends = _chain_deck(header, netlist, codes, guesses, vdd, nper, fast,
                                              spare=spare, steps=steps)
    text = text.replace("wrdata tap5.txt", f"wrdata {tag}.txt")
    deck = os.path.join(work, f"{tag}.sp")
    with open(deck, "w") as f:
        f.write(text)
    wave = os.path.join(work, f"{tag}.txt")
    if os.path.exists(wave):
        os.remove(wave)
    r = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=work,
                       capture_output=True, text=True)
    with open(os.path.join(work, f"{tag}.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    # one chain at ss, -40 C stopped with "timestep too small" at a carry, where many lines change at once,
    # on KLU and on the sparse solver alike: it runs again with the lines' edges half a picosecond apart,
    # line by line, well inside the settling time that no reading uses, and then also at 1.25 times the
    # time steps a period
    for attempt, more in ((1, 1.0), (2, 1.25)):
        if (r.returncode == 0 and os.path.exists(wave)) or "timestep too small" not in (r.stdout + r.stderr).lower():
            break
        text = _chain_deck(header, netlist, codes, guesses, vdd, nper, fast, spare=spare,
                           steps=(steps or STEPS) * more, stagger=0.5e-12)[0]
        with open(deck, "w") as f:
            f.write(text.replace("wrdata tap5.txt", f"wrdata {tag}.txt"))
        r = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=work,
                           capture_output=True, text=True)
        with open(os.path.join(work, f"{tag}.log"), "a") as f:
            f.write(f"\n* run {attempt + 1}: the line edges staggered, {(steps or STEPS) * more:g} steps a period\n"
                    + r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.exists(wave):
        raise RuntimeError(f"ngspice failed on {deck} (its log is {tag}.log)")
    a = np.loadtxt(wave, ndmin=2)
    rises = crossings(a[:, 0], a[:, 1], vdd / 2, True)
    os.remove(wave)
    return [read_window(rises, s, w, e, nper) for s, w, e in zip(starts, windows, ends)]


def band_periods(header, netlist, jobs, vdd, work, procs=2, tag="band", nper=NPER, spare=SPARE,
                 steps=None):
    """jobs: list of (codes, guesses, fast): codes the control lines of each code, guesses periods
    at least each code's true one (they set the segments' lengths), fast at most the band's shortest
    period (a steps-th of it, default STEPS, is the deck's time step, one step for the whole run, so
    that the codes of a run are integrated alike). Job j runs on worker j mod procs, each job one
    deck whose codes follow each other in one transient; a code whose window failed (its period
    longer than its guess) is measured again alone (periods()).
    Returns one list of periods (s) per job, None where a code still failed."""
    jobs = [_as_codes(j) for j in jobs]

    def worker(g):
        out = []
        for j in range(g, len(jobs), procs):
            codes, guesses, fast = jobs[j]
            out.append((j, _chain_one(work, f"{tag}{j}", header, netlist, codes, guesses, vdd,
                                      nper, fast, spare, steps)))
        return out
    res = [None] * len(jobs)
    with ThreadPoolExecutor(procs) as ex:
        for part in ex.map(worker, range(procs)):
            for j, p in part:
                res[j] = p
    redo = [(j, k) for j in range(len(jobs)) for k in range(len(res[j])) if res[j][k] is None]
    if redo:
        codes = [jobs[j][0][k] for j, k in redo]
        again = periods(header, netlist, codes, [jobs[j][1][k] * 1.5 for j, k in redo], vdd, work,
                        procs=procs, tag=f"{tag}_redo", fast=[jobs[j][2] for j, k in redo],
                        steps=steps)
        for (j, k), p in zip(redo, again):
            res[j][k] = p
    return res


def lib_path():
    sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
    import posring_enc  # noqa: E402
    return posring_enc
