#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

PROJECT_DIR=$PWD
WORK_HOME=$PROJECT_DIR/build/flow
FLOW_RESULTS=$WORK_HOME/results/sky130hd/sequencer/base
FLOW_LOGS=$WORK_HOME/logs/sky130hd/sequencer/base
OUTPUT_DIR=$PROJECT_DIR/build/sequencer
FLOW_CORES=2  # the machine is shared
SLOW_LIB=sky130_fd_sc_hd__ss_100C_1v60.lib
FAST_LIB=sky130_fd_sc_hd__ff_n40C_1v95.lib

fail() {
	echo "flow/run.sh: $*" >&2
	exit 1
}

usage() {
	echo "usage: flow/run.sh build|report" >&2
	exit 2
}

check_kit() {
	test -n "${PDK_ROOT:-}" || fail "PDK_ROOT is not set"
	CELL_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
	test -d "$CELL_DIR" || fail "no sky130_fd_sc_hd under PDK_ROOT '$PDK_ROOT'"
	command -v openroad > /dev/null || fail "openroad is not on the path"
}

# BUILD

build() {
	check_kit
	test -n "${FLOW_HOME:-}" || fail "FLOW_HOME is not set"
	test -f "$FLOW_HOME/Makefile" || fail "no ORFS Makefile under FLOW_HOME '$FLOW_HOME'"

	# ORFS tracks files, not its configuration, so a stale work area would survive a change to flow/.
	rm -rf "$WORK_HOME"
	rm -f "$OUTPUT_DIR/sequencer.sp" "$OUTPUT_DIR/sequencer_routed.v"
	mkdir -p "$WORK_HOME" "$OUTPUT_DIR"
	echo "flow/run.sh: running ORFS, log in $WORK_HOME/flow.log"
	if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_DIR/flow/config.mk" WORK_HOME="$WORK_HOME" \
		NUM_CORES=$FLOW_CORES > "$WORK_HOME/flow.log" 2>&1; then
		tail -n 30 "$WORK_HOME/flow.log" >&2
		fail "ORFS failed, see $WORK_HOME/flow.log"
	fi
	for result in 6_final.odb 6_final.v; do
		test -s "$FLOW_RESULTS/$result" || fail "ORFS left no $FLOW_RESULTS/$result"
	done

	FLOW_RESULTS=$FLOW_RESULTS CELL_SPICE=$CELL_DIR/spice/sky130_fd_sc_hd.spice NETLIST=$OUTPUT_DIR/sequencer.sp \
		openroad -no_init -no_splash -exit -threads 1 flow/netlist.tcl > "$WORK_HOME/netlist.log" 2>&1 ||
		{ cat "$WORK_HOME/netlist.log" >&2; fail "write_cdl failed"; }
	grep -q '^\.SUBCKT sequencer ' "$OUTPUT_DIR/sequencer.sp" || fail "write_cdl wrote no sequencer subcircuit"
	cp "$FLOW_RESULTS/6_final.v" "$OUTPUT_DIR/sequencer_routed.v"
}

# REPORT

report() {
	check_kit
	for result in 6_final.odb 6_final.sdc 6_final.spef; do
		test -s "$FLOW_RESULTS/$result" || fail "no $FLOW_RESULTS/$result, run flow/run.sh build first"
	done
	local route_log=$FLOW_LOGS/5_2_route.json
	test -s "$route_log" || fail "no $route_log, run flow/run.sh build first"

	local corner lib output setup hold
	local setups=() holds=()
	for corner in slow fast; do
		case $corner in
			slow) lib=$CELL_DIR/lib/$SLOW_LIB ;;
			fast) lib=$CELL_DIR/lib/$FAST_LIB ;;
		esac
		test -f "$lib" || fail "no Liberty $lib"
		output=$(FLOW_RESULTS=$FLOW_RESULTS CORNER_LIB=$lib \
			openroad -no_init -no_splash -exit -threads 1 flow/timing.tcl 2>&1) ||
			{ echo "$output" >&2; fail "timing at the $corner corner failed"; }
		setup=$(awk '$1 == "setup_slack_s" { print $2 }' <<< "$output")
		hold=$(awk '$1 == "hold_slack_s" { print $2 }' <<< "$output")
		test -n "$setup" || { echo "$output" >&2; fail "no setup path at the $corner corner"; }
		test -n "$hold" || { echo "$output" >&2; fail "no hold path at the $corner corner"; }
		setups+=("$setup")
		holds+=("$hold")
	done

	python3 - "$route_log" "${setups[*]}" "${holds[*]}" << 'EOF'
import json
import math
import sys

route_log, setups, holds = sys.argv[1:]


def least_ns(texts):
    values = []
    for text in texts.split():
        try:
            value = float(text)
        except ValueError:
            sys.exit(f"flow/run.sh: slack '{text}' is not a number")
        if not math.isfinite(value):
            sys.exit(f"flow/run.sh: slack '{text}' is not finite")
        values.append(value * 1e9)
    return min(values)


try:
    with open(route_log) as stream:
        metrics = json.load(stream)
except (OSError, ValueError) as error:
    sys.exit(f"flow/run.sh: cannot read {route_log}: {error}")
key = "detailedroute__route__drc_errors"
violations = metrics.get(key) if isinstance(metrics, dict) else None
if not isinstance(violations, int) or isinstance(violations, bool):
    sys.exit(f"flow/run.sh: {route_log} has no integer {key}")

print(f"setup_slack_ns = {least_ns(setups):.4f}")
print(f"hold_slack_ns = {least_ns(holds):.4f}")
print(f"route_violations = {violations}")
EOF
}

case ${1:-} in
	build) build ;;
	report) report ;;
	*) usage ;;
esac
