current_design pll_ctrl

# CLOCKS
set ref_period 13.333
set ring_period [expr {1.0 / 1.5}]
set div_period [expr {6 * $ring_period}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# The loaded ring reaches 1480 MHz at ff in band 31 with vctrl pulled to ground, so div_clk is timed
# at 1500 MHz into N = 6. div is high for two ring cycles of every period.
create_clock -name div_clk -period $div_period -waveform [list 0 [expr {2 * $ring_period}]] [get_ports div_clk]

# fire clocks its own two-bit Gray counter. The period only bounds that counter's loop.
create_clock -name fire -period $ref_period [get_ports fire]

set_clock_uncertainty 0.1 [all_clocks]

# CROSSINGS
# pll_sync holds every crossing between these three clocks. The Gray counts must reach their first
# flop within the fastest divider period, so that a sample never sees two of their bits in flight.
# The single-bit synchronisers, the reset release into the other domains and the divider domain's
# outputs are asynchronous.
set gray_sinks [get_pins {u_ref_to_div.stage1*/D u_div_to_ref.stage1*/D u_fire_to_ref.stage1*/D}]
set_max_delay -ignore_clock_latency $div_period -to $gray_sinks
set_false_path -hold -to $gray_sinks
set_false_path -from [get_clocks ref_clk] -to [get_pins u_ack_to_div.stage1*/D]
set_false_path -from [get_clocks div_clk] -to [get_pins u_lost_to_ref.stage1*/D]
set_false_path -from [get_ports rst_n] -to [get_clocks {div_clk fire}]
set_false_path -from [get_clocks div_clk] -to [all_outputs]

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
