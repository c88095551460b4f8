#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
mkdir -p "$run"
results=$run/results/ihp-sg13g2/tcam_encoder/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# stock flow, afresh, run from the run folder so that nothing lands in the kit's flow tree
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
start=$(date +%s)
(cd "$run" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
    NUM_CORES=2 finish) > "$run/flow.log" 2>&1 || { tail -30 "$run/flow.log"; fail "make finish failed, see $run/flow.log"; }
echo "flow run: $(( $(date +%s) - start )) s"

# violations: routing DRC, antennas and the finish report's counts
python3 - "$run/logs/ihp-sg13g2/tcam_encoder/base" <<'COUNT' || fail "violations not read"
import json, sys
logs = sys.argv[1]
wanted = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "6_report.json": ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout",
                      "finish__timing__drv__setup_violation_count", "finish__timing__drv__hold_violation_count"],
}
total = 0
for name, keys in wanted.items():
    metrics = json.load(open(f"{logs}/{name}"))
    for key in keys:
        value = metrics[key]
        if not isinstance(value, int) or value < 0:
            sys.exit(f"{key} is {value!r}")
        print(f"{key.split('__', 1)[1]}: {value}")
        total += value
print(f"violations = {total}")
COUNT

# slack, one corner's Liberty at a time
judge() {
    local corner=$1 liberty=$2 scale=$3 log=$run/slack_$1.log
    RESULTS=$results RUN=$run CORNER=$corner LIBERTY=$liberty CAP_SCALE=$scale SDC=$root/flow/tcam_encoder.sdc \
        openroad -no_init -exit "$root/flow/slack.tcl" > "$log" 2>&1 || { tail -20 "$log"; fail "timing at $corner failed"; }
    local setup hold
    setup=$(sed -nE 's/^worst slack max (-?[0-9]+\.[0-9]+)$/\1/p' "$log")
    hold=$(sed -nE 's/^worst slack min (-?[0-9]+\.[0-9]+)$/\1/p' "$log")
    [[ -n $setup && -n $hold ]] || fail "no worst slack in $log"
    echo "setup_slack_${corner}_ns = $setup"
    echo "hold_slack_${corner}_ns = $hold"
}

platform=$FLOW_HOME/platforms/ihp-sg13g2/lib
judge slow "$platform/sg13g2_stdcell_slow_1p08V_125C.lib" 1.12
judge fast "$platform/sg13g2_stdcell_fast_1p32V_m40C.lib" 0.88
