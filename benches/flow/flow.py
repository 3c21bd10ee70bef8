#!/usr/bin/env python3
"""Flow bench: flow/run.sh on the logic, then its routed DRC report, its antenna check and the worst
slack at each of its corners, as violations, setup_slack_ns and hold_slack_ns."""
import json
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
STEM = os.path.join("sky130hd", "posring_ctrl", "base")
CORNERS = ("slow", "fast")
SLACK = re.compile(r"worst slack (max|min) (\S+)$")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")


class Fail(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise Fail(f"{os.path.relpath(path, ROOT)} is missing")
    with open(path) as handle:
        return handle.read()


def drc_markers(text):
    """Markers of the detailed router's last DRC report (an empty report is a clean route)."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise Fail(f"5_route_drc.rpt: a line the bench does not read: {line!r}")
    return count


def antenna_nets(text):
    """Nets of the route's last antenna check (the one after its repairs)."""
    found = [int(m.group(1)) for m in map(ANTENNA.search, text.splitlines()) if m]
    if not found:
        raise Fail("5_2_route.log: no antenna check")
    return found[-1]


def corner_slacks(text):
    """{corner: {"max": ns, "min": ns}} from the flow script's corner report."""
    slacks, corner = {}, None
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("corner "):
            corner = line.split()[1]
            slacks[corner] = {}
            continue
        m = SLACK.match(line.strip())
        if not m or corner is None:
            raise Fail(f"7_corners.rpt: a line the bench does not read: {line!r}")
        slacks[corner][m.group(1)] = float(m.group(2))
    for corner in CORNERS:
        if set(slacks.get(corner, {})) != {"max", "min"}:
            raise Fail(f"7_corners.rpt: no setup and hold slack for corner {corner}")
    return slacks


def main():
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
    work = os.path.join(base, "flow")
    log = os.path.join(base, "flow.log")
    t0 = time.time()
    env = dict(os.environ, FLOW_WORK=work)
    with open(log, "w") as out:
        done = subprocess.run(["sh", os.path.join(ROOT, "flow", "run.sh")], cwd=ROOT, env=env,
                              stdout=out, stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise Fail(f"flow/run.sh exited with {done.returncode} (see {log})")

    reports = os.path.join(work, "reports", STEM)
    logs = os.path.join(work, "logs", STEM)
    markers = drc_markers(read(os.path.join(reports, "5_route_drc.rpt")))
    antennas = antenna_nets(read(os.path.join(logs, "5_2_route.log")))
    slacks = corner_slacks(read(os.path.join(reports, "7_corners.rpt")))
    metrics = json.loads(read(os.path.join(logs, "6_report.json")))
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        if key not in metrics:
            raise Fail(f"6_report.json has no {key}")

    for corner in CORNERS:
        print(f"# {corner}: setup {slacks[corner]['max']:.3f} ns, hold {slacks[corner]['min']:.3f} ns")
    print(f"# flow's own worst: setup {metrics['finish__timing__setup__ws']:.3f} ns, "
          f"hold {metrics['finish__timing__hold__ws']:.3f} ns")
    print(f"# routed DRC markers {markers}, nets with antenna violations {antennas}")
    print(f"# flow: {time.time() - t0:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    print(f"violations = {markers + antennas}")
    print(f"setup_slack_ns = {min(s['max'] for s in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(s['min'] for s in slacks.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except Fail as exc:
        print(f"flow bench: {exc}", file=sys.stderr)
        sys.exit(1)
