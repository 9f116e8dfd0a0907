#!/bin/sh
# Runs the self-checking Icarus test of the conversion control.
# Exit status 0 only when the test ran to its end and counted no failure.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/tests/ctrl
mkdir -p "$out"
iverilog -g2012 -Wall -s tb_mrt_ctrl -o "$out/tb.vvp" \
    "$root"/rtl/mrt_clkgate.sv "$root"/rtl/mrt_sync2.sv "$root"/rtl/mrt_coarse.sv \
    "$root"/rtl/mrt_tapdec.sv "$root"/rtl/mrt_ctrl.sv "$root"/tests/ctrl/tb_mrt_ctrl.sv \
    || { echo "ctrl test: compile failed"; exit 1; }
vvp -n "$out/tb.vvp" > "$out/tb.log" 2>&1
rc=$?
cat "$out/tb.log"
[ "$rc" -eq 0 ] || { echo "ctrl test: simulator exit $rc"; exit 1; }
fails=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/tb.log")
[ -n "$fails" ] || { echo "ctrl test: no result line"; exit 1; }
[ "$fails" -eq 0 ] || { echo "ctrl test: $fails failures"; exit 1; }
echo "ctrl test: pass"
