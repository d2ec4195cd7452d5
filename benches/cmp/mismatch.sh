#!/usr/bin/env bash
# benches/cmp/mismatch.sh CORNER [SEED...]: the comparator's untrimmed offset over mismatch draws.
#   benches/cmp/mismatch.sh --selftest   checks the generator and the netlist rewriting (no simulation).
#   benches/cmp/mismatch.sh --apply NETLIST SEED OUT   writes OUT, NETLIST with the draws of SEED (and
#     OUT.draws, "device sigma_mv delvtrand_mv" a line); KC_MM_SUBCKT (default kc_cmp) and KC_MM_PREFIX (its
#     instance name in the bench, default xcmp) choose the subcircuit, so other benches use the same draws.
#
# Mismatch convention of the project (the design note "Mismatch and noise: how the project applies the
# specification", section Mismatch): every transistor of kc_cmp gets a delvtrand drawn from a normal
# distribution of sigma_i = 15 mV * sqrt(1 fin * 20 nm / (nfin * m * L)), from a generator keyed by the seed and
# the device's hierarchical name in the bench (xcmp.<instance>), so that a netlist edit never reshuffles the
# other devices' draws. The generator: u = (h + 0.5) / 2^32 with h the 32-bit FNV-1a hash of
# "<seed>|<name>|1" (and "|2"), finished by MurmurHash3's fmix32; z = sqrt(-2 ln u1) cos(2 pi u2) (Box-Muller).
# The values are written into a copy of the netlist as numbers (delvtrand=<volts> on each device line of the
# kc_cmp subcircuit); nothing else changes.
#
# For each seed it runs benches/cmp/run.sh with KC_CMP_SEGMENTS=offset (the binary search at trim code 0,
# input common mode 0.35 V) and reads cmp's vsw0_mv; the offset is -vsw0 (the model's definition). Then the
# nominal bench (no mismatch, all segments) gives the trim range at that corner. Printed: one line a seed,
# then cmp_mm_seeds (the count), cmp_mm_offset_mean_mv, cmp_mm_offset_sigma_mv (sample standard deviation,
# n - 1), cmp_mm_offset_3sigma_mv (|mean| + 3 sigma, the convention's 3-sigma figure), trim_range_mv and
# trim_covers_3sigma (1 when the range is at least the 3-sigma figure).
# Default seeds 1..30. KC_JOBS parallel ngspice runs (default 2). Works in build/cmp-mm/CORNER (or
# $SIGNOFF_DIR), with the header and netlist conventions of benches/cmp/run.sh.
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd); root=$(cd "$here/../.." && pwd)
fail() { echo "cmp mismatch: $*" >&2; exit 1; }

mul32() { echo $(( ( ($1 * ($2 & 0xffff)) + ((($1 * ($2 >> 16)) & 0xffff) << 16) ) & 0xffffffff )); }
hash32() {   # FNV-1a 32 of $1, then fmix32
  local s=$1 h=2166136261 i c
  for ((i = 0; i < ${#s}; i++)); do
    printf -v c '%d' "'${s:i:1}"
    h=$(( ((h ^ c) * 16777619) & 0xffffffff ))
  done
  h=$(( h ^ (h >> 16) )); h=$(mul32 $h 0x85ebca6b)
  h=$(( h ^ (h >> 13) )); h=$(mul32 $h 0xc2b2ae35)
  echo $(( h ^ (h >> 16) ))
}
gauss() {   # gauss SEED NAME: one standard normal draw
  local a b
  a=$(hash32 "$1|$2|1"); b=$(hash32 "$1|$2|2")
  awk -v a=$a -v b=$b 'BEGIN { u1 = (a + 0.5) / 4294967296; u2 = (b + 0.5) / 4294967296
    printf "%.6f\n", sqrt(-2 * log(u1)) * cos(6.283185307179586 * u2) }'
}
# the subcircuit whose devices get the draws, and its instance name in the bench (the key's prefix)
mm_subckt=${KC_MM_SUBCKT:-kc_cmp}; mm_prefix=${KC_MM_PREFIX:-xcmp}
# devices of the subcircuit in a netlist: "name nfin m l_in_m" a line; fails on a device without nfin or l
devices() {
  awk '
    function num(x,   v) { v = x + 0; if (x ~ /[nN]$/) v *= 1e-9; else if (x ~ /[uU]$/) v *= 1e-6; return v }
    tolower($1) == ".subckt" && tolower($2) == subn { ins = 1; next }
    ins && tolower($1) == ".ends" { ins = 0 }
    ins && $1 ~ /^[nN]/ {
      nf = ""; l = ""; m = 1
      for (i = 2; i <= NF; i++) {
        if (tolower($i) ~ /^nfin=/) nf = substr($i, 6)
        if (tolower($i) ~ /^l=/) l = substr($i, 3)
        if (tolower($i) ~ /^m=/) m = substr($i, 3)
        if (tolower($i) ~ /^delvtrand=/) { print "cmp mismatch: " $1 " already has a delvtrand" > "/dev/stderr"; bad = 1 }
      }
      if (nf == "" || l == "") { print "cmp mismatch: device " $1 " has no nfin or no l" > "/dev/stderr"; bad = 1; next }
      printf "%s %s %s %.6e\n", tolower($1), nf, m, num(l)
    }
    END { exit bad }' subn="$mm_subckt" "$1"
}
# write $3 = netlist $1 with the draws of seed $2 on every kc_cmp device; prints "name sigma_mv delvtrand_mv"
apply() {
  local net=$1 seed=$2 out=$3 map=$3.draws
  : > "$map"
  devices "$net" | while read -r name nf m l; do
    z=$(gauss "$seed" "$mm_prefix.$name")
    awk -v n=$name -v nf=$nf -v m=$m -v l=$l -v z=$z 'BEGIN {
      s = 15e-3 * sqrt(20e-9 / (nf * m * l)); printf "%s %.6f %.6f\n", n, s * 1e3, s * z * 1e3 }'
  done > "$map"
  [ -s "$map" ] || fail "no $mm_subckt devices in $net"
  awk -v map="$map" '
    BEGIN { while ((getline line < map) > 0) { split(line, f, " "); d[f[1]] = f[3] } }
    tolower($1) == ".subckt" && tolower($2) == subn { ins = 1 }
    ins && tolower($1) == ".ends" { ins = 0 }
    ins && $1 ~ /^[nN]/ && (tolower($1) in d) { printf "%s delvtrand=%.6fm\n", $0, d[tolower($1)]; next }
    { print }' subn="$mm_subckt" "$net" > "$out"
}

if [ "${1:-}" = --apply ]; then   # --apply NETLIST SEED OUT: the draws of one seed (another bench's use)
  [ $# = 4 ] || fail "usage: mismatch.sh --apply NETLIST SEED OUT"
  [ -f "$2" ] || fail "no netlist $2"
  apply "$2" "$3" "$4"; exit 0
fi
if [ "${1:-}" = --selftest ]; then
  t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
  # known answers: the pinned draw of one name, the Pelgrom sigma at two sizes
  k=$(gauss 1 xcmp.nmpa)
  [ "$k" = 1.013299 ] || fail "selftest: gauss 1 xcmp.nmpa = $k, pinned 1.013299"
  printf '.subckt kc_cmp a b\nNa d g s b nmos_rvt l=20n nfin=1\nNb d g s b nmos_rvt l=80n nfin=4\nNc d g s b pmos_lvt l=40n nfin=2 m=2\n.ends\n' > "$t/n.sp"
  apply "$t/n.sp" 7 "$t/o.sp"
  awk '$1 == "na" && ($2 < 14.999 || $2 > 15.001) { exit 1 } $1 == "nb" && ($2 < 3.749 || $2 > 3.751) { exit 1 }
       $1 == "nc" && ($2 < 5.303 || $2 > 5.304) { exit 1 }' "$t/o.sp.draws" || fail "selftest: Pelgrom sigma wrong ($(cat "$t/o.sp.draws"))"
  [ "$(grep -c 'delvtrand=' "$t/o.sp")" = 3 ] || fail "selftest: not every device got a delvtrand"
  # the draw of a name does not depend on the other devices: drop one device, the others keep their values
  grep -v '^Nb' "$t/n.sp" > "$t/n2.sp"; apply "$t/n2.sp" 7 "$t/o2.sp"
  [ "$(grep '^na ' "$t/o.sp.draws")" = "$(grep '^na ' "$t/o2.sp.draws")" ] || fail "selftest: a draw moved when another device was removed"
  # a garbled device line fails with its text
  printf '.subckt kc_cmp a b\nNa d g s b nmos_rvt l=20n\n.ends\n' > "$t/g.sp"
  if msg=$(apply "$t/g.sp" 1 "$t/g.out" 2>&1); then fail "selftest: a device without nfin was accepted"; fi
  echo "$msg" | grep -q "has no nfin or no l" || fail "selftest: wrong error text for a device without nfin: $msg"
  # the distribution: 1000 names, mean within 0.1 and sigma within 0.07 of a standard normal; seeds differ
  for i in $(seq 1 1000); do gauss 3 "xcmp.dev$i"; done > "$t/z"
  awk '{ s += $1; q += $1 * $1; n++ } END { m = s / n; sd = sqrt((q - n * m * m) / (n - 1))
       if (m < -0.1 || m > 0.1 || sd < 0.93 || sd > 1.07) { printf "mean %.3f sd %.3f\n", m, sd; exit 1 } }' "$t/z" \
    || fail "selftest: the draws are not standard normal"
  [ "$(gauss 1 xcmp.nmpa)" != "$(gauss 2 xcmp.nmpa)" ] || fail "selftest: seeds 1 and 2 draw the same"
  echo "cmp mismatch selftest: ok (gauss 1 xcmp.nmpa = $k)"
  exit 0
fi

corner=${SIGNOFF_CORNER:-${1:?usage: mismatch.sh CORNER [SEED...] | --selftest}}
shift || true
seeds="$*"; [ -n "$seeds" ] || seeds=$(seq 1 30 | tr '\n' ' ')
jobs=${KC_JOBS:-2}
if [ -n "${SIGNOFF_DIR:-}" ]; then dir=$SIGNOFF_DIR; else dir=$root/build/cmp-mm/$corner; fi
mkdir -p "$dir"; cd "$dir"
if [ -n "${SIGNOFF_NETLIST:-}" ]; then src=$SIGNOFF_NETLIST
else src=${KC_CIRCUITS:-$root/circuits}/kc_cmp.sp; fi
[ -f "$src" ] || fail "no netlist $src"
devices "$src" > devices.txt || fail "cannot read the kc_cmp devices of $src"

run_seed() {
  local s=$1 d=$dir/seed_$1
  mkdir -p "$d"
  apply "$src" "$s" "$d/netlist.sp"
  KC_CMP_SEGMENTS=offset KC_CMP_NETLIST=$d/netlist.sp KC_CMP_DIR=$d SIGNOFF_DIR= \
    bash "$here/run.sh" "$corner" > "$d/out.txt" 2>&1 || { echo "seed $s failed" > "$d/failed"; return 0; }
}
n=0
for s in $seeds; do
  run_seed "$s" &
  n=$((n+1)); if [ $n -ge $jobs ]; then wait -n || true; n=$((n-1)); fi
done
wait
KC_CMP_DIR=$dir/nominal SIGNOFF_DIR= bash "$here/run.sh" "$corner" > nominal.txt 2>&1 || fail "the nominal run failed (see $dir/nominal.txt)"

: > offsets.txt
for s in $seeds; do
  [ ! -f "seed_$s/failed" ] || fail "seed $s failed (see $dir/seed_$s/out.txt)"
  v=$(sed -n 's/^vsw0_mv = \([-0-9.eE+]*\)$/\1/p' "seed_$s/out.txt")
  [ -n "$v" ] || fail "seed $s: no vsw0_mv (see $dir/seed_$s/out.txt)"
  awk -v s=$s -v v=$v 'BEGIN { printf "seed %s offset_mv %.4f\n", s, -v }' >> offsets.txt
done
range=$(sed -n 's/^trim_range_mv = \([-0-9.eE+]*\)$/\1/p' nominal.txt)
[ -n "$range" ] || fail "no trim_range_mv in the nominal run (see $dir/nominal.txt)"
echo "# corner $corner, seeds: $seeds"
cat offsets.txt
awk -v r=$range '{ s += $4; q += $4 * $4; n++ } END {
  m = s / n; sd = n > 1 ? sqrt((q - n * m * m) / (n - 1)) : 0; t = (m < 0 ? -m : m) + 3 * sd
  printf "cmp_mm_seeds = %d\ncmp_mm_offset_mean_mv = %.4f\ncmp_mm_offset_sigma_mv = %.4f\ncmp_mm_offset_3sigma_mv = %.4f\n", n, m, sd, t
  printf "trim_range_mv = %.4f\ntrim_covers_3sigma = %d\n", r, (r >= t) }' offsets.txt | tee mismatch.txt
