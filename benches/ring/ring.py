#!/usr/bin/env python3
"""Ring bench (command bench of signoff/posring.toml, cell posring_dco): posring_dco's tuning range
and resolution at one corner (transistors: the wire-loaded schematic, or the extracted ring once drawn).

It reads $SIGNOFF_HEADER (models, temperature, vdd, the sample's mismatch) and $SIGNOFF_NETLIST (the
cell) and measures, in at most four one-thread ngspice runs at a time (benches/ring/ringsim.py):
  1. every band's ends: fine word 0 and the band's fine maximum (17 x 2 codes);
  2. in each band whose range holds part of 300..600 MHz at this corner, each transition of the
     encoder (benches/lib/posring_enc.py `transitions`, the table in rtl/posring_enc_table.json):
     the codes F and F+1 of every carry, where a step can be largest; one run a band, its codes
     following each other (the fine lines stepping through their tb_drv), two periods each.
It prints, each from those runs:
  fmin_mhz       lowest frequency of band 0 (fine word 0)
  fmax_mhz       highest frequency of band 16 (its fine maximum)
  overlap_pct    least overlap of adjacent bands whose seam lies in 300..600 MHz, as % of the band step:
                 (fhigh(b) - flow(b+1)) / (flow(b+1) - flow(b)) * 100
  fine_step_pct  largest |f(F+1) - f(F)| / f(F+1) over the measured transitions, in %
and exits non-zero if any run fails.
"""
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import ringsim  # noqa: E402

enc = ringsim.lib_path()

F_LO, F_HI = 300e6, 600e6
NPER = 2          # periods measured a code in the transition runs: the runs' noise is about 0.02% of f


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "tt_025C_1v80")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    proc = os.environ.get("SIGNOFF_PROCESS", corner[:2])
    table = enc.load_table()
    t0 = time.time()

    # 1. band ends: each code a run of its own, from the ring at rest
    codes, slow, fast, keys = [], [], [], []
    f0 = ringsim.F0_EST.get(proc, 120e6)
    for b in range(enc.BANDS):
        fe = f0 * ringsim.LADDER ** b
        for fine in (0, enc.fine_max(table, b)):
            codes.append(enc.ctrl_lines(table, b, fine))
            slow.append(1.0 / (0.8 * fe))
            fast.append(1.0 / (1.45 * fe))
            keys.append((b, fine))
    per = ringsim.periods(header, netlist, codes, slow, vdd, work, tag="ends", fast=fast)
    bad = [k for k, p in zip(keys, per) if p is None]
    if bad:
        print(f"ring: no steady oscillation at (band, fine) {bad}", file=sys.stderr)
        return 1
    f = {k: 1.0 / p for k, p in zip(keys, per)}
    lo = [f[(b, 0)] for b in range(enc.BANDS)]
    hi = [f[(b, enc.fine_max(table, b))] for b in range(enc.BANDS)]
    for b in range(enc.BANDS):
        print(f"band {b:2d}: {lo[b] / 1e6:8.2f} .. {hi[b] / 1e6:8.2f} MHz")

    # overlap over the seams that lie in 300..600 MHz
    ov = []
    for b in range(enc.BANDS - 1):
        seam_lo, seam_hi = min(lo[b + 1], hi[b]), max(lo[b + 1], hi[b])
        if seam_hi >= F_LO and seam_lo <= F_HI:
            ov.append(((hi[b] - lo[b + 1]) / (lo[b + 1] - lo[b]) * 100, b))
    if not ov:
        print("ring: no band seam lies in 300..600 MHz", file=sys.stderr)
        return 1

    # 2. encoder transitions in the bands that hold part of 300..600 MHz: one run a band, its codes
    #    (F and F+1 of each transition, in rising F) following each other, one time step for the band
    bands = [b for b in range(enc.BANDS) if hi[b] >= F_LO and lo[b] <= F_HI]
    jobs, keys = [], []
    for b in bands:
        fm = enc.fine_max(table, b)
        want = set()
        for F in enc.transitions(table, b):
            want.update((F, F + 1))
        Fs = sorted(want)
        en = enc.ctrl_lines(table, b, 0)[:16]
        fines = [enc.ctrl_lines(table, b, F)[16:] for F in Fs]
        guesses = [1.08 / (lo[b] + (hi[b] - lo[b]) * F / fm) for F in Fs]
        jobs.append((en, fines, guesses, 1.0 / max(hi[b], lo[b])))
        keys.append([(b, F) for F in Fs])
    res = ringsim.band_periods(header, netlist, jobs, vdd, work, tag="steps", nper=NPER)
    ncodes = 0
    for ks, ps in zip(keys, res):
        bad = [k for k, p in zip(ks, ps) if p is None]
        if bad:
            print(f"ring: no steady oscillation at (band, fine) {bad[:10]}", file=sys.stderr)
            return 1
        f.update({k: 1.0 / p for k, p in zip(ks, ps)})
        ncodes += len(ks)
    steps = []
    for b in bands:
        for F in enc.transitions(table, b):
            s = abs(f[(b, F + 1)] - f[(b, F)]) / f[(b, F + 1)] * 100
            steps.append((s, b, F))
    if not steps:
        print("ring: the bands over 300..600 MHz have no encoder transition", file=sys.stderr)
        return 1
    worst = max(steps)
    least = min(ov)
    for b in bands:
        sb = max((x for x in steps if x[1] == b), default=None)
        if sb is None:
            continue
        print(f"band {b:2d}: largest step {sb[0]:.3f}% at fine {sb[2]} -> {sb[2] + 1}")
    print(f"bands measured for steps: {bands}; {len(steps)} transitions, {ncodes} codes")
    print(f"least overlap at the seam of bands {least[1]} and {least[1] + 1}")
    print(f"largest step at band {worst[1]}, fine {worst[2]} -> {worst[2] + 1}")
    print(f"run time {time.time() - t0:.0f} s (wall, up to 4 ngspice processes)")
    print(f"fmin_mhz = {lo[0] / 1e6:.2f}")
    print(f"fmax_mhz = {hi[-1] / 1e6:.2f}")
    print(f"overlap_pct = {least[0]:.1f}")
    print(f"fine_step_pct = {worst[0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
