#!/usr/bin/env bash
# tests/pump/test_sat_deck.sh: tests of benches/pump/sat_deck.sh, the pump bench's DC deck of saturation margins
# (make sat-deck-test). On the project's circuits (no simulation): the deck's operating points (five, a quarter
# of the window apart, and the lock voltage once), a row a device and case with the off-side cascodes and the
# switched-off trim segments left out, a pmos's Vds taken source minus drain and an nmos's drain minus source on
# known nets, and inputs that must fail with their message. Last line "N passed, M failed".
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
gen=$root/benches/pump/sat_deck.sh
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
pass=0 failn=0
ok() { if [ "$1" = 0 ]; then pass=$((pass + 1)); else failn=$((failn + 1)); echo "FAIL: $2"; fi; }
fails_with() {  # fails_with TEXT WHAT ARGS...
  local text=$1 what=$2 err; shift 2
  if err=$(bash "$gen" "$@" 2>&1 >/dev/null); then ok 1 "$what: accepted"; return; fi
  [[ "$err" == *"$text"* ]]; ok $? "$what: the message must hold '$text' (got '$err')"
}
for b in kc_pfd kc_cp kc_bias kc_dac kc_cmp; do cat "$root/circuits/$b.sp"; done > "$t/net.sp"
printf '* corner test\n.param vdd=0.665\n' > "$t/h.sp"
bash "$gen" "$t/net.sp" "$t/h.sp" "$t/d.sp" "$t/s.txt" 0.28 0.42 0.2929; ok $? "runs on the project's circuits"

# 5 voltages of the window (0.28, 0.315, 0.35, 0.385, 0.42) and the lock voltage, four cases: 24 operating points
[ "$(grep -c '^op$' "$t/d.sp")" = 24 ]; ok $? "24 operating points ($(grep -c '^op$' "$t/d.sp"))"
pts=$(grep '^alter va = ' "$t/d.sp" | head -6 | sed 's/alter va = //' | tr '\n' ' ')
[ "$pts" = "0.2800 0.3150 0.3500 0.3850 0.4200 0.2929 " ]; ok $? "the points: the window by quarters, then the lock voltage ($pts)"
# the lock voltage on one of the window's points is not repeated: 5 points a case
bash "$gen" "$t/net.sp" "$t/h.sp" "$t/d2.sp" "$t/s.txt" 0.28 0.42 0.35; ok $? "lock voltage on a window point: runs"
[ "$(grep -c '^op$' "$t/d2.sp")" = 20 ]; ok $? "lock voltage on a window point: 20 operating points"
# rows a case and voltage: c1t16 has npca and nnca, not npcb; c0t16 the other way; nmt0 only in c1t31
n1=$(grep -c 'sat c1t16 280.0 kc_cp npca ' "$t/d.sp"); n2=$(grep -c 'sat c1t16 280.0 kc_cp npcb ' "$t/d.sp")
n3=$(grep -c 'sat c0t16 280.0 kc_cp npcb ' "$t/d.sp"); n4=$(grep -c 'sat c1t16 280.0 kc_dac nmt0 ' "$t/d.sp")
n5=$(grep -c 'sat c1t31 280.0 kc_dac nmt0 ' "$t/d.sp"); n6=$(grep -c 'sat c1t0 280.0 kc_dac nmt4 ' "$t/d.sp")
[ "$n1$n2$n3$n4$n5$n6" = 101010 ]; ok $? "cases: the on-side cascodes and the switched-on trim segments only ($n1$n2$n3$n4$n5$n6)"
# signs: the up source (pmos, source us, drain ud), the dn cascode (nmos, drain on the port lfa, source nd)
awk '/^let vds_ = v\(xcp.us\) - v\(xcp.ud\)$/ { a = 1 } /^let vds_ = v\(lfa\) - v\(xcp.nd\)$/ { b = 1 } /^let vds_ = v\(xbias.mo1\) - 0$/ { c = 1 }
     END { exit !(a && b && c) }' "$t/d.sp"; ok $? "Vds: pmos source minus drain, nmos drain minus source, ground as 0"
grep -q '^let ids_ = -@n.xcp.npsrc\[ids\]$' "$t/d.sp" && grep -q '^let ids_ = @n.xcp.nnsrc\[ids\]$' "$t/d.sp"; ok $? "Ids: a pmos's sign turned"
grep -q '^xdac 0 0 0 0 0 0 0 0 t0 t1 t2 t3 t4 csel cselb lfa lfb ibdac vdd_cp 0 kc_dac$' "$t/d.sp"; ok $? "kc_dac wired to kc_bias's ibdac, en low"
# failures
fails_with "is not below VHI" "VLO above VHI" "$t/net.sp" "$t/h.sp" "$t/x.sp" "$t/x.txt" 0.42 0.28 0.3
fails_with "not a number of volts" "a garbled voltage" "$t/net.sp" "$t/h.sp" "$t/x.sp" "$t/x.txt" 0.28 0.42 0.3x
fails_with "usage" "too few arguments" "$t/net.sp" "$t/h.sp" "$t/x.sp" "$t/x.txt" 0.28 0.42
sed 's/^Npca /Nzzz /' "$t/net.sp" > "$t/n2.sp"
fails_with "no device npca in kc_cp" "a listed device missing" "$t/n2.sp" "$t/h.sp" "$t/x.sp" "$t/x.txt" 0.28 0.42 0.3
awk 'BEGIN { IGNORECASE = 1 } /^\.subckt +kc_cmp/ { on = 1 } !on { print } /^\.ends/ { on = 0 }' "$t/net.sp" > "$t/n3.sp"
fails_with "holds no kc_cmp" "no kc_cmp in the netlist" "$t/n3.sp" "$t/h.sp" "$t/x.sp" "$t/x.txt" 0.28 0.42 0.3
printf '* no vdd\n' > "$t/h2.sp"
fails_with "has no vdd" "a header without vdd" "$t/net.sp" "$t/h2.sp" "$t/x.sp" "$t/x.txt" 0.28 0.42 0.3
echo "$pass passed, $failn failed"
[ "$failn" = 0 ]
