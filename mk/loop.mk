# mk/loop.mk: the whole-loop benches. The targets loop and loop-behavioural are in the top Makefile
# (benches/loop/run.sh); this file adds the comparison of the model with the transistor loop.
#   make compare CORNER=tt   benches/compare/run.sh: the model's fit, the transistor loop's 20 ps phase step and
#                            kcsim's on the same start, step_error_pct (build/compare/CORNER/)
#   make loop-deck-test      bash syntax check of the loop and compare scripts and their shared deck code
#   make share-test          tests/share/test_share.sh: benches/share.sh, the work made once a corner in a sign-off
#                            run for two benches (a made-up run folder: wait and take, a different key, a failed maker)

.PHONY: compare loop-deck-test share-test

compare: build spiceinit
	bash benches/compare/run.sh $(CORNER)

loop-deck-test:
	bash -n benches/loop/deck.sh && bash -n benches/loop/run.sh && bash -n benches/compare/run.sh && bash -n benches/share.sh

share-test:
	bash tests/share/test_share.sh
