#!/usr/bin/env bash
# scripts/run-tests.sh: the project's tests (make test). Runs each suite, prints its output, and closes with one
# line "N passed, M failed" over all of them: a suite's own closing line counts its cases; a suite of kind
# "one" (the d_cosim smoke deck, the lint and synthesis checks, the capital-letter path build) counts as one case, passed
# when its target exits 0. A suite that fails to build or run, or prints no closing line, counts as failed;
# so does a listed suite whose make target does not exist (never a skip).
# The suites run side by side, at most KC_TEST_JOBS at once (nproc unless set; KC_TEST_JOBS=1: one after the
# other), each into its own output file; their blocks are printed whole, in the order listed here, and counted
# as before (scripts/suite-runner.sh; its test: make runner-test, tests/runner/test_runner.sh).
# Why side by side is safe: every suite writes only its own folders (build/meas/test_*, build/logic/segq,
# build/logic/PathTest, build/logic/yosys.log, build/logic-bench-test, build/run/logic/cosim, build/flow-test,
# build/model/test_noise, build/views and build/model's test_model scratch files) or a fresh mktemp folder, uses no port,
# and reads what make build made (build/kcsim, build/meas/kcmeas, build/logic/kc_logic.so, build/logic/vlcc,
# build/model/test_model, build/model/test_spur) without writing it. The one shared thing is in the lane below
# (make -n on each suite after make build: build/logic/test/tb_kc_logic is the only file that two suites would make).
# The programs a suite builds first (the measurement tests, the Verilated benches of the logic and of the
# segmented quantizer, test_noise) are built by that suite's own make, which shares the runner's KC_TEST_JOBS
# tokens. Measured on clean clones after make -j8 build (this 8-core machine, two other workers' runs on it, load
# 4 to 10 before each): make test 48.4, 56.8, 59.6, 61.2, 63.7, 76.5 and 95.2 s wall (233 to 317 s user; runs c7,
# c6 of 7220f0e, c5, c4 of da59b5f, c2, c3 of 09b6cb8, c1 of d969cb1), against 340.3 s with KC_TEST_JOBS=1 at the
# same load (run s1 of da59b5f, 284 s user; the same text but Verilator's and kcsim's times) and 247 s serial on an
# unloaded machine (main at 05b1a16). Every run 0 failed (1592 passed at 7220f0e). make test with no make build
# before (run nb2 of 7220f0e: build made first, then the suites): 82.3 s, 1592 passed, 0 failed.
set -uo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."
source scripts/suite-runner.sh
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
suite "model fractional spurs as lines (tests/model/test_spur.cpp)" model-spur-test count
suite "model bench's job pool (tests/model/test_pool.sh)" model-pool-test count
suite "spurs bench's selection and merge (tests/model/test_spurs_bench.sh)" spurs-bench-test count
suite "mismatch draws (scripts/mismatch-draws.sh)" draws-test count
suite "pump bench's saturation deck (benches/pump/sat_deck.sh)" sat-deck-test count
suite "the low-spur check's figures (benches/pfdcp/ls.sh, ls_figures)" pfdcp-ls-test count
suite "the comparator's deciding edge (benches/cmp/ls.sh, cmpls_figures)" cmp-ls-test count
suite "loop bench's pump start (benches/loop/deck.sh, pump_start_ic)" loop-start-test count
suite "datasheet generator (scripts/datasheet.sh)" datasheet-test count
suite "job pool (scripts/jobpool.sh)" pool-test count
suite "flow report readers (tests/flow)" flow-test count
suite "flow activity replay (tests/flow/test_replay.sh)" flow-replay-test count
suite "test runner (scripts/suite-runner.sh)" runner-test count
suite "CI's plan on the machine's cores (scripts/ci-plan.sh)" ci-plan-test count
suite "drive table's assembly (benches/route/table.sh)" route-table-test count
suite "CI's small plan (scripts/ci-small.sh)" ci-small-test count
suite "every transistor at l=20n (scripts/check-gate-length.sh)" gate-length-test count
suite "DAC bit weights and the fit's perturbation (tests/dac/test_bits.sh)" dac-bits-test count
suite "DAC bit weights' spur runs, the summary (tests/dac/test_bits_spurs.sh)" dac-bits-spurs-test count
suite "the behavioural model against kcsim (tests/views/test_beh.sh)" beh-test count
suite "power-up bench's figures (benches/powerup/summary.sh)" powerup-test count
# Lanes: suites that never run side by side (one after the other, in the order above, as one job).
# logic-test and cosim-smoke: both need the logic bench build/logic/test/tb_kc_logic (not made by make build; two
# makes would Verilate into the same --Mdir build/logic/test/obj at once), and logic-test's run rewrites
# build/logic/test/mseq_frac26214.txt, the sequence that cosim-smoke's deck is checked against (its prerequisite).
lane logic-test cosim-smoke
# make build's outputs are what several suites need (build/kcsim: the logic bench's case runner and the model's
# tests; build/meas/kcmeas and its objects: the measurement tests and the job-pool tests; the Verilated model, whose
# rule empties build/logic/vlcc first). make test is meant after make build (the README, CI); when they are not
# up to date (make test first, or after an edit), they are made first, once, before the suites run side by side.
prebuild build
# The start order (the printed order stays the one above): the two job-pool tests first (about 20 s each, mostly
# their stand-ins' sleeps: little CPU), then the longest (the measurement tests' 11 programs built, the two
# Verilated benches built, kcsim's tests, the d_cosim library built again, the synthesis), then the rest in the
# listed order; so the longest do not start last.
first pool-test model-pool-test meas-test segq-test logic-test model-test logic-path-test logic-synth
run_suites
