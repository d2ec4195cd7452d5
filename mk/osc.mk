# mk/osc.mk: the oscillator bench (benches/osc/run.sh), included by the Makefile.
#   make osc CORNER=tt|ss|ff        every band at the control window's two ends: fmin_ghz, fmax_ghz,
#                                   overlap_min_pct (the sign-off rows); build/osc/CORNER/
#   make osc-full CORNER=tt|ss|ff   five control voltages (tuning curves) and Kvco per band at the window's
#                                   centre; build/osc/CORNER-full/
#   make plot-tuning CORNER=tt      docs/plots/tuning_CORNER.png from build/osc/CORNER-full (gnuplot)
# Each run writes tuning.csv (band,vc,f_ghz), the decks, logs and waves of its transients, and prints the
# figures as "name = value" lines.
CORNER ?= tt

.PHONY: osc osc-full plot-tuning

osc: meas spiceinit
	bash benches/osc/run.sh $(CORNER)

osc-full: meas spiceinit
	bash benches/osc/run.sh $(CORNER) full

plot-tuning:
	bash scripts/plot_tuning.sh build/osc/$(CORNER)-full
