#!/usr/bin/env bash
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
run bench_measures python3 -m unittest discover -s tests/bench
run model_tests python3 model/tests/run.py
run fault_patches bash tests/faults/apply.sh
echo "tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
