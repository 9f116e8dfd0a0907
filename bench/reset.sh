#!/bin/sh
set -u
start=$(date +%s)
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/reset}
kit=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd
lib=$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
rtl="$root/rtl/mrt_clkgate.sv $root/rtl/mrt_sync2.sv $root/rtl/mrt_coarse.sv $root/rtl/mrt_tapdec.sv $root/rtl/mrt_ctrl.sv"

fail() {
    echo "reset: $*"
    exit 1
}

[ -f "$lib" ] && [ -f "$kit/verilog/sky130_fd_sc_hd.v" ] || fail "no sky130_fd_sc_hd kit under PDK_ROOT"
mkdir -p "$out" || fail "can't make $out"
rm -f "$out/mrt_ctrl_net.v" "$out/rtl.vvp" "$out/netlist.vvp" "$out/rtl.log" "$out/netlist.log"

# SYNTHESIS
# The power-domain cells (lpflow) and probes are kept out, as in the flow.
cat > "$out/synth.ys" <<EOF
read_slang $rtl
synth -top mrt_ctrl -flatten
dfflibmap -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
opt_clean
select -assert-none t:\$*
select -assert-count 1 t:sky130_fd_sc_hd__dl[xr]* t:sky130_fd_sc_hd__dlclkp_* %u
stat -liberty $lib
write_verilog -noattr $out/mrt_ctrl_net.v
EOF
yosys -q -l "$out/synth.log" -s "$out/synth.ys" > /dev/null 2>&1 || fail "yosys failed ($out/synth.log)"
grep -q '^module mrt_ctrl(' "$out/mrt_ctrl_net.v" 2>/dev/null || fail "no netlist ($out/mrt_ctrl_net.v)"
latch=$(grep -o 'sky130_fd_sc_hd__dl[a-z]*_[0-9]*' "$out/mrt_ctrl_net.v" | grep -v dlygate | sort -u | tr '\n' ' ')
echo "netlist: $(grep -c '^  sky130_fd_sc_hd__' "$out/mrt_ctrl_net.v") kit cells, clock gate latch $latch"

# COMPILE
iverilog -g2012 -Wall -s reset_tb -o "$out/rtl.vvp" $rtl "$root/bench/reset_tb.sv" \
    > "$out/rtl_compile.log" 2>&1 || { cat "$out/rtl_compile.log"; fail "RTL compile failed"; }

# The kit's functional models with a unit delay on every sequential cell.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s reset_tb -o "$out/netlist.vvp" \
    "$kit/verilog/primitives.v" "$kit/verilog/sky130_fd_sc_hd.v" "$out/mrt_ctrl_net.v" "$root/bench/reset_tb.sv" \
    > "$out/netlist_compile.log" 2>&1 || { cat "$out/netlist_compile.log"; fail "netlist compile failed"; }

# RUN
for run in rtl netlist; do
    vvp -n "$out/$run.vvp" > "$out/$run.log" 2>&1
    rc=$?
    [ "$rc" -eq 0 ] || { tail -5 "$out/$run.log"; fail "$run simulation exit $rc"; }
done

awk -f "$root/bench/reset_sum.awk" "$out/rtl.log" "$out/netlist.log" || fail "results incomplete"
echo "run_s = $(( $(date +%s) - start ))"
