#!/usr/bin/env bash
# benches/model/ring_noise.sh DIR [BAND VC] | ring_noise.sh CORNER [BAND VC]
#
# The ring's phase noise for the model, an ESTIMATE (ngspice has no periodic noise analysis and its devices
# are silent in transient): the impulse sensitivity function (ISF) from small charge kicks in one transient,
# the device noise from .noise at bias points across the cycle, combined as Hajimiri and Lee do ("Noise
# estimates of kiloclock-fracn", The ring's phase noise, gives the method, its assumptions and the figures).
# Prints the noise keys of the model's fit file on stdout:
#   ring_pn_dbc_hz_1mhz     the 1/f^2 part of the ring's free-running phase noise at 1 MHz offset (dBc/Hz)
#   ring_flicker_corner_hz  the 1/f^3 corner
#   ring_f_noise_ghz        the frequency at which they were made
#   ring_isf_rms, ring_isf_dc  the ISF of a ring node (the tags for the record)
# and the details (the supply node's ISF, qmax, the node capacitance, the ring's power, the shares, the
# checks) in ring_noise/figures.txt of the run folder.
#
# Called with DIR (the model's fit bench): runs in DIR/ring_noise, the header and leaf netlist from
# $SIGNOFF_HEADER / $SIGNOFF_NETLIST, else DIR/header.sp and DIR/netlist.sp; the band from DIR/ring.csv (the
# fit's ring table: the band whose frequency at VC is nearest 4.1 GHz) unless BAND is given; VC 0.35 V (the
# control window's centre, benches/osc/window.sh) unless given.
# Called with a corner (by hand: make ring-noise CORNER=tt): runs in build/model/ring_noise/CORNER, writes the
# header with scripts/header.sh and collects circuits/*.sp; the lock band near 4.1 GHz (tt 8, ss 11,
# ff 6: the band nearest 4.1 GHz at 0.35 V in the oscillator bench's full runs of the 20 nm ring) unless given.
#
# Steps (ring, buffer, divider input stage and wire loads as in the oscillator bench, benches/osc/table.sh):
#  1. pre: a free-running transient (RN_PRE_NS, 7 ns) at RN_TMAX_PS (1 ps: about 240 points a cycle); one
#     cycle after RN_SKIP (16) periods sampled at RN_POINTS (16) phases: every ring node's voltage (bias.csv,
#     kcmeas cycle), the period and p1's swing; the ring's power over 8 periods (kcmeas charge).
#  2. noise: the ring frozen at each bias point (every ring node, p1..p3, op, n1..n3, on and the nmos source
#     rail vsr, forced by a voltage source at its transient value; rshunt 1e10 for the band switches' open
#     foot nodes), .noise with the default sparse solver (KLU breaks .noise) at 1 kHz and 1 GHz with the
#     current into p1's source (then into vsr's) as output, per device: white = the 1 GHz density, flicker
#     coefficient = (S(1 kHz) - S(1 GHz)) * 1 kHz; and an .ac at 1 GHz of p1's source (the others forced): the
#     node's capacitance C(phase). qmax = mean C * p1's swing.
#  3. kicks: RN_KICKS (20) triangular current pulses of 2 ps into p1 at phases (j + 0.5) / RN_KICKS of the
#     cycle, RN_APART (3) periods apart, then RN_KICKS_VSR (10) into vsr (its ISF is nearly flat: the rail is
#     shared by all eight stages); 30 kicks in one transient; charge RN_QFRAC (1%) of qmax each (vsr's
#     RN_QVSR (1) times that). The same deck with the pulses at zero current (the same breakpoints, so the same
#     step control around them) is the unkicked run; the two run side by side.
#  4. kcmeas isf (edges of p1 paired by index, the lasting shift read RN_SETTLE (1) periods or more after the
#     kick, at the last edge before the next), kcmeas ringpn.
# Exit status non-zero on any ngspice or measurement failure.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
. "$root/benches/osc/window.sh"
kcmeas=${KCMEAS:-$root/build/meas/kcmeas}
fail() { echo "ring noise: $*" >&2; exit 1; }
[ $# -ge 1 ] || { echo "usage: ring_noise.sh DIR [BAND VC] | ring_noise.sh CORNER [BAND VC]" >&2; exit 2; }
[ -x "$kcmeas" ] || fail "no $kcmeas: run 'make meas' first"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"

band=${2:-} vc=${3:-$OSC_VMID}
case $1 in
  tt|ss|ff)
    [ ! -d "$1" ] || fail "'$1' is both a corner and a folder here: give a path such as ./$1"
    corner=$1
    top=$root/build/model/ring_noise/$corner
    mkdir -p "$top"
    if [ -n "${SIGNOFF_HEADER:-}" ]; then header=$SIGNOFF_HEADER
    else bash "$root/scripts/header.sh" "$corner" > "$top/header.sp"; header=$top/header.sp; fi
    if [ -n "${SIGNOFF_NETLIST:-}" ]; then netlist=$SIGNOFF_NETLIST
    else
      netlist=$top/netlist.sp; : > "$netlist"
      for leaf in kc_ring kc_buf kc_div; do cat "$root/circuits/$leaf.sp" >> "$netlist"; done
    fi
    if [ -z "$band" ]; then
      case $corner in tt) band=8 ;; ss) band=11 ;; ff) band=6 ;; esac
    fi
    dir=$top
    ;;
  *)
    top=$(cd "$1" && pwd) || fail "no folder $1"
    header=${SIGNOFF_HEADER:-$top/header.sp}
    netlist=${SIGNOFF_NETLIST:-$top/netlist.sp}
    if [ -z "$band" ]; then
      [ -f "$top/ring.csv" ] || fail "no band given and no ring table $top/ring.csv"
      band=$(awk -F, -v v="$vc" 'NR > 1 && ($2 - v) ^ 2 < 1e-12 { d = ($3 - 4.1) ^ 2; if (best == "" || d < best) { best = d; b = $1 } }
        END { if (b != "") print b }' "$top/ring.csv")
      [ -n "$band" ] || fail "the ring table $top/ring.csv has no row at vc = $vc"
    fi
    dir=$top/ring_noise
    ;;
esac
[ -f "$header" ] || fail "no header $header"
[ -f "$netlist" ] || fail "no netlist $netlist"
[[ "$band" =~ ^[0-9]+$ ]] && [ "$band" -le 15 ] || fail "band must be 0..15, got '$band'"
mkdir -p "$dir"
cd "$dir"
if [ -z "${SIGNOFF_DIR:-}" ] && [ -z "${SPICE_USERINIT_DIR:-}" ]; then
  : "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
  bash "$root/scripts/spiceinit.sh" > .spiceinit
  export SPICE_USERINIT_DIR=$dir
fi
vdd=$(sed -n 's/^\.param vdd *= *\([0-9.]*\).*/\1/p' "$header" | tail -n 1)
[ -n "$vdd" ] || fail "the header $header sets no vdd"
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# constants of the method (Noise estimates of kiloclock-fracn, Method)
pre_ns=${RN_PRE_NS:-7} tmax=${RN_TMAX_PS:-1} skip=${RN_SKIP:-16} points=${RN_POINTS:-16}
nk=${RN_KICKS:-20} nv=${RN_KICKS_VSR:-10} apart=${RN_APART:-3} settle=${RN_SETTLE:-1} qfrac=${RN_QFRAC:-0.01}
qvsr=${RN_QVSR:-1}

# sim NAME: ngspice on NAME.sp, fatal on any failure; a KLU deck that fails runs once more with the sparse
# solver (klu off its .options line; the first log kept as NAME.log.klu), as the fit's decks do
sim() {
  sim_once "$1" 2> "$1.klu.err" && { rm -f "$1.klu.err"; return 0; }
  grep -Eq '^\.options .* klu( |$)' "$1.sp" || { cat "$1.klu.err" >&2; return 1; }
  mv "$1.log" "$1.log.klu"; rm -f "$1.klu.err"
  sed -i -E 's/^(\.options .*) klu( |$)/\1\2/' "$1.sp"
  sim_once "$1"
}
sim_once() {
  ngspice -b "$1.sp" > "$1.log" 2>&1 || { echo "ring noise: ngspice failed on $dir/$1.sp (see $1.log)" >&2; return 1; }
  if grep -Eiq 'aborted|timestep too small|^error|error:|unable to find|unknown (model|subckt)|no such vector|could not find' "$1.log"; then
    echo "ring noise: ngspice failed on $dir/$1.sp: $(grep -Ei 'aborted|timestep too small|^error|error:|unable to find|unknown (model|subckt)|no such vector|could not find' "$1.log" | head -n 1)" >&2
    return 1
  fi
}
fig() { local v; v=$(sed -n "s/^$2 = //p" "$1" | head -n 1); [ -n "$v" ] || fail "no figure $2 in $dir/$1"; echo "$v"; }

bash "$root/benches/osc/div_front.sh" "$netlist" > front.sp || fail "no divider input stage"
bit() { [ $(( (band >> $1) & 1 )) = 1 ] && echo "{vdd}" || echo 0; }
cat > common.inc <<END
* ring, buffer, divider input stage, loads (benches/model/ring_noise.sh): band $band, vca = vcb = $vc V
.include $header
.include $netlist
.include $dir/front.sp
.param wirescale=${KC_WIRESCALE:-1}
Vs_ring vdd_ring 0 {vdd}
Vs_buf vdd_buf 0 {vdd}
Vs_div vdd_div 0 {vdd}
Vvca vca 0 $vc
Vvcb vcb 0 $vc
Vb0 b0 0 $(bit 0)
Vb1 b1 0 $(bit 1)
Vb2 b2 0 $(bit 2)
Vb3 b3 0 $(bit 3)
xring vca vcb b0 b1 b2 b3 op on vdd_ring 0 kc_ring
* kc_buf's enable tied off (0 V): the ring sees the same load (the buffer's input inverters and the gates they
* drive do not depend on en), and with en low the gate's flops are held cleared (clr = not (en or kk); kk is 0 at
* every frozen point, since the clock-alive detector charges only on a clock edge), so every frozen operating point
* below has one solution. With en tied on the flops' held latches are bistable at a frozen clock, and the frozen
* points' operating point at ff failed (NaN on every node; the model bench at ff, main at eec13a7, 2026-12-22).
Voe oe 0 0
xbuf op on oe out vdd_buf 0 kc_buf
xdiv op on vdd_div 0 kc_div_front
Cw_op op 0 {0.15f*wirescale*cspread}
Cw_on on 0 {0.15f*wirescale*cspread}
Cload out 0 {50f+0.15f*wirescale*cspread}
END
# the ring's nodes (kc_ring's header: stages p1..p4 = op, n1..n4 = on, the nmos source rail vsr)
rnodes="p1 p2 p3 op n1 n2 n3 on vsr"
vec() { case $1 in op|on) echo "v($1)" ;; *) echo "v(xring.$1)" ;; esac; }
net() { case $1 in op|on) echo "$1" ;; *) echo "xring.$1" ;; esac; }
cols=$(for n in $rnodes; do printf '%s,' "$(vec $n)"; done); cols=${cols%,}

# ---- 1. the free-running ring
cat > pre.sp <<END
* ring noise: free-running ring, band $band, vc $vc V
.include $dir/common.inc
.ic v(op)={vdd} v(on)=0
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p ${pre_ns}n 0 ${tmax}p
wrdata $dir/pre.txt $(for n in $rnodes; do printf '%s ' "$(vec $n)"; done) i(vs_ring)
.endc
.end
END
sim pre || exit 1
"$kcmeas" cycle --wave pre.txt --ref 'v(xring.p1)' --vth "$half" --skip "$skip" --points "$points" \
  --cols "$cols" --out bias.csv > cycle.fig || fail "kcmeas cycle failed on $dir/pre.txt"
period_ps=$(fig cycle.fig period_ps); fghz=$(fig cycle.fig freq_ghz)
swing=$(awk -v a="$(fig cycle.fig ref_vmin)" -v b="$(fig cycle.fig ref_vmax)" 'BEGIN { printf "%.6f", b - a }')
t0=$("$kcmeas" edge --wave pre.txt --sig 'v(xring.p1)' --vth "$half" --nth $((skip + 1)) | sed -n 's/^edge_s = //p')
[ -n "$t0" ] || fail "no edge $((skip + 1)) of p1 in $dir/pre.txt"
"$kcmeas" charge --wave pre.txt --current 'i(vs_ring)' --t0 "$t0" --period "${period_ps}e-12" --periods 8 > power.fig \
  || fail "kcmeas charge failed on $dir/pre.txt"
p_ring_uw=$(awk -v q="$(fig power.fig charge_fc)" -v t="$period_ps" -v v="$vdd" 'BEGIN { printf "%.4g", -q * 1e-15 / (t * 1e-12) * v * 1e6 }')

# ---- 2. the frozen ring at each bias point: .noise per device, .ac for p1's capacitance
# devices whose drain or source is p1 (all eight stage nodes act alike: mult 8) and the footers (mult 1):
# those between vsr, or a footer stack's internal node vsr_* (kc_ring's footers are series stacks of 20 nm
# gates), and a node that is not a ring node, from kc_ring's own lines in the netlist
devs=$(awk 'BEGIN { IGNORECASE = 1 }
  /^\.subckt +kc_ring( |$)/ { on = 1; next } on && /^\.ends/ { on = 0 }
  on && /^N/ { d = tolower($2); s = tolower($4); n = tolower($1)
    ring = "^(p[1-4]|n[1-4]|op|on)$"; foot = "^vsr(_[a-z0-9_]+)?$"
    if (d == "p1" || s == "p1") print n, d, s, 8
    else if ((d ~ foot && s !~ ring) || (s ~ foot && d !~ ring)) print n, "vsr", "vss", 1 }' "$netlist")
[ "$(wc -l <<< "$devs")" -ge 4 ] || fail "found too few of kc_ring's devices at p1 and vsr"
# a rail has no ISF ('-'); so has a footer segment's own node f<k> (kc_ring: vsr -- footer -- f<k> -- switch
# -- vss), which reaches vss through its switch (on: a few hundred Ohm; off: the device carries no current).
# A footer is listed as between vsr and a rail whatever its own nodes: a stack's internal node vsr_* is not
# held, and .noise gives each stacked device's noise as it reaches vsr's forcing source, so vsr's ISF weighs it
node_of() { case $1 in vdd|vss|0|f[0-9]) echo "-" ;; *) echo "$1" ;; esac; }
{
  echo "* ring noise: the ring frozen at $points bias points of its cycle (band $band, vc $vc V)"
  echo ".include $dir/common.inc"
  for n in $rnodes; do
    echo "Vf_$n $(net $n) 0 dc 0"
    echo "Hs_$n s_$n 0 Vf_$n 1"
    echo "Rs_$n s_$n 0 1meg"
  done
  echo "Vdum xin 0 dc 0 ac 1"
  echo "Rdum xin 0 1k"
  echo ".options rshunt=1e10 sparse"
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "option numdgt=12"
  p1vecs=$(awk '$2 == "p1" || $3 == "p1" { printf "onoise_n.xring.%s ", $1 }' <<< "$devs")
  vsrvecs=$(awk '$4 == 1 { printf "onoise_n.xring.%s ", $1 }' <<< "$devs")
  sed 1d bias.csv | while IFS=, read -r k ph rest; do
    i=0
    for v in ${rest//,/ }; do
      n=$(cut -d' ' -f$((i + 1)) <<< "$rnodes")
      echo "alter @vf_$n[dc] = $v"
      i=$((i + 1))
    done
    # each noise run makes the plots noise1 (densities) and noise2 (integrals), counted from 1 after destroy
    echo "noise v(s_p1) vdum lin 2 1e3 1e9 1"
    echo "setplot noise1"
    echo "wrdata $dir/noise_p1_$k.txt $p1vecs"
    echo "destroy all"
    echo "noise v(s_vsr) vdum lin 2 1e3 1e9 1"
    echo "setplot noise1"
    echo "wrdata $dir/noise_vsr_$k.txt $vsrvecs"
    echo "destroy all"
    echo "alter @vf_p1[acmag] = 1"
    echo "ac lin 1 1e9 1e9"
    echo "let cnode = -imag(i(vf_p1)) / (2 * pi * 1e9)"
    echo "print cnode"
    echo "alter @vf_p1[acmag] = 0"
    echo "destroy all"
  done
  echo ".endc"
  echo ".end"
} > frozen.sp
sim frozen || exit 1
# per bias point: C(phase) and each device's white density (1 GHz) and flicker coefficient ((S(1k) - S(1G)) 1k)
grep -E '^cnode = ' frozen.log | awk '{ print $3 }' > cnode.txt
[ "$(wc -l < cnode.txt)" = "$points" ] || fail "the frozen deck printed $(wc -l < cnode.txt) node capacitances, need $points"
cnode_ff=$(awk '{ s += $1 } END { printf "%.6g", s / NR * 1e15 }' cnode.txt)
qmax_fc=$(awk -v c="$cnode_ff" -v s="$swing" 'BEGIN { printf "%.6g", c * s }')
{
  echo "device,dnode,snode,mult,phase,white_a2_hz,flicker_a2"
  sed 1d bias.csv | while IFS=, read -r k ph rest; do
    while read -r n d s m; do
      if [ "$m" = 8 ]; then f=noise_p1_$k.txt; else f=noise_vsr_$k.txt; fi
      # wrdata with wr_singlescale: frequency, then the vectors in order; onoise_* are densities in A/sqrt(Hz)
      awk -v want="onoise_n.xring.$n" -v dev="$n" -v dn="$(node_of "$d")" -v sn="$(node_of "$s")" -v m="$m" -v ph="$ph" '
        NR == 1 { for (i = 1; i <= NF; i++) if ($i == want) c = i; next }
        { v[NR - 1] = $c; f[NR - 1] = $1 }
        END { if (!c || f[1] != 1e3 && f[1] != 1000) { print "bad noise file" > "/dev/stderr"; exit 1 }
              w = v[2] ^ 2; fl = (v[1] ^ 2 - w) * 1e3; if (fl < 0) fl = 0
              printf "%s,%s,%s,%s,%s,%.6e,%.6e\n", dev, dn, sn, m, ph, w, fl }' "$f" || exit 1
    done <<< "$devs"
  done
} > noise.csv || fail "cannot read the frozen deck's noise files"

# ---- 3. the kicks: p1 first, then vsr, each kick RN_APART periods after the last
q_fc=$(awk -v q="$qmax_fc" -v f="$qfrac" 'BEGIN { printf "%.6g", q * f }')
awk -v t0="$t0" -v T="${period_ps}e-12" -v nk="$nk" -v nv="$nv" -v ap="$apart" -v q="$q_fc" -v qv="$qvsr" 'BEGIN {
  print "t_s,node,q_fc"
  for (j = 0; j < nk + nv; j++) {
    if (j < nk) { node = "p1"; ph = (j + 0.5) / nk } else { node = "vsr"; ph = (j - nk + 0.5) / nv }
    printf "%.9e,%s,%.6g\n", t0 + (4 + j * ap + ph) * T, node, node == "p1" ? q : q * qv
  } }' > kicks.csv
tstop_ns=$(awk -v t0="$t0" -v T="${period_ps}e-12" -v n="$((nk + nv))" -v ap="$apart" 'BEGIN { printf "%.4f", (t0 + (4 + n * ap + 1) * T) * 1e9 }')
pwl() {  # pwl NODE SCALE: triangular pulses of 2 ps, charge q (peak q / 1 ps), at NODE's kick times
  awk -F, -v node="$1" -v s="$2" 'NR > 1 && $2 == node { t = $1; i = s * $3 * 1e-15 / 1e-12
    printf " %.9e 0 %.9e %.6e %.9e 0", t, t + 1e-12, i, t + 2e-12 }' kicks.csv
}
for run in kicked unkicked; do
  s=1; [ $run = unkicked ] && s=0
  cat > $run.sp <<END
* ring noise: $run run ($nk kicks into p1, then $nv into vsr; the unkicked run has the same pulses at zero)
.include $dir/common.inc
Ik_p1 0 xring.p1 PWL(0 0$(pwl p1 $s))
Ik_vsr 0 xring.vsr PWL(0 0$(pwl vsr $s))
.ic v(op)={vdd} v(on)=0
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p ${tstop_ns}n 0 ${tmax}p
wrdata $dir/$run.txt v(xring.p1)
.endc
.end
END
done
( sim kicked && touch kicked.ok ) & ( sim unkicked && touch unkicked.ok ) & wait
[ -f kicked.ok ] && [ -f unkicked.ok ] || fail "a kick run failed"
rm -f kicked.ok unkicked.ok

# ---- 4. the ISF and the phase noise
"$kcmeas" isf --kicked kicked.txt --unkicked unkicked.txt --sig 'v(xring.p1)' --vth "$half" --kicks kicks.csv \
  --qmax-fc "$qmax_fc" --settle "$settle" --out isf.csv > isf.fig || fail "kcmeas isf failed"
"$kcmeas" ringpn --isf isf.csv --noise noise.csv --qmax-fc "$qmax_fc" --df 1e6 > ringpn.fig || fail "kcmeas ringpn failed"
{
  echo "# ring noise estimate (benches/model/ring_noise.sh), band $band, vc $vc V, folder $dir"
  cat isf.fig ringpn.fig
  echo "freq_ghz = $fghz"
  echo "p1_swing_v = $swing"
  echo "cnode_p1_ff = $cnode_ff"
  echo "qmax_fc = $qmax_fc"
  echo "kick_q_fc = $q_fc"
  echo "p_ring_uw = $p_ring_uw"
  echo "band = $band"
  echo "vc_v = $vc"
} > figures.txt
echo "ring_pn_dbc_hz_1mhz = $(fig ringpn.fig ring_pn_dbc_hz_1mhz)"
echo "ring_flicker_corner_hz = $(fig ringpn.fig ring_flicker_corner_hz)"
echo "ring_f_noise_ghz = $fghz"
echo "ring_isf_rms = $(fig isf.fig isf_rms_p1)"
echo "ring_isf_dc = $(fig isf.fig isf_dc_p1)"
