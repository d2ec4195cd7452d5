#!/usr/bin/env bash
# tests/datasheet/test_datasheet.sh: tests of scripts/datasheet.sh (make datasheet-test, part of make test).
# A made-up run folder (bench outputs as the sign-off command keeps them) and a small limits file with known
# answers: the figures copied per corner, the margin of the worst corner for a min and for a max row with the
# worst at either end of the corner list, a corner a row does not name left out, the goals' sums; and inputs that
# must fail: a missing run folder, a row's figure missing, a garbled figure line, a bench with no source tag.
# A row with no figure that signoff/pending lists (KC_PENDING) is printed as pending; one it does not list fails.
# The project's own rows (a configuration's [[spec]] tables, KC_CONFIG) in their own section, and the power-up
# section: its ramp sentence with the run's ramp_ns, a warning when a corner counted stopped runs, and failures on
# a missing power-up output or ramps that differ between corners.
# Last line "N passed, M failed"; exit status non-zero on any failure.
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
ds=$root/scripts/datasheet.sh
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
pass=0 failn=0
ok() { if [ "$1" = 0 ]; then pass=$((pass + 1)); else failn=$((failn + 1)); echo "FAIL: $2"; fi; }

cat > "$t/limits.toml" <<'EOF'
kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
params = {rspread = 1.0, cspread = 1.0}

[[spec]]
name = "range_high"
figure = "osc.fmax_ghz"
min = 4.8
unit = "GHz"
about = "highest frequency"

[[spec]]
name = "spe_loop"
figure = "loop.spe_mean_ps"
max = 25
unit = "ps"
about = "static phase error"

[[spec]]
name = "lock_typical"
figure = "loop.locked"
min = 1
corners = ["tt"]
reason = "one corner"
about = "lock at tt"

[[spec]]
name = "model_agreement"
figure = "loop.step_error_pct"
max = 20
unit = "%"
about = "model against transistors"

[[spec]]
name = "sq_lock"
figure = "loop_sq.locked"
min = 1
corners = ["tt"]
reason = "one corner"
about = "second mode's lock"

[[spec]]
name = "frac_spur"
figure = "spurs.frac_spur_dbc"
max = -40
unit = "dBc"
about = "largest fractional spur"

[[spec]]
name = "sq_spur_stretch"
figure = "spurs.sq_spur_dbc"
max = -60
unit = "dBc"
stretch = true
about = "second mode's spur"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 16
unit = "ps rms"
corners = ["ss"]
about = "jitter at ss"
EOF

# the project's own configuration: one row of its own (the power-up bench's)
cat > "$t/config.toml" <<'EOF'
include = "signoff/kiloclock.limits.toml"
[[bench]]
name = "powerup"
command = "bash benches/powerup/run.sh"

[[spec]]
name = "powerup_start"
figure = "powerup.stopped_runs"
max = 0
about = "power-up runs that do not start"
EOF
export KC_CONFIG=$t/config.toml

# the pending list: the two rows of the second mode not built (the stretch one under its name with hyphens)
cat > "$t/pending" <<'EOF'
# a comment line
kiloclock:spec:sq_lock    not built yet: bench loop_sq comes later
sq-spur-stretch           not built yet (stretch): no sq_spur_dbc
EOF
export KC_PENDING=$t/pending

# run FOLDER OSC_TT OSC_SS OSC_FF: a made-up run folder with every figure the goals need
mkrun() {
  local d=$1; shift
  mkdir -p "$d/spec"/{osc,loop,pump,model,spurs,powerup}/{tt,ss,ff} "$d/spec/flow/tt"
  local i=0
  for c in tt ss ff; do
    i=$((i + 1))
    printf 'noise line\nfmax_ghz = %s\n0m1.0s 0m0.1s\n' "${!i}" > "$d/spec/osc/$c/command.log"
    printf 'spe_mean_ps = %s\npower_mw = %s\nlocked = 1\nstep_error_pct = 1%s\n' "$(( i * 2 )).5" "1.$i" "$i" > "$d/spec/loop/$c/command.log"
    printf 'spe_3sigma_ps = 3\n' > "$d/spec/pump/$c/command.log"
    # the power-up bench: 5 runs at tt, 10 at ss and ff, none stopped, the row's ramp 5 ns
    printf 'run 25 C, ramp 5 ns, seed 0: running\nstopped_runs = 0\nruns = %s\nstart_ns_max = 4.%s\nramp_ns = 5\nlisted_misses = 1\nfast_runs = 2\nfast_ramp_ns = 0.1\n' \
      "$(( i == 1 ? 5 : 10 ))" "$i" > "$d/spec/powerup/$c/command.log"
    printf 'jitter_ps = 1.%s\npe0_ps_sq = 9%s0\n' "$i" "$i" > "$d/spec/model/$c/command.log"
    # the spur set's bench: tt -48, ss -45, ff -44 dBc (a max met by negative figures; the worst ff, margin 4)
    printf '# frac_spur_dbc: a comment\nfrac_spur_dbc = -%s\n' "$(( 50 - i * 2 - (i == 2 ? 1 : 0) ))" > "$d/spec/spurs/$c/command.log"
  done
  printf 'power_mw = 0.05\nviolations = 0\ncpu_core_min = 27.1\n' > "$d/spec/flow/tt/command.log"
}
mkdir -p "$t/plots"
for p in tuning_tt tuning_ss tuning_ff lock_transient_tt phase_noise_tt phase_noise_ss cold_start_tt cold_start_ss logic_routed; do : > "$t/plots/$p.png"; done
export KC_PLOTS=$t/plots
row() { grep "^| $1 |" "$2"; }

# 1. known answers: range_high worst at ss (5.0: margin 0.2), spe_loop worst at ff (6.5: margin 18.5)
mkrun "$t/a" 7.0 5.0 10.0
KC_LIMITS=$t/limits.toml bash "$ds" "$t/a" "$t/a.md" >/dev/null 2>&1; ok $? "known run: runs"
r=$(row range_high "$t/a.md")
[[ "$r" == *"| 7 | 5 | 10 | 0.2 GHz |"* ]]; ok $? "range_high: figures 7 / 5 / 10 and margin 0.2 GHz (got '$r')"
r=$(row spe_loop "$t/a.md")
[[ "$r" == *"| 2.5 | 4.5 | 6.5 | 18.5 ps |"* ]]; ok $? "spe_loop: figures 2.5 / 4.5 / 6.5 and margin 18.5 ps (got '$r')"
r=$(row lock_typical "$t/a.md")
[[ "$r" == *"| lock at tt | >= 1 | 1 | - | - | 0 | schematic: loop at tt |"* ]]; ok $? "lock_typical: a row with no unit and one corner keeps its fields (got '$r')"
r=$(row model_agreement "$t/a.md")
[[ "$r" == *"| 11 | 12 | 13 | 7 % | model and schematic: loop at tt, ss, ff |"* ]]; ok $? "model_agreement: the loop bench's step_error_pct tagged model and schematic, margin from ff (got '$r')"
grep -q '^### loop (schematic; step_error_pct and the model' "$t/a.md"; ok $? "the loop bench's heading names both sources"
r=$(row sq_lock "$t/a.md")
[[ "$r" == *"| >= 1 | - | - | - | - | pending, not measured (signoff/pending: not built yet: bench loop_sq comes later) |"* ]]; ok $? "sq_lock: no figure, listed in pending under NAME:spec:ROW: printed pending with its reason (got '$r')"
r=$(row sq_spur_stretch "$t/a.md")
[[ "$r" == *"| <= -60 dBc (stretch) | - | - | - | - | pending, not measured (signoff/pending: not built yet (stretch): no sq_spur_dbc) |"* ]]; ok $? "sq_spur_stretch: a stretch row pending under its name with hyphens (got '$r')"
r=$(row frac_spur "$t/a.md")
[[ "$r" == *"| -48 | -45 | -44 | 4 dBc | model: spurs at tt, ss, ff |"* ]]; ok $? "frac_spur: read from the bench spurs, tagged model, margin from ff's -44 (got '$r')"
! grep -q 'model: model at tt, ss, ff |' <<< "$r"; ok $? "frac_spur: not from the model bench"
r=$(row jitter "$t/a.md")
[[ "$r" == *"| - | 1.2 | - | 14.8 ps rms |"* ]]; ok $? "jitter: ss alone, margin 14.8 (got '$r')"
[[ "$r" == *"model: model at ss"* ]]; ok $? "jitter: tagged model, run named (got '$r')"
[[ "$(row range_high "$t/a.md")" == *"schematic: osc at tt, ss, ff"* ]]; ok $? "range_high: tagged schematic"
# the low-spur configuration's section: the model bench's pe0_ps_sq at each corner, a figure no bench printed as '-'
r=$(row pe0_ps_sq "$t/a.md")
[[ "$r" == *"| 910 | 920 | 930 | model: model |"* ]]; ok $? "low-spur section: pe0_ps_sq 910 / 920 / 930 from the model bench (got '$r')"
r=$(row jitter_lin_ps "$t/a.md")
[[ "$r" == *"| - | - | - | model: model |"* ]]; ok $? "low-spur section: a figure not printed shows '-' (got '$r')"
r=$(row static_phase_error_ps "$t/a.md")
[[ "$r" == *"| 5.5 | 7.5 | 9.5 |"* ]]; ok $? "goal static phase error: loop + pump per corner (got '$r')"
r=$(row power_total_mw "$t/a.md")
[[ "$r" == *"| 1.35 |"* ]]; ok $? "goal power total: 1.3 + 0.05 at ff (got '$r')"
grep -q '^| fmax_ghz | 7 | 5 | 10 |$' "$t/a.md"; ok $? "every figure: osc fmax_ghz by corner"
! grep -q '0m1.0s' "$t/a.md"; ok $? "a line that is not 'name = number' is not a figure"
! grep -q 'cpu_core_min' "$t/a.md"; ok $? "a bench's own CPU time is not a figure of the IP"

# the project's own row, in its own section after the specification's, and the power-up section's ramp from the run
r=$(row powerup_start "$t/a.md")
[[ "$r" == *"| <= 0 | 0 | 0 | 0 | 0 | schematic: powerup at tt, ss, ff |"* ]]; ok $? "powerup_start: the project's own row with its figures (got '$r')"
[ "$(grep -n '^## The project.s own rows' "$t/a.md" | cut -d: -f1)" -gt "$(grep -n '^## The specification.s rows' "$t/a.md" | cut -d: -f1)" ]; ok $? "the project's own rows after the specification's"
grep -q "must rise from 0 to its vdd in no less than 5 ns. After a faster" "$t/a.md"; ok $? "power-up: the ramp sentence with the run's 5 ns"
! grep -q "did not start in every run" "$t/a.md"; ok $? "power-up: no warning when no run stopped"
r=$(row runs "$t/a.md")
[[ "$r" == *"| 5 | 10 | 10 | schematic: powerup |"* ]]; ok $? "power-up: runs 5 / 10 / 10 by corner (got '$r')"
mkrun "$t/p" 7.0 5.0 10.0; sed -i 's/^stopped_runs = 0/stopped_runs = 2/' "$t/p/spec/powerup/ss/command.log"
KC_LIMITS=$t/limits.toml bash "$ds" "$t/p" "$t/p.md" >/dev/null 2>&1; ok $? "a run with stopped power-up runs: runs"
grep -q "did not start in every run at 5 ns" "$t/p.md"; ok $? "power-up: the warning when a corner counted stopped runs"
[[ "$(row powerup_start "$t/p.md")" == *"| 0 | 2 | 0 | -2 |"* ]]; ok $? "powerup_start: ss's 2 stopped runs, margin -2"

# 2. the worst at the other end of the corner list: range_high worst at tt (4.9: margin 0.1)
mkrun "$t/b" 4.9 6.0 10.0
KC_LIMITS=$t/limits.toml bash "$ds" "$t/b" "$t/b.md" >/dev/null 2>&1
[[ "$(row range_high "$t/b.md")" == *"| 4.9 | 6 | 10 | 0.1 GHz |"* ]]; ok $? "range_high: margin from tt when tt is worst"
# a figure outside its limit gives a negative margin, not a zero
mkrun "$t/c" 4.0 6.0 10.0
KC_LIMITS=$t/limits.toml bash "$ds" "$t/c" "$t/c.md" >/dev/null 2>&1
[[ "$(row range_high "$t/c.md")" == *"| -0.8 GHz |"* ]]; ok $? "range_high: margin -0.8 when tt misses"

# 3. inputs that must fail, leaving no page
fails() {  # fails WHAT TEXT RUN
  local err
  if err=$(KC_LIMITS=$t/limits.toml bash "$ds" "$3" "$t/f.md" 2>&1 >/dev/null); then ok 1 "$1: accepted"; return; fi
  [[ "$err" == *"$2"* ]] && [ ! -e "$t/f.md" ]; ok $? "$1: message '$2' and no page (got '$err')"
}
fails "no run folder" "no $t/none/spec" "$t/none"
mkrun "$t/d" 7.0 5.0 10.0; rm "$t/d/spec/osc/ss/command.log"
fails "a row's bench output missing at one corner" "row range_high: no 'fmax_ghz" "$t/d"
mkrun "$t/e" 7.0 5.0 10.0; printf 'fmax_ghz = 5.0x\n' > "$t/e/spec/osc/ss/command.log"
fails "a garbled figure line" "row range_high: no 'fmax_ghz" "$t/e"
mkrun "$t/g" 7.0 5.0 10.0; mkdir -p "$t/g/spec/nobench/tt"; printf 'x = 1\n' > "$t/g/spec/nobench/tt/command.log"
fails "a bench with no source tag" "bench 'nobench' has no source tag" "$t/g"
mkrun "$t/h" 7.0 5.0 10.0; rm "$t/h/spec/flow/tt/command.log"
fails "no logic power for the goal" "goal power_total_mw: no flow power_mw" "$t/h"
mkrun "$t/k" 7.0 5.0 10.0; rm -r "$t/k/spec/powerup"
fails "no power-up bench output" "row powerup_start: no 'stopped_runs = ...' in bench powerup's output at tt" "$t/k"
mkrun "$t/m" 7.0 5.0 10.0; sed -i '/^ramp_ns = /d' "$t/m/spec/powerup/tt/command.log"
fails "no power-up ramp" "power-up: no powerup ramp_ns at tt" "$t/m"
mkrun "$t/l" 7.0 5.0 10.0; sed -i 's/^ramp_ns = 5/ramp_ns = 2/' "$t/l/spec/powerup/ff/command.log"
fails "power-up ramps that differ" "ramp_ns differs between corners" "$t/l"
mkrun "$t/i" 7.0 5.0 10.0; rm "$t/plots/logic_routed.png"
fails "a plot missing" "no $t/plots/logic_routed.png" "$t/i"
: > "$t/plots/logic_routed.png"
# a row with no figure that the pending list does not hold still fails: a list without it, and a list that
# names the binding row sq_lock in the hyphen form only stretch rows may take
mkrun "$t/j" 7.0 5.0 10.0
printf 'sq-spur-stretch  not built yet\n' > "$t/pending"
fails "a row with no figure, not in pending" "row sq_lock: no 'locked = ...' in bench loop_sq's output at tt" "$t/j"
printf 'sq-lock  not built yet\nsq-spur-stretch  not built yet\n' > "$t/pending"
fails "a binding row pending only under the stretch rows' hyphen key" "row sq_lock: no 'locked = ...' in bench loop_sq's output at tt" "$t/j"
rm "$t/pending"
fails "no pending file at all" "row sq_lock: no 'locked = ...' in bench loop_sq's output at tt" "$t/j"

echo "$pass passed, $failn failed"
[ "$failn" -eq 0 ]
