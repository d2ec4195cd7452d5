# tests/flow/test_figures.tcl: tests of flow/figures.tcl (make flow-test; tclsh). Known answers from the
# fixtures in tests/cases/flow/, and every missing or garbled input must raise an error. Last line:
# "N passed, M failed"; exit status 1 when any failed.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root flow figures.tcl]
set cases [file join $root tests cases flow]

set passed 0
set failed 0
proc ok { name cond } {
  if { $cond } {
    incr ::passed
    puts "PASS $name"
  } else {
    incr ::failed
    puts "FAIL $name"
  }
}
# equal NAME SCRIPT WANT: the script's result must be WANT (numbers within 1e-9 relative).
proc equal { name script want } {
  if { [catch { uplevel 1 $script } got] } {
    ok "$name (raised: $got)" 0
    return
  }
  if { [string is double -strict $want] && [string is double -strict $got] } {
    ok "$name (got $got, want $want)" [expr { abs($got - $want) <= 1e-9 * max(1.0, abs($want)) }]
  } else {
    ok "$name (got '$got', want '$want')" [expr { $got eq $want }]
  }
}
# raises NAME SCRIPT PATTERN: the script must raise an error whose message matches PATTERN.
proc raises { name script pattern } {
  if { [catch { uplevel 1 $script } msg] } {
    ok "$name (raised: $msg)" [string match $pattern $msg]
  } else {
    ok "$name (no error; returned '$msg')" 0
  }
}

# ---- drc_violations
equal "drc: three violations" { drc_violations [file join $cases drc_three.rpt] } 3
equal "drc: a clean route's empty report is 0" { drc_violations [file join $cases drc_clean.rpt] } 0
raises "drc: a missing report fails" { drc_violations [file join $cases no_such.rpt] } "*no report*"
raises "drc: a report cut inside a violation fails" { drc_violations [file join $cases drc_cut.rpt] } "*ends inside*"
raises "drc: a log in place of the report fails" { drc_violations [file join $cases drc_garbled.rpt] } "*expected 'violation type:'*"

# ---- stage_times: the last closing line; 1:02:05.50 is 3725.5 s, CPU 7300.25 + 10.75
equal "stage: elapsed of the last line" { lindex [stage_times [file join $cases stage_ok.log]] 0 } 3725.5
equal "stage: cpu = user + sys" { lindex [stage_times [file join $cases stage_ok.log]] 1 } 7311.0
raises "stage: a log with no closing line fails" { stage_times [file join $cases stage_none.log] } "*no 'Elapsed time*"
raises "stage: a missing log fails" { stage_times [file join $cases no_such.log] } "*no log*"

# ---- figure
equal "figure: sign kept" { figure slack_slow_ns -0.0123 } "slack_slow_ns = -0.0123"
equal "figure: integer" { figure violations 0 } "violations = 0"
raises "figure: text fails" { figure power_mw n/a } "*not a number*"
raises "figure: empty fails" { figure power_mw "" } "*not a number*"
raises "figure: infinity fails" { figure power_mw Inf } "*not finite*"
# slack to 0.01 ps: -0.04 ps (-0.00004 ns) printed at 4 decimals was "-0.0000", which passes ">= 0"
equal "slack: -0.04 ps prints as -0.00004 ns" { slack_figure slack_slow_ns [expr { -0.04 / 1000.0 }] } \
  "slack_slow_ns = -0.00004"
equal "slack: -0.04 ps as printed fails the >= 0 limit" {
  expr { [lindex [slack_figure slack_slow_ns [expr { -0.04 / 1000.0 }]] 2] >= 0 } } 0
equal "slack: 0.01 ps resolution (19.13 ps)" { slack_figure slack_fast_ns 0.01913 } "slack_fast_ns = 0.01913"
equal "slack: -0.004 ps never prints as zero" { slack_figure hold_slow_ns -0.000004 } "hold_slow_ns = -0.00001"
equal "slack: +0.004 ps prints as zero, not negative" { slack_figure hold_slow_ns 0.000004 } "hold_slow_ns = 0.00000"
equal "figure: a negative that rounds to zero at 4 decimals prints -0.0001" { figure x_ns -0.00004 } "x_ns = -0.0001"

# ---- times_cpu_s: 0.12 + 0.03 + 250.5 + 20.35 = 271.0 s
proc slurp { path } { set fh [open $path r]; set t [read $fh]; close $fh; return $t }
equal "times: shell and children, user and sys" { times_cpu_s [slurp [file join $cases times_ok.txt]] } 271.0
raises "times: one line fails" { times_cpu_s [slurp [file join $cases times_one_line.txt]] } "*two lines*"
raises "times: a word that is not MmS.SSSs fails" { times_cpu_s "0m0.1s 0m0.0s\n4:10.5 0m1.0s" } "*not MmS*"

# ---- activity_annotation: report_activity_annotation's counts (21000 of 21510 pins)
equal "annotation: annotated" { dict get [activity_annotation [slurp [file join $cases annotation_ok.txt]]] annotated } 21000
equal "annotation: unannotated" { dict get [activity_annotation [slurp [file join $cases annotation_ok.txt]]] unannotated } 510
equal "annotation: a SAIF's line counts too" { dict get [activity_annotation "saif 7\nunannotated 3\n"] annotated } 7
raises "annotation: a count that is not a number fails" {
  activity_annotation [slurp [file join $cases annotation_garbled.txt]] } "*not a whole number*"
raises "annotation: a report with no counts fails" {
  activity_annotation [slurp [file join $cases annotation_cut.txt]] } "*no annotated count*"
raises "annotation: two source lines fail" { activity_annotation "vcd 5\nsaif 5\nunannotated 0\n" } "*two 'annotated'*"
raises "annotation: no pin at all fails" { activity_annotation "vcd 0\nunannotated 0\n" } "*no pin counted*"

# ---- read_figures and summary
set slow [read_figures [file join $cases figs_slow.txt]]
set fast [read_figures [file join $cases figs_fast.txt]]
equal "read_figures: value" { dict get $slow hold_slow_ns } -0.0150
equal "read_figures: blank line skipped" { dict size $fast } 20
raises "read_figures: garbled line fails" { read_figures [file join $cases figs_garbled.txt] } "*not 'name = number'*"
raises "read_figures: empty file fails" { read_figures [file join $cases drc_clean.rpt] } "*no figure*"
raises "read_figures: missing file fails" { read_figures [file join $cases no_such.txt] } "*no figure file*"

set lines [summary $slow $fast 3]
proc line_value { lines name } {
  foreach l $lines {
    if { [regexp "^$name = (\\S+)\$" $l -> v] } { return $v }
  }
  error "no line $name"
}
# slow: min(0.1234, -0.0150) = -0.0150 (the hold miss, sign kept); fast: min(0.4, 0.02) = 0.02
equal "summary: slack_slow_ns is the smaller, a hold miss" { line_value $lines slack_slow_ns } -0.0150
equal "summary: slack_fast_ns" { line_value $lines slack_fast_ns } 0.0200
equal "summary: violations = DRC 3 + unrouted 2" { line_value $lines violations } 5
equal "summary: power_mw" { line_value $lines power_mw } 0.05321
equal "summary: the four figures lead" { lrange [lmap l [lrange $lines 0 3] { lindex $l 0 }] 0 3 } \
  {violations slack_slow_ns slack_fast_ns power_mw}
equal "summary: power_vectorless_mw" { line_value $lines power_vectorless_mw } 0.04100
# power_mw is the worse of the two modulator modes' (figs_fast.txt: MASH 0.05321, quantizer 0.04877), both printed
equal "summary: power_logic_mash_mw" { line_value $lines power_logic_mash_mw } 0.05321
equal "summary: power_logic_sq_mw" { line_value $lines power_logic_sq_mw } 0.04877
equal "summary: the quantizer's coverage" { line_value $lines activity_sq_coverage_pct } 100.00
equal "summary: the quantizer's pins annotated" { line_value $lines activity_sq_pins_annotated } 21000
equal "summary: the quantizer's leakage" { line_value $lines power_leakage_sq_uw } 0.1250
set fast_sq [dict replace $fast power_logic_sq_mw 0.31250]
equal "summary: power_mw is the quantizer's when it is the larger" { line_value [summary $slow $fast_sq 0] power_mw } 0.31250
equal "worse_power: MASH larger" { worse_power 0.5 0.25 } 0.5
equal "worse_power: quantizer larger" { worse_power 0.25 0.5 } 0.5
raises "worse_power: a missing mode fails" { worse_power 0.5 "" } "*quantizer mode's power*"
raises "worse_power: text fails" { worse_power n/a 0.5 } "*MASH mode's power*"
raises "worse_power: zero fails" { worse_power 0.5 0 } "*not a positive number*"
raises "summary: a fast corner without the quantizer's power fails" {
  summary $slow [dict remove $fast power_logic_sq_mw] 0 } "*no figure power_logic_sq_mw*"
raises "summary: a fast corner without the MASH mode's power fails" {
  summary $slow [dict remove $fast power_logic_mash_mw] 0 } "*no figure power_logic_mash_mw*"
raises "summary: a fast corner without the quantizer's coverage fails" {
  summary $slow [dict remove $fast activity_sq_coverage_pct] 0 } "*no figure activity_sq_coverage_pct*"
equal "summary: the activity's coverage" { line_value $lines activity_coverage_pct } 95.24
equal "summary: pins annotated" { line_value $lines activity_pins_annotated } 20000
raises "summary: a fast corner without the vectorless power fails" {
  summary $slow [read_figures [file join $cases figs_fast_novectorless.txt]] 0 } "*no figure power_vectorless_mw*"
raises "summary: a corner without hold fails" {
  summary [read_figures [file join $cases figs_nohold.txt]] $fast 0 } "*no figure hold_slow_ns*"
raises "summary: a DRC count that is not a count fails" { summary $slow $fast -1 } "*not a count*"
# figs_slow_tiny.txt is figs_slow.txt with hold_slow_ns -0.00004 (a -0.04 ps hold miss) and setup_slow_ns
# 0.12345: the summary keeps both to 0.01 ps, the miss negative as printed
set tiny [summary [read_figures [file join $cases figs_slow_tiny.txt]] $fast 0]
equal "summary: a -0.04 ps hold miss prints slack_slow_ns -0.00004" { line_value $tiny slack_slow_ns } -0.00004
equal "summary: ... and as printed fails the >= 0 limit" { expr { [line_value $tiny slack_slow_ns] >= 0 } } 0
equal "summary: hold_slow_ns to 0.01 ps" { lindex [lsearch -inline $tiny "hold_slow_ns = *"] 2 } -0.00004
equal "summary: setup_slow_ns keeps its fifth decimal" { lsearch -inline $tiny "setup_slow_ns = *" } \
  "setup_slow_ns = 0.12345"
# the summary's lines read back by read_figures (what flow/summary.tcl prints, what sign-off reads)
set back [file join $root build flow-test summary_tiny.txt]
file mkdir [file dirname $back]
set fh [open $back w]; puts $fh [join $tiny "\n"]; close $fh
equal "summary: its lines read back, slack_slow_ns negative" { dict get [read_figures $back] slack_slow_ns } -0.00004

puts "$passed passed, $failed failed"
exit [expr { $failed > 0 }]
