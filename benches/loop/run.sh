#!/usr/bin/env bash
# benches/loop/run.sh [--modulator mash|sq] [--word W] [CORNER]: the command bench `loop` of kiloclock-fracn: the
# whole loop in ngspice, every analog block as transistors (kc_analog over the leaves in circuits/), the logic
# (logic/kc_logic.sv, Verilated) co-simulated through XSPICE d_cosim, fractional word 16.4 (4.1 GHz from 250 MHz;
# by hand --word W, 12.8..19.2, e.g. make loop CORNER=ss WORD=19.199, in build/loop/CORNER-wW: never signed
# off), from a clean 20 ps phase
# step, and the model kcsim on the same step: the second bench of the script that measures the blocks
# (benches/model/fit.sh, the model bench's own block benches), so that the comparison of model and transistors
# is this bench's own. It reads no other bench's results and writes no cache: every run simulates all it
# prints.
#
# Under the sign-off command it reads the corner from SIGNOFF_CORNER, the kit's models, temperature and corner
# parameters from $SIGNOFF_HEADER and the leaf blocks from $SIGNOFF_NETLIST, and works in $SIGNOFF_DIR. Run by
# hand (make loop CORNER=ss) it writes the same header with scripts/header.sh and collects the leaves from
# circuits/ itself, in build/loop/CORNER/ (or KC_RUNDIR): the same deck as the sign-off bench.
#
#  1. The blocks measured at the corner: benches/model/fit.sh, its step subset, in DIR/fit (the same block
#     benches, header and netlist as the model bench, less the comparator's, the DAC trim table's and the noise
#     benches, which neither the band search nor the step reads: model/README.md "The fit"), DIR/fit/fit.txt.
#  2. The band: kcsim's band search on that fit at the word (deck_band, benches/loop/deck.sh).
#  3. The corner's whole transistor deck (benches/loop/deck.sh): the preset runs in that band (V0 for word x 250 MHz
#     by the secant rule from 0.33 and 0.37 V, at other words 0.33 V and the fit's ring table's voltage), the
#     open-loop twin, then the closed loop for KC_CYCLES reference cycles from R3, the first modulated divider edge
#     (40 unless set: the specification's make loop "runs 40 reference cycles"), from a clean 20 ps phase step there.
#     The lock figures and the power lines over the last 20 cycles (README.md's lock criterion, kcmeas loop), in both
#     modes on the phase less the modulator's pattern E * Tvco (kcmeas loop --pattern, E from the logic's own m in the
#     run), the figures as measured beside them (raw_): the MASH's pattern drops out of the window only at a word
#     whose pattern period divides it (16.4; at 19.199 the review's run read 2662 ppm from the pattern alone:
#     docs/loop.md, "The bench for less", its lock criterion at any word).
#  4. The model on the same start: build/kcsim --fit fit.txt --step, the same band, trim and word, the filter
#     at rest (--dva-mv 0) at the model's own V0 (each run starts locked in frequency on its own ring, as the
#     step asks; the model's V0 is printed beside the transistor's) and the reference meeting the reset cycles
#     (model/README.md "Step mode").
#  5. kcmeas step over the step's first 20 cycles from R3: step_error_pct = 100 * rms of (phi_tr - phi_model) /
#     20 ps, each phi the run's phase error less its own modulator pattern E * Tvco (the same Verilated logic,
#     word and start give the same E; kcmeas step checks that they agree): a point-by-point figure that neither
#     the pattern nor a mean can hide (meas/README.md, "step"). Also step_max_err_ps.
#  6. For the record, the same comparison against the linear loop with the blocks' gains (linear.awk: the fit's
#     pump current at V0, the preset's Kvco, the filter of the netlist): linear_step_error_pct.
#
# --modulator sq (the bench loop_sq; benches/loop/run.sh --modulator sq [CORNER]): the same deck and steps with
# the segmented quantizer (the issue "The segmented tone-free quantizer as a second modulator mode"): CTRL bit 6
# written with the other CTRL bits, and since the issue "A low-spur configuration" CTRL bit 7 ls too (CTRL = 253,
# was 125): the quantizer's mode is specified in the low-spur configuration (docs/registers.md, "CTRL.ls"), ls =
# dout[59] = 1 to kc_analog's ls, kc_pfd's dn held on while kc_div's en is high; w4 = dout[58] = 1 (kc_div's DAC
# pulse of 4 VCO periods, twice the DAC's full scale for a running sum E in (-2, +2) VCO periods). The start follows
# the quantizer's pipeline: R0..R10 carry m = nint (logic/kc_segq.sv: R11 is modulated edge 0), so the reference
# meets R0..R10 at the loop's low-spur operating phase pe_ls (about 930 ps, the reference first: deck.sh,
# deck_ls_pe, W I_dn / I_up - tr from this bench's fit) and the 20 ps step stands at R11 on top of it (pe_ls + 20
# ps); the E series is zero at R11. The no-slip test of the lock criterion takes its 500 ps above pe_ls (kcmeas
# loop --slip-ps pe_ls + 500); the bench prints ls = 1, ls_pe_start_ps and the phase as measured over the lock
# window, ls_raw_pe_min_ps (above 0 at every edge: the pump never crosses its kink) and ls_raw_pe_max_ps; the
# linear loop's comparison (step 6) takes the series less pe_ls. The open-loop twin runs as far as the
# MASH's (to 1.5 ns past R2) and R3..R11 are extrapolated from its R1 and R2 (deck.sh, deck_setup's ntwin: in CI's
# run of 1f3ead5 at tt, whose twin ran to R10, within 0.16 ps of the twin's own R3..R10; the twin's 42.9 ns, 464 s
# of CPU, are now 11.7 ns, 91 s; the bench at tt on this change: locked, spe_mean 2.75 ps against CI's 2.85,
# docs/loop.md); the check that every reset cycle R0..R10 of the loop itself carries m = nint (step 3,
# phase_e.csv) stays. The band is kcsim's band search on the fit
# in its default (MASH) mode: a band depends on the ring and the word, not on the modulator. Because the
# quantizer's pattern is random (no period that divides the lock window, and E spans up to +-2 VCO periods, 490
# ps at 4.1 GHz), the lock criterion and the loop figures are kcmeas loop's with the pattern taken out of every
# cycle (--pattern: pe less E * Tvco, E from the logic's own m in the run, phase_e); the figures as measured are
# printed beside them with the prefix raw_. The model's step comparison (steps 4 and 5) is not run in this mode:
# the row of loop_sq is its lock at tt alone, and the model's own rows of the mode come from the model bench. The
# linear loop's comparison (step 6) runs, for the record. Run folder build/loop_sq/CORNER by hand.
# The fit is the step subset in both modes: kcsim serves it for --step --trim 16 and for the band search (a cold
# start with the calibration off and no DAC mismatch, where the trim stays 16 and nothing reads the comparator).
# Until the branch model-jobs the full fit was made (kcsim then refused a step subset for the band search): on the
# model bench's fit at tt its comparator, trim-table and noise decks took about 250 of its 700 s of CPU, four
# times a CI run (loop at three corners, loop_sq).
#
# KC_BEHAVIOURAL=1 (or a list such as "ring pfd") swaps behavioural blocks from circuits/behavioural/ in for
# the transistor ones: a development aid, refused under the sign-off command (no comparison is then made). The
# divider and the filter are always the real ones. KC_CIRCUITS, KC_LOGIC_SO, KC_BAND, KC_TMAX: development
# overrides (deck.sh). KC_FIT=FILE (by hand only): that fit instead of fitting here.
set -euo pipefail
bench_name="loop bench"
source "$(dirname "${BASH_SOURCE[0]}")/deck.sh"

modulator=mash word=""
while [ $# -gt 0 ]; do
  case $1 in
    --modulator) [ $# -ge 2 ] || fail "--modulator needs mash or sq"; modulator=$2; shift 2 ;;
    --word) [ $# -ge 2 ] || fail "--word needs a word 12.8..19.2"; word=$2; shift 2 ;;
    -*) fail "unknown option $1 (--modulator mash|sq, --word W)" ;;
    *) break ;;
  esac
done
# the word: 16.4 unless --word (by hand: make loop WORD=19.199); the sign-off's stays 16.4
if [ -n "$word" ] && [ -n "${SIGNOFF_DIR:-}" ]; then fail "--word is never signed off (the sign-off's word is 16.4)"; fi
case $modulator in mash) ;; sq) bench_name="loop_sq bench" ;; *) fail "--modulator must be mash or sq, got '$modulator'" ;; esac
corner=${SIGNOFF_CORNER:-${1:-tt}}
# Under the sign-off command the four loop benches (loop at tt, ss, ff and loop_sq at tt: each a fit, the preset
# runs one after the other, the twin, then one single-threaded transient) set the run's wall time, and they start
# at once with every other bench, which runs at nice 19 (scripts/bench-nice.sh): in CI's run of 1f3ead5 the first
# 20 minutes ran at a load of 15 to 20 on 8 cores, and the preset runs took 100 to 166 s each where they need
# about 30 s alone. Their chains there, longest first: loop ff (fit 347 s, presets 11.5 min, twin 3.5 min,
# transient 38.5 min), loop_sq (fit 316 s, presets 6 min, twin 7.9 min, transient 34 min), loop tt (transient
# 30 min), loop ss (27 min). So the longer chain gets the CPU first: nice 0 for loop ff, 1 for loop_sq, 3 for
# loop tt, 5 for loop ss, inherited by the children (fit, ngspice, kcsim). A scheduling hint only: no deck, step
# or figure depends on it, and where renice is refused the bench runs as before.
# The fit's ngspice slots under the sign-off command: 8 for loop ff, 4 for the others, so that the longest chain's
# fit is not one of 32 runs at once (CI's run of 9fc0b22, 8 slots each: the four fits took 271 to 426 s, ff's 371 s,
# against 97 to 103 s for one alone on a quiet machine).
source "$(dirname "${BASH_SOURCE[0]}")/../../scripts/bench-nice.sh"
case $modulator/$corner in mash/ff) nice_n=0 fit_slots=8 ;; sq/*) nice_n=1 fit_slots=4 ;; mash/tt) nice_n=3 fit_slots=4 ;; *) nice_n=5 fit_slots=4 ;; esac
bench_nice $nice_n
cycles=${KC_CYCLES:-$deck_loop_cycles}
step_cycles=20
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  dir=$SIGNOFF_DIR
else
  dir=${KC_RUNDIR:-$root/build/loop$([ $modulator = mash ] || echo _sq)/$corner${word:+-w$word}${KC_BEHAVIOURAL:+-behavioural}}
fi
awk -v n=$cycles -v s=$step_cycles 'BEGIN { exit !(n >= s + 4 && n == int(n)) }' \
  || fail "KC_CYCLES must be a whole number of at least $((step_cycles + 4))"
kcsim=$root/build/kcsim
[ -x "$kcsim" ] || fail "no $kcsim: run 'make build' (the model) first"

deck_setup

# ---- 1. the blocks measured at this corner (the transistor deck's header and netlist)
fitdir=$dir/fit
if [ -n "${KC_FIT:-}" ]; then
  [ -z "${SIGNOFF_DIR:-}" ] || fail "KC_FIT (a fit from elsewhere) is never signed off"
  mkdir -p "$fitdir"; cp "$KC_FIT" "$fitdir/fit.txt"
  fitmade="KC_FIT ($KC_FIT), by hand"
else
  [ -f "$root/benches/model/fit.sh" ] || fail "no benches/model/fit.sh"
  # under the sign-off command fit_slots (above) of the fit's ngspice runs at once (KC_FIT_JOBS; by hand the fit's default, 4):
  # the transient waits for the fit, and the other benches' fits share the machine with it
  ( cd "$root" && KC_FIT_JOBS=${KC_FIT_JOBS:-${SIGNOFF_DIR:+$fit_slots}} bash benches/model/fit.sh "$fitdir" "$corner" step ) > "$dir/fit.log" 2>&1 \
    || { tail -5 "$dir/fit.log" >&2; fail "the model's fit failed (see $dir/fit.log)"; }
  fitmade="here, in $fitdir"
fi
[ -s "$fitdir/fit.txt" ] || fail "the fit wrote no $fitdir/fit.txt"
cd "$dir"

# ---- 2. the band, from the logic's band search in the model on this fit
deck_band "$fitdir/fit.txt"

# ---- 3. the transistor loop
deck_run "$cycles"
deck_figures 20
phase_e phase.csv phase_e.csv
# the reset cycles R0..R(nreset - 1) carry m = nint (the logic's latency the deck's start assumes)
awk -F, -v r=$nreset -v n=$nint 'NR > 1 && $1 < r && $5 != n { bad = 1 } END { exit bad }' phase_e.csv \
  || fail "a reset cycle R0..R$((nreset - 1)) does not carry m = $nint (phase_e.csv): the logic's start is not the one the deck assumes"
# the lock criterion and figures on the phase less E * Tvco, in both modes (the figures as measured beside them,
# raw_): the segmented quantizer's pattern is random, and the MASH's drops out of the window only at words whose
# pattern period divides it (16.4: docs/loop.md, "The bench for less", its lock criterion at any word)
deck_figures 20 phase_e.csv

# ---- 4 to 6. the model on the same step, compared over the step's first cycles (none with behavioural blocks)
if [ -z "${KC_BEHAVIOURAL:-}" ]; then
  if [ $modulator = mash ]; then
  "$kcsim" --fit "$fitdir/fit.txt" --step --fcw "$nfrac" --band "$band" --trim "$trim" --cycles $((step_cycles + 3)) \
    --step-ps 20 --dva-mv 0 --series model.csv > model.txt 2> model.err \
    || { cat model.err >&2; fail "kcsim --step failed"; }
  # R3 is row 3 of both series
  "$kcmeas" step --tr phase_e.csv --model model.csv --tr-first 3 --model-first 3 --cycles "$step_cycles" --step-ps 20 \
    --nfrac "$nfrac" --fref $fref > step.txt || fail "kcmeas step failed"
  fi
  fitv() { sed -n "s/^$1 = //p" "$fitdir/fit.txt" | head -n 1; }
  icp=$(awk -v vs="$(fitv cp_vc_v)" -v up="$(fitv cp_iup_ua)" -v dn="$(fitv cp_idn_ua)" -v v=$v0 'BEGIN {
    n = split(vs, x, " "); split(up, u, " "); split(dn, d, " "); if (n < 2) exit 1
    for (i = 1; i < n && x[i + 1] < v; i++); if (v < x[1]) i = 1; if (i >= n) i = n - 1
    a = (v - x[i]) / (x[i + 1] - x[i]); iu = u[i] + a * (u[i + 1] - u[i]); id = d[i] + a * (d[i + 1] - d[i])
    printf "%.6e", (iu + id) / 2 * 1e-6 }') || fail "the fit has no pump table (cp_vc_v, cp_iup_ua, cp_idn_ua)"
  awk -F, -v r=$nreset 'NR == 1 || $1 >= r { if (NR == 1) print "k,E"; else print $1 - r "," $4 }' phase_e.csv > e_tr.csv
  awk -f "$root/benches/loop/linear.awk" -v icp=$icp -v kvco=$(awk -v k=$kvco 'BEGIN { print k * 1e9 }') \
    -v f0=$(awk -v f=$fc 'BEGIN { print f * 1e9 }') \
    -v rz=$(fitv lf_rz_ohm) -v c1=$(awk -v c="$(fitv lf_c1_pf)" 'BEGIN { print c * 1e-12 }') \
    -v c2=$(awk -v c="$(fitv lf_c2_pf)" 'BEGIN { print c * 1e-12 }') -v rc=$(fitv lf_rc_ohm) \
    -v cc=$(awk -v c="$(fitv lf_cc_pf)" 'BEGIN { print c * 1e-12 }') -v fref=$fref -v nfrac=$nfrac -v pe0=$pe0 \
    -v n=$step_cycles e_tr.csv | { echo "k,t_ref_ns,pe_ps,E"; cat; } > linear.csv
  # with ls = 1 the transistor's series less the low-spur operating phase pe_ls the start was set at (deck_ls_pe),
  # so that the linear loop's step from 0 compares with the step about pe_ls
  awk -F, -v l=$pe_ls 'BEGIN { OFS = "," } NR == 1 { for (i = 1; i <= NF; i++) if ($i == "pe_ps") c = i; print; next }
    { $c = sprintf("%.4f", $c - l * 1e12); print }' phase_e.csv > phase_e_lin.csv
  "$kcmeas" step --tr phase_e_lin.csv --model linear.csv --tr-first $nreset --model-first 0 --cycles "$step_cycles" --step-ps 20 \
    --nfrac "$nfrac" --fref $fref > linear_step.txt || fail "kcmeas step failed on the linear loop"
fi

cat figures.txt
sed -n -E 's/^(locked|spe_mean_ps|drift_ps|fdiv_err_ppm|pe_max_ps|phase_mean_ps) = /raw_\1 = /p' figures_raw.txt
if [ -z "${KC_BEHAVIOURAL:-}" ]; then
  [ $modulator = sq ] || cat step.txt
  sed -n 's/^step_error_pct = /linear_step_error_pct = /p; s/^step_max_err_ps = /linear_step_max_err_ps = /p' linear_step.txt
  if [ $modulator = mash ]; then
    echo "model_v0_v = $(sed -n 's/^v0_v = //p' model.txt)"
    echo "model_kvco_ghz_per_v = $(sed -n 's/^kvco_ghz_per_v = //p' model.txt)"
  else
    echo "# the model's step comparison: not run in the segmented quantizer's mode (the header)"
  fi
  echo "icp_ua = $(awk -v i=$icp 'BEGIN { printf "%.3f", i * 1e6 }')"
fi
if [ "$ls_on" = 1 ]; then
  # the low-spur configuration: the operating phase the start was set at (deck_ls_pe, from the fit), and the phase
  # error as measured (pe itself) over the lock window's last 20 cycles, which must stay above 0 at every edge
  echo "ls = 1"
  echo "ls_pe_start_ps = $(awk -v p=$pe_ls 'BEGIN { printf "%.2f", p * 1e12 }')"
  echo "ls_g_trim16 = $ls_g16"
  echo "ls_trim = $trim"
  awk -F, 'NR > 1 { pe[++n] = $3 } END { if (n < 20) exit 1; lo = pe[n]; hi = pe[n]
    for (i = n - 19; i <= n; i++) { if (pe[i] < lo) lo = pe[i]; if (pe[i] > hi) hi = pe[i] }
    printf "ls_raw_pe_min_ps = %.2f\nls_raw_pe_max_ps = %.2f\n", lo, hi }' phase_e.csv || fail "phase_e.csv has fewer than 20 cycles"
  echo "# $ls_note"
fi
echo "band = $band"
[ -z "$band_vlock" ] || echo "band_search_vc_lock_v = $band_vlock"
echo "v0_v = $v0"
echo "f_preset_ghz = $fc"
echo "kvco_ghz_per_v = $kvco"
echo "run_cycles = $cycles"  # the run's cycles from R3 (kcmeas loop prints its own `cycles`, the cycles it read)
echo "pe_r${nreset}_ps = $(awk -F, -v r=$nreset '$1 == r { print $3 }' phase_e.csv)"
# the start's charge the loop's filter was started below V0 by (deck_preset: the twin's filter at 0.4 ns), largest node
echo "start_charge_max_mv = $(awk -v d="$filt_dev" 'BEGIN { n = split(d, x, " "); m = 0; for (i = 1; i <= n; i++) { a = x[i] < 0 ? -x[i] : x[i]; if (a > m) m = a }; printf "%.4f", m * 1e3 }')"
# the pump's floating nodes' start (deck_preset: the twin between its pulses, less the logic's first jump)
[ -z "$pump_ic" ] || echo "# the pump's floating nodes at the loop's start (V): $pump_ic (the twin at $pump_tread s)"
sed -n 's/^ *Transient timepoints *= *\([0-9]*\).*/loop_steps = \1/p; s/^ *Transient iterations *= *\([0-9]*\).*/loop_iterations = \1/p' loop.log | head -n 2
echo "# five-cycle means from R$nreset: phase error (ps) $(five_cycle_means phase_e.csv pe)"
echo "# five-cycle means from R$nreset: phase error less the modulator's pattern E * Tvco (ps) $(five_cycle_means phase_e.csv phi)"
echo "# five-cycle means from R$nreset: the filter halves' mean less V0 (mV) $(five_cycle_means phase_e.csv vc)"
echo "# the band: $band_from; the fit: $fitmade"
# the CPU time of this bench and its children (fit, preset, loop, model)
source "$root/scripts/bench-cpu.sh"
bench_cpu "$bench_name ($corner)" "$dir"
