#!/usr/bin/env bash
# benches/loop/run.sh [CORNER]: the whole loop of kiloclock-fracn in ngspice, every analog block as
# transistors (kc_analog over the leaves in circuits/), the logic (logic/kc_logic.sv, Verilated) co-simulated
# through XSPICE d_cosim, fractional word 16.4 (4.1 GHz from 250 MHz).
#
# Under the sign-off command it is a command bench: it reads the corner from SIGNOFF_CORNER, the kit's models,
# temperature and corner parameters from $SIGNOFF_HEADER and the leaf blocks from $SIGNOFF_NETLIST, and works in
# $SIGNOFF_DIR. Run by hand (make loop CORNER=tt) it writes the same header with scripts/header.sh and
# collects the leaves from circuits/ itself, in build/loop/CORNER/.
#
# Steps, all counted, none timed:
#  1. Preset. The band code for the corner comes from the table below (from the oscillator bench). Two
#     open-loop runs of the same ring, buffer and divider at two control voltages give the control voltage V0
#     for 4.1 GHz by the secant rule (repeated to 200 ppm); a longer run at V0 gives the divider's settled edges,
#     and a last one stops mid-period after them for a snapshot of every node of ring, buffer and divider,
#     from which the loop starts.
#  2. The loop. Filter nodes preset to V0; DAC trim preset to 16 (nominal); a reference rising edge comes
#     20 ps before the divider's first modulated edge (R3, logic/README.md), so the loop starts locked in frequency
#     with a 20 ps phase error (divider late); the three reference edges before it meet the reset cycles. It
#     runs KC_CYCLES reference cycles (40 unless set) from its first reference edge.
#  3. Figures: build/meas/kcmeas loop over the last 20 reference cycles: locked (criterion in README.md),
#     spe_mean_ps, phase_final_ps and the power of each budget line.
#
# KC_BEHAVIOURAL=1 (or a list such as "ring pfd") swaps behavioural blocks from circuits/behavioural/ in for
# the transistor ones: a development aid, refused under the sign-off command. The divider and the filter are
# always the real ones.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
corner=${SIGNOFF_CORNER:-${1:-tt}}
cycles=${KC_CYCLES:-40}
behavioural=${KC_BEHAVIOURAL:-}
kcmeas=$root/build/meas/kcmeas
logic_so=$root/build/logic/kc_logic.so
fail() { echo "loop bench: $*" >&2; exit 1; }

[ -x "$kcmeas" ] || fail "no $kcmeas: run 'make build' first"
[ -f "$logic_so" ] || fail "no $logic_so: run 'make build' first"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"

if [ -n "${SIGNOFF_DIR:-}" ]; then
  [ -z "$behavioural" ] || fail "behavioural blocks are never signed off"
  dir=$SIGNOFF_DIR
else
  dir=$root/build/loop/$corner${behavioural:+-behavioural}
  mkdir -p "$dir"
  export SPICE_USERINIT_DIR=$root/build/spice
  [ -f "$SPICE_USERINIT_DIR/.spiceinit" ] || fail "no $SPICE_USERINIT_DIR/.spiceinit: run 'make spiceinit'"
fi
cd "$dir"
rm -f kc_logic.so; cp "$logic_so" kc_logic.so    # a copy: a rebuild during the run must not touch the library ngspice has loaded

# ---- header: models, temperature, vdd, rspread, cspread
if [ -n "${SIGNOFF_HEADER:-}" ]; then
  header=$SIGNOFF_HEADER
else
  bash "$root/scripts/header.sh" "$corner" > header.sp
  header=$dir/header.sp
fi
vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\).*/\1/p' "$header" | tail -n 1)
[ -n "$vdd" ] || fail "the header $header sets no vdd"

# ---- netlist of the leaf blocks
leaves="kc_pfd kc_cp kc_dac kc_lf kc_ring kc_div kc_cmp kc_bias kc_buf"
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
  netlist=$SIGNOFF_NETLIST
else
  netlist=$dir/netlist.sp
  : > "$netlist"
  for leaf in $leaves; do
    short=${leaf#kc_}
    src=$root/circuits/$leaf.sp
    if [ "$behavioural" = 1 ] || [[ " $behavioural " == *" $short "* ]]; then
      # kc_lf is R and C only; the divider has no behavioural stand-in (docs/failures/two-cosim-libraries.md)
      case $leaf in kc_lf|kc_div) ;; *) src=$root/circuits/behavioural/$leaf.sp ;; esac
    fi
    [ -f "$src" ] || fail "no $src"
    cat "$src" >> "$netlist"
  done
fi

# ---- corner presets: the band whose 0.35 V point is nearest 4.1 GHz (oscillator bench), two control voltages about it
case $corner in
  tt) band=11 va=0.33 vb=0.37 ;;   # 4.100 GHz at 0.35 V (make osc CORNER=tt)
  ss) band=14 va=0.33 vb=0.37 ;;   # 4.063 GHz at 0.35 V (make osc CORNER=ss, quick set)
  ff) band=4  va=0.33 vb=0.37 ;;   # 4.095 GHz at 0.35 V (make osc CORNER=ff)
  *) fail "unknown corner $corner" ;;
esac
[ -z "${KC_BAND:-}" ] || band=$KC_BAND
nint=16 frac=26214 trim=16           # 16 + 26214/65536 = 16.39999 -> 4.0999985 GHz
pe0=20e-12                           # the phase error the loop starts from (divider late), at R3
icp=100e-6                           # the pump's design current (kc_cp), for the reset cycles' charge
fref=250e6
ftarget=$(awk -v n=$nint -v f=$frac -v r=$fref 'BEGIN { printf "%.9e", (n + f / 65536) * r }')
bit() { echo $(( ($1 >> $2) & 1 )); }
vth=$(awk -v v=$vdd 'BEGIN { print v / 2 }')

# Start: an operating point, then the transient. The divider's TSPC nodes have no DC path with the clock still
# (docs/failures/div-no-dc-operating-point.md), so the decks carry rshunt = 1e10 Ohm on every node (70 pA at
# 0.7 V: 0.07 fC in the longest hold of a dynamic node, 1 ns). Held at the operating point: the filter's nodes at
# their preset (.ic); in the preset runs the ring's outputs apart (op high, on low) so that it starts at once;
# in the loop ring, buffer and divider at a snapshot of the last preset run (below), and the PFD's two
# flip-flops in their reset state. Bias, pump and DAC then start at their DC bias, not from 0 V
# (docs/failures/loop-bias-from-zero.md).
ring_kick_pre="v(op)={vdd} v(on)=0"

# The logic, Verilated, through d_cosim: one input vector and one output vector, MSB first (logic/README.md).
# Its constant inputs come through adc_bridges from DC sources (d_pullup and d_pulldown gave the logic its
# inputs only 1 ns into the run: docs/failures/loop-logic-inputs-late.md). The preset runs hold the same block
# in reset, so that ring and divider start exactly as in the loop.
logic_block() {  # logic_block RST_SOURCE CMP_NODE
  echo "* the logic (kc_logic through d_cosim), its reset and its bridges"
  echo "Vrst rstv 0 $1"
  echo "Vl_hi v_hi 0 {vdd}"
  echo "Vl_lo v_lo 0 0"
  echo "Ain [divo rstv $2 v_hi v_lo] [l_clk l_rst l_q l_hi l_lo] lg_in"
  const() { [ "$(bit "$1" "$2")" = 1 ] && echo l_hi || echo l_lo; }
  local ins="l_hi" k n outs louts                                 # din[33] cancel_en
  for k in $(seq 15 -1 0); do ins="$ins $(const $frac $k)"; done   # din[32:17] frac
  for k in 4 3 2 1 0; do ins="$ins $(const $nint $k)"; done        # din[16:12] nint
  for k in 4 3 2 1 0; do ins="$ins $(const $trim $k)"; done        # din[11:7] trim preset
  for k in 3 2 1 0; do ins="$ins $(const $band $k)"; done          # din[6:3] band preset
  ins="$ins l_q l_rst l_clk"                                       # din[2:0]
  outs="t4 t3 t2 t1 t0 b3 b2 b1 b0 cselb csel sgn d5 d4 d3 d2 d1 d0 m4 m3 m2 m1 m0"
  louts=$(for n in $outs; do printf 'l_%s ' "$n"; done)
  echo "Alogic [$ins] [$louts] lg_logic"
  echo "Aout [$louts] [$outs] lg_out"
  echo ".model lg_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)"
  echo ".model lg_logic d_cosim simulation=\"./kc_logic.so\" delay=10p"
  echo ".model lg_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)"
}

# ---- step 1: open-loop preset runs
prerun() {  # prerun NAME VC TSTOP [snap]: ring, buffer and divider at vcb = VC and vca = VC - dva (dva is 0 but
            # for the last two runs), the logic held in reset (m = nint, the preset band); writes pre_NAME.txt
            # (v(op), v(divo); every vector with snap) and, but for snap, freq_ghz in pre_NAME.fig
  local name=$1 vc=$2 vca
  vca=$(awk -v v=$2 -v d=$dva 'BEGIN { printf "%.6f", v - d }')
  {
    echo "* loop bench preset run $name at vc = $vc, corner $corner"
    echo ".include $header"
    echo ".include $netlist"
    echo ".param wirescale=${KC_WIRESCALE:-1}"
    echo "Vring vdd_ring 0 {vdd}"
    echo "Vdiv vdd_div 0 {vdd}"
    echo "Vbuf vdd_buf 0 {vdd}"
    echo "Vvca vca 0 $vca"
    echo "Vvcb vcb 0 $vc"
    logic_block 0 v_lo
    echo "xring vca vcb b0 b1 b2 b3 op on vdd_ring 0 kc_ring"
    echo "xdiv op on m0 m1 m2 m3 m4 divo en vdd_div 0 kc_div"
    echo "xbuf op on out vdd_buf 0 kc_buf"
    echo "Cload out 0 10f"
    echo "Cw_op op 0 {0.15f*wirescale*cspread}"
    echo "Cw_on on 0 {0.15f*wirescale*cspread}"
    echo ".ic $ring_kick_pre"
    echo ".options method=trap rshunt=1e10"
    echo ".tran 1p $3"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option numdgt=12"
    echo "run"
    if [ "${4:-}" = snap ]; then echo "wrdata $dir/pre_$name.txt all"; else echo "wrdata $dir/pre_$name.txt v(op) v(divo)"; fi
    echo ".endc"
    echo ".end"
  } > "pre_$name.sp"
  ngspice -b "pre_$name.sp" > "pre_$name.log" 2>&1 || fail "ngspice failed on pre_$name.sp (see $dir/pre_$name.log)"
  if grep -Eiq 'aborted|timestep too small|^error' "pre_$name.log"; then fail "ngspice aborted pre_$name.sp (see $dir/pre_$name.log)"; fi
  [ "${4:-}" = snap ] || "$kcmeas" freq --wave "pre_$name.txt" --sig 'v(op)' --vth "$vth" --skip 6 --cycles 16 > "pre_$name.fig"
}
edge_after() {  # edge_after WAVE TIME N: the time of the Nth rising edge of divo after TIME
  "$kcmeas" edge --wave "$1" --sig 'v(divo)' --vth "$vth" --after "$2" --nth "$3" | sed -n 's/^edge_s = //p'
}
figure() { sed -n "s/^$1 = //p" "$2" | head -n 1; }

dva=0
# Secant search on 9 ns runs until the ring is within 200 ppm of 4.1 GHz (at most five runs).
prerun a "$va" 9n; fa=$(figure freq_ghz pre_a.fig)
prerun b "$vb" 9n; fb=$(figure freq_ghz pre_b.fig)
log="f($va) = $fa GHz, f($vb) = $fb GHz"
for step in c d e f g; do
  v0=$(awk -v a=$va -v b=$vb -v fa=$fa -v fb=$fb -v ft=$ftarget 'BEGIN {
    if (fb == fa) exit 1; v = b + (ft / 1e9 - fb) * (b - a) / (fb - fa); printf "%.5f", v }') \
    || fail "the ring's frequency does not move with its control voltage ($fa, $fb GHz)"
  awk -v v=$v0 'BEGIN { exit !(v > 0.1 && v < 0.6) }' || fail "the preset search left the control range: V0 = $v0 V ($log)"
  prerun $step "$v0" 9n; f0=$(figure freq_ghz pre_$step.fig)
  log="$log, f($v0) = $f0 GHz"
  awk -v f=$f0 -v ft=$ftarget 'BEGIN { e = f * 1e9 / ft - 1; exit !(e < 2e-4 && e > -2e-4) }' && break
  va=$vb fa=$fb vb=$v0 fb=$f0
done
# The divider's start from the operating point can give a few irregular edges (seen at ss), which would meet
# no reference edge. So the loop starts from a snapshot of ring, buffer and divider taken mid-period after
# the divider has settled: Rs, the first divider edge after 5 ns of a 26 ns run at V0 (logic held in reset,
# m = nint), must begin three regular intervals of nint VCO periods; the snapshot is taken 1.5 ns after Rs
# (divo low) by a second run that stops there. In the loop, time 0 is the snapshot's instant.
# The three reset cycles R0..R2 (m = nint, no cancellation yet) meet their reference edges late by 20 ps +
# (3 - k) (x) Tvco: the pump puts Icp (3 pe0 + 6 x Tvco) into half a (csel = 1 in reset) before the first
# modulated edge. Half a starts that much lower, dva = Q / (C1h + C2h), so that after those pulses both halves
# stand at V0 and the loop starts with the 20 ps phase error alone (docs/failures/loop-slow-start-tail.md).
c1h=$(sed -n 's/^C1a za vss {\([0-9.]*\)p\*cspread}$/\1/p' "$root/circuits/kc_lf.sp")
c2h=$(sed -n 's/^C2a lfa vss {\([0-9.]*\)p\*cspread}$/\1/p' "$root/circuits/kc_lf.sp")
cspread=$(sed -n 's/^\.param cspread=\([0-9.]*\).*/\1/p' "$header" | tail -n 1)
[ -n "$c1h" ] && [ -n "$c2h" ] && [ -n "$cspread" ] || fail "cannot read C1h, C2h (circuits/kc_lf.sp) or cspread (header)"
dva=$(awk -v f=$f0 -v x=$frac -v c1=$c1h -v c2=$c2h -v cs=$cspread -v i=$icp -v p=$pe0 'BEGIN {
  q = i * (3 * p + 6 * (x / 65536) / (f * 1e9)); printf "%.6f", q / ((c1 + c2) * 1e-12 * cs) }')
prerun r3 "$v0" 26n; fc=$(figure freq_ghz pre_r3.fig)
rs=$(edge_after pre_r3.txt 5e-9 1); r1=$(edge_after pre_r3.txt 5e-9 2); r4=$(edge_after pre_r3.txt 5e-9 5)
[ -n "$rs" ] && [ -n "$r1" ] && [ -n "$r4" ] || fail "fewer than five divider edges after 5 ns in the preset run"
awk -v a=$rs -v b=$r1 -v d=$r4 -v n=$nint -v f=$fc 'BEGIN { t = n / (f * 1e9); exit !((b - a) / t > 0.99 && (b - a) / t < 1.01 && (d - b) / (3 * t) > 0.99 && (d - b) / (3 * t) < 1.01) }' \
  || fail "the divider's intervals after 5 ns are not nint VCO periods (edges $rs, $r1, $r4 s)"
tsnap=$(awk -v t=$rs 'BEGIN { printf "%.6e", t + 1.5e-9 }')
prerun snap "$v0" "$tsnap" snap
# .ic for every node of ring, buffer and divider (the loop's xa.xring, xa.xbuf, xa.xdiv) and the nets between
# them, at the snapshot's last time point
snap_ic=$(awk 'NR == 1 { for (i = 1; i <= NF; i++) name[i] = $i; next } { for (i = 1; i <= NF; i++) last[i] = $i }
  END { for (i = 2; i <= NF; i++) { n = name[i]; if (n ~ /#/ || n == "time") continue
          if (n ~ /^x(ring|div|buf)\./) m = "xa." n; else if (n == "op" || n == "on" || n == "en") m = "xa." n
          else if (n == "divo" || n == "out") m = n; else continue
          printf "v(%s)=%s ", m, last[i] } }' pre_snap.txt)
[ -n "$snap_ic" ] || fail "the snapshot run gave no node voltages"
v0a=$(awk -v v=$v0 -v d=$dva 'BEGIN { printf "%.6f", v - d }')
t0=$(awk -v a=$r1 -v s=$tsnap 'BEGIN { printf "%.6e", a - s }')     # R0 in the loop's time
t3=$(awk -v a=$r4 -v s=$tsnap 'BEGIN { printf "%.6e", a - s }')     # R3 in the loop's time
echo "preset: band $band, $log; V0 = $v0 V (half a $v0a V), f(V0) = $fc GHz; snapshot at $tsnap s of the preset run; loop divider edges R0 at $t0 s, R3 at $t3 s" > preset.txt

# ---- step 2: the loop
# The logic's reset lifts 300 ps before R0 (divo is low from the snapshot until R0). The reference edge
# that meets R3 (the first modulated divider edge) comes pe0 = 20 ps before it; three reference
# edges come before that one, meeting R0..R2 (m = nint, no cancellation yet), and none before those: the
# reference is held low until a quarter period before its first edge.
trst=$(awk -v t=$t0 'BEGIN { printf "%.6e", t - 300e-12 }')
tref1=$(awk -v t=$t3 -v p=$pe0 'BEGIN { printf "%.6e", t - p - 3 * 4e-9 }')
awk -v r=$trst -v t=$tref1 'BEGIN { exit !(r > 0.3e-9 && t - 1e-9 > 0.1e-9) }' \
  || fail "no room for the reset and three reference edges before R3 (R0 $t0 s, R3 $t3 s)"
tstop=$(awk -v t=$tref1 -v n=$cycles 'BEGIN { printf "%.6e", t + n * 4e-9 + 0.5e-9 }')
{
  echo "* kiloclock-fracn whole loop, corner $corner, fractional word 16.4, $cycles reference cycles"
  echo ".include $header"
  echo ".include $netlist"
  echo ".include $root/circuits/kc_analog.sp"
  echo ".param wirescale=${KC_WIRESCALE:-1}"
  echo "* supplies, one a budget line"
  for s in ring div buf cp pfd; do echo "Vs_$s vdd_$s 0 {vdd}"; done
  echo "* the SoC's 10 uA bias current, drawn from the pump's line"
  echo "Iiref vdd_cp iref 10u"
  echo "* the reference clock from the SoC, 250 MHz, rising through vdd/2 at $tref1 s + k * 4 ns: a smooth edge (tanh of a"
  echo "* sine, about 45 ps from 10 to 90%) with no corners (docs/failures/loop-pulse-corner-timestep.md)"
  echo "Bref ref 0 V = (time > $tref1 - 1n ? {vdd}*0.5*(1 + tanh(30*sin(6.283185307179586*250e6*(time - $tref1)))) : 0)"
  echo "xa ref iref m0 m1 m2 m3 m4 d0 d1 d2 d3 d4 d5 sgn csel cselb b0 b1 b2 b3 t0 t1 t2 t3 t4"
  echo "+ divo q out vdd_ring vdd_div vdd_buf vdd_cp vdd_pfd 0 kc_analog"
  echo "Cload out 0 10f"
  for n in m0 m1 m2 m3 m4 d0 d1 d2 d3 d4 d5 sgn csel cselb b0 b1 b2 b3 t0 t1 t2 t3 t4 divo q out; do
    echo "Cw_$n $n 0 {0.15f*wirescale*cspread}"
  done
  logic_block "PWL(0 0 $trst 0 {$trst + 10p} {vdd})" q
  echo "* preset filter: half b and its tap at V0, half a and its tap lower by dva (the reset cycles' charge)"
  echo ".ic v(xa.lfa)=$v0a v(xa.lfb)=$v0 v(xa.xlf.za)=$v0a v(xa.xlf.zb)=$v0 v(xa.cala)=$v0a v(xa.calb)=$v0"
  echo "* the snapshot of ring, buffer and divider, and the PFD's flip-flops in reset"
  echo ".ic $snap_ic"
  # the transistor PFD's flip-flop nodes (kc_pfd's header); the behavioural PFD has none
  if grep -Eq '[[:space:]]yu[[:space:]]' "$netlist"; then echo ".ic v(xa.xpfd.yu)={vdd} v(xa.xpfd.yd)={vdd}"; fi
  echo ".options method=trap rshunt=1e10"
  echo ".tran 1p $tstop"
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "option numdgt=12"
  echo "run"
  echo "wrdata $dir/loop.txt v(ref) v(divo) v(xa.lfa) v(xa.lfb) i(vs_ring) i(vs_div) i(vs_buf) i(vs_cp) i(vs_pfd)"
  echo ".endc"
  echo ".end"
} > loop.sp
ngspice -b loop.sp > loop.log 2>&1 || fail "ngspice failed on loop.sp (see $dir/loop.log)"
if grep -Eiq 'aborted|timestep too small|^error' loop.log; then fail "ngspice aborted loop.sp (see $dir/loop.log)"; fi

# ---- step 3: figures
"$kcmeas" loop --wave loop.txt --ref 'v(ref)' --div 'v(divo)' --vth "$vth" \
  --fref $fref --nfrac "$(awk -v n=$nint -v f=$frac 'BEGIN{printf "%.9f", n + f / 65536}')" --window 20 --vdd "$vdd" \
  --supply ring='i(vs_ring)' --supply divider='i(vs_div)' --supply buffer='i(vs_buf)' \
  --supply pump_dac_bias='i(vs_cp)' --supply pfd_comparator='i(vs_pfd)' --series phase.csv > figures.txt \
  || fail "kcmeas loop failed on $dir/loop.txt"
cat figures.txt
echo "band = $band"
echo "v0_v = $v0"
echo "f_preset_ghz = $fc"
