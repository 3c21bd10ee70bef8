#!/bin/sh
# the Icarus reset test as a fault's own test: it fails on any output bit unknown after reset
set -u
cd "$(dirname "$0")/../.."
line=$(sh tests/rtl/reset_test.sh) || exit 2
echo "$line"
[ "$line" = "reset_unknowns = 0" ]
