# mk/dac.mk: the cancellation DAC and calibration comparator block benches.
#   make dac CORNER=tt|ss|ff   -> build/dac/$(CORNER)/figures.txt (charge per pulse, trim, power)
#   make cmp CORNER=tt|ss|ff   -> build/cmp/$(CORNER)/figures.txt (resolution, kickback, delay, power)
# At tt the DAC bench runs four cases (lfa and lfb at 0.35 V, lfa at 0.20 V and 0.50 V) and the
# comparator three common modes; at ss and ff the DAC runs lfa at 0.35 V only. Override with
# DAC_CASES="a35 b35 a20 a50" / CMP_CASES="cm35 cm20 cm50". Each ngspice run is single-threaded.
CORNER ?= tt
DAC_CASES ?=
CMP_CASES ?=

.PHONY: dac cmp
dac:
	benches/dac/run.sh $(CORNER) $(CURDIR)/build/dac/$(CORNER) $(DAC_CASES)

cmp:
	benches/cmp/run.sh $(CORNER) $(CURDIR)/build/cmp/$(CORNER) $(CMP_CASES)
