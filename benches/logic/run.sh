#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# Each testbench prints exactly one figure, and a missing figure fails the bench.
status=0
for pair in coral_rx_ctrl_tb:failures coral_rx_ctrl_reset_tb:unknown_outputs; do
	bench=${pair%%:*}
	figure=${pair#*:}

	if ! iverilog -g2012 -Wall -o "$out/$bench.vvp" -s "$bench" \
		rtl/coral_rx_ctrl.sv "benches/logic/$bench.sv" > "$out/$bench.compile.log" 2>&1; then
		cat "$out/$bench.compile.log"
		echo "Error: $bench did not compile"
		status=1
		continue
	fi
	if [ -s "$out/$bench.compile.log" ]; then
		cat "$out/$bench.compile.log"
	fi

	if ! vvp -n "$out/$bench.vvp" > "$out/$bench.out" 2>&1; then
		tail -n 20 "$out/$bench.out"
		echo "Error: $bench did not run to its end"
		status=1
		continue
	fi
	grep -v "^$figure = " "$out/$bench.out" | head -n 20 || true

	lines=$(grep -cE "^$figure = [0-9]+$" "$out/$bench.out" || true)
	if [ "$lines" != 1 ]; then
		echo "Error: $bench printed $figure $lines times"
		status=1
		continue
	fi
	grep -E "^$figure = [0-9]+$" "$out/$bench.out"
done
exit $status
