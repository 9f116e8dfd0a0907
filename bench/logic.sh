#!/bin/sh
set -u
root=$(cd "$(dirname "$0")/.." && pwd)

parse() {
    checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$1")
    fails=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$1")
    if [ "$(printf '%s\n' "$checks" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$fails" | grep -c .)" -ne 1 ]; then
        echo "logic bench: no single checks and failures line in $1"
        return 1
    fi
    echo "checks = $checks"
    echo "failures = $fails"
}

# parse LOG: the figures of a finished log alone
if [ "${1:-}" = parse ]; then
    [ $# -eq 2 ] || { echo "usage: sh bench/logic.sh parse LOG"; exit 2; }
    parse "$2"
    exit $?
fi

start=$(date +%s)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
rm -f "$out/logic_tb.vvp" "$out/logic.log"

iverilog -g2012 -Wall -s logic_tb -o "$out/logic_tb.vvp" \
    "$root"/rtl/mrt_clkgate.sv "$root"/rtl/mrt_sync2.sv "$root"/rtl/mrt_coarse.sv \
    "$root"/rtl/mrt_tapdec.sv "$root"/rtl/mrt_ctrl.sv \
    "$root"/model/mrt_analog_model.sv "$root"/model/mrt_model.sv "$root"/bench/logic_tb.sv \
    || { echo "logic bench: compile failed"; exit 1; }

vvp -n "$out/logic_tb.vvp" +table="$root/tests/cases/mrt_table_2x2.txt" > "$out/logic.log" 2>&1
rc=$?
grep -v -e '^checks = ' -e '^failures = ' "$out/logic.log"
[ "$rc" -eq 0 ] || { echo "logic bench: simulator exit $rc"; exit 1; }

# A failure count above 0 is a figure for the logic_bench row, so it leaves the exit status 0.
parse "$out/logic.log" || exit 1
echo "run_s = $(( $(date +%s) - start ))"
