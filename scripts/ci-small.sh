#!/usr/bin/env bash
# scripts/ci-small.sh CONFIG OUTDIR < PLAN: .ci/run's small plan on a machine of fewer than 8 cores (scripts/ci-plan.sh
# writes PLAN: "run BENCH CORNER|-" lines; the others are ignored here). Each bench runs once with `signoff sim CONFIG
# BENCH [--corner CORNER]` (figures and the rows' readings printed; no verdict), its output in OUTDIR/BENCH-CORNER.log
# and its exit status in OUTDIR/BENCH-CORNER.log.rc. The transistor loop at tt, the longest (about 30 CPU-minutes),
# runs in the background from the start; the others one at a time beside it. Each bench's output is printed whole
# when it ends, under a line "== signoff sim CONFIG BENCH [CORNER] (exit N)", and a last block names every bench whose
# `signoff sim` exited non-zero. Those exits are printed, not judged: `signoff sim` judges each row without the pending
# list (the bench spurs exits 1 for frac_spur_sq, a row in signoff/pending), so on such a machine no verdict is given
# and only the whole sign-off on 8 cores decides (.ci/run says so). Exit 0 once every bench has run, 2 on a plan with
# no run line or a garbled one, or a bench whose exit status was not written. Its test: tests/ci/test_ci_small.sh.
set -uo pipefail
config=${1:?usage: ci-small.sh CONFIG OUTDIR < PLAN}
out=${2:?usage: ci-small.sh CONFIG OUTDIR < PLAN}
runs=()
while IFS= read -r line; do
  case $line in
    run\ *)
      [[ "$line" =~ ^run\ [a-z_][a-z0-9_]*\ (tt|ss|ff|-)$ ]] || { echo "ci-small: garbled plan line '$line'" >&2; exit 2; }
      runs+=("${line#run }") ;;
  esac
done
[ ${#runs[@]} -gt 0 ] || { echo "ci-small: the plan has no run line" >&2; exit 2; }
mkdir -p "$out"
sim() {  # sim BENCH CORNER|-
  local log=$out/$1-$2.log
  if [ "$2" = - ]; then signoff sim "$config" "$1" > "$log" 2>&1; else signoff sim "$config" "$1" --corner "$2" > "$log" 2>&1; fi
  echo $? > "$log.rc"
}
show() {  # show BENCH CORNER|-
  local log=$out/$1-$2.log c=" $2"
  [ "$2" = - ] && c=""
  echo "== signoff sim $config $1$c (exit $(cat "$log.rc" 2>/dev/null || echo none))"
  cat "$log" 2>/dev/null
}
bg=""
for r in "${runs[@]}"; do [ "$r" = "loop tt" ] && { sim loop tt & bg=$!; }; done
for r in "${runs[@]}"; do
  [ "$r" = "loop tt" ] && continue
  # shellcheck disable=SC2086
  sim $r; show $r
done
[ -z "$bg" ] || { wait "$bg"; show loop tt; }
echo "== the small plan's exits (printed, not judged: no verdict on this machine)"
nz=0 lost=0
for r in "${runs[@]}"; do
  # shellcheck disable=SC2086
  set -- $r
  rc=$(cat "$out/$1-$2.log.rc" 2>/dev/null)
  case $rc in
    0) ;;
    [0-9]*) echo "signoff sim $config $r: exit $rc (its rows as printed above)"; nz=$((nz + 1)) ;;
    *) echo "signoff sim $config $r: no exit status written"; lost=1 ;;
  esac
done
echo "${#runs[@]} benches run, $nz exited non-zero"
[ $lost = 0 ] || exit 2
