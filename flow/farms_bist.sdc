current_design farms_bist

set period 10.0
create_clock -name clk -period $period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set pins [get_ports {CEN WE ADDR[*] DIN[*] BIST_START RST_N}]
set_input_delay -max 2.0 -clock clk $pins
set_input_delay -min 0.0 -clock clk $pins

# Q is valid within the 4 ns access limit after the read's edge.
set_input_delay -max 4.0 -clock clk [get_ports {Q[*]}]
set_input_delay -min 0.5 -clock clk [get_ports {Q[*]}]

# FLAG settles within the comparator's 4 ns decision limit after FIRE, which rises at the falling edge.
set_input_delay -max 9.0 -clock clk [get_ports FLAG]
set_input_delay -min 0.5 -clock clk [get_ports FLAG]

# OUTPUTS
# The core's input registers need the ports 2 ns ahead of its clock pin.
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
