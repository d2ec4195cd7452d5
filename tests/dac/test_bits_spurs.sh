#!/usr/bin/env bash
# tests/dac/test_bits_spurs.sh: tests of benches/dac/bits_spurs_summary.sh (the summary of the spur runs with the
# DAC's random bit weights), make dac-bits-test. No kcsim run: part files of spur_case lines with known worsts, the
# seeds in both orders, and inputs that must fail with their message. Last line "N passed, M failed".
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
sm=$root/benches/dac/bits_spurs_summary.sh
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
pass=0 failn=0
ok() { if [ "$1" = 0 ]; then pass=$((pass + 1)); else failn=$((failn + 1)); echo "FAIL: $2"; fi; }
key() { sed -n "s/^$2 = //p" "$1" | head -n 1; }
# mk DIR RUN SQNOM SQ3S LINNOM LIN3S [KIND]: the run's two words (16.99 its worst, 16.4 at -70 dBc), two modes, two
# pumps; word 16.99 in part_0, 16.4 in part_1; merge.txt with the worst of each mode over both pumps
mk() {
  local d=$1/run_$2 k=${7:-line}; mkdir -p "$d"
  { echo "# word 16.99 ... (a comment line kcsim prints)"
    echo "spur_case = 16.99 16 64881 sq on nominal $k 2498627 $3 -70.000 3 1000.0"
    echo "spur_case = 16.99 16 64881 sq on 3sigma line 2498627 $4 -70.000 3 1000.0"
    echo "spur_case = 16.99 16 64881 lin on nominal line 251770 $5 -70.000 3 500.0"
    echo "spur_case = 16.99 16 64881 lin on 3sigma line 251770 $6 -70.000 3 500.0"; } > "$d/part_0.txt"
  { for m in sq lin; do for p in nominal 3sigma; do echo "spur_case = 16.4 16 26214 $m on $p bound 2000000 -70.000 -70.000 3 400.0"; done; done; } > "$d/part_1.txt"
  awk -v a="$3" -v b="$4" -v c="$5" -v e="$6" 'BEGIN { printf "frac_spur_sq_dbc = %.2f\nfrac_spur_lin_dbc = %.2f\n", (a > b ? a : b), (c > e ? c : e) }' > "$d/merge.txt"
}
mk "$t/a" nominal -55 -52 -53 -49
mk "$t/a" 1 -56 -48 -50.5 -51
mk "$t/a" 2 -47 -53 -60 -45 bound
mk "$t/a" 3 -58 -50 -54 -52
bash "$sm" "$t/a" 1 2 3 > "$t/s.txt"; ok $? "runs on known runs"
[ "$(key "$t/s.txt" bits_spur_seeds)" = 3 ]; ok $? "3 seeds"
[ "$(key "$t/s.txt" bits_spur_sq_3sigma_nominal_dbc)" = -52.000 ] && [ "$(key "$t/s.txt" bits_spur_sq_3sigma_median_dbc)" = -50.000 ]; ok $? "sq 3sigma: nominal -52, median -50"
[ "$(key "$t/s.txt" bits_spur_sq_3sigma_worst_dbc)" = -48.000 ] && [ "$(key "$t/s.txt" bits_spur_sq_3sigma_worst_seed)" = 1 ] && [ "$(key "$t/s.txt" bits_spur_sq_3sigma_best_dbc)" = -53.000 ]; ok $? "sq 3sigma: worst -48 (seed 1), best -53"
[ "$(key "$t/s.txt" bits_spur_sq_3sigma_above50)" = 1 ] && [ "$(key "$t/s.txt" bits_spur_sq_3sigma_above50_seeds)" = 1 ]; ok $? "sq 3sigma: one seed above -50 (seed 1; seed 3 at -50 is not above)"
[ "$(key "$t/s.txt" bits_spur_sq_3sigma_above_nominal)" = 2 ]; ok $? "sq 3sigma: two seeds above the nominal -52"
[ "$(key "$t/s.txt" bits_spur_sq_all_worst_dbc)" = -47.000 ] && [ "$(key "$t/s.txt" bits_spur_sq_all_worst_seed)" = 2 ] && [ "$(key "$t/s.txt" bits_spur_sq_all_worst_kind)" = bound ]; ok $? "sq over both pumps: seed 2's nominal-pump bound, -47"
[ "$(key "$t/s.txt" bits_spur_sq_all_median_dbc)" = -48.000 ]; ok $? "sq over both pumps: median -48"
[ "$(key "$t/s.txt" bits_spur_lin_3sigma_worst_dbc)" = -45.000 ] && [ "$(key "$t/s.txt" bits_spur_lin_3sigma_worst_seed)" = 2 ] && [ "$(key "$t/s.txt" bits_spur_lin_3sigma_median_dbc)" = -51.000 ]; ok $? "lin 3sigma: worst -45 (seed 2), median -51"
[ "$(key "$t/s.txt" bits_spur_lin_nominal_above50)" = 0 ] && [ "$(key "$t/s.txt" bits_spur_lin_nominal_above50_seeds)" = none ] && [ "$(key "$t/s.txt" bits_spur_lin_nominal_worst_dbc)" = -50.500 ]; ok $? "lin nominal pump: none above -50, worst -50.5"
[ "$(key "$t/s.txt" bits_spur_sq_3sigma_worst_word)" = 16.99 ] && [ "$(key "$t/s.txt" bits_spur_lin_3sigma_worst_hz)" = 251770 ]; ok $? "the worst's word and frequency"
grep -q '^run 2 sq all -47.000 bound 16.99 2498627$' "$t/s.txt" && [ "$(grep -c '^run ' "$t/s.txt")" = 24 ]; ok $? "a run line a run, mode and pump (4 x 2 x 3)"
bash "$sm" "$t/a" 3 2 1 > "$t/s2.txt"
[ "$(key "$t/s2.txt" bits_spur_sq_3sigma_worst_seed)" = 1 ] && [ "$(key "$t/s2.txt" bits_spur_sq_all_worst_seed)" = 2 ] && [ "$(key "$t/s2.txt" bits_spur_lin_3sigma_worst_seed)" = 2 ] && [ "$(key "$t/s2.txt" bits_spur_sq_3sigma_median_dbc)" = -50.000 ]; ok $? "the seeds in the other order: the same worsts and median"
mk "$t/a" 4 -56 -49 -50.5 -51
bash "$sm" "$t/a" 1 2 3 4 > "$t/s3.txt"
[ "$(key "$t/s3.txt" bits_spur_sq_3sigma_median_dbc)" = -49.500 ] && [ "$(key "$t/s3.txt" bits_spur_sq_3sigma_above50_seeds)" = 1,4 ]; ok $? "an even count: the middle two's mean (-49.5), seeds 1,4 above -50"
# failures
fails() {  # fails TEXT WHAT ARGS...
  local text=$1 what=$2 err; shift 2
  if err=$(bash "$sm" "$@" 2>&1 >/dev/null); then ok 1 "$what: accepted"; return; fi
  [[ "$err" == *"$text"* ]]; ok $? "$what: the message must hold '$text' (got '$err')"
}
cp -r "$t/a" "$t/b"; rm "$t/b/run_2/part_0.txt" "$t/b/run_2/part_1.txt"; fails "run 2: no part file" "a run with no part file" "$t/b" 1 2 3
cp -r "$t/a" "$t/c"; rm "$t/c/run_3/merge.txt"; fails "run 3: no merge.txt" "a run with no merge" "$t/c" 1 2 3
rm -rf "$t/c"; cp -r "$t/a" "$t/c"; sed -i 's/-48.00/-48.50/' "$t/c/run_1/merge.txt"; fails "kcsim --spur-merge -48.50" "a merge figure that differs" "$t/c" 1 2 3
rm -rf "$t/c"; cp -r "$t/a" "$t/c"; sed -i '3s/ -48 / -4x8 /' "$t/c/run_1/part_0.txt"; fails "not a number" "a garbled level" "$t/c" 1 2 3
rm -rf "$t/c"; cp -r "$t/a" "$t/c"; sed -i '3s/ 1000.0$//' "$t/c/run_1/part_0.txt"; fails "13 fields" "a short spur_case line" "$t/c" 1 2 3
rm -rf "$t/c"; cp -r "$t/a" "$t/c"; sed -i '1d' "$t/c/run_3/part_1.txt"; fails "run 3: 7 cases, the nominal run has 8" "a run with a case missing" "$t/c" 1 2 3
rm -rf "$t/c"; cp -r "$t/a" "$t/c"; sed -i '1s/16.4 16 26214/16.5 16 32768/' "$t/c/run_3/part_1.txt"; fails "no case 16.4 sq nominal" "a run with another word" "$t/c" 1 2 3
rm -rf "$t/c"; cp -r "$t/a" "$t/c"; sed -n 2p "$t/c/run_1/part_0.txt" >> "$t/c/run_1/part_1.txt"; fails "given twice" "a case twice" "$t/c" 1 2 3
rm -rf "$t/c"; cp -r "$t/a" "$t/c"; sed -i '2s/ on / off /' "$t/c/run_1/part_0.txt"; fails "not on" "cancellation off" "$t/c" 1 2 3
rm -rf "$t/c"; cp -r "$t/a" "$t/c"; sed -i '2s/ nominal / 2sigma /' "$t/c/run_1/part_0.txt"; fails "unknown pump" "an unknown pump case" "$t/c" 1 2 3
rm -rf "$t/c"; cp -r "$t/a" "$t/c"; sed -i '3s/ line / tone /' "$t/c/run_2/part_0.txt"; fails "unknown kind" "an unknown kind" "$t/c" 1 2 3
rm -rf "$t/c"; cp -r "$t/a" "$t/c"; for f in "$t/c/run_2"/part_*.txt; do grep -v spur_case "$f" > "$f.x"; mv "$f.x" "$f"; done; fails "run 2: no spur_case line" "a run with no case" "$t/c" 1 2 3
fails "usage" "one seed" "$t/a" 1
fails "no folder" "a missing folder" "$t/none" 1 2
fails "run 9: no part file" "a seed with no run" "$t/a" 1 9
echo "$pass passed, $failn failed"
[ "$failn" = 0 ]
