# flow/timing.tcl: times the routed logic at ONE corner in one openroad session (run by flow/run.sh):
#   FLOW_CORNER=slow|fast FLOW_LIBS="lib ..." FLOW_RESULTS=dir FLOW_SDC=file FLOW_FIGS=file \
#   FLOW_PLATFORM_DIR=dir openroad -no_init -exit flow/timing.tcl
# Loads the final database (6_final.odb) with that corner's libraries only (slow: the kit's WC NLDM
# libraries, fast: its BC ones), reads the final SPEF that the flow extracted (OpenRCX, the platform's
# rules), applies flow/constraint.sdc (its 5% derate included), propagates the clocks and writes the
# corner's figures, one "name = number" a line, to FLOW_FIGS:
#   setup_CORNER_ns, hold_CORNER_ns   worst setup (recovery included) and hold (removal included) slack
#   recovery_CORNER_ns, removal_CORNER_ns   worst slack of the asynchronous checks alone
# and, at the fast corner, the power in operation (power_logic_mash_mw and power_logic_sq_mw from a locked run's activity in each modulator mode, and
# power_vectorless_mw, below). FLOW_PATHS names a text file for the corner's worst paths (the
# committed summary flow/worst_paths.txt is run.sh's join of both corners'); FLOW_VCD and FLOW_VCD_SQ (the
# fast corner only) the activity of the routed netlist in a locked run of the MASH mode and of the segmented
# quantizer's mode (flow/activity.sh). Any error exits non-zero.
source [file join [file dirname [info script]] figures.tcl]

proc need_env { name } {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "timing.tcl: environment variable $name is not set"
  }
  return $::env($name)
}

set corner [need_env FLOW_CORNER]
set results [need_env FLOW_RESULTS]
set sdc [need_env FLOW_SDC]
set figs_path [need_env FLOW_FIGS]
set platform_dir [need_env FLOW_PLATFORM_DIR]
set paths_path [need_env FLOW_PATHS]
if { $corner ne "slow" && $corner ne "fast" } {
  error "timing.tcl: FLOW_CORNER must be slow or fast, not '$corner'"
}
set figs {}

foreach lib [need_env FLOW_LIBS] {
  if { ![file isfile $lib] } {
    error "timing.tcl: no library $lib"
  }
  read_liberty $lib
}
set odb [file join $results 6_final.odb]
if { ![file isfile $odb] } {
  error "timing.tcl: no final database $odb"
}
read_db $odb
read_sdc $sdc
source [file join $platform_dir setRC.tcl]
set spef [file join $results 6_final.spef]
if { [file isfile $spef] } {
  read_spef $spef
  puts "timing.tcl: parasitics from the flow's extracted SPEF $spef"
} else {
  error "timing.tcl: no SPEF $spef (the flow extracts one with OpenRCX on asap7; none means the flow failed)"
}
set_propagated_clock [all_clocks]

# Every endpoint must be constrained and every input and output have a delay: check_setup must be clean
# (it prints what it finds, and returns 1 when it finds nothing).
if { ![check_setup -verbose] } {
  error "timing.tcl: check_setup is not clean (unconstrained endpoints, ports without delays, loops ...)"
}

# Slack in ns from the timer's ps (the asap7 libraries' unit), with a check that a path was timed.
proc slack_ns { what value } {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "timing.tcl: $what: no timed path (slack '$value' ps)"
  }
  return [expr { $value / 1000.0 }]
}
set setup [slack_ns "worst setup slack" [sta::worst_slack -max]]
set hold [slack_ns "worst hold slack" [sta::worst_slack -min]]
lappend figs [slack_figure setup_${corner}_ns $setup]
lappend figs [slack_figure hold_${corner}_ns $hold]

# The asynchronous checks alone (asynchronous clears of the domains' flops, timed from each domain's
# reset synchroniser): OpenSTA files them in the path group "asynchronous".
foreach { mm name } { max recovery min removal } {
  set ends [find_timing_paths -path_delay $mm -path_group asynchronous -group_path_count 1]
  if { [llength $ends] == 0 } {
    error "timing.tcl: no $name check found (the domains' asynchronous clears are timed)"
  }
  # A path end's slack is in the timer's SI units (seconds): time_sta_ui gives the user unit (ps).
  set s_ps [sta::time_sta_ui [[lindex $ends 0] slack]]
  lappend figs [slack_figure ${name}_${corner}_ns [slack_ns "worst $name slack" $s_ps]]
}
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 1
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 1

# The corner's worst paths, for the committed summary: the worst setup (recovery included) and hold
# (removal included) path in full, then the five worst endpoints of every path group, each way.
# the one worst path each way, in full, found first (report_checks alone gives one a path group)
proc worst_end_pin { mm } {
  set ends [find_timing_paths -path_delay $mm -sort_by_slack -group_path_count 1]
  if { [llength $ends] == 0 } {
    error "timing.tcl: no $mm path"
  }
  return [[lindex $ends 0] pin]
}
set worst_setup_pin [worst_end_pin max]
set worst_hold_pin [worst_end_pin min]
sta::redirect_string_begin
puts "== $corner corner: worst setup path (slack [format %.5f $setup] ns)"
report_checks -path_delay max -to $worst_setup_pin -fields {slew cap} -digits 1
puts "== $corner corner: worst hold path (slack [format %.5f $hold] ns)"
report_checks -path_delay min -to $worst_hold_pin -fields {slew cap} -digits 1
puts "== $corner corner: the five worst setup endpoints of each path group"
report_checks -path_delay max -group_path_count 5 -format end -digits 1
puts "== $corner corner: the five worst hold endpoints of each path group"
report_checks -path_delay min -group_path_count 5 -format end -digits 1
set paths_text [sta::redirect_string_end]
set fh [open $paths_path w]
puts -nonewline $fh $paths_text
close $fh

if { $corner eq "fast" } {
  # Power in operation, at the fast corner, at the real clocks: divo at 4.1 GHz / 16.4 = 250 MHz, ref
  # 250 MHz, cfg_clk stopped (registers are written only while EN = 0, docs/registers.md).
  create_clock -name clk_div -period 4000 -waveform {0 2000} [get_ports {din[0]}]
  delete_clock [get_clocks cfg_clk]
  set_propagated_clock [all_clocks]
  # design_power: {internal switching leakage total} of the whole design first (watts).
  proc design_power_w { what } {
    set p [sta::design_power [sta::cmd_scene]]
    set total_w [lindex $p 3]
    set sum_w [expr { [lindex $p 0] + [lindex $p 1] + [lindex $p 2] }]
    if { ![string is double -strict $total_w] || $total_w <= 0 || abs($sum_w - $total_w) > 1e-3 * $total_w } {
      error "timing.tcl: $what power total '$total_w' W is not the sum of its parts ($p)"
    }
    return $p
  }
  # 1. Vectorless (the figure before the issue "A clock for a real clock tree"; kept as a second figure):
  # 0.2 transitions a clock period on cmp_q, 0 on rst_n, pll_en and the register bus (din[25:6]), the
  # flops and gates from the timer's propagation of these. Flops that run from static inputs (the MASH,
  # the dither's LFSR) get no activity this way.
  set_power_activity -input -activity 0.2
  set static_in [get_ports {din[2] din[3] din[5] din[6] din[7] din[8] din[9] din[10] din[11] din[12]
    din[13] din[14] din[15] din[16] din[17] din[18] din[19] din[20] din[21] din[22] din[23] din[24]
    din[25] din[26]}]
  set_power_activity -input_ports $static_in -activity 0
  puts "timing.tcl: power, vectorless"
  report_power
  set pv [design_power_w vectorless]
  lappend figs [figure power_vectorless_mw [expr { [lindex $pv 3] * 1e3 }] 5]

  # 2. From a locked run's activity, in each modulator mode: the VCD of the routed netlist's every net and
  # cell pin, replayed from the model kcsim at word 16.4 over 2048 reference periods after lock and
  # calibration (flow/activity.sh): FLOW_VCD the MASH 1-1's mode (power_logic_mash_mw), FLOW_VCD_SQ the
  # segmented quantizer's (power_logic_sq_mw; flow/summary.tcl prints the worse as power_mw, the row's
  # figure). A VCD's activities replace the vectorless ones on every pin it names; the coverage is the share
  # of the netlist's pins that got one (report_activity_annotation). The quantizer's VCD is read second and
  # must name every pin, so that no activity of the first run is left on a pin it does not name.
  proc activity_power { mode vcd } {
    upvar figs figs
    if { ![file isfile $vcd] } {
      error "timing.tcl: no activity file $vcd ($mode mode)"
    }
    read_vcd -scope kc_replay_tb/dut $vcd
    sta::redirect_string_begin
    report_activity_annotation
    set ann [activity_annotation [sta::redirect_string_end]]
    set n_ann [dict get $ann annotated]
    set n_all [expr { $n_ann + [dict get $ann unannotated] }]
    puts "timing.tcl: activity ($mode mode) from $vcd on $n_ann of $n_all pins"
    if { $n_ann == 0 } {
      error "timing.tcl: the VCD $vcd named no pin of the netlist"
    }
    set sfx [expr { $mode eq "mash" ? "" : "_$mode" }]
    lappend figs [figure activity${sfx}_pins_annotated $n_ann]
    lappend figs [figure activity${sfx}_pins $n_all]
    lappend figs [figure activity${sfx}_coverage_pct [expr { 100.0 * $n_ann / $n_all }] 2]
    puts "timing.tcl: power, from the locked run's activity ($mode mode)"
    report_power
    set p [design_power_w "the $mode mode's activity"]
    lappend figs [figure power_logic_${mode}_mw [expr { [lindex $p 3] * 1e3 }] 5]
    lappend figs [figure power_leakage${sfx}_uw [expr { [lindex $p 2] * 1e6 }] 4]
    return [list $n_ann $n_all]
  }
  activity_power mash [need_env FLOW_VCD]
  lassign [activity_power sq [need_env FLOW_VCD_SQ]] n_ann_sq n_all_sq
  if { $n_ann_sq != $n_all_sq } {
    error "timing.tcl: the quantizer's VCD named $n_ann_sq of $n_all_sq pins (the MASH mode's activity would stay on the others)"
  }

  # Cells and area from the database: standard cells that carry logic (fillers, decaps and tap cells
  # are not counted), their area in um2, and all instances.
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set cells 0
  set all 0
  set area 0.0
  foreach inst [$block getInsts] {
    incr all
    set m [$inst getMaster]
    set mname [$m getName]
    if { [$m isFiller] || [$m getType] eq "CORE_WELLTAP" || [string match {DECAP*} $mname]
         || [string match {TAPCELL*} $mname] || [string match {FILLER*} $mname] } {
      continue
    }
    incr cells
    set area [expr { $area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu }]
  }
  if { $cells == 0 } {
    error "timing.tcl: no standard cell in $odb"
  }
  lappend figs [figure cells $cells]
  lappend figs [figure instances $all]
  lappend figs [figure area_um2 $area 2]
  set die [$block getDieArea]
  lappend figs [figure die_um2 [expr { double([$die dx]) * [$die dy] / $dbu / $dbu }] 2]

  # Nets with two or more pins and no routed wire (open or unrouted).
  set open 0
  foreach net [$block getNets] {
    set st [$net getSigType]
    if { $st eq "POWER" || $st eq "GROUND" } {
      continue
    }
    set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { $pins >= 2 && [$net getWire] eq "NULL" } {
      incr open
      puts "timing.tcl: unrouted net [$net getName]"
    }
  }
  lappend figs [figure unrouted_nets $open]
}

set fh [open $figs_path w]
puts $fh [join $figs "\n"]
close $fh
puts "timing.tcl: $corner corner done"
