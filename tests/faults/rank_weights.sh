#!/bin/sh
# the ring's fine ranks 0 to 5 against the encoder table at the tt lock word, on the drawing's extraction,
# as a fault's own test
set -u
cd "$(dirname "$0")/../.."
out=build/faults/rank_weights
make --no-print-directory -B layout > /dev/null || exit 2
signoff extract signoff/posring_dco.toml posring_dco --out "$out/extract" --to "$out" > /dev/null || exit 2
python3 benches/ring/rank_weights.py --netlist "$out/posring_dco.spice"
