#!/usr/bin/env bash
# benches/gate/run.sh [CORNER]: the output gate bench of kiloclock-fracn (kc_buf's enable en, the issue "A clock an
# SoC can plug in"). The ring (kc_ring) with its real loads (kc_buf, whose output is measured, into 50 fF + one wire
# load; kc_div's input stage from benches/osc/div_front.sh; wire loads on op/on), open loop, as the duty bench runs
# it. The enable en is the bench's stimulus: a full-swing PWL source with the logic's edge rate (15 ps from rail
# to rail), standing for the logic's pin oe (dout[60]); it is not a block of the IP.
#
# Steps, all counted, none timed (benches/gate/README.md):
#  1. The operating point for 4.8 GHz (scripts/ring-search.sh, the duty bench's search, shared), every search run
#     with en low from its start; the frequency read at xbuf.xa (the buffer's first inversion of ip, ungated).
#     The first search run starts from a kick at t = 0 with en low: the power-up part (the ring starting, the
#     buffer's state the operating point's with en low).
#  2. The top: band 15 at the control window's top (0.42 V), from a kick, en low: the highest frequency the gate
#     sees (the band search's top), quiet there.
#  3. The 4.8 GHz sweep: from the search's last state (en low), en low for GATE_LEAD periods, then GATE_N pulses,
#     one every (GATE_PER + 1/16) periods of the search's frequency, high GATE_ON periods each: its rises and its
#     falls step through the period one sixteenth at a time (the phases then measured from the waveform by kcmeas
#     gate, never assumed). kcmeas gate: min_pulse_pct, edges_while_off (after 4 periods of synchroniser latency,
#     off_bound), the on and off latencies, the phases' largest gaps.
#  4. The buffer's supply power at 4.8 GHz with the gate on: from the same state, en high from t = 0, the charge
#     of vdd_buf over GATE_PCYC whole periods after GATE_PSKIP rising edges of out (kcmeas charge).
#  5. The same search for 3.2 GHz (continuing from the last search state) and the same sweep there (_3g2 names).
# Every run with en low throughout (the searches, the top) adds its edges of out (kcmeas quiet) to edges_while_off.
# Prints (name = number): min_pulse_pct, edges_while_off, on_latency_max_periods, off_latency_max_periods,
# phase_gap_rise_pct, phase_gap_fall_pct, the parts of edges_while_off (edges_sweep, edges_3g2_sweep,
# edges_powerup, edges_search, edges_top), min_high_pct, min_low_pct, on_latency_min_periods, stops_high,
# period_ps, en_pulses; the 3.2 GHz sweep's figures with _3g2 appended (min_pulse_pct_3g2, edges_while_off_3g2,
# ...; edges_while_off counts them too), buf_power_mw, freq_ghz, band, vctrl, at_target,
# freq_3g2_ghz, band_3g2, vctrl_3g2, at_target_3g2, top_freq_ghz, top_max_v (the output's highest voltage in the
# runs with en low); the ngspice CPU (user + sys, every run) on stderr and in cpu.txt.
# The bench fails (non-zero exit) on a failed run or measurement, and when a sweep's phases leave a gap larger than
# GATE_MAXGAP % of a period (the sweep did not cover the period).
#
# Under the sign-off command it is a command bench: the corner from SIGNOFF_CORNER, models, temperature, vdd and
# corner parameters from $SIGNOFF_HEADER, the leaf blocks (kc_ring, kc_buf, kc_div) from $SIGNOFF_NETLIST, run
# folder $SIGNOFF_DIR. By hand (make gate CORNER=tt) it writes the header with scripts/header.sh and collects
# circuits/*.sp itself, in build/gate/CORNER (or KC_RUNDIR). KC_WIRESCALE scales every wire load.
set -euo pipefail
# Under the sign-off command this bench yields the CPU to the transistor loop benches (nice 19: scripts/bench-nice.sh).
source "$(dirname "${BASH_SOURCE[0]}")/../../scripts/bench-nice.sh"
bench_nice 19
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
corner=${SIGNOFF_CORNER:-${1:-tt}}
kcmeas=$root/build/meas/kcmeas
bench_label="gate bench"
fail() { echo "gate bench: $*" >&2; exit 1; }

# ---- the bench's constants
cload=50f                    # the buffer's load (plus one wire load), as the duty bench's rows
vlo=0.28 vhi=0.42 vmid=0.35  # the control window (the issue "Analog margins")
ftol=0.002 search_ns=1.5 first_ns=3   # the search's tolerance and run lengths (the duty bench's)
lead=4                       # periods with en low at the start of a sweep
per=10                       # en's period: per + 1/16 periods of the search's frequency
on=4.5                       # en high for this many periods of each
npulse=16                    # en pulses a sweep: 16 phases
bound=4                      # periods after an en fall before an edge counts as an edge while off
maxgap=12.5                  # the largest phase gap allowed (%): twice the sweep's step
pskip=5 pcyc=3               # the power run: rising edges of out dropped, periods counted
trise=15p                    # en's edges, rail to rail (the logic's edge rate)
tmax=${KC_TMAX:-3p}          # the largest time step (the duty bench's)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  [ -z "${KC_TMAX:-}" ] || fail "KC_TMAX is a development override, never signed off"
fi

[ -x "$kcmeas" ] || fail "no $kcmeas: run 'make meas' first"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
if [ -n "${SIGNOFF_DIR:-}" ]; then
  dir=$SIGNOFF_DIR
else
  dir=${KC_RUNDIR:-$root/build/gate/$corner}
  export SPICE_USERINIT_DIR=$root/build/spice
  [ -s "$SPICE_USERINIT_DIR/.spiceinit" ] || fail "no (or an empty) $SPICE_USERINIT_DIR/.spiceinit: run 'make spiceinit'"
fi
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
cd "$dir"
# this bench's own files from an earlier run in the same folder (never the header or netlist the command gives)
rm -f s48_[0-9]* s32_[0-9]* top.* sweep48.* sweep32.* power48.* power.fig quiet_*.fig figures.txt search.txt \
  reruns.txt cpu.txt div_front.sp leaves.sp bench_cpu.txt

# ---- header, netlist (ring, buffer, divider), kc_div's input stage, the deck and the runner: scripts/ring-search.sh,
# shared with the duty bench; so are the search and its helpers
bench_script=benches/gate/run.sh
source "$root/scripts/ring-search.sh"
openloop_setup
grep -Eiq '^\.subckt +kc_buf +ip +in +en +out +vdd +vss *$' "$netlist" || fail "kc_buf's ports are not 'ip in en out vdd vss'"

en_src="0"   # the enable's source value: 0 (low throughout) unless a run sets a PWL
deck() {  # deck NAME NETLIST BAND VC TSTOP_NS IC VECTORS: the open-loop deck on stdout (en from $en_src)
  openloop_deck "$1" "$2" "$3" "$4" "$5" "$6" "$7" "$cload" "$en_src" \
    "the enable: the bench's stimulus, standing for the logic's pin oe"
}

# quiet NAME [COLUMN]: the edges of out (column out, as `wrdata all` names it, unless given) in NAME.txt (en low
# throughout) -> quiet_NAME.fig
quiet() {
  "$kcmeas" quiet --wave "$1.txt" --sig "${2:-out}" --vth "$vth" > "quiet_$1.fig" || fail "kcmeas quiet failed on $dir/$1.txt"
}

# ---- step 1: the search for 4.8 GHz, en low (search_sig: xbuf.xa runs whenever the ring does)
search_sig=xbuf.xa
: > search.txt; : > reruns.txt
search_prefix=s48_
ring_search 4.8
band48=$band v48=$v0 at48=$at_target ic48=$start_ic f48=$fest
nsearch48=$nrun

# en's PWL for a sweep at frequency F (GHz): low for lead periods, then npulse pulses (period per + 1/16, high on
# periods, edges trise), low to the end; tstop = the last fall + bound + 3 periods
sweep_pwl() {
  awk -v f="$1" -v lead=$lead -v per=$per -v on=$on -v n=$npulse -v tr="${trise%p}" -v vdd="$vdd" -v b=$bound 'BEGIN {
    T = 1e-9 / f; tr *= 1e-12; P = (per + 1 / 16) * T; s = "PWL(0 0"
    for (k = 0; k < n; k++) { r = lead * T + k * P; fl = r + on * T
      s = s sprintf(" %.6e 0 %.6e %s %.6e %s %.6e 0", r - tr / 2, r + tr / 2, vdd, fl - tr / 2, vdd, fl + tr / 2) }
    printf "%s)\n%.4f\n", s, (fl + (b + 3) * T) * 1e9 }'
}
sweep_run() {  # sweep_run NAME BAND VC IC F
  local n=$1 p
  p=$(sweep_pwl "$5")
  en_src=$(sed -n 1p <<< "$p")
  deck "$n" "$netlist" "$2" "$3" "$(sed -n 2p <<< "$p")" "$4" "v(out) v(en)" > "$n.sp"
  en_src=0
  ngrun "$n" || return 1
  "$kcmeas" gate --wave "$n.txt" --out "v(out)" --en "v(en)" --vth "$vth" --off-bound $bound > "$n.fig" \
    || { echo "gate bench: kcmeas gate failed on $dir/$n.txt" >&2; return 1; }
}
power_run() {  # power_run NAME BAND VC IC F: en high from t = 0, the buffer's power over pcyc periods
  local n=$1 tstop
  tstop=$(awk -v f="$5" -v n=$((pskip + pcyc + 3)) 'BEGIN { printf "%.4f", n / f }')
  en_src="{vdd}"
  deck "$n" "$netlist" "$2" "$3" "$tstop" "$4" "v(out) i(vs_buf)" > "$n.sp"
  en_src=0
  ngrun "$n" || return 1
  "$kcmeas" freq --wave "$n.txt" --sig "v(out)" --vth "$vth" --skip $pskip --cycles $pcyc > "$n.fig" \
    || { echo "gate bench: kcmeas freq failed on $dir/$n.txt" >&2; return 1; }
}

# ---- step 3: the 4.8 GHz sweep (the runs one after the other: a run left behind by a failed bench would share
# the folder with the next one)
sweep_run sweep48 "$band48" "$v48" "$ic48" "$f48" || fail "the 4.8 GHz sweep failed (see $dir/sweep48.log)"
# ---- step 2: the top, from a kick, en low
deck top "$netlist" 15 "$vhi" "$first_ns" "v(op)={vdd} v(on)=0" "v(out) v(xbuf.xa)" > top.sp
ngrun top || fail "the top run failed (see $dir/top.log)"
"$kcmeas" freq --wave top.txt --sig "v(xbuf.xa)" --vth "$vth" --skip 3 --cycles 5 > top.fig || fail "kcmeas freq failed on $dir/top.txt"
quiet top "v(out)"
# ---- step 4
power_run power48 "$band48" "$v48" "$ic48" "$f48" || fail "the power run failed (see $dir/power48.log)"
# ---- step 5: the search for 3.2 GHz, from the last search state, and its sweep
search_prefix=s32_
ring_search 3.2
band32=$band v32=$v0 at32=$at_target ic32=$start_ic f32=$fest
sweep_run sweep32 "$band32" "$v32" "$ic32" "$f32" || fail "the 3.2 GHz sweep failed (see $dir/sweep32.log)"

# ---- quiet in every run with en low throughout
epow=0 esearch=0 vmax=-1
for f in s48_[0-9]*.txt s32_[0-9]*.txt; do
  n=${f%.txt}; quiet "$n"
  e=$(fig edges "quiet_$n.fig"); [ -n "$e" ] || fail "no edge count for $n"
  if [ "$n" = s48_01 ]; then epow=$e; else esearch=$((esearch + ${e%.*})); fi
  vmax=$(awk -v a="$vmax" -v b="$(fig max_v "quiet_$n.fig")" 'BEGIN { print (b > a) ? b : a }')
done
[ -f s48_01.txt ] || fail "no power-up run s48_01"
etop=$(fig edges quiet_top.fig)
vmax=$(awk -v a="$vmax" -v b="$(fig max_v quiet_top.fig)" 'BEGIN { print (b > a) ? b : a }')

# ---- the power: charge over the counted periods of the power run
t0=$("$kcmeas" edge --wave power48.txt --sig "v(out)" --vth "$vth" --nth $((pskip + 1)) | sed -n 's/^edge_s = //p')
[ -n "$t0" ] || fail "no rising edge $((pskip + 1)) at out in $dir/power48.txt"
pper=$(awk -v p="$(fig period_ps power48.fig)" 'BEGIN { printf "%.6e", p * 1e-12 }')
"$kcmeas" charge --wave power48.txt --current 'i(vs_buf)' --t0 "$t0" --period "$pper" --periods "$pcyc" > power.fig \
  || fail "kcmeas charge failed on $dir/power48.txt"
pbuf=$(awk -v q="$(fig charge_fc power.fig)" -v p="$pper" -v v="$vdd" 'BEGIN { if (q == "") exit 1; printf "%.5f", -q * 1e-15 / p * v * 1e3 }') \
  || fail "no charge in $dir/power.fig"

# ---- the sweeps must have covered the period
for s in sweep48 sweep32; do
  for g in phase_gap_rise_pct phase_gap_fall_pct; do
    x=$(fig $g $s.fig); [ -n "$x" ] || fail "no $g in $dir/$s.fig"
    awk -v x="$x" -v m=$maxgap 'BEGIN { exit !(x <= m) }' || fail "$s: $g = $x %, above $maxgap %: the sweep did not cover the period"
  done
done
ew48=$(fig edges_while_off sweep48.fig) ew32=$(fig edges_while_off sweep32.fig)
total=$(awk -v a="$ew48" -v b="$ew32" -v c="$epow" -v d="$esearch" -v e="$etop" 'BEGIN { printf "%d", a + b + c + d + e }')
{
  echo "min_pulse_pct = $(fig min_pulse_pct sweep48.fig)"
  echo "edges_while_off = $total"
  for k in on_latency_max_periods off_latency_max_periods phase_gap_rise_pct phase_gap_fall_pct; do echo "$k = $(fig $k sweep48.fig)"; done
  echo "edges_sweep = $ew48"
  echo "edges_3g2_sweep = $ew32"
  echo "edges_powerup = $epow"
  echo "edges_search = $esearch"
  echo "edges_top = $etop"
  for k in min_high_pct min_low_pct on_latency_min_periods stops_high period_ps; do echo "$k = $(fig $k sweep48.fig)"; done
  echo "en_pulses = $(fig en_rises sweep48.fig)"
  for k in min_pulse_pct min_high_pct min_low_pct edges_while_off on_latency_max_periods on_latency_min_periods \
           off_latency_max_periods phase_gap_rise_pct phase_gap_fall_pct stops_high period_ps; do
    echo "${k}_3g2 = $(fig $k sweep32.fig)"
  done
  echo "en_pulses_3g2 = $(fig en_rises sweep32.fig)"
  echo "buf_power_mw = $pbuf"
  echo "freq_ghz = $(fig freq_ghz power48.fig)"
  echo "band = $band48"
  echo "vctrl = $v48"
  echo "at_target = $at48"
  echo "freq_3g2_ghz = $f32"
  echo "band_3g2 = $band32"
  echo "vctrl_3g2 = $v32"
  echo "at_target_3g2 = $at32"
  echo "top_freq_ghz = $(fig freq_ghz top.fig)"
  echo "top_max_v = $vmax"
} > figures.txt
cat figures.txt
awk '{ u += $2; s += $3; n++ } END { printf "gate bench: ngspice CPU %.1f s user + %.1f s sys over %d runs (cpu.txt)\n", u, s, n }' cpu.txt >&2
source "$root/scripts/bench-cpu.sh"
bench_cpu "gate bench ($corner)" "$dir"
