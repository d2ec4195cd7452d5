#!/usr/bin/env bash
# benches/cmp/drift.sh: the comparator's offset trim over temperature (by hand, `make cmp-drift`; not CI).
#
# A part with a threshold offset (KC_DRIFT_DVT_MV, default 3.5 mV of delvtrand on the input device Nmpa: about
# the 3-sigma offset of the mismatch bench at tt, 3.49 mV) at the tt process and supply (0.7 V), inputs at
# 0.35 V. At 25 C the cmp bench's binary search (benches/cmp/run.sh, KC_CMP_SEGMENTS=offset, KC_CMP_TRIM) gives
# the switching point at trim 0 and at code 31 of each sign: offset = -vsw(trim 0), step = (vsw(oss 0, 31) -
# vsw(oss 1, 31)) / 62, and the code that trims the offset out: of round(|offset| / step) and its neighbours, the
# one with the smallest residual at 25 C, with the sign against the offset. Then at 25, 125 and -40 C the switching
# point with that code held: the residual offset -vsw(code) and the step there. Prints code, oss, and per
# temperature T (25, 125, m40): offset_mv_T, step_mv_T, residual_mv_T, residual_pct_T (of the offset at 25 C),
# drift_mv_T = residual_T - residual_25 and drift_pct_T (of the offset). Run folder build/cmp/drift. About 5
# CPU-minutes.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
fail() { echo "cmp drift: $*" >&2; exit 1; }
dvt=${KC_DRIFT_DVT_MV:-3.5}
top=$root/build/cmp/drift
rm -rf "$top"; mkdir -p "$top"
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
# the netlist with the threshold offset on Nmpa (inp's device)
awk -v d="$dvt" 'BEGIN { IGNORECASE = 1 } /^Nmpa / { $0 = $0 " delvtrand=" d / 1000; n++ } { print } END { if (n != 1) exit 1 }' \
  "$root/circuits/kc_cmp.sp" > "$top/netlist.sp" || fail "no single Nmpa line in circuits/kc_cmp.sp"
hdr() {  # hdr TEMP: the tt header at that temperature
  bash "$root/scripts/header.sh" tt | sed "s/^\.temp .*/.temp $1/" > "$top/header_$2.sp"
  grep -q "^\.temp $1\$" "$top/header_$2.sp" || fail "the tt header has no .temp line to set"
}
run() {  # run TAG TEMPTAG TRIMS: the offset search at that temperature with the extra trim settings
  mkdir -p "$top/$1"
  SIGNOFF_HEADER=$top/header_$2.sp KC_CMP_NETLIST=$top/netlist.sp KC_CMP_DIR=$top/$1 KC_CMP_SEGMENTS=offset \
    KC_CMP_TRIM="$3" bash "$root/benches/cmp/run.sh" tt > "$top/$1/out.txt" || fail "the cmp bench failed at $1"
}
get() { local v; v=$(sed -n "s/^$2 = //p" "$top/$1/out.txt" | head -n 1); [ -n "$v" ] || fail "no $2 at $1"; echo "$v"; }
hdr 25 25; hdr 125 125; hdr -40 m40
run c25 25 "1 31,0 31"
off=$(awk -v v="$(get c25 vsw0_mv)" 'BEGIN { print -v }')
step=$(awk -v n="$(get c25 vsw_mv_trim_0_31)" -v p="$(get c25 vsw_mv_trim_1_31)" 'BEGIN { print (n - p) / 62 }')
read -r oss c0 < <(awk -v o="$off" -v s="$step" 'BEGIN { c = int((o < 0 ? -o : o) / s + 0.5); if (c > 31) c = 31
  print (o < 0 ? 1 : 0), c }')
# the code the logic's trim would keep: of c0 - 1, c0, c0 + 1 the one whose residual at 25 C is smallest (the
# trim's steps are not equal: its range compresses towards code 31, so c0 from the code-31 step can be one off)
cands=$(for c in $((c0 - 1)) $c0 $((c0 + 1)); do [ $c -ge 0 ] && [ $c -le 31 ] && printf '%s %s,' "$oss" "$c"; done)
run pick 25 "${cands%,}"
code=$(for c in $((c0 - 1)) $c0 $((c0 + 1)); do
  v=$(sed -n "s/^vsw_mv_trim_${oss}_$c = //p" "$top/pick/out.txt"); [ -n "$v" ] && echo "$c $v"; done |
  awk '{ a = $2 < 0 ? -$2 : $2; if (NR == 1 || a < b) { b = a; c = $1 } } END { print c }')
[ -n "$code" ] || fail "no code picked"
echo "dvt_mv = $dvt"
echo "code = $code"
echo "oss = $oss"
for t in 25 125 m40; do
  run "t$t" "$t" "$oss $code,1 31,0 31"
done
r25=""
for t in 25 125 m40; do
  o=$(awk -v v="$(get "t$t" vsw0_mv)" 'BEGIN { print -v }')
  s=$(awk -v n="$(get "t$t" vsw_mv_trim_0_31)" -v p="$(get "t$t" vsw_mv_trim_1_31)" 'BEGIN { printf "%.5f", (n - p) / 62 }')
  r=$(awk -v v="$(get "t$t" "vsw_mv_trim_${oss}_$code")" 'BEGIN { printf "%.5f", -v }')
  echo "offset_mv_$t = $o"
  echo "step_mv_$t = $s"
  echo "residual_mv_$t = $r"
  echo "residual_pct_$t = $(awk -v r="$r" -v o="$off" 'BEGIN { printf "%.2f", 100 * r / (o < 0 ? -o : o) }')"
  [ -n "$r25" ] || r25=$r
  # the drift: the trimmed part's offset at T less its offset at 25 C, and as a share of the offset trimmed
  echo "drift_mv_$t = $(awk -v r="$r" -v a="$r25" 'BEGIN { printf "%.5f", r - a }')"
  echo "drift_pct_$t = $(awk -v r="$r" -v a="$r25" -v o="$off" 'BEGIN { printf "%.2f", 100 * (r - a) / (o < 0 ? -o : o) }')"
done
