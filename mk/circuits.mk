# mk/circuits.mk: checks on the netlists of circuits/ as a whole.
#   make gate-length-test   tests/circuits/test_gate_length.sh: scripts/check-gate-length.sh's own cases
#                           (tests/cases/gate-length/: a clean folder passes, a planted l=40n line fails and is
#                           named, other spellings of 20 nm, continuation lines, no l=, a folder that is missing
#                           or empty fails), then every netlist under circuits/ with every transistor at
#                           l=20n, one case a file (issue 26). Last line "N passed, M failed"; part of make test
#   make gate-length        the check alone on circuits/ (its offenders and the count a file)
.PHONY: gate-length-test gate-length

gate-length-test:
	bash tests/circuits/test_gate_length.sh

gate-length:
	bash scripts/check-gate-length.sh circuits
