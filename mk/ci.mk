# mk/ci.mk: the test of .ci/run's decision on the machine's cores (scripts/ci-plan.sh).
#   make ci-plan-test   tests/ci/test_ci_plan.sh (last line "N passed, M failed")
.PHONY: ci-plan-test
ci-plan-test:
	bash tests/ci/test_ci_plan.sh
