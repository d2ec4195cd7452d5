#!/usr/bin/env bash
# benches/model/ring_noise_check.sh [CORNER]: the ring's noise estimate checked against a known answer (by hand,
# `make ring-noise-check`, not CI; "Noise estimates of kiloclock-fracn", The ISF route against injected noise).
#
# 1. benches/model/ring_noise.sh on the corner's lock band (tt 8, ss 11, ff 6; 0.35 V) in DIR/isf: the bench's own
#    ISF (isf.csv), qmax and period, and its deck of ring, buffer, divider input stage and loads (common.inc), used
#    as it is below, so the check sees the same circuit.
# 2. White current noise of a known one-sided density S injected into that ring in transient, three ways: into p1
#    (a stage node), into vsr (the stages' nmos source rail) and from vsr into p1 (a source between the two), at
#    RNC_DENSITIES (8e-20 and 7.2e-19 A^2/Hz). ngspice's trnoise cannot be seeded (its samples differ from run to
#    run whatever .option seed, rndseed or setseed say: tried here) and the seeded trrandom holds each sample (its
#    jumps cut the time step to a quarter of a picosecond), so the noise is a seeded PWL current from kcmeas
#    noisepwl: independent normal samples every RNC_STEP_PS (4 ps), joined linearly like trnoise's, density S below
#    about 50 GHz (S sinc^4(f DT), which the prediction takes into account harmonic by harmonic). Seeds 1..RNC_RUNS
#    (2) a case, the same seeds in every case; the clean run has the same PWL at zero current (the same
#    breakpoints, so the same step control). Each run RNC_SKIP (16) + RNC_CYCLES (200) + 3 cycles of the ring, trap,
#    1 ps maximum step. The injected current (a 0 V source in series) is read back by kcmeas noisedens: its
#    measured density is printed beside the nominal one.
# 3. kcmeas accjit: the accumulated jitter of p1's rising edges against the clean run over RNC_LAG (100) cycles,
#    sqrt(c RNC_LAG), c the random walk's variance a cycle from the structure function's line over lags
#    1..RNC_FIT_LAG (16: the long lags of two records of 200 cycles carry a sampling spread of about 70%, the short
#    ones about 20%); kcmeas isfjit: the formula's prediction sqrt(c_pred RNC_LAG) from the bench's ISF (Gamma_p1,
#    Gamma_vsr, Gamma_p1 - Gamma_vsr) and the nominal density. And the ISF applied to each run's own injected
#    current (accjit --current): the same estimator on that prediction (jitter_isfrun: the formula's figure for
#    this very noise) and the measured increments at lag RNC_FIT_LAG against the predicted ones (isf_gain_db,
#    isf_corr), a comparison free of the noise's sampling spread.
# Prints, a case a block: CASE_density_a2_hz (nominal), CASE_density_meas_a2_hz, CASE_jitter_meas_ps,
# CASE_jitter_pred_ps, CASE_ratio_db (20 log10 of measured over predicted), CASE_jitter_isfrun_ps, CASE_ratio_run_db
# (measured over the ISF applied to the runs' own noise), CASE_isf_gain_db, CASE_isf_corr (at lag RNC_FIT_LAG),
# CASE_jitter_direct_ps (sqrt of the structure function at RNC_LAG), CASE_intercept_fs2, CASE_spread_pct; then
# ratio_db_max_abs and ratio_run_db_max_abs over the cases and the bench's figures it used. RNC_REMEASURE=1 (by
# hand): step 3 alone on the runs already in the folder. Run folder build/model/ring_noise_check/CORNER.
# Exit status non-zero on any failure of ngspice or a measurement (never a figure it could not measure).
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
kcmeas=${KCMEAS:-$root/build/meas/kcmeas}
fail() { echo "ring noise check: $*" >&2; exit 1; }
corner=${1:-tt}
case $corner in tt) band=8 ;; ss) band=11 ;; ff) band=6 ;; *) fail "corner must be tt, ss or ff, not '$corner'" ;; esac
[ -x "$kcmeas" ] || fail "no $kcmeas: run 'make meas' first"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
densities=${RNC_DENSITIES:-"8e-20 7.2e-19"}
runs=${RNC_RUNS:-2} skip=${RNC_SKIP:-16} cycles=${RNC_CYCLES:-200} lag=${RNC_LAG:-100} step_ps=${RNC_STEP_PS:-4}
fitlag=${RNC_FIT_LAG:-16}
jobs=${RNC_JOBS:-1}
top=$root/build/model/ring_noise_check/$corner
# RNC_REMEASURE=1 (by hand): step 3 alone, on the runs already in the folder (the same settings), e.g. after a
# change of the measurement; it says so on its first line
remeasure=${RNC_REMEASURE:-0}
if [ "$remeasure" = 1 ]; then
  [ -f "$top/clean.ok" ] && [ -f "$top/isf/ring_noise/isf.csv" ] || fail "RNC_REMEASURE=1: no earlier run in $top"
  echo "# measured again (RNC_REMEASURE=1) on the runs in $top of $(date -u -r "$top/clean.ok" '+%Y-%m-%d %H:%M UTC')"
else
rm -rf "$top"; mkdir -p "$top/isf"
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
bash "$root/scripts/header.sh" "$corner" > "$top/isf/header.sp"
: > "$top/isf/netlist.sp"
for leaf in kc_ring kc_buf kc_div; do cat "$root/circuits/$leaf.sp" >> "$top/isf/netlist.sp"; done

# ---- 1. the bench's own ISF
bash "$root/benches/model/ring_noise.sh" "$top/isf" "$band" 0.35 > "$top/isf/keys.txt" || fail "ring_noise.sh failed"
fi
rn=$top/isf/ring_noise
fig() { local v; v=$(sed -n "s/^$2 = //p" "$1" | head -n 1); [ -n "$v" ] || fail "no figure $2 in $1"; echo "$v"; }
period_ps=$(fig "$rn/figures.txt" period_ps)
qmax_fc=$(fig "$rn/figures.txt" qmax_fc)
vdd=$(sed -n 's/^\.param vdd *= *\([0-9.]*\).*/\1/p' "$top/isf/header.sp" | tail -n 1)
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
[ -f "$rn/common.inc" ] && [ -f "$rn/isf.csv" ] || fail "ring_noise.sh left no common.inc or isf.csv in $rn"

# ---- 2. the noisy runs
cd "$top"
list=clean
for d in $densities; do
  for name in p1 vsr p1vsr; do for s in $(seq 1 "$runs"); do list="$list ${name}_${d}_s$s"; done; done
done
# case name, the source's nodes (current from N+ through it to N-: into N-), the node the ISF takes it into and out of
cases="p1|0 nz|xring.p1|p1|-
vsr|0 nz|xring.vsr|vsr|-
p1vsr|xring.vsr nz|xring.p1|p1|vsr"
if [ "$remeasure" != 1 ]; then
cp "$rn/.spiceinit" .spiceinit 2>/dev/null || bash "$root/scripts/spiceinit.sh" > .spiceinit
export SPICE_USERINIT_DIR=$top
tstop_ps=$(awk -v T="$period_ps" -v n=$((skip + cycles + 3)) 'BEGIN { printf "%.0f", n * T + 50 }')
deck() {  # deck NAME SEED DENSITY NPLUS NODE: the ring with the noise source (DENSITY 0: the clean run)
  local name=$1 seed=$2 s=$3 np=$4 node=$5
  "$kcmeas" noisepwl --element "Inz $np" --seed "$seed" --density "$s" --step "${step_ps}e-12" \
    --tstop "${tstop_ps}e-12" --out "$name.pwl" > "$name.pwl.fig" || fail "kcmeas noisepwl failed for $name"
  cat > "$name.sp" <<END
* ring noise check: $name (seed $seed, $s A^2/Hz one-sided, a sample every $step_ps ps, into $node)
.include $rn/common.inc
.include $top/$name.pwl
Vmz nz $node 0
.ic v(op)={vdd} v(on)=0
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p ${tstop_ps}p 0 1p
wrdata $top/$name.txt v(xring.p1) i(vmz)
.endc
.end
END
}
sim() {
  ngspice -b "$1.sp" > "$1.log" 2>&1 || { echo "ring noise check: ngspice failed on $top/$1.sp" >&2; return 1; }
  if grep -Eiq 'aborted|timestep too small|^error|error:|unable to find|could not find' "$1.log"; then
    echo "ring noise check: ngspice failed on $top/$1.sp: $(grep -Ei 'aborted|timestep too small|error' "$1.log" | head -n 1)" >&2
    return 1
  fi
  touch "$1.ok"
}
deck clean 1 0 "0 nz" xring.p1
for d in $densities; do
  while IFS='|' read -r name np node a b; do
    for s in $(seq 1 "$runs"); do deck "${name}_${d}_s$s" "$s" "$d" "$np" "$node"; done
  done <<< "$cases"
done
# the clean PWL is all zeros: check it
awk '/^\+/ { for (i = 3; i <= NF; i += 2) { v = $i; gsub(/\)/, "", v); if (v + 0 != 0) { bad = 1 } } } END { exit bad }' clean.pwl \
  || fail "the clean run's PWL is not all zeros"
# RNC_JOBS runs at a time (one ngspice thread each)
running=0
for n in $list; do
  sim "$n" &
  running=$((running + 1))
  if [ "$running" -ge "$jobs" ]; then wait -n || true; running=$((running - 1)); fi
done
wait || true
fi
for n in $list; do [ -f "$n.ok" ] || fail "run $n did not finish"; done

# ---- 3. the measured and the predicted jitter
t0=$(awk -v T="$period_ps" -v n="$skip" 'BEGIN { printf "%.6e", n * T * 1e-12 }')
nwin=$((cycles - 2))
worst=0 worstrun=0
for d in $densities; do
  while IFS='|' read -r name np node a b; do
    tag=${name}_$d
    files=$(for s in $(seq 1 "$runs"); do printf '%s,' "$top/${tag}_s$s.txt"; done); files=${files%,}
    "$kcmeas" accjit --clean clean.txt --noisy "$files" --sig 'v(xring.p1)' --vth "$half" --skip "$skip" \
      --cycles "$cycles" --lag "$lag" --fit-lag "$fitlag" --current 'i(vmz)' --isf "$rn/isf.csv" --node "$a" \
      --from "$b" --qmax-fc "$qmax_fc" > "$tag.acc" || fail "kcmeas accjit failed for $tag"
    meas=$(fig "$tag.acc" jitter_acc_ps)
    "$kcmeas" isfjit --isf "$rn/isf.csv" --node "$a" --from "$b" --density "$d" --period-ps "$period_ps" \
      --qmax-fc "$qmax_fc" --lag "$lag" --pwl-step "${step_ps}e-12" --measured-ps "$meas" > "$tag.pred" \
      || fail "kcmeas isfjit failed for $tag"
    dm=$(for s in $(seq 1 "$runs"); do
      "$kcmeas" noisedens --wave "${tag}_s$s.txt" --current 'i(vmz)' --t0 "$t0" --window "${period_ps}e-12" \
        --windows "$nwin" | sed -n 's/^density_a2_hz = //p'; done | awk '{ s += $1; n++ } END { if (n) printf "%.4g", s / n }')
    [ -n "$dm" ] || fail "no measured density for $tag"
    r=$(fig "$tag.pred" ratio_db)
    echo "${name}_${d}_density_a2_hz = $d"
    echo "${name}_${d}_density_meas_a2_hz = $dm"
    echo "${name}_${d}_jitter_meas_ps = $meas"
    echo "${name}_${d}_jitter_pred_ps = $(fig "$tag.pred" jitter_acc_pred_ps)"
    echo "${name}_${d}_ratio_db = $r"
    echo "${name}_${d}_jitter_isfrun_ps = $(fig "$tag.acc" jitter_acc_isfrun_ps)"
    rr=$(fig "$tag.acc" ratio_run_db)
    echo "${name}_${d}_ratio_run_db = $rr"
    echo "${name}_${d}_isf_gain_db = $(fig "$tag.acc" isf_gain_db)"
    echo "${name}_${d}_isf_corr = $(fig "$tag.acc" isf_corr)"
    echo "${name}_${d}_jitter_direct_ps = $(fig "$tag.acc" jitter_acc_direct_ps)"
    echo "${name}_${d}_isf_eff_rms = $(fig "$tag.pred" isf_eff_rms)"
    echo "${name}_${d}_intercept_fs2 = $(fig "$tag.acc" intercept_fs2)"
    echo "${name}_${d}_spread_pct = $(fig "$tag.acc" slope_spread_pct)"
    worst=$(awk -v w="$worst" -v r="$r" 'BEGIN { r = r < 0 ? -r : r; print (r > w ? r : w) }')
    worstrun=$(awk -v w="$worstrun" -v r="$rr" 'BEGIN { r = r < 0 ? -r : r; print (r > w ? r : w) }')
  done <<< "$cases"
done
echo "ratio_db_max_abs = $worst"
echo "ratio_run_db_max_abs = $worstrun"
echo "period_ps = $period_ps"
echo "qmax_fc = $qmax_fc"
echo "band = $band"
echo "runs_per_case = $runs"
echo "cycles = $cycles"
echo "lag_cycles = $lag"
echo "fit_lag_cycles = $fitlag"
echo "pwl_step_ps = $step_ps"
sed 's/^/isf_bench_/' "$top/isf/keys.txt"
