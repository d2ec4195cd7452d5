#!/usr/bin/env bash
# benches/powerup/summary.sh RUNS.CSV RAMP_NS [FAST_NS]: the power-up bench's figures from its table of runs
# (benches/powerup/run.sh writes it). RUNS.CSV: the header
#   temp_c,ramp_ns,seed,kind,running,edges_window,freq_ghz,swing_v,start_ns,p_end_v,n_end_v,out_edges
# then one row a run: kind row (a run of the row, or of a sweep's ramp) or miss (the listed fast ramp), running 0
# or 1 (kcmeas running), the rest numbers.
# Prints one line a run of kind row at RAMP_NS (and, with FAST_NS, of kind miss at FAST_NS), then
#   stopped_runs = N       runs of kind row at RAMP_NS whose ring does not run at the end
#   runs = N               runs of kind row at RAMP_NS
#   start_ns_max = X       the latest start over those that run (printed when one runs)
#   freq_end_min_ghz = X   the lowest frequency at the end over those that run (printed when one runs)
#   out_edges = N          out's edges over every run of the table (the output gate is off in every run)
#   ramp_ns = RAMP_NS
# and with FAST_NS:
#   listed_misses = N      runs of kind miss at FAST_NS whose ring does not run (MISS (listed); never a failure)
#   fast_runs = N          runs of kind miss at FAST_NS
#   fast_ramp_ns = FAST_NS
# Fails (non-zero, a message, nothing on stdout) on a missing or empty file, another header, a row with the wrong
# field count, a field that is not a number (kind: not row or miss; running: not 0 or 1), no run of kind row at
# RAMP_NS, or FAST_NS given with no run of kind miss at it. Tests: tests/powerup/test_summary.sh.
set -euo pipefail
[ $# -ge 2 ] && [ $# -le 3 ] || { echo "usage: summary.sh RUNS.CSV RAMP_NS [FAST_NS]" >&2; exit 2; }
csv=$1 ramp=$2 fast=${3:-}
[ -s "$csv" ] || { echo "power-up summary: no (or an empty) table $csv" >&2; exit 1; }
out=$(LC_ALL=C awk -F, -v ramp="$ramp" -v fast="$fast" -v file="$csv" '
  function bad(m) { print "power-up summary: " file ": " m > "/dev/stderr"; err = 1; exit 1 }
  function isnum(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
  BEGIN { if (!isnum(ramp) || (fast != "" && !isnum(fast))) { print "power-up summary: a ramp is not a number" > "/dev/stderr"; err = 1; exit 1 } }
  NR == 1 {
    if ($0 != "temp_c,ramp_ns,seed,kind,running,edges_window,freq_ghz,swing_v,start_ns,p_end_v,n_end_v,out_edges") bad("not the header of a power-up table")
    next
  }
  {
    if (NF != 12) bad("line " NR " has " NF " fields, not 12")
    for (i = 1; i <= 12; i++) if (i != 4 && !isnum($i)) bad("line " NR ": field " i " (" $i ") is not a number")
    if ($4 != "row" && $4 != "miss") bad("line " NR ": kind " $4 " is not row or miss")
    if ($5 != "0" && $5 != "1") bad("line " NR ": running " $5 " is not 0 or 1")
    edges += $12
    what = sprintf("%s C, ramp %s ns, seed %s", $1, $2, $3)
    if ($4 == "row" && $2 + 0 == ramp + 0) {
      n++
      if ($5 == 1) {
        ok++
        printf "run %s: running, %.3f GHz at the end, from %.3f ns\n", what, $7, $9
        if (ok == 1 || $9 + 0 > smax) smax = $9 + 0
        if (ok == 1 || $7 + 0 < fmin) fmin = $7 + 0
      } else {
        stopped++
        printf "run %s: STOPPED (op %.3f V, on %.3f V at the end)\n", what, $10, $11
      }
    } else if (fast != "" && $4 == "miss" && $2 + 0 == fast + 0) {
      nf++
      if ($5 == 1) printf "run %s: PASS (listed miss, now passing), %.3f GHz at the end\n", what, $7
      else { miss++; printf "run %s: MISS (listed): stopped (op %.3f V, on %.3f V at the end)\n", what, $10, $11 }
    }
  }
  END {
    if (err) exit 1
    if (NR < 2) bad("no run in the table")
    if (n == 0) bad("no run of the row at " ramp " ns")
    if (fast != "" && nf == 0) bad("no run of the listed miss at " fast " ns")
    printf "stopped_runs = %d\nruns = %d\n", stopped, n
    if (ok > 0) printf "start_ns_max = %.4f\nfreq_end_min_ghz = %.4f\n", smax, fmin
    printf "out_edges = %d\nramp_ns = %s\n", edges, ramp
    if (fast != "") printf "listed_misses = %d\nfast_runs = %d\nfast_ramp_ns = %s\n", miss, nf, fast
  }' "$csv")
printf '%s\n' "$out"
