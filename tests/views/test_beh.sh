#!/usr/bin/env bash
# tests/views/test_beh.sh: the behavioural model views/kc_macro_beh.sv against kcsim (make beh-test; part of make
# test). Last line "N passed, M failed"; exit 0 only when M = 0.
#
# For each corner of BEH_CORNERS (default tt; "tt ss ff" runs all three, by hand): builds tests/views/tb_beh.sv
# with the model and logic/kc_regs.sv, logic/kc_sync.sv (verilator --binary --timing, the corner by the define
# KC_BEH_CORNER, into build/views/CORNER/), runs kcsim (build/kcsim, or $KCSIM) on the committed fit
# tests/cases/model/fit_CORNER.txt at the reset registers (word 16.4), seed 1, three times: the cold start
# (--time-us 20), the word change 16.4 -> 18.2 at 16 us (--time-us 40), and the register run (a refused CTRL
# write at 14 us, the disable at 19 us), runs the bench, and counts each check of tests/views/compare_beh.sh.
# Then, on the first corner's outputs, the checks' own tests, each of which must make the comparison fail
# (and the named check say FAIL):
#   - kcsim's cold output garbled (tests/cases/views/kcsim_cold_garbled.txt: lock_us not a number), missing,
#     empty, or with lock_us given twice (tests/cases/views/kcsim_cold_twice.txt);
#   - the bench's output cut short (no beh_end_us), and with its lock and cal_done events swapped;
#   - the bench's output with a runt in the high phase (the low whole), in the low phase (the high whole), and
#     with an edge while oe was 0;
#   - a planted wrong word: the bench run with FRAC 26314 (16.40152 in place of 16.39999, +93 ppm) against kcsim
#     at 16.4 (fout-vs-kcsim and fout-vs-ref-over-n must fail);
#   - the model built for a corner that is not one (KC_BEH_CORNER="nokit") must not build;
#   - the comparison called with a wrong number of arguments.
# CPU: about 6 s a corner to build (one compiler job), 0.2 s to run; kcsim 0.3 s.
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"
kcsim=${KCSIM:-$root/build/kcsim}
corners=${BEH_CORNERS:-tt}
cmp=$root/tests/views/compare_beh.sh
cases=$root/tests/cases/views
pass=0 fail=0
t_ok()  { echo "test $1: PASS${2:+ ($2)}"; pass=$((pass + 1)); }
t_bad() { echo "test $1: FAIL${2:+ ($2)}"; fail=$((fail + 1)); }

vbuild() {  # DIR CORNER
    verilator --binary --timing --sched-zero-delay -j 1 --Mdir "$1/obj" --top-module tb_beh -Iviews \
        "+define+KC_BEH_CORNER=\"$2\"" views/kc_macro_beh.sv logic/kc_sync.sv logic/kc_oe.sv logic/kc_regs.sv tests/views/tb_beh.sv \
        -o tb_beh > "$1/build.log" 2>&1
}
kc_runs() {  # DIR FIT
    "$kcsim" --fit "$2" --fcw 16.4 --cal on --seed 1 --time-us 20 --quiet > "$1/kcsim_cold.txt" 2> "$1/kcsim_cold.err" &&
    "$kcsim" --fit "$2" --fcw 16.4 --cal on --seed 1 --time-us 40 --word-at-us 16 --word 18.2 --quiet \
        > "$1/kcsim_word.txt" 2> "$1/kcsim_word.err" &&
    "$kcsim" --fit "$2" --fcw 16.4 --cal on --seed 1 --time-us 20 --write-at-us 14:2=3 --write-at-us 19:8=0 --quiet \
        > "$1/kcsim_regs.txt" 2> "$1/kcsim_regs.err"
}
# expect_fail NAME CHECK ARGS...: the comparison must exit non-zero with "check CHECK: FAIL"
expect_fail() {
    local name=$1 check=$2 out; shift 2
    out=$("$cmp" "$@" 2>&1); local rc=$?
    if [ $rc -ne 0 ] && grep -q "^check $check: FAIL" <<< "$out"; then t_ok "$name" "exit $rc, $check FAIL"
    else t_bad "$name" "exit $rc; $(grep "^check $check:" <<< "$out" || echo "no $check line")"; fi
}

first=""
for c in $corners; do
    case $c in tt|ss|ff) ;; *) t_bad "corner-$c" "not tt, ss or ff"; continue ;; esac
    d=$root/build/views/$c
    rm -rf "$d"; mkdir -p "$d"
    if [ ! -x "$kcsim" ]; then t_bad "$c-kcsim" "no kcsim at $kcsim (make build)"; continue; fi
    if ! vbuild "$d" "$c"; then tail -20 "$d/build.log"; t_bad "$c-build" "verilator failed (build/views/$c/build.log)"; continue; fi
    t_ok "$c-build" "verilator --binary --timing"
    if ! kc_runs "$d" "$root/tests/cases/model/fit_$c.txt"; then cat "$d"/kcsim_*.err; t_bad "$c-kcsim" "kcsim failed"; continue; fi
    "$d/obj/tb_beh" > "$d/beh.txt" 2>&1; rc=$?
    if [ $rc -eq 0 ]; then t_ok "$c-bench-runs" "exit 0"; else t_bad "$c-bench-runs" "exit $rc"; fi
    grep -v '^event' "$d/beh.txt" | grep -v '^- ' | sed "s/^/  [$c] /"
    "$cmp" "$d/beh.txt" "$d/kcsim_cold.txt" "$d/kcsim_word.txt" "$d/kcsim_regs.txt" 16 26214 18 13107 > "$d/compare.txt" 2>&1
    sed "s/^check /check [$c] /" "$d/compare.txt" | grep '^check'
    p=$(awk '/^[0-9]+ passed, [0-9]+ failed$/ { print $1 }' "$d/compare.txt")
    f=$(awk '/^[0-9]+ passed, [0-9]+ failed$/ { print $3 }' "$d/compare.txt")
    if [ -z "$p" ] || [ -z "$f" ]; then t_bad "$c-compare" "no closing line"; cat "$d/compare.txt"; continue; fi
    pass=$((pass + p)); fail=$((fail + f))
    [ -z "$first" ] && first=$c
done

# the checks' own tests, on the first corner's outputs
if [ -n "$first" ]; then
    d=$root/build/views/$first
    B=$d/beh.txt K=$d/kcsim_cold.txt W=$d/kcsim_word.txt R=$d/kcsim_regs.txt
    expect_fail garbled-kcsim lock-time "$B" "$cases/kcsim_cold_garbled.txt" "$W" "$R" 16 26214 18 13107
    expect_fail twice-kcsim lock-time "$B" "$cases/kcsim_cold_twice.txt" "$W" "$R" 16 26214 18 13107
    expect_fail missing-kcsim lock-time "$B" "$d/no-such-file.txt" "$W" "$R" 16 26214 18 13107
    : > "$d/empty.txt"
    expect_fail empty-kcsim fout-vs-kcsim "$B" "$d/empty.txt" "$W" "$R" 16 26214 18 13107
    head -n 12 "$B" > "$d/beh_cut.txt"
    expect_fail bench-cut-short bench-complete "$d/beh_cut.txt" "$K" "$W" "$R" 16 26214 18 13107
    awk '$1 == "event" && $3 == "lock" && $4 == 1 && !a { tl = $2; a = 1 } $1 == "event" && $3 == "cal_done" && $4 == 1 && !b { tc = $2; b = 1 }
         { l[NR] = $0 } END { for (i = 1; i <= NR; i++) { s = l[i]; split(s, f, " ")
             if (f[1] == "event" && f[3] == "lock" && f[4] == 1 && f[2] == tl) s = "event " tc " lock 1"
             else if (f[1] == "event" && f[3] == "cal_done" && f[4] == 1 && f[2] == tc) s = "event " tl " cal_done 1"
             print s } }' "$B" > "$d/beh_swapped.txt"
    expect_fail bench-order-swapped order-lock-then-cal-done "$d/beh_swapped.txt" "$K" "$W" "$R" 16 26214 18 13107
    # a runt in either phase (the other one whole), and an edge while oe was 0
    sed 's/^beh_min_high_ps = .*/beh_min_high_ps = 60.000/' "$B" > "$d/beh_runt_high.txt"
    expect_fail runt-high gate-whole-periods "$d/beh_runt_high.txt" "$K" "$W" "$R" 16 26214 18 13107
    sed 's/^beh_min_low_ps = .*/beh_min_low_ps = 60.000/' "$B" > "$d/beh_runt_low.txt"
    expect_fail runt-low gate-whole-periods "$d/beh_runt_low.txt" "$K" "$W" "$R" 16 26214 18 13107
    sed 's/^beh_bad_edges = .*/beh_bad_edges = 1/' "$B" > "$d/beh_edge_off.txt"
    expect_fail edge-while-off gate-no-edge-while-off "$d/beh_edge_off.txt" "$K" "$W" "$R" 16 26214 18 13107
    "$d/obj/tb_beh" +frac=26314 > "$d/beh_wrong_word.txt" 2>&1
    expect_fail wrong-word-vs-kcsim fout-vs-kcsim "$d/beh_wrong_word.txt" "$K" "$W" "$R" 16 26214 18 13107
    expect_fail wrong-word-vs-ref fout-vs-ref-over-n "$d/beh_wrong_word.txt" "$K" "$W" "$R" 16 26214 18 13107
    "$cmp" "$B" "$K" "$W" > /dev/null 2>&1; rc=$?
    if [ $rc -eq 2 ]; then t_ok compare-usage "exit 2 with 3 arguments"; else t_bad compare-usage "exit $rc with 3 arguments"; fi
    mkdir -p "$root/build/views/nokit"
    if vbuild "$root/build/views/nokit" nokit; then t_bad bad-corner-refused "the model built with CORNER \"nokit\""
    elif grep -q 'CORNER must be' "$root/build/views/nokit/build.log"; then t_ok bad-corner-refused "elaboration error"
    else t_bad bad-corner-refused "failed, but not with the corner's message"; fi
else
    t_bad checks-own-tests "no corner ran"
fi
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
