#!/usr/bin/env bash
# tests/pump/test_sat_deck.sh: tests of benches/pump/sat_deck.sh, the pump bench's DC deck of saturation margins
# (make sat-deck-test). On the project's circuits (no simulation): the deck's operating points (five, a quarter
# of the window apart, the lock voltage and VTOP each once), a row a device and case with the off-side cascodes
# and the switched-off trim segments left out, a subset of the cases, a pmos's Vds taken source minus drain and
# an nmos's drain minus source on known nets, each row's NFIN and L_NM from its device line, and inputs that must
# fail with their message. Last line "N passed, M failed".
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
awk '/^let vds_ = v\(xcp.us\) - v\(xcp.ud\)$/ { a = 1 } /^let vds_ = v\(lfa\) - v\(xcp.nd\)$/ { b = 1 }
     /^let vds_ = v\(xbias.mo1\) - v\(xbias.so1\)$/ { c = 1 } /^let vds_ = v\([^)]*\) - 0$/ { d = 1 }
     END { exit !(a && b && c && d) }' "$t/d.sp"; ok $? "Vds: pmos source minus drain, nmos drain minus source (kc_bias's degenerated source), ground as 0"
grep -q '^let ids_ = -@n.xcp.npsrc\[ids\]$' "$t/d.sp" && grep -q '^let ids_ = @n.xcp.nnsrc\[ids\]$' "$t/d.sp"; ok $? "Ids: a pmos's sign turned"
grep -q '^xdac 0 0 0 0 0 0 0 0 t0 t1 t2 t3 t4 csel cselb lfa lfb ibdac vdd_cp 0 kc_dac$' "$t/d.sp"; ok $? "kc_dac wired to kc_bias's ibdac, en low"
# VTOP: a seventh point (once), CASES: a subset, each case setting csel and every trim bit itself
bash "$gen" "$t/net.sp" "$t/h.sp" "$t/d3.sp" "$t/s.txt" 0.28 0.42 0.2929 0.37 "c0t16 c1t31"; ok $? "VTOP and CASES: runs"
[ "$(grep -c '^op$' "$t/d3.sp")" = 14 ]; ok $? "VTOP and CASES: 7 points x 2 cases ($(grep -c '^op$' "$t/d3.sp"))"
pts=$(grep '^alter va = ' "$t/d3.sp" | head -7 | sed 's/alter va = //' | tr '\n' ' ')
[ "$pts" = "0.2800 0.3150 0.3500 0.3850 0.4200 0.2929 0.3700 " ]; ok $? "VTOP after the lock voltage ($pts)"
n1=$(grep -c '^echo "sat c1t16 ' "$t/d3.sp"); n2=$(grep -c '^echo "sat c0t16 280.0 kc_cp npcb ' "$t/d3.sp")
n3=$(grep -c '^echo "sat c1t31 280.0 kc_dac nmt0 ' "$t/d3.sp")
[ "$n1$n2$n3" = 011 ]; ok $? "CASES: only the named cases ($n1$n2$n3)"
awk '/^alter vcs = 0$/ { c0 = 1 } c0 && /^alter vt4 = / { t4 = 1 } /^op$/ { exit } END { exit !(c0 && t4) }' "$t/d3.sp"; ok $? "CASES: c0t16 alone sets its trim bits"
bash "$gen" "$t/net.sp" "$t/h.sp" "$t/d4.sp" "$t/s.txt" 0.28 0.42 0.35 0.42; ok $? "VTOP = VHI: runs"
[ "$(grep -c '^op$' "$t/d4.sp")" = 20 ]; ok $? "VTOP = VHI and the lock on a point: 20 operating points"
# NFIN and L_NM at the end of each row, from the device lines (kc_cp's up source, kc_bias's pump output source)
nf=$(awk '/^\.subckt kc_cp/ { on = 1 } on && /^Npsrc / { for (i = 1; i <= NF; i++) if ($i ~ /^nfin=/) print substr($i, 6); exit }' "$t/net.sp")
grep -q "^echo \"sat c1t16 280.0 kc_cp npsrc source .* $nf 20\" >> " "$t/d.sp"; ok $? "NFIN and L_NM of npsrc ($nf fins, 20 nm) on its row"
sed 's/^\(Npsrc .*\) l=20n /\1 l=60n /' "$t/net.sp" > "$t/n60.sp"
bash "$gen" "$t/n60.sp" "$t/h.sp" "$t/d5.sp" "$t/s.txt" 0.28 0.42 0.3 && grep -q "^echo \"sat c1t16 280.0 kc_cp npsrc source .* $nf 60\" >> " "$t/d5.sp"; ok $? "L_NM read from l=60n"
# failures
fails_with "is not above VLO" "VTOP at VLO" "$t/net.sp" "$t/h.sp" "$t/x.sp" "$t/x.txt" 0.28 0.42 0.3 0.28
fails_with "at most VHI" "VTOP above VHI" "$t/net.sp" "$t/h.sp" "$t/x.sp" "$t/x.txt" 0.28 0.42 0.3 0.45
fails_with "not a number of volts" "a garbled VTOP" "$t/net.sp" "$t/h.sp" "$t/x.sp" "$t/x.txt" 0.28 0.42 0.3 0.3y
fails_with "unknown case 'c2t16'" "an unknown case" "$t/net.sp" "$t/h.sp" "$t/x.sp" "$t/x.txt" 0.28 0.42 0.3 0.42 "c1t16 c2t16"
fails_with "no case given" "no case" "$t/net.sp" "$t/h.sp" "$t/x.sp" "$t/x.txt" 0.28 0.42 0.3 0.42 " "
sed 's/^\(Npsrc .*\) nfin=[0-9]* /\1 nfin={2*150} /' "$t/net.sp" > "$t/nnf.sp"
fails_with "no plain nfin=N and l=Ln" "a listed device without a plain nfin" "$t/nnf.sp" "$t/h.sp" "$t/x.sp" "$t/x.txt" 0.28 0.42 0.3
fails_with "usage" "too many arguments" "$t/net.sp" "$t/h.sp" "$t/x.sp" "$t/x.txt" 0.28 0.42 0.3 0.42 c1t16 extra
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
