#!/usr/bin/env bash
# flow/activity.sh NETLIST DIR MODE: the activity of the routed logic in a locked run, for the power
# (flow/README.md, "Power"; run by flow/run.sh in its own run folder, nothing shared with other benches).
# MODE is the modulator mode (no default; anything else fails):
#   mash  the MASH 1-1 (CTRL's reset modes, calibration on), 30 us;
#   sq    the segmented quantizer as the register map sets its mode (docs/registers.md "CTRL.ls": CTRL sq | ls
#         with the calibration, CAL = 0x72B9, kcsim --modulator sq --lowspur on --reg 6=29369), 34 us (its
#         calibration's longer windows: cal_done at 20.6 us on the tt fit, and the window below needs 8.5 us more).
#   1. the model kcsim (build/kcsim, the Verilated logic/*.sv) on the committed tt fit
#      (tests/cases/model/fit_tt.txt) at word 16.4, calibration on, 5% DAC mismatch, in MODE, with
#      KC_DIN_TRACE: every input change of the logic and the dout that followed (DIR/din_trace.txt);
#   2. Icarus Verilog: that trace replayed into NETLIST (the flow's 6_final.v) with the kit's
#      combinational cell models (the platform's verilog/stdcell, TT files) and flow/sim_cells.v for the
#      sequential cells; the netlist's dout must equal the trace's at every change (flow/replay_tb.v);
#   3. the VCD of the netlist's nets over ACT_PERIODS (default 2048) reference periods, from the
#      ACT_SETTLE-th (default 64) rising edge of ref after the netlist's lock and cal_done are both 1:
#      DIR/activity.vcd (a build product, never committed).
# Prints "name = number" lines on stdout (activity_vectors, activity_dout_checked, activity_dout_mismatches,
# activity_window_us, activity_window_start_us, activity_ref_periods, activity_wall_s); exit status
# non-zero on any failure (no kcsim, no lock in the trace, a mismatch, a garbled trace).
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
fail() { echo "flow activity: FAIL: $*" >&2; exit 1; }
[ $# -eq 3 ] || fail "usage: flow/activity.sh NETLIST DIR mash|sq"
netlist=$1 dir=$2 mode=$3
case $mode in
  mash) modeargs=(--time-us 30) ;;
  sq) modeargs=(--time-us 34 --modulator sq --lowspur on --reg 6=29369) ;;
  *) fail "the mode is mash or sq, not '$mode'" ;;
esac
flow_home=${FLOW_HOME:-/opt/orfs/flow}
kcsim=${KCSIM:-$root/build/kcsim}
fit=$root/tests/cases/model/fit_tt.txt
cells=$flow_home/platforms/asap7/verilog/stdcell
settle=${ACT_SETTLE:-64} periods=${ACT_PERIODS:-2048}
[ -f "$netlist" ] || fail "no netlist $netlist"
[ -x "$kcsim" ] || fail "no $kcsim: run 'make build' first"
[ -f "$fit" ] || fail "no fit $fit"
command -v iverilog > /dev/null || fail "iverilog is not on PATH"
command -v vvp > /dev/null || fail "vvp is not on PATH"
models=()
for f in AO INVBUF OA SIMPLE; do
  m=$(ls "$cells"/asap7sc7p5t_${f}_RVT_TT_*.v 2> /dev/null | head -n 1)
  [ -n "$m" ] || fail "no kit model asap7sc7p5t_${f}_RVT_TT_*.v in $cells"
  models+=("$m")
done
[ -f "$cells/empty.v" ] || fail "no $cells/empty.v"
mkdir -p "$dir"
rm -f "$dir/din_trace.txt" "$dir/activity.vcd" "$dir/replay.vvp"
t0=$(date +%s.%N)

KC_DIN_TRACE=$dir/din_trace.txt "$kcsim" --fit "$fit" --fcw 16.4 --dac-mismatch 0.05 --cal on "${modeargs[@]}" --quiet \
  > "$dir/kcsim.txt" 2> "$dir/kcsim.err" || fail "kcsim (see $dir/kcsim.err)"
[ -s "$dir/din_trace.txt" ] || fail "kcsim wrote no trace"
grep -qx 'lock = 1' "$dir/kcsim.txt" || fail "the traced run did not end locked ($dir/kcsim.txt)"

iverilog -g2005 -o "$dir/replay.vvp" -s kc_replay_tb "$root/flow/replay_tb.v" "$root/flow/sim_cells.v" \
  "${models[@]}" "$cells/empty.v" "$netlist" > "$dir/iverilog.log" 2>&1 || { tail -n 20 "$dir/iverilog.log" >&2; fail "iverilog"; }
vvp -n "$dir/replay.vvp" +trace="$dir/din_trace.txt" +vcd="$dir/activity.vcd" +settle="$settle" +periods="$periods" \
  > "$dir/replay.log" 2>&1 || { tail -n 20 "$dir/replay.log" >&2; fail "the replay (log $dir/replay.log)"; }
grep -qi 'fatal' "$dir/replay.log" && { tail -n 20 "$dir/replay.log" >&2; fail "the replay (log $dir/replay.log)"; }
[ -s "$dir/activity.vcd" ] || fail "the replay wrote no VCD"
t1=$(date +%s.%N)

get() {  # get NAME: the replay's "replay: NAME = number"
  local v
  v=$(sed -n "s/^replay: $1 = \([-0-9.]*\)$/\1/p" "$dir/replay.log")
  [ -n "$v" ] || fail "the replay printed no $1"
  printf '%s' "$v"
}
mis=$(get dout_mismatches)
[ "$mis" = 0 ] || fail "$mis dout mismatches in the replay"
echo "activity_vectors = $(get vectors)"
chk=$(get dout_checked)
[ "$chk" -gt 1000 ] || fail "only $chk dout values checked in the replay"
echo "activity_dout_checked = $chk"
echo "activity_dout_mismatches = $mis"
awk -v w="$(get window_ps)" -v s="$(get window_start_ps)" 'BEGIN {
  printf "activity_window_us = %.4f\nactivity_window_start_us = %.4f\n", w / 1e6, s / 1e6 }'
echo "activity_ref_periods = $(get window_ref_periods)"
awk -v a="$t0" -v b="$t1" 'BEGIN { printf "activity_wall_s = %.1f\n", b - a }'
