#!/usr/bin/env bash
# benches/route/table.sh [DIR] [CORNERS]: the drive table as markdown on stdout, from the run folders
# DIR/CORNER (default build/route, "tt ss ff") that benches/route/run.sh wrote (table.csv and figures.txt each).
# The hook for the integration guide and the datasheet: the rows of every corner in one table (the m6 wire's
# grid lengths, then the clock-net wire's), then the longest routes and the seeds' duty at the longest m6 route.
# Fails on a missing folder, file or figure (a table with a hole is never printed).
set -euo pipefail
fail() { echo "route table: $*" >&2; exit 1; }
dir=${1:-build/route}
corners=${2:-tt ss ff}
grid=" ${LENGTHS:-0 25 50 100 150 200} "
for c in $corners; do
  [ -s "$dir/$c/table.csv" ] && [ -s "$dir/$c/figures.txt" ] || fail "no $dir/$c/table.csv or figures.txt (run: make drive-table CORNER=$c)"
done
fig() { sed -n "s/^$1 = //p" "$2" | head -n 1; }
need() { local v; v=$(fig "$1" "$2"); [ -n "$v" ] || fail "no $1 in $2"; echo "$v"; }
# the whole table is made first and printed only when every row and figure was found
body() {
for wire in m6 clk; do
  c0=$(set -- $corners; echo "$1")
  rc=$(awk -F, -v w=$wire '$1 == w { printf "%.4g ohm/um, %.4g fF/um", $3, $4; exit }' "$dir/$c0/table.csv")
  [ -n "$rc" ] || fail "no $wire rows in $dir/$c0/table.csv"
  echo
  echo "**$wire** ($rc, times rspread and cspread), 10 pi segments, 50 fF at the far end:"
  echo
  echo "| L (um) | corner | far vmin / vmax (V) | far rise / fall 20-80% of its swing (ps) | far duty (%) | vdd_buf avg / peak (mA) | holds |"
  echo "|---|---|---|---|---|---|---|"
  for L in $grid; do
    for c in $corners; do
      awk -F, -v w=$wire -v L="$L" -v c=$c '$1 == w && $2 + 0 == L + 0 {
        if ($7 == "no clock") printf "| %g | %s | %.3f / %.3f | no edge at vdd/2 +- 70 mV | - | - | no |\n", L, c, $5, $6
        else printf "| %g | %s | %.3f / %.3f | %.1f / %.1f | %.2f | %.3f / %.2f | %s |\n", L, c, $5, $6, $7, $8, $9, $14, $15, ($21 == 1) ? "yes" : "no"
        f = 1 } END { exit !f }' "$dir/$c/table.csv" || fail "no $wire row at $L um in $dir/$c/table.csv"
    done
  done
done
echo
echo "| corner | vdd (V) | band, vctrl (V), freq (GHz) | longest m6 route (um) | longest clock-net route (um) | far-end duty at the longest m6 route, 20 seeds: mean, sigma, mean -/+ 3 sigma (%) | the seeds' highest vmin / lowest vmax at that route (V) |"
echo "|---|---|---|---|---|---|---|"
for c in $corners; do
  f=$dir/$c/figures.txt
  vals=()
  for k in vdd band vctrl freq_ghz longest_m6_um longest_clk_um seeds_duty_mean_pct seeds_duty_sigma_pct \
           seeds_duty_low_pct seeds_duty_high_pct seeds_vmin_max_v seeds_vmax_min_v; do
    v=$(need "$k" "$f") || exit 1
    vals+=("$v")
  done
  printf '| %s | %s | %s, %s, %.4f | %s | %s | %.2f, %.3f, %.2f / %.2f | %.3f / %.3f |\n' "$c" "${vals[@]}"
done
}
out=$(body) || exit 1
printf '%s\n' "$out"
