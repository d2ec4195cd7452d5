#!/usr/bin/env bash
# benches/route/supplies.sh CORNER BAND VCTRL RUNDIR: every supply's average and peak current for the
# decoupling, in a short open-loop run of the whole analog hierarchy (kc_analog, every leaf block on transistors),
# called by benches/route/run.sh (step 5) with the band and control voltage of its own search at 4.8 GHz.
#
# The deck: kc_analog from circuits/ (its instance line from its port list, scripts/netlist.sh: a port the map
# below does not name fails), each supply its own ideal source (vs_ring, vs_div, vs_buf, vs_cp, vs_pfd, at the
# corner's vdd), 10 uA into iref, ref a 250 MHz pulse (20 ps edges), the logic's inputs held static by sources:
# divide value 19 (m = 10011: about 4.8 GHz / 19 = 253 MHz at divo, so the PFD and pump see a phase that walks by
# about 1% of a period a cycle), the DAC at its full code 63 (the largest charge a pulse), csel = 1, trim 16,
# offset trim 0, eq = 0, hold = 0, ls = 0, oe (kc_buf's enable, when the port is there) on; out into the 50 fF
# plus one wire load (the duty bench's load, no route). The filter halves start at VCTRL (.ic) and the loop is
# open: the ring runs near 4.8 GHz for the run. Not the locked loop: the pump's up/dn pulses are as long as the
# walking phase makes them (the locked loop's are its reset pulse), so vdd_cp's average is not the lock's;
# its peak and every other supply's are the blocks' own at this frequency.
# 13.5 ns (ref rises at 1, 5, 9, 13 ns), trap, largest step 2 ps; kcmeas drive over the two reference periods
# from 5 to 13 ns on every supply: NAME_avg_ma, NAME_peak_ma (positive while the source delivers).
# Writes RUNDIR/supplies.sp, .log, .txt, supplies.fig; prints the figures with the prefix sup_. Fails on any
# error.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
fail() { echo "route bench (supplies): $*" >&2; exit 1; }
[ $# = 4 ] || { echo "usage: supplies.sh CORNER BAND VCTRL RUNDIR" >&2; exit 2; }
corner=$1 band=$2 vctrl=$3 dir=$4
kcmeas=$root/build/meas/kcmeas
source "$root/scripts/netlist.sh"
[[ "$band" =~ ^[0-9]+$ ]] && [ "$band" -le 15 ] || fail "the band must be 0..15, not '$band'"
mkdir -p "$dir"
cd "$dir"
export SPICE_USERINIT_DIR=$root/build/spice
bash "$root/scripts/header.sh" "$corner" > sup_header.sp || fail "no header for corner $corner"
vdd=$(sed -n 's/^\.param vdd *= *\([0-9.]*\).*/\1/p' sup_header.sp | tail -n 1)
[ -n "$vdd" ] || fail "the header sets no vdd"
net=$dir/sup_netlist.sp
: > "$net"
for leaf in kc_pfd kc_cp kc_dac kc_lf kc_ring kc_div kc_cmp kc_bias kc_buf kc_analog; do
  [ -f "$root/circuits/$leaf.sp" ] || fail "no $root/circuits/$leaf.sp"
  cat "$root/circuits/$leaf.sp" >> "$net"
done
b() { [ $(( ($band >> $1) & 1 )) = 1 ] && echo hi || echo 0; }
map="ref=ref iref=iref m0=hi m1=hi m2=0 m3=0 m4=hi w4=0 d0=hi d1=hi d2=hi d3=hi d4=hi d5=hi sgn=0 csel=hi cselb=0"
map="$map b0=$(b 0) b1=$(b 1) b2=$(b 2) b3=$(b 3) t0=0 t1=0 t2=0 t3=0 t4=hi eq=0 eqb=hi hold=0 holdb=hi"
map="$map os0=0 os1=0 os2=0 os3=0 os4=0 oss=0 ls=0 oe=hi divo=divo q=q out=out"
map="$map vdd_ring=vdd_ring vdd_div=vdd_div vdd_buf=vdd_buf vdd_cp=vdd_cp vdd_pfd=vdd_pfd vss=0"
inst=$(netlist_inst xan kc_analog "$map" "$net" "benches/route/supplies.sh needs a look")
ic="v(xan.lfa)=$vctrl v(xan.lfb)=$vctrl v(xan.op)={vdd} v(xan.on)=0"
# the PFD's flip-flops start in their reset state (kc_pfd's header), as the pump bench starts them
if awk 'BEGIN{IGNORECASE=1} /^\.subckt +kc_pfd/{on=1} on&&/^\.ends/{on=0} on&&/ yu /{f=1} END{exit !f}' "$net"; then
  ic="$ic v(xan.xpfd.yu)={vdd} v(xan.xpfd.yd)={vdd}"
fi
cat > supplies.sp <<END
* kiloclock-fracn drive table: every supply's current, kc_analog open loop, corner $corner, band $band, filter from $vctrl V (benches/route/supplies.sh)
.include $dir/sup_header.sp
.include $net
.param wirescale=1
* 1 GOhm from every node to ground and a start at iref, as the pump bench needs for kc_bias's operating point
.options method=trap klu rshunt=1e9
.nodeset v(iref)=0.4
Vs_ring vdd_ring 0 {vdd}
Vs_div vdd_div 0 {vdd}
Vs_buf vdd_buf 0 {vdd}
Vs_cp vdd_cp 0 {vdd}
Vs_pfd vdd_pfd 0 {vdd}
Vhi hi 0 {vdd}
Vsoc vsoc 0 {vdd}
Iref vsoc iref 10u
Vref ref 0 PULSE(0 {vdd} 0.99n 20p 20p 1.98n 4n)
$inst
Cload out 0 {50f+0.15f*wirescale*cspread}
.ic $ic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p 13.5n 0 2p
wrdata $dir/supplies.txt v(ref) v(divo) v(out) i(vs_ring) i(vs_div) i(vs_buf) i(vs_cp) i(vs_pfd)
.endc
.end
END
t=$( { TIMEFORMAT='%U %S'; time ngspice -b supplies.sp > supplies.log 2>&1; } 2>&1 ) || fail "ngspice failed on $dir/supplies.sp"
echo "supplies $t" >> cpu.txt
! grep -Eiq 'aborted|timestep too small|^error|no convergence|unknown model|unable to find|could not find' supplies.log \
  || fail "ngspice reported an error on $dir/supplies.sp (see supplies.log)"
grep -q 'No. of Data Rows' supplies.log && [ -s supplies.txt ] || fail "no data from $dir/supplies.sp"
"$kcmeas" drive --wave supplies.txt --sig "v(ref)" --vdd "$vdd" --skip 1 --cycles 2 \
  --supply ring='i(vs_ring)' --supply div='i(vs_div)' --supply buf='i(vs_buf)' --supply cp='i(vs_cp)' \
  --supply pfd='i(vs_pfd)' > supplies.fig || fail "kcmeas drive failed on $dir/supplies.txt"
"$kcmeas" freq --wave supplies.txt --sig "v(out)" --vth "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" --skip 30 --cycles 20 > supplies_out.fig \
  || fail "no clock at out in $dir/supplies.txt"
# divo over its last two whole periods (its first edges, before about 4 ns, are the divider's start from an
# unset state: at ss its first periods were 0.4 to 1.3 ns)
vth=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
ne=$("$kcmeas" edge --wave supplies.txt --sig "v(divo)" --vth "$vth" --nth 1 | sed -n 's/^edges = //p') \
  || fail "no divider output in $dir/supplies.txt"
[ -n "$ne" ] && [ "$ne" -ge 4 ] || fail "fewer than 4 rising edges of divo in $dir/supplies.txt"
"$kcmeas" freq --wave supplies.txt --sig "v(divo)" --vth "$vth" --skip $((ne - 3)) --cycles 2 > supplies_divo.fig \
  || fail "no divider output in $dir/supplies.txt"
# the supplies' window (5 to 13 ns) must see the divider dividing by 19: its last periods within 2% of 19 ring periods
awk -v fd="$(sed -n 's/^freq_ghz = //p' supplies_divo.fig)" -v fo="$(sed -n 's/^freq_ghz = //p' supplies_out.fig)" \
  'BEGIN { r = fo / fd / 19; exit !(r > 0.98 && r < 1.02) }' || fail "divo is not out / 19 in $dir/supplies.txt"
for s in ring div buf cp pfd; do
  for k in avg peak; do echo "sup_${s}_${k}_ma = $(sed -n "s/^${s}_${k}_ma = //p" supplies.fig)"; done
done
echo "sup_out_freq_ghz = $(sed -n 's/^freq_ghz = //p' supplies_out.fig)"
echo "sup_divo_freq_mhz = $(awk '/^freq_ghz = / { print $3 * 1000 }' supplies_divo.fig)"
