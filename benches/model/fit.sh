#!/usr/bin/env bash
# benches/model/fit.sh DIR [CORNER] [full|step|spur]: the block benches of the model kcsim at one corner, and its
# fit file. SUBSET (the third argument, or KC_FIT_SUBSET; full unless given): step measures only what kcsim's
# step mode reads (the compare bench's start: ring, pump, PFD, the DAC's code tables at trim 16, filter,
# divider) and marks the fit "# subset step" (no comparator, trim table, .noise or ring noise; kcsim then
# serves the fit for --step --trim 16 only). spur (the spurs bench, benches/spurs/run.sh) measures everything
# but the ring's noise bench and the pump's and DAC's .noise decks (the comparator's .noise, cmp_noise_mv, stays:
# the calibration's cold start reads it) and marks the fit "# subset spur" (kcsim serves it for --spur-set only).
#
# Measures every analog block that the model describes, at the corner of the header it is given, in DIR, and
# writes DIR/fit.txt: "name = value" lines (arrays space separated), the keys of the model's fit (model/
# README.md), a first comment line "# corner CORNER". Under the sign-off command the header and the leaf
# netlist are $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the corner is SIGNOFF_CORNER; by hand the header comes
# from scripts/header.sh CORNER and the netlist is circuits/*.sp (the leaves), as benches/loop/run.sh does.
#
# Every value is a simulation's at that corner, read by a kcmeas subcommand (meas/sub_fit.cpp, and the
# oscillator's `kcmeas sweep`), except the design constants named below (the 250 MHz reference, the word 16.4
# that sets the lock frequency and the DAC pulse, the control window) and what is parsed from the netlist
# (the filter's R and C with the corner's spread). Any ngspice failure, a missing figure or a failed kcmeas
# stops the script with a non-zero exit and a message naming what failed.
#
# Benches (each one or more ngspice decks in DIR). Every bench starts at once, and every ngspice run of the fit
# (its helpers' below included) takes one of KC_FIT_JOBS tokens (4 unless set) first: at most that many run at
# once, and which deck waits for which changes no deck and no file (scripts/jobpool.sh; "the pool" below):
#   ring      the ring's table, band by band at each control voltage: benches/osc/table.sh (the oscillator
#             bench's own sweep, with the ring's real loads; split in three transients a voltage, bands
#             12..15, 6..11 and 0..5, each at its own step), run in DIR/ring
#   cp_dc     kc_cp + kc_bias (10 uA into iref), one copy with the up leg on, one with the dn leg on, the
#             filter half stepped over the control window's five points (benches/osc/window.sh, 0.28 .. 0.42 V)
#             in levels of 3 ns (static currents): cp_iup_ua, cp_idn_ua
#   pfd       kc_pfd + kc_cp + kc_bias, ref 250 MHz, the divider edge moved by -30 .. +30 ps from period to
#             period, each edge shaped as the loop's (the loop bench's reference; kc_div's output edge from the
#             div bench, which this job runs first), one deck with both filter halves at each of the control
#             window's points: charge against phase fitted by a line (the static phase offset where it
#             crosses zero) and the up/dn overlap (reset): pfd_vc_v, pfd_offset_ps (one a point), pfd_reset_ps
#   dac_code  kc_dac + kc_bias at 0.35 V, trim 16: the charge of one en pulse (2 VCO periods at the lock
#             frequency, an ideal pulse at the block's boundary) a row of 0.8 ns, sourced then sunk, at the
#             multiples of 4 and 1, 2, 30, 31, 33, 34, 46, 47, 62, 63; the others from the two low bits'
#             steps (the other even codes, then every odd code, when the checks at 30, 31, 46, 47 are off)
#   dac_vt    the same at the window's other four points (0.28, 0.315, 0.385, 0.42 V; codes 0 and 63, both
#             signs: the LSB)
#   dac_trim  code 63 sourced at 0.35 V, one pulse a trim code, each from its own operating point (the trim
#             ratio, against trim 16): the base and each segment alone (0, 1, 2, 4, 8, 16), 31 for the
#             mirror's compression, 15 and 21 as checks of that model; every code when a check is off
#   cmp       kc_cmp biased by kc_bias (10 uA into iref), inputs through 10 kOhm, clocked at 500 MHz: five decisions at +-1 mV (delay),
#             then a rising staircase of inputs per trim code (0, and +-31 when kc_cmp has its trim): a
#             coarse run (1.5 mV steps on -13.5 .. +13.5 mV, each code on its part of it: the trim's 31 steps
#             reach about 10 mV), then a fine run about each threshold (+-0.9 mV, 0.1 mV steps)
#   div       kc_div at 4.1 GHz (16.4 x 250 MHz), m = 16, powered up from zero: ckp edge to divo edge (the
#             edges of VCO periods 18 to 46; of the last 36 of 70 when those two differ by more than 0.05 ps)
#   noise     .noise (default solver: KLU breaks .noise), one deck a spectrum, at the lock point: pump output current (0.35 V, one
#             leg on, each leg in turn, the larger kept), DAC output current (code 63, en held on, each
#             sign, the larger kept), the comparator's preamplifier (clock high, its reset phase) referred to
#             its input: cp_in_a2_hz, cp_flicker_corner_hz, dac_in_a2_hz, dac_flicker_corner_hz, cmp_noise_mv
#   lf        the filter's switches and vmid: benches/lf/run.sh (the circuits' helper's bench) in DIR/lf,
#             when kc_lf has its switch ports: lf_eq_ohm, lf_hold_ohm, vmid_v
#   ring noise  benches/model/ring_noise.sh DIR (the noise helper's), when it exists: its keys are appended
# A key whose bench cannot run yet (a block without the port it needs) is left out and named on stderr
# ("fit: not measured: ..."); kcsim then refuses the fit, which is the point.
set -euo pipefail

root=${KC_ROOT:-$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)}   # KC_ROOT: runs of a snapshot of this script
here=$root/benches/model
dir=${1:?usage: fit.sh DIR [CORNER] [full|step|spur]}
corner=${SIGNOFF_CORNER:-${2:-tt}}
subset=${3:-${KC_FIT_SUBSET:-full}}
kcmeas=${KCMEAS:-$root/build/meas/kcmeas}
jobs=${KC_FIT_JOBS:-4}
# A failure anywhere (also in a bench running in the background, or in a command substitution) is written to
# DIR/fit.errors as well, and the script checks that file before it writes the fit.
fail() { echo "model fit ($corner): $*" >&2; [ -n "${errfile:-}" ] && echo "$*" >> "$errfile"; exit 1; }
errfile=""
missing=()

case $subset in full|step|spur) ;; *) fail "the subset must be full, step or spur, got '$subset'" ;; esac
[[ "$jobs" =~ ^[1-9][0-9]*$ ]] || fail "KC_FIT_JOBS must be a whole number of at least 1, got '$jobs'"
[ -x "$kcmeas" ] || fail "no $kcmeas: run 'make meas' first"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
cd "$dir"
rm -f fit.txt fit.part.txt fit.errors ./*.ok ./*.missing ./*.note
errfile=$dir/fit.errors
# ---- ngspice start-up file (by hand); under the sign-off command its own
if [ -z "${SIGNOFF_DIR:-}" ]; then
  : "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
  bash "$root/scripts/spiceinit.sh" > .spiceinit
  export SPICE_USERINIT_DIR=$dir
fi
# ---- the pool: KC_FIT_JOBS tokens (scripts/jobpool.sh), and an ngspice of the same path first on PATH that
# takes one for each run, so that the helpers this fit calls (benches/osc/table.sh, benches/model/ring_noise.sh,
# benches/lf/run.sh) run theirs through it too. KC_FIT_JOBS = 1 runs every deck one after the other.
. "$root/scripts/jobpool.sh"
pool_init "$dir/.pool" "$jobs" || fail "cannot make the pool of $jobs tokens in $dir/.pool"
pool_shim "$dir/.pool/bin" ngspice || fail "cannot write the pool's ngspice in $dir/.pool/bin"
export PATH=$dir/.pool/bin:$PATH KC_POOL_PRIO=low

# ---- header and netlist
if [ -n "${SIGNOFF_HEADER:-}" ]; then header=$SIGNOFF_HEADER
else bash "$root/scripts/header.sh" "$corner" > header.sp; header=$dir/header.sp; fi
[ -f "$header" ] || fail "no header $header"
leaves="kc_pfd kc_cp kc_dac kc_lf kc_ring kc_div kc_cmp kc_bias kc_buf"
if [ -n "${SIGNOFF_NETLIST:-}" ]; then netlist=$SIGNOFF_NETLIST
else
  netlist=$dir/netlist.sp; : > "$netlist"
  # KC_CIRCUITS (a development aid, by hand only): a folder whose leaves replace those of circuits/
  for leaf in $leaves; do
    src=$root/circuits/$leaf.sp
    [ -n "${KC_CIRCUITS:-}" ] && [ -f "$KC_CIRCUITS/$leaf.sp" ] && src=$KC_CIRCUITS/$leaf.sp
    [ -f "$src" ] || fail "no $src"
    cat "$src" >> "$netlist"
  done
fi
[ -f "$netlist" ] || fail "no netlist $netlist"
for leaf in $leaves; do grep -Eiq "^\.subckt +$leaf( |$)" "$netlist" || fail "the netlist holds no $leaf"; done

# corner parameters: every name=value on the header's .param lines (the last one wins)
param() {
  awk -v k="$1" 'BEGIN { IGNORECASE = 1 } /^\.param/ { for (i = 2; i <= NF; i++) { n = split($i, a, "=");
    if (n == 2 && tolower(a[1]) == k) v = a[2] } } END { if (v != "") print v }' "$header"
}
vdd=$(param vdd); rspread=$(param rspread); cspread=$(param cspread)
[ -n "$vdd" ] && [ -n "$rspread" ] && [ -n "$cspread" ] || fail "the header $header lacks vdd, rspread or cspread"
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# ---- design constants (not fitted)
fref=250e6                # the reference, the specification's
word=16.4                 # the fractional word of the lock point: the lock frequency, 4.1 GHz
# the control window and its five points, and the ring table's sweep (benches/osc/window.sh, the oscillator
# bench's constants); the fit's sweep is shorter than the oscillator bench's: 3 periods a band, none
# dropped, 2 counted (bench_ring; the sweep prints its settling in ring/*.fig)
. "$root/benches/osc/window.sh"
vlock=$OSC_VMID           # the lock point's filter voltage, the middle of the control window
vcs=$OSC_VFULL
# the step subset keeps the five points: KC_FIT_STEP_VCS=near takes the lock point and its two neighbours only
# (the step moves the control by millivolts about V0, which lay between them), but the model's ring then
# moves: the table's Hermite slope at 0.425 V is one-sided with three points, and kcsim --step's Kvco at V0
# came out 1.1% (tt), 4.3% (ss) and 1.1% (ff) lower, its phase errors up to 0.53 ps (ss) off the five's
[ "$subset" = step ] && [ "${KC_FIT_STEP_VCS:-full}" = near ] && vcs=$(awk -v v="$OSC_VFULL" -v m="$OSC_VMID" 'BEGIN { n = split(v, a, " ");
  for (i = 1; i <= n; i++) if (a[i] + 0 == m + 0) { printf "%s %s %s", a[i - 1], a[i], a[i + 1]; exit } }')
[ "$(wc -w <<< "$vcs")" -ge 3 ] || fail "the control window's points ($OSC_VFULL) do not hold the lock point $OSC_VMID inside them"
tvco=$(awk -v w=$word -v f=$fref 'BEGIN { printf "%.6e", 1 / (w * f) }')   # 243.9 ps
ten=$(awk -v t=$tvco 'BEGIN { printf "%.4e", 2 * t }')                      # the DAC pulse: 2 VCO periods

# ---- a subcircuit's instance line from its port list in the netlist: xinst NAME SUBCKT "port=net ...".
# A port the map does not name is an error (a changed port list must be looked at, not guessed); map entries
# for ports that the subcircuit does not have are ignored, so a deck serves before and after a port change.
# (scripts/netlist.sh, shared with the pump bench)
. "$root/scripts/netlist.sh"
ports_of() { netlist_ports "$1" "$netlist"; }
has_port() { [[ " $(ports_of "$1") " == *" $2 "* ]]; }
xinst() { netlist_inst "$1" "$2" "$3" "$netlist" "the fit's decks need a look"; }

deck_head() {  # deck_head NAME [OPTIONS]: the lines every deck starts with
  echo "* kiloclock-fracn model fit, bench $1, corner $corner (benches/model/fit.sh)"
  echo ".include $header"
  echo ".include $netlist"
  echo ".param wirescale=${KC_WIRESCALE:-1}"
  # KLU for the transients (15% less CPU than Sparse 1.3 on the loop deck, the same Newton iterations); the
  # .noise decks (names noise_*) keep the default sparse solver: KLU breaks .noise (the shared notes' trap)
  # and so does a deck named in no_klu (below 0 C: dac_vt, see tmax_dacvt)
  case " $no_klu " in *" $1 "*) echo ".options method=trap${2:+ $2}"; return ;; esac
  case $1 in noise*) echo ".options method=trap${2:+ $2}" ;; *) echo ".options method=trap klu${2:+ $2}" ;; esac
}
no_klu=""
# The DAC's and the comparator's decks: 1 GOhm from every node to ground (0.35 nA at 0.35 V, 3e-4 fC in a
# charge window), without which the operating point of kc_dac + kc_bias failed at ff, -40 C for some trim
# codes (gmin and source stepping failed, as benches/dac saw with code 0); the loop bench carries 10 GOhm
shunt="rshunt=1e9"
# (the shunts add a constant 7 nA into the filter source, 0.007 fC in a DAC charge window: 2% of an LSB, the
# same at every code, so the LSB and the trim ratio do not see it)
# Their maximum step: 5 ps, and 3 ps below 0 C from the start (the code table 2 ps, below): at ff, -40 C
# every DAC and comparator deck stopped at 4 and 5 ps with "timestep too small" at kc_bias's iref node (sim()
# retries any 3 to 5 ps deck at 2 ps anyway; this only saves the failed first run). Tried on the ff code
# table at 5 ps (2026-12-19, docs/failures/fit-dac-ff-cold-step.md): a capacitor of 2, 10 or 50 fF (x
# cspread) on iref for the SoC source's output stopped at the same instant, 11.1589 ns, as without it;
# .options xmu=0.45 ran it, but xmu=0.40 and gear stopped it, and so did xmu=0.45 in the comparator's deck
temp=$(awk 'BEGIN { IGNORECASE = 1 } /^\.temp/ { v = $2 } END { print v }' "$header")
tmax_bias=5p
tmax_code=5p
# The code table below 0 C: 2 ps. At 3 ps (ff, -40 C) the sunk codes carried a numerical error of up to
# 0.11 fC (0.28 LSB) against the same deck at 2 ps, jagged from code to code (the second difference of the
# even codes' steps 0.058 fC rms at 3 ps, 0.007 at 2 ps; tt at 5 ps 0.013), which failed the odd-code
# checks at 31 and 63 (0.10 LSB) and ran every odd code as well (86 s of CPU against 62 s at 2 ps, whose
# checks were within 0.011 LSB); docs/failures/fit-dac-ff-cold-step.md
# The DAC-against-voltage deck below 0 C: the sparse solver at 2 ps from the start. At ff (-40 C) it stopped
# under KLU at 3 ps ("timestep too small", node iref, in its first transient), and then under the sparse
# solver at 3 ps again; sim()'s two retries ran it sparse at 2 ps, the run whose figures the fit kept (CI's
# run of 6baf5f7: 113 s + 49 s of CPU lost before it in each of the three fits at ff of a CI run, the model
# bench's, the compare bench's and the comparator fault's). This is that last run, written so from the start.
tmax_dacvt=""
if awk -v t="${temp:-25}" 'BEGIN { exit !(t < 0) }'; then
  tmax_bias=${KC_TMAX_COLD:-3p}; tmax_code=${KC_TMAX_COLD_CODE:-2p}; tmax_dacvt=2p; no_klu="dac_vt"
fi
control_head() {
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "option numdgt=12"
}
# sim NAME: ngspice on NAME.sp, log NAME.log; any failure is fatal and named
# sim NAME: runs NAME.sp (the step retry below); a KLU deck that still fails (its operating point or its
# transient) runs once more with the default sparse solver (klu taken off its .options line; the first log
# kept as NAME.log.klu): at ff (-40 C) the PFD deck's operating point failed under KLU ("singular matrix",
# gmin and source stepping failed, "trouble with node iref") where Sparse had converged in every earlier run
# (docs/failures/klu-operating-point-ff.md)
sim() {
  if grep -Eq '^\.options .* klu( |$)' "$1.sp"; then
    if ( errfile=""; sim_once "$1" ) 2> "$1.simerr"; then rm -f "$1.simerr"; return 0; fi
    mv "$1.log" "$1.log.klu"
    [ -f "$1.cpu" ] && mv "$1.cpu" "$1.cpu.klu"
    sed -i -E 's/^(\.options .*) klu( |$)/\1\2/' "$1.sp"
    echo "$1: failed under KLU ($(head -n 1 "$1.simerr")); rerun with the sparse solver" >> "$dir/solver_retries.txt"
    rm -f "$1.simerr"
    sim_once "$1"
    if [ -f "$1.cpu.klu" ] && [ -f "$1.cpu" ]; then   # the budget counts both runs
      awk '{ u += $1; s += $2 } END { print u, s }' "$1.cpu.klu" "$1.cpu" > "$1.cpu.sum" && mv "$1.cpu.sum" "$1.cpu"
    fi
    return 0
  fi
  sim_once "$1"
}
sim_once() {
  local timer=() rc=0   # each run's CPU seconds (user, system) in NAME.cpu, for the budget
  [ -x /usr/bin/time ] && timer=(/usr/bin/time -f "%U %S" -o "$1.cpu")
  "${timer[@]}" ngspice -b "$1.sp" > "$1.log" 2>&1 || rc=$?
  # A deck at a 3 to 5 ps maximum step that stops with "timestep too small" (seen at ff, -40 C, at kc_bias's
  # iref node: at 4 and 5 ps every DAC deck stopped, at 3 ps the code table ran) runs once more at 2 ps; the
  # first log is kept as NAME.log1
  if grep -q 'Timestep too small' "$1.log" && grep -Eq '^\.?tran 1p [^ ]+ 0 [345]p' "$1.sp"; then
    mv "$1.log" "$1.log1"
    sed -i -E 's/^(\.?tran 1p [^ ]+ 0 )[345]p/\12p/' "$1.sp"
    [ -f "$1.cpu" ] && mv "$1.cpu" "$1.cpu1"
    rc=0
    "${timer[@]}" ngspice -b "$1.sp" > "$1.log" 2>&1 || rc=$?
    if [ -f "$1.cpu1" ] && [ -f "$1.cpu" ]; then
      awk '{ u += $1; s += $2 } END { print u, s }' "$1.cpu1" "$1.cpu" > "$1.cpu.sum" && mv "$1.cpu.sum" "$1.cpu"
    fi
  fi
  [ "$rc" = 0 ] || fail "ngspice failed on $dir/$1.sp (exit $rc, see $1.log)"
  if grep -Eiq 'aborted|timestep too small|^error|error:|unable to find|unknown (model|subckt)|no such vector|could not find' "$1.log"; then
    fail "ngspice reported a failure on $dir/$1.sp: $(grep -Ei 'aborted|timestep too small|^error|error:|unable to find|unknown (model|subckt)|no such vector|could not find' "$1.log" | head -n 1)"
  fi
}
# sim_all NAME...: sim on each deck side by side (each ngspice run through the fit's pool, so at most KC_FIT_JOBS
# of the whole fit's at once); every deck that failed is named, and the fit fails. Each deck is the same as
# when it runs alone: a deck reads no other deck's output (the callers write them all first)
sim_all() {
  local n k=0 pids=() bad=""
  for n in "$@"; do ( errfile=""; sim "$n" ) 2> "$n.simfail" & pids+=($!); done
  for n in "$@"; do
    if wait "${pids[$k]}"; then rm -f "$n.simfail"; else bad="$bad $n"; fi
    k=$((k + 1))
  done
  [ -z "$bad" ] || fail "ngspice failed on deck(s)$bad ($(for n in $bad; do echo "$n: $(tail -n 1 "$n.simfail" 2>/dev/null)"; done | tr '\n' ';'))"
}
# meas OUT ARGS...: kcmeas into OUT, fatal on failure
meas() {
  local out=$1; shift
  "$kcmeas" "$@" > "$out" 2> "$out.err" || fail "kcmeas $1 failed ($dir/$out.err: $(head -n 1 "$out.err"))"
}
fig() {  # fig FILE NAME: one figure of a kcmeas output, fatal if missing
  local v
  v=$(sed -n "s/^$2 = //p" "$1" | head -n 1)
  [ -n "$v" ] || fail "no figure $2 in $dir/$1"
  echo "$v"
}
figs() {  # figs FILE PREFIX N: PREFIX_0 .. PREFIX_{N-1} as one space-separated line
  local k out=""
  for ((k = 0; k < $3; k++)); do out="$out $(fig "$1" "$2_$k")"; done
  echo "${out# }"
}
csv_times() {  # seconds, comma separated, from ns values
  awk '{ for (i = 1; i <= NF; i++) printf "%s%.6e", (i > 1 ? "," : ""), $i * 1e-9 }' <<< "$*"
}
pwl_steps() {  # pwl_steps "T0 V0 T1 V1 ..." (ns; volts or {expr}): a PWL holding each value from its time on,
               # 20 ps edges centred on the times; the first value from time 0
  awk '{ printf "PWL(0 %s", $2; prev = $2
         for (i = 3; i < NF; i += 2) if ($(i + 1) != prev) {
           printf " %.4fn %s %.4fn %s", $i - 0.01, prev, $i + 0.01, $(i + 1); prev = $(i + 1) }
         printf ")" }' <<< "$*"
}

smooth() {  # smooth TAU_PS "T0 V0 T1 V1 ..." (ns; volts, numbers): a B source's expression holding each value
            # from its time on, with tanh edges centred on the times (10..90% in 2.2 TAU): no corners, so no
            # breakpoints (a PWL corner stopped decks here with "timestep too small", as it did the loop:
            # docs/failures/loop-pulse-corner-timestep.md)
  awk -v tau="$1" '{ printf "V = %.9g", $2; prev = $2
    for (i = 3; i < NF; i += 2) if ($(i + 1) != prev) {
      printf "\n+ + (%.9g)*0.5*(1+tanh((time-%.6fe-9)/%ge-12))", $(i + 1) - prev, $i, tau; prev = $(i + 1) } }' <<< "$2"
}

# ======================================================================================= the benches
# Each bench is a function that writes its deck(s), runs them and leaves NAME.fit ("key = value" lines).

bench_ring() {
  local table=$root/benches/osc/table.sh
  [ -x "$table" ] || [ -f "$table" ] || fail "no benches/osc/table.sh (the oscillator bench's table)"
  local timer=(); [ -x /usr/bin/time ] && timer=(/usr/bin/time -f "%U %S" -o ring.cpu)
  # every control voltage's chain of transients (probe, then the parts from the top band down) starts at once
  # (OSC_JOBS), each of its ngspice runs through the fit's pool
  # Until 2026-12-20 (the change is below): 4 periods a band, the first dropped, 2 counted (the oscillator
  # bench's own sweep: 13 periods, 3 dropped, 8 counted; since 2026-12-20 6, 1 and 4, and split as here,
  # benches/osc/window.sh), and the split sweep (OSC_SPLIT: bands 12..15,
  # 6..11 and 0..5 each in its own transient, at 52 points a cycle of its fastest band, 15, 12 and 6; one
  # transient of all 16 bands at 55 points of band 15 before). At tt, 0.35 V (2026-12-19), against 5 periods
  # (2 dropped) in one transient at 55 points: 5483 time steps against 10046 (probes included); every band
  # 0.05 to 0.17% lower (trapezoidal integration's frequency error at 52 to 83 points a cycle, where one
  # transient gave the slow bands up to 180). Each part alone: 4 periods moved every band by 0.06% at most
  # (band 8, whose change 7 -> 8 flips every bit, settles slowest), 52 points by 0.03%, a split in two
  # (8..15, 0..7) bands 0..7 by -0.06 to -0.18%. At least 50 points a cycle stays checked on the written
  # time axis, part by part.
  # Since 2026-12-20: 3 periods a band, none dropped, 2 counted (OSC_SLOT 3, OSC_SETTLE 0; 4 and 1 before),
  # and the probe (band 15's start-up slot, 3 periods now) counts its first 2 periods (OSC_PROBE_SKIP 0; it
  # counted periods 2 and 3 of 4, and its first two gave band 15 within 0.14% of those at tt and ff, so the
  # top part's step moves by as much). The settle_ppm_max of the 4-period slots (the two counted periods'
  # difference) was 170 to 2300 ppm at tt: the period after a band change is not settled to better than that
  # with one period dropped either. Counting the first 2 periods instead, on the tt transients of the
  # 4-period slots, moved the bands by -0.07 .. +0.07%. The whole change (runs by hand, 2026-12-20): time
  # steps 26100 -> 19589 (tt), 25780 -> 19323 (ss), 26891 -> 20189 (ff); one part deck run side by side with
  # its old self (bands 6..11 at 0.35 V, tt) 1929 -> 1450 steps, 10.8 -> 7.5 s of CPU. The bands moved by at
  # most 0.08% (tt, band 11) and 0.11% (ff, bands 0 and 11); the model's Kvco at lock (word 16.4) 9.104 ->
  # 9.190 GHz/V (tt), 9.151 -> 9.147 (ff), 7.688 -> 7.640 (ss; bands within 0.072%), and with it the rows:
  # jitter 1.3745 -> 1.3762 ps, cancel_gain_db 12.395 -> 12.466 (tt), ss jitter 1.5130 -> 1.5109 with only
  # the table new, ff lock_time_us 12.301 -> 12.257, cal_error_pct 0.9133 -> 0.9095
  # (benches/model/README.md, the runs of 2026-12-20, for ss and every row)
  OSC_JOBS=$(wc -w <<< "$vcs") OSC_SPLIT=${KC_FIT_SPLIT-12:15 6:11 0:5} OSC_SLOT=${KC_FIT_SLOT:-3} OSC_SETTLE=${KC_FIT_SETTLE:-0} OSC_CYCLES=${KC_FIT_CYCLES:-2} \
    OSC_STEP_POINTS=${KC_FIT_STEP_POINTS:-52} OSC_PROBE_SKIP=${KC_FIT_PROBE_SKIP:-0} OSC_PROBE_CYCLES=2 "${timer[@]}" bash "$table" "$dir/ring" "$header" "$netlist" "$dir/ring.csv" $vcs > ring.out 2> ring.err \
    || fail "the ring's table failed (benches/osc/table.sh, $dir/ring.err: $(tail -n 1 ring.err))"
  {
    echo "ring_vc_v = $vcs"
    for b in $(seq 0 15); do
      local row=""
      for vc in $vcs; do
        local f
        f=$(awk -F, -v b=$b -v v=$vc 'NR > 1 && $1 == b && $2 + 0 == v + 0 { print $3 }' ring.csv)
        [ -n "$f" ] || fail "the ring's table has no band $b at $vc V ($dir/ring.csv)"
        row="$row $f"
      done
      echo "ring_f_ghz_b$b =$row"
    done
  } > ring.fit
}

bias_inst() {  # bias_inst NAME IREF IBCP IBDAC IBCMP: kc_bias on vdd_cp, hold off; the wire load of its pins
              # (the parent level's, as kc_analog gives them; on iref it also keeps the solver off a bare node)
  xinst "$1" kc_bias "iref=$2 ibcp=$3 ibdac=$4 ibcmp=$5 hold=0 holdb=vdd_cp vmid=$1_vmid vdd=vdd_cp vss=0"
  local n
  for n in "$2" "$3" "$4" "$5"; do echo "Cw_$n $n 0 {0.15f*wirescale*cspread}"; done
}

bench_cp_dc() {
  local lv="" t=0 v b="0"
  for v in $vcs; do lv="$lv $t $v"; t=$((t + 3)); b="$b $t"; done
  local pwl; pwl=$(pwl_steps "$lv")
  {
    deck_head cp_dc
    echo "Vcp vdd_cp 0 {vdd}"
    echo "Vsoc vsoc 0 {vdd}"
    echo "Vcs csel 0 {vdd}"
    echo "Vcsb cselb 0 0"
    echo "* the up copy (up on, dn off) and the dn copy (dn on, up off); each output half stepped, the other at $vlock V"
    for c in u d; do
      echo "Iref$c vsoc iref$c 10u"
      bias_inst "xb$c" "iref$c" "ib$c" "ibdac$c" "ibcmp$c"
      echo "Vdac$c ibdac$c 0 $vlock"
      echo "Vcmp$c ibcmp$c 0 $vlock"
      echo "Va$c lfa$c 0 $pwl"
      echo "Vb$c lfb$c 0 $vlock"
    done
    xinst xcu kc_cp "up=vdd_cp upb=0 dn=0 dnb=vdd_cp csel=csel cselb=cselb lfa=lfau lfb=lfbu ibias=ibu vdd=vdd_cp vss=0"
    xinst xcd kc_cp "up=0 upb=vdd_cp dn=vdd_cp dnb=0 csel=csel cselb=cselb lfa=lfad lfb=lfbd ibias=ibd vdd=vdd_cp vss=0"
    echo ".tran 10p ${t}n 0 50p"
    control_head
    echo "run"
    echo "wrdata $dir/cp_dc.txt i(vau) i(vad)"
    echo ".endc"
    echo ".end"
  } > cp_dc.sp
  sim cp_dc
  local bounds; bounds=$(csv_times "$b")
  meas cp_up.m windows --wave cp_dc.txt --col 'i(vau)' --bounds "$bounds" --from 1.5e-9 --scale 1e6 --name up
  meas cp_dn.m windows --wave cp_dc.txt --col 'i(vad)' --bounds "$bounds" --from 1.5e-9 --scale -1e6 --name dn
  {
    echo "cp_vc_v = $vcs"
    echo "cp_iup_ua = $(figs cp_up.m up "$(wc -w <<< "$vcs")")"
    echo "cp_idn_ua = $(figs cp_dn.m dn "$(wc -w <<< "$vcs")")"
  } > cp_dc.fit
}

# the rise (10 to 90% of vdd) of kc_div's output edge, ps: the median over divo's rising edges in the div
# bench's wave (div.txt, kc_div clocked at the lock frequency with the PFD's input and wire as its load)
div_rise_ps() {
  awk -v v=$vdd 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(divo)") c = i; next }
    { t = $1; x = $c
      if (n && px < 0.1 * v && x >= 0.1 * v) { lo = pt + (0.1 * v - px) / (x - px) * (t - pt); arm = 1 }
      if (n && arm && px < 0.9 * v && x >= 0.9 * v) { r[m++] = (pt + (0.9 * v - px) / (x - px) * (t - pt) - lo) * 1e12; arm = 0 }
      pt = t; px = x; n = 1 }
    END { if (m < 2) exit 1; for (i = 0; i < m; i++) for (j = i + 1; j < m; j++) if (r[j] < r[i]) { s = r[i]; r[i] = r[j]; r[j] = s }
          printf "%.4f", (m % 2) ? r[int(m / 2)] : (r[m / 2 - 1] + r[m / 2]) / 2 }' div.txt
}
bench_pfd() {
  # ref rises at 2 ns + k * 4 ns; the divider's edge at ref + dt_k; periods 0 and 1 settle (not measured: pfdcp
  # --skip KC_PFD_SKIP, 2), and the deck stops 0.1 ns after the last period's window (ref + 3 ns: pfdcp
  # reads [ref - 1 ns, ref + 3 ns]). Until 2026-12-20 periods 0 and 1 settled ("0 0 -30 0 30 10", skip 2)
  # and the deck ran 1 ns past that window: 26 ns, 13009 time steps at tt against 21.1 ns now. On that tt
  # run's wave, period 1 (the second dt = 0) taken in as well (skip 1) moved the offset by 0.0036 ps
  # (-2.0512 -> -2.0476 ps) and lowered the line's residual (0.0068 -> 0.0061 fC); period 0 does not settle
  # it (-1.67 ps with it in). The runs of the shorter deck (10559 steps at every corner): pfd_offset_ps
  # -2.0512 -> -2.0582 (tt), +0.0022 ps (ss), -1.0217 -> -1.0770 (ff: its pump settles more slowly from the
  # operating point; the residual 0.0099 -> 0.0077 fC), pfd_reset_ps within 0.0004 ps; ref_spur_dbc -68.22
  # -> -68.23 (tt), -71.92 -> -71.91 (ss), -65.72 -> -65.76 (ff) with only the PFD's keys new. Dropping the
  # dt = 10 ps period instead (two settling periods, 21.1 ns) moved pfd_reset_ps by +0.19 ps at tt (its mean
  # is over the dt values), so that period stays. Two settling periods again since the issue "Every transistor
  # on the kit's one 20 nm gate": the 20 nm pump's 1200-fin up source starts near 0 V from the operating point
  # and needed two periods at ff (the pump bench's nominal deck there: with one, the first measured period 1.3
  # fC off the line of the others; benches/pump/run.sh). This bench at ff on the merged netlists of that issue
  # (KC_FIT_ONLY="div pfd", 2026-12-22): pfd_offset_ps 3.251 .. 3.430 with one settling period, 3.000 .. 3.359
  # with two; pfd_gain_fc_per_ps 0.09249 -> 0.09149; pfd_reset_ps within 0.002 ps
  #
  # The edges and the voltages are the loop's (docs/failures/fit-pfd-offset-edges.md). The static offset of
  # kc_pfd + kc_cp is a timing skew between the PFD's two inputs, so it depends on the shape of each edge, and
  # its voltage dependence is more than the pump's static up/dn mismatch makes:
  #  - ref: the loop's reference, as the loop bench drives it (benches/loop/deck.sh: tanh(30 sin(2 pi fref t)),
  #    about 47 ps from 10 to 90%): here a tanh edge of the same slope at its crossing, tau = 1/(30 2 pi fref)
  #    = 21.2 ps. The 20 ps edges of before (tau 9.1 ps) put the offset 3.6 ps lower at tt (-2.07 against
  #    +1.53 ps, both edges changed alone).
  #  - div: kc_div's own output edge. The div bench (run first, in this job) clocks kc_div at the lock
  #    frequency with the PFD's input as its load; the PFD's div input here gets a tanh edge with that
  #    edge's 10-90% rise (tau = rise / 2.197; 14.4 ps at tt, 10 to 20 ps at the corners). At tt, 0.35 V, with
  #    the loop's ref: +2.71 ps with that tanh, +2.88 ps with kc_div itself driving the PFD (its clock at
  #    16 x 250 MHz, 140 s of CPU a deck against 14 s: not kept), +1.53 ps with the 20 ps edge.
  #  - the filter halves at each of the control window's points (the pump table's, cp_vc_v), one deck each:
  #    pfd_offset_ps is one value a point of pfd_vc_v, and the model takes it at the selected half's voltage
  #    (model/pfd.h). At ss the offset fell by 2.7 ps from 0.35 to 0.293 V (the lock voltage of band 12) with
  #    either edges, where the pump's static mismatch over the overlap makes 0.65 ps of it.
  rm -f pfd.m
  bench_div
  local rise; rise=$(div_rise_ps) || fail "fewer than two rising edges of divo in the div bench's wave ($dir/div.txt)"
  local ref_tau div_tau
  ref_tau=$(awk -v f=$fref 'BEGIN { printf "%.4f", 1e12 / (30 * 6.283185307179586 * f) }')
  div_tau=$(awk -v r=$rise 'BEGIN { printf "%.4f", r / 2.1972 }')
  echo "div rise $rise ps (tau $div_tau ps), ref tau $ref_tau ps" > pfd.edges
  local dts="${KC_PFD_DTS:-0 0 -30 0 30 10}" k=0 dt div="0 0" ref="0 0"
  for dt in $dts; do
    div="$div $(awk -v k=$k -v d=$dt -v v=$vdd 'BEGIN { r = 2 + 4 * k + d / 1000; printf "%.4f %s %.4f 0", r, v, r + 1 }')"
    ref="$ref $(awk -v k=$k -v v=$vdd 'BEGIN { r = 2 + 4 * k; printf "%.4f %s %.4f 0", r, v, r + 2 }')"
    k=$((k + 1))
  done
  local tstop; tstop=$(awk -v k=$k 'BEGIN { printf "%.1f", 2 + 4 * (k - 1) + 3.1 }')
  # KC_PFD_VCS: the decks' voltages (the window's five unless set; it must hold the lock point). The five
  # decks and the div bench cost about 130 s of CPU a corner against 14 s for the one deck of before (the
  # runs of docs/failures/fit-pfd-offset-edges.md, three fits side by side); three points (0.28 0.35 0.42)
  # would save about 45 s: not tried
  local i=0 vlf offs="" name decks="" pvcs=${KC_PFD_VCS:-$vcs}
  for vlf in $pvcs; do
    name=pfd_$i
    {
      # 1 GOhm from every node (as the DAC's and comparator's decks): with kc_pfd's ls gates (the issue "A low-spur
      # configuration") the operating point of kc_pfd + kc_cp + kc_bias failed at ff at 0.315 .. 0.385 V (gmin and
      # source stepping, "singular matrix" at kc_cp's nodes, iref); with the shunts it converges (run here,
      # 2026-12-22; docs/failures/fit-pfd-ff-op-ls-gates.md); 0.35 nA at 0.35 V against the pump's 100 uA
      deck_head pfd "$shunt"
      echo "Vpf vdd_pfd 0 {vdd}"
      echo "Vcp vdd_cp 0 {vdd}"
      echo "Vsoc vsoc 0 {vdd}"
      echo "Iref vsoc iref 10u"
      bias_inst xb iref ibcp ibdac ibcmp
      echo "Vdac ibdac 0 $vlf"
      echo "Vcmp ibcmp 0 $vlf"
      echo "* the reference and the divider at the PFD's boundary, each with the loop's edge (tanh, no corners):"
      echo "* the loop bench's reference (tau $ref_tau ps) and kc_div's output edge ($rise ps from 10 to 90%)"
      echo "Bref ref 0 $(smooth "$ref_tau" "$ref")"
      echo "Bdiv div 0 $(smooth "$div_tau" "$div")"
      echo "Vcs csel 0 {vdd}"
      echo "Vcsb cselb 0 0"
      echo "* both filter halves at $vlf V"
      echo "Va lfa 0 $vlf"
      echo "Vb lfb 0 $vlf"
      xinst xp kc_pfd "ref=ref div=div up=up upb=upb dn=dn dnb=dnb en=0 ls=0 vdd=vdd_pfd vss=0"
      xinst xc kc_cp "up=up upb=upb dn=dn dnb=dnb csel=csel cselb=cselb lfa=lfa lfb=lfb ibias=ibcp vdd=vdd_cp vss=0"
      for n in up upb dn dnb; do echo "Cw_$n $n 0 {0.15f*wirescale*cspread}"; done
      # the PFD's flip-flops start in their reset state (kc_pfd's header; benches/pfdcp does the same)
      if awk 'BEGIN{IGNORECASE=1} /^\.subckt +kc_pfd/{on=1} on&&/^\.ends/{on=0} on&&/ yu /{f=1} END{exit !f}' "$netlist"; then
        echo ".ic v(xp.yu)={vdd} v(xp.yd)={vdd}"
      fi
      echo ".tran 1p ${tstop}n 0 ${KC_PFD_TMAX:-2p}"
      control_head
      echo "run"
      echo "wrdata $dir/$name.txt v(ref) v(div) v(up) v(dn) i(va)"
      echo ".endc"
      echo ".end"
    } > $name.sp
    decks="$decks $name"
    i=$((i + 1))
  done
  # the decks side by side, then kcmeas on each in the order of the voltages (until this issue each deck ran
  # after the one before it and its kcmeas)
  sim_all $decks
  i=0
  for vlf in $pvcs; do
    name=pfd_$i
    meas $name.m pfdcp --wave $name.txt --ref 'v(ref)' --div 'v(div)' --current 'i(va)' --up 'v(up)' --dn 'v(dn)' \
      --fref $fref --skip "${KC_PFD_SKIP:-2}" --vth "$half"
    offs="$offs $(fig $name.m offset_ps)"
    # the overlap and the gain: the deck at the lock point's voltage (the middle of the window)
    awk -v a=$vlf -v b=$vlock 'BEGIN { exit !(a + 0 == b + 0) }' && cp $name.m pfd.m
    i=$((i + 1))
  done
  [ -f pfd.m ] || fail "the PFD decks' voltages ($pvcs) do not hold the lock point $vlock"
  {
    echo "pfd_reset_ps = $(fig pfd.m reset_ps)"
    echo "pfd_vc_v = $pvcs"
    echo "pfd_offset_ps =$offs"
    echo "pfd_gain_fc_per_ps = $(fig pfd.m gain_fc_per_ps)"
  } > pfd.fit
}

# DAC decks from a row table: "code sgn trim vlf len_ns" per row; en rises 0.65 ns before each row's end, and
# the row's charge is the integral over [end - 0.70 ns, end - 0.01 ns]: from 50 ps before en's rise to 150 ps
# after its fall (the output current is back at its leakage within 0.1 ns of en's fall: on the tt run of
# 2026-12-19 with rows of 1.1 ns, the charge outside [rise - 50 ps, fall + 150 ps] was the shunt's leakage
# alone, -0.0019 fC at every code); code, sign, trim and filter voltage change at the row's start, 0.15 ns
# before en rises in a row of dac_row = 0.8 ns (en is low then: the bits reach the output only through en)
dac_row=${KC_DAC_ROW:-0.8}
dac_deck() {  # dac_deck NAME ROWFILE [TMAX]
  local name=$1 rows=$2 tmax=${3:-$tmax_bias} n
  n=$(wc -l < "$rows")
  awk '{ t += $5; print t }' "$rows" > "$name.ends"
  local tstop; tstop=$(tail -n 1 "$name.ends")
  local en="0 0" e
  for e in $(cat "$name.ends"); do
    en="$en $(awk -v e=$e -v w=$ten -v v=$vdd 'BEGIN { r = e - 0.65; printf "%.4f %s %.4f 0", r, v, r + w * 1e9 }')"
  done
  bits() {  # bits FIELD BIT: the levels of one logic input, row by row
    awk -v f=$1 -v b=$2 -v vd=$vdd '{ v = (b < 0) ? $f : int($f / 2 ^ b) % 2; printf "%s %s ", t + 0, (v ? vd : 0); t += $5 }' "$rows"
  }
  {
    deck_head "$name" "$shunt"
    echo "Vvdd vdd_cp 0 {vdd}"
    echo "Vsoc vsoc 0 {vdd}"
    echo "Iref vsoc iref 10u"
    bias_inst xb iref ibcp ibdac ibcmp
    echo "Vcp ibcp 0 $vlock"
    echo "Vcmp ibcmp 0 $vlock"
    echo "* en: 2 VCO periods at the lock frequency ($ten s), 15 ps edges (the divider's pulse, a bench stimulus);"
    echo "* every stimulus is a B source with tanh edges (no corners); the filter halves' current through 0 V sources"
    echo "Ben en 0 $(smooth 6.8 "$en")"
    local lv; lv=$(awk '{ printf "%s %s ", t + 0, $4; t += $5 }' "$rows")
    echo "Blfa lfas 0 $(smooth 20 "$lv")"
    echo "Vlfa lfa lfas 0"
    echo "Blfb lfbs 0 $(smooth 20 "$lv")"
    echo "Vlfb lfb lfbs 0"
    echo "Vcsel csel 0 {vdd}"
    echo "Vcselb cselb 0 0"
    for i in 0 1 2 3 4 5; do echo "Bd$i d$i 0 $(smooth 9.1 "$(bits 1 $i)")"; done
    echo "Bsgn sgn 0 $(smooth 9.1 "$(bits 2 -1)")"
    for i in 0 1 2 3 4; do echo "Bt$i t$i 0 $(smooth 9.1 "$(bits 3 $i)")"; done
    xinst xdac kc_dac "d0=d0 d1=d1 d2=d2 d3=d3 d4=d4 d5=d5 sgn=sgn en=en t0=t0 t1=t1 t2=t2 t3=t3 t4=t4 csel=csel cselb=cselb lfa=lfa lfb=lfb iref=ibdac vdd=vdd_cp vss=0"
    # 5 ps at most: with 10 ps the solver stops (timestep too small) at the bias's diode-connected node
    echo ".tran 1p ${tstop}n 0 ${KC_DAC_TMAX:-$tmax}"
    control_head
    echo "run"
    echo "wrdata $dir/$name.txt i(vlfa) v(en)"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  sim "$name"
  local starts; starts=$(awk '{ printf "%s%.6e", (NR > 1 ? "," : ""), ($1 - 0.70) * 1e-9 }' "$name.ends")
  meas "$name.m" windows --wave "$name.txt" --col 'i(vlfa)' --bounds "$starts,$(awk -v e=$tstop 'BEGIN { printf "%.6e", e * 1e-9 }')" \
    --to 0.69e-9 --mode integral --scale 1e15 --name q
  meas "$name.en" delay --wave "$name.txt" --trig 'v(en)' --targ 'v(en)' --trig-edge rise --targ-edge fall --vth "$half"
}

# The code table, each sign. Run: the codes that are multiples of 4; 1, 2, 33, 34, 62 and 63 (the steps of the
# two low bits at three points); 30, 31, 46 and 47 (the checks). A code c = 2 mod 4 not run is code c - 2
# plus bit 1's step d1(c), an odd code c not run is code c - 1 plus bit 0's step d0(c), each step piecewise
# linear in c through its three measurements (d1: code 2 less 0, 34 less 32, 62 less 60; d0: code 1 less 0,
# 33 less 32, 63 less 62). Checks: codes 30, 31, 46 and 47 against that chain; any one off by more than
# KC_CODE_TOL (0.05) LSB runs the other even codes too, and the odd codes then come from the even ones as
# before (d0 linear through codes 1 and 33, checks at 31 and 63); off again, every odd code is run
# (dac_code.check says which was done). On the tables of 2026-12-19 (tt, ss at 5 ps, ff at 2 ps: every even
# code run) the codes 2 mod 4 from bit 1's step were off by at most 0.010 LSB, the checks at 30, 31 and 46 by
# at most 0.026 LSB. The odd codes from the even ones (the second stage): at most 0.011 fC (0.029 LSB, tt,
# code 63) off at any code of any corner on the full tables; code c - 1 plus code 1's step alone by 0.023 fC
# (0.059 LSB, ss).
dac_code_rows() {  # dac_code_rows "CODE ...": the row table, the settling row first, then each code sourced and
                   # sunk in turn
  local c
  # the first row: code 63, so that the operating point converges (benches/dac, ff at -40 C), KC_CODE_SETTLE
  # (0.8 ns, one row) long: the deck starts from its operating point at the rows' voltage, so nothing is left
  # to settle (2.5 ns until 2026-12-20; the same cut in dac_vt moved no row's charge by more than 2e-6 fC)
  echo "63 0 16 $vlock ${KC_CODE_SETTLE:-0.8}"
  # Sourced and sunk rows alternate (until 2026-12-19 every code was sourced, then every code sunk): kc_dac's
  # dump node is held at the filter voltage by a follower (kc_dac's header), and a run of same-sign pulses 0.8
  # ns apart (60% of the time on, against 12% in the loop's 4 ns period) drew up to 30 uA from it on average,
  # which put it 15-30 mV off the filter voltage; alternating signs keep its mean load near zero
  for c in $1; do echo "$c 0 16 $vlock $dac_row"; echo "$c 1 16 $vlock $dac_row"; done
}
bench_dac_code() {
  local run tol=${KC_CODE_TOL:-0.05} how stage=1 rest
  run="$(seq 0 4 60 | tr '\n' ' ')1 2 30 31 33 34 46 47 62 63"
  [ "${KC_CODE_ALL:-}" = 1 ] && run=$(seq 0 63) && stage=3
  run=$(tr ' ' '\n' <<< "$run" | grep . | sort -n | tr '\n' ' ')
  dac_code_rows "$run" > dac_code.rows
  dac_deck dac_code dac_code.rows "$tmax_code"
  # code_q RUNLIST FIGFILE: "sign code q" for each row run (q as measured: negative when sunk)
  code_q() {
    local list=$1 m=$2 n i=1 c
    n=$(wc -w <<< "$list")
    for c in $list; do echo "src $c $(fig "$m" q_$((2 * i - 1)))"; echo "snk $c $(fig "$m" q_$((2 * i)))"; i=$((i + 1)); done
  }
  code_q "$run" dac_code.m > dac_code.q
  code_model() {  # code_model STAGE: prints the src and snk rows (64 each, charge delivered: snk as -q), the
                  # checks to stderr; STAGE 1: the chain's anchors are the multiples of 4 (steps piecewise
                  # linear), 2: every even code (d0 linear through 1 and 33), 3: every code run, no checks
    awk -v tol=$tol -v st=$1 'function pl(c, a, b, x, ya, yb, yc) { return c <= b ? ya + (yb - ya) * (c - a) / (b - a) : yb + (yc - yb) * (c - b) / (x - b) }
      { q[$1, $2 + 0] = $3; have[$1, $2 + 0] = 1 }
      END { for (k = 0; k < 2; k++) { sg = k ? "snk" : "src"
          d1 = q[sg, 1] - q[sg, 0]; d33 = q[sg, 33] - q[sg, 32]; d63 = q[sg, 63] - q[sg, 62]; lsb = (q[sg, 63] - q[sg, 0]) / 63
          e2 = q[sg, 2] - q[sg, 0]; e34 = q[sg, 34] - q[sg, 32]; e62 = q[sg, 62] - q[sg, 60]
          for (c = 0; c < 64; c++) {
            if (c % 4 == 0 || (c % 2 == 0 && st > 1)) p[c] = q[sg, c]
            else if (c % 2 == 0) p[c] = p[c - 2] + pl(c, 2, 34, 62, e2, e34, e62)
            else if (st == 1) p[c] = p[c - 1] + pl(c, 1, 33, 63, d1, d33, d63)
            else p[c] = p[c - 1] + d1 + (d33 - d1) * (c - 1) / 32
            m = ((sg, c) in have) ? q[sg, c] : p[c]
            if ((st == 1 && (c == 30 || c == 31 || c == 46 || c == 47)) || (st == 2 && (c == 31 || c == 63)))
              printf "check %s %d %.6g %.6g %.4f\n", sg, c, q[sg, c], p[c], (p[c] - q[sg, c]) / lsb > "/dev/stderr"
            out = out sprintf(" %.10g", k ? -m : m) }
          print "dac_code_" sg "_fc =" out; out = "" } }' dac_code.q
  }
  bad_check() { awk -v tol=$tol '{ e = $6 < 0 ? -$6 : $6; if (e > tol) bad = 1 } END { exit !bad }' "$1"; }
  code_model $stage > dac_code.fit.part 2> dac_code.model
  if [ "$stage" = 3 ]; then how="every code run"
  elif ! bad_check dac_code.model; then
    how="codes 0 mod 4 and 1 2 30 31 33 34 46 47 62 63 run, codes 2 mod 4 from bit 1's step and the odd codes from bit 0's (checks at 30 31 46 47 within $tol LSB: dac_code.model)"
  else
    # stage 2: the other even codes
    rest=$(for c in $(seq 2 4 62); do [[ " $run " == *" $c "* ]] || echo $c; done | tr '\n' ' ')
    dac_code_rows "$rest" > dac_code_even.rows
    dac_deck dac_code_even dac_code_even.rows "$tmax_code"
    code_q "$rest" dac_code_even.m >> dac_code.q
    run="$run $rest"
    mv dac_code.model dac_code.model.mod4
    code_model 2 > dac_code.fit.part 2> dac_code.model
    if ! bad_check dac_code.model; then
      how="the even codes and 1 31 33 63 run (a check of the codes 2 mod 4 was off by more than $tol LSB: dac_code.model.mod4), the other odd codes from bit 0's step (checks at 31 and 63 within $tol LSB: dac_code.model)"
    else
      rest=$(for c in $(seq 1 2 63); do [[ " $run " == *" $c "* ]] || echo $c; done | tr '\n' ' ')
      dac_code_rows "$rest" > dac_code_rest.rows
      dac_deck dac_code_rest dac_code_rest.rows "$tmax_code"
      code_q "$rest" dac_code_rest.m >> dac_code.q
      code_model 3 > dac_code.fit.part 2> /dev/null
      how="every code run (a check of the codes 2 mod 4 and one of the odd codes was off by more than $tol LSB: dac_code.model.mod4, dac_code.model)"
    fi
  fi
  echo "$how" > dac_code.check
  awk '$1 == "src" && $2 == 0 { s0 = $3 } $1 == "src" && $2 == 63 { s63 = $3 } $1 == "snk" && $2 == 0 { k0 = $3 }
    $1 == "snk" && $2 == 63 { k63 = $3 } END { printf "%.6g %.6g\n", (s63 - s0) / 63, (k0 - k63) / 63 }' dac_code.q > dac_code.lsb
  {
    cat dac_code.fit.part
    echo "dac_pulse_ps = $(fig dac_code.en delay_ps)"
  } > dac_code.fit
  echo "# dac_code: $how; checks (sign, code, measured, model, error in LSB): $(awk '{ printf "%s %s %s %s %s; ", $2, $3, $4, $5, $6 }' dac_code.model)" > dac_code.note
}

# The LSB at the other control voltages: codes 0 and 63, each sign, one transient a voltage, each from its own
# operating point at that voltage (until 2026-12-19 one transient stepped the filter from voltage to voltage
# with 2.5 ns to settle: kc_dac's dump-node follower slews its 4 pF at 60 uA, 150 mV in about 10 ns, and a
# step of 150 mV left the dump node behind for every row of the next voltage: source / sink 23.4 / 25.4 fC at
# 0.425 V, ss, against 24.2 / 24.7 fC from a settled start). The rows of each transient: code 63 sourced for
# KC_DACVT_SETTLE (0.8 ns, settling), then 0 and 63 sourced, 0 and 63 sunk, 0.8 ns each. dac_vt.m keeps the
# single deck's numbering: q_0 (unused), then five q a voltage, as dac_fit reads them. The settling row was
# 2.5 ns until 2026-12-20: from an operating point at the row's own voltage the deck has nothing to settle,
# and 1.75, 1.0 and 0.8 ns moved no measured row's charge by more than 1.5e-6 fC against 2.5 ns (tt and ff,
# KC_FIT_ONLY=dac_vt); at 0.8 ns tt 4600 -> 3240 time steps, ff 11436 -> 8036 (its CPU 76 -> 40 s, loaded)
bench_dac_vt() {
  local v k=0 i rows ends tstop en="0 0" e lv=""
  rows="63 0 ${KC_DACVT_SETTLE:-0.8}
0 0 $dac_row
63 0 $dac_row
0 1 $dac_row
63 1 $dac_row"
  ends=$(awk '{ t += $3; print t }' <<< "$rows")
  tstop=$(tail -n 1 <<< "$ends")
  for e in $ends; do
    en="$en $(awk -v e=$e -v w=$ten -v v=$vdd 'BEGIN { r = e - 0.65; printf "%.4f %s %.4f 0", r, v, r + w * 1e9 }')"
  done
  vbits() { awk -v f=$1 -v b=$2 -v vd=$vdd '{ v = (b < 0) ? $f : int($f / 2 ^ b) % 2; printf "%s %s ", t + 0, (v ? vd : 0); t += $3 }' <<< "$rows"; }
  local vlist=""; for v in $vcs; do [ "$v" = "$vlock" ] || vlist="$vlist $v"; done
  {
    deck_head dac_vt "$shunt"
    echo "Vvdd vdd_cp 0 {vdd}"
    echo "Vsoc vsoc 0 {vdd}"
    echo "Iref vsoc iref 10u"
    bias_inst xb iref ibcp ibdac ibcmp
    echo "Vcp ibcp 0 $vlock"
    echo "Vcmp ibcmp 0 $vlock"
    echo "* en: 2 VCO periods at the lock frequency ($ten s), 15 ps tanh edges; the filter halves at each voltage (DC, altered)"
    echo "Ben en 0 $(smooth 6.8 "$en")"
    echo "Vlfa lfa 0 $vlock"
    echo "Vlfb lfb 0 $vlock"
    echo "Vcsel csel 0 {vdd}"
    echo "Vcselb cselb 0 0"
    for i in 0 1 2 3 4 5; do echo "Bd$i d$i 0 $(smooth 9.1 "$(vbits 1 $i)")"; done
    echo "Bsgn sgn 0 $(smooth 9.1 "$(vbits 2 -1)")"
    echo "Vt0 t0 0 0"; echo "Vt1 t1 0 0"; echo "Vt2 t2 0 0"; echo "Vt3 t3 0 0"; echo "Vt4 t4 0 {vdd}"
    xinst xdac kc_dac "d0=d0 d1=d1 d2=d2 d3=d3 d4=d4 d5=d5 sgn=sgn en=en t0=t0 t1=t1 t2=t2 t3=t3 t4=t4 csel=csel cselb=cselb lfa=lfa lfb=lfb iref=ibdac vdd=vdd_cp vss=0"
    control_head
    k=0
    for v in $vlist; do
      echo "alter vlfa dc = $v"
      echo "alter vlfb dc = $v"
      echo "tran 1p ${tstop}n 0 ${KC_DAC_TMAX:-${tmax_dacvt:-$tmax_bias}}"
      echo "wrdata $dir/dac_vt_$k.txt i(vlfa)"
      k=$((k + 1))
    done
    echo ".endc"
    echo ".end"
  } > dac_vt.sp
  sim dac_vt
  local starts; starts=$(awk '{ printf "%s%.6e", (NR > 1 ? "," : ""), ($1 - 0.70) * 1e-9 }' <<< "$ends")
  echo "q_0 = 0" > dac_vt.m
  k=0
  for v in $vlist; do
    meas "dac_vt_$k.m" windows --wave "dac_vt_$k.txt" --col 'i(vlfa)' --bounds "$starts,$(awk -v e=$tstop 'BEGIN { printf "%.6e", e * 1e-9 }')" \
      --to 0.69e-9 --mode integral --scale 1e15 --name q
    for i in 0 1 2 3 4; do echo "q_$((1 + 5 * k + i)) = $(fig "dac_vt_$k.m" q_$i)"; done >> dac_vt.m
    k=$((k + 1))
  done
  echo done > dac_vt.ok
}

# The trim ratio: one short transient a trim code, each from its own operating point, in one ngspice run.
# A trim step settles slowly inside one transient (the trim mirror's long, wide gates: about 1.5 ns; rows of
# 2 and 3 ns after each step gave steps of 0.2 to 1.8%, rows of 5 ns 0.89 to 1.01%, tt), and a fresh
# operating point a code is settled by construction and costs less than 5 ns of transient.
# Not every code is run: the trim is a base mirror plus five binary segments (kc_dac's header), so the
# charge at code t is the base's (t = 0) plus each set segment's alone (t = 1, 2, 4, 8, 16 less t = 0), plus
# a pair term k (S^2 - sum s_i^2) (S the sum of the set segments' steps, s_i each one's) for the mirror's
# compression as the current grows, k fitted at t = 31. Codes 15 and 21 are run as checks: a check off by
# more than KC_TRIM_TOL (0.1%) of the ratio runs every code instead (dac_trim.check says which was done).
# On the full tables of 2026-12-19 (all 32 codes run) this form was off by at most 0.002% (tt, ff) and
# 0.042% (ss, at code 30); the segments alone (k = 0) by 0.24%, 0.43% and 0.15% at code 31.
trim_deck() {  # trim_deck NAME "T ...": one transient a trim code, the charge of one pulse each
  local name=$1 codes=$2 t i
  {
    deck_head "$name" "$shunt"
    echo "Vvdd vdd_cp 0 {vdd}"
    echo "Vsoc vsoc 0 {vdd}"
    echo "Iref vsoc iref 10u"
    bias_inst xb iref ibcp ibdac ibcmp
    echo "Vcp ibcp 0 $vlock"
    echo "Vcmp ibcmp 0 $vlock"
    echo "* one en pulse (2 VCO periods at the lock frequency, 15 ps tanh edges) at 0.25 ns; code 63, sourcing"
    echo "Ben en 0 $(smooth 6.8 "0 0 0.25 $vdd $(awk -v w=$ten 'BEGIN { printf "%.4f", 0.25 + w * 1e9 }') 0")"
    echo "Vlfa lfa 0 $vlock"
    echo "Vlfb lfb 0 $vlock"
    echo "Vcsel csel 0 {vdd}"
    echo "Vcselb cselb 0 0"
    for i in 0 1 2 3 4 5; do echo "Vd$i d$i 0 {vdd}"; done
    echo "Vsgn sgn 0 0"
    for i in 0 1 2 3 4; do echo "Vt$i t$i 0 0"; done
    xinst xdac kc_dac "d0=d0 d1=d1 d2=d2 d3=d3 d4=d4 d5=d5 sgn=sgn en=en t0=t0 t1=t1 t2=t2 t3=t3 t4=t4 csel=csel cselb=cselb lfa=lfa lfb=lfb iref=ibdac vdd=vdd_cp vss=0"
    control_head
    for t in $codes; do
      for i in 0 1 2 3 4; do
        if (( (t >> i) & 1 )); then echo "alter vt$i dc = $vdd"; else echo "alter vt$i dc = 0"; fi
      done
      echo "tran 1p 1.1n 0 ${KC_DAC_TMAX:-$tmax_bias}"
      echo "wrdata $dir/dac_trim_$t.txt i(vlfa)"
    done
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  sim "$name"
  for t in $codes; do
    meas "dac_trim_$t.m" windows --wave "dac_trim_$t.txt" --col 'i(vlfa)' --bounds 0.1e-9,1.05e-9 --mode integral \
      --scale 1e15 --name q
  done
}

bench_dac_trim() {
  local run="0 1 2 4 8 16 31 15 21" tol=${KC_TRIM_TOL:-0.1} t q16 ratio="" how
  [ "${KC_TRIM_ALL:-}" = 1 ] && run=$(seq 0 31)
  trim_deck dac_trim "$run"
  q16=$(fig dac_trim_16.m q_0)
  # the model of the codes not run (each code's charge over trim 16's)
  trim_model() {  # prints 32 ratios: measured where run, else base + segments + pair term
    local q=() k
    for t in $run; do q[$t]=$(fig dac_trim_$t.m q_0); done
    awk -v q16=$q16 -v list="$(for t in $run; do printf '%s=%s ' $t "${q[$t]}"; done)" '
      BEGIN { n = split(list, a, " "); for (j = 1; j <= n; j++) { split(a[j], b, "="); m[b[1] + 0] = b[2] / q16; have[b[1] + 0] = 1 }
        for (i = 0; i < 5; i++) s[i] = m[2 ^ i] - m[0]
        S = 0; Q = 0; for (i = 0; i < 5; i++) { S += s[i]; Q += s[i] ^ 2 }
        k = (m[31] - m[0] - S) / (S * S - Q)
        for (t = 0; t < 32; t++) { S = 0; Q = 0; for (i = 0; i < 5; i++) if (int(t / 2 ^ i) % 2) { S += s[i]; Q += s[i] ^ 2 }
          p[t] = m[0] + S + k * (S * S - Q) }
        for (t = 0; t < 32; t++) printf "%s%.6f", (t ? " " : ""), (t in have) ? m[t] : p[t]
        printf "\n"
        for (t = 0; t < 32; t++) if (t in have) printf "check %d %.6f %.6f %.4f\n", t, m[t], p[t], 100 * (p[t] - m[t]) / m[t] > "/dev/stderr" }'
  }
  ratio=$(trim_model 2> dac_trim.model)
  if [ "${KC_TRIM_ALL:-}" = 1 ]; then how="every code run"
  elif awk -v tol=$tol '$2 == 15 || $2 == 21 { e = $5 < 0 ? -$5 : $5; if (e > tol) bad = 1 } END { exit !bad }' dac_trim.model; then
    # the checks failed: run the other codes too
    local rest; rest=$(for t in $(seq 0 31); do [[ " $run " == *" $t "* ]] || echo $t; done)
    trim_deck dac_trim_rest "$rest"
    run="$run $rest"
    ratio=$(trim_model 2> dac_trim.model)
    how="every code run (a check of the segment model was off by more than $tol%: dac_trim.model)"
  else
    how="codes $run run, the others from the segment model (checks at 15 and 21 within $tol%: dac_trim.model)"
  fi
  echo "$how" > dac_trim.check
  # the trim must be monotonic (each code above the one below): the calibration's search and tracking assume
  # it (kc_dac's header); a step that is not positive fails the fit, naming the codes
  local nm; nm=$(awk '{ for (i = 2; i <= NF; i++) if (!($i > $(i - 1))) printf "%d->%d (%s, %s) ", i - 2, i - 1, $(i - 1), $i }' <<< "$ratio")
  [ -z "$nm" ] || fail "the DAC's trim is not monotonic at steps $nm($dir/dac_trim.model)"
  echo "# dac_trim: $how; check codes (code, measured, model, error %): $(awk '$2 == 15 || $2 == 21 { printf "%s %s %s %s; ", $2, $3, $4, $5 }' dac_trim.model)" > dac_trim.note
  echo "dac_trim_ratio = $ratio" > dac_trim.fit
}

dac_fit() {  # the LSB at each control voltage (0.35 V from the code table), the trim ratio
  local src="" snk="" row=2 v
  for v in $vcs; do
    if [ "$v" = "$vlock" ]; then
      src="$src $(awk '{ print $1 }' dac_code.lsb)"
      snk="$snk $(awk '{ print $2 }' dac_code.lsb)"
    else
      src="$src $(awk -v a="$(fig dac_vt.m q_$row)" -v b="$(fig dac_vt.m q_$((row + 1)))" 'BEGIN { printf "%.6g", (b - a) / 63 }')"
      snk="$snk $(awk -v a="$(fig dac_vt.m q_$((row + 2)))" -v b="$(fig dac_vt.m q_$((row + 3)))" 'BEGIN { printf "%.6g", (a - b) / 63 }')"
      row=$((row + 5))
    fi
  done
  {
    echo "dac_vc_v = $vcs"
    echo "dac_lsb_src_fc =$src"
    echo "dac_lsb_snk_fc =$snk"
  } > dac.fit
}

bench_div() {
  # 46 VCO periods, the edges from period 18 on measured (two, 16 apart): kc_div's header gives its chain
  # two output cycles to reach its counting loop, but in the 70-period runs of 2026-12-19 every divo edge
  # from the first one on came at the same phase of ckp (tt from period 28.215, ss 20.277, ff 20.174, each
  # next edge 16 periods later to 1e-4 of a period); the deck ran 70 periods and measured the last 36. Two
  # edges measured whose delays differ by more than 0.05 ps (a chain not yet in its loop) run the
  # 70-period deck instead.
  local np=${1:-46} nfrom=${2:-18}
  local tstop; tstop=$(awk -v t=$tvco -v n=$np 'BEGIN { printf "%.4f", n * t * 1e9 }')
  local tfrom; tfrom=$(awk -v t=$tvco -v n=$nfrom 'BEGIN { printf "%.6e", n * t }')
  {
    deck_head div
    echo "* the divider powered up from zero (its TSPC nodes have no DC operating point: benches/div)"
    echo "Vdd vdd_div 0 PWL(0 0 100p {vdd})"
    echo "* the VCO clock at the lock frequency ($word x $fref Hz), rail to rail, 30 ps edges, complementary"
    echo ".param tp=$tvco"
    echo "Vckp ckp 0 PULSE(0 {vdd} 0 30p 30p {tp/2-30p} {tp})"
    echo "Vckn ckn 0 PULSE({vdd} 0 0 30p 30p {tp/2-30p} {tp})"
    echo "Vm4 m4 0 {vdd}"
    for i in 0 1 2 3; do echo "Vm$i m$i 0 0"; done
    xinst xdiv kc_div "ckp=ckp ckn=ckn m0=m0 m1=m1 m2=m2 m3=m3 m4=m4 w4=0 divo=divo en=en vdd=vdd_div vss=0"
    echo "* loads: the PFD's input and wire on divo, the DAC's en gates and wire on en (as benches/div)"
    echo "Cdivo divo 0 1f"
    echo "Cen en 0 1f"
    echo ".tran 1p ${tstop}n 0 ${KC_DIV_TMAX:-5p} uic"
    control_head
    echo "run"
    echo "wrdata $dir/div.txt v(ckp) v(divo)"
    echo ".endc"
    echo ".end"
  } > div.sp
  sim div
  meas div.m delay --wave div.txt --trig 'v(ckp)' --targ 'v(divo)' --from "$tfrom" --max "$tvco" --vth "$half"
  [ "$(fig div.m count)" -ge 2 ] || fail "fewer than two divider edges in VCO periods $nfrom to $np ($dir/div.txt)"
  if [ "$np" = 46 ] && awk -v a="$(fig div.m delay_min_ps)" -v b="$(fig div.m delay_max_ps)" 'BEGIN { exit !(b - a > 0.05) }'; then
    echo "the edges of periods 18 to 46 differ by more than 0.05 ps ($(fig div.m delay_min_ps) to $(fig div.m delay_max_ps) ps): the 70-period deck" > div.note
    mv div.log div.log1; mv div.m div.m1; [ -f div.cpu ] && mv div.cpu div.cpu1
    bench_div 70 34
    if [ -f div.cpu1 ] && [ -f div.cpu ]; then
      awk '{ u += $1; s += $2 } END { print u, s }' div.cpu1 div.cpu > div.cpu.sum && mv div.cpu.sum div.cpu
    fi
    return
  fi
  echo "div_delay_ps = $(fig div.m delay_ps)" > div.fit
}

# ---- comparator: staircases of the differential input, one window a trim code
cmp_codes() {  # the trim codes measured: 0 (the offset), and the two ends of the trim when kc_cmp has it
  if has_port kc_cmp oss; then echo "0 31 -31"; else echo "0"; fi
}
cmp_period_ps=${KC_CMP_PERIOD_PS:-2000}   # one decision (clock high, reset, for the first half; q read 0.4 of it after the fall)
cmp_period=$(awk -v p=$cmp_period_ps 'BEGIN { print p / 1000 }')   # ns
ps_ns() { printf '%d.%03d' $(($1 / 1000)) $(($1 % 1000)); }       # integer ps -> ns
cmp_deck() {  # cmp_deck NAME "LO:HI ..." STEP_MV [nodelay|delay] [soft]: one staircase window per trim code, its
              # levels LO, LO + STEP, .. HI (mV); soft: a failed kcmeas threshold returns 1 instead of stopping
  local name=$1 wins=($2) st=$3 codes=($(cmp_codes))
  local t=0 k vid rows="" b=""
  # 1 warm-up decision and 5 at +-1 mV for the delay (the fine run only), then the staircases (rising, each
  # level once)
  local delay_trials="1 -1 1 -1 1"
  [ "${4:-}" = nodelay ] && delay_trials=""
  for vid in 0 $delay_trials; do rows="$rows $(ps_ns $t) $vid 0"; t=$((t + cmp_period_ps)); done
  local tdel; tdel=$(ps_ns $t)
  for k in "${!codes[@]}"; do
    b="$b $(ps_ns $t)"
    local lv
    for lv in $(awk -v w=${wins[$k]} -v s=$st 'BEGIN { split(w, a, ":"); n = int((a[2] - a[1]) / s + 0.5);
        for (i = 0; i <= n; i++) printf "%.5f ", a[1] + i * s }'); do
      rows="$rows $(ps_ns $t) $lv ${codes[$k]}"; t=$((t + cmp_period_ps))
    done
  done
  b="$b $(ps_ns $t)"
  echo "$b" > "$name.bounds"
  echo "$tdel" > "$name.tdel"
  local tstop; tstop=$(ps_ns $((t + 1000)))
  # inputs change 0.25 ns after the clock rises (reset phase), 0.75 ns before the deciding fall
  local sp="" sn="" os=() oss=""
  sp=$(awk -v cm=$vlock '{ for (i = 1; i < NF; i += 3) printf "%s %.9g ", $i + 0.25, cm + 0.5e-3 * $(i + 1) }' <<< "$rows")
  sn=$(awk -v cm=$vlock '{ for (i = 1; i < NF; i += 3) printf "%s %.9g ", $i + 0.25, cm - 0.5e-3 * $(i + 1) }' <<< "$rows")
  local bit clk
  for bit in 0 1 2 3 4; do
    os[$bit]=$(awk -v b=$bit -v vd=$vdd '{ for (i = 1; i < NF; i += 3) { c = $(i + 2); m = c < 0 ? -c : c; printf "%s %s ", $i + 0.25, (int(m / 2 ^ b) % 2 ? vd : 0) } }' <<< "$rows")
  done
  oss=$(awk -v vd=$vdd '{ for (i = 1; i < NF; i += 3) printf "%s %s ", $i + 0.25, ($(i + 2) > 0 ? vd : 0) }' <<< "$rows")
  # the clock: high (reset) from each row's start, falling (deciding) half a period later
  clk=$(awk -v vd=$vdd -v p=$cmp_period '{ for (i = 1; i < NF; i += 3) printf "%s %s %s 0 ", $i, vd, $i + p / 2 }' <<< "$rows")
  {
    deck_head "$name" "$shunt"
    echo ".param vcm=$vlock"
    echo "Vvdd vdd_pfd 0 {vdd}"
    echo "Vcp vdd_cp 0 {vdd}"
    echo "Vsoc vsoc 0 {vdd}"
    echo "* the bias: kc_bias (on vdd_cp, as in kc_analog) sinks ib's current; the IP's boundary is the 10 uA into iref"
    echo "Iref vsoc iref 10u"
    bias_inst xb iref ibcp ibdac ibcmp
    echo "Vicp ibcp 0 $vlock"
    echo "Vidac ibdac 0 $vlock"
    echo "* the clock, one decision every $cmp_period ns (faster than the loop's 4 ns: the comparator resets in well under"
    echo "* its high half and decides within tens of ps): decides on its falling edges, half a period into each row"
    echo "* (every stimulus a B source with tanh edges of 20 ps: no corners)"
    echo "Bclk clk 0 $(smooth 9.1 "$clk")"
    echo "Bsp sp 0 $(smooth 9.1 "$sp")"
    echo "Bsn sn 0 $(smooth 9.1 "$sn")"
    echo "Rsp sp inp 10k"
    echo "Rsn sn inn 10k"
    for bit in 0 1 2 3 4; do echo "Bos$bit os$bit 0 $(smooth 9.1 "${os[$bit]}")"; done
    echo "Boss oss 0 $(smooth 9.1 "$oss")"
    xinst xcmp kc_cmp "clk=clk inp=inp inn=inn q=q ib=ibcmp os0=os0 os1=os1 os2=os2 os3=os3 os4=os4 oss=oss ls=0 vdd=vdd_pfd vss=0"
    echo "Cq q 0 1f"
    # 5 ps at most: with 10 ps the solver stops (timestep too small) at ib's diode-connected node
    echo ".tran 1p ${tstop}n 0 ${KC_CMP_TMAX:-$tmax_bias}"
    control_head
    echo "run"
    echo "let vid = v(sp) - v(sn)"
    echo "wrdata $dir/$name.txt v(clk) v(q) vid"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  sim "$name"
  local targs=(threshold --wave "$name.txt" --clk 'v(clk)' --q 'v(q)' --vin vid
    --sample "$(awk -v p=$cmp_period 'BEGIN { printf "%.4g", 0.4 * p * 1e-9 }')" --bounds "$(csv_times "$b")" --vth "$half")
  if [ "${5:-}" = soft ]; then "$kcmeas" "${targs[@]}" > "$name.m" 2> "$name.m.err"; return; fi
  meas "$name.m" "${targs[@]}"
}

bench_cmp() {
  local codes=($(cmp_codes)) c0="" cn="" k c
  # The coarse run: 1.5 mV steps on the grid -13.5 .. +13.5 mV (the trim's 31 steps reach about 10 mV), but
  # each trim code only on the part of the grid where its threshold lay at every corner (2026-12-19: code 0
  # at 0 +- 0.75 mV, +31 at -5.7 .. -9.8 mV, -31 at +5.7 .. +9.8 mV): code 0 on -4.5 .. +4.5, a positive code
  # on -13.5 .. +1.5, a negative one on -1.5 .. +13.5 mV, 29 decisions against 57 on the whole grid. The
  # levels are the whole grid's, so a threshold found is the whole grid's; a window without a change of
  # decision (a trim acting the other way, an offset beyond 4.5 mV) runs the whole grid for every code.
  # Since 2026-12-20 a trim code's part is -12 .. -3 mV (positive) and +3 .. +12 mV (negative), 7 levels each
  # (11 before: -13.5 .. +1.5, -1.5 .. +13.5): the thresholds of +-31 lay at 5.25 to 9.8 mV from zero at the
  # three corners (coarse 6.75 tt, 5.25 ff; fine 7.3 tt, 5.7 ff, up to 9.8 ss), so each keeps at least 1.5 mV
  # (a level) inside either end. 21 decisions against 29: the deck's time steps 12210 -> 9010 (tt), 20343
  # -> 15010 (ff); the levels are the same grid's, so every coarse threshold, and so the fine deck and every
  # comparator key, came out the same (tt, ff, ss). The planted fault of swapped inputs moves the trim codes'
  # thresholds to the other side of zero, outside these parts, and runs the whole grid, as it did before
  for c in "${codes[@]}"; do
    c0="$c0 -13.5:13.5"
    if [ "$c" = 0 ]; then cn="$cn -4.5:4.5"; elif [ "$c" -gt 0 ]; then cn="$cn -12:-3"; else cn="$cn 3:12"; fi
  done
  if ! cmp_deck cmp_coarse "$cn" 1.5 nodelay soft; then
    echo "the narrow coarse windows ($cn mV) missed a threshold ($(head -n 1 cmp_coarse.m.err)): the whole grid run" > cmp_coarse.note
    mv cmp_coarse.log cmp_coarse.log1; [ -f cmp_coarse.cpu ] && mv cmp_coarse.cpu cmp_coarse.cpu1
    cmp_deck cmp_coarse "$c0" 1.5 nodelay
    if [ -f cmp_coarse.cpu1 ] && [ -f cmp_coarse.cpu ]; then
      awk '{ u += $1; s += $2 } END { print u, s }' cmp_coarse.cpu1 cmp_coarse.cpu > cmp_coarse.cpu.sum && mv cmp_coarse.cpu.sum cmp_coarse.cpu
    fi
  fi
  # the fine run: 0.1 mV steps on +-0.9 mV about each coarse threshold. Not +-0.8 mV, although the coarse
  # levels put the threshold within +-0.75 mV: at tt the threshold of code 0 lay 0.05 mV above the coarse
  # bracket's lower level, and a fine window starting 0.05 mV below it decided 1 at every level (the
  # comparator still leaning to the +1 mV decision before it), so kcmeas threshold found no change
  local cf=""
  for k in "${!codes[@]}"; do cf="$cf $(fig cmp_coarse.m thr_$k | awk '{ printf "%.5f:%.5f", $1 - 0.9, $1 + 0.9 }')"; done
  cmp_deck cmp_fine "$cf" 0.1
  # the delay: clock fall to q at +-1 mV, over the five decisions after the warm-up
  local tdel; tdel=$(cat cmp_fine.tdel)
  meas cmp_delay.m delay --wave cmp_fine.txt --trig 'v(clk)' --trig-edge fall --targ 'v(q)' --targ-edge both \
    --to "$(awk -v t=$tdel 'BEGIN { printf "%.6e", t * 1e-9 }')" --max 1e-9 --vth "$half"
  local nq; nq=$(fig cmp_delay.m count)
  [ "$nq" -ge 4 ] || fail "the comparator's q toggled $nq times in the five +-1 mV decisions (want at least 4)"
  local off; off=$(fig cmp_fine.m thr_0)
  {
    echo "cmp_offset_mv = $(awk -v t=$off 'BEGIN { printf "%.6g", (t == 0 ? 0 : -t) }')"
    echo "cmp_polarity = $(fig cmp_fine.m polarity)"
    echo "cmp_delay_ps = $(fig cmp_delay.m delay_ps)"
    if [ "${#codes[@]}" -eq 3 ]; then
      # q = 1 when vid > thr: a trim acting as a positive offset lowers the threshold
      echo "cmp_os_lsb_mv = $(awk -v p="$(fig cmp_fine.m thr_1)" -v m="$(fig cmp_fine.m thr_2)" 'BEGIN { printf "%.6g", (m - p) / 62 }')"
    fi
  } > cmp.fit
  [ "${#codes[@]}" -eq 3 ] || echo "cmp_os_lsb_mv: kc_cmp has no offset trim (os0..os4, oss) in this netlist" > cmp.missing
}

bench_noise() {
  # the white level is read at the loop's bandwidth, 1 to 5 MHz: the pump's spectrum is flat from about
  # 300 kHz to 10 MHz (its bias noise, filtered above that by the bias decoupling), the DAC's to 30 MHz
  local fw="${KC_NOISE_WHITE:-1e6:5e6}"
  # .noise: output v(nout) = 1 Ohm x the current into the 0.35 V filter source (a CCVS, noiseless), so the
  # output spectrum in V/sqrt(Hz) is the current's in A/sqrt(Hz).
  # One deck a spectrum (noise_u, noise_d, noise_s, noise_k, noise_cmp), each holding only its own copy of
  # the bias and its block: the copies share nothing but ideal supplies, so each output sees the same
  # circuit as in one deck of all five, while every .noise (its operating point and its sum over the
  # devices at each frequency) runs on a fifth of the devices (the single deck of all five cost 10.9 s at tt
  # and 23.5 s at ff on 2026-12-19)
  local c nz="u d s k"
  [ "$subset" = spur ] && nz=""   # the spur subset: the comparator's deck alone (cmp_noise_mv)
  for c in $nz; do
    {
      deck_head "noise_$c"
      echo "Vcp vdd_cp 0 {vdd}"
      echo "Vsoc vsoc 0 {vdd}"
      echo "Vcs csel 0 {vdd}"
      echo "Vcsb cselb 0 0"
      case $c in u) echo "* pump, up leg on" ;; d) echo "* pump, dn leg on" ;; s) echo "* DAC code 63 and en on, sourcing" ;; k) echo "* DAC code 63 and en on, sinking" ;; esac
      echo "Iref$c vsoc iref$c dc 10u ac 1"
      bias_inst "xb$c" "iref$c" "ibcp$c" "ibdac$c" "ibcmp$c"
      echo "Va$c lfa$c 0 $vlock"
      echo "Vb$c lfb$c 0 $vlock"
      echo "H$c nout$c 0 Va$c 1"
      echo "Vcm$c ibcmp$c 0 $vlock"
      case $c in
        u) echo "Vdac$c ibdac$c 0 $vlock"
           xinst xcu kc_cp "up=vdd_cp upb=0 dn=0 dnb=vdd_cp csel=csel cselb=cselb lfa=lfau lfb=lfbu ibias=ibcpu vdd=vdd_cp vss=0" ;;
        d) echo "Vdac$c ibdac$c 0 $vlock"
           xinst xcd kc_cp "up=0 upb=vdd_cp dn=vdd_cp dnb=0 csel=csel cselb=cselb lfa=lfad lfb=lfbd ibias=ibcpd vdd=vdd_cp vss=0" ;;
        s) echo "Vicp$c ibcp$c 0 $vlock"; echo "Vhi hi 0 {vdd}"
           xinst xds kc_dac "d0=hi d1=hi d2=hi d3=hi d4=hi d5=hi sgn=0 en=hi t0=0 t1=0 t2=0 t3=0 t4=hi csel=csel cselb=cselb lfa=lfas lfb=lfbs iref=ibdacs vdd=vdd_cp vss=0" ;;
        k) echo "Vicp$c ibcp$c 0 $vlock"; echo "Vhi hi 0 {vdd}"
           xinst xdk kc_dac "d0=hi d1=hi d2=hi d3=hi d4=hi d5=hi sgn=hi en=hi t0=0 t1=0 t2=0 t3=0 t4=hi csel=csel cselb=cselb lfa=lfak lfb=lfbk iref=ibdack vdd=vdd_cp vss=0" ;;
      esac
      control_head
      # from 10 Hz: the DAC's sources at l=100n (the issue "A clock for a real clock tree", the pump's headroom)
      # put its flicker corner below 1 kHz at ff (sinking, code 63: 1.43 times the white level at 1 kHz), where a
      # sweep from 1 kHz found no corner and the fit failed (docs/failures/model-noise-corner-below-sweep.md)
      echo "noise v(nout$c) Iref$c dec 10 10 1e10"
      echo "setplot noise1"
      echo "wrdata $dir/noise_$c.txt onoise_spectrum"
      echo ".endc"
      echo ".end"
    } > "noise_$c.sp"
  done
  {
    deck_head noise_cmp
    echo "Vpf vdd_pfd 0 {vdd}"
    echo "Vsoc vsoc 0 {vdd}"
    echo "* the comparator's preamplifier in its reset phase (clock high), inputs at $vlock V"
    echo "Iref_c vsoc iref_c 10u"
    bias_inst xbc iref_c ibcp_c ibdac_c ibcmp_c
    echo "Vicp_c ibcp_c 0 $vlock"
    echo "Vidac_c ibdac_c 0 $vlock"
    echo "Vsn sn 0 $vlock"
    echo "Vdm sp sn dc 0 ac 1"
    xinst xcmp kc_cmp "clk=vdd_pfd inp=sp inn=sn q=q ib=ibcmp_c os0=0 os1=0 os2=0 os3=0 os4=0 oss=0 ls=0 vdd=vdd_pfd vss=0"
    control_head
    echo "noise v(xcmp.$cmp_oa, xcmp.$cmp_ob) Vdm dec 10 1k 1e11"
    echo "setplot noise1"
    echo "wrdata $dir/noise_cmp.txt onoise_spectrum inoise_spectrum"
    echo ".endc"
    echo ".end"
  } > noise_cmp.sp
  # shellcheck disable=SC2086
  sim_all $(for c in $nz; do printf 'noise_%s ' "$c"; done) noise_cmp
  # shellcheck disable=SC2046
  awk '{ u += $1; s += $2 } END { print u, s }' $(for c in $nz cmp; do printf 'noise_%s.cpu ' "$c"; done) > noise.cpu 2>/dev/null || true
  for c in $nz; do
    meas "noise_$c.m" noisefit --spectrum "noise_$c.txt" --col onoise_spectrum --white "$fw"
  done
  meas noise_cmp.m noisefit --spectrum noise_cmp.txt --col onoise_spectrum --white 1e6:1e8 --corner off \
    --integrate 1e3:1e11 --gain-col inoise_spectrum
  if [ "$subset" = spur ]; then
    echo "cmp_noise_mv = $(awk -v r="$(fig noise_cmp.m rms_in)" 'BEGIN { printf "%.6g", r * 1e3 }')" > noise.fit
    return 0
  fi
  # the larger leg (pump) and the larger sign (DAC), with its own corner
  pick() {  # pick A B: the file whose psd is the larger
    awk -v a="$(fig "$1" psd)" -v b="$(fig "$2" psd)" -v fa="$1" -v fb="$2" 'BEGIN { print (a >= b ? fa : fb) }'
  }
  local cp dac
  cp=$(pick noise_u.m noise_d.m); dac=$(pick noise_s.m noise_k.m)
  {
    echo "cp_in_a2_hz = $(fig "$cp" psd)"
    echo "cp_flicker_corner_hz = $(fig "$cp" flicker_corner_hz)"
    echo "dac_in_a2_hz = $(fig "$dac" psd)"
    echo "dac_flicker_corner_hz = $(fig "$dac" flicker_corner_hz)"
    echo "cmp_noise_mv = $(awk -v r="$(fig noise_cmp.m rms_in)" 'BEGIN { printf "%.6g", r * 1e3 }')"
  } > noise.fit
}

bench_lf() {  # the filter: values parsed from kc_lf (R, C with the corner's spread); switches from benches/lf
  local sub
  sub=$(awk 'BEGIN { IGNORECASE = 1 } /^\.subckt +kc_lf( |$)/ { on = 1; next } on && /^\.ends/ { on = 0 } on' "$netlist")
  val() {  # val KIND NODE1 NODE2: the value of the R or C between two nodes, with its spread
    awk -v kind="$1" -v a="$2" -v b="$3" -v rs="$rspread" -v cs="$cspread" '
      function num(s,   m, x) { m = tolower(s); x = m + 0; sub(/^[-+0-9.e]+/, "", m)
        if (m ~ /^meg/) return x * 1e6; if (m ~ /^k/) return x * 1e3; if (m ~ /^m/) return x * 1e-3
        if (m ~ /^u/) return x * 1e-6; if (m ~ /^n/) return x * 1e-9; if (m ~ /^p/) return x * 1e-12
        if (m ~ /^f/) return x * 1e-15; return x }
      toupper(substr($1, 1, 1)) == kind && (($2 == a && $3 == b) || ($2 == b && $3 == a)) && $1 !~ /^[Cc]w_/ {
        v = $4; gsub(/[{}]/, "", v); n = split(v, f, "*"); x = num(f[1])
        for (i = 2; i <= n; i++) { if (f[i] == "rspread") x *= rs; else if (f[i] == "cspread") x *= cs; else bad = 1 }
        if (bad || n < 2) { print "unparsed"; exit } print x; found++ }
      END { if (!found) print "missing" }' <<< "$sub" | head -n 1
  }
  local rz c2 c1 rc cc
  rz=$(val R lfa za); c2=$(val C lfa vss); c1=$(val C za vss); rc=$(val R za cala); cc=$(val C cala vss)
  for x in rz=$rz c2=$c2 c1=$c1 rc=$rc cc=$cc; do
    case ${x#*=} in missing|unparsed|"") fail "kc_lf's ${x%%=*} (half a) is ${x#*=} in the netlist (expected R or C value {X*rspread} / {X*cspread})" ;; esac
  done
  {
    echo "lf_rz_ohm = $rz"
    echo "lf_c1_pf = $(awk -v c=$c1 'BEGIN { printf "%.6g", c * 1e12 }')"
    echo "lf_c2_pf = $(awk -v c=$c2 'BEGIN { printf "%.6g", c * 1e12 }')"
    echo "lf_rc_ohm = $rc"
    echo "lf_cc_pf = $(awk -v c=$cc 'BEGIN { printf "%.6g", c * 1e12 }')"
  } > lf.fit
  if has_port kc_lf eq && has_port kc_bias vmid && [ -f "$root/benches/lf/run.sh" ]; then
    mkdir -p "$dir/lf"
    SIGNOFF_DIR=$dir/lf SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_CORNER=$corner \
      bash "$root/benches/lf/run.sh" > lf.out 2> lf.err || fail "the filter's switch bench failed (benches/lf/run.sh, $dir/lf.err)"
    for k in lf_eq_ohm lf_hold_ohm vmid_v; do echo "$k = $(fig lf.out $k)" >> lf.fit; done
  else
    echo "lf_eq_ohm lf_hold_ohm vmid_v: kc_lf has no switch ports (eq, hold) or kc_bias no vmid in this netlist" > lf.missing
  fi
}

# ======================================================================================= run them
# the comparator's preamplifier outputs (for its .noise): kc_cmp's nets oa / ob
cmp_oa=oa cmp_ob=ob
[ "$subset" = step ] || awk 'BEGIN{IGNORECASE=1} /^\.subckt +kc_cmp/{on=1} on&&/^\.ends/{on=0} on&&/ oa /{a=1} on&&/ ob /{b=1} END{exit !(a&&b)}' "$netlist" \
  || fail "kc_cmp has no nets oa and ob (its preamplifier's outputs, read by the noise bench)"

t_start=$(date +%s)
# KC_FIT_ONLY="cp_dc pfd ...": those benches only, one after the other, and no fit file (a development aid)
if [ -n "${KC_FIT_ONLY:-}" ]; then
  for b in $KC_FIT_ONLY; do "bench_$b"; cat "$b.fit" 2>/dev/null || true; done
  exit 0
fi
# The benches as jobs, all started at once; every ngspice run waits for a token of the pool (KC_FIT_JOBS), so
# at most that many run at once whatever the benches are. The ring's noise bench runs after the ring's table in
# the same job (it picks its band from ring.csv). Each bench leaves NAME.ok when it finished well, its messages
# in NAME.joberr; a job that fails is named (job_wait), and the fit fails naming the first bench that did not
# finish.
# (the div bench runs inside the pfd job, first: the PFD deck takes its output edge)
# Until this issue: at most KC_FIT_JOBS (3) benches at once, the ring's table and noise bench counting for 2
# (each ran two decks at a time), each bench one deck after the other: the PFD's five decks and the five .noise
# decks waited for each other, and the ring's table ran two control voltages at a time, although none of these
# reads another's output.
if [ "$subset" = step ]; then queue="dac_code dac_vt pfd lf cp_dc"; rn=0
else queue="dac_code cmp dac_vt pfd dac_trim noise lf cp_dc"; rn=1; fi
[ "$subset" = spur ] && rn=0   # the spur subset: no ring noise bench (the spur set reads none of its keys)
[ -f "$here/ring_noise.sh" ] || rn=0
bench_ring_noise() {
  # the noise helper's bench with three of its constants set shorter (its own defaults: 3 periods between
  # kicks, 1 ps, 10 kicks into vsr): kicks 2 periods apart, a 2 ps step (about 120 points a cycle) and 5
  # kicks into vsr. A 1.5 ps step moved the tt estimate by 0.02 dB from the defaults (-86.46 to -86.44
  # dBc/Hz at 1 MHz). Against 1.5 ps and 10 vsr kicks (2026-12-19): 2 ps alone -86.36 against -86.44
  # dBc/Hz at tt (ff -89.06 against -89.28), flicker corner -2.6%, ISF rms -1.1%, 24% fewer kick-run steps;
  # with 5 vsr kicks as well -86.50 (tt) and -89.08 (ff) dBc/Hz, 12% fewer again. Kicks 1 period apart fail
  # kcmeas isf (one edge of p1 between kicks, 2 needed); 8 bias points instead of 16 moved the estimate by
  # 0.5 dB, so they stay 16. Since 2026-12-20 the bias points are sampled after 6 periods (RN_SKIP; its
  # default 16) and the free-running run is 4.5 ns long (RN_PRE_NS; 7): the kick runs start their kicks 4
  # periods after that edge, so each is 10 periods shorter (62 periods against 72 at tt). On the tt pre run
  # of 7 ns the period after 4, 6, 8 and 16 dropped periods was the same to 5 ppm and every node's sampled
  # voltage to 0.5 mV. Time steps (pre, kicked, unkicked) and dBc/Hz at 1 MHz: tt 21063 -> 17445, -93.816 ->
  # -93.866 (flicker corner +0.57%, ISF rms -0.01%); ss 21765 -> 18049, -92.111 -> -92.193 (+0.24%); ff
  # 22031 -> 18279, -95.865 -> -95.864 (-0.01%). Tried and dropped: 16 kicks into p1 (RN_KICKS, 20):
  # 11% fewer steps, -93.669 dBc/Hz (+0.20 dB), flicker corner -2.6%; a 2.5 ps step: 19% fewer steps but
  # more CPU (90.6 against 86.9 s, run one after the other: more Newton iterations a step), -93.788 dBc/Hz
  local timer=(); [ -x /usr/bin/time ] && timer=(/usr/bin/time -f "%U %S" -o ring_noise.cpu)
  RN_APART=${KC_RN_APART:-2} RN_TMAX_PS=${KC_RN_TMAX_PS:-2} RN_KICKS_VSR=${KC_RN_KICKS_VSR:-5} \
    RN_SKIP=${KC_RN_SKIP:-6} RN_PRE_NS=${KC_RN_PRE_NS:-4.5} "${timer[@]}" bash "$here/ring_noise.sh" "$dir" > ring_noise.out 2> ring_noise.err \
    || fail "the ring's noise bench failed (benches/model/ring_noise.sh, $dir/ring_noise.err)"
  grep -E '^[a-z][a-z0-9_]* = [-+0-9.eE]+$' ring_noise.out > ring_noise.fit || fail "the ring's noise bench printed no key"
}
# The fit's two longest chains take a freed token before any other bench's (KC_POOL_PRIO high): the ring's
# table (five chains of four transients) and then its noise bench (three steps), and the DAC's code table (one
# deck, two or three when a check fails). On the serial runs of this issue (fit.sh with KC_FIT_JOBS = 1, deck by
# deck): ring chain 23 + 65 s (tt) and 30 + 73 s (ff), code table 55 s (tt) and 128 s (ff), against 484 s (tt)
# and 713 s (ff) for every deck; a list schedule of those decks on 4 tokens came to 135 s (tt) and 205 s (ff)
# with these two first, 161 and 222 s in any order (benches/model/README.md, "Side by side")
run_bench() {
  case $1 in ring|ring_noise|dac_code) export KC_POOL_PRIO=high ;; esac
  rm -f "$1.ok"; "bench_$1" && touch "$1.ok"
}
ring_chain() {  # the ring's table, then its noise bench (its messages in ring_noise.joberr)
  run_bench ring || return 1
  [ "$rn" = 0 ] || run_bench ring_noise 2> ring_noise.joberr
}
all="ring $queue"; [ "$rn" = 1 ] && all="$all ring_noise"
job_start ring ring_chain
for b in $queue; do job_start "$b" run_bench "$b"; done
job_wait || true   # each failed job is named on stderr; the fit's own message below
for b in $all; do
  [ -f "$b.ok" ] || fail "bench $b failed: $(tail -n 1 "$b.joberr" 2>/dev/null)"
done
[ ! -s fit.errors ] || fail "a bench failed: $(head -n 1 fit.errors)"
dac_fit
[ ! -s fit.errors ] || fail "a figure is missing: $(head -n 1 fit.errors)"

# where the netlist came from (a comment, for the record: the sign-off command's, circuits/ at a commit, or a
# development folder)
if [ -n "${SIGNOFF_NETLIST:-}" ]; then src="the sign-off command's netlist"
elif [ -n "${KC_CIRCUITS:-}" ]; then src="circuits/ with the leaves of $KC_CIRCUITS (a development folder)"
else src="circuits/"; fi
commit=$(git -C "$root" rev-parse --short HEAD 2>/dev/null || echo unknown)
# the folders the fit's decks and figures come from, each named when it has uncommitted changes
dirty=""
for d in circuits benches/model benches/osc benches/lf meas; do
  git -C "$root" diff --quiet HEAD -- "$d" 2>/dev/null || dirty="$dirty${dirty:+, }$d"
done
[ -z "$dirty" ] || commit="$commit (with uncommitted changes to $dirty)"
parts="ring.fit cp_dc.fit pfd.fit dac.fit dac_code.fit lf.fit div.fit"
[ "$subset" = step ] || parts="$parts dac_trim.fit cmp.fit noise.fit"
[ "$rn" = 1 ] && parts="$parts ring_noise.fit"
{
  echo "# corner $corner"
  echo "# made by benches/model/fit.sh on $(date -u '+%Y-%m-%d %H:%M UTC') at commit $commit from $src"
  [ "$subset" = step ] && printf '%s\n' "# subset step" \
    "# (the keys of kcsim's step mode only, ring and DAC voltages about the lock point; no comparator, trim table or noise keys)"
  [ "$subset" = spur ] && printf '%s\n' "# subset spur" \
    "# (the keys of kcsim's spur set only: no ring noise bench, no pump or DAC .noise keys)"
  cat dac_code.note
  [ -f dac_trim.note ] && [ "$subset" != step ] && cat dac_trim.note
  echo "vdd_v = $vdd"
  echo "rspread = $rspread"
  echo "cspread = $cspread"
  cat $parts
} > fit.part.txt
if [ "$subset" = full ] && [ "$rn" = 0 ]; then
  echo "ring_pn_dbc_hz_1mhz ring_flicker_corner_hz ring_f_noise_ghz ring_isf_rms ring_isf_dc: no benches/model/ring_noise.sh yet" > ring_noise.missing
fi
# every value line must be "key = number ..."
# (grep -qv reads the file itself: a pipe into grep -q under pipefail could end the first grep by SIGPIPE and
# read as "no malformed line", docs/failures/test-grep-q-broken-pipe.md)
if grep -qvE '^#|^[a-z][a-z0-9_]* = [-+0-9.eE]+( [-+0-9.eE]+)*$' fit.part.txt; then
  fail "a malformed line in the fit: $(grep -vE '^#|^[a-z][a-z0-9_]* = [-+0-9.eE]+( [-+0-9.eE]+)*$' fit.part.txt | head -n 1)"
fi
[ ! -s fit.errors ] || fail "a figure is missing: $(head -n 1 fit.errors)"
mv fit.part.txt fit.txt
t_end=$(date +%s)
for m in ./*.missing; do [ -f "$m" ] && echo "fit: not measured: $(cat "$m")" >&2; done
echo "fit: $dir/fit.txt, corner $corner, $((t_end - t_start)) s wall" >&2
