#!/bin/bash
# Stock OpenROAD flow of the control logic
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
run=${1:?usage: flow/run.sh RUN_FOLDER}
mkdir -p "$run"
run=$(cd "$run" && pwd)
flow=${FLOW_HOME:?FLOW_HOME is not set}

# Start afresh, with a copy of the flow's inputs and the RTL in the run folder
rm -rf "$run/inputs" "$run/logs" "$run/objects" "$run/reports" "$run/results"
mkdir -p "$run/inputs/rtl"
cp "$here"/config.mk "$here"/*.sdc "$here"/*.tcl "$run/inputs/"
cp "$root"/rtl/*.sv "$run/inputs/rtl/"

orfs=(make -C "$flow" DESIGN_CONFIG="$run/inputs/config.mk" WORK_HOME="$run" NUM_CORES="${NUM_CORES:-$(nproc)}")

# Run the flow from synthesis to the final report
"${orfs[@]}" finish

# Time the routed block at each corner on its own
for corner in slow fast; do
    echo "Running signoff_sta.tcl, stage 7_sta_$corner"
    STA_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$run/inputs/signoff_sta.tcl" RUN_LOG_NAME_STEM="7_sta_$corner"
done
