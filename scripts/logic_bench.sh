#!/usr/bin/env bash
set -euo pipefail

case "${1:-}" in
    bench) testbench=bench/logic/halim_ctrl_tb.sv; figure=failures ;;
    reset) testbench=bench/logic/halim_ctrl_reset_tb.sv; figure=unknown_outputs ;;
    *) echo "usage: $0 bench|reset" >&2; exit 2 ;;
esac

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
image="$out/halim_ctrl_$1.vvp"
log="$out/halim_ctrl_$1.log"

iverilog -g2012 -Wall -o "$image" rtl/halim_ctrl.sv "$testbench"
vvp -n "$image" > "$log"

# Only the figure goes to stdout. Failed cases go to stderr, so none of
# them is read as a figure.
grep -v -E "^$figure = " "$log" >&2 || true
count=$(grep -c -E "^$figure = [0-9]+$" "$log" || true)
if [ "$count" -ne 1 ]; then
    echo "$testbench printed $count '$figure' lines, expected exactly one" >&2
    exit 1
fi
grep -E "^$figure = [0-9]+$" "$log"
