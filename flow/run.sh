#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME is unset: set it to the flow folder of OpenROAD-flow-scripts}
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
orfs=$work/orfs
results=$orfs/results/ihp-sg13g2/sorvane_ctrl/base
logs=$orfs/logs/ihp-sg13g2/sorvane_ctrl/base
libs=$flow_home/platforms/ihp-sg13g2/lib

# stock flow, synthesis to the routed layout
rm -rf "$orfs"
mkdir -p "$orfs"
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi

# detailed-route violations
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json")
echo "route_violations = $violations"

# slack at each corner from the extracted layout
timing() {
    local corner=$1 library=$2 output
    output=$(CORNER=$corner CORNER_LIB=$libs/$library RESULTS_DIR=$results SDC_FILE=$root/flow/constraint.sdc \
        REPORT_DIR=$work openroad -no_init -no_splash -exit "$root/flow/timing.tcl" 2>&1 | tee "$work/timing_$corner.log")
    for check in setup hold; do
        grep -E "^${check}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" <<< "$output" || {
            echo "no $check slack at the $corner corner, see $work/timing_$corner.log" >&2
            return 1
        }
    done
}
timing slow sg13g2_stdcell_slow_1p08V_125C.lib
timing fast sg13g2_stdcell_fast_1p32V_m40C.lib
