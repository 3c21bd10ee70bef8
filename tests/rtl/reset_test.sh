#!/bin/sh
set -u

ROOT=$(cd "$(dirname "$0")/../.." && pwd)
RTL=${1:-$ROOT/rtl}
B=$ROOT/build/rtl/reset/$(basename "$RTL")
mkdir -p "$B/ivl_inc"

fail() { echo "reset_test: $1" >&2; exit 2; }

# Icarus 13 reads no array parameter: the table's declaration becomes a variable in a copy
sed 's/^localparam \(logic \[[0-9]*:0\] ENC_W \)/\1/' "$RTL/posring_enc_table.svh" \
    > "$B/ivl_inc/posring_enc_table.svh" || fail "no encoder table in $RTL"
grep -q '^logic \[[0-9]*:0\] ENC_W ' "$B/ivl_inc/posring_enc_table.svh" || fail "the table's declaration has a new form"

# the package first: Icarus reads a package only before its first import
[ -f "$RTL/posring_pkg.sv" ] || fail "no posring_pkg.sv in $RTL"
SRCS="$RTL/posring_pkg.sv $(ls "$RTL"/posring_*.sv | grep -v '/posring_pkg\.sv$' | tr '\n' ' ')"

iverilog -g2012 -I"$B/ivl_inc" -I"$RTL" -I"$ROOT/tests/rtl" -s tb_reset -o "$B/tb_reset.vvp" \
    $SRCS "$ROOT/tests/rtl/tb_reset.sv" > "$B/build.log" 2>&1 || fail "did not build (log: $B/build.log)"
vvp -n "$B/tb_reset.vvp" > "$B/run.log" 2>&1 || fail "vvp failed (log: $B/run.log)"

line=$(grep '^reset_unknowns = [0-9][0-9]*$' "$B/run.log") || fail "no result line (log: $B/run.log)"
samples=$(sed -n 's/^reset_samples = \([0-9]*\)$/\1/p' "$B/run.log")
[ "${samples:-0}" -gt 500 ] || fail "too few samples: ${samples:-none}"
echo "$line"
