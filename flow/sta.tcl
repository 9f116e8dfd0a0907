# DESIGN
read_liberty $::env(MRT_LIB)
read_db $::env(MRT_RESULTS)/6_final.odb
read_spef $::env(MRT_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(MRT_SDC)

# OpenSTA times a load set after the parasitics wrongly until they are read again.
read_spef $::env(MRT_RESULTS)/6_final.spef

# SLACK
puts "setup = [worst_slack -max]"
puts "hold = [worst_slack -min]"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# CONSTRAINTS
check_setup -verbose
sta::with_output_to_variable unconstrained { check_setup -verbose -unconstrained_endpoints }
if {[regexp {There (?:are|is) (\d+) unconstrained endpoint} $unconstrained -> count]} {
    puts "unconstrained = $count"
} elseif {[string match *unconstrained* $unconstrained]} {
    error "check_setup: unread report: $unconstrained"
} else {
    puts "unconstrained = 0"
}

# ANTENNAS
# check_antennas returns the number of violating nets.
puts "antennas = [check_antennas]"
