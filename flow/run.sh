#!/usr/bin/env bash
# flow/run.sh: the logic (logic/*.sv, top kc_logic) through the kit's stock OpenROAD flow-scripts for
# asap7, synthesis to the routed and finished layout (flow/config.mk, flow/constraint.sdc), then timed at
# the slow and the fast corner, one corner's libraries loaded at a time (flow/timing.tcl), and the
# figures printed on stdout, "name = number" (flow/summary.tcl):
#   violations      the detailed router's DRC violations (5_route_drc.rpt) + nets left unrouted
#   slack_slow_ns   min(worst setup, worst hold) slack at the slow corner (WC libraries), 5% derate
#   slack_fast_ns   the same at the fast corner (BC libraries)
#   power_mw        the routed logic in operation at the fast corner under a locked run's activity (the
#                   model kcsim at 16.4 replayed into the routed netlist, flow/activity.sh; timing.tcl), the
#                   worse of the two modulator modes' figures (the row power_logic reads it):
#   power_logic_mash_mw, power_logic_sq_mw  the same in the MASH 1-1's mode and in the segmented quantizer's
#                   (CTRL sq | ls, CAL 0x72B9: docs/registers.md), each from its own locked run
#   power_vectorless_mw  the same with the timer's vectorless activity (the figure before the issue "A
#                   clock for a real clock tree"), activity_coverage_pct the share of pins annotated
# and more (setup/hold/recovery/removal by corner, cells, area, CPU and wall time), and the corners' worst
# paths in the run folder's worst_paths.txt (flow/worst_paths.txt is a committed copy). Every slack is printed
# in ns to 5 decimals (0.01 ps), and a negative one never as zero (flow/figures.tcl, slack_figure).
# The command bench `flow` (signoff/kiloclock.toml) starts it in the project's root with SIGNOFF_DIR set
# and it works there; by hand (make flow) it works in build/flow/. The run folder is cleared first.
# FLOW_NUM_CORES (default 4) sets the flow's threads. The layout does not depend on it: with 4 threads the stock flow
# wrote a 6_final.def byte for byte that of 2 threads (the same 3_place.odb, 4_cts.odb, 5_route.odb and 6_final.v, and
# every figure and worst path the same), in 21.6 minutes against 46.5 (a clean clone of 05b1a16 by hand, 1294 s wall,
# 3431 s user, detailed routing 866 s; CI's run of 1f3ead5 at 2 threads, detailed routing 1814 s). Exit status non-zero on any failure of the flow,
# of a timing session, a missing report or an unparsed value.
set -euo pipefail
start=$SECONDS
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
dir=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cores=${FLOW_NUM_CORES:-4}
fail() { echo "flow bench: FAIL: $*" >&2; exit 1; }
[ -f "$flow_home/Makefile" ] || fail "no stock flow at $flow_home (FLOW_HOME)"
command -v openroad > /dev/null || fail "openroad is not on PATH"
command -v tclsh > /dev/null || fail "tclsh is not on PATH"
mkdir -p "$dir"

# One flow a sign-off run: every row of the bench names the corner tt alone (the flow times its own slow and
# fast corners, one corner's libraries loaded at a time), so the sign-off command runs it once.
work=$dir/orfs
rm -rf "$work"
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

echo "flow bench: stock flow (synthesis to finish), log $dir/flow.log" >&2
"${orfs[@]}" finish > "$dir/flow.log" 2>&1 || { tail -n 30 "$dir/flow.log" >&2; fail "the stock flow (log $dir/flow.log)"; }

# Folders and the corners' library lists, as the flow's own Makefile resolves them.
vars=$("${orfs[@]}" -s print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR print-PLATFORM_DIR \
  print-SLOW_LIB_FILES print-FAST_LIB_FILES 2> /dev/null) || fail "the flow's variables (make print-...)"
var() { local v; v=$(printf '%s\n' "$vars" | sed -n "s/^$1: //p"); [ -n "$v" ] || fail "the flow's $1 is empty"; printf '%s' "$v"; }
results=$(var RESULTS_DIR) reports=$(var REPORTS_DIR) logs=$(var LOG_DIR) platform=$(var PLATFORM_DIR)
for f in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$reports/5_route_drc.rpt"; do
  [ -f "$f" ] || fail "the flow wrote no $f"
done

# The activity of the routed netlist in a locked run of each modulator mode (kcsim's trace replayed, a VCD in
# this run's folder): the MASH 1-1 in activity/, the segmented quantizer in activity_sq/ (its figure lines
# renamed activity_sq_*).
[ -f "$results/6_final.v" ] || fail "the flow wrote no $results/6_final.v"
echo "flow bench: activity (kcsim at 16.4 replayed into the routed netlist, MASH mode), in $dir/activity" >&2
FLOW_HOME=$flow_home bash "$root/flow/activity.sh" "$results/6_final.v" "$dir/activity" mash > "$dir/activity.txt" \
  || fail "the activity (flow/activity.sh; $dir/activity)"
echo "flow bench: activity (the same, the segmented quantizer's mode), in $dir/activity_sq" >&2
FLOW_HOME=$flow_home bash "$root/flow/activity.sh" "$results/6_final.v" "$dir/activity_sq" sq > "$dir/activity_sq.raw" \
  || fail "the activity (flow/activity.sh; $dir/activity_sq)"
sed 's/^activity_/activity_sq_/' "$dir/activity_sq.raw" > "$dir/activity_sq.txt"
[ "$(grep -c '^activity_sq_' "$dir/activity_sq.txt")" -ge 7 ] || fail "the quantizer's activity printed too few figures"

for corner in slow fast; do
  libs=$(var "$(tr a-z A-Z <<< "$corner")_LIB_FILES")
  echo "flow bench: timing at the $corner corner, log $dir/timing_$corner.log" >&2
  FLOW_CORNER=$corner FLOW_LIBS=$libs FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
    FLOW_FIGS=$dir/figures_$corner.txt FLOW_PLATFORM_DIR=$platform FLOW_PATHS=$dir/paths_$corner.txt \
    FLOW_VCD=$dir/activity/activity.vcd FLOW_VCD_SQ=$dir/activity_sq/activity.vcd \
    openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$dir/timing_$corner.log" 2>&1 \
    || { tail -n 20 "$dir/timing_$corner.log" >&2; fail "timing at the $corner corner (log $dir/timing_$corner.log)"; }
  ! grep -n '^\[ERROR' "$dir/timing_$corner.log" >&2 || fail "errors in $dir/timing_$corner.log"
  # Any warning while reading the SPEF (a name not found leaves its pins without parasitics) fails.
  ! grep -n -m 5 -E '^\[WARNING STA-[0-9]+\] .*\.spef line' "$dir/timing_$corner.log" >&2 \
    || fail "the SPEF was not read cleanly ($dir/timing_$corner.log)"
done

times > "$dir/times.txt"
FLOW_WALL_S=$((SECONDS - start)) tclsh "$root/flow/summary.tcl" "$dir/figures_slow.txt" "$dir/figures_fast.txt" \
  "$reports/5_route_drc.rpt" "$logs" "$dir/times.txt" > "$dir/figures.txt" 2> "$dir/steps.txt" \
  || { cat "$dir/steps.txt" >&2; fail "the figures (flow/summary.tcl)"; }
cat "$dir/activity.txt" "$dir/activity_sq.txt" >> "$dir/figures.txt"
cat "$dir/steps.txt" >&2
# The corners' worst paths with the figures, one text file (copied by hand to flow/worst_paths.txt).
commit=$(git -C "$root" rev-parse --short HEAD 2> /dev/null || echo unknown)
dirty=$(git -C "$root" status --porcelain -- logic flow 2> /dev/null | wc -l)
{
  echo "# The logic's worst timing paths at the slow and the fast corner, and the flow bench's figures."
  echo "# Generated by flow/run.sh (make flow): flow/timing.tcl's report_checks on the routed layout and its"
  echo "# SPEF, one corner's libraries at a time, the 5% derate and flow/constraint.sdc; at commit $commit"
  echo "# ($dirty uncommitted changes under logic/ and flow/). Times in ps, slacks of the figures in ns."
  echo "#"
  sed 's/^/# /' "$dir/figures.txt"
  echo
  cat "$dir/paths_slow.txt" "$dir/paths_fast.txt"
} > "$dir/worst_paths.txt"
cat "$dir/figures.txt"
