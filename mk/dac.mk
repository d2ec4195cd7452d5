# mk/dac.mk: the cancellation DAC and calibration comparator block benches.
#   make dac CORNER=tt|ss|ff   -> build/dac/$(CORNER)/figures.txt (charge per pulse, trim, power)
#   make cmp CORNER=tt|ss|ff   -> build/cmp/$(CORNER)/figures.txt (offset, trim, polarity, delay, noise, power)
# At tt the DAC bench runs four cases (lfa and lfb at 0.35 V, lfa at 0.20 V and 0.50 V); at ss and ff
# lfa at 0.35 V only. Override with DAC_CASES="a35 b35 a20 a50". The comparator runs its inputs at 0.35 V
# unless CMP_CM="0.35 0.20 0.50" (common modes in V) says otherwise. Each ngspice run is single-threaded.
CORNER ?= tt
DAC_CASES ?=
CMP_CM ?= 0.35

.PHONY: dac cmp
dac:
	benches/dac/run.sh $(CORNER) $(CURDIR)/build/dac/$(CORNER) $(DAC_CASES)

cmp:
	KC_CMP_CM="$(CMP_CM)" benches/cmp/run.sh $(CORNER)

# make cmp-ls CORNER=tt|ss|ff -> build/cmp/ls/$(CORNER)/figures.txt: the deciding-edge check alone (the cmp bench's
#   segment ls, benches/cmp/ls.sh: ls = 1 decides on clk's rise, ls = 0 on its fall; make cmp runs it last too)
# make cmp-ls-test: the tests of that check's figures (tests/cmp/test_ls_figures.sh); part of make test
.PHONY: cmp-ls cmp-ls-test
cmp-ls:
	KC_CMP_SEGMENTS=ls KC_CMP_CM="$(CMP_CM)" KC_CMP_DIR=$(CURDIR)/build/cmp/ls/$(CORNER) benches/cmp/run.sh $(CORNER)

cmp-ls-test:
	bash tests/cmp/test_ls_figures.sh

# make cmp-drift -> build/cmp/drift: a code trimmed at 25 C held at 125 and -40 C (benches/cmp/drift.sh; by hand)
.PHONY: cmp-drift
cmp-drift:
	bash benches/cmp/drift.sh

# make dac-window CORNER=tt|ss|ff -> build/dac-window/$(CORNER)/figures.txt: source and sink LSB at 0.28, 0.35
#   and 0.42 V (the control window), their match, the dump node's deviation, power (benches/dac/window.sh)
# make dac-mismatch CORNER=tt|ss|ff -> build/dac-mm/$(CORNER)/mismatch.txt: the pump-to-DAC ratio over 30
#   seeds against the trim's range (benches/dac/mismatch.sh; a by-hand bench, not in CI)
.PHONY: dac-window dac-mismatch
dac-window:
	bash benches/dac/window.sh $(CORNER)

dac-mismatch:
	bash benches/dac/mismatch.sh $(CORNER)

# make dac-bits CORNER=tt|ss|ff -> build/dac-bits/$(CORNER)/weights.txt: the DAC's bit weights (each bit alone,
#   sourced and sunk, DC, trim 16, 0.35 V) over seeds 1..20 of mismatch draws and the nominal deck
#   (benches/dac/bits.sh; a by-hand bench, not in CI)
# make dac-bits-spurs CORNER=tt -> build/dac-bits-spurs/$(CORNER)/summary.txt: the spur set of the low-spur
#   configuration (sq, lin; both pump cases; short records) on the fit with each seed's bit weights
#   (benches/dac/bits_spurs.sh; needs make dac-bits at the same corner first; by hand, about 2 CPU-minutes a seed)
# make dac-bits-test: the tests of the weights and the fit's perturbation (tests/dac/test_bits.sh); make
#   dac-bits-spurs-test: those of the spur runs' summary (tests/dac/test_bits_spurs.sh); both in make test
.PHONY: dac-bits dac-bits-spurs dac-bits-test dac-bits-spurs-test
dac-bits:
	bash benches/dac/bits.sh $(CORNER)

dac-bits-spurs: build/kcsim
	bash benches/dac/bits_spurs.sh $(CORNER) build/dac-bits/$(CORNER)/weights.txt

dac-bits-test:
	bash tests/dac/test_bits.sh

dac-bits-spurs-test:
	bash tests/dac/test_bits_spurs.sh
