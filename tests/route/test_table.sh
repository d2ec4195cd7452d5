#!/usr/bin/env bash
# tests/route/test_table.sh: the drive table's assembly (benches/route/table.sh) on the runs of tests/cases/route
# (known rows, in the order of the grid and of the corners), its failures on a missing run, row or figure, and
# the refusals of the drive-table bench and of the duty bench's KC_DUTY_OP_ONLY under the sign-off command.
# Usage: bash tests/route/test_table.sh (from the project root). Last line "N passed, M failed".
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cases=$root/tests/cases/route/runs
pass=0 failn=0
ok() { pass=$((pass + 1)); }
bad() { failn=$((failn + 1)); echo "FAIL: $*"; }
tmp=$(mktemp -d) || { echo "cannot make a temporary folder"; echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$tmp"' EXIT

# 1. the committed runs: every row there, known figures in the right places
out=$(bash "$root/benches/route/table.sh" "$cases" 2> "$tmp/err"); st=$?
[ $st = 0 ] && ok || bad "table.sh on the committed runs: status $st ($(cat "$tmp/err"))"
want=(
  "| 0 | tt | -0.005 / 0.704 | 8.5 / 8.1 | 50.18 | 0.297 / 3.46 | yes |"
  "| 100 | ss | 0.162 / 0.499 | 54.5 / 54.6 | 49.46 | 0.249 / 1.55 | no |"
  "| 150 | ss | 0.221 / 0.440 | no edge at vdd/2 +- 70 mV | - | - | no |"
  "| 50 | ff | 0.020 / 0.715 | 35.0 / 34.9 | 50.27 | 0.456 / 3.50 | yes |"
  "| ss | 0.665 | 14, 0.3298, 4.8036 | 34.4 | 6.2 | 49.66, 0.240, 48.95 / 50.38 | 0.024 / 0.636 |"
  "| ff | 0.735 | 8, 0.3341, 4.7917 | 59.4 | 12.5 | 50.27, 0.210, 49.64 / 50.90 | 0.035 / 0.700 |"
)
for w in "${want[@]}"; do
  grep -qF -- "$w" <<< "$out" && ok || bad "table.sh: no row '$w'"
done
# the m6 table comes first and holds 18 rows (6 lengths x 3 corners), tt before ss before ff at each length;
# the bisection's lengths (46.9 um and the like) are not grid rows
m6=$(awk '/^\*\*m6\*\*/ { on = 1; next } /^\*\*clk\*\*/ { on = 0 } on && /^\| [0-9]/' <<< "$out")
[ "$(grep -c . <<< "$m6")" = 18 ] && ok || bad "table.sh: the m6 table has $(grep -c . <<< "$m6") rows, want 18"
[ "$(awk -F'|' 'NR <= 3 { printf "%s", $3 }' <<< "$m6" | tr -d ' ')" = "ttssff" ] && ok || bad "table.sh: corners not in the order tt ss ff"
grep -q '| 46.9 |' <<< "$m6" && bad "table.sh: a bisection row in the grid table" || ok
grep -qF "**m6** (11.86 ohm/um, 0.1761 fF/um" <<< "$out" && ok || bad "table.sh: the m6 wire's R and C"
grep -qF "**clk** (51.4 ohm/um, 0.1445 fF/um" <<< "$out" && ok || bad "table.sh: the clock-net wire's R and C"

# 2. failures: a missing corner, a missing figure, a missing grid row; never a table with a hole
expect_fail() {  # expect_fail WHAT TEXT DIR [CORNERS]
  local what=$1 text=$2 d=$3 c=${4:-tt ss ff} o e s
  o=$(bash "$root/benches/route/table.sh" "$d" "$c" 2> "$tmp/err"); s=$?
  e=$(cat "$tmp/err")
  if [ $s != 0 ] && [ -z "$o" ] && grep -qF -- "$text" <<< "$e"; then ok; else bad "table.sh ($what) must fail with '$text' (status $s, stderr '$e')"; fi
}
cp -r "$cases" "$tmp/a"; rm -rf "$tmp/a/ff"
expect_fail corner "no $tmp/a/ff/table.csv" "$tmp/a"
cp -r "$cases" "$tmp/b"; sed -i '/^longest_clk_um = /d' "$tmp/b/ss/figures.txt"
expect_fail figure "no longest_clk_um in $tmp/b/ss/figures.txt" "$tmp/b"
cp -r "$cases" "$tmp/c"; sed -i '/^m6,100,/d' "$tmp/c/tt/table.csv"
expect_fail row "no m6 row at 100 um in $tmp/c/tt/table.csv" "$tmp/c"
cp -r "$cases" "$tmp/d"; : > "$tmp/d/tt/figures.txt"
expect_fail empty "no $tmp/d/tt/table.csv or figures.txt" "$tmp/d"
# one corner asked for: its rows alone
o=$(bash "$root/benches/route/table.sh" "$cases" ss 2>/dev/null)
[ $? = 0 ] && ! grep -q '| tt |' <<< "$o" && grep -q '| ss |' <<< "$o" && ok || bad "table.sh with CORNERS=ss: ss rows alone"

# 3. the refusals under the sign-off command (no simulation runs: both stop before any)
e=$(SIGNOFF_DIR=$tmp/so bash "$root/benches/route/run.sh" tt 2>&1); s=$?
[ $s != 0 ] && grep -q 'not a sign-off bench' <<< "$e" && ok || bad "the route bench under SIGNOFF_DIR must refuse (status $s: $e)"
e=$(SIGNOFF_DIR=$tmp/so KC_DUTY_OP_ONLY=1 bash "$root/benches/duty/run.sh" tt 2>&1); s=$?
[ $s != 0 ] && grep -q 'KC_DUTY_OP_ONLY are development overrides' <<< "$e" && ok || bad "the duty bench with KC_DUTY_OP_ONLY under SIGNOFF_DIR must refuse (status $s: $e)"
[ ! -e "$tmp/so" ] && ok || bad "a refused run made its folder"

echo "$pass passed, $failn failed"
[ $failn = 0 ]
