# Trim search timing constraints

current_design trim_search

set clock_period 50.0
set io_fraction 0.2

# Logic clock
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Comparator HIT
# HIT has no phase relation to clk and its flag is read only through the two-flop synchronizer, so both domains are cut
create_clock -name hit -period $clock_period [get_ports hit]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks hit]

# Inputs and outputs
set io_delay [expr {$clock_period * $io_fraction}]
set_input_delay $io_delay -clock clk [get_ports {rst_n start}]
set_output_delay $io_delay -clock clk [get_ports {test_pulse trim[*] busy done}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
