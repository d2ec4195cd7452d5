#!/usr/bin/env bash
# tests/model/test_pool.sh: the model bench's job pool (benches/model/run.sh, KC_MODEL_JOBS) around a made-up
# kcsim (a script that prints every figure the bench reads, each a checksum of its arguments less the pool's own
# split of the work, after a sleep that makes the runs started first end last): the rows the same with 1 job and
# with 4, never more processes at once than KC_MODEL_JOBS and more than one with 4; a failing run fails the
# bench, naming it (two failing: both), with no rows; KC_MODEL_JOBS garbled fails. The bench runs from a copy of
# benches/ and scripts/ in a scratch folder (its root there, its folder ROOT/build/model/tt: nothing of the
# tree's build/ is touched), on a copy of a committed fit with KC_FIT_DONE=1. Last line "N passed, M failed".
#   bash tests/model/test_pool.sh
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"
passed=0 failed=0
check() {  # check OK WHAT
  if [ "$1" = 1 ]; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "FAIL: $2"; fi
}
tmp=$(mktemp -d) || { echo "test_pool: mktemp failed"; echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$tmp"' EXIT
broot=$tmp/root dir=$tmp/root/build/model/tt
mkdir -p "$broot" "$dir" "$tmp/run"
cp -r benches scripts "$broot/" && cp tests/cases/model/fit_tt.txt "$dir/fit.txt" \
  || { echo "test_pool: cannot copy the bench"; echo "0 passed, 1 failed"; exit 1; }
cat > "$tmp/kcsim" <<'EOF'
#!/usr/bin/env bash
# the made-up kcsim: FAKE_FAIL, an extended regular expression: the runs whose arguments match it fail
args="$*"
echo "$args" >> "$FAKE_DIR/calls"
touch "$FAKE_DIR/run/$$"
ls "$FAKE_DIR/run" | wc -l >> "$FAKE_DIR/concurrency"
case "$args" in
  *--grid-seeds*) t=0.8 ;; *--noise*) t=0.6 ;; *"--cmp-drift-mv 1.2"*) t=0.4 ;; *--cmp-drift-mv*) t=0.3 ;; *) t=0.1 ;;
esac
sleep "$t"
rm -f "$FAKE_DIR/run/$$"
if [ -n "${FAKE_FAIL:-}" ] && [[ $args =~ $FAKE_FAIL ]]; then echo "kcsim: a made-up failure" >&2; exit 2; fi
# the figures do not depend on how the pool splits the work: the grid's own --jobs (tests/model/test_model.cpp,
# the pool's tests)
v=$(printf '%s' "$args" | sed -E 's/ --jobs [0-9]+//' | cksum | cut -d' ' -f1)
for n in jitter_ps cancel_gain_db ref_spur_dbc lock_time_us cal_error_pct lock_time_median_us \
  lock_time_over_20us lock_time_worst_seed lock_time_worst_mismatch cal_error_worst_seed cal_error_worst_mismatch \
  cal_done_missing cal_fail_count grid_runs grid_mm0 grid_mm0_lock_worst_us jitter_ring3db_ps cancel_ring3db_db \
  ring_noise_margin_6db_db lock bandwidth_mhz phase_margin_deg band vc_lock_v kvco_ghz_per_v icp_ua jitter_off_ps \
  jitter_dac_ps jitter_pump_ps jitter_modulator_on_ps jitter_modulator_off_ps cancel_gain_modulator_db jitter_ideal_cal_ps \
  pe_mean_ps; do
  echo "$n = $v"
done
EOF
chmod +x "$tmp/kcsim"
export FAKE_DIR=$tmp
bench() {  # bench JOBS OUT ERR [FAKE_FAIL]
  rm -f "$tmp/concurrency" "$tmp/calls"
  FAKE_FAIL=${4:-} KC_MODEL_JOBS=$1 KC_FIT_DONE=1 KCSIM=$tmp/kcsim SIGNOFF_DIR= SIGNOFF_CORNER= \
    bash "$broot/benches/model/run.sh" tt > "$2" 2> "$3"
}
maxc() { sort -n "$tmp/concurrency" | tail -n 1; }

bench 1 "$tmp/o1" "$tmp/e1"; rc1=$?; m1=$(maxc)
bench 4 "$tmp/o4" "$tmp/e4"; rc4=$?; m4=$(maxc)
check "$([ $rc1 = 0 ] && [ $rc4 = 0 ] && echo 1)" "pool: the bench runs with 1 and 4 jobs (exit $rc1, $rc4: $(tail -n 1 "$tmp/e4"))"
check "$([ -s "$tmp/o1" ] && cmp -s "$tmp/o1" "$tmp/o4" && echo 1)" "pool: the rows with 4 jobs are those with 1, in the same order"
check "$(grep -q '^jitter_ps = ' "$tmp/o4" && grep -q '^lock_time_us = ' "$tmp/o4" && grep -q '^jitter_sq_ps = ' "$tmp/o4" &&
  grep -q '^lock_time_sq_us = ' "$tmp/o4" && grep -q '^grid_sq_mm0_lock_worst_us = ' "$tmp/o4" && echo 1)" \
  "pool: the rows are there (jitter_ps, lock_time_us, jitter_sq_ps, lock_time_sq_us, grid_sq_mm0_lock_worst_us)"
# the fractional-spur set is the bench spurs' (benches/spurs/run.sh): the model bench runs none of it and prints
# none of its rows (ref_spur_dbc stays)
check "$(! grep -q '^frac_spur' "$tmp/o4" && ! grep -q -- '--spur-' "$tmp/calls" && grep -q '^ref_spur_dbc = ' "$tmp/o4" && echo 1)" \
  "pool: no spur set in the model bench (no frac_spur row, no --spur-* run), ref_spur_dbc still printed"
# the segmented quantizer's runs are the MASH's with --modulator sq: their rows differ (another checksum)
check "$([ "$(sed -n 's/^jitter_ps = //p' "$tmp/o4")" != "$(sed -n 's/^jitter_sq_ps = //p' "$tmp/o4")" ] && echo 1)" \
  "pool: jitter_sq_ps from the sq run, not the MASH's"
j=$(sed -n 's/^jitter_ps = //p' "$tmp/o4"); js=$(sed -n 's/^jitter_sq_ps = //p' "$tmp/o4"); jl=$(sed -n 's/^jitter_lin_ps = //p' "$tmp/o4")
check "$([ -n "$jl" ] && [ "$jl" != "$j" ] && [ "$jl" != "$js" ] && [ -n "$(sed -n 's/^lock_time_lin_us = //p' "$tmp/o4")" ] && echo 1)" \
  "pool: the MASH in ls prints its rows (jitter_lin_ps, lock_time_lin_us) from its own run (another checksum)"
check "$([ "$m1" = 1 ] && echo 1)" "pool: 1 job, one process at a time (at most $m1)"
check "$([ -n "$m4" ] && [ "$m4" -le 4 ] && [ "$m4" -ge 2 ] && echo 1)" "pool: 4 jobs, 2 to 4 processes at once (at most $m4)"
check "$(grep -q 'CPU of the fit 0.0 s, of kcsim' "$tmp/e4" && echo 1)" "pool: the CPU split printed"

bench 4 "$tmp/of" "$tmp/ef" '--cmp-drift-mv -1[.]2'; rc=$?
check "$([ $rc != 0 ] && [ ! -s "$tmp/of" ] && grep -q 'kcsim failed for: osdrift_dn.txt (' "$tmp/ef" && grep -q 'a made-up failure' "$tmp/ef" && echo 1)" \
  "pool: a failing run fails the bench, naming it, no rows (exit $rc: $(tail -n 1 "$tmp/ef"))"
bench 4 "$tmp/of" "$tmp/ef" '--grid-seeds|--cmp-drift-mv 1[.]2'; rc=$?
check "$([ $rc != 0 ] && [ ! -s "$tmp/of" ] && grep -q 'kcsim failed for: grid.txt grid_sq.txt grid_lin.txt osdrift_up.txt (' "$tmp/ef" && echo 1)" \
  "pool: two failing runs, both named (exit $rc: $(tail -n 1 "$tmp/ef"))"
bench 1 "$tmp/of" "$tmp/ef" '--modulator mash --fcw 19[.]2'; rc=$?
check "$([ $rc != 0 ] && [ ! -s "$tmp/of" ] && grep -q 'kcsim failed for: w19p2.txt (' "$tmp/ef" && echo 1)" \
  "pool: 1 job, a failing run named (exit $rc: $(tail -n 1 "$tmp/ef"))"
for j in 0 x 2.5; do
  bench "$j" "$tmp/of" "$tmp/ef"; rc=$?
  check "$([ $rc != 0 ] && grep -q 'KC_MODEL_JOBS must be a whole number' "$tmp/ef" && echo 1)" "pool: KC_MODEL_JOBS=$j refused"
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
