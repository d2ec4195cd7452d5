#!/usr/bin/env bash
# tests/ci/test_ci_small.sh: the tests of scripts/ci-small.sh (.ci/run's small plan on fewer than 8 cores), with a
# stand-in `signoff` first on PATH that records its arguments, prints a line, exits 1 for the bench spurs (as the
# real command does for a row in pending) and takes a second for the loop (so that the loop, started first in the
# background, ends last). Last line "N passed, M failed".
set -uo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/../.."
small=$PWD/scripts/ci-small.sh
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/bin"
cat > "$tmp/bin/signoff" <<'STUB'
#!/usr/bin/env bash
echo "$*" >> "$STUB_LOG"
[ "$1" = sim ] || exit 9
echo "stand-in: bench $3 ${5:-none}"
case $3 in spurs) exit 1 ;; loop) sleep 1 ;; esac
exit 0
STUB
chmod +x "$tmp/bin/signoff"
export PATH=$tmp/bin:$PATH STUB_LOG=$tmp/calls.txt
pass=0 failn=0
check() { if eval "$2"; then pass=$((pass + 1)); echo "ok   $1"; else failn=$((failn + 1)); echo "FAIL $1"; fi; }

plan=$'mode small\nrun osc tt\nrun loop tt\nrun spurs ss\nrun logic -\nleft flow - the reason'
out=$(bash "$small" CFG.toml "$tmp/o1" <<< "$plan"); rc=$?
check "a plan with a non-zero bench: exit 0 (exits printed, not judged)" '[ $rc = 0 ]'
check "each bench run once, with its corner; the logic bench with none" \
  '[ "$(sort "$STUB_LOG")" = "$(printf "%s\n" "sim CFG.toml logic" "sim CFG.toml loop --corner tt" "sim CFG.toml osc --corner tt" "sim CFG.toml spurs --corner ss" | sort)" ]'
check "a bench's block: its header with the exit, then its output" \
  'grep -A1 -x "== signoff sim CFG.toml osc tt (exit 0)" <<< "$out" | grep -qx "stand-in: bench osc tt"'
check "the non-zero exit shown in its header" 'grep -qx "== signoff sim CFG.toml spurs ss (exit 1)" <<< "$out"'
check "the logic bench's header has no corner" 'grep -qx "== signoff sim CFG.toml logic (exit 0)" <<< "$out"'
check "the loop at tt, started first in the background, printed last of the four" \
  '[ "$(grep "^== signoff sim" <<< "$out" | tail -n 1)" = "== signoff sim CFG.toml loop tt (exit 0)" ]'
check "the exits' block names the non-zero one alone" \
  '[ "$(sed -n "/^== the small plan.s exits/,\$p" <<< "$out" | grep -c ": exit ")" = 1 ] && grep -qx "signoff sim CFG.toml spurs ss: exit 1 (its rows as printed above)" <<< "$out"'
check "the count line" 'grep -qx "4 benches run, 1 exited non-zero" <<< "$out"'
check "left lines are not run" '! grep -q "flow" "$STUB_LOG"'
check "each output kept in OUTDIR with its exit status" '[ "$(cat "$tmp/o1/spurs-ss.log.rc")" = 1 ] && [ "$(cat "$tmp/o1/logic--.log.rc")" = 0 ]'

: > "$STUB_LOG"
out=$(bash "$small" CFG.toml "$tmp/o2" <<< $'mode small\nrun osc tt\nrun osc zz' 2>&1); rc=$?
check "a garbled corner: exit 2, nothing run" '[ $rc = 2 ] && [ ! -s "$STUB_LOG" ]'
out=$(bash "$small" CFG.toml "$tmp/o3" <<< $'mode small\nrun osc' 2>&1); rc=$?
check "a run line without its corner: exit 2" '[ $rc = 2 ]'
out=$(bash "$small" CFG.toml "$tmp/o4" <<< $'mode small\nleft flow - x' 2>&1); rc=$?
check "a plan with no run line: exit 2" '[ $rc = 2 ]'
out=$(bash "$small" CFG.toml "$tmp/o5" < /dev/null 2>&1); rc=$?
check "an empty plan: exit 2" '[ $rc = 2 ]'
out=$(bash "$small" 2>&1 < /dev/null); rc=$?
check "no configuration given: fails" '[ $rc != 0 ]'

echo "$pass passed, $failn failed"
[ $failn = 0 ]
