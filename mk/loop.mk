# mk/loop.mk: the whole-loop benches. The targets loop and loop-behavioural are in the top Makefile
# (benches/loop/run.sh); this file adds the comparison of the model with the transistor loop.
#   make compare CORNER=tt   benches/compare/run.sh: the model's fit, the transistor loop's 20 ps phase step and
#                            kcsim's on the same start, step_error_pct (build/compare/CORNER/)
#   make loop-deck-test      bash syntax check of the loop and compare scripts and their shared deck code

.PHONY: compare loop-deck-test

compare: build spiceinit
	bash benches/compare/run.sh $(CORNER)

loop-deck-test:
	bash -n benches/loop/deck.sh && bash -n benches/loop/run.sh && bash -n benches/compare/run.sh
