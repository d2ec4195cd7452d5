# mk/duty.mk: the duty-cycle mismatch bench (benches/duty/run.sh), included by the Makefile.
#   make duty CORNER=tt|ss|ff   the duty at 4.8 GHz through kc_buf over 20 fixed mismatch seeds: duty_mean_pct,
#                               duty_sigma_pct, duty_low_pct, duty_high_pct (mean -/+ 3 sigma), seeds, freq_ghz,
#                               band, vctrl; build/duty/CORNER/ (benches/duty/README.md)
CORNER ?= tt

.PHONY: duty

duty: meas spiceinit
	bash benches/duty/run.sh $(CORNER)

# make draws-test: the tests of the project's mismatch draws for the duty and pump benches (scripts/mismatch-draws.sh against the comparator bench's
# generator, known answers, bad inputs); part of make test
.PHONY: draws-test
draws-test:
	bash tests/mismatch/test_draws.sh
