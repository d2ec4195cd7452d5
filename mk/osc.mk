# mk/osc.mk: oscillator + buffer tuning-curve bench (kc_ring, kc_buf), included by the Makefile.
#   make osc CORNER=tt|ss|ff [OSC_MODE=full|quick] [OSC_IC=op|inner|none]
# Outputs under build/osc/$(CORNER)/: tuning.csv (band,vc,f_ghz), results.txt ("name = value" lines),
# pts/*.sp and pts/*.log (one ngspice run a point). Needs the meas target (build/meas/kcmeas, mk/meas.mk)
# for fmin_ghz / fmax_ghz / overlap_min_pct.
# Default mode: full (16 bands x 5 control voltages, ~80 runs, ~10 min) at tt; quick (bands 0 and 15 at
# the extreme control voltages plus the bands nearest 4.1 and 4.8 GHz) at ss and ff.
CORNER ?= tt
ifeq ($(CORNER),tt)
OSC_MODE ?= full
else
OSC_MODE ?= quick
endif
OSC_IC ?= op

.PHONY: osc
osc: build/osc/$(CORNER)/tuning.csv

build/osc/$(CORNER)/tuning.csv: circuits/kc_ring.sp circuits/kc_buf.sp benches/osc/osc_body.sp \
		benches/osc/run.sh benches/osc/bands_summary.sh | meas
	IC=$(OSC_IC) sh benches/osc/run.sh $(CORNER) $(OSC_MODE)
