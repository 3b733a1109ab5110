foreach name {PLL_CTRL_CORNER PLL_CTRL_LIB PLL_CTRL_NETLIST PLL_CTRL_SPEF PLL_CTRL_SDC} {
  if {![info exists ::env($name)]} {
    puts stderr "sta: $name is not set"
    exit 1
  }
}

read_liberty $::env(PLL_CTRL_LIB)
read_verilog $::env(PLL_CTRL_NETLIST)
link_design pll_ctrl

set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)
read_spef $::env(PLL_CTRL_SPEF)

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "corner $::env(PLL_CTRL_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit 0
