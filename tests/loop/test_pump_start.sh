#!/usr/bin/env bash
# tests/loop/test_pump_start.sh: tests of pump_start_ic (benches/loop/deck.sh), which reads the loop's start for
# kc_cp's floating nodes from the open-loop twin's wave: each node's value at the first time point at or after TR,
# less its jump from the first time point (the operating point) to the first point at or after TQ (make
# loop-start-test). Known answers on a small wave (tests/cases/loop/twin_pump.txt, two nodes of unequal values, so
# that a swapped column, a swapped sign or a wrong time point shows), in both orders of the nodes, and inputs that
# must fail. Last line "N passed, M failed".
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

echo "$pass passed, $failn failed"
[ $failn = 0 ]
