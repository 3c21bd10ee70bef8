#!/usr/bin/env python3
"""Runs tests/rtl/cosim_check.sp: posring_ctrl in ngspice through d_cosim, and checks it.

It builds build/cosim/posring_cosim.so when it is missing or older than its sources
(benches/cosim/build.sh), sets up build/cosim/check/ (the deck, a .spiceinit, env.sp with the
kit's models at tt, 1.8 V, 25 C, and a link to the library), runs ngspice once (one thread), and
samples every logic line 5 ns before each rising edge of clk_ref. Each sample is held to a model
of the logic written here from its documented behaviour (rtl/posring_ctrl.sv's header), with
the encoder of benches/lib/posring_enc.py, and five named checks follow:
  preset_codes     the preset band and fine word, as posring_enc.py encodes them, appear on C0..C23
  fine_steps_up    the fine word rises under late = 1 (100 -> 103)
  fine_steps_down  and falls under late = 0 (-> 99)
  lock_rises       LOCK is low after more than 16 decisions of one sign, and is high after the
                   alternation (by the rule it also rises for a while at the late-to-early turn)
  edge_timing      the codes appear within 3 ns after the rising edge that loads them, and RUN
                   rises within 3 ns after the falling edge that launches it
Prints "cosim_check: N checks, M failures"; exits non-zero on any failure or simulation error.
"""
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import posring_enc  # noqa: E402

DECK = os.path.join(ROOT, "tests", "rtl", "cosim_check.sp")
LIB = os.path.join(ROOT, "build", "cosim", "posring_cosim.so")
WORK = os.path.join(ROOT, "build", "cosim", "check")
SOURCES = [os.path.join(ROOT, p) for p in (
    "benches/cosim/posring_cosim.sv", "benches/cosim/build.sh", "rtl/posring_ctrl.sv",
    "rtl/posring_enc.sv", "rtl/posring_track.sv", "rtl/posring_lockdet.sv",
    "rtl/posring_enc_table.svh")]

VDD = 1.8
T_NS, E0_NS = 40.0, 10.0          # clk_ref period and first rising edge (the deck's Vclk_ref)
RST_NS = 115.0                    # rst_n rises (the deck's Vrst_n)
N_EDGES = 150
PRESET_BAND, PRESET_FINE, SHIFT_K = 10, 100, 0
OUTS = ([f"c{i}" for i in range(23, -1, -1)] + ["inj_en", "det_en", "run", "div_rstn", "lock"]
        + [f"b{i}" for i in (4, 3, 2, 1, 0)] + [f"f{i}" for i in range(7, -1, -1)])


def edge(i):
    return E0_NS + T_NS * i


def late_at(t_ns):
    """The deck's Vlate: 1 until edge 57 + 2 ns, 0 until edge 121 + 2 ns, then it toggles 2 ns
    after each of 24 edges (first to 1) and stays 0."""
    if t_ns < edge(57) + 2:
        return 1
    if t_ns < edge(121) + 2:
        return 0
    k = int((t_ns - (edge(121) + 2)) // T_NS)
    if k >= 24:
        return 0
    return 1 if k % 2 == 0 else 0


def build_if_needed():
    if os.path.exists(LIB) and all(os.path.getmtime(LIB) >= os.path.getmtime(s) for s in SOURCES):
        return
    r = subprocess.run(["sh", os.path.join(ROOT, "benches", "cosim", "build.sh"), LIB],
                       capture_output=True, text=True)
    if r.returncode != 0:
        sys.stderr.write(r.stdout + r.stderr)
        sys.exit("cosim_check: the d_cosim library did not build")


def run_deck():
    if os.path.isdir(WORK):
        shutil.rmtree(WORK)
    os.makedirs(WORK)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(os.path.join(WORK, "env.sp"), "w") as f:
        f.write(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                f".param vdd={VDD}\n.temp 25\n"
                f".include {os.path.join(ROOT, 'benches', 'lib', 'drivers.sp')}\n")
    with open(os.path.join(WORK, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    shutil.copy(DECK, os.path.join(WORK, "cosim_check.sp"))
    os.symlink(LIB, os.path.join(WORK, "posring_cosim.so"))
    with open(os.path.join(WORK, "ngspice.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", "cosim_check.sp"], cwd=WORK, stdout=log,
                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = open(os.path.join(WORK, "ngspice.log")).read()
    bad = [m for m in ("d_cosim failed", "Cannot open shared library", "rror", "aborted")
           if m in text]
    if r.returncode != 0 or bad:
        sys.exit(f"cosim_check: ngspice failed (exit {r.returncode}; {bad}); see {WORK}/ngspice.log")
    return os.path.join(WORK, "cosim_check.dat")


def read_dat(path):
    """wrdata without a shared scale: for each vector a time column and a value column."""
    names = ["clk_ref", "late"] + OUTS
    rows = []
    with open(path) as f:
        for line in f:
            v = line.split()
            if not v:
                continue
            try:
                rows.append([float(x) for x in v])
            except ValueError:
                continue
    time = [r[0] * 1e9 for r in rows]
    cols = {n: [r[2 * i + 1] for r in rows] for i, n in enumerate(names)}
    return time, cols


def sample(time, cols, t_ns):
    """Each line as a bit at t_ns; None where it sits between 20% and 80% of VDD."""
    lo, hi = 0, len(time) - 1
    while lo < hi:
        mid = (lo + hi) // 2
        if time[mid] < t_ns:
            lo = mid + 1
        else:
            hi = mid
    out = {}
    for n, c in cols.items():
        v = c[lo]
        out[n] = 1 if v > 0.8 * VDD else 0 if v < 0.2 * VDD else None
    return out


def ctrl_at(time, cols, t_ns):
    v = sample(time, cols, t_ns)
    return [v[f"c{j}"] for j in range(24)]


def model(table):
    """The logic's outputs after each rising edge i (0..N_EDGES-1), from posring_ctrl's header."""
    k = 4 + min(SHIFT_K, 3)
    states = []
    r = 0
    idle, s = True, 0
    band = fine = acc = 0
    div = run = track = lock = 0
    hist, n_late = [], 0
    late_q = 0
    for i in range(N_EDGES):
        t = edge(i)
        if t > RST_NS:
            r += 1
        if r >= 3:
            fmax = posring_enc.fine_max(table, band)
            if track:                       # the lock detector, on the decision captured
                hist.append(late_q)
                n_late += late_q
                w = hist[-8:]
                both = len(hist) >= 8 and 0 in w and 1 in w
                run_len = 0
                while run_len < len(hist) and hist[-1 - run_len] == late_q:
                    run_len += 1
                if run_len > 16 or fine == 0 or fine >= fmax:
                    lock = 0
                elif n_late >= 2 and both:
                    lock = 1
            else:
                hist, n_late, lock = [], 0, 0
            if idle:
                idle, s = False, 0
                band = min(PRESET_BAND, 16)
                fmax = posring_enc.fine_max(table, band)
                acc = (min(PRESET_FINE, fmax) << k) + (1 << (k - 1))
            else:
                s += 1
                if track:
                    top = (fmax << k) + (1 << k) - 1
                    acc = min(acc + 1, top) if late_q else max(acc - 1, 0)
            fine = min(acc >> k, posring_enc.fine_max(table, band))
            div, run, track = int(s >= 1), int(s >= 2), int(s >= 4)
        ctrl = posring_enc.ctrl_lines(table, band, fine) if r >= 3 else [0] * 24
        states.append(dict(band=band, fine=fine, ctrl=ctrl, div=div, run=run, lock=lock))
        if t + T_NS / 2 > RST_NS and r >= 2:    # falling edge after this rising edge
            late_q = late_at(t + T_NS / 2)
    return states


def main():
    build_if_needed()
    table = posring_enc.load_table()
    time, cols = read_dat(run_deck())
    states = model(table)
    checks = fails = 0
    got_fine, got_lock = [], []

    def expect(what, got, want):
        nonlocal checks, fails
        checks += 1
        if got != want:
            fails += 1
            if fails <= 20:
                print(f"cosim_check: {what}: {got}, expected {want}")

    for i in range(N_EDGES - 1):
        t = edge(i + 1) - 5.0           # the state after edge i, before edge i + 1
        v = sample(time, cols, t)
        m = states[i]
        bits = [v[f"c{j}"] for j in range(24)]
        band = sum((v[f"b{j}"] or 0) << j for j in range(5))
        fine = sum((v[f"f{j}"] or 0) << j for j in range(8))
        at = f"t={t:.0f} ns"
        expect(f"{at} lines settled", None in v.values(), False)
        expect(f"{at} C0..C23", bits, m["ctrl"])
        expect(f"{at} band", band, m["band"])
        expect(f"{at} fine", fine, m["fine"])
        expect(f"{at} div_rstn", v["div_rstn"], m["div"])
        expect(f"{at} run inj_en det_en", (v["run"], v["inj_en"], v["det_en"]), (m["run"],) * 3)
        expect(f"{at} lock", v["lock"], m["lock"])
        got_fine.append(fine)
        got_lock.append(v["lock"])

    # The four named checks, from what the lines showed.
    preset_ctrl = posring_enc.ctrl_lines(table, PRESET_BAND, PRESET_FINE)
    first = next((i for i in range(N_EDGES - 1)
                  if [sample(time, cols, edge(i + 1) - 5.0)[f"c{j}"] for j in range(24)] == preset_ctrl),
                 None)
    named = {
        "preset_codes": first is not None and first <= 6,
        "fine_steps_up": got_fine[10] == 100 and max(got_fine[:60]) == 103
                         and got_fine[:60] == sorted(got_fine[:60]),
        "fine_steps_down": min(got_fine[60:121]) == 99
                           and got_fine[60:121] == sorted(got_fine[60:121], reverse=True),
        # low once 17 decisions of one sign have passed, high at the end of the alternation
        "lock_rises": not any(got_lock[40:58]) and not any(got_lock[80:122])
                      and all(got_lock[135:146]),
        # the codes change just after a rising edge (edge 5), RUN just after a falling edge
        "edge_timing": ctrl_at(time, cols, edge(5) - 1) == [0] * 24
                       and ctrl_at(time, cols, edge(5) + 3) == preset_ctrl
                       and sample(time, cols, edge(7) + 19)["run"] == 0
                       and sample(time, cols, edge(7) + 23)["run"] == 1,
    }
    for name, ok in named.items():
        checks += 1
        fails += 0 if ok else 1
        print(f"cosim_check: {name}: {'pass' if ok else 'FAIL'}")
    print(f"cosim_check: fine word at edges 10, 59, 122: {got_fine[10]}, {got_fine[59]}, "
          f"{got_fine[122]}; LOCK first high after edge "
          f"{next((i for i, x in enumerate(got_lock) if x), None)}")
    print(f"cosim_check: {checks} checks, {fails} failures")
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
