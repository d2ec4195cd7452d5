# mk/powerup.mk: the power-up bench (benches/powerup/run.sh), included by the Makefile.
#   make powerup CORNER=tt|ss|ff   the whole kc_analog powered up from 0 V with no kick: the row's supply ramp at
#                                  nominal devices and seeds 1..4, the listed fast ramp (0.1 ns) at seeds 0 and 1;
#                                  stopped_runs, start_ns_max, listed_misses, ...; build/powerup/CORNER/
#                                  (benches/powerup/README.md)
#   make powerup-sweep             every corner, each ramp of POWERUP_SWEEP_RAMPS at nominal devices and seeds
#                                  1..POWERUP_SWEEP_SEEDS (the sweep that gives the row's ramp; a long run, not CI:
#                                  benches/powerup/README.md gives its figures and CPU), the three corners side by
#                                  side with POWERUP_SWEEP_JOBS runs each; build/powerup-sweep/CORNER/
CORNER ?= tt
POWERUP_SWEEP_RAMPS ?= 0.1 0.2 0.5 1 2 3 4 5 10 20
POWERUP_SWEEP_SEEDS ?= 8
POWERUP_SWEEP_JOBS ?= 2
# the sweep's runs: RAMP + 5 ns, the ring read over the last 2 ns (the bench's are 2.5 and 1.5: benches/powerup/run.sh)
POWERUP_SWEEP_SETTLE ?= 5
POWERUP_SWEEP_WINDOW ?= 2

.PHONY: powerup powerup-sweep powerup-test

powerup: meas spiceinit
	bash benches/powerup/run.sh $(CORNER)

powerup-sweep: meas spiceinit
	@rc=0; for c in tt ss ff; do mkdir -p $(BUILD)/powerup-sweep/$$c; \
	  POWERUP_RAMPS="$(POWERUP_SWEEP_RAMPS)" POWERUP_SEEDS=$(POWERUP_SWEEP_SEEDS) KC_JOBS=$(POWERUP_SWEEP_JOBS) \
	    POWERUP_SETTLE=$(POWERUP_SWEEP_SETTLE) POWERUP_WINDOW=$(POWERUP_SWEEP_WINDOW) \
	    KC_RUNDIR=$(BUILD)/powerup-sweep/$$c bash benches/powerup/run.sh $$c > $(BUILD)/powerup-sweep/$$c.txt & done; \
	for c in tt ss ff; do wait -n || rc=1; done; \
	for c in tt ss ff; do echo "== $$c"; cat $(BUILD)/powerup-sweep/$$c.txt; done; exit $$rc

# make powerup-test: the bench's figures from its table (benches/powerup/summary.sh) on known tables, their
# failures, and the bench's refusals under the sign-off command (tests/powerup/test_summary.sh; no simulation);
# part of make test
powerup-test:
	bash tests/powerup/test_summary.sh
