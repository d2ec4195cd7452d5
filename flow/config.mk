# flow/config.mk: the logic (logic/*.sv, top kc_logic) through the kit's stock OpenROAD flow-scripts
# (ORFS) for asap7, in the style of the flow's asap7 gcd example. Run by flow/run.sh:
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<run folder> finish
# Paths count from this file's folder, so the flow runs from any folder.
export FLOW_SRC_DIR           := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT           := $(abspath $(FLOW_SRC_DIR)/..)

export PLATFORM               = asap7
export DESIGN_NAME            = kc_logic
export DESIGN_NICKNAME        = kc_logic

# SystemVerilog through yosys's slang front end (read_slang, as make logic-synth does).
export SYNTH_HDL_FRONTEND     = slang
export VERILOG_FILES          = $(sort $(wildcard $(PROJECT_ROOT)/logic/*.sv))
export SDC_FILE               = $(FLOW_SRC_DIR)/constraint.sdc
# The clock gates (logic/kc_icg.sv) instantiate the flow's OPENROAD_CLKGATE; with OPENROAD_CLKGATE
# defined, the platform's map file (CLKGATE_MAP_FILE) makes it the kit's integrated clock gate ICGx1
# (without it the gate would be a wire and the clock ungated).
# KC_ASAP7_CELLS: the divider domain's adders (logic/kc_add.sv) as instances of the kit's AND2x2, AO21x1
# and XOR2x1, a parallel-prefix network that the flow's ABC would otherwise map back into a ripple chain
# (failure note "with divo at 1 GHz the slow corner missed by 0.16 ns on ripple adders").
export VERILOG_DEFINES        = -D OPENROAD_CLKGATE -D KC_ASAP7_CELLS

# No full or half adder cells (the platform's ADDER_MAP_FILE, yosys extract_fa into FAx1 and HAxp5): the kit's
# liberty gives their SN output a timing arc from their own CON output, so the timer counts SN among the loads of
# CON's net, and a hold buffer in front of those loads stops the flow (OpenROAD's ODB-1200 "InsertBufferBeforeLoads:
# Load pin '..../SN' is not connected to net"; failure note "The MASH's clock gate made m_q miss setup, and the CTS
# hold repair stopped on ODB-1200"). The adders are left to ABC; the divider domain's prefix adders are
# kit cells anyway (KC_ASAP7_CELLS below).
export ADDER_MAP_FILE         =

# Synthesis maps to the slow (WC) libraries; repair and timing see both corners ('signoff help
# closing', asap7 and "Every kit"): slow = the kit's WC NLDM libraries, fast = its BC ones.
export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN      = 30
export SETUP_SLACK_MARGIN     = 0

# Floorplan: a modest utilisation and density, so that the design routes at the first try, and one site
# of padding each side of every cell: the detailed router's pin access took 32 s of CPU with it, 4 min 17 s
# without (45% utilisation, density 0.60, no padding).
export CORE_UTILIZATION       = 40
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 1
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export PLACE_DENSITY          = 0.50

# Clock tree: the stock arguments (-sink_clustering_enable -repair_clock_nets) and -no_insertion_delay, so that
# CTS does not balance the clock gates' trees (the two modulators' on divo, the reference domain's) against their
# clocks' ungated trees with delay buffers in front of the ungated ones: with a gate on the segmented quantizer
# alone that latency balancing put 92 ps in front of divo's ungated tree, which the outputs m, d, sgn, csel
# launched on divo's fall could not spare (failure note "The segmented quantizer's clock gate delayed divo's tree
# by 92 ps"). The gated flops' clock then arrives later than the ungated ones': the paths between them are timed
# as they are (setup from a gated launch, hold into a gated capture) and repaired by the stock flow's repairs.
# Clock buffers: BUFx12f alone and no dummy loads (-dont_use_dummy_load), where CTS chose BUFx24 and BUFx16f and
# added 72 dummy loads. Probes on one placement (CTS alone, placement parasitics, the slow corner's worst setup
# before repair; the power at the fast corner from both modes' activity, MASH / quantizer): the stock buffers
# -90.6 ps, 0.611 / 1.167 mW; no dummy loads -89.2 ps, 0.594 / 1.126; BUFx8 -107.1 ps, 0.501 / 1.011; BUFx12f
# -69.4 ps, 0.549 / 1.046 mW. Whole flows (flow/README.md "Figures"): BUFx12f slack_slow_ns +0.02969, 0.572 / 1.082 mW;
# BUFx8 +0.00395, 0.524 / 1.050 mW; the stock buffers +0.02014, 0.631 / 1.200 mW.
export CTS_ARGS               = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
                                -buf_list BUFx12f_ASAP7_75t_R

# CPU levers (none touches a constraint): no metrics reports (report_checks per stage), no last-gasp
# repair, no IR-drop analysis at the end (the figures come from flow/timing.tcl).
export SKIP_REPORT_METRICS    = 1
export SKIP_LAST_GASP         = 1
export PWR_NETS_VOLTAGES      =
export GND_NETS_VOLTAGES      =
# Pin access once, in the detailed router, not also in the global route step (flow/pre_grt.tcl says why).
export PRE_GLOBAL_ROUTE_TCL   = $(FLOW_SRC_DIR)/pre_grt.tcl
# Clock buffers renamed without raw brackets before the SPEF is written (flow/pre_final.tcl says why).
export PRE_FINAL_REPORT_TCL   = $(FLOW_SRC_DIR)/pre_final.tcl
