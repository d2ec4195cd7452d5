#!/usr/bin/env bash
# benches/pump/run.sh [CORNER]: the pump mismatch bench of kiloclock-fracn (the sign-off row spe_pump, figure
# pump.spe_3sigma_ps). kc_pfd + kc_cp + kc_bias (10 uA into iref, ibcp to the pump), the filter halves held at
# the lock point (0.35 V, csel = 1: the pump drives lfa), ref at 250 MHz, the divider's edge moved from period
# to period: the static phase offset (the divider-to-reference phase at which the net charge a period is
# zero) is the zero crossing of a line fitted to the charge a period against the measured phase (kcmeas
# pfdcp, the model fit's way: benches/model/fit.sh, bench pfd).
#
#   nominal  no mismatch: phases 0, 0 (settling, not measured) then -20 -10 -5 0 5 10 20 ps; the offset, the
#            gain, the up/dn overlap (reset) and the no-dead-zone check (kcmeas qlin on the charges a period:
#            the slope between -5 and +5 ps against the line over +-20 ps)
#   seed s   (s = 1 .. KC_PUMP_SEEDS, 20 unless set, at least 20 under the sign-off command): delvtrand on
#            every transistor of kc_pfd, kc_cp and kc_bias (the design note "Mismatch and noise: how the
#            project applies the specification", section Mismatch: sigma_i = 15 mV * sqrt(20 nm / (nfin * m
#            * L)), keyed by seed and hierarchical name, xpfd.<dev>, xcp.<dev>, xbias.<dev>; benches/pump/
#            scripts/mismatch-draws.sh, the comparator bench's generator); phases 0, 0 (settling) then -20 0 20 ps
# Two settling periods (one until the issue "Every transistor on the kit's one 20 nm gate"): from the operating
# point kc_cp's source-switched up leg (us, ud) starts near 0 V, since both up cascodes are off there, and the
# first pulses charge it (docs/failures/loop-start-pump-nodes-op.md). With the 20 nm pump's 1200-fin up source
# that took two periods at ff: with one, the first measured period (-20 ps) was 1.3 fC off the line of the others
# (q_centre_ratio 0.766, the merged netlist of issue 26, ff, 2026-12-22); a second settling period was itself
# still 1.2 fC off and the period after it 0.08 fC (q_centre_ratio 0.983; KC_PUMP_SEEDS=2 by hand, same day).
# Prints "name = value": spe_mean_ps, spe_sigma_ps (sample, n - 1), spe_3sigma_ps (|mean| + 3 sigma over the
# seeds), spe_min_ps, spe_max_ps, seeds; spe_nominal_ps, reset_ps, gain_fc_per_ps, q_fit_resid_max_fc,
# q_centre_ratio (no dead zone: near 1), cpu_s (user + system of the ngspice runs). One line a seed on
# stdout as a comment.
#   sat      one DC deck (benches/pump/sat_deck.sh; kc_bias, kc_cp, kc_dac, kc_cmp as in kc_analog): the pump's
#            current and up/dn mismatch at the control window's ends and the lock voltage (icp_up_ua_vlo ...
#            icp_mis_pct_vlock, vlock_v) and every current source's and cascode's Vds - Vdsat over the window
#            (sat_min_mv_B, sat_lock_mv_B, sat_neg_B for B = cp, dac, bias, and over all: kcmeas sat; per device
#            in sat_devices.md)
#
# Under the sign-off command: SIGNOFF_CORNER, $SIGNOFF_HEADER, $SIGNOFF_NETLIST (the leaves), $SIGNOFF_DIR.
# By hand (make pump-mc CORNER=tt): the header from scripts/header.sh, the leaves from circuits/, in
# build/pump-mc/CORNER (or KC_RUNDIR). KC_WIRESCALE (default 1) scales every wire load. KC_JOBS ngspice runs
# at once (2). Any failed run, a missing figure or a failed measurement ends the bench with a non-zero exit.
set -euo pipefail
# Under the sign-off command this bench yields the CPU to the transistor loop benches, which set the run's wall
# time (nice 19: scripts/bench-nice.sh).
source "$(dirname "${BASH_SOURCE[0]}")/../../scripts/bench-nice.sh"
bench_nice 19
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd); root=$(cd "$here/../.." && pwd)
fail() { echo "pump bench: $*" >&2; exit 1; }
corner=${SIGNOFF_CORNER:-${1:-tt}}
nseeds=${KC_PUMP_SEEDS:-20}
# KC_PUMP_MM: which subcircuits get the draws (a development aid to split the sigma by block, by hand only)
mmap=${KC_PUMP_MM:-kc_pfd:xpfd kc_cp:xcp kc_bias:xbias}
[ -z "${SIGNOFF_DIR:-}" ] || [ "$mmap" = "kc_pfd:xpfd kc_cp:xcp kc_bias:xbias" ] || fail "KC_PUMP_MM is a development aid, refused under the sign-off command"
jobs=${KC_JOBS:-2}
# Time steps: a maximum step of 100 ps, and breakpoints every KC_PUMP_COMB ps (5) from 40 ps before each
# reference edge to KC_PUMP_AFTER ps (150) after it and every 10 ps from 30 ps before to 40 ps after each
# falling input edge (a dummy PWL source on a resistor of its own: ngspice cuts its step at every
# breakpoint), so the pulses are resolved at about 1-2 ps and the idle rest of each 4 ns period costs a few
# steps. At tt on the pump of 2026-12-19 (seed 1, before the redesign): offset 7.32 ps against 7.26 ps at a
# 2 ps maximum step everywhere (9009 points, 2.3 times the CPU); a 10 ps comb gave 8.38, a plain 10 ps
# maximum step 7.08 with the gain 3.4% low; a 20 ps maximum step stopped with "timestep too small" at iref.
# The comb after each reference edge ends at 150 ps (was 250: the pulses end by about 95 ps at tt, 110 at
# ss, then a smooth tail), the falling-edge combs run from 30 ps before to 40 ps after each falling edge at
# 10 ps (KC_PUMP_FALL_LO, _HI, _COMB; were 40 before to 60 after at 5 ps): 2015 -> 1189 time points a seed
# deck (1187 at ff), 4003 -> 2362 the nominal; CPU side by side at ss 158.3 -> 104.1 s (the bench, user +
# sys), seed 1 at tt 4.60 -> 2.83 s. spe_3sigma_ps 6.11896 -> 6.11975 (tt), 8.66044 -> 8.65633 (ss), 4.81216
# -> 4.81293 (ff); spe_nominal_ps -1.5455 -> -1.5351, -2.9473 -> -2.9487, -0.8665 -> -0.8629; q_centre_ratio
# within 0.0001. The planted fault circuit_cp_dn_source_half still gives 55.69 ps at ss (spe_pump, 25).
# Tried (2 seeds): the comb to 120 ps moved ss seed 1 by -0.11 ps (150: +0.004); to 100 ps (the falling
# combs to 30 ps after), tt seed 1 by -0.24; a 10 ps comb from 90 to 150 ps moved 0.03 to 0.19 ps,
# q_centre_ratio 0.92 at ss; the comb from 20 ps before the edge (40 kept: the divider's edge at -20 ps
# starts its rise there) moved tt by +0.22 ps; no falling-edge combs, "timestep too small" at kc_bias
# (xbias.mo1) on the divider's falling edge; a 200 ps maximum step, 6% fewer points for -0.003 ps (not
# taken); a seed with two phases (0 -20 20) fails kcmeas pfdcp, which wants 3 periods after the skipped one
tmax=${KC_PUMP_TMAX:-100p}
comb=${KC_PUMP_COMB:-5}
after=${KC_PUMP_AFTER:-150}
fall_lo=${KC_PUMP_FALL_LO:-30}
fall_hi=${KC_PUMP_FALL_HI:-40}
fall_sp=${KC_PUMP_FALL_COMB:-10}
kcmeas=${KCMEAS:-$root/build/meas/kcmeas}
[[ "$nseeds" =~ ^[0-9]+$ ]] && [ "$nseeds" -ge 2 ] || fail "KC_PUMP_SEEDS must be a whole number of at least 2"
[ -z "${SIGNOFF_DIR:-}" ] || [ "$nseeds" -ge 20 ] || fail "under the sign-off command at least 20 seeds"
[ -x "$kcmeas" ] || fail "no $kcmeas: run 'make meas' first"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
[ -x /usr/bin/time ] || fail "no /usr/bin/time (the bench reports its CPU)"

if [ -n "${SIGNOFF_DIR:-}" ]; then dir=$SIGNOFF_DIR
else
  dir=${KC_RUNDIR:-$root/build/pump-mc/$corner}
  export SPICE_USERINIT_DIR=$root/build/spice
  [ -s "$SPICE_USERINIT_DIR/.spiceinit" ] || fail "no (or an empty) $SPICE_USERINIT_DIR/.spiceinit: run 'make spiceinit'"
fi
mkdir -p "$dir"; dir=$(cd "$dir" && pwd); cd "$dir"
rm -rf seed_* nominal.* sat.* sat_seed_* sat_devices.md cpu.txt solver_retries.txt stats.* figures.txt

if [ -n "${SIGNOFF_HEADER:-}" ]; then header=$SIGNOFF_HEADER
else bash "$root/scripts/header.sh" "$corner" > header.sp; header=$dir/header.sp; fi
[ -f "$header" ] || fail "no header $header"
if [ -n "${SIGNOFF_NETLIST:-}" ]; then src=$SIGNOFF_NETLIST
else
  src=$dir/netlist.sp; : > "$src"
  # KC_CIRCUITS (a development aid, by hand only): a folder whose leaves replace those of circuits/
  for leaf in kc_pfd kc_cp kc_bias kc_dac kc_cmp; do
    f=$root/circuits/$leaf.sp
    [ -n "${KC_CIRCUITS:-}" ] && [ -f "$KC_CIRCUITS/$leaf.sp" ] && f=$KC_CIRCUITS/$leaf.sp
    [ -f "$f" ] || fail "no $f"
    cat "$f" >> "$src"
  done
fi
for leaf in kc_pfd kc_cp kc_bias kc_dac kc_cmp; do grep -Eiq "^\.subckt +$leaf( |$)" "$src" || fail "the netlist holds no $leaf"; done
vdd=$(awk 'BEGIN { IGNORECASE = 1 } /^\.param/ { for (i = 2; i <= NF; i++) { n = split($i, a, "="); if (n == 2 && tolower(a[1]) == "vdd") v = a[2] } } END { print v }' "$header")
[ -n "$vdd" ] || fail "the header $header has no vdd"
temp=$(awk 'BEGIN { IGNORECASE = 1 } /^\.temp/ { v = $2 } END { print v }' "$header")
# below 0 C (ff, -40 C) the shared notes' largest step of 2-3 ps
if awk -v t="${temp:-25}" 'BEGIN { exit !(t < 0) }'; then tmax=${KC_PUMP_TMAX_COLD:-$tmax}; fi
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
vlock=0.35   # the static phase offset's filter voltage: the middle of the control window 0.28 .. 0.42 V
# The saturation margins' deck (benches/pump/sat_deck.sh): the control window's ends (the design constant of
# benches/osc/window.sh) and the corner's lock voltage at word 16.4, a stated source: kcsim's band search (trim 16)
# on the corner's fit of this design, `make model CORNER=...` (tt 0.3370, ss 0.3243 V; the loop bench at ss, its
# own fit, the same: V0 0.3242 V), and for ff CI's run of 60ad653 (README, row lock_corners: 0.3620 V), whose
# margins hold over the whole window; benches/pump/README.md, "Saturation margins". KC_PUMP_VLOCK overrides it.
win_lo=0.28 win_hi=0.42
case $corner in tt) vlock_sat=0.3370 ;; ss) vlock_sat=0.3243 ;; ff) vlock_sat=0.3620 ;; *) vlock_sat= ;; esac
vlock_sat=${KC_PUMP_VLOCK:-$vlock_sat}
[ -n "$vlock_sat" ] || fail "no lock voltage for corner $corner: set KC_PUMP_VLOCK"
# The top of the window over which every source and cascode must hold 3 sigma of its own mismatch above Vdsat
# (sat3_*; the raw figures sat_* stay over the whole window). At ss 0.37 V, not 0.42: at 0.665 V and 125 C the
# kit's pmos Vdsat stays above about 0.11 V at any size, so the up stack (switch, source, cascode) needs about
# 0.28 V with its margins and 0.42 V leaves 0.245 V (docs/failures/pump-headroom-ss.md); the ss lock voltages over
# words 12.8 / 16.4 / 19.2 are 0.288 / 0.324 / 0.352 V (kcsim's band search on the ss fit, benches/pump/README.md),
# 18 mV below 0.37 V. KC_PUMP_VTOP overrides it.
case $corner in ss) vtop_sat=0.37 ;; *) vtop_sat=$win_hi ;; esac
vtop_sat=${KC_PUMP_VTOP:-$vtop_sat}
# KC_PUMP_SAT_SEEDS=N (by hand; 0, off, unless set): the saturation deck also on the first N seeds' netlists (the
# draws of the spe figures), cases c1t16 and c0t16 over [win_lo, vtop_sat] and the lock voltage: sat_seed_* below
sat_seeds=${KC_PUMP_SAT_SEEDS:-0}
[[ "$sat_seeds" =~ ^[0-9]+$ ]] && [ "$sat_seeds" -le "$nseeds" ] || fail "KC_PUMP_SAT_SEEDS must be a whole number from 0 to the seeds ($nseeds)"

# an instance line from the subcircuit's port list (a port that the map does not name is an error;
# scripts/netlist.sh, shared with the model's fit)
. "$root/scripts/netlist.sh"
xinst() { netlist_inst "$1" "$2" "$3" "$4" "the bench needs a look"; }
smooth() {  # a B source's expression, tanh edges (no corners, no breakpoints), as the model fit's decks
  awk -v tau="$1" '{ printf "V = %.9g", $2; prev = $2
    for (i = 3; i < NF; i += 2) if ($(i + 1) != prev) {
      printf "\n+ + (%.9g)*0.5*(1+tanh((time-%.6fe-9)/%ge-12))", $(i + 1) - prev, $i, tau; prev = $(i + 1) } }' <<< "$2"
}
deck() {  # deck NAME NETLIST "DTS": ref rises at 2 + 4k ns, the divider at ref + dt_k
  local name=$1 net=$2 dts=$3 k=0 dt div="0 0" ref="0 0"
  for dt in $dts; do
    div="$div $(awk -v k=$k -v d=$dt -v v=$vdd 'BEGIN { r = 2 + 4 * k + d / 1000; printf "%.4f %s %.4f 0", r, v, r + 1 }')"
    ref="$ref $(awk -v k=$k -v v=$vdd 'BEGIN { r = 2 + 4 * k; printf "%.4f %s %.4f 0", r, v, r + 2 }')"
    k=$((k + 1))
  done
  {
    echo "* kiloclock-fracn pump mismatch bench, $name, corner $corner (benches/pump/run.sh)"
    echo ".include $header"
    echo ".include $net"
    echo ".param wirescale=${KC_WIRESCALE:-1}"
    # 1 GOhm from every node to ground (0.35 nA at 0.35 V), as the model fit's DAC decks carry: without it the
    # operating point of kc_bias at ff (-40 C) failed for most draws under KLU and for some under Sparse too
    # (the pump of 2026-12-19, seeds 16 and 18); it adds 0.0014 fC a period into the held filter half
    echo ".options method=trap klu rshunt=1e9"
    echo "Vpf vdd_pfd 0 {vdd}"
    echo "Vcp vdd_cp 0 {vdd}"
    echo "Vsoc vsoc 0 {vdd}"
    echo "Iref vsoc iref 10u"
    # a start for the operating point at the bias's reference node: at ff (-40 C) the operating point failed
    # without it under KLU and Sparse alike ("timestep too small; initial timepoint: trouble with node iref",
    # the pump of 2026-12-19); a nodeset guides the first Newton steps only, the solution is the circuit's
    echo ".nodeset v(iref)=0.4"
    xinst xbias kc_bias "iref=iref ibcp=ibcp ibdac=ibdac ibcmp=ibcmp hold=0 holdb=vdd_cp vmid=vmid vdd=vdd_cp vss=0" "$net"
    for n in iref ibcp ibdac ibcmp up upb dn dnb; do echo "Cw_$n $n 0 {0.15f*wirescale*cspread}"; done
    echo "Vdac ibdac 0 $vlock"
    echo "Vcmp ibcmp 0 $vlock"
    echo "* the reference and the divider at the PFD's boundary: 20 ps edges (tanh, no corners)"
    echo "Bref ref 0 $(smooth 9.1 "$ref")"
    echo "Bdiv div 0 $(smooth 9.1 "$div")"
    echo "Vcs csel 0 {vdd}"
    echo "Vcsb cselb 0 0"
    echo "Va lfa 0 $vlock"
    echo "Vb lfb 0 $vlock"
    xinst xpfd kc_pfd "ref=ref div=div up=up upb=upb dn=dn dnb=dnb en=0 ls=0 vdd=vdd_pfd vss=0" "$net"
    xinst xcp kc_cp "up=up upb=upb dn=dn dnb=dnb csel=csel cselb=cselb lfa=lfa lfb=lfb ibias=ibcp vdd=vdd_cp vss=0" "$net"
    # the PFD's flip-flops start in their reset state (kc_pfd's header)
    if awk 'BEGIN{IGNORECASE=1} /^\.subckt +kc_pfd/{on=1} on&&/^\.ends/{on=0} on&&/ yu /{f=1} END{exit !f}' "$net"; then
      echo ".ic v(xpfd.yu)={vdd} v(xpfd.yd)={vdd}"
    fi
    awk -v sp="$comb" -v b="$after" -v flo="$fall_lo" -v fhi="$fall_hi" -v fsp="$fall_sp" -v n=$k 'BEGIN { printf "Vbrk brk 0 PWL(0 0"
      for (k = 0; k < n; k++) { r = 2000 + 4000 * k; for (t = r - 40; t <= r + b + 1e-9; t += sp) printf " %.1fp 0", t
        for (e = 1; e <= 2; e++) for (t = r + 1000 * e - flo; t <= r + 1000 * e + fhi + 1e-9; t += fsp) printf " %.1fp 0", t }
      printf ")\nRbrk brk 0 1k\n" }'
    echo ".tran 1p $((2 + 4 * k))n 0 $tmax"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option numdgt=12"
    echo "run"
    echo "wrdata $dir/$name.txt v(ref) v(div) v(up) v(dn) i(va)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}
sim() {  # sim NAME: ngspice, CPU in NAME.cpu; a KLU failure reruns once with the sparse solver; else fatal
  local rc=0
  /usr/bin/time -f "%U %S" -o "$1.cpu" ngspice -b "$1.sp" > "$1.log" 2>&1 || rc=$?
  if [ $rc != 0 ] || grep -Eiq 'aborted|timestep too small|^error|error:' "$1.log"; then
    mv "$1.log" "$1.log.klu"; mv "$1.cpu" "$1.cpu.klu"
    sed -i -E 's/^(\.options .*) klu( |$)/\1\2/' "$1.sp"
    rc=0
    /usr/bin/time -f "%U %S" -o "$1.cpu" ngspice -b "$1.sp" > "$1.log" 2>&1 || rc=$?
    awk '{ u += $1; s += $2 } END { print u, s }' "$1.cpu.klu" "$1.cpu" > "$1.cpu.sum" && mv "$1.cpu.sum" "$1.cpu"
    echo "$1: rerun with the sparse solver" >> solver_retries.txt
  fi
  [ $rc = 0 ] || { echo "ngspice failed on $dir/$1.sp (exit $rc)" > "$1.failed"; return 1; }
  if grep -Eiq 'aborted|timestep too small|^error|error:|unable to find|unknown (model|subckt)|no such vector|could not find' "$1.log"; then
    echo "ngspice reported a failure on $dir/$1.sp: $(grep -Ei 'aborted|timestep too small|^error|error:|unable to find|unknown (model|subckt)|no such vector|could not find' "$1.log" | head -n 1)" > "$1.failed"
    return 1
  fi
}
pfdcp() {  # pfdcp NAME: the line fit of charge against measured phase
  "$kcmeas" pfdcp --wave "$1.txt" --ref 'v(ref)' --div 'v(div)' --current 'i(va)' --up 'v(up)' --dn 'v(dn)' \
    --fref 250e6 --skip "$nskip" --vth "$half" > "$1.m" 2> "$1.m.err" || { echo "kcmeas pfdcp failed on $1: $(head -n 1 "$1.m.err")" > "$1.failed"; return 1; }
}
fig() { local v; v=$(sed -n "s/^$2 = //p" "$1" | head -n 1); [ -n "$v" ] || fail "no figure $2 in $dir/$1"; echo "$v"; }

# run_one NAME NETLIST "DTS". A deck that stops with "timestep too small" under both solvers runs once more
# with the falling-edge combs of before this bench's CPU cut (5 ps from 40 ps before to 60 ps after each
# falling edge; the first logs kept as NAME.log.comb10 and NAME.log.klu.comb10, the CPU of all runs counted):
# make wire2x at ff with the wire loads doubled (2026-12-20) stopped the nominal deck so at 23.01 ns, at a
# falling edge of the divider, "trouble with node iref" (kc_bias), with the 10 ps combs; no seed deck did
run_one() {
  deck "$1" "$2" "$3" && sim "$1" && pfdcp "$1" && return 0
  [ -f "$1.failed" ] && grep -qi 'timestep too small' "$1.log" || return 0
  mv "$1.log" "$1.log.comb10"; [ ! -f "$1.log.klu" ] || mv "$1.log.klu" "$1.log.klu.comb10"
  mv "$1.cpu" "$1.cpu.comb10"; rm -f "$1.failed"
  echo "$1: timestep too small with the falling-edge combs of 10 ps; rerun with 5 ps combs from 40 ps before to 60 ps after" >> solver_retries.txt
  fall_lo=40 fall_hi=60 fall_sp=5 deck "$1" "$2" "$3" && sim "$1"
  awk '{ u += $1; s += $2 } END { print u, s }' "$1.cpu.comb10" "$1.cpu" > "$1.cpu.sum" && mv "$1.cpu.sum" "$1.cpu"
  [ -f "$1.failed" ] || pfdcp "$1" || true
}

# ---- the seeds' netlists and decks, then every run, KC_JOBS at a time
seeds=$(seq 1 "$nseeds")
nskip=2
nominal_dts="0 0 -20 -10 -5 0 5 10 20"
seed_dts="0 0 -20 0 20"
# every draw before any run, so that a failed draw leaves no simulation behind
for s in $seeds; do
  bash "$root/scripts/mismatch-draws.sh" "$src" "$s" "$dir/seed_$s.net.sp" $mmap || fail "the draw of seed $s failed"
done
# the saturation margins: one DC deck, run beside the others
sat_one() {
  rm -f sat.txt
  bash "$here/sat_deck.sh" "$src" "$header" sat.sp "$dir/sat.txt" "$win_lo" "$win_hi" "$vlock_sat" "$vtop_sat" 2> sat.deck.err \
    || { echo "the saturation deck could not be written: $(head -n 1 sat.deck.err)" > sat.failed; return 1; }
  sim sat || return 1
  "$kcmeas" sat --table sat.txt --vlo "$win_lo" --vhi "$win_hi" --vtop "$vtop_sat" --vlock "$vlock_sat" --up kc_cp.npca \
    --dn kc_cp.nnca --report sat_devices.md > sat.m 2> sat.m.err || { echo "kcmeas sat failed: $(head -n 1 sat.m.err)" > sat.failed; return 1; }
}
sat_seed() {  # sat_seed S: the saturation deck on seed S's netlist, the two csel cases over [win_lo, vtop_sat]
  local b=sat_seed_$1
  rm -f "$b.txt"
  bash "$here/sat_deck.sh" "$dir/seed_$1.net.sp" "$header" "$b.sp" "$dir/$b.txt" "$win_lo" "$vtop_sat" "$vlock_sat" "$vtop_sat" \
    "c1t16 c0t16" 2> "$b.deck.err" || { echo "the saturation deck of seed $1 could not be written: $(head -n 1 "$b.deck.err")" > "$b.failed"; return 1; }
  sim "$b" || return 1
  "$kcmeas" sat --table "$b.txt" --vlo "$win_lo" --vhi "$vtop_sat" --vlock "$vlock_sat" --up kc_cp.npca --dn kc_cp.nnca \
    --report "${b}_devices.md" > "$b.m" 2> "$b.m.err" || { echo "kcmeas sat failed on seed $1: $(head -n 1 "$b.m.err")" > "$b.failed"; return 1; }
}
sat_one &
n=1; if [ $n -ge "$jobs" ]; then wait -n || true; n=$((n - 1)); fi
for s in $(seq 1 "$sat_seeds"); do
  sat_seed "$s" &
  n=$((n + 1)); if [ $n -ge "$jobs" ]; then wait -n || true; n=$((n - 1)); fi
done
run_one nominal "$src" "$nominal_dts" &
n=$((n + 1)); if [ $n -ge "$jobs" ]; then wait -n || true; n=$((n - 1)); fi
for s in $seeds; do
  run_one "seed_$s" "$dir/seed_$s.net.sp" "$seed_dts" &
  n=$((n + 1)); if [ $n -ge "$jobs" ]; then wait -n || true; n=$((n - 1)); fi
done
wait
sat_seed_list=$( [ "$sat_seeds" -gt 0 ] && printf 'sat_seed_%s ' $(seq 1 "$sat_seeds") || true)
for f in sat $sat_seed_list nominal $(printf 'seed_%s ' $seeds); do
  [ ! -f "$f.failed" ] || fail "$(cat "$f.failed")"
  [ -f "$f.m" ] || fail "no figures for $f"
done
cat sat.cpu $(for f in $sat_seed_list; do printf '%s.cpu ' "$f"; done) nominal.cpu $(printf "seed_%s.cpu " $seeds) > cpu.txt
cpu=$(awk '{ s += $1 + $2 } END { printf "%.1f", s }' cpu.txt)

# ---- nominal: offset, gain, reset, linearity through zero (charges a period from kcmeas windows)
bounds=$(awk -v n="$(wc -w <<< "$nominal_dts")" -v s="$nskip" 'BEGIN { for (k = s; k <= n; k++) printf "%s%.6e", (k > s ? "," : ""), (2 + 4 * k - 1) * 1e-9 }')
"$kcmeas" windows --wave nominal.txt --col 'i(va)' --bounds "$bounds" --mode integral --scale 1e15 --name q > nominal.q 2> nominal.q.err \
  || fail "kcmeas windows failed on the nominal run: $(head -n 1 nominal.q.err)"
qs=$(awk '/^q_[0-9]+ = / { printf "%s%s", (n++ ? "," : ""), $3 }' nominal.q)
dtm=$(awk -v d="$nominal_dts" -v s="$nskip" 'BEGIN { n = split(d, a, " "); for (i = s + 1; i <= n; i++) printf "%s%s", (i > s + 1 ? "," : ""), a[i] }')
"$kcmeas" qlin --dt "$dtm" --q "$qs" --name q > nominal.lin 2> nominal.lin.err || fail "kcmeas qlin failed on the nominal run: $(head -n 1 nominal.lin.err)"

# ---- the seeds
echo "seed,spe" > stats.csv
for s in $seeds; do
  o=$(fig "seed_$s.m" offset_ps); echo "$s,$o" >> stats.csv
  echo "# seed $s: spe_ps $o reset_ps $(fig "seed_$s.m" reset_ps) gain_fc_per_ps $(fig "seed_$s.m" gain_fc_per_ps)"
done
"$kcmeas" spread --table stats.csv --column spe --k 3 > stats.m 2> stats.err || fail "kcmeas spread failed: $(head -n 1 stats.err)"
# |mean| + 3 sigma: the larger in size of mean - 3 sigma and mean + 3 sigma
spe3=$(awk -v lo="$(fig stats.m low)" -v hi="$(fig stats.m high)" 'BEGIN { a = lo < 0 ? -lo : lo; b = hi < 0 ? -hi : hi; printf "%.6g", (a > b ? a : b) }')
[ -n "$spe3" ] || fail "no |mean| + 3 sigma from the spread of the seeds (stats.m)"
{
  [ "$mmap" = "kc_pfd:xpfd kc_cp:xcp kc_bias:xbias" ] || echo "# draws on $mmap only (KC_PUMP_MM, a development aid)"
  echo "# corner $corner, seeds 1..$nseeds, wirescale ${KC_WIRESCALE:-1}, max step $tmax; spe_3sigma_ps = |mean| + 3 sample sigma"
  echo "spe_mean_ps = $(fig stats.m mean)"
  echo "spe_sigma_ps = $(fig stats.m sigma)"
  echo "spe_3sigma_ps = $spe3"
  echo "spe_min_ps = $(fig stats.m min)"
  echo "spe_max_ps = $(fig stats.m max)"
  echo "seeds = $(fig stats.m count)"
  echo "spe_nominal_ps = $(fig nominal.m offset_ps)"
  echo "reset_ps = $(fig nominal.m reset_ps)"
  echo "gain_fc_per_ps = $(fig nominal.m gain_fc_per_ps)"
  echo "q_fit_resid_max_fc = $(fig nominal.lin q_resid_max)"
  echo "q_centre_ratio = $(fig nominal.lin q_centre_ratio)"
  echo "# DC, kc_bias + kc_cp (up and dn on) + kc_dac (en low) + kc_cmp: the pump's current and mismatch at the window's"
  echo "# ends $win_lo / $win_hi V and at the lock voltage $vlock_sat V; Vds - Vdsat (BSIM-CMG's vdssat) of every current"
  echo "# source and cascode over the window in four cases (csel 1 / 0, trim 16 / 0 / 31), per device in sat_devices.md"
  echo "vlock_v = $vlock_sat"
  for k in icp_up_ua_vlo icp_dn_ua_vlo icp_mis_pct_vlo icp_up_ua_vhi icp_dn_ua_vhi icp_mis_pct_vhi \
           icp_up_ua_vlock icp_dn_ua_vlock icp_mis_pct_vlock \
           sat_min_mv_cp sat_lock_mv_cp sat_neg_cp sat_min_mv_dac sat_lock_mv_dac sat_neg_dac \
           sat_min_mv_bias sat_lock_mv_bias sat_neg_bias sat_min_mv sat_lock_mv sat_neg; do
    echo "$k = $(fig sat.m $k)"
  done
  echo "# against 3 sigma of each device's own mismatch (15 mV sqrt(20 nm / (nfin L))), over $win_lo .. $vtop_sat V"
  for k in vtop_v sat3_min_mv_cp sat3_neg_cp sat3_min_mv_bias sat3_neg_bias sat3_min_mv_dac sat3_neg_dac sat3_min_mv sat3_neg; do
    echo "$k = $(fig sat.m $k)"
  done
  if [ "$sat_seeds" -gt 0 ]; then
    # over the seeds' draws (no 3 sigma taken off: each seed is a draw): the smallest margin of each block over
    # the seeds, the seeds with a pump or bias device below its Vdsat
    echo "# over seeds 1..$sat_seeds (their draws on kc_pfd, kc_cp, kc_bias), cases c1t16 and c0t16, $win_lo .. $vtop_sat V"
    echo "sat_seeds = $sat_seeds"
    for b in cp bias; do
      echo "sat_seed_min_mv_$b = $(for f in $sat_seed_list; do fig "$f.m" "sat_min_mv_$b"; done | sort -g | head -n 1)"
    done
    echo "sat_seed_neg = $(for f in $sat_seed_list; do echo "$(fig "$f.m" sat_neg_cp) $(fig "$f.m" sat_neg_bias)"; done | awk '$1 + $2 > 0 { n++ } END { print n + 0 }')"
  fi
  echo "cpu_s = $cpu"
} > figures.txt
cat figures.txt
# CPU time of this bench and its children (ngspice), for the record (stderr, DIR/bench_cpu.txt)
source "$root/scripts/bench-cpu.sh"
bench_cpu "pump bench ($corner)" "$dir"
