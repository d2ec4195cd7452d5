#!/usr/bin/env bash
# benches/dac/bits_spurs.sh CORNER WEIGHTS [SEED...]: the fractional spurs of the low-spur configuration with the
# DAC's random bit weights (model, on a schematic measurement; a by-hand run, not part of CI or the sign-off).
#
# For the unperturbed fit (run "nominal") and then for each seed (default 1..20), a copy of the fit whose
# dac_code_src_fc and dac_code_snk_fc carry that seed's bit-weight errors (scripts/dac-perturb-fit.sh FIT WEIGHTS
# SEED; WEIGHTS is benches/dac/bits.sh's weights.txt at the same corner), the spur set
#   kcsim --fit F --spur-set WORDS --spur-modes MODES --spur-pump nominal,3sigma --spur-3sigma-ps X
#         --spur-periods 524288 --spur-segment 262144 --dac-mismatch 0.05 --cal on --seed 1 --time-us 40
#         --spur-part I/JOBS   (JOBS processes, I = 0 .. JOBS-1), then kcsim --spur-merge of the parts
# with X = spur_shift_ps CORNER (benches/model/spur_shift.sh), WORDS tests/cases/model/spur_words.txt, MODES
# sq,lin (the short records of the bench spurs; no long records). Then benches/dac/bits_spurs_summary.sh on the
# runs: the worst line a run, mode and pump case, and over the seeds the median, the worst seed and the seeds above
# -50 dBc, against the nominal run; each run's worst over both pumps must equal kcsim's merge (else it fails).
#
# KC_BITS_SIGN_GAIN=1: the fits are made with scripts/dac-perturb-fit.sh --sign-gain (each seed's source-to-sink
# gain mismatch too, besides its bit weights; beyond the weights alone).
# Settings: KC_BITS_FIT (default tests/cases/model/fit_CORNER.txt), KC_JOBS (default 2), KC_BITS_DIR (default
# build/dac-bits-spurs/CORNER), KC_BITS_WORDS, KC_BITS_MODES. A run folder a run: DIR/run_nominal, DIR/run_S
# (fit.txt, part_I.txt, err_I.txt, cpu_I.txt, merge.txt). Prints the summary (also DIR/summary.txt); any failed
# kcsim, perturbation or summary: non-zero exit, named.
set -euo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd); root=$(cd "$here/../.." && pwd)
fail() { echo "dac bits spurs: $*" >&2; exit 1; }
[ $# -ge 2 ] || { echo "usage: bits_spurs.sh CORNER WEIGHTS [SEED...]" >&2; exit 2; }
corner=$1 wts=$2; shift 2
source "$root/benches/model/spur_shift.sh"
x=$(spur_shift_ps "$corner") || fail "no 3-sigma pump shift for corner $corner"
[ -f "$wts" ] || fail "no weights file $wts"
wts=$(cd "$(dirname "$wts")" && pwd)/$(basename "$wts")
seeds="$*"; [ -n "$seeds" ] || seeds=$(seq 1 20 | tr '\n' ' ')
fit=${KC_BITS_FIT:-$root/tests/cases/model/fit_$corner.txt}
words=${KC_BITS_WORDS:-$root/tests/cases/model/spur_words.txt}
modes=${KC_BITS_MODES:-sq,lin}
jobs=${KC_JOBS:-2}
dir=${KC_BITS_DIR:-$root/build/dac-bits-spurs/$corner}
kcsim=$root/build/kcsim
[ -x "$kcsim" ] || fail "no $kcsim (make build)"
for f in "$fit" "$words"; do [ -f "$f" ] || fail "no $f"; done
[[ "$jobs" =~ ^[1-9][0-9]*$ ]] || fail "KC_JOBS must be a positive whole number"
pflag=""
case ${KC_BITS_SIGN_GAIN:-0} in 1) pflag=--sign-gain ;; 0) ;; *) fail "KC_BITS_SIGN_GAIN must be 0 or 1";; esac
mkdir -p "$dir"; dir=$(cd "$dir" && pwd)
run_set() {  # run_set RUN FIT
  local d=$dir/run_$1 i parts=""
  mkdir -p "$d"; rm -f "$d"/part_*.txt "$d"/err_*.txt "$d"/cpu_*.txt "$d/merge.txt"
  [ "$2" = "$d/fit.txt" ] || cp "$2" "$d/fit.txt"
  for ((i = 0; i < jobs; i++)); do
    ( /usr/bin/time -f "%U %S %e" -o "$d/cpu_$i.txt" "$kcsim" --fit "$d/fit.txt" --spur-set "$words" --spur-modes "$modes" \
        --spur-pump nominal,3sigma --spur-3sigma-ps "$x" --spur-periods 524288 --spur-segment 262144 \
        --dac-mismatch 0.05 --cal on --seed 1 --time-us 40 --spur-part "$i/$jobs" > "$d/part_$i.txt" 2> "$d/err_$i.txt" \
      || echo "kcsim exit status $?" > "$d/failed_$i" ) &
    parts="$parts${parts:+,}$d/part_$i.txt"
  done
  wait
  for ((i = 0; i < jobs; i++)); do
    [ ! -f "$d/failed_$i" ] || fail "run $1 part $i: $(cat "$d/failed_$i") ($d/err_$i.txt: $(head -c 300 "$d/err_$i.txt"))"
  done
  "$kcsim" --spur-merge "$parts" > "$d/merge.txt" 2>> "$d/err_merge.txt" || fail "run $1: kcsim --spur-merge failed ($d/err_merge.txt)"
  echo "run $1: $(grep -E '^frac_spur_[a-z]+_dbc = ' "$d/merge.txt" | tr '\n' ' ')$(awk '{ u += $1; s += $2 } END { printf "cpu %.1f s", u + s }' "$d"/cpu_*.txt)" >&2
}
run_set nominal "$fit"
for s in $seeds; do
  mkdir -p "$dir/run_$s"
  bash "$root/scripts/dac-perturb-fit.sh" $pflag "$fit" "$wts" "$s" "$dir/run_$s/fit.txt" || fail "perturbing the fit for seed $s"
  run_set "$s" "$dir/run_$s/fit.txt"
done
bash "$here/bits_spurs_summary.sh" "$dir" $seeds > "$dir/summary.txt" || fail "bits_spurs_summary.sh failed on $dir"
cat "$dir/summary.txt"
