#!/usr/bin/env bash
# scripts/run-tests.sh: the project's tests (make test). Runs each suite, prints its output, and closes with one
# line "N passed, M failed" over all of them: a suite's own closing line counts its cases; a suite of kind
# "one" (the d_cosim smoke deck, the lint and synthesis checks, the capital-letter path build) counts as one case, passed
# when its target exits 0. A suite that fails to build or run, or prints no closing line, counts as failed;
# so does a listed suite whose make target does not exist (never a skip).
set -uo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."
passed=0 failed=0
suite() {  # suite NAME MAKE-TARGET KIND(count|one)
  local out rc line
  echo "== $1 (make $2)"
  out=$(make --no-print-directory "$2" 2>&1); rc=$?
  printf '%s\n' "$out"
  if [ "$3" = one ]; then
    if [ $rc -eq 0 ]; then passed=$((passed + 1)); else failed=$((failed + 1)); fi
    return
  fi
  line=$(printf '%s\n' "$out" | grep -E '^[0-9]+ passed, [0-9]+ failed$' | tail -n 1)
  if [ -z "$line" ]; then
    echo "run-tests: $1 printed no closing line (exit $rc): counted as one failure"
    failed=$((failed + 1)); return
  fi
  passed=$((passed + ${line%% passed*}))
  local f=${line#*, }; f=${f%% failed}
  failed=$((failed + f))
  if [ $rc -ne 0 ] && [ "$f" -eq 0 ]; then failed=$((failed + 1)); fi
}
suite "measurement code" meas-test count
suite "logic bench" logic-test count
suite "segmented quantizer (tests/logic/tb_kc_segq.cpp)" segq-test count
suite "logic bench's case runner (benches/logic/run.sh)" logic-bench-test count
suite "d_cosim smoke deck" cosim-smoke one
suite "logic lint (verilator -Wall)" logic-lint one
suite "logic synthesis (yosys read_slang)" logic-synth one
suite "logic build from a path with capital letters" logic-path-test one
suite "model kcsim" model-test count
suite "model noise and spurs" model-noise-test count
suite "mismatch draws (scripts/mismatch-draws.sh)" draws-test count
suite "pump bench's saturation deck (benches/pump/sat_deck.sh)" sat-deck-test count
suite "datasheet generator (scripts/datasheet.sh)" datasheet-test count
suite "flow report readers (tests/flow)" flow-test count
suite "flow activity replay (tests/flow/test_replay.sh)" flow-replay-test count
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
