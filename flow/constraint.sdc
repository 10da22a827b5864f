# Control logic constraints

current_design gopril_logic

# Reference and feedback clocks
set period 10.0
set io_fraction 0.2

create_clock -name clk -period $period [get_ports clk]
create_clock -name fb -period $period [get_ports fb]

# fb has no phase relation to clk. Only the synchronizers and the stopped count cross between
# the two, so the domains are cut from each other and nothing else is relaxed.
set_clock_groups -asynchronous -group {clk} -group {fb}

# Ports
set_input_delay [expr {$period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$period * $io_fraction}] -clock clk [all_outputs]

# Derate every delay by 5% at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
