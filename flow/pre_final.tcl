# flow/pre_final.tcl: the stock flow's PRE_FINAL_REPORT_TCL hook (flow/config.mk), sourced in the final
# report step (6_report) before it writes 6_final.odb and extracts and writes the SPEF.
# The clock tree builder names its buffers after the clock nets, with raw brackets from the ports' names
# (clkbuf_4_11_0_din[0]); names read from the netlist keep their brackets escaped (u_band.st\[1\]...). The
# SPEF writer escapes both, and the reader then finds none of the first kind: every clock buffer's pins
# lost their parasitics (322 warnings STA-1648/STA-1650 in each timing session of the run of 542b673).
# Such instances get the brackets replaced by underscores; names with escapes and nets are left alone.
set kc_block [ord::get_db_block]
set kc_renamed 0
foreach kc_inst [$kc_block getInsts] {
  set kc_name [$kc_inst getName]
  if { [regexp {[][]} $kc_name] && [string first "\\" $kc_name] < 0 } {
    set kc_new [string map {[ _ ] _} $kc_name]
    if { [$kc_block findInst $kc_new] ne "NULL" } {
      error "flow/pre_final.tcl: cannot rename $kc_name: $kc_new exists"
    }
    $kc_inst rename $kc_new
    incr kc_renamed
  }
}
puts "flow/pre_final.tcl: $kc_renamed instances with raw brackets in their names renamed"
