# mk/loop.mk: the whole-loop bench's checks. The targets loop and loop-behavioural are in the top Makefile
# (benches/loop/run.sh: the blocks measured, kcsim's band search, the transistor loop, the model on the same
# step and step_error_pct).
#   make loop-deck-test      bash syntax check of the loop bench and its deck code
#   make loop-start-test     tests of the deck's pump start (pump_start_ic: the twin's floating pump nodes;
#                            tests/loop/test_pump_start.sh, known answers and inputs that must fail); part of make test

.PHONY: loop-deck-test loop-start-test

loop-deck-test:
	bash -n benches/loop/deck.sh && bash -n benches/loop/run.sh

loop-start-test:
	bash tests/loop/test_pump_start.sh
