# kiloclock-fracn: top Makefile. Block benches and builds live in mk/*.mk, one fragment a part.
#
#   make build            the measurement tool, the Verilated logic and the model kcsim (everything CI builds
#                         from source)
#   make test             the project's own tests (scripts/run-tests.sh): measurement code, logic bench,
#                         d_cosim smoke deck, logic lint and synthesis, the capital-letter path build, the
#                         model's tests, the flow's report readers
#   make loop CORNER=tt   the whole loop on transistors in ngspice, logic co-simulated (tt, ss or ff); WORD=19.199
#                         another word 12.8..19.2 (by hand: build/loop/CORNER-wWORD; the sign-off's is 16.4)
#   make loop-behavioural the same loop with behavioural blocks: a development aid, never signed off
#   make logic-bench      the logic's self-checking bench around the model kcsim (benches/logic; committed fits)
#   make logic-bench-test the bench's case runner itself (tests/logic/test_bench.sh: a case that checks nothing
#                         fails; a wrong check fails; last line "N passed, M failed")
#   make pump-mc CORNER=tt the pump mismatch bench (static phase offset at 3 sigma, benches/pump)
#   make powerup CORNER=tt the whole analog macro powered up from 0 V with no kick (benches/powerup; the row
#                         powerup_start); make powerup-sweep: its ramps of 0.1 to 20 ns at every corner (by hand)
#   make calfail          the logic bench's case whose DAC range cannot reach the pump gain: cal_fail must rise
#   make signoff          the sign-off command on every configuration in signoff/
#   make plots            the committed PNGs (needs gnuplot)
#   make spurs CORNER=tt  fractional spurs as lines over the word set, both modes (scripts/spurs.sh, docs/spurs.md):
#                         the full set, every word at 2^21 periods
#   make spurs-bench CORNER=tt  the sign-off's spur set by hand (benches/spurs/run.sh, mk/spurs.mk; the bench spurs)
#   make flow             the logic through the kit's stock OpenROAD flow (asap7), timed at the slow and the fast
#                         corner, its figures (flow/run.sh, flow/README.md; the command bench `flow`)
#   make plot-flow        docs/plots/logic_routed.png from make flow's final GDS (klayout; not CI)
#   make wire2x           every bench at every corner with the wire loads as estimated and doubled, the
#                         specification's rows compared (scripts/wire2x.sh, docs/wire2x.md; a long sweep, not CI)

SHELL := /bin/bash
ROOT := $(abspath .)
BUILD := $(ROOT)/build
CORNER ?= tt
export ROOT BUILD

.PHONY: all build test loop loop-behavioural logic-bench logic-bench-test calfail signoff plots clean spiceinit wire2x

all: build

include $(sort $(wildcard mk/*.mk))

build: meas logic model-build

# ngspice start-up file for the project's own runs (signoff writes its own).
spiceinit: $(BUILD)/spice/.spiceinit
# (written to a part file first: a failed run, such as one without PDK_ROOT, must leave no empty start-up file
# that make would then take as up to date and every deck would run without the kit's models)
$(BUILD)/spice/.spiceinit: scripts/spiceinit.sh
	@mkdir -p $(dir $@)
	bash scripts/spiceinit.sh > $@.part && mv $@.part $@ || { rm -f $@.part; exit 1; }

loop: build spiceinit
	bash benches/loop/run.sh $(if $(WORD),--word $(WORD)) $(CORNER)

loop-behavioural: build spiceinit
	KC_BEHAVIOURAL=1 bash benches/loop/run.sh $(if $(WORD),--word $(WORD)) $(CORNER)

test:
	bash scripts/run-tests.sh

logic-bench: build
	bash benches/logic/run.sh

logic-bench-test: build/kcsim
	bash tests/logic/test_bench.sh

# make calfail: the logic bench's failing case alone (a DAC whose range cannot reach the pump's gain: 40% DAC
# gain mismatch: it needs a trim ratio of 0.714, below the trim's lowest code, 0.77 to 0.78 of trim 16 at every
# corner, kc_dac's header); prints the case's checks and calfail_flag, which must be 1.
calfail: build
	KC_LOGIC_ONLY=calfail bash benches/logic/run.sh
	@grep -E '^(cal_fail|cal_fail_us|cal_done|state|trim|trim_best|cal_error_pct) = ' build/logic-bench/calfail.txt

signoff: build
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run -j $$(nproc) $$c || exit 1; done

plots:
	bash scripts/plots.sh

# make wire2x [WIRE2X_BENCHES="osc loop"] [WIRE2X_CORNERS="ss"]: a long sweep (about 400 CPU-minutes for every
# bench at three corners and two scales), recorded in docs/wire2x.md; it is not part of CI.
wire2x: build spiceinit
	bash scripts/wire2x.sh

clean:
	rm -rf $(BUILD)

# make spurs [CORNER=tt]: fractional spurs as lines over the word set in both modulator modes, cancellation on and
# off, both pump cases (scripts/spurs.sh: build/spurs/CORNER/table.md and worst.txt, docs/plots/spurs.png and
# docs/plots/spurs_pn.png; the committed fit unless SPUR_FIT is given; needs gnuplot). About 20 CPU-minutes at tt.
.PHONY: spurs
spurs: build/kcsim
	bash scripts/spurs.sh $(CORNER)
