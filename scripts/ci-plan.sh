#!/usr/bin/env bash
# scripts/ci-plan.sh CORES CONFIG: what .ci/run runs on a machine with CORES cores, one line each on stdout.
#
#   mode full                        CORES >= 8: `signoff run` whole on CONFIG (the sign-off, with its verdict)
#   mode small                       fewer cores: the whole sign-off does not fit CI's 120 minutes there, so
#   run BENCH CORNER|-               .ci/run runs these benches one at a time with `signoff sim CONFIG BENCH
#   left BENCH CORNER|- REASON       [--corner CORNER]` (figures printed, no verdict), and names what it leaves out
#   left group:NAME - REASON         (every [[bench]] of CONFIG that is not run, each group `signoff sim` cannot run)
#
# Why 8: the whole sign-off was measured on this project's 8-core machine only (CI's runs, docs/ci-runs.md): 170 to
# 190 core-minutes in the runs of the issue "A sign-off that fits its time" (252 in the 20 nm redraw's), 370 to 500 on the slower hosts of the
# runs before, whose longest chain (the transistor loop at ff: its fit, presets, twin and a transient of 16 to 40
# CPU-minutes) sets its wall time. On 2 cores that is 85 to 250 minutes of CPU alone, against CI's 120, with no
# margin on the faster host; no run between 2 and 8 cores was made, so every such machine takes the small plan.
# The small plan (about 105 CPU-minutes at the benches' CPU measured here on 8 cores on 2026-12-21 to -23: loop tt 1274 s,
# spurs 470 to 562 s, model about 264 s, pump, osc, duty and gate 100 to 170 s a corner, powerup about 140 s at tt and
# 260 to 310 s at ss and ff; so 55 to 70 minutes on 2 cores): the
# oscillator, duty, output gate (142 to 156 s a corner in its runs here of 2026-12-22), power-up, pump, model and spurs benches
# at tt, ss and ff, the logic bench (no corners) and the transistor loop at tt. Left out: the loop at ss and ff and loop_sq (30 to 45 CPU-minutes each), the flow (about 50
# core-minutes), the goals (they add figures of the whole spec group) and the planted faults (each reruns its row
# at every corner). A bench of CONFIG this script does not know is listed as left out, never silently skipped.
# Exit 1 with a message on stderr on a bad CORES, a missing CONFIG, or a bench of the plan that CONFIG lacks.
set -euo pipefail
cores=${1:-}
config=${2:-}
fail() { echo "ci-plan: $*" >&2; exit 1; }
[[ "$cores" =~ ^[1-9][0-9]*$ ]] || fail "CORES must be a whole number of at least 1, got '${cores}'"
[ -n "$config" ] || fail "usage: ci-plan.sh CORES CONFIG"
[ -f "$config" ] || fail "no configuration $config"

# the benches of CONFIG, in its order: the name = "..." line after each [[bench]]
mapfile -t benches < <(awk '/^\[\[/ { inb = ($0 == "[[bench]]") } inb && /^name *= *"/ {
  sub(/^name *= *"/, ""); sub(/".*/, ""); print; inb = 0 }' "$config")
[ ${#benches[@]} -gt 0 ] || fail "$config has no [[bench]]"
has() { local b; for b in "${benches[@]}"; do [ "$b" = "$1" ] && return 0; done; return 1; }

if [ "$cores" -ge 8 ]; then
  echo "mode full"
  exit 0
fi

out=("mode small")
# BENCH:CORNERS of the small plan ('-' for a bench with no corners)
plan=(osc:tt,ss,ff duty:tt,ss,ff gate:tt,ss,ff powerup:tt,ss,ff pump:tt,ss,ff model:tt,ss,ff spurs:tt,ss,ff logic:- loop:tt)
declare -A planned=()
for p in "${plan[@]}"; do
  b=${p%%:*}
  has "$b" || fail "the small plan's bench '$b' is not a [[bench]] of $config"
  planned[$b]=${p#*:}
  for c in $(echo "${p#*:}" | tr , ' '); do out+=("run $b $c"); done
done
for b in "${benches[@]}"; do
  case $b in
    loop)
      for c in ss ff; do out+=("left loop $c the transistor loop at $c takes 30 to 45 CPU-minutes (loop at tt runs)"); done ;;
    loop_sq) out+=("left loop_sq tt the segmented quantizer's transistor loop takes 30 to 40 CPU-minutes") ;;
    flow) out+=("left flow - the stock OpenROAD flow takes about 50 core-minutes") ;;
    *) [ -n "${planned[$b]:-}" ] || out+=("left $b - not in the small plan (scripts/ci-plan.sh)") ;;
  esac
done
out+=("left group:goals - the goals add figures of the whole spec group, which does not run here")
out+=("left group:faults - each planted fault reruns its row's bench at every corner")
# printed only whole: a plan that fails prints nothing on stdout
printf '%s\n' "${out[@]}"
