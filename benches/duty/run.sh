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

# ---- header, netlist (ring, buffer, divider), kc_div's input stage, the deck and the runner: scripts/ring-search.sh,
# shared with the gate bench; so are the search (step 1) and its helpers
bench_label="duty bench" bench_script=benches/duty/run.sh
source "$root/scripts/ring-search.sh"
openloop_setup

deck() {  # deck NAME NETLIST BAND VC TSTOP_NS IC VECTORS [LOAD]: the open-loop deck on stdout (LOAD: $cload)
  openloop_deck "$1" "$2" "$3" "$4" "$5" "$6" "$7" "${8:-$cload}" "{vdd}" \
    "kc_buf's enable tied on (the logic level, vdd): the duty bench measures a running output"
}

# ---- step 1: the search
: > search.txt; : > reruns.txt
ring_search "$ftarget"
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
