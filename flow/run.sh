#!/bin/bash
set -euo pipefail

root=$(pwd)
work=$root/build/flow
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/trim_search/base
logs=$work/logs/sky130hd/trim_search/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# STOCK FLOW
# yosys-abc writes its temporary files under TMPDIR.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" EMPAL_ROOT="$root" NUM_CORES=2 >"$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    fail "the OpenROAD flow failed, see build/flow/flow.log"
fi
echo "flow: routed in $(( $(date +%s) - start )) s"
for file in 6_final.v 6_final.spef 6_final.odb; do
    [ -s "$results/$file" ] || fail "$file was not written"
done

# SIGN-OFF TIMING, ONE CORNER AT A TIME
declare -A setup hold
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) liberty=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    log=$work/timing_$corner.log
    LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
        SDC=$root/flow/constraint.sdc sta -no_init -no_splash -exit "$root/flow/timing.tcl" >"$log" 2>&1 \
        || fail "sta failed at the $corner corner, see $log"
    grep -q -E '^(Error|\[ERROR)' "$log" && fail "sta reported an error at the $corner corner, see $log"
    setup[$corner]=$(awk '/^worst slack max / {print $4}' "$log")
    hold[$corner]=$(awk '/^worst slack min / {print $4}' "$log")
    for value in "${setup[$corner]}" "${hold[$corner]}"; do
        [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "unreadable slack '$value' in $log"
    done
    echo "flow: $corner corner, setup slack ${setup[$corner]} ns, hold slack ${hold[$corner]} ns"
done

# FIGURES
worst() { awk -v a="$1" -v b="$2" 'BEGIN {print (a + 0 < b + 0) ? a : b}'; }
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
PY
) || fail "no detailed-route DRC count in $logs/5_2_route.json"

echo "setup_slack_ns = $(worst "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(worst "${hold[slow]}" "${hold[fast]}")"
echo "route_violations = $violations"
