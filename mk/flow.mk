# mk/flow.mk: the logic through the kit's stock OpenROAD flow-scripts (asap7) and the tests of its readers.
#   make flow        flow/run.sh by hand: synthesis to finish in build/flow/orfs, timing at the slow and the
#                    fast corner, the figures (build/flow/figures.txt); the command bench `flow` runs the same
#   make flow-test   tests/flow/test_figures.tcl (tclsh): the readers of the flow's reports, known answers and
#                    failures on missing or garbled inputs; last line "N passed, M failed"
#   make flow-replay-test  tests/flow/test_replay.sh: the activity's replay testbench on a stub netlist
#   make plot-flow   docs/plots/logic_routed.png from build/flow's final GDS ($PYTHON_EXE with klayout; not CI)
# Paths are relative to the project root (included from the top Makefile).

FLOW_HOME  ?= /opt/orfs/flow
PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_GDS   := build/flow/orfs/results/asap7/kc_logic/base/6_final.gds

.PHONY: flow flow-test flow-replay-test plot-flow

flow:
	bash flow/run.sh

flow-test:
	tclsh tests/flow/test_figures.tcl

# the replay testbench of the flow's activity (flow/replay_tb.v) on a stub netlist (Icarus)
flow-replay-test:
	bash tests/flow/test_replay.sh

plot-flow:
	@test -f $(FLOW_GDS) || { echo "plot-flow: no $(FLOW_GDS): run 'make flow' first"; exit 1; }
	mkdir -p docs/plots
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_GDS) $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp docs/plots/logic_routed.png 700
