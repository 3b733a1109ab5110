current_design pll_ctrl

# CLOCKS
set ref_period 13.333
set div_period 8.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# The divider runs up to 125 MHz during the band search (1000 MHz into N = 8).
create_clock -name div_clk -period $div_period [get_ports div_clk]

# fire clocks its own two-bit Gray counter. The period only bounds that counter's loop.
create_clock -name fire -period $ref_period [get_ports fire]

set_clock_uncertainty 0.1 [all_clocks]

# pll_sync holds every crossing between these three clocks.
set_clock_groups -asynchronous -group ref_clk -group div_clk -group fire

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# PORTS
set clock_ports [get_ports {ref_clk div_clk fire}]
set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $clock_ports
set_load 0.01 [all_outputs]

# A fifth of the reference period on each side for the register port and the reset.
set_input_delay  -clock ref_clk -max [expr {0.2 * $ref_period}] $inputs
set_input_delay  -clock ref_clk -min 0.2 $inputs
set_output_delay -clock ref_clk -max [expr {0.2 * $ref_period}] [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
