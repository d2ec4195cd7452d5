# mk/duty.mk: the duty-cycle mismatch bench (benches/duty/run.sh), included by the Makefile.
#   make duty CORNER=tt|ss|ff   the duty at 4.8 GHz through kc_buf over 20 fixed mismatch seeds: duty_mean_pct,
#                               duty_sigma_pct, duty_low_pct, duty_high_pct (mean -/+ 3 sigma), seeds, freq_ghz,
#                               band, vctrl; build/duty/CORNER/ (benches/duty/README.md)
CORNER ?= tt

.PHONY: duty

duty: meas spiceinit
	bash benches/duty/run.sh $(CORNER)

# make duty-test: the tests of the bench's mismatch draws (benches/duty/draws.sh against the comparator bench's
# generator, known answers, bad inputs); part of make test
.PHONY: duty-test
duty-test:
	bash tests/duty/test_draws.sh
