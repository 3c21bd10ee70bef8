#!/usr/bin/env python3
"""Logic bench: the Icarus reset test of the whole logic, printing reset_unknowns."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def reset_unknowns():
    run = subprocess.run(["sh", os.path.join(ROOT, "tests", "rtl", "reset_test.sh")],
                         capture_output=True, text=True, timeout=600)
    sys.stdout.write(run.stderr)
    found = re.fullmatch(r"reset_unknowns = (\d+)\s*", run.stdout)
    if run.returncode != 0 or not found:
        raise SystemExit(f"logic: the reset test did not run to its result: {run.stdout.strip()!r}")
    return int(found.group(1))


def main():
    print(f"reset_unknowns = {reset_unknowns()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
