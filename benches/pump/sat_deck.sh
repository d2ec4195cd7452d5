#!/usr/bin/env bash
# benches/pump/sat_deck.sh NETLIST HEADER DECK DATA VLO VHI VLOCK [VTOP [CASES]]: writes the pump bench's DC deck of
# saturation margins (benches/pump/README.md, "Saturation margins"). kc_bias (10 uA into iref), kc_cp (up and dn
# both on, so that each leg's operating point is that of a pulse), kc_dac (en low: every unit dumped into the node
# that follows the selected half, as between pulses) and kc_cmp (clock low, inputs at 0.35 V; its bias pin is the
# load of kc_bias's third output), connected as in kc_analog, both filter halves held by ideal sources at the
# control voltage. Operating points at five voltages evenly from VLO to VHI, at VLOCK and at VTOP (V; the top of
# the window over which the bench asks for the margins, VHI unless given; each once), in the cases CASES (a
# space-separated list, all four unless given): c1t16 (csel = 1, trim 16), c0t16 (csel = 0), c1t0 (trim 0: the
# DAC's smallest currents), c1t31 (trim 31: its largest). For each case, voltage and listed device the deck
# appends to DATA one line
#   sat CASE VCTRL_MV BLOCK DEV ROLE VDS VDSAT IDS GM GDS NFIN L_NM
# (VDS source minus drain for a pmos, IDS positive as the device conducts; VDSAT is BSIM-CMG's vdssat; NFIN and
# L_NM the device line's nfin and l in nm, from which `kcmeas sat` takes the device's own mismatch sigma), the
# input of `kcmeas sat` (meas/sub_sat.cpp). The devices are every current source and cascode of kc_cp, kc_bias
# and kc_dac that carries current in the case (the off-side cascodes of csel and the trim segments that are
# switched off are not listed in it); a listed device missing from NETLIST, or one whose line has no plain
# nfin=N and l=Ln, is an error. A stack of 20 nm gates is listed by its drain-end device: a stack is in
# saturation when its drain-end device is (the devices below it are then in series with their gates at the
# same voltage and need no Vdsat of their own), so that device's margin is the stack's.
set -euo pipefail
[ $# -ge 7 ] && [ $# -le 9 ] || { echo "usage: sat_deck.sh NETLIST HEADER DECK DATA VLO VHI VLOCK [VTOP [CASES]]" >&2; exit 2; }
net=$1 header=$2 deck=$3 data=$4 vlo=$5 vhi=$6 vlock=$7 vtop=${8:-$6} cases=${9:-c1t16 c0t16 c1t0 c1t31}
fail() { echo "sat_deck: $*" >&2; exit 1; }
. "$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)/scripts/netlist.sh"
[ -f "$net" ] || fail "no netlist $net"
[ -f "$header" ] || fail "no header $header"
for v in "$vlo" "$vhi" "$vlock" "$vtop"; do [[ "$v" =~ ^0?\.[0-9]+$ ]] || fail "a control voltage '$v' is not a number of volts below 1"; done
awk -v a="$vlo" -v b="$vhi" 'BEGIN { exit !(a < b) }' || fail "VLO $vlo is not below VHI $vhi"
awk -v a="$vlo" -v b="$vhi" -v t="$vtop" 'BEGIN { exit !(a < t && t <= b) }' || fail "VTOP $vtop is not above VLO $vlo and at most VHI $vhi"
for c in $cases; do case $c in c1t16|c0t16|c1t0|c1t31) ;; *) fail "unknown case '$c' (c1t16, c0t16, c1t0, c1t31)" ;; esac; done
[ -n "${cases// /}" ] || fail "no case given"
vdd=$(awk 'BEGIN { IGNORECASE = 1 } /^\.param/ { for (i = 2; i <= NF; i++) { n = split($i, a, "="); if (n == 2 && tolower(a[1]) == "vdd") v = a[2] } } END { print v }' "$header")
[ -n "$vdd" ] || fail "the header $header has no vdd"
for leaf in kc_cp kc_bias kc_dac kc_cmp; do grep -Eiq "^\.subckt +$leaf( |$)" "$net" || fail "the netlist holds no $leaf"; done

# the devices: instance, device, role, the cases it carries current in (all, c1: csel = 1, c0: csel = 0,
# t16: trim 16 or 31 (segment t4), t31: trim 31 only)
devices() {
  cat <<'L'
xcp npsrc source all
xcp npca cascode c1
xcp npcb cascode c0
xcp nnsrc source all
xcp nnca cascode c1
xcp nncb cascode c0
xcp npsr1 source all
xcp npcr1 cascode all
xcp npsr2 source all
xcp npcr2 cascode all
xcp nncr2 cascode all
xcp nnsr2 source all
xcp npsr3 source all
xcp nnsk4 source all
xbias nsr source all
xbias ncr cascode all
xbias nso1 source all
xbias nco1 cascode all
xbias nso2 source all
xbias nco2 cascode all
xbias nso3 source all
xbias nco3 cascode all
xdac nmtb source all
xdac nmt0 source t31
xdac nmt1 source t31
xdac nmt2 source t31
xdac nmt3 source t31
xdac nmt4 source t16
xdac nmnb source all
xdac nmnx source all
xdac nmnbc cascode all
xdac nmnc source all
xdac nmncc cascode all
xdac nmpb source all
xdac nmpx source all
xdac nmpbc cascode all
xdac nmib source all
xdac nmnib source all
xdac nft source all
xdac nqfb source all
L
  local i
  for i in 0 1 2 3 4 5; do
    printf 'xdac nu%sp source all\nxdac nk%sp cascode all\nxdac nu%sn source all\nxdac nk%sn cascode all\n' $i $i $i $i
  done
}
declare -A sub=([xcp]=kc_cp [xbias]=kc_bias [xdac]=kc_dac [xcmp]=kc_cmp)
declare -A map=(
  [xcp]="up=vdd_cp upb=0 dn=vdd_cp dnb=0 csel=csel cselb=cselb lfa=lfa lfb=lfb ibias=ibcp vdd=vdd_cp vss=0"
  [xbias]="iref=iref ibcp=ibcp ibdac=ibdac ibcmp=ibcmp hold=0 holdb=vdd_cp vmid=vmid vdd=vdd_cp vss=0"
  [xdac]="d0=0 d1=0 d2=0 d3=0 d4=0 d5=0 sgn=0 en=0 t0=t0 t1=t1 t2=t2 t3=t3 t4=t4 csel=csel cselb=cselb lfa=lfa lfb=lfb iref=ibdac vdd=vdd_cp vss=0"
  [xcmp]="clk=0 inp=vcm inn=vcm q=cq ib=ibcmp os0=0 os1=0 os2=0 os3=0 os4=vdd_cp oss=0 ls=0 vdd=vdd_cp vss=0"
)
# every device's drain, source, type, nfin and l (nm) as top-level node names, one awk pass a subcircuit:
# "INST DEV DRAIN SOURCE p|n NFIN L_NM" (NFIN or L_NM "?" when the line has no plain nfin=N or l=Ln)
terminals() {
  local x
  for x in xcp xbias xdac; do
    awk -v s="${sub[$x]}" -v x="$x" -v m=" ${map[$x]} " 'BEGIN { IGNORECASE = 1 }
      /^\.subckt/ { on = (tolower($2) == tolower(s)); if (on) { np = 0; delete pn; for (i = 3; i <= NF; i++) pn[tolower($i)] = 1 } next }
      /^\.ends/ { on = 0 }
      function top(t,   r) { t = tolower(t); if (t in pn) { if (match(m, " " t "=[^ ]*")) return substr(m, RSTART + length(t) + 2, RLENGTH - length(t) - 2); return "?" } return x "." t }
      function par(k,   i, v) { for (i = 7; i <= NF; i++) if (tolower($i) ~ ("^" k "=")) { v = substr($i, length(k) + 2); return v } return "" }
      on && /^[nN]/ { nf = par("nfin"); if (nf !~ /^[0-9]+$/ || nf + 0 == 0) nf = "?"
        l = tolower(par("l")); ln = "?"
        if (l ~ /^[0-9]+(\.[0-9]+)?n$/) ln = substr(l, 1, length(l) - 1) + 0
        else if (l ~ /^[0-9.]+e-9$/) ln = substr(l, 1, length(l) - 3) + 0
        printf "%s %s %s %s %s %s %s\n", x, tolower($1), top($2), top($4), ($6 ~ /^pmos/ ? "p" : "n"), nf, ln }' "$net"
  done
}
inst() { netlist_inst "$1" "${sub[$1]}" "${map[$1]}" "$net" "the deck needs a look"; }  # scripts/netlist.sh
declare -A term
while read -r x d nd ns ty nf ln; do term[$x.$d]="$nd $ns $ty $nf $ln"; done < <(terminals)
lines=$(devices)
while read -r x d role cs; do
  [ -n "${term[$x.$d]:-}" ] || fail "no device $d in ${sub[$x]}"
  read -r _ _ _ nf ln <<< "${term[$x.$d]}"
  [ "$nf" != "?" ] && [ "$ln" != "?" ] || fail "device $d in ${sub[$x]}: no plain nfin=N and l=Ln on its line (the deck takes its mismatch sigma from them)"
done <<< "$lines"
# the control voltages: five from VLO to VHI, a quarter of the window apart (the margins are monotonic in the
# control voltage, so each device's smallest is at an end: every device and case of the runs at tt and ss on a
# 20 mV grid, 2026-12-21, within 0.1 mV; benches/pump/README.md), then VLOCK and VTOP (each once, and not if it
# is one of the points before it)
volts=$(awk -v a="$vlo" -v b="$vhi" -v l="$vlock" -v t="$vtop" 'BEGIN { n = 0
  for (k = 0; k < 4; k++) p[n++] = sprintf("%.4f", a + k * (b - a) / 4); p[n++] = sprintf("%.4f", b)
  x[1] = sprintf("%.4f", l); x[2] = sprintf("%.4f", t)
  for (j = 1; j <= 2; j++) { f = 0; for (i = 0; i < n; i++) if (p[i] == x[j]) f = 1; if (!f) p[n++] = x[j] }
  for (i = 0; i < n; i++) printf "%s%s", (i ? " " : ""), p[i]; print "" }')
nv() { [ "$1" = 0 ] && echo 0 || echo "v($1)"; }
{
  echo "* kiloclock-fracn pump bench: saturation margins (benches/pump/sat_deck.sh)"
  echo ".include $header"
  echo ".include $net"
  echo ".param wirescale=1"
  echo ".options rshunt=1e9"
  echo "Vcp vdd_cp 0 {vdd}"
  echo "Vsoc vsoc 0 {vdd}"
  echo "Iref vsoc iref 10u"
  echo ".nodeset v(iref)=0.4"
  echo "Vcs csel 0 {vdd}"
  echo "Vcsb cselb 0 0"
  for i in 0 1 2 3 4; do echo "Vt$i t$i 0 0"; done
  echo "Va lfa 0 0.35"
  echo "Vb lfb 0 0.35"
  echo "Vcm vcm 0 0.35"
  for x in xbias xcp xdac xcmp; do inst $x; done
  echo ".control"
  # the cases in their fixed order; each case sets csel and every trim bit itself, so any subset runs alone
  for c in c1t16 c0t16 c1t0 c1t31; do
    [[ " $cases " == *" $c "* ]] || continue
    case $c in
      c1t16) echo "alter vcs = $vdd"; echo "alter vcsb = 0"; for i in 0 1 2 3; do echo "alter vt$i = 0"; done; echo "alter vt4 = $vdd" ;;
      c0t16) echo "alter vcs = 0"; echo "alter vcsb = $vdd"; for i in 0 1 2 3; do echo "alter vt$i = 0"; done; echo "alter vt4 = $vdd" ;;
      c1t0) echo "alter vcs = $vdd"; echo "alter vcsb = 0"; for i in 0 1 2 3 4; do echo "alter vt$i = 0"; done ;;
      c1t31) echo "alter vcs = $vdd"; echo "alter vcsb = 0"; for i in 0 1 2 3 4; do echo "alter vt$i = $vdd"; done ;;
    esac
    for v in $volts; do
      echo "alter va = $v"; echo "alter vb = $v"; echo "op"
      mv=$(awk -v v="$v" 'BEGIN { printf "%.1f", v * 1000 }')
      while read -r x d role cs; do
        case $cs in
          all) ;; c1) [[ $c == c1* ]] || continue ;; c0) [[ $c == c0* ]] || continue ;;
          t16) [[ $c == *t16 || $c == *t31 ]] || continue ;; t31) [[ $c == *t31 ]] || continue ;;
          *) fail "unknown case set $cs" ;;
        esac
        read -r nd ns ty nf ln <<< "${term[$x.$d]}"
        dv="@n.$x.$d"
        if [ "$ty" = p ]; then echo "let vds_ = $(nv "$ns") - $(nv "$nd")"; echo "let ids_ = -$dv[ids]"
        else echo "let vds_ = $(nv "$nd") - $(nv "$ns")"; echo "let ids_ = $dv[ids]"; fi
        echo "let vsat_ = $dv[vdssat]"; echo "let gm_ = $dv[gm]"; echo "let gds_ = $dv[gds]"
        echo "echo \"sat $c $mv ${sub[$x]} $d $role \$&vds_ \$&vsat_ \$&ids_ \$&gm_ \$&gds_ $nf $ln\" >> $data"
      done <<< "$lines"
    done
  done
  echo ".endc"
  echo ".end"
} > "$deck"
