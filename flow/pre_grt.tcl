# flow/pre_grt.tcl: the stock flow's PRE_GLOBAL_ROUTE_TCL hook (flow/config.mk), sourced in the global route
# step (5_1_grt) just before that step's pin_access. The detailed router (5_2_route) computes the pin access
# again, in full, on the final placement (after the global route step's repairs have moved and added
# cells); computed here as well it cost about 4.5 CPU-minutes of the bench's first run, the largest single
# item. The global router then takes the pins from their shapes, as the stock flow did before it called
# pin_access there. Nothing else changes.
rename pin_access kc_stock_pin_access
proc pin_access { args } {
  puts "flow/pre_grt.tcl: pin_access skipped in the global route step (the detailed router computes it)"
}
