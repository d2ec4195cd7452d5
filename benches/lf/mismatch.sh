#!/usr/bin/env bash
# benches/lf/mismatch.sh CORNER [SEED...]: the filter switches' differential leakage and charge injection
# over mismatch draws.
#
# Every transistor of kc_lf gets the project's delvtrand draw (the design note "Mismatch and noise: how the
# project applies the specification", section Mismatch: sigma = 15 mV * sqrt(1 fin * 20 nm / (nfin * m * L)),
# keyed by the seed and the device's name in the bench, xlf.<instance>), written by benches/cmp/mismatch.sh
# --apply; kc_bias stays nominal (it sets the common mode only). For each seed benches/lf/run.sh runs on that
# netlist; printed, one line a seed: leak_diff_na (the halves' leakage difference, equal voltages, worst over
# 0.20-0.50 V), qinj_eq_diff_fc and qinj_hold_diff_fc (half a minus half b at eq's and hold's falling edges,
# leakage over the 0.3 us included); then for each its mean, sample sigma (n - 1), |mean| + 3 sigma and the
# largest |value|, and lf_mm_seeds (the count). Default seeds 1..30; KC_JOBS parallel runs (default 2). Works in
# build/lf-mm/CORNER.
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd); root=$(cd "$here/../.." && pwd)
fail() { echo "lf mismatch: $*" >&2; exit 1; }
corner=${1:?usage: mismatch.sh CORNER [SEED...]}
shift
seeds="$*"; [ -n "$seeds" ] || seeds=$(seq 1 30 | tr '\n' ' ')
jobs=${KC_JOBS:-2}
cdir=${KC_CIRCUITS:-$root/circuits}
for f in kc_lf kc_bias; do [ -f "$cdir/$f.sp" ] || fail "no $cdir/$f.sp"; done
dir=$root/build/lf-mm/$corner
mkdir -p "$dir"; cd "$dir"

run_seed() {
  local s=$1 d=$dir/seed_$1
  mkdir -p "$d"
  KC_MM_SUBCKT=kc_lf KC_MM_PREFIX=xlf bash "$root/benches/cmp/mismatch.sh" --apply "$cdir/kc_lf.sp" "$s" "$d/kc_lf.sp"
  cat "$d/kc_lf.sp" "$cdir/kc_bias.sp" > "$d/netlist.sp"
  KC_LF_NETLIST=$d/netlist.sp KC_LF_DIR=$d SIGNOFF_DIR= SIGNOFF_NETLIST= \
    bash "$here/run.sh" "$corner" > "$d/out.txt" 2>&1 || { echo "seed $s failed" > "$d/failed"; return 0; }
}
n=0
for s in $seeds; do
  run_seed "$s" &
  n=$((n+1)); if [ $n -ge $jobs ]; then wait -n || true; n=$((n-1)); fi
done
wait

: > values.txt
for s in $seeds; do
  [ ! -f "seed_$s/failed" ] || fail "seed $s failed (see $dir/seed_$s/out.txt)"
  line="seed $s"
  for k in leak_diff_na qinj_eq_diff_fc qinj_hold_diff_fc; do
    v=$(sed -n "s/^$k = \([-0-9.eE+]*\)$/\1/p" "seed_$s/out.txt")
    [ -n "$v" ] || fail "seed $s: no $k (see $dir/seed_$s/out.txt)"
    line="$line $k $v"
  done
  echo "$line" >> values.txt
done
echo "# corner $corner, seeds: $seeds"
cat values.txt
awk '{ for (i = 3; i <= NF; i += 2) { k[i] = $i; v = $(i+1) + 0; s[i] += v; q[i] += v*v; a = v < 0 ? -v : v; if (a > m[i]) m[i] = a } n++ }
  END {
    printf "lf_mm_seeds = %d\n", n
    for (i = 3; i <= 7; i += 2) {
      mu = s[i] / n; sd = n > 1 ? sqrt((q[i] - n*mu*mu) / (n - 1)) : 0; if (sd != sd) sd = 0
      printf "%s_mean = %.5g\n%s_sigma = %.5g\n%s_3sigma = %.5g\n%s_maxabs = %.5g\n", k[i], mu, k[i], sd, k[i], (mu < 0 ? -mu : mu) + 3*sd, k[i], m[i]
    }
  }' values.txt | tee mismatch.txt
