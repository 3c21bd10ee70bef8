#!/bin/sh
# the prescaler's ratio at 600 MHz (tt) as a fault's own test: every Q period must be 8 input periods
set -u
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > "$work/.spiceinit"
root=$(pwd)
out=$(cd "$work" && sed "s#include benches/#include $root/benches/#; s#include cells/#include $root/cells/#" \
  "$root/benches/blocks/div8_ratio.sp" > deck.sp && ngspice -b deck.sp 2>&1) || { echo "ngspice failed"; exit 2; }
ratio=$(printf '%s\n' "$out" | sed -n 's/^ratio_600mhz = \([-0-9.e+]*\).*/\1/p')
[ -n "$ratio" ] || { echo "no ratio_600mhz in the run"; exit 2; }
echo "ratio_600mhz = $ratio"
if python3 -c "import sys; sys.exit(0 if abs(float('$ratio') - 8) < 0.04 else 1)"; then
  echo "div8_ratio_off = 0"
else
  echo "div8_ratio_off = 1"; exit 1
fi
