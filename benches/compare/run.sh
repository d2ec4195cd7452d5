#!/usr/bin/env bash
# benches/compare/run.sh [CORNER]: the model against the transistor loop, on the same 20 ps phase step.
#
# A command bench of the sign-off command (every leaf block in cell): it reads the corner from SIGNOFF_CORNER,
# the kit's models and corner parameters from $SIGNOFF_HEADER, the leaves from $SIGNOFF_NETLIST, and works in
# $SIGNOFF_DIR. By hand (make compare CORNER=tt) it writes the header with scripts/header.sh and collects the
# leaves from circuits/, in build/compare/CORNER/ (or KC_RUNDIR).
#
#  1. The model's fit at this corner: benches/model/fit.sh in DIR/fit (every block bench the model reads, through
#     the same header and netlist), which writes DIR/fit/fit.txt. By hand the step subset; under the sign-off
#     command the full fit, made once a corner with the model bench (benches/share.sh: whichever comes first
#     makes it, the other takes its fit.txt; the step subset's keys come from the same decks, so the model's
#     step mode gives the same series on either, checked by cmp on CI's fits of 2ed1543 at tt).
#  2. The corner's whole transistor deck, the same deck code as the loop bench (benches/loop/deck.sh: preset,
#     snapshot, the clean 20 ps phase step at R3 with the filter at rest at V0); compared over KC_CYCLES
#     reference cycles from R3 (20 unless set, the least it accepts: the step has fallen to about a tenth by
#     then, docs/loop.md). The run itself is the loop bench's length (deck_loop_cycles, 30), so that under the
#     sign-off command both benches take the same run (deck_shared_loop); its phase series with the run's own
#     modulator pattern E read from the logic's m outputs (tr.csv), of which the first KC_CYCLES from R3 count.
#  3. The model on the same start: build/kcsim --fit fit.txt --step, the same band, trim and word, the filter at
#     rest (--dva-mv 0) at the model's own V0 (each run starts locked in frequency on its own ring, as the step
#     asks; the model's V0 is printed beside the transistor's: their gap is the fitted ring table's error there)
#     and the reference meeting the reset cycles (model/README.md "Step mode").
#  4. kcmeas step: step_error_pct = 100 * rms over the step's cycles of (phi_tr - phi_model) / 20 ps, where each
#     phi is the run's phase error less its own modulator pattern E * Tvco (the same Verilated logic, word and
#     start give the same E; kcmeas step checks that they agree): a point-by-point figure that neither the
#     pattern nor a mean can hide (meas/README.md, "step"). Also step_max_err_ps.
#  5. For the record, the same comparison against the linear loop with the blocks' gains (linear.awk: the fit's
#     pump current at V0, the preset's Kvco, the filter of the netlist): linear_step_error_pct.
set -euo pipefail
bench_name="compare bench"
source "$(dirname "${BASH_SOURCE[0]}")/../loop/deck.sh"

corner=${SIGNOFF_CORNER:-${1:-tt}}
cycles=${KC_CYCLES:-20}
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  dir=$SIGNOFF_DIR
else
  dir=${KC_RUNDIR:-$root/build/compare/$corner}
fi
awk -v n=$cycles 'BEGIN { exit !(n >= 20 && n == int(n)) }' || fail "KC_CYCLES must be a whole number of at least 20"
kcsim=$root/build/kcsim
[ -x "$kcsim" ] || fail "no $kcsim: run 'make build' (the model) first"

deck_setup

# ---- 1. the model's fit at this corner (the transistor deck's header and netlist)
fitdir=$dir/fit
if [ -n "${KC_FIT:-}" ]; then
  [ -z "${SIGNOFF_DIR:-}" ] || fail "KC_FIT (a fit from elsewhere) is never signed off"
  mkdir -p "$fitdir"; cp "$KC_FIT" "$fitdir/fit.txt"
  fitmade="KC_FIT ($KC_FIT), by hand"
else
  [ -f "$root/benches/model/fit.sh" ] || fail "no benches/model/fit.sh"
  fitkey=""; fitsubset=step
  if [ -n "${SIGNOFF_DIR:-}" ]; then
    fitkey=$(share_fit_key "$header" "$netlist" "$corner")
  fi
  if [ -n "$fitkey" ] && share_take "fit-$corner" "$fitkey"; then
    mkdir -p "$fitdir"; cp "$share_src/fit.txt" "$fitdir/fit.txt"
    echo "the model bench's fit of this sign-off run at $corner, in $share_src" > "$dir/fit.log"
    fitmade="the model's full fit, made once with the model bench at this corner, in $share_src"
  else
    [ -z "$fitkey" ] || fitsubset=full
    ( cd "$root" && bash benches/model/fit.sh "$fitdir" "$corner" "$fitsubset" ) > "$dir/fit.log" 2>&1 \
      || { tail -5 "$dir/fit.log" >&2; fail "the model's fit failed (see $dir/fit.log)"; }
    [ -z "$fitkey" ] || share_record "fit-$corner" "$fitdir"
    fitmade="here ($fitsubset)"
  fi
fi
[ -s "$fitdir/fit.txt" ] || fail "the fit wrote no $fitdir/fit.txt"
cd "$dir"

# ---- 2. the transistor loop (the loop bench's length; the first $cycles cycles from R3 compared)
run_cycles=$deck_loop_cycles
[ "$cycles" -le "$run_cycles" ] || run_cycles=$cycles
deck_shared_loop "$run_cycles"
deck_figures 20
phase_e phase.csv tr.csv

# ---- 3. the model on the same start
"$kcsim" --fit "$fitdir/fit.txt" --step --fcw "$nfrac" --band "$band" --trim "$trim" --cycles $((cycles + 3)) \
  --step-ps 20 --dva-mv 0 --series model.csv > model.txt 2> model.err \
  || { cat model.err >&2; fail "kcsim --step failed"; }

# ---- 4. the comparison, point by point over the step's cycles (R3 = row 3 of both series)
"$kcmeas" step --tr tr.csv --model model.csv --tr-first 3 --model-first 3 --cycles "$cycles" --step-ps 20 \
  --nfrac "$nfrac" --fref $fref > step.txt || fail "kcmeas step failed"

# ---- 5. the linear loop with the blocks' gains (for the record)
fitv() { sed -n "s/^$1 = //p" "$fitdir/fit.txt" | head -n 1; }
icp=$(awk -v vs="$(fitv cp_vc_v)" -v up="$(fitv cp_iup_ua)" -v dn="$(fitv cp_idn_ua)" -v v=$v0 'BEGIN {
  n = split(vs, x, " "); split(up, u, " "); split(dn, d, " "); if (n < 2) exit 1
  for (i = 1; i < n && x[i + 1] < v; i++); if (v < x[1]) i = 1; if (i >= n) i = n - 1
  a = (v - x[i]) / (x[i + 1] - x[i]); iu = u[i] + a * (u[i + 1] - u[i]); id = d[i] + a * (d[i + 1] - d[i])
  printf "%.6e", (iu + id) / 2 * 1e-6 }') || fail "the fit has no pump table (cp_vc_v, cp_iup_ua, cp_idn_ua)"
awk -F, 'NR == 1 || $1 >= 3 { if (NR == 1) print "k,E"; else print $1 - 3 "," $4 }' tr.csv > e_tr.csv
awk -f "$root/benches/compare/linear.awk" -v icp=$icp -v kvco=$(awk -v k=$kvco 'BEGIN { print k * 1e9 }') \
  -v f0=$(awk -v f=$fc 'BEGIN { print f * 1e9 }') \
  -v rz=$(awk -v r="$(fitv lf_rz_ohm)" 'BEGIN { print r }') -v c1=$(awk -v c="$(fitv lf_c1_pf)" 'BEGIN { print c * 1e-12 }') \
  -v c2=$(awk -v c="$(fitv lf_c2_pf)" 'BEGIN { print c * 1e-12 }') -v rc=$(awk -v r="$(fitv lf_rc_ohm)" 'BEGIN { print r }') \
  -v cc=$(awk -v c="$(fitv lf_cc_pf)" 'BEGIN { print c * 1e-12 }') -v fref=$fref -v nfrac=$nfrac -v pe0=$pe0 -v n=$cycles e_tr.csv \
  | { echo "k,t_ref_ns,pe_ps,E"; cat; } > linear.csv
"$kcmeas" step --tr tr.csv --model linear.csv --tr-first 3 --model-first 0 --cycles "$cycles" --step-ps 20 \
  --nfrac "$nfrac" --fref $fref > linear_step.txt || fail "kcmeas step failed on the linear loop"

cat step.txt
sed -n 's/^step_error_pct = /linear_step_error_pct = /p; s/^step_max_err_ps = /linear_step_max_err_ps = /p' linear_step.txt
sed -n 's/^\(locked\|spe_mean_ps\|drift_ps\) = /tr_\1 = /p' figures.txt
echo "band = $band"
echo "v0_v = $v0"
echo "model_v0_v = $(sed -n 's/^v0_v = //p' model.txt)"
echo "model_kvco_ghz_per_v = $(sed -n 's/^kvco_ghz_per_v = //p' model.txt)"
echo "kvco_ghz_per_v = $kvco"
echo "icp_ua = $(awk -v i=$icp 'BEGIN { printf "%.3f", i * 1e6 }')"
echo "# the transistor run (preset, twin, loop of $run_cycles cycles from R3): made $share_made"
echo "# the model's fit: $fitmade"
