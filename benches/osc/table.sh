#!/usr/bin/env bash
# benches/osc/table.sh DIR HEADER NETLIST OUT.csv VC [VC ...]
#
# The ring's tuning table: writes OUT.csv with the header band,vc,f_ghz and one row per band (0..15) at each
# control voltage VC (vca = vcb = VC), measured in DIR (created if needed) from the kit header HEADER (models,
# .temp, vdd, rspread, cspread: $SIGNOFF_HEADER or scripts/header.sh's output) and the leaf netlist NETLIST
# (kc_ring, kc_buf and kc_div at least: $SIGNOFF_NETLIST or circuits/*.sp). Shared by the oscillator bench
# (benches/osc/run.sh) and the model's fit bench, each in its own run folder: benches share this code,
# never its results. Exit status non-zero, with a message on stderr, on any
# ngspice failure.
#
# One transient per control voltage, the band code stepped inside it. The ring carries its real loads:
#   - kc_buf on op/on, its output loaded with 50 fF (a clock-tree root buffer and its wire) + one wire load;
#   - kc_div's input stage, taken from NETLIST's own kc_div by benches/osc/div_front.sh (every element on
#     ckp/ckn, every element on the nets those drive, and the wire capacitors of the nets reached): the
#     3+3-fin inverter on each of op and on, the 8-fin inverter behind the ckp one, their wire loads. The
#     divider's counter behind its internal clock ck is left out: with the whole kc_div (m = 16) every band
#     ran within 13 ppm of this (tt, 0.35 V: the oscillator bench's README, The loads), for 4.3 times the
#     CPU. OSC_DIV=full instantiates the whole kc_div (m = 16) instead, for that cross-check.
#   - wire loads 0.15 fF * wirescale * cspread on op and on (the parent level's, as in kc_analog).
# The band code (b0..b3) is a bench stimulus: a counter on the buffer's output (an adc_bridge, an XSPICE
# divide-by-OSC_SLOT and four toggle flip-flops, a dac_bridge with 20 ps edges onto the band pins), so that
# each band lasts exactly OSC_SLOT output periods, counted, whatever its frequency. The counter starts at
# band 15 (the ring's start-up slot, the shortest), then steps 0, 1, ..., 15; a fifth flip-flop stops the
# transient (ngspice `stop when`) once band 15 has had its slot again. kcmeas sweep then measures each band
# on its last slot: OSC_SETTLE periods dropped after the change, OSC_CYCLES periods counted (window.sh).
# The transient's time limit is only a cap (a ring slower than 0.5 GHz would reach it, and the run fails).
# The maximum step is set per transient from a probe of band 15 (its start-up slot alone): 55 points a cycle
# at the transient's fastest band, checked (50 at least) on the written time axis (run_one below).
# OSC_SPLIT="LO:HI ..." (window.sh: "12:15 6:11 0:5", as the model's fit sets it; empty: one transient) splits
# each control voltage's sweep over one transient a part, from the top band down, each at the step
# of its own fastest band: a part starts the counter at band LO - 1 (its start-up slot; 15 for LO = 0), runs
# bands LO..HI and stops as band HI + 1 begins (at the wrap for HI = 15, like the probe); the top part runs at
# band 15's step from the probe, each other part at the step that gives the band above it (its frequency
# from the part before) OSC_STEP_POINTS points a cycle. kcmeas sweep --bands measures each part; the parts
# make the same sweep_VC.csv (checked: bands 0..15 once each) and sweep_VC.fig (the bands, the worst
# settle_ppm_max and points_per_cycle_min over the parts, each part's step). The slow bands take fewer steps.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
. "$root/benches/osc/window.sh"
fail() { echo "osc table: $*" >&2; exit 1; }
[ $# -ge 5 ] || { echo "usage: table.sh DIR HEADER NETLIST OUT.csv VC [VC ...]" >&2; exit 2; }
dir=$1 header=$2 netlist=$3 out=$4
shift 4
kcmeas=${KCMEAS:-$root/build/meas/kcmeas}
jobs=${OSC_JOBS:-2}
[ -x "$kcmeas" ] || fail "no $kcmeas: run 'make meas' first"
[ -f "$header" ] || fail "no header $header"
[ -f "$netlist" ] || fail "no netlist $netlist"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
header=$(cd "$(dirname "$header")" && pwd)/$(basename "$header")
netlist=$(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")
vdd=$(sed -n 's/^\.param vdd *= *\([0-9.]*\).*/\1/p' "$header" | tail -n 1)
[ -n "$vdd" ] || fail "the header $header sets no vdd"
for leaf in kc_ring kc_buf kc_div; do
  grep -Eiq "^\.subckt +$leaf( |$)" "$netlist" || fail "the netlist $netlist holds no $leaf"
done

# ---- the divider's input stage, from the netlist's kc_div (benches/osc/div_front.sh)
front=$dir/div_front.sp
bash "$root/benches/osc/div_front.sh" "$netlist" > "$front" || fail "no input stage of kc_div in $netlist"

if [ "${OSC_DIV:-front}" = full ]; then
  divload="xdiv op on m0 m1 m2 m3 m4 w4 divo en vdd_div 0 kc_div
Vw4 w4 0 0
Vm0 m0 0 0
Vm1 m1 0 0
Vm2 m2 0 0
Vm3 m3 0 0
Vm4 m4 0 {vdd}
Cw_divo divo 0 {0.15f*wirescale*cspread}
Cw_en en 0 {0.15f*wirescale*cspread}
* the divider's TSPC nodes have no DC path with the clock still: 1e10 Ohm on every node for the operating point
.options rshunt=1e10"
else
  divload=".include $front
xdiv op on vdd_div 0 kc_div_front"
fi

# the cap on the transient: 17 slots of OSC_SLOT periods at 0.5 GHz
cap_ns=$(( 17 * OSC_SLOT * 2 ))
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

deck() {  # deck VC TMAX_PS STOP [START [FILE]] -> the deck on stdout; STOP: done (the sweep), wrap1 (stopped at the
          # wrap 15 -> 0: the probe, band 15's start-up slot only, or a split sweep's top part), or a code M (a
          # split sweep's part: stopped as code M begins); START: the counter's first code (15 unless given);
          # FILE: the wave file's name (sweep, probe)
  local vc=$1 tmax=$2 stop=$3 start=${4:-15} file=${5:-}
  local tff=() k stopnode=$stop partstop=""
  for k in 0 1 2 3; do if (( (start >> k) & 1 )); then tff[$k]=osc_tff; else tff[$k]=osc_tff0; fi; done
  [ -n "$file" ] || file=$([ "$stop" = done ] && echo sweep || echo probe)
  if [[ "$stop" =~ ^[0-9]+$ ]]; then
    # stop as code M begins: the product of the bit lines set in M (codes below M never hold all of them),
    # and wrap1 when the start code already holds them
    local expr="" n=0
    for k in 0 1 2 3; do (( (stop >> k) & 1 )) && { expr="$expr${expr:+ * }v(b$k)"; n=$((n + 1)); }; done
    (( (start & stop) == stop )) && { expr="$expr * v(wrap1)"; n=$((n + 1)); }
    for ((k = 1; k < n; k++)); do expr="$expr / {vdd}"; done
    stopnode=partdone
    partstop="* the part's stop: code $stop begins
Bpart partdone 0 V = $expr"
  fi
  cat <<END
* kiloclock-fracn oscillator band sweep at vca = vcb = $vc V (benches/osc/table.sh)
.include $header
.include $netlist
.param wirescale=${KC_WIRESCALE:-1}
* supplies, one a budget line
Vs_ring vdd_ring 0 {vdd}
Vs_buf vdd_buf 0 {vdd}
Vs_div vdd_div 0 {vdd}
Vvca vca 0 $vc
Vvcb vcb 0 $vc
xring vca vcb b0 b1 b2 b3 op on vdd_ring 0 kc_ring
* kc_buf's enable tied on (the logic level, vdd): the loads as in operation, the output running
Voe oe 0 {vdd}
xbuf op on oe out vdd_buf 0 kc_buf
$divload
Cw_op op 0 {0.15f*wirescale*cspread}
Cw_on on 0 {0.15f*wirescale*cspread}
Cload out 0 {50f+0.15f*wirescale*cspread}
* the band counter (bench stimulus): out -> /OSC_SLOT (first tick on the OSC_SLOT-th edge) -> four toggle
* flip-flops (b0 the LSB, each clocked by the previous one's complement: an up counter), started at 15;
* a fifth one marks the first wrap (15 -> 0), a sixth raises 'done' at the second
Aadc [out] [d_out] osc_adc
Adiv d_out d_tick osc_div
Ahi d_hi osc_hi
At0 d_hi d_tick  null null d_q0 d_n0 ${tff[0]}
At1 d_hi d_n0    null null d_q1 d_n1 ${tff[1]}
At2 d_hi d_n1    null null d_q2 d_n2 ${tff[2]}
At3 d_hi d_n2    null null d_q3 d_n3 ${tff[3]}
At4 d_hi d_n3    null null d_q4 d_n4 osc_tff0
At5 d_hi d_n4    null null d_q5 d_n5 osc_tff0
Adac [d_q0 d_q1 d_q2 d_q3 d_q4 d_q5] [b0 b1 b2 b3 wrap1 done] osc_dac
Rwrap1 wrap1 0 1meg
Rdone done 0 1meg${partstop:+
$partstop}
.model osc_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model osc_div d_fdiv(div_factor=$OSC_SLOT high_cycles=1 i_count=1 rise_delay=1p fall_delay=1p)
.model osc_hi d_pullup
.model osc_tff d_tff(clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)
.model osc_tff0 d_tff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model osc_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)
* start-up kick of the ring
.ic v(op)={vdd} v(on)=0
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
stop when v($stopnode) > $half
tran 1p ${cap_ns}n 0 ${tmax}p
wrdata $dir/${file}_$vc.txt v(out) v(b0) v(b1) v(b2) v(b3) v(done)
.endc
.end
END
}

# ngrun NAME: ngspice on NAME.sp in DIR; a KLU deck that fails runs once more with the sparse solver (klu
# off its .options line; the first log kept as NAME.log.klu), as the fit's decks do
ngrun() {
  ngrun_once "$1" 2> "$dir/$1.klu.err" && { rm -f "$dir/$1.klu.err"; return 0; }
  grep -Eq '^\.options .* klu( |$)' "$dir/$1.sp" || { cat "$dir/$1.klu.err" >&2; return 1; }
  mv "$dir/$1.log" "$dir/$1.log.klu"; rm -f "$dir/$1.klu.err"
  sed -i -E 's/^(\.options .*) klu( |$)/\1\2/' "$dir/$1.sp"
  ngrun_once "$1"
}
ngrun_once() {  # ngrun_once NAME: ngspice on NAME.sp in DIR; fails on any error and on a run that missed its stop
  local log=$dir/$1.log
  if ! (cd "$dir" && ngspice -b "$1.sp" > "$log" 2>&1); then
    echo "osc table: ngspice failed on $dir/$1.sp (see $log)" >&2; return 1
  fi
  if grep -Eiq 'aborted|timestep too small|^error|unknown model type|unable to find definition' "$log"; then
    echo "osc table: ngspice failed on $dir/$1.sp (see $log)" >&2; return 1
  fi
  if ! grep -q 'condition met: stop' "$log"; then
    echo "osc table: $dir/$1.sp reached its cap of $cap_ns ns before its last slot (see $log)" >&2; return 1
  fi
}

run_one() {  # run_one VC: the transient and its table rows (sweep_VC.csv)
  # The step: band 15 is the sweep's fastest band, so a probe (the same deck stopped after the start-up
  # slot, at OSC_TMAX_PS) measures it first (OSC_PROBE_CYCLES periods after OSC_PROBE_SKIP, window.sh: 4
  # after 1), and the sweep runs at the step that gives band 15 OSC_STEP_POINTS (55) points a cycle (never
  # above 4 x OSC_TMAX_PS; a split sweep: table.sh's head). A sweep whose counted windows
  # still got fewer than OSC_MIN_POINTS (50) runs once more with the step scaled to give 55.
  local vc=$1 tmax try pts f15
  rm -f "$dir/sweep_$vc.fig" "$dir/sweep_$vc.csv"
  deck "$vc" "$OSC_TMAX_PS" wrap1 > "$dir/probe_$vc.sp"
  ngrun "probe_$vc" || return 1
  "$kcmeas" freq --wave "$dir/probe_$vc.txt" --sig 'v(out)' --vth "$half" --skip "$OSC_PROBE_SKIP" \
    --cycles "$OSC_PROBE_CYCLES" > "$dir/probe_$vc.fig" \
    || { echo "osc table: kcmeas freq failed on the probe $dir/probe_$vc.txt" >&2; return 1; }
  f15=$(sed -n 's/^freq_ghz = //p' "$dir/probe_$vc.fig")
  tmax=$(awk -v f="$f15" -v n="$OSC_STEP_POINTS" -v c="$OSC_TMAX_PS" 'BEGIN { t = 1000 / (f * n); if (t > 4 * c) t = 4 * c; printf "%.3f", t }')
  if [ -n "${OSC_SPLIT:-}" ]; then
    # the split sweep: one transient a part (LO:HI, from the top band down), the top part at band 15's step,
    # each other part at the step of the band above it (its frequency from the part before)
    local part lo hi fnext="$f15" rows=""
    for part in $OSC_SPLIT; do
      lo=${part%%:*} hi=${part##*:}
      local tpart; tpart=$(awk -v f="$fnext" -v n="$OSC_STEP_POINTS" -v c="$OSC_TMAX_PS" 'BEGIN { t = 1000 / (f * n); if (t > 4 * c) t = 4 * c; printf "%.3f", t }')
      part_deck "$vc" "$lo" "$hi" "$tpart" || return 1
      fnext=$(sed -n "s/^f_ghz_b$lo = //p" "$dir/sweep${lo}-${hi}_$vc.fig")
      [ -n "$fnext" ] || { echo "osc table: no band $lo in $dir/sweep${lo}-${hi}_$vc.fig" >&2; return 1; }
      rows="$(sed 1d "$dir/sweep${lo}-${hi}_$vc.csv")${rows:+
$rows}"
    done
    { echo "band,vc,f_ghz"; sort -t, -k1,1n <<< "$rows"; } > "$dir/sweep_$vc.csv"
    [ "$(sed 1d "$dir/sweep_$vc.csv" | cut -d, -f1 | tr '\n' ' ')" = "$(seq 0 15 | tr '\n' ' ')" ] \
      || { echo "osc table: the parts of OSC_SPLIT ($OSC_SPLIT) do not give bands 0..15 once each at $vc V" >&2; return 1; }
    # the control voltage's figures from its parts, as one transient's sweep_VC.fig gives them (the oscillator
    # bench reads its checks there): every band's frequency, the worst settle_ppm_max and points_per_cycle_min
    # over the parts, each part's step
    local pf=() p2
    for part in $OSC_SPLIT; do pf+=("$dir/sweep${part%%:*}-${part##*:}_$vc.fig"); done
    awk -F' = ' '$1 ~ /^f_ghz_b/ { f[substr($1, 8) + 0] = $2 }
      $1 == "settle_ppm_max" { if (!ns++ || $2 + 0 > s) s = $2 + 0 }
      $1 == "points_per_cycle_min" { if (!np++ || $2 + 0 < p) p = $2 + 0 }
      END { if (!ns || !np) exit 1; print "bands = 16"; for (b = 0; b < 16; b++) print "f_ghz_b" b " = " f[b]
            printf "settle_ppm_max = %.10g\npoints_per_cycle_min = %.10g\n", s, p }' "${pf[@]}" > "$dir/sweep_$vc.fig" \
      || { echo "osc table: no settle_ppm_max or points_per_cycle_min in the parts' figures at $vc V" >&2; return 1; }
    for part in $OSC_SPLIT; do
      p2=$(sed -n 's/^tmax_ps = //p' "$dir/sweep${part%%:*}-${part##*:}_$vc.fig")
      echo "tmax_ps_b${part%%:*}_${part##*:} = $p2" >> "$dir/sweep_$vc.fig"
    done
    return 0
  fi
  for try in 1 2; do
    deck "$vc" "$tmax" done > "$dir/sweep_$vc.sp"
    rm -f "$dir/sweep_$vc.txt" "$dir/sweep_$vc.csv"
    ngrun "sweep_$vc" || return 1
    "$kcmeas" sweep --wave "$dir/sweep_$vc.txt" --sig 'v(out)' --bits 'v(b0),v(b1),v(b2),v(b3)' \
      --vth "$half" --vc "$vc" --settle "$OSC_SETTLE" --cycles "$OSC_CYCLES" \
      --table "$dir/sweep_$vc.csv" > "$dir/sweep_$vc.fig" \
      || { echo "osc table: kcmeas sweep failed on $dir/sweep_$vc.txt" >&2; return 1; }
    pts=$(sed -n 's/^points_per_cycle_min = //p' "$dir/sweep_$vc.fig")
    awk -v p="$pts" -v m="$OSC_MIN_POINTS" 'BEGIN { exit !(p >= m) }' && break
    [ $try = 1 ] || { echo "osc table: only $pts points a cycle at $vc V with a ${tmax} ps step" >&2; return 1; }
    tmax=$(awk -v t="$tmax" -v p="$pts" 'BEGIN { printf "%.3f", t * p / 55 }')
    echo "osc table: $pts points a cycle at $vc V, run again with a ${tmax} ps step" >&2
  done
  echo "tmax_ps = $tmax" >> "$dir/sweep_$vc.fig"
}

part_deck() {  # part_deck VC LO HI TMAX_PS: one part of the split sweep (OSC_SPLIT), bands LO..HI after a start-up
               # slot of band LO - 1 (15 for LO = 0), stopped as band HI + 1 begins (at the wrap for HI = 15);
               # its rows in sweepLO-HI_VC.csv
  local vc=$1 lo=$2 hi=$3 tmax=$4 try pts name start stop
  name=sweep${lo}-${hi}_$vc
  start=$(( (lo + 15) % 16 )); stop=$((hi + 1)); [ "$hi" = 15 ] && stop=wrap1
  for try in 1 2; do
    deck "$vc" "$tmax" "$stop" "$start" "sweep${lo}-${hi}" > "$dir/$name.sp"
    rm -f "$dir/$name.txt" "$dir/$name.csv"
    ngrun "$name" || return 1
    "$kcmeas" sweep --wave "$dir/$name.txt" --sig 'v(out)' --bits 'v(b0),v(b1),v(b2),v(b3)' \
      --vth "$half" --vc "$vc" --settle "$OSC_SETTLE" --cycles "$OSC_CYCLES" --bands "$lo:$hi" \
      --table "$dir/$name.csv" > "$dir/$name.fig" \
      || { echo "osc table: kcmeas sweep failed on $dir/$name.txt" >&2; return 1; }
    pts=$(sed -n 's/^points_per_cycle_min = //p' "$dir/$name.fig")
    awk -v p="$pts" -v m="$OSC_MIN_POINTS" 'BEGIN { exit !(p >= m) }' && break
    [ $try = 1 ] || { echo "osc table: only $pts points a cycle at $vc V (bands $lo..$hi) with a ${tmax} ps step" >&2; return 1; }
    tmax=$(awk -v t="$tmax" -v p="$pts" 'BEGIN { printf "%.3f", t * p / 55 }')
    echo "osc table: $pts points a cycle at $vc V (bands $lo..$hi), run again with a ${tmax} ps step" >&2
  done
  echo "tmax_ps = $tmax" >> "$dir/$name.fig"
}

vcs=("$@")
for vc in "${vcs[@]}"; do
  rm -f "$dir/sweep_$vc.ok"
  ( run_one "$vc" && touch "$dir/sweep_$vc.ok" ) &
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
done
wait
for vc in "${vcs[@]}"; do [ -f "$dir/sweep_$vc.ok" ] || fail "the sweep at $vc V failed"; done
echo "band,vc,f_ghz" > "$out"
for vc in "${vcs[@]}"; do sed 1d "$dir/sweep_$vc.csv" >> "$out"; done
