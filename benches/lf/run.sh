#!/usr/bin/env bash
# benches/lf/run.sh [CORNER]: the loop filter's switches (kc_lf) with the mid-window divider (kc_bias).
#
# Under the sign-off command (or helper benches that call it the same way) it reads the corner from
# SIGNOFF_CORNER, the kit's models, temperature and corner parameters from $SIGNOFF_HEADER and the leaf blocks
# from $SIGNOFF_NETLIST, and works in $SIGNOFF_DIR. By hand (benches/lf/run.sh tt) it writes the header with
# scripts/header.sh, takes kc_lf and kc_bias from circuits/ (or from $KC_CIRCUITS, a development folder), and
# works in build/lf/CORNER (or $KC_LF_DIR). KC_LF_NETLIST, when set, is included instead of the netlist (the
# mismatch bench's copy with delvtrand on kc_lf's devices).
#
# Two decks, each checked for ngspice errors and aborts:
#  dc.sp (operating points, kc_bias biased by 10 uA into iref, its three outputs sinking from vdd):
#   - vmid: hold = 1, the filter's ports left open, so the halves sit at vmid through the hold gates:
#     vmid_v, and the divider's power while on (vmid_power_uw).
#   - eq on (eq = 1, hold = 0): lfa and lfb driven at vc +- 0.5 mV (vc = 0.20, 0.35, 0.50 V), cala/calb open.
#     The current through each gate comes from the ideal resistors' currents (@r[i]) and the port current:
#     za-zb gate: i(Rza) - i(Rca); lfa-lfb gate: i(port a) - i(Rza); cala-calb gate: i(Rca). Resistance =
#     voltage across over that current. lf_eq_ohm is the za-zb gate at 0.35 V, lf_eq_ohm_max its worst over vc.
#   - hold on (hold = 1, eq = 0): lfa = lfb = vmid + 5 mV (vmid measured first), the same split of currents:
#     lf_hold_gate_ohm is the za gate, lf_hold_gate_l_ohm the lfa gate; vmid_rout_ohm the divider's output
#     resistance (vmid's rise over the current the halves push into it). lf_hold_ohm = lf_hold_gate_ohm +
#     2 * vmid_rout_ohm: the one resistance from each half to an ideal vmid (the model's form) that gives the
#     halves' common mode the time constant the gates and the shared divider give it.
#   - all off (eq = hold = 0, divider off, vmid floating): lfa = lfb = vc, then vc +- 0.5 mV: leak_na = worst
#     |current| into one half over vc (positive: drawn from the half), leak_diff_na = worst |i(a) - i(b)| with
#     equal halves, leak_rdiff_mohm = the off-state differential resistance between the halves at 1 mV.
#  tr.sp (transient): both halves start apart (half a at 0.20 V, half b at 0.50 V); hold rises at 10 ns and
#   falls at 1.51 us; a bench current puts 0.4 pC into lfa at 1.85 us; eq is high 2.01-2.21 us; end 2.6 us.
#   - hold_settle_ns: from hold's rise until the later of za and zb is within 1 mV of its final value under
#     hold (the halves' common mode, 16 mV from vmid at ss, settles through the divider's output resistance,
#     which both halves share: the slow part).
#   - the dump: dump_before_mv (v(za) - v(zb) from the 0.4 pC), dump_tau_ns (to 1/e of it after eq rises),
#     dump_left50_pct and dump_left100_pct (what is left 50 and 100 ns after eq rises).
#   - charge injection, each half's charge change (its voltage change times C1h + C2h + Cc + wire; the
#     difference from v(za) - v(zb) itself, for resolution), from just
#     before an edge to 0.29-0.3 us after it (the half at rest again): at hold's fall qinj_hold_cm_fc (mean of
#     the two halves) and qinj_hold_diff_fc (half a minus half b); at eq's fall (from 2.2095 us, eq still on,
#     the dump complete) qinj_eq_cm_fc and qinj_eq_diff_fc. Leakage moves the halves too over those 0.3 us
#     (common mode, at ss): the cm figures include it.
# Figures are "name = value" lines on stdout and in figures.txt.
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd); root=$(cd "$here/../.." && pwd)
corner=${SIGNOFF_CORNER:-${1:-tt}}
fail() { echo "lf bench: $*" >&2; exit 1; }
command -v ngspice >/dev/null || fail "ngspice is not on PATH"

if [ -n "${SIGNOFF_DIR:-}" ]; then
  dir=$SIGNOFF_DIR
else
  dir=${KC_LF_DIR:-$root/build/lf/$corner}
  mkdir -p "$dir"
fi
cd "$dir"
if [ -z "${SIGNOFF_DIR:-}" ]; then
  : "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
  bash "$root/scripts/spiceinit.sh" > .spiceinit
fi

if [ -n "${SIGNOFF_HEADER:-}" ]; then header=$SIGNOFF_HEADER
else bash "$root/scripts/header.sh" "$corner" > header.sp; header=$dir/header.sp; fi
[ -f "$header" ] || fail "no header $header"
vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\).*/\1/p' "$header" | tail -n 1)
[ -n "$vdd" ] || fail "the header $header sets no vdd"
cspread=$(sed -n 's/^\.param.*cspread=\([0-9.]*\).*/\1/p' "$header" | tail -n 1)
[ -n "$cspread" ] || fail "the header $header sets no cspread"

if [ -n "${KC_LF_NETLIST:-}" ]; then netlist=$KC_LF_NETLIST
elif [ -n "${SIGNOFF_NETLIST:-}" ]; then netlist=$SIGNOFF_NETLIST
else
  cdir=${KC_CIRCUITS:-$root/circuits}
  netlist=$dir/netlist.sp; : > "$netlist"
  for leaf in kc_lf kc_bias; do [ -f "$cdir/$leaf.sp" ] || fail "no $cdir/$leaf.sp"; cat "$cdir/$leaf.sp" >> "$netlist"; done
fi
[ -f "$netlist" ] || fail "no netlist $netlist"
for s in kc_lf kc_bias; do grep -Eqi "^\.subckt $s " "$netlist" || fail "the netlist has no $s"; done

common() {   # the bench around the two blocks; $1 = eq, $2 = hold as PWL or DC text
  cat <<E
.include $header
.include $netlist
.param wirescale=${KC_WIRESCALE:-1}
.options method=trap klu
Vdd vdd 0 {vdd}
Vdb vddb 0 {vdd}
Iiref vdd iref 10u
xb iref vdd vdd vdd hold holdb vmid vddb 0 kc_bias
xlf lfa lfb cala calb eq eqb hold holdb vmid vdd 0 kc_lf
E
}

# ---------------- dc.sp (each op makes a new plot, so every figure is echoed at once as "name = value"
# and the worst cases are taken afterwards)
{
  common
  cat <<E
Veq eq 0 0
Veqb eqb 0 {vdd}
Vho hold 0 0
Vhob holdb 0 {vdd}
Vla sa 0 0.35
Vlb sb 0 0.35
Rsa sa lfa 1
Rsb sb lfb 1
.control
set noaskquit
* ---- vmid: hold on, the ports' sources cut off by 1e12 Ohm
alter vho dc = $vdd
alter vhob dc = 0
alter rsa = 1e12
alter rsb = 1e12
op
alter rsa = 1
alter rsb = 1
let vm = v(vmid)
let pw = -1e6*i(vdb)*$vdd
let ip = 1e9*max(abs(i(vla)), abs(i(vlb)))
echo "vmid_v = \$&vm"
echo "vmid_power_uw = \$&pw"
echo "vmid_port_na = \$&ip"
set vm0 = "\$&vm"
* ---- hold on: halves 5 mV above vmid
let vh = vm + 5e-3
set vh = "\$&vh"
alter vla dc = \$vh
alter vlb dc = \$vh
op
let isrc = -i(vla)
let irz = @r.xlf.rza[i]
let rh = (v(xlf.za) - v(vmid))/irz
let rhl = (v(lfa) - v(vmid))/(isrc - irz)
let rout = (v(vmid) - \$vm0)/(-i(vla) - i(vlb))
echo "lf_hold_gate_ohm = \$&rh"
echo "lf_hold_gate_l_ohm = \$&rhl"
echo "vmid_rout_ohm = \$&rout"
alter vho dc = 0
alter vhob dc = $vdd
* ---- eq on
alter veq dc = $vdd
alter veqb dc = 0
E
  for vc in 0.20 0.35 0.50; do
    tag=${vc#0.}
    cat <<E
alter vla dc = $(awk -v v=$vc 'BEGIN{printf "%.6f", v+0.5e-3}')
alter vlb dc = $(awk -v v=$vc 'BEGIN{printf "%.6f", v-0.5e-3}')
op
let isrc = -i(vla)
let irz = @r.xlf.rza[i]
let irc = @r.xlf.rca[i]
let rz = (v(xlf.za) - v(xlf.zb))/(irz - irc)
let rl = (v(lfa) - v(lfb))/(isrc - irz)
let rc = (v(cala) - v(calb))/irc
echo "eq_z_ohm_$tag = \$&rz"
echo "eq_l_ohm_$tag = \$&rl"
echo "eq_c_ohm_$tag = \$&rc"
E
  done
  cat <<E
alter veq dc = 0
alter veqb dc = $vdd
* ---- all off: leakage per half (positive: drawn from the half), and the differential off resistance
E
  for vc in 0.20 0.35 0.50; do
    tag=${vc#0.}
    cat <<E
alter vla dc = $vc
alter vlb dc = $vc
op
let la = -1e9*i(vla)
let lb = -1e9*i(vlb)
let vf = v(vmid)
echo "off_a_na_$tag = \$&la"
echo "off_b_na_$tag = \$&lb"
echo "off_vmid_v_$tag = \$&vf"
alter vla dc = $(awk -v v=$vc 'BEGIN{printf "%.6f", v+0.5e-3}')
alter vlb dc = $(awk -v v=$vc 'BEGIN{printf "%.6f", v-0.5e-3}')
op
let la = -1e9*i(vla)
let lb = -1e9*i(vlb)
echo "off1mv_a_na_$tag = \$&la"
echo "off1mv_b_na_$tag = \$&lb"
E
  done
  echo ".endc"
  echo ".end"
} > dc.sp

# ---------------- tr.sp
{
  common
  cat <<'E'
Veq eq 0 PWL(0 0 2.01u 0 2.01002u {vdd} 2.21u {vdd} 2.21002u 0)
Veqb eqb 0 PWL(0 {vdd} 2.01u {vdd} 2.01002u 0 2.21u 0 2.21002u {vdd})
Vho hold 0 PWL(0 0 10n 0 10.02n {vdd} 1.51u {vdd} 1.51002u 0)
Vhob holdb 0 PWL(0 {vdd} 10n {vdd} 10.02n 0 1.51u 0 1.51002u {vdd})
* 0.4 pC into half a at 1.85 us (20 uA for 20 ns), for the dump
Itst 0 lfa PWL(0 0 1.85u 0 1.85001u 20u 1.87u 20u 1.87001u 0)
.ic v(lfa)=0.2 v(xlf.za)=0.2 v(cala)=0.2 v(lfb)=0.5 v(xlf.zb)=0.5 v(calb)=0.5
.control
set noaskquit
tran 0.2n 2.6u 0 1n uic
let ch = (85p + 5.3p + 1p + 0.15f)*CSPREAD
meas tran zaf find v(xlf.za) at=1.5u
meas tran zbf find v(xlf.zb) at=1.5u
let za1 = zaf - 1m
let zb1 = zbf + 1m
meas tran tza when v(xlf.za)=$&za1 rise=last
meas tran tzb when v(xlf.zb)=$&zb1 fall=last
let hold_settle_ns = 1e9*(max(tza, tzb) - 10n)
* hold release at 1.51 us: charge on each half from 1.505 us to 1.81 us (the halves settle within each)
meas tran ha0 find v(xlf.za) at=1.505u
meas tran hb0 find v(xlf.zb) at=1.505u
meas tran ha1 find v(xlf.za) at=1.81u
meas tran hb1 find v(xlf.zb) at=1.81u
let qinj_hold_cm_fc = 1e15*ch*((ha1 - ha0) + (hb1 - hb0))/2
let dz = v(xlf.za) - v(xlf.zb)
meas tran hd0 find dz at=1.505u
meas tran hd1 find dz at=1.81u
let qinj_hold_diff_fc = 1e15*ch*(hd1 - hd0)
* eq pulse 2.01-2.21 us: the dump of the 0.4 pC difference (its time constant, what is left after 50 and
* 100 ns), then the charge injected at eq's fall, from 2.2095 us (eq still on) to 2.5 us
meas tran ed0 find dz at=2.005u
let ede = ed0/exp(1)
meas tran ted when dz=$&ede fall=1 td=2.0u
let dump_tau_ns = 1e9*(ted - 2.01u)
let dump_before_mv = 1e3*ed0
meas tran ed50 find dz at=2.06u
meas tran ed100 find dz at=2.11u
let dump_left50_pct = 100*ed50/ed0
let dump_left100_pct = 100*ed100/ed0
meas tran ea0 find v(xlf.za) at=2.2095u
meas tran eb0 find v(xlf.zb) at=2.2095u
meas tran ea1 find v(xlf.za) at=2.5u
meas tran eb1 find v(xlf.zb) at=2.5u
let qinj_eq_cm_fc = 1e15*ch*((ea1 - ea0) + (eb1 - eb0))/2
meas tran qd0 find dz at=2.2095u
meas tran qd1 find dz at=2.5u
let qinj_eq_diff_fc = 1e15*ch*(qd1 - qd0)
print hold_settle_ns qinj_hold_cm_fc qinj_hold_diff_fc qinj_eq_cm_fc qinj_eq_diff_fc dump_before_mv dump_tau_ns dump_left50_pct dump_left100_pct
.endc
.end
E
} | sed "s/CSPREAD/$cspread/" > tr.sp

rm -f raw.txt
for deck in dc tr; do
  # a KLU deck that fails runs once more with the sparse solver (the first log kept as NAME.log.klu)
  if ! ngspice -b $deck.sp > $deck.log 2> $deck.err || cat $deck.log $deck.err | grep -Eiq "error|aborted|timestep too small|no convergence"; then
    if grep -Eq '^\.options .* klu( |$)' $deck.sp; then
      mv $deck.log $deck.log.klu; sed -i -E 's/^(\.options .*) klu( |$)/\1\2/' $deck.sp
      ngspice -b $deck.sp > $deck.log 2> $deck.err || fail "ngspice failed on $deck.sp ($dir/$deck.log, $deck.err)"
    else
      fail "ngspice failed on $deck.sp ($dir/$deck.log, $deck.err)"
    fi
  fi
  if cat $deck.log $deck.err | grep -Eiq "error|aborted|timestep too small|no convergence"; then
    cat $deck.log $deck.err | grep -Ei "error|aborted|timestep too small|no convergence" | head >&2; fail "$deck.sp: see $dir/$deck.log and $deck.err"; fi
  grep -E "^[a-z_0-9]+ += " $deck.log | grep -v -E "^(zaf|zbf|tza|tzb|ted|ed0|ede|ed50|ed100|[he][abd][01]|qd[01]) " | sed -E 's/ += +/ = /' >> raw.txt
done
# worst cases over the control voltages; the 0.35 V values unsuffixed
awk '
  { v[$1] = $3 }
  END {
    split("20 35 50", t, " ")
    for (k in v) if (k !~ /^(eq|off)/) printf "%s = %s\n", k, v[k]
    printf "lf_hold_ohm = %g\n", v["lf_hold_gate_ohm"] + 2 * v["vmid_rout_ohm"]
    printf "lf_eq_ohm = %s\n", v["eq_z_ohm_35"]
    printf "lf_eq_l_ohm = %s\n", v["eq_l_ohm_35"]
    printf "lf_eq_c_ohm = %s\n", v["eq_c_ohm_35"]
    m = 0; for (i = 1; i <= 3; i++) if (v["eq_z_ohm_" t[i]] + 0 > m) m = v["eq_z_ohm_" t[i]] + 0
    printf "lf_eq_ohm_max = %g\n", m
    l = 0; d = 0; r = 1e30
    for (i = 1; i <= 3; i++) {
      a = v["off_a_na_" t[i]] + 0; b = v["off_b_na_" t[i]] + 0
      if (a < 0) a = -a; if (b < 0) b = -b
      if (a > l) l = a; if (b > l) l = b
      x = v["off_a_na_" t[i]] - v["off_b_na_" t[i]]; if (x < 0) x = -x; if (x > d) d = x
      # 1 mV between the halves: the differential part of the change, over 1 mV
      g = ((v["off1mv_a_na_" t[i]] - v["off_a_na_" t[i]]) - (v["off1mv_b_na_" t[i]] - v["off_b_na_" t[i]])) / 2
      if (g < 0) g = -g
      if (g > 0 && 1e-3 / (g * 1e-9) / 1e6 < r) r = 1e-3 / (g * 1e-9) / 1e6
    }
    printf "leak_na = %g\n", l
    printf "leak_diff_na = %g\n", d
    printf "leak_rdiff_mohm = %g\n", r
  }' raw.txt > figures.txt
for k in vmid_v vmid_power_uw lf_eq_ohm lf_hold_ohm lf_hold_gate_ohm leak_na hold_settle_ns qinj_eq_diff_fc qinj_hold_diff_fc; do
  grep -q "^$k = " figures.txt || fail "no figure $k (see $dir/*.log)"
done
echo "# corner $corner"
cat figures.txt
