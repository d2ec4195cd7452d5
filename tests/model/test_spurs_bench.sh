#!/usr/bin/env bash
# tests/model/test_spurs_bench.sh: the spurs bench (benches/spurs/run.sh) around a made-up kcsim, whose --spur-set
# runs print case lines from a table of known levels by word, mode, pump case and record length (short 2^19, long
# 2^21 periods), and which hands --spur-select and --spur-merge to the real build/kcsim (the selection and the merge
# are the product's code). Known answers: the figure is the long records' worst where it differs from the short
# records' worst, the words run long are those within 3.5 dB of a group's worst, a second round follows when a long
# record falls below the others' short ones; the rows the same with 1 process and with 3; a figure that is a bound
# above -70 dBc fails the bench; a failing kcsim run fails it, naming the part; KC_SPUR_JOBS garbled, and
# KC_SPUR_MARGIN_DB, KC_SPUR_DIR, KC_SPUR_MODES or KC_SPUR_LS_START under the sign-off command, are refused; the modes
# mash, sq (the quantizer in ls) and lin (the MASH in ls) each print their rows; KC_SPUR_MODES and KC_SPUR_LS_START=plain
# by hand reach kcsim. The bench runs on a copy of a
# committed fit with KC_FIT_DONE=1 in a scratch folder (nothing of the tree's build/ but build/kcsim is read).
# Last line "N passed, M failed".
#   bash tests/model/test_spurs_bench.sh [KCSIM]
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"
real=${1:-$root/build/kcsim}
passed=0 failed=0
check() {  # check OK WHAT
  if [ "$1" = 1 ]; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "FAIL: $2"; fi
}
[ -x "$real" ] || { echo "test_spurs_bench: no $real (make build first)"; echo "0 passed, 1 failed"; exit 1; }
tmp=$(mktemp -d) || { echo "test_spurs_bench: mktemp failed"; echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$tmp"' EXIT
cat > "$tmp/kcsim" <<'EOF'
#!/usr/bin/env bash
# the made-up kcsim: FAKE_LEVELS a table "word mode pump short_kind short_dbc long_kind long_dbc" (a word not in it:
# a bound of FAKE_SHORT_BOUND, FAKE_LONG_BOUND); FAKE_FAIL an extended regular expression: runs matching it fail
args="$*"
echo "$args" >> "$FAKE_DIR/calls"
if [ -n "${FAKE_FAIL:-}" ] && [[ $args =~ $FAKE_FAIL ]]; then echo "kcsim: a made-up failure" >&2; exit 2; fi
case "$args" in *--spur-select*|*--spur-merge*) exec "$REAL_KCSIM" "$@" ;; esac
set -- $args
while [ $# -gt 0 ]; do
  case $1 in --spur-set) f=$2 ;; --spur-modes) m=$2 ;; --spur-part) pt=$2 ;; --spur-periods) np=$2 ;; esac; shift
done
len=short; [ "$np" = 2097152 ] && len=long
grep -v '^ *#' "$f" | grep . | awk -v p="${pt%/*}" -v n="${pt#*/}" -v m="$m" -v len="$len" -v tab="$FAKE_LEVELS" \
  -v sb="${FAKE_SHORT_BOUND:--66}" -v lb="${FAKE_LONG_BOUND:--72.5}" '
  BEGIN { while ((getline l < tab) > 0) { split(l, a, " "); k = a[1] " " a[2] " " a[3]
            kind[k, "short"] = a[4]; dbc[k, "short"] = a[5]; kind[k, "long"] = a[6]; dbc[k, "long"] = a[7] } }
  (NR - 1) % n == p {
    w = $1; nint = int(w); frac = int((w - nint) * 65536 + 0.5)
    for (i = 1; i <= 2; i++) { pu = i == 1 ? "nominal" : "3sigma"; k = w " " m " " pu
      if ((k, len) in kind) { kd = kind[k, len]; v = dbc[k, len] } else { kd = "bound"; v = len == "long" ? lb : sb }
      b = kd == "bound" ? v : (len == "long" ? lb : sb)
      printf "spur_case = %s %d %d %s on %s %s 2499000 %.3f %.3f 3 1.0\n", w, nint, frac, m, pu, kd, v, b } }'
EOF
chmod +x "$tmp/kcsim"
export FAKE_DIR=$tmp REAL_KCSIM=$real
cp tests/cases/model/fit_tt.txt "$tmp/fit_tt.txt"
bench() {  # bench JOBS OUT ERR: the bench by hand in a fresh folder on the copied fit
  rm -rf "$tmp/run" "$tmp/calls"; mkdir -p "$tmp/run"; cp "$tmp/fit_tt.txt" "$tmp/run/fit.txt"
  KC_SPUR_JOBS=$1 KC_FIT_DONE=1 KC_SPUR_DIR=$tmp/run KCSIM=$tmp/kcsim SIGNOFF_DIR= SIGNOFF_CORNER= \
    bash benches/spurs/run.sh tt > "$2" 2> "$3"
}
fig() { sed -n "s/^$1 = //p" "$2" | head -n 1; }
longcalls() { grep -c -- '--spur-periods 2097152' "$tmp/calls" 2>/dev/null || true; }

# 1. known answers: the MASH's short worst 16.01 (-30.1), its long worst 15.99 (-30.0); the quantizer's long worst
# 16.002 (-37.5); 16.002's MASH line 3.7 dB under the short worst is not run long
cat > "$tmp/levels" <<'EOF'
16.01 mash 3sigma line -30.1 line -30.2
15.99 mash 3sigma line -30.3 line -30.0
16.002 mash 3sigma line -33.8 line -31.6
16.01 mash nominal line -45.8 line -45.9
16.01 sq 3sigma line -37.7 line -37.8
16.002 sq 3sigma line -38.5 line -37.5
16.01 sq nominal line -51.6 line -51.6
16.01 lin 3sigma line -48.2 line -48.4
16.125 lin 3sigma line -47.3 line -47.5
16.01 lin nominal line -60.1 line -60.2
EOF
export FAKE_LEVELS=$tmp/levels
bench 3 "$tmp/o3" "$tmp/e3"; rc=$?
check "$([ $rc = 0 ] && echo 1)" "known: the bench runs (exit $rc: $(tail -n 1 "$tmp/e3"))"
check "$([ "$(fig frac_spur_dbc "$tmp/o3")" = -30.00 ] && [ "$(fig frac_spur_worst_word "$tmp/o3")" = 15.99 ] && echo 1)" \
  "known: frac_spur_dbc the long records' worst, -30.00 at 15.99 (got $(fig frac_spur_dbc "$tmp/o3") at $(fig frac_spur_worst_word "$tmp/o3"))"
check "$([ "$(fig frac_spur_sq_dbc "$tmp/o3")" = -37.50 ] && [ "$(fig frac_spur_sq_worst_word "$tmp/o3")" = 16.002 ] && echo 1)" \
  "known: frac_spur_sq_dbc -37.50 at 16.002 (got $(fig frac_spur_sq_dbc "$tmp/o3") at $(fig frac_spur_sq_worst_word "$tmp/o3"))"
check "$([ "$(fig frac_spur_worst_pump "$tmp/o3")" = 1 ] && [ "$(fig frac_spur_is_line "$tmp/o3")" = 1 ] && [ "$(fig frac_spur_words "$tmp/o3")" = 64 ] && echo 1)" \
  "known: the companions (3-sigma pump, a line, 64 words)"
check "$([ "$(fig spurs_long_words_mash "$tmp/o3")" = 2 ] && [ "$(fig spurs_long_words_sq "$tmp/o3")" = 2 ] && [ "$(fig spurs_rounds "$tmp/o3")" = 1 ] && echo 1)" \
  "known: 2 + 2 words run long in one round (got $(fig spurs_long_words_mash "$tmp/o3") + $(fig spurs_long_words_sq "$tmp/o3"), $(fig spurs_rounds "$tmp/o3") rounds)"
check "$([ "$(fig frac_spur_lin_dbc "$tmp/o3")" = -47.50 ] && [ "$(fig frac_spur_lin_worst_word "$tmp/o3")" = 16.125 ] && [ "$(fig spurs_long_words_lin "$tmp/o3")" = 2 ] && echo 1)" \
  "known: frac_spur_lin_dbc (the MASH in ls) -47.50 at 16.125, 2 words run long (got $(fig frac_spur_lin_dbc "$tmp/o3") at $(fig frac_spur_lin_worst_word "$tmp/o3"), $(fig spurs_long_words_lin "$tmp/o3"))"
check "$(grep -q '_off_dbc' "$tmp/o3" || grep -q 'frac_spur_sq_plain' "$tmp/o3" || echo 1)" "known: no cancellation-off and no sq-plain figure"
check "$(grep -q -- '--spur-modes lin' "$tmp/calls" && ! grep -q -- '--spur-ls-start' "$tmp/calls" && echo 1)" "known: the lin mode runs, the cold starts in ls (no --spur-ls-start)"
check "$(grep -q 'CPU of the fit .* of the short records .* of the long records' "$tmp/e3" && [ -s "$tmp/run/bench_cpu.txt" ] && echo 1)" \
  "known: the CPU split printed and bench_cpu.txt written"
sel=$(grep -v '^#' "$tmp/run/select_mash_0.txt" | tr '\n' ' ')
check "$([ "$sel" = "15.99 16.01 " ] && echo 1)" "known: the MASH's first selection is 15.99 and 16.01 in the list's order (got '$sel')"
bench 1 "$tmp/o1" "$tmp/e1"; rc=$?
check "$([ $rc = 0 ] && cmp -s "$tmp/o1" "$tmp/o3" && echo 1)" "parts: the rows with 1 process are those with 3 (exit $rc)"

# a run in a folder that holds an earlier run's files: the earlier long records are removed, not merged
bench_keep() {  # the bench again in the same folder
  KC_SPUR_JOBS=3 KC_FIT_DONE=1 KC_SPUR_DIR=$tmp/run KCSIM=$tmp/kcsim SIGNOFF_DIR= SIGNOFF_CORNER= \
    bash benches/spurs/run.sh tt > "$1" 2> "$2"
}
printf 'spur_case = 16.4 16 26214 mash on 3sigma line 2499000 -10.000 -72.500 3 1.0\n' > "$tmp/run/long7_mash_0.txt"
bench_keep "$tmp/ok" "$tmp/ek"; rc=$?
check "$([ $rc = 0 ] && [ ! -e "$tmp/run/long7_mash_0.txt" ] && cmp -s "$tmp/ok" "$tmp/o1" && echo 1)" \
  "rerun: an earlier run's long record in the folder is removed and changes no row (exit $rc)"

# 2. a long record that falls (the quantizer's 16.002: short -36.0, long -45.0) makes a second round for 16.01
# (3.7 dB under the short worst, so not in the first)
cat > "$tmp/levels2" <<'EOF'
16.01 mash 3sigma line -30.1 line -30.2
16.01 mash nominal line -45.8 line -45.9
16.002 sq 3sigma bound -36.0 line -45.0
16.01 sq 3sigma line -39.7 line -37.8
16.002 sq nominal line -51.6 line -51.6
EOF
FAKE_LEVELS=$tmp/levels2 bench 3 "$tmp/o" "$tmp/e"; rc=$?
check "$([ $rc = 0 ] && [ "$(fig frac_spur_sq_dbc "$tmp/o")" = -37.80 ] && [ "$(fig frac_spur_sq_worst_word "$tmp/o")" = 16.01 ] &&
  [ "$(fig spurs_rounds "$tmp/o")" = 2 ] && [ "$(fig spurs_long_words_sq "$tmp/o")" = 2 ] && echo 1)" \
  "second round: -37.80 at 16.01 after 16.002 fell, 2 rounds (exit $rc; got $(fig frac_spur_sq_dbc "$tmp/o") at $(fig frac_spur_sq_worst_word "$tmp/o"), $(fig spurs_rounds "$tmp/o") rounds)"

# 3. a figure that is a bound above -70 dBc fails the bench (every MASH case a bound: -66 short, -68 long)
cat > "$tmp/levels3" <<'EOF'
16.01 sq 3sigma line -37.7 line -37.8
16.01 sq nominal line -51.6 line -51.6
EOF
FAKE_LEVELS=$tmp/levels3 FAKE_LONG_BOUND=-68 bench 3 "$tmp/o" "$tmp/e"; rc=$?
check "$([ $rc != 0 ] && grep -q 'a figure is a bound above -70 dBc: frac_spur_dbc=-68.00' "$tmp/e" && echo 1)" \
  "bound: a figure that is a bound of -68 dBc fails the bench (exit $rc: $(tail -n 1 "$tmp/e"))"
# ... and one at -72.5 (the long records' bound) passes as a bound
FAKE_LEVELS=$tmp/levels3 bench 3 "$tmp/o" "$tmp/e"; rc=$?
check "$([ $rc = 0 ] && [ "$(fig frac_spur_dbc "$tmp/o")" = -72.50 ] && [ "$(fig frac_spur_is_line "$tmp/o")" = 0 ] && echo 1)" \
  "bound: a bound of -72.5 dBc is printed as a bound (exit $rc: $(tail -n 1 "$tmp/e"))"

# 4. failures: a long run, a short run, the selection
FAKE_FAIL='--spur-modes sq --spur-periods 2097152' bench 3 "$tmp/o" "$tmp/e"; rc=$?
check "$([ $rc != 0 ] && grep -q 'kcsim --spur-set failed for: .*long0_sq_' "$tmp/e" && grep -q 'a made-up failure' "$tmp/e" && ! grep -q '^frac_spur_dbc' "$tmp/o" && echo 1)" \
  "fail: a long run fails the bench, naming its part, no figure (exit $rc: $(tail -n 1 "$tmp/e"))"
FAKE_FAIL='--spur-modes mash --spur-periods 524288 .*--spur-part 1/3' bench 3 "$tmp/o" "$tmp/e"; rc=$?
check "$([ $rc != 0 ] && grep -q 'failed for: .*short_mash_1.txt' "$tmp/e" && echo 1)" "fail: a short part fails the bench, named (exit $rc)"
FAKE_FAIL='--spur-select' bench 3 "$tmp/o" "$tmp/e"; rc=$?
check "$([ $rc != 0 ] && grep -q 'kcsim --spur-select failed' "$tmp/e" && echo 1)" "fail: a failing selection fails the bench (exit $rc)"
# a garbled case line from a run: the real merge refuses it
printf '%s\n' '#!/usr/bin/env bash' 'case "$*" in *--spur-select*|*--spur-merge*) exec "$REAL_KCSIM" "$@" ;; esac' \
  'echo "spur_case = 16.4 16 26214 mash on nominal line 1e6"' > "$tmp/kcsim_bad"; chmod +x "$tmp/kcsim_bad"
rm -rf "$tmp/run"; mkdir -p "$tmp/run"; cp "$tmp/fit_tt.txt" "$tmp/run/fit.txt"
KC_SPUR_JOBS=3 KC_FIT_DONE=1 KC_SPUR_DIR=$tmp/run KCSIM=$tmp/kcsim_bad SIGNOFF_DIR= bash benches/spurs/run.sh tt > "$tmp/o" 2> "$tmp/e"; rc=$?
check "$([ $rc != 0 ] && grep -q 'garbled' "$tmp/e" && ! grep -q '^frac_spur' "$tmp/o" && echo 1)" "fail: a garbled case line fails the bench (exit $rc: $(tail -n 1 "$tmp/e"))"
for j in 0 x 2.5; do
  bench "$j" "$tmp/o" "$tmp/e"; rc=$?
  check "$([ $rc != 0 ] && grep -q 'KC_SPUR_JOBS must be a whole number' "$tmp/e" && echo 1)" "KC_SPUR_JOBS=$j refused"
done
SIGNOFF_DIR=$tmp/sd KC_SPUR_MARGIN_DB=2 KCSIM=$tmp/kcsim bash benches/spurs/run.sh tt > "$tmp/o" 2> "$tmp/e"; rc=$?
check "$([ $rc != 0 ] && grep -q 'KC_SPUR_MARGIN_DB is a development aid' "$tmp/e" && echo 1)" "KC_SPUR_MARGIN_DB refused under the sign-off command"
SIGNOFF_DIR=$tmp/sd KC_SPUR_LS_START=plain KCSIM=$tmp/kcsim bash benches/spurs/run.sh tt > "$tmp/o" 2> "$tmp/e"; rc=$?
check "$([ $rc != 0 ] && grep -q 'KC_SPUR_LS_START is a development aid' "$tmp/e" && echo 1)" "KC_SPUR_LS_START refused under the sign-off command"
SIGNOFF_DIR=$tmp/sd KC_SPUR_MODES=mash KCSIM=$tmp/kcsim bash benches/spurs/run.sh tt > "$tmp/o" 2> "$tmp/e"; rc=$?
check "$([ $rc != 0 ] && grep -q 'KC_SPUR_MODES is for runs by hand' "$tmp/e" && echo 1)" "KC_SPUR_MODES refused under the sign-off command"
KC_SPUR_MODES="mash lsq" bench 3 "$tmp/o" "$tmp/e"; rc=$?
check "$([ $rc != 0 ] && grep -q "unknown mode 'lsq'" "$tmp/e" && echo 1)" "KC_SPUR_MODES with a garbled mode refused"
KC_SPUR_LS_START=ls bench 3 "$tmp/o" "$tmp/e"; rc=$?
check "$([ $rc != 0 ] && grep -q 'KC_SPUR_LS_START must be plain' "$tmp/e" && echo 1)" "KC_SPUR_LS_START garbled refused"
KC_SPUR_LS_START=plain KC_SPUR_MODES="sq-plain lin" bench 3 "$tmp/o" "$tmp/e"; rc=$?
check "$([ $rc = 0 ] && grep -q -- '--spur-ls-start plain' "$tmp/calls" && grep -q 'DEVELOPMENT ROUTE' "$tmp/o" && [ -n "$(fig frac_spur_sq_plain_dbc "$tmp/o")" ] && [ -n "$(fig frac_spur_lin_dbc "$tmp/o")" ] && [ -z "$(fig frac_spur_dbc "$tmp/o")" ] && echo 1)" \
  "by hand: KC_SPUR_MODES and KC_SPUR_LS_START=plain reach kcsim, the rows of those modes alone, marked (exit $rc)"
SIGNOFF_DIR=$tmp/sd KC_SPUR_DIR=$tmp/x KCSIM=$tmp/kcsim bash benches/spurs/run.sh tt > "$tmp/o" 2> "$tmp/e"; rc=$?
check "$([ $rc != 0 ] && grep -q 'KC_SPUR_DIR is for runs by hand' "$tmp/e" && echo 1)" "KC_SPUR_DIR refused under the sign-off command"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
