#!/usr/bin/env python3
"""The logic's reset test in Icarus, then its cases closed around the model on each corner's committed
tables. A table whose recorded inputs are not the tree's stops the bench before it runs anything."""
import importlib.machinery
import importlib.util
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import printout  # noqa: E402

CASES = os.path.join(ROOT, "build", "model", "posring_cases")
DATA = os.path.join(ROOT, "data")
ENCODER = os.path.join(ROOT, "rtl", "posring_enc_table.json")
CORNERS = ("tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89")
CASE_LINE = re.compile(r"case (\S+): (?:passed (\d+) checks|failed (\d+) of (\d+) checks: .*)")


class Fail(Exception):
    pass


def bench_tables(root):
    """model/bench_tables as a module: it wrote the tables' record of their inputs."""
    path = os.path.join(root, "model", "bench_tables")
    loader = importlib.machinery.SourceFileLoader("bench_tables", path)
    spec = importlib.util.spec_from_loader("bench_tables", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


def stale_tables(root=ROOT):
    """{file: how it is stale}, for every committed table (each corner's, and the ring's period over
    temperature) whose recorded inputs are not the tree's."""
    made = bench_tables(root)
    out = {}
    for corner in CORNERS + ("temperature",):
        name = "model_temperature.txt" if corner == "temperature" else f"model_tables_{corner}.txt"
        path = os.path.join(root, "data", name)
        if not os.path.exists(path):
            raise Fail(f"{os.path.relpath(path, root)} is missing (make model-tables)")
        if not made.recorded(path):
            out[os.path.relpath(path, root)] = "records none of its inputs"
            continue
        differ = made.stale_inputs(root, path, corner)
        if differ:
            out[os.path.relpath(path, root)] = "was made from another " + ", ".join(differ)
    return out


def reset_unknowns():
    run = subprocess.run(["sh", os.path.join(ROOT, "tests", "rtl", "reset_test.sh")],
                         capture_output=True, text=True, timeout=600)
    sys.stdout.write(run.stderr)
    found = re.fullmatch(r"reset_unknowns = (\d+)\s*", run.stdout)
    if run.returncode != 0 or not found:
        raise Fail(f"the reset test did not run to its result: {run.stdout.strip()!r}")
    return int(found.group(1))


def parse_cases(text):
    """(failed checks, cases run to the end) from posring_cases' output, its totals checked against its
    case lines; a line it does not read fails."""
    failed, count, totals = 0, 0, {}
    for ln in text.splitlines():
        if ln.startswith("#"):
            continue
        m = CASE_LINE.fullmatch(ln)
        if m:
            count += 1
            failed += int(m.group(3) or 0)
            continue
        m = re.fullmatch(r"(failures|cases) = (\d+)", ln)
        if not m:
            raise Fail(f"posring_cases printed a line the bench does not read: {ln!r}")
        totals[m.group(1)] = int(m.group(2))
    if totals != {"failures": failed, "cases": count}:
        raise Fail(f"posring_cases' totals {totals} do not match its case lines ({failed} failures, {count} cases)")
    return failed, count


def cases():
    if not os.access(CASES, os.X_OK):
        raise Fail(f"{CASES} is not built (make model)")
    t0 = time.time()
    run = subprocess.run([CASES, "--data", DATA, "--encoder", ENCODER], capture_output=True, text=True, cwd=ROOT)
    if run.returncode != 0:
        raise Fail(f"posring_cases stopped (rc {run.returncode}): {run.stderr.strip()[-600:]}")
    failed, count = parse_cases(run.stdout)
    for ln in run.stdout.splitlines():
        if not ln.startswith(("failures", "cases")):
            print(ln if ln.startswith("#") else "# " + ln)
    print(f"# logic: {count} cases around the model in {time.time() - t0:.0f} s wall")
    return failed, count


def main():
    stale = stale_tables()
    if stale:
        raise Fail("stale model tables (make model-tables): " +
                   "; ".join(f"{path} {why}" for path, why in stale.items()))
    unknowns = reset_unknowns()
    failed, count = cases()
    printout.show({"reset_unknowns": unknowns, "failures": failed, "cases": count})
    return 0


if __name__ == "__main__":
    printout.run(main, "logic bench", (Fail, subprocess.TimeoutExpired))
