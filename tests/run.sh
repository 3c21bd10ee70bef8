#!/usr/bin/env bash
# posring's own tests (the part of `make test` before sign-off): the logic's lint, synthesis and
# self-checking benches (tests/rtl/run.sh), and the co-simulated logic inside ngspice
# (tests/rtl/cosim_check.py). Prints "tests: N passed, M failed" and fails on any failure.
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0
run() {  # name, command...
  local name=$1; shift
  if "$@" > "build/tests/$name.log" 2>&1; then passed=$((passed + 1)); echo "PASS $name"
  else failed=$((failed + 1)); echo "FAIL $name (build/tests/$name.log)"; tail -5 "build/tests/$name.log"; fi
}
mkdir -p build/tests
run rtl sh tests/rtl/run.sh
run cosim_check python3 tests/rtl/cosim_check.py
echo "tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
