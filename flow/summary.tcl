# flow/summary.tcl: the flow bench's figures (run by flow/run.sh; tclsh):
#   tclsh flow/summary.tcl SLOW_FIGS FAST_FIGS DRC_REPORT LOG_DIR TIMES_FILE
# Prints on stdout the lines of figures.tcl's summary (violations, slack_slow_ns, slack_fast_ns,
# power_mw, then the others), the stock flow's CPU (flow_cpu_min: the sum over the step logs in LOG_DIR)
# and the whole bench's CPU and wall time (cpu_core_min, from bash's 'times' in TIMES_FILE; wall_min from
# the environment's FLOW_WALL_S), and on stderr a table of the steps' times. Any error exits non-zero.
source [file join [file dirname [info script]] figures.tcl]
if { [llength $argv] != 5 } {
  puts stderr "usage: tclsh flow/summary.tcl SLOW_FIGS FAST_FIGS DRC_REPORT LOG_DIR TIMES_FILE"
  exit 2
}
lassign $argv slow_path fast_path drc_path log_dir times_path
if { [catch {
  set lines [summary [read_figures $slow_path] [read_figures $fast_path] [drc_violations $drc_path]]
  set logs [lsort [glob -nocomplain -directory $log_dir {[1-6]_*.log}]]
  if { [llength $logs] < 10 } {
    error "only [llength $logs] step logs in $log_dir"
  }
  set flow_cpu 0.0
  set flow_wall 0.0
  puts stderr [format "%-28s %10s %10s" step elapsed_s cpu_s]
  foreach l $logs {
    lassign [stage_times $l] el cpu
    set flow_cpu [expr { $flow_cpu + $cpu }]
    set flow_wall [expr { $flow_wall + $el }]
    puts stderr [format "%-28s %10.1f %10.1f" [file rootname [file tail $l]] $el $cpu]
  }
  puts stderr [format "%-28s %10.1f %10.1f" "the stock flow" $flow_wall $flow_cpu]
  lappend lines [figure flow_cpu_min [expr { $flow_cpu / 60.0 }] 2]
  set fh [open $times_path r]
  set ttext [read $fh]
  close $fh
  lappend lines [figure cpu_core_min [expr { [times_cpu_s $ttext] / 60.0 }] 2]
  if { ![info exists ::env(FLOW_WALL_S)] } {
    error "FLOW_WALL_S is not set"
  }
  lappend lines [figure wall_min [expr { $::env(FLOW_WALL_S) / 60.0 }] 2]
} msg] } {
  puts stderr "flow summary: FAIL: $msg"
  exit 1
}
puts [join $lines "\n"]
