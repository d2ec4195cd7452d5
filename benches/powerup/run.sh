#!/usr/bin/env bash
# benches/powerup/run.sh [CORNER]: the power-up bench of kiloclock-fracn. The whole kc_analog from its supplies at
# 0 V: every analog supply, iref and the logic-level drivers of its inputs ramped together from 0 to the corner's
# vdd (10 uA for iref) in RAMP ns; no .ic, no kick; ref running; does the ring oscillate at the end?
#
# The deck (benches/powerup/README.md): kc_analog (circuits/kc_analog.sp over the leaf blocks) with
#  - vdd_ring, vdd_div, vdd_buf, vdd_cp, vdd_pfd: PWL sources, 0 at t = 0, vdd from RAMP on (a straight ramp);
#  - iref: the SoC's bias current, a PWL current source from vdd_cp, 0 to 10 uA over the same ramp;
#  - the logic's outputs at their reset values (kc_logic with rst_n low: m = 16, w4 0, d = 0, sgn 0, csel 1,
#    cselb 0, band 8, trim 16, eq 0, eqb 1, hold 0, holdb 1, os 0, oss 0, ls 0, oe 0), each 1 tied to the node
#    vlogic (a PWL source ramped with the supplies, standing for the logic's supply), each 0 to ground: the
#    bench's stimulus for the logic held in reset, not a block of the IP;
#  - ref: 250 MHz from 1.13 ns, its swing that of vlogic (smooth edges, the loop bench's tanh(30 sin) form);
#  - out into 50 fF plus one wire load; divo and q with one wire load each.
# The operating point at t = 0 is every node at 0 V (every source is 0 there), so the run is a power-up from
# nothing; nothing sets the ring's state but the ramp and the circuit.
#
# Cases, all counted, none timed:
#  - the conditions of the corner: its own process, vdd and temperature, and at ss and ff the other end of the
#    specification's -40..125 C as well (ss devices at -40 C, ff devices at 125 C; the header's .temp line
#    replaced in a copy): tt 25 C; ss 125 and -40 C; ff -40 and 125 C;
#  - the draws: nominal devices (seed 0) and mismatch seeds 1..POWERUP_SEEDS (4), each the project's draws
#    (scripts/mismatch-draws.sh: sigma 15 mV x sqrt(20 nm / (nfin x L)), delvtrand) on every transistor of the
#    nine leaf blocks;
#  - the ramps: ramp_ns (the row's, the integration guide's "no less than" figure) at every draw, and the fast
#    ramp fast_ns (0.1 ns) at nominal devices and seed 1, a listed miss (the ring can latch stopped there; its
#    runs are printed as MISS (listed) and counted in listed_misses, never in stopped_runs).
# Each run lasts RAMP + settle_ns (2.5 ns); kcmeas running reads the ring's differential output op - on over the
# last window_ns (1.5 ns, from 1 ns after the ramp's end): running when it makes at least 3 rising crossings of 0
# with 0.1 V hysteresis there. Why these lengths (the sweep, README.md): in its 450 runs of RAMP + 5 ns every ring
# that ran had started within 0.55 ns of the ramp's end and ran on to the end, and every ring that ended stopped
# had made no edge at all; at its slowest, 2.65 GHz, 1.5 ns holds about 4 periods (3 edges are needed).
# kcmeas quiet counts out's edges over the run (the output gate is off: oe = 0).
#
# Prints (name = number; benches/powerup/summary.sh): stopped_runs (runs at ramp_ns whose ring does not run at
# the end: the row), runs, start_ns_max (the latest start of the ring over those runs, from t = 0),
# freq_end_min_ghz, out_edges (every run), listed_misses and fast_runs (the fast ramp), ramp_ns, fast_ramp_ns;
# one line a run before them; the ngspice CPU (user + sys, every run) on stderr and in cpu.txt.
# The bench fails (non-zero exit) on a failed run or measurement.
#
# Under the sign-off command it is a command bench: the corner from SIGNOFF_CORNER, models, temperature, vdd and
# corner parameters from $SIGNOFF_HEADER, the leaf blocks from $SIGNOFF_NETLIST, run folder $SIGNOFF_DIR. By hand
# (make powerup CORNER=tt) it writes the header with scripts/header.sh and collects circuits/*.sp itself, in
# build/powerup/CORNER (or KC_RUNDIR). Development overrides, refused under the sign-off command: POWERUP_RAMPS
# (a list of ramps in ns, each run at every draw: the sweep, make powerup-sweep), POWERUP_SEEDS, POWERUP_SETTLE and
# POWERUP_WINDOW (ns; the sweep's 5 and 2), KC_JOBS, KC_TMAX.
set -euo pipefail
# Under the sign-off command this bench yields the CPU to the transistor loop benches (nice 19: scripts/bench-nice.sh).
source "$(dirname "${BASH_SOURCE[0]}")/../../scripts/bench-nice.sh"
bench_nice 19
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
corner=${SIGNOFF_CORNER:-${1:-tt}}
kcmeas=$root/build/meas/kcmeas
bench_label="power-up bench"
fail() { echo "power-up bench: $*" >&2; exit 1; }

# ---- the bench's constants
ramp_ns=4                    # the row's ramp (ns): the integration guide's shortest supply ramp (make powerup-sweep, README.md)
fast_ns=0.1                  # the listed miss's ramp (ns)
fast_seeds="0 1"             # its draws
settle_ns=${POWERUP_SETTLE:-2.5}   # the run after the ramp (ns)
window_ns=${POWERUP_WINDOW:-1.5}   # the window at the end that kcmeas running reads (ns)
cload=50f                    # out's load (plus one wire load), as the duty and gate benches
tref=1.13                    # ref's first edge (ns)
nseeds=${POWERUP_SEEDS:-4}   # mismatch seeds 1..nseeds (0: nominal devices, always run)
ramps=${POWERUP_RAMPS:-}     # the sweep: every ramp at every draw (empty: ramp_ns and the listed miss)
jobs=${KC_JOBS:-2}           # ngspice runs side by side
tmax=${KC_TMAX:-3p}          # the largest time step (the duty and gate benches'); "timestep too small" reruns at 2 ps
if [ -n "${SIGNOFF_DIR:-}" ]; then
  [ -z "${POWERUP_RAMPS:-}${POWERUP_SEEDS:-}${POWERUP_SETTLE:-}${POWERUP_WINDOW:-}${KC_JOBS:-}${KC_TMAX:-}" ] \
    || fail "POWERUP_RAMPS, POWERUP_SEEDS, POWERUP_SETTLE, POWERUP_WINDOW, KC_JOBS and KC_TMAX are development overrides, never signed off"
fi
[[ "$nseeds" =~ ^[0-9]+$ ]] || fail "POWERUP_SEEDS must be a whole number"
[[ "$jobs" =~ ^[1-9][0-9]*$ ]] || fail "KC_JOBS must be a whole number of at least 1"
awk -v s="$settle_ns" -v w="$window_ns" 'BEGIN { exit !(s + 0 == s && w + 0 == w && w > 0 && s > w) }' \
  || fail "POWERUP_SETTLE and POWERUP_WINDOW must be numbers of ns, the window shorter than the run after the ramp"
for r in $ramps; do awk -v r="$r" 'BEGIN { exit !(r + 0 == r && r > 0) }' || fail "POWERUP_RAMPS: '$r' is not a ramp in ns"; done

[ -x "$kcmeas" ] || fail "no $kcmeas: run 'make meas' first"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
if [ -n "${SIGNOFF_DIR:-}" ]; then
  dir=$SIGNOFF_DIR
else
  dir=${KC_RUNDIR:-$root/build/powerup/$corner}
  export SPICE_USERINIT_DIR=$root/build/spice
  [ -s "$SPICE_USERINIT_DIR/.spiceinit" ] || fail "no (or an empty) $SPICE_USERINIT_DIR/.spiceinit: run 'make spiceinit'"
fi
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
cd "$dir"
# this bench's own files from an earlier run in the same folder (never the header or netlist the command gives)
rm -f leaves.sp kc_analog.sp header_*.sp runs.csv figures.txt cpu.txt reruns.txt
rm -rf runs

# ngrun (the open-loop benches' runner: a failed run, an error or abort in the log, no data; its reruns) from
# scripts/ring-search.sh, which defines functions only
source "$root/scripts/ring-search.sh"

# ---- the header of each condition, the netlist
if [ -n "${SIGNOFF_HEADER:-}" ]; then header=$SIGNOFF_HEADER; else
  bash "$root/scripts/header.sh" "$corner" > header_corner.sp || fail "no header for corner $corner"
  header=$dir/header_corner.sp
fi
vdd=$(sed -n 's/^\.param vdd *= *\([0-9.]*\).*/\1/p' "$header" | tail -n 1)
[ -n "$vdd" ] || fail "the header $header sets no vdd"
t_own=$(sed -n 's/^\.temp  *\([-0-9.]*\) *$/\1/p' "$header")
[ "$(grep -c '^\.temp ' "$header")" = 1 ] && [ -n "$t_own" ] || fail "the header $header has not exactly one '.temp T' line"
case $corner in
  tt) temps="$t_own" ;;
  ss) temps="$t_own -40" ;;
  ff) temps="$t_own 125" ;;
  *) fail "unknown corner '$corner' (tt, ss or ff)" ;;
esac
for t in $temps; do
  sed "s/^\.temp .*/.temp $t/" "$header" > "header_$t.sp"
done
leaves="kc_pfd kc_cp kc_dac kc_lf kc_ring kc_div kc_cmp kc_bias kc_buf"
if [ -n "${SIGNOFF_NETLIST:-}" ]; then cp "$SIGNOFF_NETLIST" leaves.sp; else
  : > leaves.sp
  for b in $leaves; do
    [ -f "$root/circuits/$b.sp" ] || fail "no $root/circuits/$b.sp"
    cat "$root/circuits/$b.sp" >> leaves.sp
  done
fi
for b in $leaves; do grep -Eiq "^\.subckt +$b( |$)" leaves.sp || fail "the netlist holds no $b"; done
# kc_analog, the level above the leaves, included by the bench itself (as the loop bench does)
cp "$root/circuits/kc_analog.sp" kc_analog.sp
grep -Eiq '^\.subckt +kc_analog +ref +iref +m0 +m1 +m2 +m3 +m4 +w4 +d0 +d1 +d2 +d3 +d4 +d5 +sgn +csel +cselb +b0 +b1 +b2 +b3 +t0 +t1 +t2 +t3 +t4 *$' kc_analog.sp \
  && grep -Eiq '^\+ +eq +eqb +hold +holdb +os0 +os1 +os2 +os3 +os4 +oss +ls +oe +divo +q +out +vdd_ring +vdd_div +vdd_buf +vdd_cp +vdd_pfd +vss *$' kc_analog.sp \
  || fail "kc_analog's ports are not the ones this deck wires (circuits/kc_analog.sp)"
# the draws' instance prefixes: kc_analog's instance xa and its leaves' instance names
mmap=""
for b in $leaves; do
  inst=$(awk -v b="$b" 'tolower($1) ~ /^x/ && tolower($NF) == b { print tolower($1) }' kc_analog.sp)
  [ "$(wc -w <<< "$inst")" = 1 ] || fail "kc_analog does not instantiate $b exactly once"
  mmap="$mmap $b:xa.$inst"
done
mkdir -p runs
: > cpu.txt; : > reruns.txt

# ---- the deck
# deck NAME NETLIST TEMP RAMP_NS: on stdout
deck() {
  local name=$1 net=$2 temp=$3 ramp=$4 tstop
  tstop=$(awk -v r="$ramp" -v s=$settle_ns 'BEGIN { printf "%.4f", r + s }')
  cat <<END
* kiloclock-fracn power-up bench: $name, corner $corner at $temp C, supplies ramped from 0 in $ramp ns (benches/powerup/run.sh)
.include $dir/header_$temp.sp
.include $net
.include $dir/kc_analog.sp
.param wirescale=1
.param tramp=${ramp}n
* the five analog supplies, one a budget line, each 0 V at t = 0 and vdd from tramp on
Vs_ring vdd_ring 0 PWL(0 0 {tramp} {vdd})
Vs_div vdd_div 0 PWL(0 0 {tramp} {vdd})
Vs_buf vdd_buf 0 PWL(0 0 {tramp} {vdd})
Vs_cp vdd_cp 0 PWL(0 0 {tramp} {vdd})
Vs_pfd vdd_pfd 0 PWL(0 0 {tramp} {vdd})
* the SoC's 10 uA bias current, drawn from the pump's line, ramped with it
Iiref vdd_cp iref PWL(0 0 {tramp} 10u)
* the logic held in reset (the bench's stimulus): its supply vlogic ramped with the analog ones; each output at 1
* tied to vlogic, each at 0 to ground
Vlogic vlogic 0 PWL(0 0 {tramp} {vdd})
* the reference clock from the SoC: 250 MHz from ${tref} ns, its swing vlogic's; smooth edges
Bref ref 0 V = (time < ${tref}n ? 0 : v(vlogic)*0.5*(1 + tanh(30*sin(6.283185307179586*250e6*(time - ${tref}n)))))
* kc_analog at the logic's reset values: m = 16 (m4), w4 0, d = 0, sgn 0, csel 1, cselb 0, band 8 (b3), trim 16 (t4),
* eq 0, eqb 1, hold 0, holdb 1, os 0, oss 0, ls 0, oe 0
xa ref iref 0 0 0 0 vlogic 0 0 0 0 0 0 0 0 vlogic 0 0 0 0 vlogic 0 0 0 0 vlogic
+ 0 vlogic 0 vlogic 0 0 0 0 0 0 0 0 divo q out vdd_ring vdd_div vdd_buf vdd_cp vdd_pfd 0 kc_analog
Cload out 0 {$cload+0.15f*wirescale*cspread}
Cw_divo divo 0 {0.15f*wirescale*cspread}
Cw_q q 0 {0.15f*wirescale*cspread}
.save v(xa.op) v(xa.on) v(out) v(divo)
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p ${tstop}n 0 $tmax
wrdata $dir/$name.txt v(xa.op) v(xa.on) v(out) v(divo)
.endc
.end
END
}

vth=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
# each seed's draws once (they depend on the seed alone), read by every run of that seed: runs/netlist_sSEED.sp
for s in $(seq 1 "$nseeds"); do
  bash "$root/scripts/mismatch-draws.sh" leaves.sp "$s" "runs/netlist_s$s.sp" $mmap || fail "the draws of seed $s failed"
done
# one_run TEMP RAMP SEED: the deck on the seed's netlist (leaves.sp for seed 0), ngspice, the two measurements ->
# runs/NAME.run (kcmeas running), runs/NAME.quiet (kcmeas quiet) and runs/NAME.ok when all of it succeeded
one_run() {
  local temp=$1 ramp=$2 seed=$3 name net
  name=runs/t${temp}_r${ramp}_s${seed}
  net=$dir/leaves.sp
  [ "$seed" = 0 ] || net=$dir/runs/netlist_s$seed.sp
  deck "$name" "$net" "$temp" "$ramp" > "$name.sp"
  ngrun "$name" || return 1
  "$kcmeas" running --wave "$name.txt" --p 'v(xa.op)' --n 'v(xa.on)' --window "${window_ns}e-9" > "$name.run" \
    || { echo "power-up bench: kcmeas running failed on $dir/$name.txt" >&2; return 1; }
  "$kcmeas" quiet --wave "$name.txt" --sig 'v(out)' --vth "$vth" > "$name.quiet" \
    || { echo "power-up bench: kcmeas quiet failed on $dir/$name.txt" >&2; return 1; }
  touch "$name.ok"
}

# the cases: TEMP RAMP SEED KIND (row: the ramp of the row or a sweep's ramp; miss: the listed fast ramp)
cases=()
for t in $temps; do
  if [ -n "$ramps" ]; then
    for r in $ramps; do for s in $(seq 0 "$nseeds"); do cases+=("$t $r $s row"); done; done
  else
    for s in $(seq 0 "$nseeds"); do cases+=("$t $ramp_ns $s row"); done
    for s in $fast_seeds; do cases+=("$t $fast_ns $s miss"); done
  fi
done
for c in "${cases[@]}"; do
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
  # shellcheck disable=SC2086
  one_run ${c% *} &
done
wait
rm -f runs/netlist_s*.sp

# ---- the table and the figures
echo "temp_c,ramp_ns,seed,kind,running,edges_window,freq_ghz,swing_v,start_ns,p_end_v,n_end_v,out_edges" > runs.csv
for c in "${cases[@]}"; do
  read -r t r s k <<< "$c"
  n=runs/t${t}_r${r}_s${s}
  [ -f "$n.ok" ] || fail "the run at $t C, ramp $r ns, seed $s failed (see $dir/$n.log)"
  row="$t,$r,$s,$k"
  for f in running edges_window freq_ghz swing_v start_ns p_end_v n_end_v; do
    v=$(fig "$f" "$n.run"); [ -n "$v" ] || fail "no $f in $dir/$n.run"
    row="$row,$v"
  done
  v=$(fig edges "$n.quiet"); [ -n "$v" ] || fail "no edges in $dir/$n.quiet"
  echo "$row,$v" >> runs.csv
done
cpu=$(awk '{ u += $2; s += $3 } END { printf "%.1f", u + s }' cpu.txt)
echo "power-up bench: $(wc -l < cpu.txt) ngspice runs, CPU $cpu s (user + sys)" >&2
if [ -n "$ramps" ]; then
  for r in $ramps; do
    echo "# ramp $r ns"
    bash "$root/benches/powerup/summary.sh" runs.csv "$r" || fail "no summary of $dir/runs.csv at $r ns"
  done | tee figures.txt
else
  bash "$root/benches/powerup/summary.sh" runs.csv "$ramp_ns" "$fast_ns" > figures.txt || fail "no summary of $dir/runs.csv"
  cat figures.txt
fi
