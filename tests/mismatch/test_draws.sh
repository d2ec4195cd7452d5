#!/usr/bin/env bash
# tests/mismatch/test_draws.sh: tests of scripts/mismatch-draws.sh, the mismatch draws of the duty and pump benches (make draws-test).
# Known answers (the comparator selftest's pinned draw and Pelgrom sigmas), byte-for-byte agreement with the
# comparator bench's generator (benches/cmp/mismatch.sh --apply, once a subcircuit) on the project's kc_ring,
# kc_buf and kc_cmp at several seeds, a draw that does not move when another device goes, and inputs that must
# fail with their message. Last line "N passed, M failed"; exit status non-zero on any failure.
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
draws=$root/scripts/mismatch-draws.sh mm=$root/benches/cmp/mismatch.sh
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
pass=0 failn=0
ok() { if [ "$1" = 0 ]; then pass=$((pass + 1)); else failn=$((failn + 1)); echo "FAIL: $2"; fi; }
fails_with() {  # fails_with TEXT WHAT ARGS...: draws.sh must exit non-zero with TEXT on stderr and leave no OUT
  local text=$1 what=$2 err; shift 2
  if err=$(bash "$draws" "$@" 2>&1 >/dev/null); then ok 1 "$what: accepted"; return; fi
  [[ "$err" == *"$text"* ]]; ok $? "$what: the message must hold '$text' (got '$err')"
}

# 1. the comparator selftest's pinned draw: gauss(1, xcmp.nmpa) = 1.013299; one fin at 20 nm: sigma 15 mV
printf '.subckt kc_cmp a b\nNmpa d g s b nmos_rvt l=20n nfin=1\n.ends\n' > "$t/p.sp"
bash "$draws" "$t/p.sp" 1 "$t/p.out" kc_cmp:xcmp; ok $? "pinned: runs"
[ "$(cat "$t/p.out.draws")" = "xcmp.nmpa 15.000000 15.199485" ]; ok $? "pinned: xcmp.nmpa at seed 1 is 15 mV x 1.013299 ($(cat "$t/p.out.draws"))"
grep -q '^Nmpa d g s b nmos_rvt l=20n nfin=1 delvtrand=15.199485m$' "$t/p.out"; ok $? "pinned: the value written on the device line"

# 2. Pelgrom sigma at three sizes (1 fin 20n: 15; 4 fins 80n: 3.75; 2 fins 40n m=2: 5.303 mV)
printf '.subckt kc_cmp a b\nNa d g s b nmos_rvt l=20n nfin=1\nNb d g s b nmos_rvt l=80n nfin=4\nNc d g s b pmos_lvt l=40n nfin=2 m=2\n.ends\n' > "$t/n.sp"
bash "$draws" "$t/n.sp" 7 "$t/n.out" kc_cmp:xcmp; ok $? "sigma: runs"
awk '$1 == "xcmp.na" && $2 == "15.000000" { a = 1 } $1 == "xcmp.nb" && $2 == "3.750000" { b = 1 } $1 == "xcmp.nc" && $2 == "5.303301" { c = 1 }
     END { exit !(a && b && c) }' "$t/n.out.draws"; ok $? "sigma: 15 / 3.75 / 5.303 mV ($(tr '\n' ';' < "$t/n.out.draws"))"
# a draw does not depend on the other devices
grep -v '^Nb' "$t/n.sp" > "$t/n2.sp"; bash "$draws" "$t/n2.sp" 7 "$t/n2.out" kc_cmp:xcmp
[ "$(grep '^xcmp.na ' "$t/n.out.draws")" = "$(grep '^xcmp.na ' "$t/n2.out.draws")" ]; ok $? "a draw moved when another device was removed"
# seeds differ
bash "$draws" "$t/n.sp" 8 "$t/n8.out" kc_cmp:xcmp
[ "$(grep '^xcmp.na ' "$t/n.out.draws")" != "$(grep '^xcmp.na ' "$t/n8.out.draws")" ]; ok $? "seeds 7 and 8 draw the same"

# 3. byte for byte the comparator bench's generator, applied once a subcircuit
cat "$root/circuits/kc_ring.sp" "$root/circuits/kc_buf.sp" "$root/circuits/kc_div.sp" > "$t/net.sp"
for s in 1 2 17; do
  bash "$draws" "$t/net.sp" $s "$t/fast$s.sp" kc_ring:xring kc_buf:xbuf
  KC_MM_SUBCKT=kc_ring KC_MM_PREFIX=xring bash "$mm" --apply "$t/net.sp" $s "$t/refa$s.sp"
  KC_MM_SUBCKT=kc_buf KC_MM_PREFIX=xbuf bash "$mm" --apply "$t/refa$s.sp" $s "$t/ref$s.sp"
  cmp -s "$t/fast$s.sp" "$t/ref$s.sp"; ok $? "kc_ring + kc_buf, seed $s: differs from benches/cmp/mismatch.sh --apply"
  n=$(grep -c 'delvtrand=' "$t/fast$s.sp"); want=$(awk '/^\.subckt kc_(ring|buf) /{i=1;next} /^\.ends/{i=0} i && /^N/{c++} END{print c}' "$t/net.sp")
  [ "$n" = "$want" ]; ok $? "kc_ring + kc_buf, seed $s: $n devices drawn, $want in the two subcircuits"
done
bash "$draws" "$root/circuits/kc_cmp.sp" 5 "$t/cmpf.sp" kc_cmp:xcmp
bash "$mm" --apply "$root/circuits/kc_cmp.sp" 5 "$t/cmpr.sp"
cmp -s "$t/cmpf.sp" "$t/cmpr.sp"; ok $? "kc_cmp, seed 5: differs from the comparator bench's own draws"

# 4. inputs that must fail
printf '.subckt kc_cmp a b\nNa d g s b nmos_rvt l=20n\n.ends\n' > "$t/g.sp"
fails_with "has no nfin or no l" "a device without nfin" "$t/g.sp" 1 "$t/g.out" kc_cmp:xcmp
[ ! -e "$t/g.out" ]; ok $? "a failed draw leaves no netlist"
printf '.subckt kc_cmp a b\nNa d g s b nmos_rvt l=20n nfin=1 delvtrand=1m\n.ends\n' > "$t/d.sp"
fails_with "already has a delvtrand" "a device with a delvtrand" "$t/d.sp" 1 "$t/d.out" kc_cmp:xcmp
fails_with "no devices of kc_nope" "a subcircuit not in the netlist" "$t/n.sp" 1 "$t/x.out" kc_cmp:xcmp kc_nope:xn
fails_with "no netlist" "a missing netlist" "$t/none.sp" 1 "$t/x.out" kc_cmp:xcmp
fails_with "whole number" "a garbled seed" "$t/n.sp" 1x "$t/x.out" kc_cmp:xcmp
fails_with "SUBCKT:PREFIX" "a garbled spec" "$t/n.sp" 1 "$t/x.out" kc_cmp

echo "$pass passed, $failn failed"
[ "$failn" = 0 ]
