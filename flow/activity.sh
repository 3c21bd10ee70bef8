#!/bin/sh
# The logic's power at 600 MHz out from a simulated locked stretch: the model's settling run at
# N = 24 from the tt preset (band 13, fine 190, benches/presets.sp) on the committed tt tables gives the decisions, Icarus
# replays them on the routed netlist of a flow run, and OpenSTA reads the switching.
# Usage: flow/activity.sh [FLOW_WORK]   (default build/flow; needs build/model/posring_model)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(cd "${1:-$root/build/flow}" && pwd)
results=$work/results/sky130hd/posring_ctrl/base
out=$work/activity
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"

"$root/build/model/posring_model" --tables "$root/data/model_tables_tt_025C_1v80.txt" \
    --encoder "$root/rtl/posring_enc_table.json" --settle --code 13 190 --run-us 37 |
    awk '/^period/ { print $4 }' > "$out/decisions.txt"

# 10 to 35 us: the model's run asks for the restart word's trim with the override codes, and its
# trial naps and the relock after them end by about 8 us; the replayed logic asks for none
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o "$out/activity.vvp" -s activity \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$results/6_final.v" "$root/flow/activity.sv"
vvp -n "$out/activity.vvp" +stream="$out/decisions.txt" +vcd="$out/tracking.vcd" +from_us=10 +to_us=35 |
    grep '^activity:' | tee "$out/activity.log"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    run RUN_SCRIPT="$root/flow/power.tcl" RUN_LOG_NAME_STEM=7_power CORNERS= \
    ACTIVITY_VCD="$out/tracking.vcd"
