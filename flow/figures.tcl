# flow/figures.tcl: readers of the stock flow's report files, for flow/run.sh and flow/timing.tcl.
# Plain Tcl (tclsh or openroad); tests: tests/flow/test_figures.tcl (make flow-test).
# Every reader raises a Tcl error on a missing, empty-where-it-must-not-be or garbled input: a figure is
# never made up from what could not be read.

# read_text WHO PATH WHAT: the whole text of a file, or the error "WHO: no WHAT PATH" when it is missing.
proc read_text { who path what } {
  if { ![file isfile $path] } {
    error "$who: no $what $path"
  }
  set fh [open $path r]
  set text [read $fh]
  close $fh
  return $text
}

# drc_violations PATH: the number of violations in a detailed router's DRC report (5_route_drc.rpt).
# The report repeats three lines a violation:
#   violation type: Short
#     srcs: net_a net_b
#     bbox = ( 1.2, 3.4 ) - ( 1.3, 3.5 ) on Layer M2
# A clean route writes an empty report. Any other line, or a group cut short, is an error.
proc drc_violations { path } {
  set text [read_text drc_violations $path "report"]
  set n 0
  set field 0
  set lineno 0
  foreach line [split $text "\n"] {
    incr lineno
    if { [string trim $line] eq "" } {
      continue
    }
    switch $field {
      0 {
        if { ![regexp {^\s*violation type:\s*\S} $line] } {
          error "drc_violations: $path line $lineno: expected 'violation type:', read '$line'"
        }
      }
      1 {
        if { ![regexp {^\s*srcs:} $line] } {
          error "drc_violations: $path line $lineno: expected 'srcs:', read '$line'"
        }
      }
      2 {
        set num {-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
        set re "^\\s*bbox = \\( *$num, *$num *\\) - \\( *$num, *$num *\\) on Layer \\S+"
        if { ![regexp $re $line] } {
          error "drc_violations: $path line $lineno: expected 'bbox = ( x, y ) - ( x, y ) on Layer L', read '$line'"
        }
        incr n
      }
    }
    set field [expr { ($field + 1) % 3 }]
  }
  if { $field != 0 } {
    error "drc_violations: $path ends inside a violation (line $lineno)"
  }
  return $n
}

# stage_times PATH: {elapsed_s cpu_s} of one step's log from the stock flow, read from its closing line
#   Elapsed time: 0:09.92[h:]min:sec. CPU time: user 9.34 sys 0.48 (99%). Peak memory: 296828KB.
# (elapsed as [h:]m:s; cpu = user + sys). The last such line counts; none is an error.
proc stage_times { path } {
  set text [read_text stage_times $path "log"]
  set found 0
  set re {Elapsed time: ([0-9:.]+)\[h:\]min:sec\. CPU time: user ([0-9.]+) sys ([0-9.]+)}
  foreach line [split $text "\n"] {
    if { [regexp $re $line -> el user sys] } {
      set found 1
      set parts [split $el ":"]
      if { [llength $parts] < 2 || [llength $parts] > 3 } {
        error "stage_times: $path: elapsed time '$el' is not \[h:\]m:s"
      }
      set secs 0.0
      foreach p $parts {
        if { ![string is double -strict $p] } {
          error "stage_times: $path: elapsed time '$el' is not \[h:\]m:s"
        }
        set secs [expr { $secs * 60.0 + $p }]
      }
      set elapsed $secs
      set cpu [expr { $user + $sys }]
    }
  }
  if { !$found } {
    error "stage_times: $path has no 'Elapsed time: ... CPU time: user U sys S' line"
  }
  return [list $elapsed $cpu]
}

# figure NAME VALUE [DIGITS]: the line "NAME = VALUE" for a finite number, else an error; DIGITS decimals.
# A negative value never prints as zero or more: one that would round to zero prints as minus one in the
# last digit (-0.00004 at 4 decimals is "-0.0001", not "-0.0000"), so that a limit ">= 0" on the printed
# figure fails as it fails on the value.
proc figure { name value { digits 4 } } {
  if { ![string is double -strict $value] } {
    error "figure $name: '$value' is not a number"
  }
  if { $value != $value || abs($value) > 1e300 } {
    error "figure $name: '$value' is not finite"
  }
  if { [string is integer -strict $value] } {
    return "$name = $value"
  }
  set text [format "%.*f" $digits $value]
  if { $value < 0 && $text >= 0 } {
    set text [format "%.*f" $digits [expr { -pow(10.0, -$digits) }]]
  }
  return "$name = $text"
}

# The decimals of a slack in ns: 0.01 ps (the timer's slack is in ps; 4 decimals printed -0.04 ps as
# -0.0000).
set ::slack_digits 5

# slack_figure NAME VALUE_NS: a slack's figure line, to 0.01 ps.
proc slack_figure { name value } {
  return [figure $name $value $::slack_digits]
}

# read_figures PATH: a dict of the "name = number" lines of a figure file (timing.tcl's). A blank line
# is skipped; any other line, a repeated name or an empty file is an error.
proc read_figures { path } {
  set text [read_text read_figures $path "figure file"]
  set d [dict create]
  set lineno 0
  foreach line [split $text "\n"] {
    incr lineno
    if { [string trim $line] eq "" } {
      continue
    }
    if { ![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]
         || ![string is double -strict $value] } {
      error "read_figures: $path line $lineno: not 'name = number': '$line'"
    }
    if { [dict exists $d $name] } {
      error "read_figures: $path line $lineno: $name given twice"
    }
    dict set d $name $value
  }
  if { [dict size $d] == 0 } {
    error "read_figures: $path has no figure"
  }
  return $d
}

proc need_figure { d name where } {
  if { ![dict exists $d $name] } {
    error "summary: $where has no figure $name"
  }
  return [dict get $d $name]
}

# summary SLOW FAST DRC: the bench's figure lines from the two corners' figure dicts and the DRC count:
#   violations = DRC violations + unrouted nets
#   slack_slow_ns, slack_fast_ns = min(setup, hold) worst slack at that corner
#   power_mw (fast corner, a locked run's activity: the worse of the two modulator modes, worse_power), then
#   power_logic_mash_mw and power_logic_sq_mw, power_vectorless_mw, each activity's coverage, then the
#   corners' setup/hold/recovery/removal, cells, instances, area.
# worse_power MASH SQ: the larger of the two modes' powers in mW (each a positive number, else an error).
proc worse_power { mash sq } {
  foreach { what v } [list "the MASH mode's" $mash "the quantizer mode's" $sq] {
    if { ![string is double -strict $v] || $v <= 0 } {
      error "worse_power: $what power '$v' is not a positive number"
    }
  }
  return [expr { max($mash, $sq) }]
}
proc summary { slow fast drc } {
  if { ![string is integer -strict $drc] || $drc < 0 } {
    error "summary: DRC count '$drc' is not a count"
  }
  set unrouted [need_figure $fast unrouted_nets "the fast corner"]
  set lines {}
  lappend lines [figure violations [expr { $drc + $unrouted }]]
  foreach { c d } [list slow $slow fast $fast] {
    set s [need_figure $d setup_${c}_ns "the $c corner"]
    set h [need_figure $d hold_${c}_ns "the $c corner"]
    lappend lines [slack_figure slack_${c}_ns [expr { min($s, $h) }]]
  }
  set pm [need_figure $fast power_logic_mash_mw "the fast corner"]
  set ps [need_figure $fast power_logic_sq_mw "the fast corner"]
  lappend lines [figure power_mw [worse_power $pm $ps] 5]
  lappend lines [figure power_logic_mash_mw $pm 5]
  lappend lines [figure power_logic_sq_mw $ps 5]
  lappend lines [figure power_vectorless_mw [need_figure $fast power_vectorless_mw "the fast corner"] 5]
  foreach m { "" _sq } {
    lappend lines [figure activity${m}_coverage_pct [need_figure $fast activity${m}_coverage_pct "the fast corner"] 2]
    foreach k { pins_annotated pins } {
      lappend lines [figure activity${m}_$k [need_figure $fast activity${m}_$k "the fast corner"]]
    }
  }
  foreach { c d } [list slow $slow fast $fast] {
    foreach k { setup hold recovery removal } {
      lappend lines [slack_figure ${k}_${c}_ns [need_figure $d ${k}_${c}_ns "the $c corner"]]
    }
  }
  lappend lines [figure drc_violations $drc]
  lappend lines [figure unrouted_nets $unrouted]
  foreach k { cells instances } {
    lappend lines [figure $k [need_figure $fast $k "the fast corner"]]
  }
  lappend lines [figure area_um2 [need_figure $fast area_um2 "the fast corner"] 2]
  lappend lines [figure die_um2 [need_figure $fast die_um2 "the fast corner"] 2]
  lappend lines [figure power_leakage_uw [need_figure $fast power_leakage_uw "the fast corner"] 4]
  lappend lines [figure power_leakage_sq_uw [need_figure $fast power_leakage_sq_uw "the fast corner"] 4]
  return $lines
}

# times_cpu_s TEXT: user + sys CPU seconds of the shell and its children from the two lines that bash's
# builtin 'times' prints ("0m0.012s 0m0.004s" for the shell, then its children's). Anything else is an
# error.
proc times_cpu_s { text } {
  set lines {}
  foreach l [split [string trim $text] "\n"] {
    if { [string trim $l] ne "" } {
      lappend lines [string trim $l]
    }
  }
  if { [llength $lines] != 2 } {
    error "times_cpu_s: expected the two lines of bash's 'times', read '$text'"
  }
  set total 0.0
  foreach l $lines {
    set words [split $l " "]
    if { [llength $words] != 2 } {
      error "times_cpu_s: not 'user sys': '$l'"
    }
    foreach w $words {
      if { ![regexp {^([0-9]+)m([0-9]+(?:\.[0-9]*)?)s$} $w -> m s] } {
        error "times_cpu_s: not MmS.SSSs: '$w'"
      }
      set total [expr { $total + 60.0 * $m + $s }]
    }
  }
  return $total
}

# activity_annotation TEXT: the counts of OpenSTA's report_activity_annotation (after read_vcd), as the
# dict {annotated N unannotated M}: N from the source's line ("vcd N" or "saif N"), M from "unannotated M".
# Lines before them ("Annotated N pin activities.") are skipped; a missing or repeated count, a
# count that is not a whole number, or no pin at all is an error.
proc activity_annotation { text } {
  set d [dict create]
  foreach line [split $text "\n"] {
    set line [string trim $line]
    if { [regexp {^(vcd|saif|unannotated)\s+(\S+)$} $line -> key n] } {
      if { ![string is integer -strict $n] || $n < 0 } {
        error "activity_annotation: '$line': the count is not a whole number"
      }
      set k [expr { $key eq "unannotated" ? "unannotated" : "annotated" }]
      if { [dict exists $d $k] } {
        error "activity_annotation: two '$k' counts"
      }
      dict set d $k $n
    }
  }
  foreach k { annotated unannotated } {
    if { ![dict exists $d $k] } {
      error "activity_annotation: no $k count in '[string range $text 0 200]'"
    }
  }
  if { [dict get $d annotated] + [dict get $d unannotated] == 0 } {
    error "activity_annotation: no pin counted"
  }
  return $d
}
