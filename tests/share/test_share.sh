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
#   6. by hand (no SIGNOFF_DIR) share_take returns 1 and holds nothing;
#   7. the memo's key (memo_scan): one key for the same deck in a spec group's and a fault's folder, moved by a
#      reached subcircuit, a line outside subcircuits, the header, a nested include, not by an unreached
#      subcircuit, nor by the project's folder in a .spiceinit (an osdi file's content moves it); a missing or relative include, an undefined
#      subcircuit, a file= source, a redirected print, an output elsewhere: never memoised;
#   8. memo_take and memo_put: the fault's same deck takes the spec group's files; a changed deck, no MEMO_FIT,
#      by hand, another .spiceinit: not taken.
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


# 7: the memo's key (memo_scan): a made-up fit deck with a header and a netlist of three subcircuits, in two
# run folders (a spec group's and a planted fault's), the netlists' first comment lines differing
mk_run() {  # mk_run FOLDER NETLIST_COMMENT: a deck, header and netlist in FOLDER
  mkdir -p "$1"
  printf '* tt\n.temp 25\n.param vdd=0.7\n' > "$1/header.sp"
  printf '* %s\n.param cw=0.15f\n.subckt sa a b\nR1 a b 1k\nxb a b sb\n.ends\n.subckt sb a b\nC1 a b 1f\n.ends\n.subckt sc a b\nR9 a b 9k\n.ends\n' "$2" > "$1/cells.sp"
  printf '* a fit deck\n.include %s/header.sp\n.include %s/cells.sp\nxa n1 0 sa\n+ \nV1 n1 0 1\n.control\nrun\nwrdata %s/out.txt v(n1)\n.endc\n.end\n' "$1" "$1" "$1" > "$1/d.sp"
}
scan() { bash -c 'fail() { echo "$*" >&2; exit 1; }; source "'"$root"'/benches/share.sh"; memo_scan "$1"' x "$1"; }
mk_run "$tmp/m/run/spec/model/tt" "The cells of bench model"
mk_run "$tmp/m/run/faults/f1/run/spec/model/tt" "The cells of bench compare"
sa=$(scan "$tmp/m/run/spec/model/tt/d.sp"); sb=$(scan "$tmp/m/run/faults/f1/run/spec/model/tt/d.sp")
if [ -n "$sa" ] && [ "$sa" = "$sb" ] && ! grep -q '^#BAD' <<< "$sa"; then ok "memo: the same deck in two folders has one key"
else bad "memo: two folders ($sa | $sb)"; fi
if grep -q '^#SUBCKT sa' <<< "$sa" && grep -q '^#SUBCKT sb' <<< "$sa" && ! grep -q '^#SUBCKT sc' <<< "$sa" \
   && grep -qx '#OUT out.txt' <<< "$sa"; then ok "memo: the subcircuits the deck reaches, not the others, and its output"
else bad "memo: subcircuits and outputs: $sa"; fi
fd=$tmp/m/run/faults/f1/run/spec/model/tt
sed -i 's/^C1 a b 1f$/C1 a b 2f/' "$fd/cells.sp"; sc=$(scan "$fd/d.sp")
if [ "$sc" != "$sa" ]; then ok "memo: a changed subcircuit the deck reaches (through another) changes the key"; else bad "memo: a reached subcircuit kept the key"; fi
mk_run "$fd" x; sed -i 's/^R9 a b 9k$/R9 a b 8k/' "$fd/cells.sp"; sc=$(scan "$fd/d.sp")
if [ "$sc" = "$sa" ]; then ok "memo: a changed subcircuit the deck does not reach leaves the key"; else bad "memo: an unreached subcircuit moved the key"; fi
mk_run "$fd" x; sed -i 's/^.param cw=0.15f$/.param cw=0.3f/' "$fd/cells.sp"; sc=$(scan "$fd/d.sp")
if [ "$sc" != "$sa" ]; then ok "memo: a changed line outside the subcircuits changes the key"; else bad "memo: a global line kept the key"; fi
mk_run "$fd" x; sed -i 's/^.temp 25$/.temp 125/' "$fd/header.sp"; sc=$(scan "$fd/d.sp")
if [ "$sc" != "$sa" ]; then ok "memo: a changed header changes the key"; else bad "memo: the header kept the key"; fi
mk_run "$fd" x; printf '.include %s/inner.sp\n' "$fd" >> "$fd/header.sp"; echo '.param z=1' > "$fd/inner.sp"
s1=$(scan "$fd/d.sp"); echo '.param z=2' > "$fd/inner.sp"; s2=$(scan "$fd/d.sp")
if [ "$s1" != "$s2" ] && ! grep -q '^#BAD' <<< "$s1"; then ok "memo: a nested include is read"; else bad "memo: a nested include ($s1)"; fi
mk_run "$fd" x; rm "$fd/cells.sp"
if grep -q '^#BAD.*cannot read' <<< "$(scan "$fd/d.sp")"; then ok "memo: a missing include is never memoised"; else bad "memo: a missing include"; fi
mk_run "$fd" x; sed -i "s|^.include $fd/cells.sp\$|.include cells.sp|" "$fd/d.sp"
if grep -q '^#BAD.*relative' <<< "$(scan "$fd/d.sp")"; then ok "memo: a relative .include is never memoised"; else bad "memo: a relative .include"; fi
mk_run "$fd" x; sed -i 's/^xb a b sb$/xb a b sd/' "$fd/cells.sp"
if grep -q '^#BAD.*does not define: sd' <<< "$(scan "$fd/d.sp")"; then ok "memo: an instance of an undefined subcircuit is never memoised"; else bad "memo: an undefined subcircuit"; fi
mk_run "$fd" x; sed -i 's|^V1 n1 0 1$|V1 n1 0 PWL file=w.txt|' "$fd/d.sp"
if grep -q '^#BAD.*reads a file' <<< "$(scan "$fd/d.sp")"; then ok "memo: a deck that reads a file is never memoised"; else bad "memo: file="; fi
mk_run "$fd" x; sed -i 's|^run$|run\nprint v(n1) > /tmp/elsewhere.txt|' "$fd/d.sp"
if grep -q '^#BAD.*redirection' <<< "$(scan "$fd/d.sp")"; then ok "memo: a redirected print is never memoised"; else bad "memo: redirection"; fi
mk_run "$fd" x; sed -i "s|^wrdata $fd/out.txt|wrdata /tmp/elsewhere.txt|" "$fd/d.sp"
if grep -q '^#BAD.*outside' <<< "$(scan "$fd/d.sp")"; then ok "memo: an output outside the deck folder is never memoised"; else bad "memo: an output elsewhere"; fi

# 8: take and put: the spec group's deck "runs" (its log and output written by hand) and is recorded; the
# fault's same deck takes it (files equal, a .memo note), a changed one does not; by hand, or without
# MEMO_FIT, nothing is taken
mk_run "$fd" x
memo() {  # memo FOLDER VERB DECK [MEMO_FIT]
  SIGNOFF_DIR=$1 MEMO_FIT=${4-on} bash -c 'fail() { echo "$*" >&2; exit 1; }; source "'"$root"'/benches/share.sh"
    case $1 in
      run) memo_take "$2" && { echo took; exit 0; }; echo "log of $2" > "${2%.sp}.log"; echo "wave $RANDOM" > "$(dirname "$2")/out.txt"
           memo_put "$2"; echo ran ;;
      take) memo_take "$2" && echo took || echo "not taken" ;;
    esac' x "$2" "$3"
}
sd=$tmp/m/run/spec/model/tt
r1=$(memo "$sd" run "$sd/d.sp"); r2=$(memo "$fd" take "$fd/d.sp")
if [ "$r1" = ran ] && [ "$r2" = took ] && cmp -s "$sd/out.txt" "$fd/out.txt" && cmp -s "$sd/d.log" "$fd/d.log" \
   && grep -q "run in $sd in this sign-off run" "$fd/d.memo"; then ok "memo: the fault's same deck takes the spec group's run"
else bad "memo: take ($r1, $r2, $(cat "$fd/d.memo" 2>/dev/null))"; fi
rm -f "$fd/out.txt" "$fd/d.log" "$fd/d.memo"; sed -i 's/^C1 a b 1f$/C1 a b 3f/' "$fd/cells.sp"
if [ "$(memo "$fd" take "$fd/d.sp")" = "not taken" ] && [ ! -f "$fd/out.txt" ]; then ok "memo: a changed deck is not taken"; else bad "memo: a changed deck was taken"; fi
mk_run "$fd" x
if [ "$(memo "$fd" take "$fd/d.sp" "")" = "not taken" ]; then ok "memo: without MEMO_FIT nothing is taken"; else bad "memo: taken without MEMO_FIT"; fi
if [ "$(SIGNOFF_DIR= MEMO_FIT=on bash -c 'fail() { exit 9; }; unset SIGNOFF_DIR; source "'"$root"'/benches/share.sh"; memo_take "$1" && echo took || echo "not taken"' x "$fd/d.sp")" = "not taken" ]; then
  ok "memo: by hand nothing is taken"; else bad "memo: taken by hand"; fi
# the project's folder in a .spiceinit (the sign-off command's sourcepath line names the project, or for a
# planted fault its copy): two copies of share.sh, each in its own project, with .spiceinit files naming
# their own projects, give one key; another line gives another
mk_run "$fd" x
for p in p1 p2; do mkdir -p "$tmp/$p/benches" "$tmp/$p/spi"; cp "$root/benches/share.sh" "$tmp/$p/benches/"
  printf "set num_threads=1\nsetcs sourcepath = ( \$sourcepath '%s' )\n" "$tmp/$p" > "$tmp/$p/spi/.spiceinit"; done
ikey() { SPICE_USERINIT_DIR=$tmp/$1/spi bash -c 'fail() { exit 9; }; source "$1/benches/share.sh"; memo_init_text /nonexistent | sha256sum' x "$tmp/$1"; }
i1=$(ikey p1); i2=$(ikey p2); echo "set numdgt=10" >> "$tmp/p2/spi/.spiceinit"; i3=$(ikey p2)
if [ "$i1" = "$i2" ] && [ "$i1" != "$i3" ]; then ok "memo: the project's folder in a .spiceinit leaves the key, another line moves it"
else bad "memo: the .spiceinit's key ($i1, $i2, $i3)"; fi
printf 'one' > "$tmp/m1.osdi"; echo "osdi $tmp/m1.osdi" >> "$tmp/p2/spi/.spiceinit"; i4=$(ikey p2); printf 'two' > "$tmp/m1.osdi"; i5=$(ikey p2)
if [ "$i4" != "$i5" ]; then ok "memo: a changed compiled model (osdi) moves the key"; else bad "memo: the osdi file kept the key"; fi
mkdir -p "$fd/spi"; echo "set num_threads=1" > "$fd/spi/.spiceinit"
if [ "$(SPICE_USERINIT_DIR=$fd/spi memo "$fd" take "$fd/d.sp")" = "not taken" ]; then ok "memo: another .spiceinit is another key"; else bad "memo: the .spiceinit kept the key"; fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
