# mk/osc.mk: the oscillator bench (benches/osc/run.sh), included by the Makefile.
#   make osc CORNER=tt|ss|ff        every band at the control window's two ends: fmin_ghz, fmax_ghz,
#                                   overlap_min_pct (the sign-off rows); build/osc/CORNER/
#   make osc-full CORNER=tt|ss|ff   five control voltages (tuning curves) and Kvco per band at the window's
#                                   centre; build/osc/CORNER-full/
#   make plot-tuning CORNER=tt      docs/plots/tuning_CORNER.png from build/osc/CORNER-full (gnuplot)
#   make ring-noise CORNER=tt       the ring's phase-noise estimate (benches/model/ring_noise.sh)
#   make ring-noise-check           the estimate against injected noise of known density (by hand, not CI)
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

# The ring's phase-noise estimate for the model (benches/model/ring_noise.sh), by hand at one corner, in
# build/model/ring_noise/CORNER: the lock point's band at 0.35 V; prints the fit-file lines.
.PHONY: ring-noise
ring-noise: meas spiceinit
	bash benches/model/ring_noise.sh $(CORNER)

# The ring's noise estimate against a known answer (benches/model/ring_noise_check.sh; by hand, not CI: about
# 60 CPU-minutes at tt): white noise of known density injected into the ring, the accumulated jitter against the
# ISF's prediction, case by case; build/model/ring_noise_check/CORNER. RNC_JOBS=2 runs two decks at a time.
.PHONY: ring-noise-check
ring-noise-check: meas spiceinit
	bash benches/model/ring_noise_check.sh $(CORNER)
