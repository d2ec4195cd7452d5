#!/usr/bin/env bash
# benches/cmp/run.sh [CORNER]: the calibration comparator kc_cmp: its offset, offset trim, polarity, delay,
# noise, power and kickback, and the model's fit keys (cmp_offset_mv, cmp_polarity, cmp_os_lsb_mv, cmp_delay_ps,
# cmp_noise_mv).
#
# Under the sign-off command (or a bench that calls it the same way, such as the model's fit bench) it reads
# the corner from SIGNOFF_CORNER, the kit's models, temperature and corner parameters from $SIGNOFF_HEADER, the
# leaf blocks from $SIGNOFF_NETLIST, and works in $SIGNOFF_DIR. By hand (benches/cmp/run.sh tt, or make cmp
# CORNER=tt) it writes the header with scripts/header.sh, takes kc_cmp from circuits/ (or $KC_CIRCUITS, a
# development folder) and works in build/cmp/CORNER. KC_CMP_CM lists the input common modes (default 0.35;
# the first one gives the unsuffixed figures, the others are suffixed _cmNN). KC_CMP_SEGMENTS=offset runs only
# the trim-0 offset search (the mismatch bench's use), with the polarity from KC_CMP_POLARITY (default +1);
# KC_CMP_SEGMENTS=ls only the deciding-edge check (below), which the default (all) runs last.
# KC_CMP_NETLIST, when set, is included instead of the netlist (the mismatch bench's copy with delvtrand on
# every device).
#
# Definitions (those of the model's comparator, q = [pol * (vd + v_off + v_os) > 0], vd = v(inp) - v(inn)):
#   vsw             the input difference v(inp) - v(inn) at which the decision changes, found by a binary
#                   search inside one transient (below); q = 1 above it when cmp_polarity = +1.
#   cmp_offset_mv   -vsw at trim code 0 (oss = 1): the offset as added to the input.
#   cmp_os_lsb_mv   pol * (vsw(oss = 0, code 31) - vsw(oss = 1, code 31)) / 62: the switching point's move per
#                   code, positive when raising the code with oss = 1 makes q = 1 more likely (the contract's
#                   sign; the trim acts after the preamp, so it keeps that sign whatever the polarity);
#                   trim_range_mv = 31 of them.
#   cmp_polarity    +1 when q = 1 at vd = +10 mV and q = 0 at -10 mV (both 1 mV trials agreeing), -1 when the
#                   other way round; anything else is an error.
#   cmp_delay_ps    clk falling (vdd/2) to q (vdd/2), the worst of a rising and a falling q at |vd| = 1 mV;
#                   cmp_delay_10mv_ps the same at 10 mV.
#   cmp_noise_mv    an estimate: the preamplifier's output noise (.noise, v(oa) - v(ob), 1 kHz to 100 GHz,
#                   latch in reset) over its differential gain. The latch's own noise, divided by that gain,
#                   and any noise folding of the sampling are not in it.
#   trim codes      from the operating point (DC, latch in reset): the trim's move of v(oa) - v(ob) over the
#                   preamp's gain, at every code -31..+31 (oss = 0 negative): trim_monotonic (1/0),
#                   trim_dnl_max_lsb (largest |step / mean step - 1|), trim_range_dc_mv (code +31 minus code
#                   -31, over 2), trim_lsb_dc_mv, preamp_gain (|d(v(oa) - v(ob)) / d vd|).
#   cmp_memory_mv   (KC_CMP_MEMORY=1 only) vsw when every searched decision follows a priming one at -10 mV,
#                   minus vsw when it follows one at +10 mV: positive when the comparator tends to repeat its
#                   last decision.
#   power_uw        average supply power over the delay deck (preamp, latch at 250 MHz, output latch).
#   tap_kick_diff_uv  with the inputs on the real taps (20 kOhm from one source at vcm, 1 pF each) and trim 0:
#                   the largest |v(inp) - v(inn)| at the 10 decisions of periods 2..11, that is the difference the
#                   comparator's own kickback leaves on the taps when it decides; tap_kick_cm_mv the largest
#                   common-mode excursion of the taps from vcm.
#   kickback_mv, kickback_diff_mv  the largest excursion of each input (and of their difference) from its
#                   source, driven through 10 kOhm with no capacitor (harsher than the taps' 1 pF), from 1.5 ns
#                   to 4.4 ns after the input steps of trials 1 and 2 (so around both clock edges of each).
#   cmp_edge_delay_ps_ls1, _ls0 and the others of benches/cmp/ls.sh (at the first common mode): the deciding
#                   edge, ls = 1 (clk's rise) and ls = 0 (its fall): every q edge at +-1 mV from it, none at
#                   the other clock edge, q held as decided; cmp_ls_delay_minus_plain_ps. Every other deck
#                   of this bench ties kc_cmp's ls low (the plain configuration).
#
# The binary search (sar.sp, run after the polarity is known): the inputs are vcm +- vs/2, vs a bench
# capacitor charged by a bench current source once a period, 1.0-1.5 ns after the deciding edge (q then
# settled): with polarity +1 down by the step if q = 1, up if q = 0 (the other way round with -1); the step
# halves each period from 16 mV, so after 13 decisions vs is the switching point within 4 uV (reach +-32 mV
# from the segment's start). Each trim setting is one segment of 13 periods; the trim changes 1.5 ns before a
# segment's first decision and the search restarts from where it stands with the 16 mV step. A segment that
# ends within 5% of its reach is an error (the switching point may lie beyond it).
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd); root=$(cd "$here/../.." && pwd)
corner=${SIGNOFF_CORNER:-${1:-tt}}
fail() { echo "cmp bench: $*" >&2; exit 1; }
command -v ngspice >/dev/null || fail "ngspice is not on PATH"

if [ -n "${SIGNOFF_DIR:-}" ]; then dir=$SIGNOFF_DIR
else dir=${KC_CMP_DIR:-$root/build/cmp/$corner}; mkdir -p "$dir"; fi
cd "$dir"
if [ -z "${SIGNOFF_DIR:-}" ]; then
  : "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
  bash "$root/scripts/spiceinit.sh" > .spiceinit
fi

if [ -n "${SIGNOFF_HEADER:-}" ]; then header=$SIGNOFF_HEADER
else bash "$root/scripts/header.sh" "$corner" > header.sp; header=$dir/header.sp; fi
[ -f "$header" ] || fail "no header $header"
vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\).*/\1/p' "$header" | tail -n 1)
[ -n "$vdd" ] || fail "the header $header sets no vdd"

if [ -n "${KC_CMP_NETLIST:-}" ]; then netlist=$KC_CMP_NETLIST
elif [ -n "${SIGNOFF_NETLIST:-}" ]; then netlist=$SIGNOFF_NETLIST
else
  cdir=${KC_CIRCUITS:-$root/circuits}
  [ -f "$cdir/kc_cmp.sp" ] || fail "no $cdir/kc_cmp.sp"
  netlist=$dir/netlist.sp; cp "$cdir/kc_cmp.sp" "$netlist"
fi
[ -f "$netlist" ] || fail "no netlist $netlist"
grep -Eqi '^\.subckt kc_cmp clk inp inn q ib os0 os1 os2 os3 os4 oss ls vdd vss *$' "$netlist" \
  || fail "the netlist has no kc_cmp with the ports clk inp inn q ib os0 os1 os2 os3 os4 oss ls vdd vss"

cms=${KC_CMP_CM:-0.35}
segments=${KC_CMP_SEGMENTS:-all}
case $segments in all|offset|ls) ;; *) fail "KC_CMP_SEGMENTS must be all, offset or ls, not '$segments'" ;; esac
nsar=13; s0=16e-3

common() {   # $1 = vcm
  cat <<E
.include $header
.include $netlist
.param wirescale=${KC_WIRESCALE:-1}
.options method=trap
Vdd vdd 0 {vdd}
Iib ib 0 10u
Cq q 0 1f
E
}

# trim settings of the search's segments: "oss code"
# KC_CMP_TRIM (offset mode only): more settings after trim 0, "oss code" pairs separated by commas (the drift
# bench's, benches/cmp/drift.sh); each one's switching point is printed as vsw_mv_trim_OSS_CODE
extra=${KC_CMP_TRIM:-}
if [ -n "$extra" ] && [ "$segments" != offset ]; then fail "KC_CMP_TRIM needs KC_CMP_SEGMENTS=offset"; fi
if [ "$segments" = offset ]; then segs="1 0"
  IFS=',' read -r -a _tr <<< "$extra"
  for _t in "${_tr[@]}"; do
    [[ "$_t" =~ ^\ *[01]\ +([0-9]|[12][0-9]|3[01])\ *$ ]] || fail "KC_CMP_TRIM: '$_t' is not 'oss code' (oss 0 or 1, code 0..31)"
    segs="$segs
$(echo $_t)"
  done
else segs="1 0
1 31
0 31"; fi
nseg=$(echo "$segs" | wc -l)

# PWL of one trim bit over the segments; segment j starts at 4*nsar*j ns, its first decision at +2 ns
bitpwl() {   # $1 = bit index (5 = oss)
  local j=0 p="" t t2 v pv=""
  while read -r s c; do
    if [ "$1" = 5 ]; then v=$s; else v=$(( (c >> $1) & 1 )); fi
    [ "$v" = 1 ] && v="{vdd}"
    t=$(awk -v j=$j -v n=$nsar 'BEGIN { printf "%.4f", j*4*n + 0.5 }')
    t2=$(awk -v t=$t 'BEGIN { printf "%.4f", t + 0.02 }')
    if [ $j = 0 ]; then p="0 $v"; else p="$p ${t}n $pv ${t2}n $v"; fi
    pv=$v; j=$((j+1))
  done <<< "$segs"
  echo "$p"
}

run_deck() {   # $1 = deck name
  ngspice -b "$1.sp" > "$1.log" 2> "$1.err" || fail "ngspice failed on $1.sp ($dir/$1.log, $1.err)"
  if cat "$1.log" "$1.err" | grep -Eiq "error|aborted|timestep too small|no convergence"; then
    cat "$1.log" "$1.err" | grep -Ei "error|aborted|timestep too small|no convergence" | head >&2; fail "$1.sp: see $dir/$1.log and $1.err"; fi
}

: > figures.txt
first=1
cms_loop=$cms; [ "$segments" = ls ] && cms_loop=""
for cm in $cms_loop; do
  sfx=""; [ $first = 1 ] || sfx="_cm${cm#0.}"
  tag=cm${cm#0.}
  pol=${KC_CMP_POLARITY:-1}
  if [ "$segments" = all ]; then
    # ---------------- dyn: polarity, delay, kickback, power (trim 0)
    {
      common
      cat <<E
.param vcm=$cm
Vclk clk 0 PULSE(0 {vdd} 0 20p 20p 1.98n 4n)
Vos0 os0 0 0
Vos1 os1 0 0
Vos2 os2 0 0
Vos3 os3 0 0
Vos4 os4 0 0
Voss oss 0 {vdd}
* trials (mV), one a period, changed 0.5 ns after clk rises: 10 -10 10 1 -1 1 -1 (trial 0 a warm-up)
Vsp sp 0 PWL(0 {vcm+5m} 4.49n {vcm+5m} 4.51n {vcm-5m} 8.49n {vcm-5m} 8.51n {vcm+5m} 12.49n {vcm+5m} 12.51n {vcm+0.5m} 16.49n {vcm+0.5m} 16.51n {vcm-0.5m} 20.49n {vcm-0.5m} 20.51n {vcm+0.5m} 24.49n {vcm+0.5m} 24.51n {vcm-0.5m})
Vsn sn 0 PWL(0 {vcm-5m} 4.49n {vcm-5m} 4.51n {vcm+5m} 8.49n {vcm+5m} 8.51n {vcm-5m} 12.49n {vcm-5m} 12.51n {vcm-0.5m} 16.49n {vcm-0.5m} 16.51n {vcm+0.5m} 20.49n {vcm+0.5m} 20.51n {vcm-0.5m} 24.49n {vcm-0.5m} 24.51n {vcm+0.5m})
Rsp sp inp 10k
Rsn sn inn 10k
Xcmp clk inp inn q ib os0 os1 os2 os3 os4 oss 0 vdd 0 kc_cmp
.control
set noaskquit
tran 1p 32.2n 0 2p
E
      for k in 1 2 3 4 5 6 7; do
        t=$(awk -v k=$k 'BEGIN { printf "%.3f", 4*k + 3.9 }')
        echo "meas tran q$k find v(q) at=${t}n"
      done
      half=$(awk -v v=$vdd 'BEGIN { printf "%.5f", v/2 }')
      # trial k is decided at 4k + 2 ns: q toggles at trials 1 (+10 -> -10), 2 (-10 -> +10), 4 (+1 -> -1) and
      # 5 (-1 -> +1), whichever the polarity; the delay measures take q's first crossing after those edges
      cat <<E
meas tran d10f trig v(clk) val=$half td=5.5n fall=1 targ v(q) val=$half td=5.5n cross=1
meas tran d10r trig v(clk) val=$half td=9.5n fall=1 targ v(q) val=$half td=9.5n cross=1
meas tran d1f trig v(clk) val=$half td=17.5n fall=1 targ v(q) val=$half td=17.5n cross=1
meas tran d1r trig v(clk) val=$half td=21.5n fall=1 targ v(q) val=$half td=21.5n cross=1
let kp = v(inp) - v(sp)
let kn = v(inn) - v(sn)
let kd = kp - kn
meas tran kpx1 max kp from=5.5n to=8.4n
meas tran kpn1 min kp from=5.5n to=8.4n
meas tran knx1 max kn from=5.5n to=8.4n
meas tran knn1 min kn from=5.5n to=8.4n
meas tran kdx1 max kd from=5.5n to=8.4n
meas tran kdn1 min kd from=5.5n to=8.4n
meas tran kpx2 max kp from=9.5n to=12.4n
meas tran kpn2 min kp from=9.5n to=12.4n
meas tran knx2 max kn from=9.5n to=12.4n
meas tran knn2 min kn from=9.5n to=12.4n
meas tran kdx2 max kd from=9.5n to=12.4n
meas tran kdn2 min kd from=9.5n to=12.4n
meas tran ivdd avg i(vdd) from=6n to=30n
.endc
.end
E
    } > dyn_$tag.sp
    run_deck dyn_$tag
    get() { sed -n "s/^$1 *= *\([-0-9.eE+]*\).*/\1/p" "$2" | head -n 1; }
    for k in 1 2 3 4 5 6 7; do eval "q$k=\$(get q$k dyn_$tag.log)"; eval "[ -n \"\$q$k\" ]" || fail "no q$k in dyn_$tag.log"; done
    pol=$(awk -v h=$half -v a=$q1 -v b=$q2 -v c=$q3 -v d=$q4 -v e=$q5 -v f=$q6 -v g=$q7 'BEGIN {
      # trials: 1 -10, 2 +10, 3 +1, 4 -1, 5 +1, 6 -1, 7 -1 (mV)
      p = (a < h) + (b > h) + (c > h) + (d < h) + (e > h) + (f < h) + (g < h)
      if (p == 7) print 1; else if (p == 0) print -1; else print 0 }')
    [ "$pol" != 0 ] || fail "the decisions follow neither polarity (q at the trials: $q1 $q2 $q3 $q4 $q5 $q6 $q7; see dyn_$tag.log)"
  fi
  # ---------------- sar: binary search of the switching point, one segment a trim setting
  tstop=$(awk -v n=$nsar -v s=$nseg 'BEGIN { printf "%.4f", n*s*4 + 0.2 }')
  {
    common
    cat <<E
.param vcm=$cm
Vclk clk 0 PULSE(0 {vdd} 0 20p 20p 1.98n 4n)
Vos0 os0 0 PWL($(bitpwl 0))
Vos1 os1 0 PWL($(bitpwl 1))
Vos2 os2 0 PWL($(bitpwl 2))
Vos3 os3 0 PWL($(bitpwl 3))
Vos4 os4 0 PWL($(bitpwl 4))
Voss oss 0 PWL($(bitpwl 5))
* the search: gate 1.0-1.5 ns after each deciding edge; k = the period's index in its segment
Vg g 0 PULSE(0 1 3n 10p 10p 0.48n 4n)
Bk kk 0 V = floor((time - 2n)/4n) - $nsar*floor(floor((time - 2n)/4n)/$nsar)
Cs vs 0 1p
Bs 0 vs I = v(g) * (v(q) > {vdd}/2 ? -($pol) : ($pol)) * $s0 * pow(0.5, v(kk)) * 1p / 0.49n
Bp inp 0 V = {vcm} + v(vs)/2
Bn inn 0 V = {vcm} - v(vs)/2
Xcmp clk inp inn q ib os0 os1 os2 os3 os4 oss 0 vdd 0 kc_cmp
.ic v(vs)=0
.control
set noaskquit
tran 1p ${tstop}n 0 2p uic
E
    j=0
    while read -r s c; do
      t=$(awk -v j=$j -v n=$nsar 'BEGIN { printf "%.4f", (j+1)*4*n - 0.1 }')
      echo "meas tran vsw_${s}_$c find v(vs) at=${t}n"
      j=$((j+1))
    done <<< "$segs"
    echo ".endc"
    echo ".end"
  } > sar_$tag.sp
  run_deck sar_$tag
  start=0
  while read -r s c; do
    v=$(sed -n "s/^vsw_${s}_$c *= *\([-0-9.eE+]*\).*/\1/p" sar_$tag.log)
    [ -n "$v" ] || fail "no switching point for oss $s code $c in sar_$tag.log"
    awk -v v=$v -v a=$start -v s0=$s0 'BEGIN { d = v - a; if (d < 0) d = -d; exit !(d > 1.9 * s0) }' \
      && fail "the search for oss $s code $c ended at $v V, at the edge of its reach from $start V (sar_$tag.log)"
    start=$v
  done <<< "$segs"
  vsw0=$(sed -n 's/^vsw_1_0 *= *\([-0-9.eE+]*\).*/\1/p' sar_$tag.log)
  [ -n "$vsw0" ] || fail "no switching point at trim 0 in sar_$tag.log"
  echo "vsw0_mv$sfx = $(awk -v v=$vsw0 'BEGIN { printf "%.5f", v*1e3 }')" >> figures.txt
  if [ "$segments" = offset ] && [ -n "$extra" ]; then
    sed 1d <<< "$segs" | while read -r s c; do
      v=$(sed -n "s/^vsw_${s}_$c *= *\([-0-9.eE+]*\).*/\1/p" sar_$tag.log)
      [ -n "$v" ] || fail "no switching point for oss $s code $c in sar_$tag.log"
      echo "vsw_mv_trim_${s}_$c$sfx = $(awk -v v=$v 'BEGIN { printf "%.5f", v*1e3 }')" >> figures.txt
    done
  fi

  if [ "$segments" = all ]; then
    vp=$(sed -n 's/^vsw_1_31 *= *\([-0-9.eE+]*\).*/\1/p' sar_$tag.log)
    vn=$(sed -n 's/^vsw_0_31 *= *\([-0-9.eE+]*\).*/\1/p' sar_$tag.log)
    [ -n "$vp" ] && [ -n "$vn" ] || fail "no switching point at code 31 in sar_$tag.log"
    for m in d10f d10r d1f d1r kpx1 kpn1 knx1 knn1 kdx1 kdn1 kpx2 kpn2 knx2 knn2 kdx2 kdn2 ivdd; do
      eval "$m=\$(get $m dyn_$tag.log)"; eval "[ -n \"\$$m\" ]" || fail "no $m in dyn_$tag.log"
    done
    # ---------------- tap: the real taps (20 kOhm, 1 pF) at vd = 0, trim 0, 12 periods; the differential
    # voltage the comparator itself leaves on them at each decision (its kickback, through the taps), and the
    # common-mode kick
    {
      common
      cat <<E
Vclk clk 0 PULSE(0 {vdd} 0 20p 20p 1.98n 4n)
Vos0 os0 0 0
Vos1 os1 0 0
Vos2 os2 0 0
Vos3 os3 0 0
Vos4 os4 0 0
Voss oss 0 {vdd}
Vz z 0 $cm
Rca z inp 20k
Rcb z inn 20k
Cca inp 0 1p
Ccb inn 0 1p
Xcmp clk inp inn q ib os0 os1 os2 os3 os4 oss 0 vdd 0 kc_cmp
.ic v(inp)=$cm v(inn)=$cm
.control
set noaskquit
tran 1p 50n 0 2p uic
let vdt = v(inp) - v(inn)
let vct = (v(inp) + v(inn))/2 - $cm
E
      for k in $(seq 2 11); do echo "meas tran td$k find vdt at=$(awk -v k=$k 'BEGIN { printf "%.3f", 4*k + 1.99 }')n"; done
      cat <<E
meas tran tcx max vct from=8n to=48n
meas tran tcn min vct from=8n to=48n
.endc
.end
E
    } > tap_$tag.sp
    run_deck tap_$tag
    tapd=$(for k in $(seq 2 11); do get td$k tap_$tag.log; done | awk '{ v = $1 < 0 ? -$1 : $1; if (v > m) m = v } END { printf "%.3f", m*1e6 }')
    tcx=$(get tcx tap_$tag.log); tcn=$(get tcn tap_$tag.log)
    [ -n "$tapd" ] && [ -n "$tcx" ] && [ -n "$tcn" ] || fail "no tap figures in tap_$tag.log"
    echo "tap_kick_diff_uv$sfx = $tapd" >> figures.txt
    echo "tap_kick_cm_mv$sfx = $(awk -v a=$tcx -v b=$tcn 'BEGIN { a = a < 0 ? -a : a; b = b < 0 ? -b : b; printf "%.4f", 1e3*(a > b ? a : b) }')" >> figures.txt
    # ---------------- memory (KC_CMP_MEMORY=1): the binary search again, each of its decisions preceded by a
    # priming decision at +10 mV (segment 1) or -10 mV (segment 2); cmp_memory_mv = vsw after q = 0 minus vsw
    # after q = 1: positive when the comparator tends to repeat its last decision (hysteresis), negative when it
    # tends to alternate
    if [ "${KC_CMP_MEMORY:-0}" = 1 ]; then
      {
        common
        cat <<E
Vclk clk 0 PULSE(0 {vdd} 0 20p 20p 1.98n 4n)
Vos0 os0 0 0
Vos1 os1 0 0
Vos2 os2 0 0
Vos3 os3 0 0
Vos4 os4 0 0
Voss oss 0 {vdd}
* measured decisions in the even periods, priming ones in the odd periods (+10 mV in segment 1, -10 mV in 2)
Vg g 0 PULSE(0 1 3n 10p 10p 0.48n 8n)
Bk kk 0 V = floor((time - 2n)/8n) - $nsar*floor(floor((time - 2n)/8n)/$nsar)
Vpr pr 0 PULSE(0 1 4.51n 10p 10p 3.98n 8n)
Bsg sg 0 V = time < $((8*nsar))n + 0.5n ? 10m : -10m
Cs vs 0 1p
Bs 0 vs I = v(g) * (v(q) > {vdd}/2 ? -($pol) : ($pol)) * $s0 * pow(0.5, v(kk)) * 1p / 0.49n
Bp inp 0 V = $cm + (v(vs) + v(pr)*v(sg))/2
Bn inn 0 V = $cm - (v(vs) + v(pr)*v(sg))/2
Xcmp clk inp inn q ib os0 os1 os2 os3 os4 oss 0 vdd 0 kc_cmp
.ic v(vs)=0
.control
set noaskquit
tran 1p $((16*nsar+1))n 0 2p uic
meas tran vsp find v(vs) at=$((8*nsar))n
meas tran vsn find v(vs) at=$((16*nsar))n
.endc
.end
E
      } > mem_$tag.sp
      run_deck mem_$tag
      vsp=$(get vsp mem_$tag.log); vsn=$(get vsn mem_$tag.log)
      [ -n "$vsp" ] && [ -n "$vsn" ] || fail "no memory figures in mem_$tag.log"
      echo "cmp_memory_mv$sfx = $(awk -v p=$vsp -v n=$vsn 'BEGIN { printf "%.5f", (n - p)*1e3 }')" >> figures.txt
    fi
    # ---------------- dc: the trim's codes through the preamp, and its gain
    {
      common
      cat <<E
Vclk clk 0 {vdd}
Vid vid 0 0
Bp inp 0 V = $cm + v(vid)/2
Bn inn 0 V = $cm - v(vid)/2
Vos0 os0 0 0
Vos1 os1 0 0
Vos2 os2 0 0
Vos3 os3 0 0
Vos4 os4 0 0
Voss oss 0 0
Xcmp clk inp inn q ib os0 os1 os2 os3 os4 oss 0 vdd 0 kc_cmp
.control
set noaskquit
alter vid dc = 1m
op
let dp = v(xcmp.oa) - v(xcmp.ob)
echo "dvp = \$&dp"
alter vid dc = -1m
op
let dn = v(xcmp.oa) - v(xcmp.ob)
echo "dvn = \$&dn"
alter vid dc = 0
op
let d0 = v(xcmp.oa) - v(xcmp.ob)
echo "code_0_0 = \$&d0"
E
      for s in 0 1; do for c in $(seq 0 31); do
        [ $s = 0 ] && [ $c = 0 ] && continue
        echo "alter voss dc = $( [ $s = 1 ] && echo $vdd || echo 0 )"
        for b in 0 1 2 3 4; do echo "alter vos$b dc = $( [ $(( (c >> b) & 1 )) = 1 ] && echo $vdd || echo 0 )"; done
        echo "op"
        echo "let dd = v(xcmp.oa) - v(xcmp.ob)"
        echo "echo \"code_${s}_$c = \$&dd\""
      done; done
      echo ".endc"
      echo ".end"
    } > dc_$tag.sp
    run_deck dc_$tag
    # ---------------- noise: preamp output noise over its gain, latch in reset
    {
      common
      cat <<E
Vclk clk 0 {vdd}
Vid vid 0 0 ac 1
Bp inp 0 V = $cm + v(vid)/2
Bn inn 0 V = $cm - v(vid)/2
Vos0 os0 0 0
Vos1 os1 0 0
Vos2 os2 0 0
Vos3 os3 0 0
Vos4 os4 0 0
Voss oss 0 {vdd}
Xcmp clk inp inn q ib os0 os1 os2 os3 os4 oss 0 vdd 0 kc_cmp
.control
set noaskquit
op
noise v(xcmp.oa, xcmp.ob) vid dec 10 1k 100g
setplot noise2
echo "onoise_total = \$&onoise_total"
.endc
.end
E
    } > noise_$tag.sp
    run_deck noise_$tag
    on=$(get onoise_total noise_$tag.log); [ -n "$on" ] || fail "no onoise_total in noise_$tag.log"
    awk -v pol=$pol -v vsw0=$vsw0 -v vp=$vp -v vn=$vn -v d10f=$d10f -v d10r=$d10r -v d1f=$d1f -v d1r=$d1r \
        -v kpx1=$kpx1 -v kpn1=$kpn1 -v knx1=$knx1 -v knn1=$knn1 -v kdx1=$kdx1 -v kdn1=$kdn1 \
        -v kpx2=$kpx2 -v kpn2=$kpn2 -v knx2=$knx2 -v knn2=$knn2 -v kdx2=$kdx2 -v kdn2=$kdn2 \
        -v ivdd=$ivdd -v vdd=$vdd -v on=$on -v sfx="$sfx" '
      function a(x) { return x < 0 ? -x : x }
      function mx(x, y) { return x > y ? x : y }
      /^(dvp|dvn|code_[01]_[0-9]+) *= / { v[$1] = $3 }
      END {
        g = (v["dvp"] - v["dvn"]) / 2e-3                 # d(v(oa) - v(ob)) / d(vd), negative for a pmos pair
        if (g == 0) { print "cmp bench: no preamp gain" > "/dev/stderr"; exit 1 }
        # the trim as an input difference: code c (signed, oss = 1 positive) shifts v(oa)-v(ob) like vd = x
        # v(oa)-v(ob) at code 0 (oss = 0, no leg on) is the reference
        x[0] = 0
        for (c = 1; c <= 31; c++) { x[c] = (v["code_1_" c] - v["code_0_0"]) / g; x[-c] = (v["code_0_" c] - v["code_0_0"]) / g }
        mono = 1; dmax = 0
        lsb = (x[31] - x[-31]) / 62
        for (c = -30; c <= 31; c++) {
          st = x[c] - x[c - 1]
          if (st * lsb <= 0) mono = 0
          d = a(st / lsb - 1); if (d > dmax) dmax = d
        }
        printf "cmp_polarity%s = %d\n", sfx, pol
        printf "cmp_offset_mv%s = %.5f\n", sfx, -vsw0 * 1e3
        printf "cmp_os_lsb_mv%s = %.5f\n", sfx, pol * (vn - vp) / 62 * 1e3
        printf "trim_range_mv%s = %.4f\n", sfx, pol * (vn - vp) / 2 * 1e3
        printf "trim_lsb_dc_mv%s = %.5f\n", sfx, pol * lsb * 1e3
        printf "trim_range_dc_mv%s = %.4f\n", sfx, pol * (x[31] - x[-31]) / 2 * 1e3
        printf "trim_monotonic%s = %d\n", sfx, mono
        printf "trim_dnl_max_lsb%s = %.4f\n", sfx, dmax
        printf "preamp_gain%s = %.4f\n", sfx, a(g)
        printf "cmp_delay_ps%s = %.2f\n", sfx, 1e12 * mx(d1f, d1r)
        printf "cmp_delay_10mv_ps%s = %.2f\n", sfx, 1e12 * mx(d10f, d10r)
        printf "cmp_noise_mv%s = %.5f\n", sfx, on / a(g) * 1e3
        printf "power_uw%s = %.3f\n", sfx, -1e6 * ivdd * vdd
        k1 = mx(mx(a(kpx1), a(kpn1)), mx(a(knx1), a(knn1))); k2 = mx(mx(a(kpx2), a(kpn2)), mx(a(knx2), a(knn2)))
        printf "kickback_mv%s = %.4f\n", sfx, 1e3 * mx(k1, k2)
        printf "kickback_diff_mv%s = %.4f\n", sfx, 1e3 * mx(mx(a(kdx1), a(kdn1)), mx(a(kdx2), a(kdn2)))
      }' dc_$tag.log >> figures.txt
  fi
  first=0
done
# ---------------- ls: the deciding edge with ls = 1 and ls = 0 (benches/cmp/ls.sh), at the first common mode
if [ "$segments" = all ] || [ "$segments" = ls ]; then
  . "$here/ls.sh"
  # (the polarity the dyn deck measured at the last common mode, or KC_CMP_POLARITY with the segment alone)
  cmpls_run "$header" "$netlist" "${cms%% *}" "$vdd" "${KCMEAS:-$root/build/meas/kcmeas}" "${pol:-${KC_CMP_POLARITY:-1}}" > ls.fig \
    || fail "the deciding-edge check failed (benches/cmp/ls.sh; decks cmp_ls1, cmp_ls0 in $dir)"
  cat ls.fig >> figures.txt
fi
if [ "$segments" = all ]; then
  for k in cmp_offset_mv cmp_polarity cmp_os_lsb_mv cmp_delay_ps cmp_noise_mv; do
    grep -q "^$k = " figures.txt || fail "no figure $k"
  done
fi
echo "# corner $corner"
cat figures.txt
