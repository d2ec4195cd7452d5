#!/usr/bin/env bash
# benches/dac/window.sh CORNER [OUTDIR]: kc_dac's source and sink LSB over the control window.
#
# kc_dac biased by kc_bias (10 uA into kc_bias's iref, as in kc_analog; kc_bias's other outputs held at 0.35 V),
# both filter halves held at V by ideal sources (the bench's boundary), csel = 1 (output into lfa). For each
# V of the control window's three points, 0.28, 0.35 and 0.42 V (the project's design constant; KC_DAC_WIN_V
# overrides), one transient from its own DC operating point, five reference periods of 4 ns at the real pulse
# spacing (en: 2 VCO periods at 4.1 GHz, 487.8 ps, 15 ps tanh edges, 1.0 ns into each period; code and sign
# change at each period's start, while en is low):
#   row 0: code 0 sourced                             row 3: code 0 sunk
#   row 1: code 63 sourced                            row 4: code 63 sunk
#   row 2: code 63 sunk, right after a full-scale source
# (the operating point has every unit dumped and en low, the state between pulses, so the first row needs no
# settling row before it: one was run until 2026-12-19, 17% of the CPU)
# The charge of a row is the integral of the current into lfa over [en rise - 0.5 ns, en fall + 1.5 ns].
# Figures (fC and %, "name = value"; the suffix _V is 028, 035, 042):
#   lsb_src_fc_V = (q1 - q0)/63, lsb_snk_fc_V = (q3 - q4)/63 (sunk charge counted positive)
#   sign_mis_pct_V = 100 (lsb_src - lsb_snk) / mean        (source against sink at V)
#   snk_after_src_pct_V = 100 (q2 - q4)/q4                 (a full-scale sink right after a full-scale source,
#                                                           against one after code 0: the dump node's recovery)
#   lsb_src_move_pct_V, lsb_snk_move_pct_V                 (each sign's LSB against its own at 0.35 V)
#   sign_mis_max_pct = the largest |sign_mis_pct_V|; lsb_move_max_pct = the largest |move| of either sign
#   dmp_dev_mv_V = the dump node's largest distance from V over the transient (mV)
#   power_uw_V = the mean power from the vdd_cp source over the five periods (DAC, and kc_bias's vmid keeper;
#                kc_bias's mirrors draw from the 10 uA reference, not from vdd_cp)
#   cpu_s = user + system seconds of the ngspice run
# The header: scripts/header.sh CORNER (the corner's models, .temp, vdd, rspread, cspread), then
# .param wirescale=${KC_WIRESCALE:-1}. The netlist: circuits/kc_bias.sp and circuits/kc_dac.sp (KC_DAC_NETLIST
# and KC_BIAS_NETLIST override them, a development aid). Under the sign-off command: $SIGNOFF_HEADER,
# $SIGNOFF_NETLIST, $SIGNOFF_DIR. Any ngspice failure, abort or missing figure: non-zero exit, named.
set -euo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd); root=$(cd "$here/../.." && pwd)
fail() { echo "dac window ($corner): $*" >&2; exit 1; }
corner=${SIGNOFF_CORNER:-${1:?usage: window.sh tt|ss|ff [OUTDIR]}}
out=${SIGNOFF_DIR:-${2:-$root/build/dac-window/$corner}}
vs=${KC_DAC_WIN_V:-0.28 0.35 0.42}
case " $vs " in *" 0.35 "*) ;; *) fail "the window's points ($vs) must hold 0.35 V (the reference of the moves)";; esac
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
command -v ngspice > /dev/null || fail "ngspice is not on PATH"
mkdir -p "$out"; out=$(cd "$out" && pwd); cd "$out"
rm -f figures.txt window.log window.cpu
if [ -z "${SIGNOFF_DIR:-}" ]; then
  bash "$root/scripts/spiceinit.sh" > .spiceinit
  export SPICE_USERINIT_DIR=$out
fi
if [ -n "${SIGNOFF_HEADER:-}" ]; then header=$SIGNOFF_HEADER
else bash "$root/scripts/header.sh" "$corner" > header.sp; header=$out/header.sp; fi
if [ -n "${SIGNOFF_NETLIST:-}" ]; then netlist=$SIGNOFF_NETLIST
else cat "${KC_BIAS_NETLIST:-$root/circuits/kc_bias.sp}" "${KC_DAC_NETLIST:-$root/circuits/kc_dac.sp}" > netlist.sp; netlist=$out/netlist.sp; fi
[ -f "$header" ] && [ -f "$netlist" ] || fail "no header $header or netlist $netlist"
for s in kc_dac kc_bias; do grep -Eiq "^\.subckt +$s( |$)" "$netlist" || fail "the netlist holds no $s"; done
vdd=$(awk 'BEGIN{IGNORECASE=1} /^\.param/ { for (i = 2; i <= NF; i++) { split($i, a, "="); if (tolower(a[1]) == "vdd") v = a[2] } } END { print v }' "$header")
temp=$(awk 'BEGIN{IGNORECASE=1} /^\.temp/ { v = $2 } END { print v + 0 }' "$header")
[ -n "$vdd" ] || fail "the header gives no vdd"
# maximum step: 5 ps; 2 ps below 0 C (ff, -40 C: the model fit's DAC decks, docs/failures/fit-dac-ff-cold-step.md)
tmax=5p; awk -v t="$temp" 'BEGIN { exit !(t < 0) }' && tmax=2p
T=4; ten=0.4878; rise=1.0
# rows: code sgn
rows="0 0
63 0
63 1
0 1
63 1"
nrow=$(wc -l <<< "$rows")
tstop=$((nrow * T))
smooth() {  # smooth "T0 V0 T1 V1 ..." (ns, V): a B source's expression, 15 ps tanh edges (no corners)
  awk '{ printf "V = %.9g", $2; prev = $2
    for (i = 3; i < NF; i += 2) if ($(i + 1) != prev) {
      printf "\n+ + (%.9g)*0.5*(1+tanh((time-%.6fe-9)/6.8e-12))", $(i + 1) - prev, $i, prev = $(i + 1) } }' <<< "$1"
}
en="0 0"; k=0
while read -r c s; do en="$en $(awk -v k=$k -v T=$T -v r=$rise -v w=$ten -v v=$vdd 'BEGIN { a = k * T + r; printf "%.4f %s %.4f 0", a, v, a + w }')"; k=$((k + 1)); done <<< "$rows"
bits() {  # bits BIT (-1: the sign): the levels row by row, changing 0.2 ns into each row
  awk -v b=$1 -v vd=$vdd -v T=$T '{ v = (b < 0) ? $2 : int($1 / 2 ^ b) % 2; printf "%.4f %s ", (NR == 1 ? 0 : (NR - 1) * T + 0.2), (v ? vd : 0) }' <<< "$rows"
}
{
  echo "* kc_dac over the control window, corner $corner (benches/dac/window.sh)"
  echo ".include $header"
  echo ".param wirescale=${KC_WIRESCALE:-1}"
  echo ".include $netlist"
  echo ".options method=trap klu rshunt=1e9"
  echo "Vvdd vdd_cp 0 {vdd}"
  echo "Vsoc vsoc 0 {vdd}"
  echo "Iref vsoc iref 10u"
  echo "Xb iref ibcp ibdac ibcmp 0 vdd_cp vmid vdd_cp 0 kc_bias"
  for n in iref ibcp ibdac ibcmp; do echo "Cw_$n $n 0 {0.15f*wirescale*cspread}"; done
  echo "Vcp ibcp 0 0.35"
  echo "Vcmp ibcmp 0 0.35"
  echo "Vlfa lfa 0 0.35"
  echo "Vlfb lfb 0 0.35"
  echo "Vcsel csel 0 {vdd}"
  echo "Vcselb cselb 0 0"
  echo "Ben en 0 $(smooth "$en")"
  for i in 0 1 2 3 4 5; do echo "Bd$i d$i 0 $(smooth "$(bits $i)")"; done
  echo "Bsgn sgn 0 $(smooth "$(bits -1)")"
  echo "Vt0 t0 0 0"; echo "Vt1 t1 0 0"; echo "Vt2 t2 0 0"; echo "Vt3 t3 0 0"; echo "Vt4 t4 0 {vdd}"
  echo "Xdac d0 d1 d2 d3 d4 d5 sgn en t0 t1 t2 t3 t4 csel cselb lfa lfb ibdac vdd_cp 0 kc_dac"
  echo ".control"
  for v in $vs; do
    tag=$(awk -v v=$v 'BEGIN { printf "%03d", v * 100 + 0.5 }')
    echo "alter vlfa dc = $v"
    echo "alter vlfb dc = $v"
    echo "tran 1p ${tstop}n 0 $tmax"
    for ((k = 0; k < nrow; k++)); do
      a=$(awk -v k=$k -v T=$T -v r=$rise 'BEGIN { printf "%.4fn", k * T + r - 0.5 }')
      b=$(awk -v k=$k -v T=$T -v r=$rise -v w=$ten 'BEGIN { printf "%.4fn", k * T + r + w + 1.5 }')
      echo "meas tran q${k}_$tag integ i(vlfa) from=$a to=$b"
    done
    echo "meas tran ivdd_$tag avg i(vvdd) from=0 to=${tstop}n"
    echo "let pw = -1e6*ivdd_$tag*$vdd"
    echo "echo \"power_uw_$tag = \$&pw\""
    echo "let dd = abs(v(xdac.dmp) - $v)"
    echo "meas tran dmp_$tag max dd from=0.2n to=${tstop}n"
    # i(vlfa): positive while the DAC sources into lfa (the current through the source from + to -)
    echo "let src = 1e15*(q1_$tag - q0_$tag)/63"
    echo "let snk = 1e15*(q3_$tag - q4_$tag)/63"
    echo "echo \"lsb_src_fc_$tag = \$&src\""
    echo "echo \"lsb_snk_fc_$tag = \$&snk\""
    echo "let sar = 100*(q2_$tag - q4_$tag)/q4_$tag"
    echo "echo \"snk_after_src_pct_$tag = \$&sar\""
    echo "let dmv = 1000*dmp_$tag"
    echo "echo \"dmp_dev_mv_$tag = \$&dmv\""
    echo "destroy all"
  done
  echo ".endc"
  echo ".end"
} > window.sp
timer=(); [ -x /usr/bin/time ] && timer=(/usr/bin/time -f "%U %S" -o window.cpu)
"${timer[@]}" ngspice -b window.sp > window.log 2>&1 || fail "ngspice failed (exit $?, $out/window.log)"
if grep -Eiq 'aborted|timestep too small|^error|error:|unable to find|unknown (model|subckt)|no such vector|could not find' window.log; then
  fail "ngspice reported a failure: $(grep -Ei 'aborted|timestep too small|^error|error:|unable to find|unknown (model|subckt)|no such vector|could not find' window.log | head -n 1) ($out/window.log)"
fi
grep -E '^[a-z_0-9]+ = [-+0-9.eE]+$' window.log > raw.txt || true
for v in $vs; do
  tag=$(awk -v v=$v 'BEGIN { printf "%03d", v * 100 + 0.5 }')
  for f in lsb_src_fc lsb_snk_fc snk_after_src_pct dmp_dev_mv power_uw; do
    grep -q "^${f}_$tag = " raw.txt || fail "no figure ${f}_$tag in $out/window.log"
  done
done
awk -v vs="$vs" '{ f[$1] = $3 } END {
  n = split(vs, V, " "); ref = "035"
  rs = f["lsb_src_fc_" ref]; rk = f["lsb_snk_fc_" ref]
  if (!(rs > 0) || !(rk > 0)) { print "bad reference LSB at 0.35 V" > "/dev/stderr"; exit 1 }
  mm = 0; mv = 0
  for (i = 1; i <= n; i++) {
    t = sprintf("%03d", V[i] * 100 + 0.5); s = f["lsb_src_fc_" t]; k = f["lsb_snk_fc_" t]
    if (!(s > 0) || !(k > 0)) { print "bad LSB at " V[i] " V: " s " / " k > "/dev/stderr"; exit 1 }
    m = 200 * (s - k) / (s + k); ms = 100 * (s / rs - 1); mk = 100 * (k / rk - 1)
    printf "lsb_src_fc_%s = %.5g\nlsb_snk_fc_%s = %.5g\nsign_mis_pct_%s = %.4f\n", t, s, t, k, t, m
    printf "lsb_src_move_pct_%s = %.4f\nlsb_snk_move_pct_%s = %.4f\n", t, ms, t, mk
    printf "snk_after_src_pct_%s = %.4f\ndmp_dev_mv_%s = %.3f\npower_uw_%s = %.3f\n", t, f["snk_after_src_pct_" t], t, f["dmp_dev_mv_" t], t, f["power_uw_" t]
    a = m < 0 ? -m : m; if (a > mm) mm = a
    a = ms < 0 ? -ms : ms; if (a > mv) mv = a
    a = mk < 0 ? -mk : mk; if (a > mv) mv = a }
  printf "sign_mis_max_pct = %.4f\nlsb_move_max_pct = %.4f\n", mm, mv }' raw.txt > figures.txt || fail "the figures could not be formed ($out/raw.txt)"
[ -f window.cpu ] && awk '{ printf "cpu_s = %.2f\n", $1 + $2 }' window.cpu >> figures.txt
cat figures.txt
