#!/usr/bin/env bash
# tests/share/test_share.sh: benches/share.sh, the work two benches of one sign-off run share at a corner.
# A made-up sign-off run folder (RUN/spec/BENCH/CORNER) and two "benches" (bash processes sourcing share.sh):
#   1. the first makes the work (a file written after a pause, while holding the lock), the second, started
#      during the pause, waits and takes the first one's folder: it must not run its own work;
#   2. a bench that comes after the work was recorded takes it at once;
#   3. a different key: the bench makes its own, unrecorded, and says so;
#   4. the maker fails (exits non-zero before share_record): the waiting bench fails, naming the maker's folder;
#   5. the key: SPICE comment lines do not change it, a changed element line does, a KC_* variable does, a
#      changed binary (read whole) does; a missing file fails;
#   6. by hand (no SIGNOFF_DIR) share_take returns 1 and holds nothing.
# Closes with "N passed, M failed".
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
passed=0 failed=0
ok() { passed=$((passed + 1)); echo "ok: $1"; }
bad() { failed=$((failed + 1)); echo "FAIL: $1"; }

# bench NAME BENCH CORNER KEY PAUSE RC: one made-up bench; it writes work.txt when it makes the work
bench() {
  local name=$1 b=$2 c=$3 key=$4 pause=$5 rc=$6
  mkdir -p "$tmp/run/spec/$b/$c"
  SIGNOFF_DIR=$tmp/run/spec/$b/$c bash -c '
    set -euo pipefail
    fail() { echo "$0: $*" >&2; exit 1; }
    dir=$SIGNOFF_DIR
    source "'"$root"'/benches/share.sh"
    if share_take work-tt "'"$key"'"; then echo "took $share_src"; exit 0; fi
    sleep '"$pause"'
    echo made > "$dir/work.txt"
    [ '"$rc"' -eq 0 ] || exit '"$rc"'
    share_record work-tt
    echo "made here"' "$name"
}

# 1 and 2: one makes, one waits, one comes after
bench a loop tt k1 2 0 > "$tmp/a.out" 2> "$tmp/a.err" &
pa=$!
sleep 0.5
bench b compare tt k1 0 0 > "$tmp/b.out" 2> "$tmp/b.err"; rb=$?
wait $pa; ra=$?
if [ $ra -eq 0 ] && grep -q 'made here' "$tmp/a.out"; then ok "the first bench makes the work"; else bad "the first bench: rc $ra, $(cat "$tmp/a.out" "$tmp/a.err")"; fi
if [ $rb -eq 0 ] && grep -q "took $tmp/run/spec/loop/tt" "$tmp/b.out" && [ ! -f "$tmp/run/spec/compare/tt/work.txt" ]; then
  ok "the second bench waits and takes the first one's folder"
else bad "the second bench: rc $rb, $(cat "$tmp/b.out" "$tmp/b.err")"; fi
bench c model tt k1 0 0 > "$tmp/c.out" 2> "$tmp/c.err"; rc=$?
if [ $rc -eq 0 ] && grep -q "took $tmp/run/spec/loop/tt" "$tmp/c.out"; then ok "a later bench takes the recorded work"; else bad "a later bench: rc $rc, $(cat "$tmp/c.out")"; fi

# 3: a different key
bench d other tt k2 0 0 > "$tmp/d.out" 2> "$tmp/d.err"; rd=$?
if [ $rd -eq 0 ] && grep -q 'made here' "$tmp/d.out" && grep -q 'from other inputs' "$tmp/d.err" \
   && grep -q "^$tmp/run/spec/loop/tt k1\$" "$tmp/run/spec/shared/work-tt.done"; then
  ok "a different key makes its own, unrecorded, and says so"
else bad "a different key: rc $rd, $(cat "$tmp/d.out" "$tmp/d.err")"; fi

# 4: the maker fails
rm -rf "$tmp/run"
bench e loop tt k1 2 3 > "$tmp/e.out" 2> "$tmp/e.err" &
pe=$!
sleep 0.5
bench f compare tt k1 0 0 > "$tmp/f.out" 2> "$tmp/f.err"; rf=$?
wait $pe; re=$?
if [ $re -eq 3 ] && [ $rf -ne 0 ] && grep -q "failed in $tmp/run/spec/loop/tt" "$tmp/f.err"; then
  ok "a failed maker fails the waiting bench, naming its folder"
else bad "a failed maker: rc $re and $rf, $(cat "$tmp/f.out" "$tmp/f.err")"; fi

# 5: the key
keyof() { ( fail() { echo "$*" >&2; exit 1; }; source "$root/benches/share.sh"; share_key "$@" ); }
printf '* The cells of bench loop\nR1 a b 1k\n' > "$tmp/n1.sp"
printf '* The cells of bench compare\nR1 a b 1k\n' > "$tmp/n2.sp"
printf '* The cells of bench loop\nR1 a b 2k\n' > "$tmp/n3.sp"
printf 'one' > "$tmp/lib1.so"; printf 'two' > "$tmp/lib2.so"
k1=$(env -u KC_X bash -c "$(declare -f keyof); root=$root; keyof $tmp/n1.sp !$tmp/lib1.so")
k2=$(env -u KC_X bash -c "$(declare -f keyof); root=$root; keyof $tmp/n2.sp !$tmp/lib1.so")
k3=$(env -u KC_X bash -c "$(declare -f keyof); root=$root; keyof $tmp/n3.sp !$tmp/lib1.so")
k4=$(KC_X=1 bash -c "$(declare -f keyof); root=$root; keyof $tmp/n1.sp !$tmp/lib1.so")
k5=$(env -u KC_X bash -c "$(declare -f keyof); root=$root; keyof $tmp/n1.sp !$tmp/lib2.so")
if [ -n "$k1" ] && [ "$k1" = "$k2" ]; then ok "comment lines leave the key alone"; else bad "comment lines moved the key ($k1, $k2)"; fi
if [ "$k1" != "$k3" ]; then ok "a changed element line changes the key"; else bad "a changed element line kept the key"; fi
if [ "$k1" != "$k4" ]; then ok "a KC_* setting changes the key"; else bad "a KC_* setting kept the key"; fi
if [ "$k1" != "$k5" ]; then ok "a changed binary changes the key"; else bad "a changed binary kept the key"; fi
if env -u KC_X bash -c "$(declare -f keyof); root=$root; keyof $tmp/none.sp" > /dev/null 2>&1; then
  bad "a missing file gave a key"; else ok "a missing file fails"; fi

# the fit's key: the same for the model and compare benches' copies (their first comment lines differ), not
# for another corner
fk() { bash -c 'fail() { echo "$*" >&2; exit 1; }; source "'"$root"'/benches/share.sh"; share_fit_key "$@"' x "$@"; }
printf '* tt\n.param vdd=0.7\n' > "$tmp/h.sp"
f1=$(fk "$tmp/h.sp" "$tmp/n1.sp" tt); f2=$(fk "$tmp/h.sp" "$tmp/n2.sp" tt); f3=$(fk "$tmp/h.sp" "$tmp/n1.sp" ff)
if [ -n "$f1" ] && [ "$f1" = "$f2" ] && [ "$f1" != "$f3" ]; then ok "the fit's key: the benches' copies agree, another corner differs"
else bad "the fit's key ($f1, $f2, $f3)"; fi
if fk "$tmp/h.sp" "$tmp/none.sp" tt > /dev/null 2>&1; then bad "the fit's key of a missing netlist"; else ok "the fit's key of a missing netlist fails"; fi

# 6: by hand
if bash -c 'fail() { exit 9; }; unset SIGNOFF_DIR; source "'"$root"'/benches/share.sh"; share_take x k; echo "rc $? pending ${#share_pending[@]}"' \
   | grep -q '^rc 1 pending 0$'; then ok "by hand nothing is shared or held"; else bad "by hand"; fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
