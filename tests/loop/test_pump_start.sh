#!/usr/bin/env bash
# tests/loop/test_pump_start.sh: tests of pump_start_ic (benches/loop/deck.sh), which reads the loop's start for
# kc_cp's floating nodes from the open-loop twin's wave: each node's value at the first time point at or after TR,
# less its jump from the first time point (the operating point) to the first point at or after TQ (make
# loop-start-test). Known answers on a small wave (tests/cases/loop/twin_pump.txt, two nodes of unequal values, so
# that a swapped column, a swapped sign or a wrong time point shows), in both orders of the nodes, and inputs that
# must fail; then deck_ls_pe (the low-spur start: pe_ls from a fit, tests/cases/loop/fit_ls.txt, up and dn unequal and
# swapped, ls = 0, fits that must fail). Last line "N passed, M failed".
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
source "$root/benches/loop/deck.sh"
wave=$root/tests/cases/loop/twin_pump.txt
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
pass=0 failn=0
ok() { if [ "$1" = 0 ]; then pass=$((pass + 1)); else failn=$((failn + 1)); echo "FAIL: $2"; fi; }
[ -s "$wave" ]; ok $? "the test wave is there ($wave)"

# ud: op 0.010, at 0.4 ns -0.075 (a jump of -0.085), at 7.8 ns 0.479: 0.479 + 0.085 = 0.564
# us: op 0.030, at 0.4 ns 0.029 (-0.001), at 7.8 ns 0.557: 0.558
out=$(pump_start_ic "$wave" 4e-10 7.8e-9 "xa.xcp.ud xa.xcp.us"); ok $? "runs"
[ "$out" = "v(xa.xcp.ud)=0.564000 v(xa.xcp.us)=0.558000" ]; ok $? "known answer (got '$out')"
out=$(pump_start_ic "$wave" 4e-10 7.8e-9 "xa.xcp.us xa.xcp.ud")
[ "$out" = "v(xa.xcp.us)=0.558000 v(xa.xcp.ud)=0.564000" ]; ok $? "the other order (got '$out')"
# a time between two points takes the first point after it (7.7 ns -> the 7.8 ns row; 0.3 ns -> 0.4 ns)
out=$(pump_start_ic "$wave" 3e-10 7.7e-9 "xa.xcp.ud")
[ "$out" = "v(xa.xcp.ud)=0.564000" ]; ok $? "the first point at or after each time (got '$out')"
# reading at the pulse (10.2 ns, ud 0.540) instead of before it moves the answer: the time is used
out=$(pump_start_ic "$wave" 4e-10 1.02e-8 "xa.xcp.ud")
[ "$out" = "v(xa.xcp.ud)=0.625000" ]; ok $? "a later read time gives its own value (got '$out')"

# inputs that must fail
pump_start_ic "$wave" 4e-10 7.8e-9 "xa.xcp.nd" > /dev/null; [ $? != 0 ]; ok $? "a node the wave lacks fails"
pump_start_ic "$wave" 4e-10 7.8e-9 "" > /dev/null; [ $? != 0 ]; ok $? "no node fails"
pump_start_ic "$wave" 4e-10 2e-8 "xa.xcp.ud" > /dev/null; [ $? != 0 ]; ok $? "a read time after the wave's end fails"
pump_start_ic "$t/none.txt" 4e-10 7.8e-9 "xa.xcp.ud" > /dev/null 2>&1; [ $? != 0 ]; ok $? "a missing wave fails"
head -n 1 "$wave" > "$t/hdr.txt"
pump_start_ic "$t/hdr.txt" 4e-10 7.8e-9 "xa.xcp.ud" > /dev/null; [ $? != 0 ]; ok $? "a wave with no rows fails"
sed '4s/0.029000/nan/' "$wave" > "$t/nan.txt"
pump_start_ic "$t/nan.txt" 4e-10 7.8e-9 "xa.xcp.us" > /dev/null; [ $? != 0 ]; ok $? "a value that is not a number fails"
head -n 4 "$wave" > "$t/short.txt"
pump_start_ic "$t/short.txt" 4e-10 7.8e-9 "xa.xcp.ud" > /dev/null; [ $? != 0 ]; ok $? "a wave that ends before the read time fails"

# deck_ls_pe (the low-spur start, benches/loop/deck.sh): pe_ls = W I_dn / I_up - tr from the fit's pump table at V0
# (tests/cases/loop/fit_ls.txt: at 0.35 V I_up 105 uA, I_dn 98 uA; W = 4 / (16.4 x 250 MHz) = 975.61 ps; tr 45 ps:
# 975.61 x 98 / 105 - 45 = 865.57 ps); swapped currents give 975.61 x 105 / 98 - 45 = 1000.30 ps
lsfit=$root/tests/cases/loop/fit_ls.txt
lspe() {  # lspe FIT LS_ON V0: pe_ls in ps, or exit 1 (deck_ls_pe's fail ends the subshell)
  ( cd "$t" && fit_file=$1 ls_on=$2 v0=$3 nfrac=16.4 fref=250e6 && deck_ls_pe > /dev/null 2>&1 \
    && awk -v p=$pe_ls 'BEGIN { printf "%.2f", p * 1e12 }' )
}
out=$(lspe "$lsfit" 1 0.35); ok $? "deck_ls_pe runs"
[ "$out" = 865.57 ]; ok $? "deck_ls_pe known answer 865.57 ps (got '$out')"
sed -e 's/^cp_iup_ua = .*/cp_iup_ua = 100 96/' -e 's/^cp_idn_ua = .*/cp_idn_ua = 100 110/' "$lsfit" > "$t/fit_sw.txt"
out=$(lspe "$t/fit_sw.txt" 1 0.35); [ "$out" = 1000.30 ]; ok $? "deck_ls_pe with up and dn swapped 1000.30 ps (got '$out')"
out=$(lspe "$lsfit" 0 0.35); [ "$out" = 0.00 ]; ok $? "deck_ls_pe with ls = 0 gives 0 (got '$out')"
grep -v pfd_reset_ps "$lsfit" > "$t/fit_nor.txt"
lspe "$t/fit_nor.txt" 1 0.35 > /dev/null; [ $? != 0 ]; ok $? "deck_ls_pe without pfd_reset_ps fails"
sed 's/^cp_idn_ua = .*/cp_idn_ua = 100/' "$lsfit" > "$t/fit_short.txt"
lspe "$t/fit_short.txt" 1 0.35 > /dev/null; [ $? != 0 ]; ok $? "deck_ls_pe with a dn table one short fails"
sed 's/^pfd_reset_ps = .*/pfd_reset_ps = x/' "$lsfit" > "$t/fit_bad.txt"
lspe "$t/fit_bad.txt" 1 0.35 > /dev/null; [ $? != 0 ]; ok $? "deck_ls_pe with a reset that is not a number fails"
lspe "$t/none.txt" 1 0.35 > /dev/null; [ $? != 0 ]; ok $? "deck_ls_pe without a fit fails"

echo "$pass passed, $failn failed"
[ $failn = 0 ]
