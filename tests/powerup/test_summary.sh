#!/usr/bin/env bash
# tests/powerup/test_summary.sh: the power-up bench's figures (benches/powerup/summary.sh) on tables with known
# answers (tests/cases/powerup/runs.csv and variants written here): the stopped runs counted at the row's ramp only,
# the listed misses apart from them, the latest start and the lowest frequency picked whichever row comes first,
# and the failures on a missing, garbled or incomplete table; and the bench's refusal of its development overrides
# under the sign-off command. Usage: bash tests/powerup/test_summary.sh (from anywhere). Last line "N passed, M failed".
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
sum=$root/benches/powerup/summary.sh
table=$root/tests/cases/powerup/runs.csv
pass=0 failn=0
ok() { pass=$((pass + 1)); }
bad() { failn=$((failn + 1)); echo "FAIL: $*"; }
tmp=$(mktemp -d) || { echo "cannot make a temporary folder"; echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$tmp"' EXIT
fig() { sed -n "s/^$1 = //p" <<< "$2"; }
want() {  # want WHAT OUTPUT NAME VALUE
  local v; v=$(fig "$3" "$2")
  [ "$v" = "$4" ] && ok || bad "$1: $3 = '$v', want '$4'"
}

# 1. the committed table: at 5 ns, 6 runs of the row (one stopped, at -40 C seed 2), 3 of the listed miss at 0.1 ns
# (2 stopped), one run at 2 ns (a sweep's, stopped: not the row's ramp), out's 3 edges in one run
out=$(bash "$sum" "$table" 5 0.1 2> "$tmp/err"); st=$?
[ $st = 0 ] && ok || bad "summary on the committed table: status $st ($(cat "$tmp/err"))"
want "committed" "$out" stopped_runs 1
want "committed" "$out" runs 6
want "committed" "$out" start_ns_max 4.5120
want "committed" "$out" freq_end_min_ghz 2.1000
want "committed" "$out" out_edges 3
want "committed" "$out" ramp_ns 5
want "committed" "$out" listed_misses 2
want "committed" "$out" fast_runs 3
want "committed" "$out" fast_ramp_ns 0.1
grep -qF "run -40 C, ramp 5 ns, seed 2: STOPPED (op 0.630 V, on 0.630 V at the end)" <<< "$out" && ok || bad "committed: no STOPPED line for -40 C seed 2"
grep -qF "run 125 C, ramp 0.1 ns, seed 0: MISS (listed): stopped" <<< "$out" && ok || bad "committed: no MISS (listed) line"
grep -qF "run 125 C, ramp 0.1 ns, seed 1: PASS (listed miss, now passing)" <<< "$out" && ok || bad "committed: no now-passing line"
[ "$(grep -c '^run .*ramp 5 ns' <<< "$out")" = 6 ] && ok || bad "committed: not one line for each of the 6 runs at 5 ns"
# without the fast ramp: no listed-miss figures
out2=$(bash "$sum" "$table" 5 2> "$tmp/err")
want "no fast ramp" "$out2" stopped_runs 1
grep -q '^listed_misses' <<< "$out2" && bad "no fast ramp: listed_misses printed" || ok
# at the sweep's 2 ns: one run, stopped; no start or frequency printed (none runs)
out3=$(bash "$sum" "$table" 2 2> "$tmp/err")
want "2 ns" "$out3" stopped_runs 1
want "2 ns" "$out3" runs 1
grep -q '^start_ns_max' <<< "$out3" && bad "2 ns: start_ns_max printed with no run running" || ok

# 2. the worst picked whatever the order: the rows reversed give the same figures
{ head -n 1 "$table"; tail -n +2 "$table" | tac; } > "$tmp/rev.csv"
outr=$(bash "$sum" "$tmp/rev.csv" 5 0.1 2> "$tmp/err")
for n in stopped_runs runs start_ns_max freq_end_min_ghz out_edges listed_misses fast_runs; do
  [ "$(fig $n "$outr")" = "$(fig $n "$out")" ] && ok || bad "reversed rows: $n = '$(fig $n "$outr")', in file order '$(fig $n "$out")'"
done

# 3. failures: nothing on stdout, a message on stderr, non-zero status
expect_fail() {  # expect_fail WHAT TEXT ARGS...
  local what=$1 text=$2 o e s
  shift 2
  o=$(bash "$sum" "$@" 2> "$tmp/err"); s=$?
  e=$(cat "$tmp/err")
  if [ $s != 0 ] && [ -z "$o" ] && grep -qF -- "$text" <<< "$e"; then ok; else bad "summary ($what) must fail with '$text' (status $s, stdout '$o', stderr '$e')"; fi
}
expect_fail "missing file" "no (or an empty) table" "$tmp/none.csv" 5
: > "$tmp/empty.csv"; expect_fail "empty file" "no (or an empty) table" "$tmp/empty.csv" 5
head -n 1 "$table" > "$tmp/hdr.csv"; expect_fail "header only" "no run in the table" "$tmp/hdr.csv" 5
sed '1s/running/runs/' "$table" > "$tmp/h.csv"; expect_fail "another header" "not the header" "$tmp/h.csv" 5
sed '3s/,[^,]*$//' "$table" > "$tmp/f.csv"; expect_fail "a short row" "line 3 has 11 fields" "$tmp/f.csv" 5
sed '3s/^\([^,]*,[^,]*,[^,]*,[^,]*,\)[^,]*/\12/' "$table" > "$tmp/r.csv"; expect_fail "running not 0/1" "running 2 is not 0 or 1" "$tmp/r.csv" 5
sed '3s/^\([^,]*,[^,]*,[^,]*,[^,]*,[^,]*,[^,]*,\)[^,]*/\1nan/' "$table" > "$tmp/n.csv"; expect_fail "a nan" "(nan) is not a number" "$tmp/n.csv" 5
sed '3s/,row,/,rowx,/' "$table" > "$tmp/k.csv"; expect_fail "a bad kind" "kind rowx" "$tmp/k.csv" 5
expect_fail "no run at the ramp" "no run of the row at 7 ns" "$table" 7
expect_fail "no run of the miss" "no run of the listed miss at 0.2 ns" "$table" 5 0.2
expect_fail "a ramp that is no number" "a ramp is not a number" "$table" 5ns
o=$(bash "$sum" "$table" 2> /dev/null); s=$?
[ $s = 2 ] && [ -z "$o" ] && ok || bad "summary with one argument: status $s, want 2 (usage)"

# 4. the bench refuses its development overrides under the sign-off command (before any simulation)
for v in POWERUP_RAMPS=1 POWERUP_SEEDS=2 POWERUP_SETTLE=5 POWERUP_WINDOW=2 KC_JOBS=3 KC_TMAX=2p; do
  o=$(env SIGNOFF_DIR="$tmp/so" SIGNOFF_CORNER=tt "$v" bash "$root/benches/powerup/run.sh" 2>&1); s=$?
  [ $s != 0 ] && grep -qF "development overrides, never signed off" <<< "$o" && ok || bad "run.sh with $v under the sign-off command: status $s ($o)"
done

echo "$pass passed, $failn failed"
[ $failn = 0 ]
