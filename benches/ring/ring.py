#!/usr/bin/env python3
"""posring_dco's tuning range and fine resolution at one corner.

The fine word is split greedily into coarse ranks 3 to 8 and a count u of the tracking bank's 36 units.
Between two words of one coarse pattern the step is one more fast unit. At a carry the pattern changes
and u steps back by the weight that the new pattern adds in the encoder table, so the step there is one
unit plus the table's error against the ring over every rank that changes. That error grows with the
weight that changes, because the coarse cells' savings move against the unit's from band to band and
corner to corner in proportion to their weight, and a carry into rank 7 or 8 changes the most. Inside a
pattern each step is one more unit, every unit alike, and a unit's share of the period is largest at a
band's top coarse pattern (every coarse rank off the ring), which the band's last 36 words hold. In
every band that holds part of 300 to 600 MHz the bench therefore reads
  - every carry into coarse rank 7 or 8,
  - the top word's last unit step,
and then, in the band where that unit step read largest, every unit step of its top pattern. The steps
run at 100 time steps a period over three periods, because a unit (about 0.05% of f) is under the
scatter of the 50-step runs that give the band ends. A mismatch sample feeds only fine_step_mismatch:
it measures the ends of the bands near 300 to 600 MHz and then the same carries and top unit steps.
A unit's own mismatch moves its step by up to about 30% of the bank's median, which keeps it under
the largest carries, and ring_lsb reads every unit at the lock codes over the samples.

--lsb (bench ring_lsb) reads the bank where the loop locks instead: for N = 12, 18 and 24 the band that
the band search picks, the coarse pattern of the word just slow of N x 25 MHz, and there every unit step;
then each band's coarse weights in units and the two conditions that size the bank (benches/ring/bank.py).
"""
import math
import os
import statistics
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import bank  # noqa: E402
import ringsim  # noqa: E402

enc = ringsim.lib_path()

F_LO, F_HI = 300e6, 600e6
FREF = 25e6
LOCK_N = (12, 18, 24)
CARRY_RANK = 7           # carries that turn on this rank or above are read in every band
NPER = 3                 # periods measured a code in the step runs, as ring_lsb reads the unit steps
STEPS = 100              # time steps a period in the step runs
NPER_ENDS = 5            # periods measured at each band end (the range and overlap figures)
GUESS = 1.03             # a code's run length: this times the period linear in f between the band's ends
SPARE = 1.1              # periods of margin a code (ringsim), so a period up to 6% over the linear one fits
MARGIN = 0.01            # a search trial this far from N x fref in the band's model is decided without a run
# bounds on a band's ends against the ladder estimate (F0_EST, LADDER), wider than any corner's table
# in data/. They set the end runs' lengths and time step, and the bands a sample measures.
LO_MIN, HI_MIN, HI_MAX = 0.85, 0.95, 1.55
RATIO_LO, RATIO_HI = 0.5, 1.5   # the unit steps at a lock code against the bank's median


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


def sample_bands(header, netlist, f0, vdd, work, nper=2, also=()):
    """Ends of the bands that may hold part of 300..600 MHz, widened until the measured set is
    bounded by a band outside the range (or the ladder's end) on either side, and of the bands in also."""
    fe = [f0 * ringsim.LADDER ** b for b in range(enc.BANDS)]
    todo = sorted(set(b for b in range(enc.BANDS) if in_range(LO_MIN * fe[b], HI_MAX * fe[b])) | set(also))
    ends = {}
    while todo:
        ends.update(band_ends(header, netlist, todo, f0, vdd, work, nper, f"ends{len(ends)}_"))
        hit = [b for b in ends if in_range(*ends[b])]
        if not hit:
            raise RuntimeError("no band holds part of 300..600 MHz")
        todo = [b for b in (min(hit) - 1, max(hit) + 1) if 0 <= b < enc.BANDS and b not in ends]
    return ends


def carry_rank(table, band, F):
    """The highest coarse rank that the step F -> F + 1 turns on, or None when the pattern holds."""
    a, _ = enc.split(table, band, F)
    b, _ = enc.split(table, band, F + 1)
    changed = [r for r, x, y in zip(enc.COARSE_RANKS, a, b) if x != y]
    return max(changed) if changed else None


def heavy_carries(table, band, least_rank):
    return [F for F in enc.carries(table, band) if carry_rank(table, band, F) >= least_rank]


def position(table, band, mask, u):
    """The fine word a pattern stands at, for its run's length."""
    return sum(w for i, w in enumerate(table["weights"][band]) if (mask >> i) & 1) + u


def pattern_of(table, band, F):
    coarse, u = enc.split(table, band, F)
    return bank.mask_of(coarse), u


def plan_steps(table, bands, least_rank):
    """{band: [(kind, label, (mask, u) from, (mask, u) to)]}: every carry into least_rank or above and
    the top word's last unit step, in each band."""
    plan = {}
    for b in bands:
        fm = enc.fine_max(table, b)
        steps = [("unit", f"fine {fm - 1} -> {fm}", pattern_of(table, b, fm - 1), pattern_of(table, b, fm))]
        for F in heavy_carries(table, b, least_rank):
            r = carry_rank(table, b, F)
            steps.append(("carry", f"fine {F} -> {F + 1} (carry into rank {r})", pattern_of(table, b, F),
                          pattern_of(table, b, F + 1)))
        plan[b] = steps
    return plan


def plan_bank(table, band):
    """Every unit step at the band's top coarse pattern, its last 36 words."""
    top = enc.fine_max(table, band) - enc.UNITS
    return [("unit", f"fine {top + u} -> {top + u + 1} (unit {u})", (bank.ALL, u), (bank.ALL, u + 1))
            for u in range(enc.UNITS)]


def step_pct(f_from, f_to):
    return (f_to - f_from) / f_to * 100


def largest(steps):
    """The step of largest size among (value, ...) tuples, the first of equal sizes."""
    if not steps:
        raise ValueError("no steps")
    return max(steps, key=lambda x: abs(x[0]))


def run_patterns(header, netlist, vdd, work, table, wanted, ends, tag, nper=NPER, steps=STEPS, procs=1):
    """[[f, ...], ...] for wanted [(band, [(mask, u), ...]), ...], one chained run an entry in the
    order given. A run's time step is a steps-th of the shortest period that its patterns' places in the
    band (f linear in the word between the band's ends) lead to expect, less 5%."""
    jobs = []
    for b, pats in wanted:
        lo, hi = ends[b]
        fm = enc.fine_max(table, b)
        expect = [lo + (hi - lo) * min(1.0, position(table, b, m, u) / fm) for m, u in pats]
        codes = [enc.lines_of(b, bank.mask_bits(m), u) for m, u in pats]
        jobs.append((codes, [GUESS / x for x in expect], 1.0 / (1.05 * max(expect))))
    res = ringsim.band_periods(header, netlist, jobs, vdd, work, procs=procs, tag=tag, nper=nper,
                               spare=SPARE, steps=steps)
    out = []
    for (b, pats), ps in zip(wanted, res):
        bad = [p for p, x in zip(pats, ps) if x is None]
        if bad:
            raise RuntimeError(f"no steady oscillation at band {b}, (coarse, u) {bad[:6]}")
        out.append([1.0 / x for x in ps])
    return out


def measure_patterns(header, netlist, vdd, work, table, wanted, ends, tag, nper=NPER, steps=STEPS):
    """{(band, mask, u): f} for wanted as run_patterns takes it, each pattern of an entry once."""
    once = []
    for b, pats in wanted:
        seen = []
        for p in pats:
            if p not in seen:
                seen.append(p)
        once.append((b, seen))
    res = run_patterns(header, netlist, vdd, work, table, once, ends, tag, nper, steps)
    return {(b,) + p: x for (b, pats), fs in zip(once, res) for p, x in zip(pats, fs)}


def read_steps(plan, f):
    """[(step %, band, kind, label)] from a plan and the measured frequencies."""
    out = []
    for b, steps in plan.items():
        for kind, label, p0, p1 in steps:
            out.append((step_pct(f[(b,) + p0], f[(b,) + p1]), b, kind, label))
    return out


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


def seam_overlaps(ends):
    """[(overlap in % of the step, lower band)] for every seam that lies in 300..600 MHz: the lower band's
    top less the upper band's base, over the upper band's base less the lower band's."""
    ov = []
    for b in sorted(ends):
        if b + 1 not in ends:
            continue
        lo0, hi0, lo1 = ends[b][0], ends[b][1], ends[b + 1][0]
        if in_range(min(lo1, hi0), max(lo1, hi0)):
            ov.append(((hi0 - lo1) / (lo1 - lo0) * 100, b))
    return ov


def ends_main(header, netlist, vdd, work, proc):
    """--ends (bench ring_ends): the band ends alone, at the nominal run's NPER_ENDS, with the range and
    every seam's overlap, for sweeps over the specification's supply and temperature."""
    ends = sample_bands(header, netlist, ringsim.F0_EST.get(proc, 120e6), vdd, work, NPER_ENDS,
                        also=(0, enc.BANDS - 1))
    for b in sorted(ends):
        print(f"band {b:2d}: {ends[b][0] / 1e6:8.2f} .. {ends[b][1] / 1e6:8.2f} MHz")
    ov = seam_overlaps(ends)
    if not ov:
        raise RuntimeError("no band seam lies in 300..600 MHz")
    for x, b in ov:
        print(f"seam of bands {b} and {b + 1}: overlap {x:.1f}% of the step")
    least_ov = min(ov)
    print(f"least overlap at the seam of bands {least_ov[1]} and {least_ov[1] + 1}")
    print(f"fmin_mhz = {ends[0][0] / 1e6:.2f}")
    print(f"fmax_mhz = {ends[enc.BANDS - 1][1] / 1e6:.2f}")
    print(f"overlap_pct = {least_ov[0]:.1f}")


def steps_main(header, netlist, vdd, work, proc, sample):
    table = enc.load_table()
    f0 = ringsim.F0_EST.get(proc, 120e6)

    # band ends: a sample's at 2 periods; the nominal run's at NPER_ENDS, and band 0's and the top band's
    # for the range, but not those of the bands below 300 MHz that no figure reads (make ring-tables
    # measures every band)
    if sample:
        ends = sample_bands(header, netlist, f0, vdd, work)
    else:
        ends = sample_bands(header, netlist, f0, vdd, work, NPER_ENDS, also=(0, enc.BANDS - 1))
    for b in sorted(ends):
        print(f"band {b:2d}: {ends[b][0] / 1e6:8.2f} .. {ends[b][1] / 1e6:8.2f} MHz")
    ov = []
    if not sample:
        ov = seam_overlaps(ends)
        if not ov:
            raise RuntimeError("no band seam lies in 300..600 MHz")

    # the carries and the top unit step in every band, then the whole bank where that step read largest
    bands = [b for b in sorted(ends) if in_range(*ends[b])]
    plan = plan_steps(table, bands, CARRY_RANK)
    wanted = [(b, [p for _, _, p0, p1 in plan[b] for p in (p0, p1)]) for b in bands]
    f = measure_patterns(header, netlist, vdd, work, table, wanted, ends, "steps")
    steps = read_steps(plan, f)
    sweep = None
    if not sample:
        sweep = largest([x for x in steps if x[2] == "unit"])[1]
        whole = {sweep: plan_bank(table, sweep)}
        f.update(measure_patterns(header, netlist, vdd, work, table,
                                  [(sweep, [p for _, _, p0, p1 in whole[sweep] for p in (p0, p1)])], ends, "bank"))
        steps += read_steps(whole, f)

    worst = largest(steps)
    least = min(steps)
    for b in bands:
        mine = [x for x in steps if x[1] == b]
        big, small = largest(mine), min(mine)
        print(f"band {b:2d}: largest step {big[0]:+.4f}% at {big[3]}, least {small[0]:+.4f}% at {small[3]}")
    if sweep is not None:
        units = [x for x in steps if x[1] == sweep and "(unit " in x[3]]
        med = statistics.median(x[0] for x in units)
        big, small = max(units), min(units)
        print(f"band {sweep:2d}, whole bank at the top coarse pattern: median unit step {med:.4f}%, least "
              f"{small[0]:+.4f}% ({small[0] / med:.2f} of the median, {small[3]}), largest {big[0]:+.4f}% "
              f"({big[0] / med:.2f}, {big[3]})")
    print(f"bands measured for steps: {bands}; {len(steps)} steps, {len(f)} line patterns")
    if ov:
        least_ov = min(ov)
        print(f"least overlap at the seam of bands {least_ov[1]} and {least_ov[1] + 1}")
    print(f"largest step at band {worst[1]}, {worst[3]}")
    print(f"least step {least[0]:+.4f}% at band {least[1]}, {least[3]} "
          f"({'monotonic' if least[0] > 0 else 'not monotonic'} over the measured steps)")
    if not sample:
        print(f"fmin_mhz = {ends[0][0] / 1e6:.2f}")
        print(f"fmax_mhz = {ends[enc.BANDS - 1][1] / 1e6:.2f}")
        print(f"overlap_pct = {least_ov[0]:.1f}")
    print(f"fine_step_pct = {abs(worst[0]):.3f}")


# ---- --lsb: the bank at the lock codes, and the sizing conditions in every band ----

def band_search(tops, n):
    """The band the logic's band search stops at: the first, upward from band 0, whose top word reaches
    N x fref (rtl/posring_bandcal.sv), or None when none does."""
    for b in sorted(tops):
        if tops[b] >= n * FREF:
            return b
    return None


def model_f(model, weights, F):
    coarse, u = enc.split({"weights": [weights] * enc.BANDS}, 0, F)
    return 1.0 / model.period(bank.mask_of(coarse), u)


def search_step(search, bit, top, f_trial, target):
    """One decision of the logic's fine search (rtl/posring_bandcal.sv): the trial word sets its bit
    when it is still slow enough (f at or under target); a trial over the band's top word is skipped."""
    trial = search | (1 << bit)
    if trial > top:
        return search
    return trial if f_trial <= target else search


def ratio_summary(steps):
    """(median, (ratio, index) of the least, (ratio, index) of the largest, one sign) of a list of steps."""
    if not steps:
        raise ValueError("no unit steps")
    med = statistics.median(steps)
    if med == 0:
        raise ValueError("the median unit step is zero")
    ratios = [s / med for s in steps]
    lo = min(range(len(ratios)), key=lambda k: ratios[k])
    hi = max(range(len(ratios)), key=lambda k: ratios[k])
    one_sign = all(s > 0 for s in steps) or all(s < 0 for s in steps)
    return med, (ratios[lo], lo), (ratios[hi], hi), one_sign


def lsb_main(header, netlist, vdd, work, proc):
    table = enc.load_table()
    f0 = ringsim.F0_EST.get(proc, 120e6)

    # every band's ends, then its base pattern, the bank all fast and each coarse rank alone
    ends = band_ends(header, netlist, list(range(enc.BANDS)), f0, vdd, work, 2, "ends")
    pats = bank.patterns(groups=False, middle=False, top=False, again=False)
    wanted = [(b, [(m, u) for _, m, u in pats]) for b in range(enc.BANDS)]
    f = measure_patterns(header, netlist, vdd, work, table, wanted, ends, "bands", nper=2)
    models = {b: bank.BandModel({n: 1.0 / f[(b, m, u)] for n, m, u in pats}, pats) for b in range(enc.BANDS)}
    tops = {b: ends[b][1] for b in ends}

    # every band's coarse ranks in units and the two conditions
    met = True
    for b in range(enc.BANDS):
        m = models[b]
        weights = m.weights()
        cond = bank.conditions(weights, m.neighbour_steps(), m.drift_units())
        met &= cond["a"] and cond["b"]
        c = cond["step_at"]
        print(f"band {b:2d}: {ends[b][0] / 1e6:.2f} .. {ends[b][1] / 1e6:.2f} MHz, unit {m.unit_pct(0, 0):.4f}% "
              f"of f at the base; coarse ranks 3..8 weigh {' '.join(f'{w:.2f}' for w in weights)} units; "
              f"largest neighbouring coarse step {cond['largest_step']:+.2f} units (pattern {c} -> {c + 1}); "
              f"nap guard {cond['guard']:.2f} units (D {cond['guard'] - bank.NAP_BOUND:.2f}); "
              f"(a) least room {cond['least_room']:.2f} units at rank {cond['rank_least_room']}, "
              f"{'met' if cond['a'] else 'missed'}; (b) needs {cond['need']:.2f} of {enc.UNITS} units, "
              f"{'met' if cond['b'] else 'missed'}")

    # the lock codes: the band search, then the fine search bit by bit as the logic makes it, each trial
    # measured unless the band's model puts it more than MARGIN away from N x fref
    found = {}
    for n in LOCK_N:
        b = band_search(tops, n)
        if b is None:
            raise RuntimeError(f"no band's top word reaches {n} x 25 MHz")
        found[n] = {"band": b, "F": 0, "measured": 0}
    for bit in reversed(range(enc.FINE_BITS)):
        wanted, ask = [], []
        for n in LOCK_N:
            b, F = found[n]["band"], found[n]["F"]
            trial = F | (1 << bit)
            if trial > enc.fine_max(table, b):
                continue
            guess = model_f(models[b], table["weights"][b], trial)
            if abs(guess / (n * FREF) - 1) > MARGIN:
                found[n]["F"] = search_step(F, bit, enc.fine_max(table, b), guess, n * FREF)
            else:
                wanted.append((b, [pattern_of(table, b, trial)]))
                ask.append((n, trial))
        if wanted:
            f = measure_patterns(header, netlist, vdd, work, table, wanted, ends, f"search{bit}_", nper=3)
            for n, trial in ask:
                b = found[n]["band"]
                found[n]["F"] = search_step(found[n]["F"], bit, enc.fine_max(table, b),
                                            f[(b,) + pattern_of(table, b, trial)], n * FREF)
                found[n]["measured"] += 1
    wanted = [(found[n]["band"], [pattern_of(table, found[n]["band"], found[n]["F"] + k) for k in (0, 1)])
              for n in LOCK_N]
    f = measure_patterns(header, netlist, vdd, work, table, wanted, ends, "found", nper=3)
    for n in LOCK_N:
        b, F = found[n]["band"], found[n]["F"]
        found[n]["fa"], found[n]["fb"] = (f[(b,) + pattern_of(table, b, F + k)] for k in (0, 1))

    # every unit step at each lock code's coarse pattern
    for n in LOCK_N:
        found[n]["mask"] = pattern_of(table, found[n]["band"], found[n]["F"])[0]
    # six periods a code: at three, ff's N = 12 code (band 4) read its unit steps with a scatter of about
    # 0.3 of the median that moved with the runs' layout (unit 30 at 1.51 and at 1.32 of the median in
    # two layouts), and at six within 0.86 to 1.18
    wanted = [(found[n]["band"], [(found[n]["mask"], u) for u in range(enc.UNITS + 1)]) for n in LOCK_N]
    f = measure_patterns(header, netlist, vdd, work, table, wanted, ends, "units", nper=6)

    ok = True
    for n in LOCK_N:
        b, F, mask = found[n]["band"], found[n]["F"], found[n]["mask"]
        ranks = [r for i, r in enumerate(enc.COARSE_RANKS) if (mask >> i) & 1]
        print(f"N = {n}: band {b} (top word {tops[b] / 1e6:.2f} MHz), fine search to fine {F} "
              f"({found[n]['measured']} of its trials run): {found[n]['fa'] / 1e6:.3f} MHz, fine {F + 1} "
              f"{found[n]['fb'] / 1e6:.3f} MHz, against {n * 25} MHz; coarse pattern {mask} "
              f"(ranks high: {' '.join(map(str, ranks)) or 'none'}), u = {pattern_of(table, b, F)[1]}")
        fu = [f[(b, mask, u)] for u in range(enc.UNITS + 1)]
        steps = [step_pct(fu[u], fu[u + 1]) for u in range(enc.UNITS)]
        med, (rlo, ilo), (rhi, ihi), one_sign = ratio_summary(steps)
        for u, x in enumerate(steps):
            print(f"N = {n}, band {b}, coarse {mask}, unit {u} -> {u + 1}: {fu[u] / 1e6:.3f} MHz, "
                  f"step {x:+.4f}% ({x / med:.2f} of the median)")
        within = RATIO_LO <= rlo and rhi <= RATIO_HI and one_sign
        ok &= within
        print(f"N = {n}: median unit step {med:+.4f}%, least {rlo:.2f} of the median (unit {ilo} -> {ilo + 1}, "
              f"{'+' if steps[ilo] > 0 else '-'}), largest {rhi:.2f} (unit {ihi} -> {ihi + 1}, "
              f"{'+' if steps[ihi] > 0 else '-'}), {'one sign' if one_sign else 'both signs'}; "
              f"{'within' if within else 'outside'} {RATIO_LO} to {RATIO_HI} of the median")
        print(f"unit_step_median_pct_n{n} = {med:.4f}")
        print(f"unit_step_least_ratio_n{n} = {rlo:.3f}")
        print(f"unit_step_largest_ratio_n{n} = {rhi:.3f}")

    print(f"unit_steps_within = {int(ok)}")
    print(f"bank_conditions_met = {int(met)}")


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
    t0 = time.time()
    try:
        if "--lsb" in sys.argv[1:]:
            lsb_main(header, netlist, vdd, work, proc)
        elif "--ends" in sys.argv[1:]:
            ends_main(header, netlist, vdd, work, proc)
        else:
            steps_main(header, netlist, vdd, work, proc, sample)
    except (RuntimeError, ValueError) as err:
        print(f"ring: {err}", file=sys.stderr)
        return 1
    print(f"run time {time.time() - t0:.0f} s (wall, one ngspice process at a time)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
