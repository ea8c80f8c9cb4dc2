current_design kumo_wrap

set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr $clk_period * 0.2] -clock clk [get_ports addr*]

# every wordline leaves on the same load
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# The loaded wordline drives its 32 kumo_wlload in the block, which are the bits that the 10 fF stands in
# for on the others, so its port carries no load of its own.
set_load 0 [get_ports {wl_nand4[0]}]
