#!/usr/bin/env bash
# benches/duty/run.sh [CORNER]: the duty-cycle mismatch bench of kiloclock-fracn. The ring (kc_ring) with its
# real loads (kc_buf, whose output is measured, loaded with 50 fF + one wire load, and again with 100 fF as a
# margin; kc_div's input stage from benches/osc/div_front.sh; wire loads on op/on), at 4.8 GHz, over fixed-seed
# mismatch (delvtrand on every transistor of kc_ring and kc_buf, the project's convention: the design note
# "Mismatch and noise: how the project applies the specification", section Mismatch).
#
# Steps, all counted, none timed (benches/duty/README.md):
#  1. The operating point for 4.8 GHz, found at every run (never a table): open-loop transients of ring, buffer
#     and divider input stage, each started from the last state of the run before (the first from a kick), at
#     the control window's centre: a bisection over the band code for the lowest band whose frequency reaches
#     4.8 GHz, then of it and the band below, the one nearer 4.8 GHz; then the secant rule on vca = vcb inside the
#     control window (0.28 to 0.42 V, the design constant of the issue "Analog margins") to 0.2% of 4.8 GHz.
#     If the window's end is reached first, the bench runs at that end and says so (at_target = 0).
#  2. The nominal run: the same deck without mismatch, from the last search state, DUTY_SKIP periods dropped,
#     DUTY_CYCLES counted: duty_nominal_pct, freq_ghz, and the buffer's supply power buf_power_mw; then the
#     same at the margin load of 100 fF (duty_nominal_100f_pct, freq_100f_ghz, buf_power_100f_mw).
#  3. One transient a seed (seeds 1..DUTY_SEEDS, 20 unless set by hand), the same deck and start with the draws
#     of that seed on every transistor of kc_ring (keys xring.<device>) and kc_buf (xbuf.<device>), written
#     into a copy of the netlist by scripts/mismatch-draws.sh (the comparator bench's generator, benches/cmp/
#     mismatch.sh, in one gawk process: the same netlist byte for byte, tests/mismatch/test_draws.sh); the duty
#     over the same counted periods (kcmeas freq); then each seed's netlist again at 100 fF.
#  4. kcmeas spread over the seeds' duties: mean, sample sigma (n - 1), mean - 3 sigma, mean + 3 sigma, at
#     50 fF and at 100 fF.
# Prints duty_mean_pct, duty_sigma_pct, duty_low_pct, duty_high_pct, seeds, freq_ghz, band, vctrl, and
# duty_nominal_pct, at_target, buf_power_mw (the rows' load, 50 fF); duty_mean_100f_pct, duty_sigma_100f_pct,
# duty_low_100f_pct, duty_high_100f_pct, freq_100f_ghz, duty_nominal_100f_pct, buf_power_100f_mw (the margin
# load, 100 fF, the same seeds and operating point); the per-seed duties in seeds.csv; the ngspice CPU (user +
# sys, every run) on stderr and in cpu.txt.
#
# Under the sign-off command it is a command bench: the corner from SIGNOFF_CORNER, models, temperature, vdd
# and corner parameters from $SIGNOFF_HEADER, the leaf blocks (kc_ring, kc_buf, kc_div) from $SIGNOFF_NETLIST,
# run folder $SIGNOFF_DIR. By hand (make duty CORNER=tt) it writes the header with scripts/header.sh and
# collects circuits/*.sp itself, in build/duty/CORNER (or KC_RUNDIR). KC_WIRESCALE scales every wire load.
# Any failed ngspice run or measurement stops it with a non-zero exit status (never a skip).
set -euo pipefail
# Under the sign-off command this bench yields the CPU to the transistor loop benches, which set the run's wall
# time (nice 19: scripts/bench-nice.sh).
source "$(dirname "${BASH_SOURCE[0]}")/../../scripts/bench-nice.sh"
bench_nice 19
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
corner=${SIGNOFF_CORNER:-${1:-tt}}
kcmeas=$root/build/meas/kcmeas
fail() { echo "duty bench: $*" >&2; exit 1; }

# ---- the bench's constants
ftarget=4.8                  # GHz, the specification's duty rows
# the buffer's output load (plus one wire load, 0.15 fF x wirescale x cspread): 50 fF, a clock-tree root
# buffer's input and about 100 um of wire (the issue "A clock for a real clock tree", repair 1; 10 fF before); the margin runs at 100 fF
cload=50f cload_margin=100f
vlo=0.28 vhi=0.42 vmid=0.35  # the control window (issue "Analog margins": a design constant from that issue on)
nseeds=${DUTY_SEEDS:-20}     # seeds 1..nseeds
skip=${DUTY_SKIP:-1}         # periods dropped at the start of the nominal and seed runs (settling)
cycles=${DUTY_CYCLES:-2}     # periods counted for the duty
# 1 dropped and 2 counted, runs of 5 periods (were 2 and 4, 8 periods; 2026-12-20): re-measured on the 8-period
# waves at tt, duty_low_pct 49.49107 -> 49.49533, duty_high_pct 50.52024 -> 50.51248 (0 and 4: 49.48983 /
# 50.52125; 1 and 3: 49.49040 / 50.51737). The bench, before -> after: duty_low_pct 49.49107 -> 49.49533 (tt),
# 49.40595 -> 49.40512 (ss), 49.48606 -> 49.47713 (ff); duty_high_pct 50.52024 -> 50.51248, 50.58428 ->
# 50.58033, 50.48629 -> 50.48207; buf_power_mw (over the counted periods) 0.03859 -> 0.03860, 0.03412 ->
# 0.03411, 0.04804 -> 0.04800; the same band and vctrl at each corner; 566 -> 357 time points a seed run,
# 16503 -> 12114 the bench at tt (the search's 4588 unchanged); seeds 1..3 side by side 8.94 -> 5.46 s.
# Tried: a 4 ps largest step (tt) moved duty_sigma_pct 0.1695 -> 0.1871 and duty_low_pct by -0.05 points (not
# taken); search runs of 1.0 ns (9.6% fewer time points) read bands 8 and 11 0.5% off their 1.5 ns figures,
# a risk to the bisection's choice near 4.8 GHz at other corners (not taken)
ftol=0.002                   # the search's frequency tolerance (relative)
search_ns=1.5                # length of each search run after the first (ns)
first_ns=3                   # the first run, from a kick
jobs=2                       # ngspice runs side by side (seeds)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  [ -z "${DUTY_SEEDS:-}${DUTY_SKIP:-}${DUTY_CYCLES:-}${KC_TMAX:-}${KC_DUTY_OP_ONLY:-}" ] || fail "DUTY_SEEDS, DUTY_SKIP, DUTY_CYCLES, KC_TMAX and KC_DUTY_OP_ONLY are development overrides, never signed off"
fi
awk -v n="$nseeds" 'BEGIN { exit !(n >= 20 && n == int(n)) }' || fail "DUTY_SEEDS must be a whole number of at least 20"
# the largest time step: 3 ps (69 points a 4.8 GHz period); a run stopped by "timestep too small" reruns at 2 ps
tmax=${KC_TMAX:-3p}

[ -x "$kcmeas" ] || fail "no $kcmeas: run 'make meas' first"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
if [ -n "${SIGNOFF_DIR:-}" ]; then
  dir=$SIGNOFF_DIR
else
  dir=${KC_RUNDIR:-$root/build/duty/$corner}
  export SPICE_USERINIT_DIR=$root/build/spice
  [ -s "$SPICE_USERINIT_DIR/.spiceinit" ] || fail "no (or an empty) $SPICE_USERINIT_DIR/.spiceinit: run 'make spiceinit'"
fi
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
cd "$dir"
# this bench's own files from an earlier run in the same folder (never the header or netlist the command gives)
rm -f search[0-9]* nominal.* nominal.ok nominal_100f.* figures.txt spread.fig spread_100f.fig power.fig \
  power_nominal*.fig seeds.csv search.txt reruns.txt cpu.txt div_front.sp leaves.sp op.txt op_ic.txt
rm -rf seeds

# ---- header: models, temperature, vdd, rspread, cspread
if [ -n "${SIGNOFF_HEADER:-}" ]; then
  header=$SIGNOFF_HEADER
else
  bash "$root/scripts/header.sh" "$corner" > header.sp || fail "no header for corner $corner"
  header=$dir/header.sp
fi
vdd=$(sed -n 's/^\.param vdd *= *\([0-9.]*\).*/\1/p' "$header" | tail -n 1)
[ -n "$vdd" ] || fail "the header $header sets no vdd"
vth=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
# ---- netlist of the leaf blocks: ring, buffer, divider (a copy in the run folder: the seeds rewrite copies)
netlist=$dir/leaves.sp
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
  cp "$SIGNOFF_NETLIST" "$netlist"
else
  : > "$netlist"
  for leaf in kc_ring kc_buf kc_div; do
    [ -f "$root/circuits/$leaf.sp" ] || fail "no $root/circuits/$leaf.sp"
    cat "$root/circuits/$leaf.sp" >> "$netlist"
  done
fi
for leaf in kc_ring kc_buf kc_div; do
  grep -Eiq "^\.subckt +$leaf( |$)" "$netlist" || fail "the netlist holds no $leaf"
done
bash "$root/benches/osc/div_front.sh" "$netlist" > div_front.sp || fail "no input stage of kc_div in the netlist"
: > cpu.txt

bit() { echo $(( ($1 >> $2) & 1 )); }

deck() {  # deck NAME NETLIST BAND VC TSTOP_NS IC VECTORS [LOAD]: the open-loop deck on stdout (LOAD: $cload)
  local name=$1 net=$2 band=$3 vc=$4 tstop=$5 ic=$6 vecs=$7 load=${8:-$cload} k
  cat <<END
* kiloclock-fracn duty bench: $name, corner $corner, band $band, vca = vcb = $vc V, load $load (benches/duty/run.sh)
.include $header
.include $net
.include $dir/div_front.sp
.param wirescale=${KC_WIRESCALE:-1}
* supplies, one a budget line
Vs_ring vdd_ring 0 {vdd}
Vs_buf vdd_buf 0 {vdd}
Vs_div vdd_div 0 {vdd}
Vvca vca 0 $vc
Vvcb vcb 0 $vc
END
  for k in 0 1 2 3; do echo "Vb$k b$k 0 $( [ "$(bit "$band" $k)" = 1 ] && echo '{vdd}' || echo 0 )"; done
  cat <<END
xring vca vcb b0 b1 b2 b3 op on vdd_ring 0 kc_ring
xbuf op on out vdd_buf 0 kc_buf
xdiv op on vdd_div 0 kc_div_front
Cw_op op 0 {0.15f*wirescale*cspread}
Cw_on on 0 {0.15f*wirescale*cspread}
Cload out 0 {$load+0.15f*wirescale*cspread}
.ic $ic
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p ${tstop}n 0 $tmax
wrdata $dir/$name.txt $vecs
.endc
.end
END
}

# ngrun NAME: ngspice on NAME.sp (log NAME.log; CPU user + sys appended to cpu.txt). Fails on a non-zero exit,
# an error or abort in the log (ASAP7 aborts with exit code 0), or no data. Reruns, each noted in reruns.txt:
# an operating point that fails, with .options noopiter; a KLU deck that still fails, with the sparse solver;
# a "timestep too small" at a largest step above 2 ps, at 2 ps.
ngrun_once() {
  local n=$1 t
  t=$( { TIMEFORMAT='%U %S'; time ngspice -b "$n.sp" > "$n.log" 2>&1; } 2>&1 ) || { echo "$n $t" >> cpu.txt; return 1; }
  echo "$n $t" >> cpu.txt
  ! grep -Eiq 'aborted|timestep too small|^error|no convergence|source stepping failed|unknown model|unable to find|could not find' "$n.log" || return 1
  grep -q 'No. of Data Rows' "$n.log" && [ -s "$n.txt" ]
}
ngrun() {
  local n=$1 try
  for try in plain noopiter sparse step2; do
    case $try in
      plain) ;;
      noopiter) grep -Eq 'Transient op failed|initial timepoint|iteration limit' "$n.log" || continue
                sed -i 's/^\(\.options .*\)$/\1 noopiter/' "$n.sp" ;;
      sparse) grep -Eq '^\.options .* klu( |$)' "$n.sp" || continue
              sed -i -E 's/^(\.options .*) klu( |$)/\1\2/' "$n.sp" ;;
      step2) grep -Eiq 'timestep too small' "$n.log" && grep -q "^tran 1p .* 0 $tmax\$" "$n.sp" && [ "$tmax" != 2p ] || continue
             sed -i "s/^\(tran 1p .* 0 \)$tmax\$/\12p/" "$n.sp" ;;
    esac
    [ $try = plain ] || { echo "$n: rerun ($try)" >> reruns.txt; mv "$n.log" "$n.$try-before.log"; }
    rm -f "$n.txt"
    ngrun_once "$n" && return 0
  done
  echo "duty bench: ngspice failed on $dir/$n.sp (see $dir/$n.log)" >&2
  return 1
}

# state_ic WAVE: .ic assignments for every node of ring, buffer and divider stage and the nets between them at
# the last time point of a wrdata file written with `all`
state_ic() {
  awk 'NR == 1 { for (i = 1; i <= NF; i++) name[i] = $i; next } { for (i = 1; i <= NF; i++) last[i] = $i }
    END { for (i = 2; i <= NF; i++) { n = name[i]; if (n ~ /#/) continue
            if (n ~ /^x(ring|buf|div)\./ || n == "op" || n == "on" || n == "out") printf "v(%s)=%s ", n, last[i] } }' "$1"
}
# freq_last WAVE N: kcmeas freq on v(out) over the last N periods of the file (fewer if it holds fewer)
freq_last() {
  local e n=$2
  e=$("$kcmeas" edge --wave "$1" --sig out --vth "$vth" --nth 1 | sed -n 's/^edges = //p') || return 1
  [ -n "$e" ] && [ "$e" -ge 3 ] || { echo "duty bench: fewer than 3 rising edges at out in $1" >&2; return 1; }
  [ $((e - 1)) -ge "$n" ] || n=$((e - 1))
  "$kcmeas" freq --wave "$1" --sig out --vth "$vth" --skip $((e - 1 - n)) --cycles "$n"
}
fig() { sed -n "s/^$1 = //p" "$2" | head -n 1; }

# ---- step 1: the search
ic="" nrun=0 log=""
declare -A fband
search_run() {  # search_run BAND VC -> sets f (GHz) and ic (the run's last state)
  local band=$1 vc=$2 name kick t
  nrun=$((nrun + 1)); name=$(printf 'search%02d' $nrun)
  if [ -z "$ic" ]; then
    # the first run: the ring's outputs held apart at the operating point, kicks tried in a fixed order
    for kick in 1:0 0.6:0.4 0.7:0.3; do
      deck "$name" "$netlist" "$band" "$vc" "$first_ns" "v(op)={${kick%:*}*vdd} v(on)={${kick#*:}*vdd}" all > "$name.sp"
      ngrun "$name" 2> "$name.err" && { rm -f "$name.err"; echo "$name: started from kick $kick" >> reruns.txt; break; }
      mv "$name.log" "$name.kick${kick/:/_}.log"
    done
    [ -f "$name.err" ] && fail "no kick started the ring (see $dir/$name.kick*.log)"
  else
    deck "$name" "$netlist" "$band" "$vc" "$search_ns" "$ic" all > "$name.sp"
    ngrun "$name" || fail "the search run $name failed"
  fi
  freq_last "$name.txt" 5 > "$name.fig" || fail "kcmeas freq failed on $dir/$name.txt"
  f=$(fig freq_ghz "$name.fig")
  ic=$(state_ic "$name.txt")
  [ -n "$ic" ] || fail "the search run $name gave no node voltages"
  log="$log band $band, $vc V: $f GHz;"
  echo "$name band=$band vc=$vc f_ghz=$f" >> search.txt
  last=$name last_band=$band last_vc=$vc
}
: > search.txt; : > reruns.txt
# the lowest band whose frequency at the window's centre reaches ftarget (15 if none does): a bisection
blo=0 bhi=15
search_run 15 "$vmid"; fband[15]=$f
if awk -v f="$f" -v t=$ftarget 'BEGIN { exit !(f >= t) }'; then
  while [ $((bhi - blo)) -gt 0 ]; do
    b=$(( (blo + bhi) / 2 ))
    search_run $b "$vmid"; fband[$b]=$f
    if awk -v f="$f" -v t=$ftarget 'BEGIN { exit !(f >= t) }'; then bhi=$b; else blo=$((b + 1)); fi
  done
fi
band=$bhi
# of that band and the one below, the one whose centre frequency is nearer ftarget (in ratio)
if [ "$band" -gt 0 ] && awk -v f="${fband[$band]}" -v t=$ftarget 'BEGIN { exit !(f >= t) }'; then
  b=$((band - 1))
  [ -n "${fband[$b]:-}" ] || { search_run $b "$vmid"; fband[$b]=$f; }
  band=$(awk -v fa="${fband[$b]}" -v fb="${fband[$band]}" -v t=$ftarget -v a=$b -v b=$band \
    'BEGIN { ea = log(t / fa); eb = log(fb / t); print (ea < eb) ? a : b }')
fi
# the band's run at the centre (again unless the last run was it: the state then holds this band)
[ "$last_band" = "$band" ] && [ "$last_vc" = "$vmid" ] || search_run "$band" "$vmid"
va=$vmid fa=$f
# the secant rule on vc inside the window; the second point 30 mV toward the target
vb=$(awk -v f="$fa" -v t=$ftarget 'BEGIN { printf "%.4f", (f < t) ? 0.38 : 0.32 }')
search_run "$band" "$vb"; fb=$f
v0=$vb f0=$fb at_target=0
for step in 1 2 3 4 5; do
  if awk -v f="$f0" -v t=$ftarget -v e=$ftol 'BEGIN { d = f / t - 1; exit !(d < e && d > -e) }'; then at_target=1; break; fi
  v0=$(awk -v a="$va" -v b="$vb" -v fa="$fa" -v fb="$fb" -v t=$ftarget -v lo=$vlo -v hi=$vhi 'BEGIN {
    if (fb == fa) exit 1; v = b + (t - fb) * (b - a) / (fb - fa)
    if (v < lo) v = lo; if (v > hi) v = hi; printf "%.4f", v }') \
    || fail "the ring's frequency does not move with its control voltage ($log)"
  if [ "$v0" = "$vb" ]; then break; fi     # pinned at the window's end, already run there
  search_run "$band" "$v0"; f0=$f
  va=$vb fa=$fb vb=$v0 fb=$f0
done
if [ $at_target = 0 ]; then
  awk -v f="$f0" -v t=$ftarget -v e=$ftol 'BEGIN { d = f / t - 1; exit !(d < e && d > -e) }' && at_target=1
fi
[ $at_target = 1 ] || echo "duty bench: 4.8 GHz not reached inside the control window at $corner: band $band at $v0 V runs at $f0 GHz ($log)" >&2
# the run the nominal and the seeds start from is the last search run, at (band, v0)
grep -q "vca = vcb = $v0 V" "$last.sp" && grep -q "band $band," "$last.sp" || fail "the last search run is not at band $band, $v0 V"
start_ic=$ic
fest=$f0
# KC_DUTY_OP_ONLY=1 (by hand, for the benches built on this deck: benches/route/run.sh): stop here and leave the
# operating point in op.txt (band, vctrl, freq_ghz, at_target, and deck = the last search run's deck, which
# holds the ring, kc_buf and the divider's stage as this bench builds them) and its last state in op_ic.txt
if [ "${KC_DUTY_OP_ONLY:-}" = 1 ]; then
  printf 'band = %s\nvctrl = %s\nfreq_ghz = %s\nat_target = %s\ndeck = %s\n' "$band" "$v0" "$fest" "$at_target" "$dir/$last.sp" > op.txt
  printf '%s\n' "$start_ic" > op_ic.txt
  exit 0
fi

# ---- steps 2 and 3: nominal and seeds, the same deck length: skip + cycles + 2 periods at the search's frequency
tstop=$(awk -v f="$fest" -v n=$((skip + cycles + 2)) 'BEGIN { printf "%.4f", n / f }')
runone() {  # runone NAME NETLIST LOAD: the deck from the start state, duty over the counted periods (NAME.fig)
  local n=$1
  deck "$n" "$2" "$band" "$v0" "$tstop" "$start_ic" "v(out) i(vs_buf)" "$3" > "$n.sp"
  ngrun "$n" || return 1
  "$kcmeas" freq --wave "$n.txt" --sig "v(out)" --vth "$vth" --skip "$skip" --cycles "$cycles" > "$n.fig" \
    || { echo "duty bench: kcmeas freq failed on $dir/$n.txt" >&2; return 1; }
}
mkdir -p seeds
# one seed: its draws, then the same netlist at the load and at the margin load
run_seed() {
  local s=$1
  bash "$root/scripts/mismatch-draws.sh" "$netlist" "$s" "seeds/netlist_$s.sp" kc_ring:xring kc_buf:xbuf \
    || { echo "duty bench: the draws of seed $s failed" >&2; return 1; }
  runone "seeds/seed_$s" "$dir/seeds/netlist_$s.sp" "$cload" && touch "seeds/seed_$s.ok"
}
run_seed_margin() {
  local s=$1
  runone "seeds/seed_${s}_100f" "$dir/seeds/netlist_$s.sp" "$cload_margin" && touch "seeds/seed_${s}_100f.ok"
}
( runone nominal "$netlist" "$cload" && touch nominal.ok ) &
( runone nominal_100f "$netlist" "$cload_margin" && touch nominal_100f.ok ) &
for s in $(seq 1 "$nseeds"); do
  while [ "$(jobs -rp | wc -l)" -ge $jobs ]; do wait -n || true; done
  run_seed "$s" &
done
wait
for s in $(seq 1 "$nseeds"); do
  while [ "$(jobs -rp | wc -l)" -ge $jobs ]; do wait -n || true; done
  [ -f "seeds/seed_$s.ok" ] || continue      # its draws or its first run failed: reported below
  run_seed_margin "$s" &
done
wait
for n in nominal nominal_100f; do [ -f $n.ok ] || fail "the nominal run $n failed (see $dir/$n.log)"; done
echo "seed,duty_pct,freq_ghz,duty_100f_pct,freq_100f_ghz" > seeds.csv
for s in $(seq 1 "$nseeds"); do
  [ -f "seeds/seed_$s.ok" ] || fail "seed $s failed (see $dir/seeds/seed_$s.log)"
  [ -f "seeds/seed_${s}_100f.ok" ] || fail "seed $s at $cload_margin failed (see $dir/seeds/seed_${s}_100f.log)"
  echo "$s,$(fig duty_pct "seeds/seed_$s.fig"),$(fig freq_ghz "seeds/seed_$s.fig"),$(fig duty_pct "seeds/seed_${s}_100f.fig"),$(fig freq_ghz "seeds/seed_${s}_100f.fig")" >> seeds.csv
done
# the buffer's supply power over a nominal run's counted periods (the load's charge included): power NAME
power() {
  local n=$1 t0 per
  t0=$("$kcmeas" edge --wave $n.txt --sig "v(out)" --vth "$vth" --nth $((skip + 1)) | sed -n 's/^edge_s = //p')
  [ -n "$t0" ] || fail "no rising edge $((skip + 1)) at out in $dir/$n.txt"
  per=$(awk -v p="$(fig period_ps $n.fig)" 'BEGIN { printf "%.6e", p * 1e-12 }')
  "$kcmeas" charge --wave $n.txt --current 'i(vs_buf)' --t0 "$t0" --period "$per" --periods "$cycles" > power_$n.fig \
    || fail "kcmeas charge failed on $dir/$n.txt"
  awk -v q="$(fig charge_fc power_$n.fig)" -v p="$per" -v v="$vdd" 'BEGIN { if (q == "") exit 1; printf "%.5f", -q * 1e-15 / p * v * 1e3 }' \
    || fail "no charge in $dir/power_$n.fig"
}
pbuf=$(power nominal)
pbuf100=$(power nominal_100f)

# ---- step 4: the statistics
"$kcmeas" spread --table seeds.csv --column duty_pct --k 3 > spread.fig || fail "kcmeas spread failed on $dir/seeds.csv"
"$kcmeas" spread --table seeds.csv --column duty_100f_pct --k 3 > spread_100f.fig || fail "kcmeas spread failed on $dir/seeds.csv (100 fF)"
{
  echo "duty_mean_pct = $(fig mean spread.fig)"
  echo "duty_sigma_pct = $(fig sigma spread.fig)"
  echo "duty_low_pct = $(fig low spread.fig)"
  echo "duty_high_pct = $(fig high spread.fig)"
  echo "seeds = $(fig count spread.fig)"
  echo "freq_ghz = $(fig freq_ghz nominal.fig)"
  echo "band = $band"
  echo "vctrl = $v0"
  echo "at_target = $at_target"
  echo "duty_nominal_pct = $(fig duty_pct nominal.fig)"
  echo "buf_power_mw = $pbuf"
  echo "duty_mean_100f_pct = $(fig mean spread_100f.fig)"
  echo "duty_sigma_100f_pct = $(fig sigma spread_100f.fig)"
  echo "duty_low_100f_pct = $(fig low spread_100f.fig)"
  echo "duty_high_100f_pct = $(fig high spread_100f.fig)"
  echo "freq_100f_ghz = $(fig freq_ghz nominal_100f.fig)"
  echo "duty_nominal_100f_pct = $(fig duty_pct nominal_100f.fig)"
  echo "buf_power_100f_mw = $pbuf100"
} > figures.txt
cat figures.txt
awk '{ u += $2; s += $3; n++ } END { printf "duty bench: ngspice CPU %.1f s user + %.1f s sys over %d runs (cpu.txt)\n", u, s, n }' cpu.txt >&2
source "$root/scripts/bench-cpu.sh"
bench_cpu "duty bench ($corner)" "$dir"
