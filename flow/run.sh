#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$root/build/flow
logs=$work/logs/sky130hd/coral_rx_ctrl/base
export TMPDIR=/tmp

# The work area is cleared on every run, so results of an older RTL or SDC are never reused.
rm -rf "$work"
mkdir -p "$work"
flow=(make -f "$FLOW_HOME/Makefile" -C "$work" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
start=$(date +%s)

# SYNTHESIS TO DETAILED ROUTING
if ! "${flow[@]}" route > "$work/flow.log" 2>&1; then
	tail -n 30 "$work/flow.log"
	echo "Error: the flow stopped before the design was routed"
	exit 1
fi

# TIMING OF THE ROUTED DESIGN
if ! "${flow[@]}" run RUN_SCRIPT="$root/flow/sta.tcl" > "$work/timing.log" 2>&1; then
	tail -n 30 "$work/timing.log"
	echo "Error: timing of the routed design failed"
	exit 1
fi

echo "Flow run time $(( $(date +%s) - start )) s"
grep -h '^Design area' "$work/timing.log" || true
sed -n '/^Cell type report/,/^ *Total/p' "$work/timing.log"
if [ -n "${SIGNOFF_DIR:-}" ]; then
	cp "$work/timing.log" "$logs/5_2_route.log" "$SIGNOFF_DIR/"
fi

python3 -m coralrx.flow --timing "$work/timing.log" --route "$logs/5_2_route.log"
