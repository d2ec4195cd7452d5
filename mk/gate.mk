# mk/gate.mk: the output gate bench (benches/gate/run.sh), included by the Makefile.
#   make gate CORNER=tt|ss|ff   kc_buf's enable swept across a period at 4.8 and at 3.2 GHz, the power-up and the
#                               band search's top with the enable low: min_pulse_pct, edges_while_off, the
#                               latencies, buf_power_mw, ...; build/gate/CORNER/ (benches/gate/README.md)
CORNER ?= tt

.PHONY: gate

gate: meas spiceinit
	bash benches/gate/run.sh $(CORNER)
