# Flow: OpenSTA has no set_max_delay -datapath_only

The first flow run with the Gray crossings bounded by `set_max_delay -datapath_only` stopped in synthesis's
timing set-up with "STA-0563 set_max_delay -datapath_only is not a known keyword or flag". OpenSTA reads the
SDC at every stage and knows no such flag. Its own `-ignore_clock_latency` leaves the clock tree out of the
bound in the same way, so flow/constraint.sdc uses that flag.

The bound is also lost beside `set_clock_groups -asynchronous`. On the routed netlist with the slow Liberty,
a copy of the SDC that kept the clock groups next to the bound timed no path between the clocks at all. The
crossings are therefore cut by false paths aimed at the single-bit synchronisers, the reset release into
div_clk and fire, and the divider domain's outputs, and the hold side of the Gray crossings is cut on its own.
With these, OpenSTA times exactly the 16 Gray bits between the clocks (setup, 4 ns) and no other crossing.
