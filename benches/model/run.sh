#!/usr/bin/env bash
# benches/model/run.sh [CORNER]: the command bench `model` of kiloclock-fracn (every block in cell).
#
# Under the sign-off command it runs once a corner: it measures the blocks through $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST (benches/model/fit.sh, in $SIGNOFF_DIR), then runs the model kcsim on that fit and prints
# the model's rows as "name = number" (the fractional-spur set is the bench spurs', benches/spurs/run.sh; ref_spur_dbc
# stays here):
#   jitter_ps cancel_gain_db ref_spur_dbc   (word 16.4, a 5% DAC gain mismatch, calibration on,
#       40 us: `build/kcsim --fit FIT --fcw 16.4 --dac-mismatch 0.05 --cal on --time-us 40 --noise`; the noise
#       estimate runs the cancellation on and off inside it)
#   lock_time_us cal_error_pct   the worst over the start-up grid (the issue "The calibration at every
#       start-up"): word 16.4, 40 us, seeds 1..20 of the comparator's noise x DAC gain mismatch -10, -5, 0, +5,
#       +10%, 100 cold starts (`--grid-seeds 1-20 --grid-mismatch -0.10,-0.05,0,0.05,0.10`, model/grid.h);
#       with lock_time_median_us, lock_time_over_20us, lock_time_worst_seed, lock_time_worst_mismatch,
#       cal_error_worst_seed, cal_error_worst_mismatch, cal_done_missing, cal_fail_count, grid_runs, and by
#       mismatch grid_mmK, grid_mmK_lock_worst_us, _lock_median_us, _lock_over_20us, _cal_worst_pct (not judged;
#       every run in DIR/grid.csv)
#   jitter_ring3db_ps cancel_ring3db_db   (the same noise runs with the ring's phase noise raised by 3 dB, every other
#       source as it is: the margin for excess channel noise in the ring; model/noise.h ring_scaled), and
#       ring_noise_margin_6db_db, the rise of the ring's noise at which cancel_gain_db falls to 6 dB (a comment
#       line instead when there is none); not judged
#   cal_error_osdrift_pct lock_osdrift   (the comparator's offset moved while running: a 3-sigma part, --cmp-offset-mv 4,
#       its trimmed offset moved by +1.2 and by -1.2 mV at 20 us (the drift of a code trimmed at 25 C at 125 C,
#       benches/cmp/drift.sh; "The DAC gain calibration", section "The offset trim over temperature"), 400 us, the calibration
#       error over the last quarter: the worse of the two; lock_osdrift 1 when both end locked; not judged)
#   bw_mhz_12p8 pm_deg_12p8 bw_mhz_16p4 pm_deg_16p4 bw_mhz_19p2 pm_deg_19p2   (the loop's bandwidth and phase
#       margin at words 12.8, 16.4 and 19.2: one kcsim run at each)
#   band_TAG vc_lock_v_TAG kvco_ghz_per_v_TAG icp_ua_TAG   (the same runs: the band the logic's search chose,
#       the filter's voltage at lock, the ring's gain there and the pump current, at each word; the lock
#       voltage must sit inside the control window of benches/osc/window.sh)
#   the segmented quantizer as the register map sets its mode (--modulator sq --lowspur on --reg 6=29369: CTRL bits 6
#   and 7, the DAC's pulse of 4 VCO periods and the pump's dn held for it, and CAL = 0x72B9, win0_lg 9, the
#   calibration's search windows 512 periods: docs/registers.md "CTRL.ls", model/openloop.h kSqModeCal; the issue
#   "A low-spur configuration"), and the MASH
#   1-1 in the low-spur configuration (--lowspur on), each row of the quantizer's with _lin for it (jitter_lin_ps,
#   lock_time_lin_us, cal_error_lin_pct, ref_spur_lin_dbc, cancel_gain_lin_db ..., not judged); before that issue
#   the quantizer ran in the plain loop (--modulator sq: CTRL bit 6, the DAC's pulse of 4 VCO periods; the issue "The
#   segmented tone-free quantizer as a second modulator mode"), the same runs with it:
#     lock_time_sq_us cal_error_sq_pct   the worst over the same start-up grid (grid_sq.txt, grid_sq.csv), with
#       lock_time_median_sq_us and lock_time_over_20us_sq, lock_time_worst_seed_sq ... grid_runs_sq (the MASH's
#       companions, _sq before the unit or at the end) and grid_sq_mmK ... by mismatch (not judged)
#     jitter_sq_ps cancel_gain_sq_db   its noise estimate (word 16.4, 5% mismatch, calibration on, as on.txt:
#       on_sq.txt), with jitter_off_sq_ps ref_spur_sq_dbc jitter_dac_sq_ps jitter_pump_sq_ps
#       jitter_modulator_on_sq_ps jitter_modulator_off_sq_ps cancel_gain_modulator_sq_db jitter_ideal_cal_sq_ps
#       jitter_ring3db_sq_ps cancel_ring3db_sq_db (not judged)
#     bw_mhz_sq_TAG pm_deg_sq_TAG lock_sq_TAG lock_time_sq_us_TAG cal_error_sq_pct_TAG band_sq_TAG at 12.8, 16.4
#       and 19.2 (one run each, seed 1, +5%; for the record)
#   jitter_sq_plain_ps cancel_gain_sq_plain_db ref_spur_sq_plain_dbc   the quantizer's noise estimate at 16.4 with
#       ls = 0 (on_sq_plain.txt), the configuration's cost (not judged); pe0_ps_sq pe0_ps_lin   the configuration's
#       intended static phase offset, the mean phase error at lock of on_sq.txt and on_lin.txt (not judged)
#   fit_KEY = value for every key of the fit it used (arrays element by element, fit_KEY_I), not judged.
# By hand (benches/model/run.sh tt) it works in build/model/CORNER with scripts/header.sh and circuits/.
# Any failure of the fit or of kcsim, or a row kcsim does not print: exit non-zero, naming it.
# The CPU time of the whole bench (fit and model, children included) goes to stderr and DIR/bench_cpu.txt (scripts/bench-cpu.sh),
# and its split, the fit's and kcsim's, to stderr and DIR/bench_cpu_parts.txt.
# The kcsim runs go side by side, at most KC_MODEL_JOBS (default 4, 8 under the sign-off command) processes at once (the start-up grid counts
# for its own children: kcsim --jobs KC_MODEL_JOBS/2, model/forkpool.h); every run has its own fixed seeds and
# the grid's results come back in its order, so the rows are those of the runs one after the other.
set -euo pipefail
# Under the sign-off command this bench yields the CPU to the transistor loop benches, which set the run's wall
# time (nice 19: scripts/bench-nice.sh).
source "$(dirname "${BASH_SOURCE[0]}")/../../scripts/bench-nice.sh"
bench_nice 19
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
corner=${SIGNOFF_CORNER:-${1:-tt}}
kcsim=${KCSIM:-$root/build/kcsim}
fail() { echo "model bench ($corner): $*" >&2; exit 1; }
[ -x "$kcsim" ] || fail "no $kcsim: run 'make build' first"
dir=${SIGNOFF_DIR:-$root/build/model/$corner}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)

# children_cpu (scripts/bench-cpu.sh): CC = the CPU seconds of every child waited for so far
source "$root/scripts/bench-cpu.sh"
children_cpu || fail "could not read bash's times"; cpu_at_start=$CC

# KC_FIT_DONE=1 (by hand only, never under the sign-off command): the fit already in DIR, the model alone.
# Otherwise the bench makes its own fit, every time: benches share no results and write no cache.
fitmade=here
if [ "${KC_FIT_DONE:-}" = 1 ] && [ -z "${SIGNOFF_DIR:-}" ]; then
  echo "model bench ($corner): the fit already in $dir (KC_FIT_DONE=1)" >&2
  fitmade="already in $dir (KC_FIT_DONE=1, by hand)"
else
  # under the sign-off command 8 ngspice slots (KC_FIT_JOBS; by hand the fit's default, 4), as for the kcsim pool below
  KC_FIT_JOBS=${KC_FIT_JOBS:-${SIGNOFF_DIR:+8}} bash "$root/benches/model/fit.sh" "$dir" "$corner" >&2 || fail "the block benches of the fit failed (benches/model/fit.sh)"
  [ -s "$dir/fit.txt" ] || fail "the fit wrote no $dir/fit.txt"
fi
fit=$dir/fit.txt
[ -s "$fit" ] || fail "the fit wrote no $fit"
children_cpu || fail "could not read bash's times"; cpu_at_fit=$CC

# run_kcsim OUT ARGS...: kcsim on the fit, its figures in OUT; fatal on failure
run_kcsim() {
  local out=$1; shift
  "$kcsim" --fit "$fit" --quiet "$@" > "$dir/$out" 2> "$dir/$out.err" \
    || fail "kcsim $* failed: $(tail -n 1 "$dir/$out.err")"
}

# The job pool: the kcsim runs are independent (each its own cold start, fixed seeds), so they run side by side,
# at most KC_MODEL_JOBS (default 4) processes at once: pool_start WEIGHT OUT ARGS... starts run_kcsim OUT ARGS
# in the background once WEIGHT slots are free (a grid with --jobs G counts G); pool_wait waits for every one
# and fails naming each that failed (its message above and in DIR/OUT.err). The rows are read after pool_wait
# from the same files as one after the other, so the bench prints what the serial runs print.
# Under the sign-off command 8 (the machine's cores): the bench runs at nice 19, so in the spec group it takes only
# what the transistor loop benches leave, and in the faults group, where the comparator's planted fault runs this
# bench at three corners side by side and little else runs, the three fill the cores (CI's run of 1f3ead5: that
# group took 22 minutes, the model benches' fits 10 of them at 4 slots each). The grid's children change with it,
# never a figure: every run has its own fixed seeds and the grid's results come back in its order.
pool_jobs=${KC_MODEL_JOBS:-${SIGNOFF_DIR:+8}}
pool_jobs=${pool_jobs:-4}
[[ "$pool_jobs" =~ ^[1-9][0-9]*$ ]] || fail "KC_MODEL_JOBS must be a whole number of at least 1, got '$pool_jobs'"
# the start-up grids' own children (kcsim --jobs: model/forkpool.h, the runs' results back in the grid's order)
grid_jobs=$(( pool_jobs > 1 ? pool_jobs / 2 : 1 ))
pool_pid=(); pool_out=(); pool_w=()
pool_used() {  # U = the slots of the jobs still running
  local i
  U=0
  for i in "${!pool_pid[@]}"; do kill -0 "${pool_pid[$i]}" 2>/dev/null && U=$((U + pool_w[$i])); done
  return 0
}
pool_start() {
  local w=$1; shift
  [ "$w" -le "$pool_jobs" ] || w=$pool_jobs
  while pool_used; [ $((U + w)) -gt "$pool_jobs" ]; do wait -n 2>/dev/null || true; done
  run_kcsim "$@" &
  pool_pid+=("$!"); pool_out+=("$1"); pool_w+=("$w")
}
pool_wait() {
  local i bad=""
  for i in "${!pool_pid[@]}"; do wait "${pool_pid[$i]}" || bad="$bad ${pool_out[$i]}"; done
  pool_pid=(); pool_out=(); pool_w=()
  [ -z "$bad" ] || fail "kcsim failed for:$bad (each one's message above; DIR/OUT.err in $dir)"
}

# The fractional-spur set (64 words, both modes, both pump cases; the issue "The segmented tone-free quantizer as a
# second modulator mode") ran here until the issue "A sign-off that fits its time": it is the bench spurs' now
# (benches/spurs/run.sh, docs/spurs.md "The sign-off's set"), so the comparator fault's reruns of this bench, which
# need only cal_error, do not run it again.
# the longest first: the start-up grids (100 cold starts each), then the noise runs, the drift runs, the words.
# Each run of the MASH 1-1 (the reset default) has its twins with the segmented quantizer as the register map sets
# its mode (--modulator sq --lowspur on: CTRL bits 6 and 7, the DAC's pulse of 4 VCO periods, the pump's dn held for
# it; docs/registers.md "CTRL.ls") and with the MASH 1-1 in the low-spur configuration (--lowspur on, rows _lin),
# but the drift runs. margs MODE: kcsim's flags for the mode; msfx MODE: the rows' and files' suffix.
margs() { case $1 in mash) echo "--modulator mash" ;; sq) echo "--modulator sq --lowspur on --reg 6=29369" ;; lin) echo "--modulator mash --lowspur on" ;; esac; }
msfx() { case $1 in mash) echo "" ;; sq) echo _sq ;; lin) echo _lin ;; esac; }
# the start-up grid: lock time and calibration error at every start-up, judged at their worst
for m in mash sq lin; do
  sfx=$(msfx "$m")
  # shellcheck disable=SC2046
  pool_start "$grid_jobs" "grid$sfx.txt" $(margs "$m") --fcw 16.4 --cal on --time-us 40 --grid-seeds 1-20 \
    --grid-mismatch -0.10,-0.05,0,0.05,0.10 --grid-csv "$dir/grid$sfx.csv" --jobs "$grid_jobs"
done
# 40 us after pll_en: lock_time_us needs the run to go on after lock and calibration (model/README.md)
# --noise: kcsim's noise estimate (model/README.md), two more runs inside it, cancellation on and off: the
# jitter, cancel_gain_db and the spurs
for m in mash sq lin; do
  sfx=$(msfx "$m")
  # shellcheck disable=SC2046
  pool_start 1 "on$sfx.txt" $(margs "$m") --fcw 16.4 --dac-mismatch 0.05 --cal on --time-us 40 --noise
done
# the quantizer in the plain loop (ls = 0), for the configuration's cost (not judged)
pool_start 1 "on_sq_plain.txt" --modulator sq --lowspur off --fcw 16.4 --dac-mismatch 0.05 --cal on --time-us 40 --noise
# the comparator's offset moved while running (the trim over temperature): +-1.2 mV at 20 us on a 3-sigma part
for d in up:1.2 dn:-1.2; do
  pool_start 1 "osdrift_${d%%:*}.txt" --fcw 16.4 --dac-mismatch 0.05 --cal on --time-us 400 --cmp-offset-mv 4 \
    --cmp-drift-us 20 --cmp-drift-mv "${d#*:}"
done
for m in mash sq lin; do
  sfx=$(msfx "$m")
  for w in 12.8 19.2; do
    # shellcheck disable=SC2046
    pool_start 1 "w${w/./p}$sfx.txt" $(margs "$m") --fcw "$w" --dac-mismatch 0.05 --cal on --time-us 40
  done
done
pool_wait
children_cpu || fail "could not read bash's times"; cpu_at_kcsim=$CC
# the rows; a row kcsim does not print is named, and the bench fails after printing the others
missing=""
row() {  # row NAME FILE FIGURE
  local v
  v=$(sed -n "s/^$3 = //p" "$dir/$2" | head -n 1)
  if [ -n "$v" ]; then echo "$1 = $v"; else missing="$missing $1"; fi
}
for r in jitter_ps cancel_gain_db ref_spur_dbc; do row "$r" on.txt "$r"; done
for r in lock_time_us cal_error_pct lock_time_median_us lock_time_over_20us lock_time_worst_seed lock_time_worst_mismatch \
  cal_error_worst_seed cal_error_worst_mismatch cal_done_missing cal_fail_count grid_runs; do row "$r" grid.txt "$r"; done
# the grid by mismatch (grid_mmK = the mismatch, then its worst and median lock time, count over 20 us, worst
# calibration error), for docs/calibration.md's table
grep -E '^grid_mm[0-9]+(_[a-z0-9_]+)? = ' "$dir/grid.txt" || missing="$missing grid_mm*"
# the margin for excess ring noise (the same noise runs, the ring raised by 3 dB)
for r in jitter_ring3db_ps cancel_ring3db_db; do row "$r" on.txt "$r"; done
if grep -q '^ring_noise_margin_6db_db = ' "$dir/on.txt"; then row ring_noise_margin_6db_db on.txt ring_noise_margin_6db_db
else echo "# ring_noise_margin_6db_db: none (kcsim: no ring level gives a cancellation of 6 dB)"; fi
# the offset drift: the worse calibration error of the two moves, lock at the end of both
od=""
for f in osdrift_up.txt osdrift_dn.txt; do
  v=$(sed -n 's/^cal_error_pct = //p' "$dir/$f" | head -n 1); l=$(sed -n 's/^lock = //p' "$dir/$f" | head -n 1)
  [ -n "$v" ] && [ -n "$l" ] || { missing="$missing cal_error_osdrift_pct($f)"; continue; }
  od="$od $v:$l"
done
if [ -n "$od" ]; then
  echo "cal_error_osdrift_pct = $(printf '%s\n' $od | awk -F: '{ if ($1 > m || NR == 1) m = $1 } END { print m }')"
  echo "lock_osdrift = $(printf '%s\n' $od | awk -F: '{ if ($2 != 1) b = 1 } END { print b ? 0 : 1 }')"
fi
# the default run's own (seed 1, +5%), for the record
row lock_time_us_seed1_5pct on.txt lock_time_us
row cal_error_pct_seed1_5pct on.txt cal_error_pct
for w in 12.8 16.4 19.2; do
  tag=${w/./p}; f=w$tag.txt; [ "$w" = 16.4 ] && f=on.txt
  row "bw_mhz_$tag" "$f" bandwidth_mhz
  row "pm_deg_$tag" "$f" phase_margin_deg
  row "band_$tag" "$f" band
  row "vc_lock_v_$tag" "$f" vc_lock_v
  row "kvco_ghz_per_v_$tag" "$f" kvco_ghz_per_v
  row "icp_ua_$tag" "$f" icp_ua
done
# the segmented quantizer's rows (in the low-spur configuration, as the register map sets the mode) and the MASH
# 1-1's in it (_lin): the start-up grid (lock_time_sq_us and cal_error_sq_pct, the worst over it, with the same
# companions, _sq before the unit or at the end; _lin likewise), the noise estimate at 16.4 (jitter_sq_ps,
# cancel_gain_sq_db ...; jitter_lin_ps ...) and, for the record, the bandwidth and lock at 12.8, 16.4 and 19.2
for s in sq lin; do
  for r in lock_time:lock_time_${s}_us cal_error:cal_error_${s}_pct lock_time_median:lock_time_median_${s}_us; do
    row "${r#*:}" grid_$s.txt "${r%%:*}_${r#*_${s}_}"
  done
  for r in lock_time_over_20us lock_time_worst_seed lock_time_worst_mismatch cal_error_worst_seed cal_error_worst_mismatch \
    cal_done_missing cal_fail_count grid_runs; do row "${r}_$s" grid_$s.txt "$r"; done
  sed -n "s/^grid_mm\([0-9][0-9]*\)\(_[a-z0-9_]*\)\{0,1\} = /grid_${s}_mm\1\2 = /p" "$dir/grid_$s.txt" | grep . || missing="$missing grid_${s}_mm*"
  for r in jitter:jitter_${s}_ps jitter_off:jitter_off_${s}_ps cancel_gain:cancel_gain_${s}_db ref_spur:ref_spur_${s}_dbc \
    jitter_dac:jitter_dac_${s}_ps jitter_pump:jitter_pump_${s}_ps jitter_modulator_on:jitter_modulator_on_${s}_ps \
    jitter_modulator_off:jitter_modulator_off_${s}_ps cancel_gain_modulator:cancel_gain_modulator_${s}_db \
    jitter_ideal_cal:jitter_ideal_cal_${s}_ps jitter_ring3db:jitter_ring3db_${s}_ps cancel_ring3db:cancel_ring3db_${s}_db; do
    row "${r#*:}" on_$s.txt "${r%%:*}_${r##*_}"
  done
  for w in 12.8 16.4 19.2; do
    tag=${w/./p}; f=w${tag}_$s.txt; [ "$w" = 16.4 ] && f=on_$s.txt
    row "bw_mhz_${s}_$tag" "$f" bandwidth_mhz
    row "pm_deg_${s}_$tag" "$f" phase_margin_deg
    row "lock_${s}_$tag" "$f" lock
    row "lock_time_${s}_us_$tag" "$f" lock_time_us
    row "cal_error_${s}_pct_$tag" "$f" cal_error_pct
    row "band_${s}_$tag" "$f" band
  done
done
# the quantizer with ls = 0 (the configuration's cost), and the configuration's intended static phase offset (the
# mean phase error at lock of the noise runs at 16.4, kcsim's pe_mean_ps), for the datasheet (not judged)
for r in jitter_ps:jitter_sq_plain_ps cancel_gain_db:cancel_gain_sq_plain_db ref_spur_dbc:ref_spur_sq_plain_dbc; do
  row "${r#*:}" on_sq_plain.txt "${r%%:*}"
done
row pe0_ps_sq on_sq.txt pe_mean_ps
row pe0_ps_lin on_lin.txt pe_mean_ps
echo "# the fit: made $fitmade"
# the fit, key by key (comment lines left out)
awk '!/^#/ && NF >= 3 && $2 == "=" { if (NF == 3) printf "fit_%s = %s\n", $1, $3;
  else for (i = 3; i <= NF; i++) printf "fit_%s_%d = %s\n", $1, i - 3, $i }' "$fit"
# where the CPU went: the fit (its ngspice decks and kcmeas) and kcsim
awk -v c="model bench ($corner)" -v a="$cpu_at_start" -v f="$cpu_at_fit" -v k="$cpu_at_kcsim" -v j="$pool_jobs" \
  'BEGIN { printf "%s: CPU of the fit %.1f s, of kcsim %.1f s (KC_MODEL_JOBS %d)\n", c, f - a, k - f, j }' \
  | tee "$dir/bench_cpu_parts.txt" >&2
# the CPU time of this bench and its children (fit and model)
bench_cpu "model bench ($corner)" "$dir"
[ -z "$missing" ] || fail "kcsim printed no figure for the rows:$missing (see $dir/on.txt)"
