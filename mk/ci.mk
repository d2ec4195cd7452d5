# mk/ci.mk: the tests of .ci/run's decision on the machine's cores (scripts/ci-plan.sh) and of its small plan
# (scripts/ci-small.sh).
#   make ci-plan-test    tests/ci/test_ci_plan.sh (last line "N passed, M failed")
#   make ci-small-test   tests/ci/test_ci_small.sh (the same)
.PHONY: ci-plan-test ci-small-test
ci-plan-test:
	bash tests/ci/test_ci_plan.sh
ci-small-test:
	bash tests/ci/test_ci_small.sh
