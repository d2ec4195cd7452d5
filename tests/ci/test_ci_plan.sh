#!/usr/bin/env bash
# tests/ci/test_ci_plan.sh: the tests of scripts/ci-plan.sh, the decision .ci/run takes on the machine's cores (the
# whole sign-off on 8 cores or more; on fewer, the benches that fit CI's time, each named, and what it leaves out).
# Configurations: tests/cases/ci/plan_full.toml (every bench of the sign-off configuration and one the plan does not
# know), plan_no_spurs.toml (a bench of the small plan missing), and the project's own signoff/kiloclock.toml.
# Last line "N passed, M failed".
set -uo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/../.."
plan=scripts/ci-plan.sh
full=tests/cases/ci/plan_full.toml
pass=0 failn=0
ok() { pass=$((pass + 1)); echo "ok   $1"; }
bad() { failn=$((failn + 1)); echo "FAIL $1"; }
check() { if eval "$2"; then ok "$1"; else bad "$1"; fi; }

out=$(bash $plan 8 $full); rc=$?
check "8 cores: the whole sign-off, nothing else" '[ $rc = 0 ] && [ "$out" = "mode full" ]'
out=$(bash $plan 16 $full); rc=$?
check "16 cores: the whole sign-off" '[ $rc = 0 ] && [ "$out" = "mode full" ]'
out=$(bash $plan 7 $full); rc=$?
check "7 cores (below the boundary): the small plan" '[ $rc = 0 ] && [ "$(head -n 1 <<< "$out")" = "mode small" ]'

out=$(bash $plan 2 $full); rc=$?
check "2 cores: exit 0, the small plan" '[ $rc = 0 ] && [ "$(head -n 1 <<< "$out")" = "mode small" ]'
for b in osc duty gate powerup pump model spurs; do
  for c in tt ss ff; do
    check "2 cores: runs $b at $c" 'grep -qx "run $b $c" <<< "$out"'
  done
done
check "2 cores: runs the logic bench (no corners)" 'grep -qx "run logic -" <<< "$out"'
check "2 cores: runs the loop at tt" 'grep -qx "run loop tt" <<< "$out"'
check "2 cores: 23 runs in all" '[ "$(grep -c "^run " <<< "$out")" = 23 ]'
for c in ss ff; do
  check "2 cores: the loop at $c is left out, not run" 'grep -q "^left loop $c " <<< "$out" && ! grep -qx "run loop $c" <<< "$out"'
done
check "2 cores: loop_sq left out, with its reason" 'grep -Eq "^left loop_sq tt .{10,}" <<< "$out" && ! grep -q "^run loop_sq" <<< "$out"'
check "2 cores: the flow left out" 'grep -q "^left flow - " <<< "$out" && ! grep -q "^run flow" <<< "$out"'
check "2 cores: a bench the plan does not know is listed as left out" 'grep -q "^left extra - " <<< "$out" && ! grep -q "^run extra" <<< "$out"'
check "2 cores: the goals and faults groups left out" 'grep -q "^left group:goals - " <<< "$out" && grep -q "^left group:faults - " <<< "$out"'
check "2 cores: every line is mode, run or left" '! grep -Evq "^(mode small|run [a-z_]+ (tt|ss|ff|-)|left [a-z_:]+ (tt|ss|ff|-) .+)$" <<< "$out"'
out=$(bash $plan 1 $full); rc=$?
check "1 core: the small plan too" '[ $rc = 0 ] && [ "$(head -n 1 <<< "$out")" = "mode small" ]'

for n in 0 -2 abc 2.5 ""; do
  out=$(bash $plan "$n" $full 2>/dev/null); rc=$?
  check "cores '$n' refused, nothing on stdout" '[ $rc != 0 ] && [ -z "$out" ]'
done
out=$(bash $plan 2 tests/cases/ci/no_such.toml 2>/dev/null); rc=$?
check "a missing configuration fails" '[ $rc != 0 ] && [ -z "$out" ]'
out=$(bash $plan 2 2>/dev/null); rc=$?
check "no configuration given fails" '[ $rc != 0 ] && [ -z "$out" ]'
out=$(bash $plan 2 tests/cases/ci/plan_no_spurs.toml 2>&1 >/dev/null); rc=$?
check "a bench of the small plan missing from the configuration fails, naming it" '[ $rc != 0 ] && grep -q "spurs" <<< "$out"'
out=$(bash $plan 2 tests/cases/ci/plan_no_spurs.toml 2>/dev/null)
check "... and prints no partial plan" '[ -z "$out" ]'
tmp=$(mktemp); echo 'include = "x"' > "$tmp"
out=$(bash $plan 2 "$tmp" 2>/dev/null); rc=$?; rm -f "$tmp"
check "a configuration with no [[bench]] fails" '[ $rc != 0 ] && [ -z "$out" ]'

# the project's own configuration: every [[bench]] is run or left out, in the small plan
out=$(bash $plan 2 signoff/kiloclock.toml); rc=$?
check "the sign-off configuration: the small plan is made" '[ $rc = 0 ]'
for b in $(awk '/^\[\[/ { inb = ($0 == "[[bench]]") } inb && /^name *= *"/ { sub(/^name *= *"/, ""); sub(/".*/, ""); print; inb = 0 }' signoff/kiloclock.toml); do
  check "the sign-off configuration: bench $b is run or left out" 'grep -Eq "^(run|left) $b " <<< "$out"'
done
out=$(bash $plan 8 signoff/kiloclock.toml); rc=$?
check "the sign-off configuration at 8 cores: the whole sign-off" '[ $rc = 0 ] && [ "$out" = "mode full" ]'

echo "$pass passed, $failn failed"
[ $failn = 0 ]
