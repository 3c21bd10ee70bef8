#!/usr/bin/env python3
"""posring_dco's tuning range and fine resolution at one corner.

The fine steps are read where a step can be largest, at the carries of fine rank 5 and above in every
band that holds part of 300 to 600 MHz. They run at 100 time steps a period over four periods, because
the fine LSB (about 0.05% of f) is under the scatter of the 50-step runs that give the band ends. A
mismatch sample feeds only fine_step_mismatch, so it measures the ends of the bands near 300 to 600 MHz
and then the carries of rank 6 and above.
"""
import os
import statistics
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import ringsim  # noqa: E402

enc = ringsim.lib_path()

F_LO, F_HI = 300e6, 600e6
F_LOCK = 600e6    # the window of consecutive words is centred here
WINDOW = 24       # words in that window
CARRY_RANK = 5    # carries of this fine rank and above are measured in every band
# a mismatch sample measures the carries of rank 6 and above alone, and no window, because mismatch of
# the switched cells shows at the large carries (ranks 7 and 8 gave every sample's worst step)
SAMPLE_CARRY_RANK = 6
NPER = 4          # periods measured a code in the step runs
STEPS = 100       # time steps a period in the step runs
NPER_ENDS = 5     # periods measured at each band end (the range and overlap figures)
GUESS = 1.03      # a code's run length: this times the period linear in f between the band's ends
SPARE = 1.1       # periods of margin a code (ringsim), so a period up to 6% over the linear one fits
# bounds on a band's ends against the ladder estimate (F0_EST, LADDER), wider than any corner's table
# in data/. They set the end runs' lengths and time step, and the bands a sample measures.
LO_MIN, HI_MIN, HI_MAX = 0.85, 0.95, 1.55


def in_range(lo, hi):
    return hi >= F_LO and lo <= F_HI


def band_ends(header, netlist, bands, f0, vdd, work, nper, tag):
    """{band: (f at fine 0, f at the fine maximum)}, one chained run a band. The time step is a 50th
    of the shortest period the ladder allows; a band that ran faster than that is run again with
    the step from its own measured maximum, so every code gets 50 steps a period."""
    table = enc.load_table()
    jobs = []
    for b in bands:
        fe = f0 * ringsim.LADDER ** b
        codes = [enc.ctrl_lines(table, b, F) for F in (0, enc.fine_max(table, b))]
        jobs.append((codes, [1.0 / (LO_MIN * fe), 1.0 / (HI_MIN * fe)], 1.0 / (HI_MAX * fe)))
    res = ringsim.band_periods(header, netlist, jobs, vdd, work, procs=1, tag=tag, nper=nper,
                               spare=SPARE)
    out = {}
    for b, job, per in zip(bands, jobs, res):
        if None in per:
            raise RuntimeError(f"no steady oscillation at band {b}'s ends")
        if min(per) < job[2] * 1.001:
            codes, guesses, _ = job
            again = ringsim.band_periods(header, netlist, [(codes, guesses, min(per) * 0.99)],
                                         vdd, work, procs=1, tag=f"{tag}_fast{b}", nper=nper,
                                         spare=SPARE)[0]
            if None in again:
                raise RuntimeError(f"no steady oscillation at band {b}'s ends")
            per = again
        out[b] = (1.0 / per[0], 1.0 / per[1])
    return out


def sample_bands(header, netlist, f0, vdd, work):
    """Ends of the bands that may hold part of 300..600 MHz, widened until the measured set is
    bounded by a band outside the range (or the ladder's end) on either side."""
    fe = [f0 * ringsim.LADDER ** b for b in range(enc.BANDS)]
    todo = [b for b in range(enc.BANDS) if in_range(LO_MIN * fe[b], HI_MAX * fe[b])]
    ends = {}
    while todo:
        ends.update(band_ends(header, netlist, todo, f0, vdd, work, 2, f"ends{len(ends)}_"))
        hit = [b for b in ends if in_range(*ends[b])]
        if not hit:
            raise RuntimeError("no band holds part of 300..600 MHz")
        todo = [b for b in (min(hit) - 1, max(hit) + 1) if 0 <= b < enc.BANDS and b not in ends]
    return ends


def window(table, b, lo, hi):
    """The WINDOW consecutive words of band b around F_LOCK (f taken as linear in F), or none when
    the band does not reach F_LOCK."""
    if not lo <= F_LOCK <= hi:
        return []
    fm = enc.fine_max(table, b)
    mid = round((F_LOCK - lo) / (hi - lo) * fm)
    first = min(max(0, mid - WINDOW // 2), max(0, fm - WINDOW))
    return list(range(first, min(fm, first + WINDOW) + 1))


def fmax_only(header, netlist, vdd, work, proc):
    """Band 15 at its fine maximum, the one row of the drawn ring's own configuration, from the band's
    ends as the whole bench reads them."""
    band = enc.BANDS - 1
    try:
        ends = band_ends(header, netlist, [band], ringsim.F0_EST.get(proc, 120e6), vdd, work, NPER_ENDS,
                         "fmax")
    except RuntimeError as err:
        print(f"ring: {err}", file=sys.stderr)
        return 1
    print(f"fmax_mhz = {ends[band][1] / 1e6:.2f}")
    return 0


def lsb_mode():
    """--lsb: the 600 MHz windows alone, every word's step printed (make ring-lsb), in place of the
    carries that the rows read."""
    return "--lsb" in sys.argv[1:]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "tt_025C_1v80")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    proc = os.environ.get("SIGNOFF_PROCESS", corner[:2])
    if "--fmax" in sys.argv[1:]:
        return fmax_only(header, netlist, vdd, work, proc)
    sample = os.environ.get("SIGNOFF_SEED", "").strip() != ""
    lsb_only = lsb_mode()
    table = enc.load_table()
    t0 = time.time()
    f0 = ringsim.F0_EST.get(proc, 120e6)

    # band ends
    try:
        if sample:
            ends = sample_bands(header, netlist, f0, vdd, work)
        else:
            ends = band_ends(header, netlist, list(range(enc.BANDS)), f0, vdd, work, NPER_ENDS, "ends")
    except RuntimeError as err:
        print(f"ring: {err}", file=sys.stderr)
        return 1
    for b in sorted(ends):
        print(f"band {b:2d}: {ends[b][0] / 1e6:8.2f} .. {ends[b][1] / 1e6:8.2f} MHz")
    if not sample:
        lo = [ends[b][0] for b in range(enc.BANDS)]
        hi = [ends[b][1] for b in range(enc.BANDS)]
        ov = []
        for b in range(enc.BANDS - 1):
            if in_range(min(lo[b + 1], hi[b]), max(lo[b + 1], hi[b])):
                ov.append(((hi[b] - lo[b + 1]) / (lo[b + 1] - lo[b]) * 100, b))
        if not ov:
            print("ring: no band seam lies in 300..600 MHz", file=sys.stderr)
            return 1

    # carries and 600 MHz windows, one run a band with each line pattern once and in rising F
    bands = [b for b in sorted(ends) if in_range(*ends[b])]
    jobs, keys = [], []
    for b in bands:
        lo_b, hi_b = ends[b]
        fm = enc.fine_max(table, b)
        carries = [] if lsb_only else enc.transitions(table, b, SAMPLE_CARRY_RANK if sample else CARRY_RANK)
        near = window(table, b, lo_b, hi_b) if lsb_only else []
        if not carries and not near:
            continue
        want = set(near)
        for F in carries:
            want.update((F, F + 1))
        first = {}
        for F in sorted(want):
            first.setdefault(tuple(enc.ctrl_lines(table, b, F)), F)
        Fs = sorted(first.values())
        codes = [enc.ctrl_lines(table, b, F) for F in Fs]
        guesses = [GUESS / (lo_b + (hi_b - lo_b) * F / fm) for F in Fs]
        jobs.append((codes, guesses, 1.0 / max(hi_b, lo_b)))
        keys.append((b, carries, near))
    try:
        res = ringsim.band_periods(header, netlist, jobs, vdd, work, procs=1, tag="steps", nper=NPER,
                                   spare=SPARE, steps=STEPS)
    except RuntimeError as err:
        print(f"ring: {err}", file=sys.stderr)
        return 1
    f = {}
    npat = 0
    for (b, _, _), (codes, _, _), ps in zip(keys, jobs, res):
        bad = [k for k, p in enumerate(ps) if p is None]
        if bad:
            print(f"ring: no steady oscillation at band {b}, line patterns {bad[:10]}", file=sys.stderr)
            return 1
        for code, p in zip(codes, ps):
            f[(b, tuple(code))] = 1.0 / p
        npat += len(ps)

    def freq(b, F):
        return f[(b, tuple(enc.ctrl_lines(table, b, F)))]

    def step(b, F):
        return (freq(b, F + 1) - freq(b, F)) / freq(b, F + 1) * 100

    steps, lsb = [], []
    for b, carries, near in keys:
        Fs = sorted(set(carries) | set(near[:-1]))
        steps += [(step(b, F), b, F) for F in Fs]
        if near:
            w = [step(b, F) for F in near[:-1]]
            lsb.append((b, near[0], near[-1], w))
    if not steps:
        print("ring: the bands over 300..600 MHz have no step to measure", file=sys.stderr)
        return 1
    worst = max(steps, key=lambda x: abs(x[0]))
    least = min(steps)
    for b in sorted({x[1] for x in steps}):
        sb = max((x for x in steps if x[1] == b), key=lambda x: abs(x[0]))
        lb = min(x for x in steps if x[1] == b)
        print(f"band {b:2d}: largest step {sb[0]:+.3f}% at fine {sb[2]} -> {sb[2] + 1}, "
              f"least {lb[0]:+.3f}% at fine {lb[2]} -> {lb[2] + 1}")
    for b, F0, F1, w in lsb:
        print(f"band {b:2d}, fine {F0}..{F1} (600 MHz window, {freq(b, F0) / 1e6:.2f} .. "
              f"{freq(b, F1) / 1e6:.2f} MHz): steps median {statistics.median(w):.4f}%, "
              f"least {min(w):+.4f}%, largest {max(w):+.4f}%")
        if lsb_only:
            for F in range(F0, F1):
                print(f"band {b:2d}, fine {F} -> {F + 1}: {freq(b, F) / 1e6:.3f} MHz, step {step(b, F):+.4f}%")
    print(f"bands measured for steps: {bands}; {len(steps)} steps, {npat} line patterns")
    if not sample:
        least_ov = min(ov)
        print(f"least overlap at the seam of bands {least_ov[1]} and {least_ov[1] + 1}")
    print(f"largest step at band {worst[1]}, fine {worst[2]} -> {worst[2] + 1}")
    print(f"least step {least[0]:+.4f}% at band {least[1]}, fine {least[2]} -> {least[2] + 1} "
          f"({'monotonic' if least[0] >= 0 else 'not monotonic'} over the measured steps)")
    print(f"run time {time.time() - t0:.0f} s (wall, one ngspice process at a time)")
    if not sample:
        print(f"fmin_mhz = {lo[0] / 1e6:.2f}")
        print(f"fmax_mhz = {hi[-1] / 1e6:.2f}")
        print(f"overlap_pct = {least_ov[0]:.1f}")
    print(f"fine_step_pct = {abs(worst[0]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
