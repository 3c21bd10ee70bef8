#!/bin/sh
# the ring's fine ranks 0 to 5 against the encoder table at the tt lock word, as a fault's own test
set -u
cd "$(dirname "$0")/../.."
python3 benches/ring/rank_weights.py
