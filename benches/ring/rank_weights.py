#!/usr/bin/env python3
"""Each low fine rank's step at the typical corner's lock word, in fine LSBs, against its weight in the
encoder table. Exits 1 when a rank lies outside the tolerance and 2 when a run fails.
"""
import argparse
import math
import os
import shutil
import statistics
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "loop"))
import loop  # noqa: E402
import ringsim  # noqa: E402

enc = ringsim.lib_path()

CORNER = "tt_025C_1v80"
RANKS = [0, 1, 2, 3, 4, 5]
NPER, STEPS = 6, 100
F_LOCK = 600e6

# the drawn ring's extraction at tt reads its ranks 0.885 (rank 3) to 1.205 (rank 0) of their weights,
# since the table's weights keep the greedy steps small rather than follow each rank's own step. a
# factor of 1.6 either way leaves a quarter of margin there and fails a rank at twice or half its step
TOLERANCE = 1.6


def off_by(ratio):
    return math.inf if ratio <= 0 else max(ratio, 1 / ratio)


def measure(work, netlist):
    table = enc.load_table()
    p = loop.read_presets(ringsim.parse_corner(CORNER)[2])
    band, word = p["pband"], p["pfine"]
    weights = table["weights"][band]
    lock = enc.ctrl_lines(table, band, word)

    # the lock word between every flipped rank
    codes = [lock]
    for r in RANKS:
        flipped = list(lock)
        flipped[enc.RANK_LINES[r]] ^= 1
        codes += [flipped, lock]

    header = os.path.join(work, "header.spice")
    vdd = ringsim.own_header(CORNER, header)
    period = 1.0 / F_LOCK
    job = (codes, [1.05 * period] * len(codes), period / 1.03)
    res = ringsim.band_periods(header, netlist, [job], vdd, work, procs=1, tag="ranks", nper=NPER,
                               steps=STEPS)[0]
    if None in res:
        raise RuntimeError(f"no steady period at codes {[k for k, p in enumerate(res) if p is None]}")

    # a line high takes its load off the ring, so a step is the period with the line low less the
    # period with it high, each against the mean of the lock readings either side of it
    steps = {}
    for k, r in enumerate(RANKS):
        delta = res[2 * k + 1] - (res[2 * k] + res[2 * k + 2]) / 2
        steps[r] = delta if lock[enc.RANK_LINES[r]] else -delta
    lsb = statistics.median(steps[r] / weights[r] for r in RANKS)
    locks = res[0::2]
    print(f"band {band} word {word}: lock period {statistics.mean(locks) * 1e12:.3f} ps "
          f"(readings within {(max(locks) - min(locks)) * 1e15:.1f} fs), LSB {lsb * 1e15:.1f} fs")
    return {r: (weights[r], steps[r], steps[r] / (weights[r] * lsb)) for r in RANKS}, lock


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True, help="the ring's netlist: the drawing's extraction")
    ap.add_argument("--work", help="folder for the run (default: a temporary folder, removed on success)")
    a = ap.parse_args()
    work = a.work or tempfile.mkdtemp(prefix="rank_weights_")
    os.makedirs(work, exist_ok=True)
    try:
        ranks, lock = measure(work, os.path.abspath(a.netlist))
    except (RuntimeError, OSError, ValueError, KeyError) as err:
        print(f"rank_weights: {err} (runs in {work})")
        return 2

    off = 0
    for r, (weight, step, ratio) in ranks.items():
        bad = off_by(ratio) > TOLERANCE
        off += bad
        print(f"rank {r}: line {'high' if lock[enc.RANK_LINES[r]] else 'low'} at the lock word, weight "
              f"{weight}, step {step * 1e15:.1f} fs, ratio {ratio:.3f}{' outside' if bad else ''}")
    worst = max((ratio for _, _, ratio in ranks.values()), key=off_by)
    print(f"rank_weight_worst = {worst:.3f}")
    print(f"ranks_off_weight = {off}")
    if not a.work:
        shutil.rmtree(work, ignore_errors=True)
    return 1 if off else 0


if __name__ == "__main__":
    sys.exit(main())
