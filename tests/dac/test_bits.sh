#!/usr/bin/env bash
# tests/dac/test_bits.sh: tests of benches/dac/bit_weights.sh (the DAC's bit weights from benches/dac/bits.sh's
# table of currents) and scripts/dac-perturb-fit.sh (a fit's code tables with a seed's bit-weight errors), make
# dac-bits-test. No simulation: tables with known answers, and inputs that must fail with their message.
# Last line "N passed, M failed".
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
bw=$root/benches/dac/bit_weights.sh
pf=$root/scripts/dac-perturb-fit.sh
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
pass=0 failn=0
ok() { if [ "$1" = 0 ]; then pass=$((pass + 1)); else failn=$((failn + 1)); echo "FAIL: $2"; fi; }
near() { awk -v a="$1" -v b="$2" -v e="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(a != "" && d <= e) }'; }
key() { sed -n "s/^$2 = //p" "$1" | head -n 1; }
# row RUN SIGN LSB I0 SUP w0 .. w5: the currents of codes 0, 1, 2, 4, 8, 16, 32, 63 for those weights
row() { awk -v r="$1" -v s="$2" -v l="$3" -v i0="$4" -v sup="$5" -v w="$6 $7 $8 $9 ${10} ${11}" 'BEGIN {
  split(w, x, " "); out = r " " s " " i0; tot = 0
  for (b = 0; b < 6; b++) { c = 2^b * l * x[b + 1]; tot += c; out = out " " sprintf("%.9g", i0 + c) }
  print out " " sprintf("%.9g", i0 + tot * (1 + sup / 100)) }'; }
fails_bw() {  # fails_bw TEXT WHAT FILE
  local err; if err=$(bash "$bw" "$3" 2>&1 >/dev/null); then ok 1 "$2: accepted"; return; fi
  [[ "$err" == *"$1"* ]]; ok $? "$2: the message must hold '$1' (got '$err')"
}

# --- bit_weights.sh: weights whose sum 4^i w_i is 1365 give the LSB and the weights back exactly -------------
# (w0 1.1 and w1 0.975: 0.1 - 4 x 0.025 = 0); code 0's current 0.01 uA is taken off; code 63 2 % above its bits
{ row nominal src 0.8 0.01 2 1 1 1 1 1 1
  row nominal snk 0.9 -0.02 -1 1 1 1 1 1 1
  row 1 src 0.8 0.01 2 1.1 0.975 1 1 1 1
  row 1 snk 0.9 -0.02 -1 1.2 0.95 1 1 1 1
  row 2 src 0.8 0.01 2 0.8 1.05 1 1 1 1
  row 2 snk 0.9 -0.02 -1 1 1 1 1 1 1; } > "$t/c.txt"
bash "$bw" "$t/c.txt" > "$t/w.txt"; ok $? "runs on a known table"
l1=$(grep '^w 1 src ' "$t/w.txt")
read -r _ _ _ lsb w0 w1 w2 w3 w4 w5 sup <<< "$l1"
near "$lsb" 0.8 1e-6 && near "$w0" 1.1 1e-6 && near "$w1" 0.975 1e-6 && near "$w5" 1 1e-6; ok $? "seed 1 src: LSB 0.8, w0 1.1, w1 0.975, w5 1 ($l1)"
near "$sup" 2 1e-4; ok $? "seed 1 src: code 63 2 % above its bits ($sup)"
l2=$(grep '^w 1 snk ' "$t/w.txt"); read -r _ _ _ lsb w0 w1 _ _ _ _ sup <<< "$l2"
near "$lsb" 0.9 1e-6 && near "$w0" 1.2 1e-6 && near "$w1" 0.95 1e-6 && near "$sup" -1 1e-4; ok $? "seed 1 snk: its own weights, not the source's ($l2)"
[ "$(grep -c '^w ' "$t/w.txt")" = 6 ] && [ "$(grep '^w ' "$t/w.txt" | head -n 1 | cut -d' ' -f2,3)" = "nominal src" ]; ok $? "a w line a run and sign, in the input's order"
[ "$(key "$t/w.txt" bits_seeds)" = 2 ]; ok $? "bits_seeds = 2"
near "$(key "$t/w.txt" w_src_nom_0)" 1 1e-6 && near "$(key "$t/w.txt" lsb_snk_nom_ua)" 0.9 1e-6; ok $? "the nominal run's weights and LSB"
# over the seeds: w0 1.1 and 0.8, mean 0.95, sample sigma 0.15 sqrt(2) = 21.2132 %
near "$(key "$t/w.txt" w_src_mean_0)" 0.95 1e-6 && near "$(key "$t/w.txt" w_src_sigma_pct_0)" 21.2132 1e-3; ok $? "w_src_0: mean 0.95, sigma 21.2132 % ($(key "$t/w.txt" w_src_sigma_pct_0))"
near "$(key "$t/w.txt" w_snk_sigma_pct_0)" 14.1421 1e-3 && near "$(key "$t/w.txt" w_snk_sigma_pct_5)" 0 1e-4; ok $? "w_snk: sigma of bit 0 14.1421 %, bit 5 0 (the sink's own seeds)"
near "$(key "$t/w.txt" lsb_src_sigma_pct)" 0 1e-4; ok $? "LSB sigma 0 (equal LSBs)"
# the largest deviation from nominal: seed 2 (0.2) over seed 1 (0.1), in both orders
[ "$(key "$t/w.txt" w_src_maxdev_seed_0)" = 2 ] && near "$(key "$t/w.txt" w_src_maxdev_pct_0)" 20 1e-4; ok $? "maxdev of bit 0: seed 2, 20 %"
{ grep '^nominal' "$t/c.txt"; grep '^2 ' "$t/c.txt"; grep '^1 ' "$t/c.txt"; } > "$t/c2.txt"
bash "$bw" "$t/c2.txt" > "$t/w2.txt"
[ "$(key "$t/w2.txt" w_src_maxdev_seed_0)" = 2 ] && [ "$(key "$t/w2.txt" w_src_maxdev_seed_1)" = 2 ] && near "$(key "$t/w2.txt" w_src_maxdev_pct_1)" 5 1e-4; ok $? "maxdev in the other order: seed 2 again (bits 0 and 1)"
# the random part's INL: seed 1 src dw (+0.1, -0.025): codes 1, 2, 3 at +0.1, -0.05, +0.05 LSB, the largest 0.1 at
# code 1; seed 2 src dw (-0.2, +0.05): 0.2 at code 1; the largest over the seeds seed 2's, in both orders
grep -q '^inl 1 src 0.1000 1$' "$t/w.txt" && grep -q '^inl 2 src 0.2000 1$' "$t/w.txt"; ok $? "inl lines: seed 1 0.1 LSB, seed 2 0.2 LSB, at code 1"
grep -q '^inl 1 snk 0.2000 1$' "$t/w.txt" && grep -q '^inl 2 snk 0.0000 ' "$t/w.txt"; ok $? "inl lines of the sink: its own weights (seed 1 dw0 +0.2, seed 2 none)"
near "$(key "$t/w.txt" inl_src_max_lsb)" 0.2 1e-6 && [ "$(key "$t/w.txt" inl_src_max_seed)" = 2 ] && near "$(key "$t/w.txt" inl_src_median_lsb)" 0.15 1e-6; ok $? "inl_src: max 0.2 (seed 2), median 0.15"
[ "$(key "$t/w2.txt" inl_src_max_seed)" = 2 ]; ok $? "inl_src's seed in the other order: 2"
# a comment and a blank line are skipped
{ echo "# a comment"; echo; cat "$t/c.txt"; } > "$t/c3.txt"; bash "$bw" "$t/c3.txt" > "$t/w3.txt"; cmp -s "$t/w.txt" "$t/w3.txt"; ok $? "comments and blank lines skipped"
# failures
fails_bw "no file" "a missing file" "$t/none.txt"
: > "$t/e.txt"; fails_bw "no runs" "an empty file" "$t/e.txt"
sed '3s/0.01 /0.0x1 /' "$t/c.txt" > "$t/g.txt"; fails_bw "not a number" "a garbled current" "$t/g.txt"
sed '3s/ [^ ]*$//' "$t/c.txt" > "$t/g.txt"; fails_bw "9 fields" "a short line" "$t/g.txt"
sed '3s/^1 src/1 sink/' "$t/c.txt" > "$t/g.txt"; fails_bw "SIGN must be" "a bad sign" "$t/g.txt"
sed '3s/^1 src/x1 src/' "$t/c.txt" > "$t/g.txt"; fails_bw "RUN must be" "a bad run" "$t/g.txt"
{ cat "$t/c.txt"; sed -n 3p "$t/c.txt"; } > "$t/g.txt"; fails_bw "given twice" "a run and sign twice" "$t/g.txt"
sed '4d' "$t/c.txt" > "$t/g.txt"; fails_bw "has src but no snk" "a run with one sign" "$t/g.txt"
sed '1,2d' "$t/c.txt" > "$t/g.txt"; fails_bw "no nominal run" "no nominal run" "$t/g.txt"
sed '5,6d' "$t/c.txt" > "$t/g.txt"; fails_bw "fewer than two seeds" "one seed" "$t/g.txt"
awk 'NR == 3 { $4 = $3 } { print }' "$t/c.txt" > "$t/g.txt"; fails_bw "is not positive" "bit 0 equal to code 0" "$t/g.txt"

# --- dac-perturb-fit.sh ------------------------------------------------------------------------------------------
# a fit with q_src(c) = 0.01 + 0.4 c and q_snk(c) = 0.5 c (fC), other lines around them
awk 'BEGIN { print "# corner tt"; print "a_key = 1 2 3"
  o = "dac_code_src_fc ="; for (c = 0; c < 64; c++) o = o " " sprintf("%.10g", 0.01 + 0.4 * c); print o
  print "b_key = 4"
  o = "dac_code_snk_fc ="; for (c = 0; c < 64; c++) o = o " " sprintf("%.10g", 0.5 * c); print o
  print "c_key = 5 # a comment" }' > "$t/fit.txt"
{ echo "w nominal src 0.8 1 1 1 1 1 1 0"
  echo "w nominal snk 0.8 1 1 1 1 1 1 0"
  echo "w 3 src 0.8 1.1 0.975 1 1 1 1 0"
  echo "w 3 snk 0.8 1.16 1 1 1 1 0.99 0"
  echo "w 5 src 0.8 1 1 1 1 1 1 0"
  echo "w 5 snk 0.8 1 1 1 1 1 1 0"
  echo "bits_seeds = 2"; } > "$t/wts.txt"
bash "$pf" "$t/fit.txt" "$t/wts.txt" 3 "$t/fit3.txt"; ok $? "perturb: runs on a known fit"
tab() { sed -n "s/^$2 = //p" "$1" | awk -v c="$3" '{ print $(c + 1) }'; }
near "$(tab "$t/fit3.txt" dac_code_src_fc 0)" 0.01 1e-9 && near "$(tab "$t/fit3.txt" dac_code_src_fc 1)" 0.45 1e-9 && near "$(tab "$t/fit3.txt" dac_code_src_fc 2)" 0.79 1e-9; ok $? "src: code 0 unchanged, code 1 0.41 + 0.4 x 0.1, code 2 0.81 - 0.4 x 2 x 0.025"
near "$(tab "$t/fit3.txt" dac_code_src_fc 3)" 1.23 1e-9 && near "$(tab "$t/fit3.txt" dac_code_src_fc 63)" 25.23 1e-9 && near "$(tab "$t/fit3.txt" dac_code_src_fc 4)" 1.61 1e-9; ok $? "src: codes 3 and 63 move by both bits, code 4 not"
near "$(tab "$t/fit3.txt" dac_code_snk_fc 1)" 0.58 1e-9 && near "$(tab "$t/fit3.txt" dac_code_snk_fc 32)" 15.84 1e-9 && near "$(tab "$t/fit3.txt" dac_code_snk_fc 2)" 1 1e-9; ok $? "snk: its own weights and LSB 0.5 (code 1 0.58, code 32 15.84, code 2 unchanged)"
diff <(grep -v '^dac_code_' "$t/fit.txt") <(grep -v '^dac_code_' "$t/fit3.txt" | sed '$d') > /dev/null; ok $? "every other line byte for byte"
tail -n 1 "$t/fit3.txt" | grep -q '^# dac_code_src_fc and dac_code_snk_fc moved by the bit-weight errors of mismatch seed 3 '; ok $? "a closing comment names the seed"
[ "$(grep -n '^dac_code_src_fc' "$t/fit3.txt" | cut -d: -f1)" = 3 ]; ok $? "the table stays on its line"
bash "$pf" "$t/fit.txt" "$t/wts.txt" 5 "$t/fit5.txt"
diff <(sed '$d' "$t/fit5.txt") "$t/fit.txt" > /dev/null; ok $? "a seed with the nominal weights leaves the tables as they were"
# the committed tt fit with the nominal weights: the same numbers (to 1e-9 fC), still a fit kcsim reads
bash "$pf" "$root/tests/cases/model/fit_tt.txt" "$t/wts.txt" 5 "$t/fit_tt5.txt"; ok $? "perturb: runs on tests/cases/model/fit_tt.txt"
awk 'NR == FNR { if ($1 == "dac_code_src_fc") for (i = 3; i <= NF; i++) a[i] = $i; next }
     $1 == "dac_code_src_fc" { for (i = 3; i <= NF; i++) { d = $i - a[i]; if (d < 0) d = -d; if (d > 1e-9) bad = 1 }; n = NF }
     END { exit !(n == 66 && !bad) }' "$root/tests/cases/model/fit_tt.txt" "$t/fit_tt5.txt"; ok $? "fit_tt with zero errors: the same source table"
if [ -x "$root/build/kcsim" ]; then
  "$root/build/kcsim" --fit "$t/fit_tt5.txt" --fcw 16.4 --time-us 1 > /dev/null 2> "$t/k.err"; ok $? "kcsim reads the written fit ($(head -c 200 "$t/k.err"))"
else ok 1 "kcsim reads the written fit: no build/kcsim (make build first)"; fi
# --sign-gain: seed 7 with the nominal weights and LSBs 0.84 / 0.76 against 0.8 / 0.8: r_src = 1.05 / rho, r_snk =
# 0.95 / rho, rho = sqrt(1.05 x 0.95); without the flag the LSBs are not read (the tables as they were)
{ cat "$t/wts.txt"; echo "w 7 src 0.84 1 1 1 1 1 1 0"; echo "w 7 snk 0.76 1 1 1 1 1 1 0"; } > "$t/wts7.txt"
bash "$pf" --sign-gain "$t/fit.txt" "$t/wts7.txt" 7 "$t/fit7.txt"; ok $? "perturb --sign-gain: runs"
rs=$(awk 'BEGIN { printf "%.10f", 1.05 / sqrt(1.05 * 0.95) }'); rk=$(awk 'BEGIN { printf "%.10f", 0.95 / sqrt(1.05 * 0.95) }')
near "$(tab "$t/fit7.txt" dac_code_src_fc 63)" "$(awk -v r="$rs" 'BEGIN { printf "%.10f", 25.21 * r }')" 1e-8 && near "$(tab "$t/fit7.txt" dac_code_snk_fc 63)" "$(awk -v r="$rk" 'BEGIN { printf "%.10f", 31.5 * r }')" 1e-8; ok $? "perturb --sign-gain: src x $rs, snk x $rk (code 63)"
near "$(tab "$t/fit7.txt" dac_code_src_fc 1)" "$(awk -v r="$rs" 'BEGIN { printf "%.10f", 0.41 * r }')" 1e-8 && near "$(tab "$t/fit7.txt" dac_code_snk_fc 1)" "$(awk -v r="$rk" 'BEGIN { printf "%.10f", 0.5 * r }')" 1e-8; ok $? "perturb --sign-gain: each sign its own ratio (code 1)"
bash "$pf" --sign-gain "$t/fit.txt" "$t/wts7.txt" 3 "$t/fit3g.txt" && cmp -s <(grep '^dac_code' "$t/fit3.txt") <(grep '^dac_code' "$t/fit3g.txt"); ok $? "perturb --sign-gain with the nominal LSBs: the weights' tables alone"
bash "$pf" "$t/fit.txt" "$t/wts7.txt" 7 "$t/fit7n.txt" && cmp -s <(grep '^dac_code' "$t/fit.txt") <(grep '^dac_code' "$t/fit7n.txt"); ok $? "perturb without --sign-gain: the LSBs are not read"
tail -n 1 "$t/fit7.txt" | grep -q 'dac-perturb-fit.sh --sign-gain)'; ok $? "perturb --sign-gain: named in the closing comment"
fails_pf() {  # fails_pf TEXT WHAT ARGS...
  local text=$1 what=$2 err; shift 2
  if err=$(bash "$pf" "$@" 2>&1 >/dev/null); then ok 1 "$what: accepted"; return; fi
  [[ "$err" == *"$text"* ]]; ok $? "$what: the message must hold '$text' (got '$err')"
}
fails_pf "no fit" "perturb: a missing fit" "$t/none.txt" "$t/wts.txt" 3 "$t/o.txt"
fails_pf "no weights file" "perturb: a missing weights file" "$t/fit.txt" "$t/none.txt" 3 "$t/o.txt"
fails_pf "no w line of seed 4" "perturb: a seed not in the weights" "$t/fit.txt" "$t/wts.txt" 4 "$t/o.txt"
grep -v '^w 3 snk' "$t/wts.txt" > "$t/w1.txt"; fails_pf "no w line of seed 3 snk" "perturb: a seed with one sign" "$t/fit.txt" "$t/w1.txt" 3 "$t/o.txt"
grep -v '^w nominal src' "$t/wts.txt" > "$t/w1.txt"; fails_pf "nominal run src" "perturb: no nominal run" "$t/fit.txt" "$t/w1.txt" 3 "$t/o.txt"
sed 's/^\(w 3 src .*\) 0$/\1/' "$t/wts.txt" > "$t/w1.txt"; fails_pf "10 fields" "perturb: a short w line" "$t/fit.txt" "$t/w1.txt" 3 "$t/o.txt"
sed '/^dac_code_snk_fc/s/ [^ ]*$//' "$t/fit.txt" > "$t/f1.txt"; fails_pf "63 numbers, not 64" "perturb: a table of 63" "$t/f1.txt" "$t/wts.txt" 3 "$t/o.txt"
sed '/^dac_code_src_fc/s/ 0.41 / 0.4x1 /' "$t/fit.txt" > "$t/f1.txt"; fails_pf "not a number" "perturb: a garbled number" "$t/f1.txt" "$t/wts.txt" 3 "$t/o.txt"
{ cat "$t/fit.txt"; grep '^dac_code_src_fc' "$t/fit.txt"; } > "$t/f1.txt"; fails_pf "given twice" "perturb: a table twice" "$t/f1.txt" "$t/wts.txt" 3 "$t/o.txt"
grep -v '^dac_code_snk_fc' "$t/fit.txt" > "$t/f1.txt"; fails_pf "no dac_code_src_fc or dac_code_snk_fc" "perturb: a table missing" "$t/f1.txt" "$t/wts.txt" 3 "$t/o.txt"
[ ! -e "$t/o.txt" ] && [ ! -e "$t/o.txt.part" ]; ok $? "perturb: a failed run leaves no output"
cp "$t/fit.txt" "$t/same.txt"; fails_pf "OUT is FIT" "perturb: OUT equal to FIT" "$t/same.txt" "$t/wts.txt" 3 "$t/same.txt"
fails_pf "whole number" "perturb: a garbled seed" "$t/fit.txt" "$t/wts.txt" 3x "$t/o.txt"
sed 's/^w 3 src 0.8 /w 3 src 0 /' "$t/wts.txt" > "$t/w1.txt"; fails_pf "I_lsb is not positive" "perturb: a zero LSB" "$t/fit.txt" "$t/w1.txt" 3 "$t/o.txt"
fails_pf "usage" "perturb: an unknown flag" --sign "$t/fit.txt" "$t/wts.txt" 3 "$t/o.txt"

echo "$pass passed, $failn failed"
[ "$failn" = 0 ]
