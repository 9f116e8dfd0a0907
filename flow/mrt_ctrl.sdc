source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name clk -period 250 [get_ports clk]

# The coarse counters run on the restored ring taps, whose periods of ~110 to 250 ns are bounded here by 100 ns.
create_clock -name ta -period 100 [get_ports ta]
create_clock -name tb -period 100 [get_ports tb]

# A rising edge of wake sets the capture flop through its clock pin, so the pulse is modelled as a clock.
create_clock -name wake -period 250 [get_ports wake]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n wake}]
set_driving_cell -lib_cell sky130_fd_sc_hd__lpflow_inputiso0p_1 -pin X [get_ports {rdy ta tb q[*]}]
set_load 0.005 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The latches take q no earlier than 1 ns after the edge that raises strobe (their gate pulse).
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 50 [get_ports q[*]]
set_input_delay {*}$outside -min 1 [get_ports q[*]]
set_output_delay {*}$outside -max 50 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rdy and rst_n are asynchronous. The clock only starts their bounded paths below.
set_input_delay 0 -clock clk [get_ports {rdy rst_n}]

# CROSSINGS
# Every crossing keeps a bound on its data path alone and has no hold check.
set crossing_ns 20

# The decoder uses the counter whose edges lie at least 8 phase steps (40 ns) on either side of the strobe
# edge, on which a_s, b_s and cy_*_s are sampled.
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks {ta tb}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks {ta tb}] -to [get_clocks clk]

# cnt_run rises with ring_en, and the ring's first tick comes N = 15 steps (75 ns) later.
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks clk] -to [get_clocks {ta tb}]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {ta tb}]

# The capture flop is read through the two flops of the request synchroniser.
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks wake] -to [get_clocks clk]
set_false_path -hold -from [get_clocks wake] -to [get_clocks clk]

# ack clears the capture flop. A wake edge that meets the clear is served by the conversion just accepted.
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks clk] -to [get_clocks wake]
set_false_path -hold -from [get_clocks clk] -to [get_clocks wake]

# rdy is read through the ready synchroniser, which is held cleared while pd = 1.
set_max_delay $crossing_ns -from [get_ports rdy]
set_false_path -hold -from [get_ports rdy]

# rst_n is released at any time. On the first edge after it only hold[0] can change, and a late hold[0]
# delays the first request by one period.
set_max_delay $crossing_ns -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
