# flow/: the logic through the kit's stock OpenROAD flow (asap7)

The logic (logic/*.sv, top kc_logic) through the stock OpenROAD flow-scripts (ORFS, at $FLOW_HOME) for the
asap7 platform, synthesis to the routed and finished layout, then timed at the slow and the fast corner
with one corner's libraries loaded at a time, and its power in operation. `make flow` runs it by hand
(in build/flow/); the command bench `flow` of the sign-off configuration runs the same script in its own
folder.

| file | does |
|---|---|
| config.mk | the flow's design configuration, in the style of the platform's gcd example |
| constraint.sdc | clocks, ports, crossings, derate (ps and fF) |
| pre_grt.tcl | the global route step's hook: pin access once, in the detailed router |
| pre_final.tcl | the final step's hook: clock buffers renamed without raw brackets, so the SPEF reads back whole |
| run.sh | the bench: the flow, activity.sh, timing.tcl at each corner, summary.tcl; figures on stdout, the worst paths in the run folder's worst_paths.txt |
| timing.tcl | one corner in one openroad session: slack, the corner's worst paths, and at the fast corner power (from the activity and vectorless), cells, area, opens |
| activity.sh | the activity of the routed netlist in a locked run of one modulator mode (mash or sq): kcsim's input trace at 16.4 replayed by Icarus into 6_final.v, a VCD (below, "Power") |
| replay_tb.v | the replay's testbench: din at the trace's times, dout checked against the Verilated logic's at every change, the VCD's window |
| sim_cells.v | behavioural models of the kit's sequential cells for the replay (non-blocking: no race on a zero-delay clock tree) |
| clkgate_blackbox.v | the flow's OPENROAD_CLKGATE as a black box, for make logic-synth alone |
| worst_paths.txt | generated (by run.sh, from timing.tcl's report_checks), committed: the figures and each corner's worst setup and hold path and worst endpoints |
| figures.tcl | readers of the flow's reports (DRC report, step logs, figure files, bash's `times`); the figure lines: every slack in ns to 5 decimals (0.01 ps), a negative value never printed as zero (-0.04 ps is -0.00004, where 4 decimals printed -0.0000 and passed ">= 0") |
| summary.tcl | the bench's figure lines from the two corners and the DRC report, and the CPU |
| plot_layout.py | docs/plots/logic_routed.png from the final GDS (`make plot-flow`, klayout; not CI) |

## What the flow does

`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder>/orfs finish`: yosys with the
slang front end (SYNTH_HDL_FRONTEND = slang; read_slang, as `make logic-synth`), mapped to the slow (WC)
libraries (CORNER = WC); floorplan at 40% utilisation; placement at a density of 0.50 with one site
of padding each side of every cell (global and detailed placement); clock tree;
global route; detailed route; fill; the final database, GDS and an OpenRCX SPEF. The repairs see both
corners (CORNERS = slow fast, SLOW_LIB_FILES = the kit's WC NLDM libraries, FAST_LIB_FILES = its BC
ones) with a hold margin of 30 ps (HOLD_SLACK_MARGIN; it was 10 ps, and the routed layout kept about
10 ps of it). The flow's figures are not taken from its own reports: flow/timing.tcl
times the final database afresh. Before the final step writes its database and SPEF, flow/pre_final.tcl
renames the clock tree's buffers, whose names carry raw brackets from the ports' names (din[0]): the SPEF
reader could not find them and left every clock buffer's pins without parasitics (failure note "The
logic's stock flow: the SPEF lost every clock buffer's pins"); run.sh fails on any warning while a timing
session reads the SPEF.

Synthesis settings for divo at 1000 ps at both corners: VERILOG_DEFINES = -D KC_ASAP7_CELLS makes the
divider domain's adders (logic/kc_add.sv, Kogge-Stone) instances of the kit's AND2x2, AO21x1 and XOR2x1,
since the flow's ABC maps every adder, even one written as a prefix network, into a ripple chain (its
script has no delay target; failure note "with divo at 1 GHz the slow corner missed by 0.16 ns on ripple
adders"), and -D OPENROAD_CLKGATE makes the logic's clock gates (logic/kc_icg.sv, the flow's
OPENROAD_CLKGATE) the kit's ICGx1.

Since the issue "A clock an SoC can plug in": CTS_ARGS adds -no_insertion_delay to the stock arguments, so that CTS
does not balance the clock gates' trees against their clocks' ungated trees (below, "Clocks"), and ADDER_MAP_FILE is
empty: no FAx1 or HAxp5 cells, whose SN output has timing arcs from their own CON output in the kit's liberty, so
that a hold buffer on a CON net stopped the CTS hold repair (ODB-1200; failure note "The MASH's clock gate made m_q
miss setup, and the CTS hold repair stopped on ODB-1200"); the adders are ABC's, the divider domain's prefix adders
kit cells as before.

CPU levers, none of which touches a constraint: SKIP_REPORT_METRICS = 1 (no report_checks at each step),
SKIP_LAST_GASP = 1, no IR-drop analysis at the end (PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES empty), pin
access once (flow/pre_grt.tcl: the global route step's pin_access is skipped and the detailed router
computes it on the final placement), and the cells' padding (the detailed router's pin access fell from
4 min 17 s to 32 s of CPU with it, and its routing from about 19.5 to about 20.7 CPU-minutes: no gain
there). Threads: FLOW_NUM_CORES, default 4 (was 2: the same layout byte for byte, flow/run.sh's header).

Not used: the closing advice of SKIP_CTS_REPAIR_TIMING with the SDC sourced again in POST_CTS_TCL serves
port budgets counted from the mean clock arrival at the registers; here the ports' delays count from the
clock at the port, where the divider, the comparator and the SoC see it (below), so the stock CTS repair
is kept.

## Clocks (constraint.sdc)

- **clk_div** on din[0], divo, every divider-domain flop on its falling edge. Its period is the fastest
  divo the logic can see, band search included: the top band at the top of the control window (0.42 V)
  over the smallest divide value, 11 (NINT 12 minus the MASH 1-1's -1; the divider covers 11..21), at the
  fast corner: 10.351 GHz (the oscillator bench's range_high at ff, CI's run) / 11 = 941 MHz, 1063 ps;
  **1000 ps** (1 GHz), 6% above it for a control voltage beyond the window's top during acquisition.
  Both corners are timed at 1000 ps, the slow one too (whose own ring tops out at 5.649 GHz / 11,
  1947 ps), so the logic meets the fastest ring it may be paired with; the stock flow's repairs see the
  same period. Until the issue "A clock for a real clock tree" the slow corner was timed at 1800 ps,
  because the MASH-to-requantizer path missed 1000 ps there by 0.67 ns (failure note "The logic's stock
  flow: the slow corner missed setup by 0.67 ns with divo at 1 GHz", which says how it was cut). In
  operation divo runs at 4.1 GHz / 16.4 = 250 MHz.
  Waveform 50%: conservative, since the real divo is high for 4 VCO periods of 11 or more, so the
  falling-to-rising time that the outputs m, d, sgn, csel and cselb get is at least 7/11 of the period.
  The segmented quantizer (CTRL's sq, the issue "The segmented tone-free quantizer as a second modulator
  mode") divides by 10 at words below 13 (NINT 12 - 2): the top band over 10 would be 1035 MHz, 966 ps, but a
  word below 13 (3.25 GHz or less) never has the search try a band above its first trial, band 8 (at ff
  6.378 GHz at the window's top, the fit's ring_f_ghz_b8: 638 MHz over 10), and the words whose searches try
  the top bands divide by 14 or more; so 1000 ps still bounds divo, by the same argument counted per word (not
  re-timed at 966 ps).
- **clk_ref** on din[1], 4000 ps (250 MHz), 50% duty; flops on its falling edge, cmp_r on its rising edge.
  kc_band, kc_seq and kc_lockdet's lock counter (123 flops) take it through three clock gates (the kit's
  ICGx1 on ref itself, the gated flops on the falling edge of its output); each gate's enable is timed by
  the cell's clock-gating setup and hold arcs against ref's rise (OpenSTA: "clock gating-check end-point").
- Since the issue "A clock an SoC can plug in" more gates, each the kit's ICGx1 on the clock itself, its enable
  timed by the cell's clock-gating checks: on ref kc_gaincal's three groups (u_cal.u_cg_main, u_cg_dec,
  u_cg_os) and the status snapshot (u_snap_cg); on divo the segmented quantizer (u_sq_cg, en = CTRL's sq, a
  cfg_clk flop: covered by the cfg_clk false path), whose clock is off in the MASH mode. The stock CTS would
  balance a gated tree's latency against the ungated tree of the same clock by delay buffers in front of the
  ungated one: 3 (92 ps) for the quantizer's gate, 5 for eleven gates of 64 or fewer, and with CTS's
  -delay_buffer_derate 0 still 3, which the outputs launched on divo's fall, with half a period to the divider's
  rise, could not spare (failure note "The segmented quantizer's clock gate delayed divo's tree by 92 ps"). So
  CTS runs with -no_insertion_delay (no latency balancing, flow/config.mk): the gated flops take their clock
  after the gate and its own tree, at the slow corner after CTS (placement parasitics) the quantizer's about 0.2
  ns and kc_gaincal's groups about 0.14 ns after their domain's ungated flops; the paths out of them are timed
  with that skew (the quantizer into m_q and the requantizer kept about +80 ps), the ungated launches into them
  became hold violations that the stock hold repair fills (491 hold buffers after CTS in a probe flow). The MASH
  is not gated: its path into m_q lost the gate's 137 ps and missed by 34.8 ps after CTS (failure note "The
  MASH's clock gate made m_q miss setup, and the CTS hold repair stopped on ODB-1200").
- **cfg_clk** on din[5], 2000 ps (500 MHz): the SoC's register clock; the specification is silent on its
  rate and this is the project's assumption. Stopped in operation.
- Uncertainty 10 ps on every clock, setup and hold. Clocks propagated (the built tree) in timing.tcl.

## Ports

- Input transition 20 ps on every input, load 2 fF on every output.
- cmp_q (din[4]): against ref's **falling** edge, -max 200 ps, -min 20 ps (the comparator bench's delay
  from ref's fall is 41 ps at ff, 57 ps at tt, 83 ps at ss); captured on ref's rising edge.
- cfg_we, cfg_addr, cfg_wdata (din[26:6]): against cfg_clk's rising edge, -max 400 ps (20% of the
  period), -min 50 ps (assumed of the SoC).
- rst_n (din[2]): the same, against cfg_clk's rising edge, -max 400 ps, -min 50 ps: the integrator releases
  it from a flop of the SoC's cfg_clk domain (docs/registers.md "rst_n and cfg_clk"; the register block has no
  reset synchroniser), so its release is a recovery and removal check at every kc_regs flop (the issue "A
  sign-off that fits its time", repair 6; before it rst_n was bounded like pll_en and its removal not checked).
- m, d, sgn, csel, cselb (dout[13:0]): against divo's **rising** edge (the divider captures m there),
  -max 50 ps (the divider's and the DAC's setup budget), -min 0.
- band, trim, eq, eqb, hold, holdb, os, oss, lock, cal_done, cal_fail, lol, state: against ref's rising
  edge (the PFD's), -max 200 ps, -min 0. cfg_err (dout[36]) and the register block's read data cfg_rdata
  (dout[57:42], a cfg_clk flop): against cfg_clk, -max 400 ps, -min 0.

The delays count from the clock at the port: the divider, the comparator and the SoC are clocked by the
same nets at the logic's pins, so the logic's own clock tree is a real skew against them.

## Crossings (the logic's description, section "Clock-domain crossings")

| from | to | what | constraint | why |
|---|---|---|---|---|
| pll_en (din[3]) | the reset synchronisers' clears, u_regs.u_en_sync D | asynchronous enable | set_max_delay -ignore_clock_latency 1000 from the port; set_false_path -hold from it | assertion needs no clock; release is resampled by each domain's 2-flop synchroniser; a bound, stricter than a false path |
| rst_n (din[2]) | kc_regs' clears (cfg_clk) | the power-on reset's release in the register block | input delay against cfg_clk (above): recovery and removal timed | the integrator's requirement: released synchronously to cfg_clk (no synchroniser in that domain) |
| rst_n (din[2]) | clk_div, clk_ref: the reset synchronisers' clears (u_refp_rsync; through en_n u_div_rsync, u_div_rsync_m, u_ref_rsync) | the same reset into the other domains | set_max_delay -ignore_clock_latency 1000 -to clk_div, clk_ref (effective into clk_div; into clk_ref the cfg_clk false path below has the priority); set_false_path -hold | asynchronous there, released through those synchronisers |
| cfg_clk | clk_div, clk_ref | every register field but FRAC and NINT, and cfg_err; the enable EN into the reset synchronisers' clears; the word change's request toggle; the status snapshot's request toggle into u_sreq_sync | set_false_path -from cfg_clk -to clk_ref; set_false_path -from every cfg_clk register (all_registers -clock cfg_clk) but FRAC and NINT's -to clk_div | quasi-static: they change only at cfg_clk edges where the register EN was 0, with both domains in reset, which they leave through their own synchronisers two clocks after EN rises; the request toggles are levels into 2-flop synchronisers, flipped once per handshake |
| cfg_clk (u_regs.frac, u_regs.nint: 21 flops) | clk_div | the word into wword, the MASH's x (through wload), m's reset mux, cfg_err into the divider's reset synchronisers | set_max_delay -ignore_clock_latency of 1.5 divo periods (1500 ps); set_false_path -hold | a toggle handshake: the word changes with the request toggle's flip and must be in wword two divo falls after u_wreq_sync's first flop can take the flip; 1.5 periods leave 400 ps for the synchronisers' setup and the launches' and captures' skew (the issue "A sign-off that fits its time", repair 7; before it a false path) |
| clk_div | clk_ref, u_gray_sync.s1 D | the 16-bit Gray count | set_max_delay -ignore_clock_latency of one divo period; set_false_path -hold | one bit changes per divider cycle; the bits arrive within one divo period of each other (OpenSTA's -ignore_clock_latency is the datapath-only form) |
| clk_div | clk_ref, u_ph_sync.s1 D | the phase sample | as the Gray bus | a level that changes at most once a divider cycle |
| clk_div | clk_ref, u_wchg_sync.s1 D | the word change's load toggle | as the phase sample | a level that flips once per change |
| clk_ref | cfg_clk | the word change's acknowledge toggle into u_regs.u_ack_sync; the status snapshot's acknowledge toggle into u_regs.u_sack_sync and the snapshot (snap) into the copy u_regs.st_q | set_max_delay -ignore_clock_latency of one cfg_clk period; set_false_path -hold | the only paths between these clocks; the toggles are levels that flip once per change or snapshot, the snapshot is data held stable by its handshake |
| clk_div | clk_ref, u_sgray_sync.s1 D | the calibration's 8-bit Gray signal count (kc_divmon sgray) | as the Gray bus | one bit changes per divider cycle at most |
| clk_ref | clk_div, u_gate_sync.s1 D | the calibration's reach-test gate (kc_gaincal gate) | set_max_delay -ignore_clock_latency of one divo period; set_false_path -hold | a level that changes once a window, at the start of its 16-period dump |
| ref (the pin) | u_divmon.ph_s[0] D | ref's level at divo's fall | set_false_path -from clk_ref -to that pin | an asynchronous sample, resolved by ph_s[1]; besides it the divider domain takes only the reach-test gate from ref |
| comparator | clk_ref | cmp_q | input delay against ref's fall | a synchronous path (above) |

The register fields that reach the outputs (band, trim, os while overridden) are covered by the cfg_clk false
path too: static while the loop runs; m = nint while idle comes from NINT's flops and is bounded with them. check_setup is clean (no
unconstrained endpoint, every input with a delay).

## Derate and corners

`set_timing_derate -early 0.95` and `-late 1.05`, on cell and net delays, clock and data paths (the 5%
the specification asks on the clock paths; stricter than needed on data). Corners: slow = the kit's WC
NLDM libraries (0.63 V, 100 C), fast = its BC NLDM libraries (0.77 V, 25 C), RVT; one loaded at a time in
its own openroad session, with the final SPEF that the flow extracted (OpenRCX, the platform's rules;
one set of rules, no RC corner). Setup includes recovery and hold includes removal (printed apart too).

## Power

At the fast corner, from the routed netlist and its SPEF (report_power), at the clocks in operation:
divo at 250 MHz (4.1 GHz / 16.4), ref at 250 MHz, cfg_clk stopped (deleted). Two figures:

- **power_mw** (the sign-off row power_logic): under the activity of a locked run, the worse of the two
  modulator modes (since the issue "A clock an SoC can plug in"; figures.tcl worse_power), both printed:
  **power_logic_mash_mw** (the MASH 1-1, CTRL's reset modes) and **power_logic_sq_mw** (the segmented
  quantizer as the register map sets its mode: CTRL sq | ls with the calibration, CAL 0x72B9, docs/registers.md
  "CTRL.ls"), each from its own run and VCD (activity/ and activity_sq/ in the run folder; the quantizer's
  figure lines activity_sq_*, its coverage activity_sq_coverage_pct, its leakage power_leakage_sq_uw).
  flow/activity.sh runs the model kcsim (build/kcsim, the Verilated logic) on the committed tt fit at word
  16.4, calibration on, 5% DAC mismatch, 30 us (the quantizer's mode 34 us: its calibration's windows are
  longer, cal_done at 20.6 us), with KC_DIN_TRACE set (model/logic.h): every input change of the logic and the
  dout that followed. Icarus replays those inputs into the routed netlist 6_final.v (flow/replay_tb.v;
  the kit's combinational cell models from the platform's verilog/stdcell, flow/sim_cells.v for the
  sequential ones), checks the netlist's dout against the Verilated dout at every change (a mismatch
  fails the bench), and dumps every net and cell pin from the 64th rising edge of ref after the
  netlist's own lock and cal_done are both 1, for 2048 reference periods (8.192 us; one tracking window
  of the calibration). timing.tcl reads that VCD (read_vcd -scope kc_replay_tb/dut) and prints the
  annotation's coverage (report_activity_annotation: activity_pins_annotated of activity_pins,
  activity_coverage_pct); the clock pins keep the clocks' own activity. The quantizer's VCD is read second,
  in the same session, and must annotate every pin (else the MASH run's activity would stay on those it does
  not name): timing.tcl fails otherwise. The VCD and the trace are build
  products of the run (never committed). Why a gate-level replay and not the Verilated logic's own VCD:
  read_vcd annotates pins, and neither an RTL VCD nor the netlist's nets alone name them (failure note
  "a VCD of the netlist's nets annotated 68 pins of 21,510"); the replay annotates every pin. The replay is
  zero-delay, so glitches are not counted; the activity comes from a tt fit, the power from the fast
  corner's libraries (the logic's toggling does not depend on the ring's corner once locked).
- **power_vectorless_mw**: the figure before that issue: 0.2 transitions a clock period on cmp_q, 0 on
  rst_n, pll_en, cfg_clk and the register bus, the timer's propagation for the rest; flops that run from
  static inputs (the MASH, the dither's LFSR) get no activity this way, so it under-reads.

## Figures

The issue "A clock an SoC can plug in" (clock gates on the segmented quantizer, kc_gaincal's three groups and the
status snapshot; CTS without latency balancing; no full or half adder cells; the power in each modulator mode):
`FLOW_NUM_CORES=3 make flow` run here, 2026-12-22, on the shared 8-core machine (3 threads), one run folder a run;
the last column's run wrote flow/worst_paths.txt. Before: CI's run of 2a2245c (the bench flow under the sign-off
command, 4 threads), its routed layout's power in the quantizer's mode added here (that layout, its SPEF and
flow/activity.sh's sq replay of it, timed by a session of timing.tcl's power set-up; the replay 31,155 values of dout
checked, 0 mismatches). The three runs of this issue differ in flow/config.mk's CTS buffers alone.

| figure | before (CI, 2a2245c) | stock CTS buffers (a6ca8a7) | BUFx8, no dummy loads (d6cdf29) | **BUFx12f, no dummy loads (7c8a490)** |
|---|---|---|---|---|
| violations (DRC + unrouted) | 0 | 0 | 0 | 0 |
| slack_slow_ns (min setup, hold), slow corner | +0.02627 | +0.02014 (setup) | +0.00395 (setup) | **+0.02969 (setup)** |
| setup / hold / recovery / removal, slow | (CI's run) | +0.02014 / +0.04408 / +0.31335 / +0.05783 | +0.00395 / +0.03718 / +0.31151 / +0.03780 | +0.02969 / +0.03927 / +0.30698 / +0.04953 |
| slack_fast_ns, fast corner | +0.02890 | +0.02864 (hold) | +0.02835 (hold) | **+0.02659 (hold)** |
| setup / hold / recovery / removal, fast | (CI's run) | +0.22637 / +0.02864 / +0.40612 / +0.03354 | +0.22566 / +0.02835 / +0.40867 / +0.02919 | +0.22982 / +0.02659 / +0.40130 / +0.03433 |
| power_logic_mash_mw, MASH mode's activity | 1.03839 | 0.63067 | 0.52426 | **0.57154** |
| power_logic_sq_mw, the quantizer's mode (CTRL sq, ls, CAL 0x72B9) | 1.24613 (added here) | 1.20040 | 1.05040 | **1.08197** |
| power_mw (the row power_logic: the worse mode) | 1.03839 (the MASH mode alone then) | 1.20040 | 1.05040 | **1.08197** |
| activity coverage, both modes | 100% | 40,151 of 40,151 pins, both | 40,005 of 40,005, both | 39,911 of 39,911, both |
| the replays: values of dout checked, mismatches (MASH / quantizer) | 19,394, 0 / 31,155, 0 | 19,394, 0 / 31,155, 0 | 19,394, 0 / 31,155, 0 | 19,394, 0 / 31,155, 0 |
| cells / cell area | 11,362 / 1,345.06 um2 | 12,131 / 1,451.58 um2 | 12,058 / 1,418.75 um2 | 12,011 / 1,423.27 um2 |
| the bench's CPU, wall | 28.07 core-minutes, 12.02 min | 33.49 core-minutes, 13.58 min | 35.58 core-minutes, 14.37 min | 41.11 core-minutes, 16.90 min (the machine busier) |

Where the power went (MASH mode, by instance-name group, report_power's per-instance figures summed; before: CI's
routed layout; after: the CTS database of a probe flow with the stock buffers, placement parasitics, the same
activity, so the split, not the total, is the figure): the quantizer's flops 0.172 -> 0.000 mW, the clock trees
0.396 -> 0.21 mW (the quantizer's subtree stopped), kc_gaincal's flops 0.060 -> 0.032 mW, the unnamed
combinational cells 0.204 -> 0.160 mW; the MASH 0.079, the requantizer 0.043, the divider monitor 0.025, the lock
detector 0.018, the cycle count's synchroniser 0.014 mW unchanged. In the quantizer's mode the quantizer itself
takes about 0.28 mW in its flops, 0.15 mW in its gated clock tree and most of the 0.34 mW of unnamed
combinational cells (its LFSR steps 64 bits a clock, its 16 blocks and pipeline switch every period), and the
MASH's 50 ungated flops 0.024 mW. The clock buffers: CTS chose BUFx24 and BUFx16f and 72 dummy loads; BUFx12f
alone took 0.059 mW in the MASH mode and 0.118 mW in the quantizer's off the stock buffers' flow (96 BUFx12f against 21 BUFx24 and 8 BUFx16f), and kept more setup slack than BUFx8.

The worst paths of 7c8a490's layout (flow/worst_paths.txt): slow setup u_regs.nint[4] -> dout[1] (m through the
reset mux, the FRAC/NINT bound; CI's run: u_div_rsync_m.q -> dout[0], +16.9 ps then), slow hold din[12] ->
u_regs.ovr[2], fast hold u_gray_sync.q[3] -> u_band.c0[3] (a gated flop, its clock late). 453 hold buffers in the
final netlist. In the first run of this issue (5e77279, the MASH gated too, the stock buffers) the flow stopped in
CTS's hold repair (failure note "The MASH's clock gate made m_q miss setup, and the CTS hold repair stopped on
ODB-1200"); a probe flow to CTS on a6ca8a7 before its run confirmed the fix (setup -3.8 ps after CTS's repair, met
after routing).

From flow/run.sh (the bench as `make flow` runs it, 2 threads, on the shared 8-core machine) at commit
eee9caa, the issue "A clock for a real clock tree" (its figure lines, the corners' worst paths and every
routed path's detail: flow/worst_paths.txt, generated by that run). Before it: the flow of d2ad2c9 (the
logic of the issue "The calibration at every start-up", the flow of that commit: divo 1800 ps at the slow
corner, hold margin 10 ps), run here, its layout timed again by this commit's flow/timing.tcl at 1000 ps
and with the activity (its power_mw 0.47059 is the vectorless figure of that flow).

| figure | before (d2ad2c9) | after (eee9caa) |
|---|---|---|
| violations (DRC after detailed route + unrouted nets) | 0 | 0 |
| slack_slow_ns = min(setup, hold), slow corner, divo 1000 ps | -0.73619 (setup; +0.02000 with divo at 1800 ps, its hold) | **+0.02498** (setup) |
| setup / hold / recovery / removal, slow | -0.73619 / +0.02000 / +0.52765 / +0.07995 (at 1000 ps) | +0.02498 / +0.05837 / +0.45043 / +0.09747 |
| worst setup path, slow | u_mash.acc2[0] -> u_rq.d[5] | u_div_rsync.q -> dout[0] (m, through the reset mux's select, half a period) |
| slack_fast_ns, fast corner, divo 1000 ps | +0.01058 (hold) | **+0.02973** (hold) |
| setup / hold / recovery / removal, fast | +0.07217 / +0.01058 / +0.75941 / +0.02954 | +0.22680 / +0.02973 / +0.70823 / +0.03640 |
| HOLD_SLACK_MARGIN (flow/config.mk) | 10 ps | 30 ps |
| power_mw, from a locked run's activity (the row power_logic) | 0.65565 mW | **0.62902 mW** (stretch row 0.2 mW: missed) |
| power_vectorless_mw | 0.47059 mW | 0.68630 mW |
| activity's coverage (pins annotated / pins) | 21,510 / 21,510 (100%) | 23,005 / 23,005 (100%) |
| the replay: values of dout checked, mismatches | 19,412, 0 | 19,380, 0 |
| power by group, from the activity: sequential / combinational / clock | 0.250 / 0.110 / 0.296 mW | 0.201 / 0.142 / 0.286 mW |
| leakage | 0.52 uW | 0.59 uW |
| cells (no filler, decap or tap) / hold buffers | 6,688 / 51 | 7,191 / 225 |
| cell area / die | 776.2 / 1,916.4 um2 | 831.1 / 1,999.5 um2 |
| the bench's CPU (bash `times`, every child) | 24.16 core-minutes, wall 15.72 min | 29.67 core-minutes, wall 17.85 min (the stock flow 28.61, detailed routing 23.4 of it; the activity 12 s) |

The merged design (the register block of the same issue, about 70 flops more, 36 of them on ref; the offset
trim re-run in the background by default) in CI's run of f338cd8 (bench flow under the sign-off command, on
a clean clone; flow/worst_paths.txt is that run's): violations 0; slow corner setup **+0.03389** ns (the same
path, u_div_rsync.q -> dout[0]), hold +0.04475, recovery +0.51526, removal +0.07981; fast corner hold
**+0.02953** ns, setup +0.22550, recovery +0.75618, removal +0.03038; power_mw **0.66859 mW** from the
activity (25,280 of 25,280 pins annotated; the replay 19,384 values of dout checked, 0 mismatches),
power_vectorless_mw 0.68588 mW; 7,919 cells, 921.5 / 2,215.2 um2; the bench's CPU 31.49 core-minutes, wall
21.3 min (with the other benches on the machine). The register block's ref-side snapshot flops are not
clock-gated (a next step for the stretch row, with kc_gaincal's).

With the segmented quantizer (the issue "The segmented tone-free quantizer as a second modulator mode"; the
flow of 909575c, `make flow` on this machine with other work running, 2 threads; the MASH mode's activity, as
the row is defined): violations 0; slow corner setup **+0.01760** ns (the worst path u_div_rsync_m.q -> dout[3],
m through the reset mux, launch clock 157.8 ps), hold +0.04172, recovery +0.31505, removal +0.08807; fast
corner hold **+0.02785** ns, setup +0.22326, recovery +0.63212, removal +0.03185; power_mw **1.02258 mW** (from
the activity, 36,138 of 36,138 pins; the replay 19,384 values of dout checked, 0 mismatches; sequential /
combinational / clock 0.386 / 0.154 / 0.482 mW), power_vectorless_mw 1.58588; 11,197 cells, 1,326.7 / 3,190.3
um2; the bench's CPU 56.63 core-minutes, wall 32.1 min (detailed routing 47 CPU-minutes). The power is 0.354
mW above CI's run of f338cd8: the quantizer's 403 flops take divo in the MASH mode too (held in reset, their
data constant, their clock pins and tree clocked: clock +0.196, sequential +0.136 mW), since a gate on their
clock cost the m outputs' timing (above, "Clocks"); gating them without that is a next step (a gate whose tree
CTS need not balance, or the outputs' flops on a tree of their own). The same flow on 6f39713 (kc_divmon's count
through kc_add; the logic as merged from this branch): violations 0, slow setup **+0.01736** ns, hold +0.04807,
fast hold **+0.02807** ns, setup +0.22789; power_mw **1.00294 mW** (the replay 0 mismatches); 11,130 cells,
1,318.9 / 3,185.0 um2; 56.87 core-minutes, wall 32.0 min. Before it, in the same sequence: the
quantizer in 4 stages missed by 0.43 ns at placement (failure note "The segmented quantizer's carry chain missed
the 1000 ps divo at the slow corner by 0.43 ns"), and with one clock gate m missed by 0.10 ns after CTS.

The flow of the issue "A sign-off that fits its time" (repairs 5 to 8: no commit while cfg_err, the bias vote's
count, the ID register, rst_n timed as an input synchronous to cfg_clk, FRAC/NINT into the divider domain bounded
by 1.5 divo periods instead of a false path): `FLOW_NUM_CORES=4 make flow` run here on c440eb9's logic and SDC
(at 0de96b3, the later commits touching only tests, docs and one comment of logic/kc_regs.sv), 2026-12-21, on the
shared machine; flow/worst_paths.txt is that run's. violations 0 (0 + 0); slow corner setup **+0.01687** ns (6f39713:
+0.01736), hold +0.04516, recovery +0.36055, removal +0.04516; fast corner hold **+0.02784** ns (+0.02807), setup
+0.22131, recovery +0.67812, removal +0.03275; power_mw **1.01857 mW** (1.00294; the activity 36,177 of 36,177
pins, the replay 19,394 values of dout checked, 0 mismatches), power_vectorless_mw 2.26469; 11,243 cells (11,130),
1,336.4 / 3,192.0 um2; the bench's CPU 41.01 core-minutes, wall 22.23 min. The new checks on that layout (an
openroad session of this run's timing set-up with report_checks, run here): rst_n's removal at kc_regs' clears, the
worst at u_regs.st_q[28] RESETN, +45.2 ps slow and +34.0 ps fast (the hold repair put four buffers on din[2]),
its recovery there +1320.9 / +1458.0 ps; rst_n into u_div_rsync_m's clear 599.6 ps of its 1000 ps bound (slow);
FRAC/NINT into the divider domain at most 632.7 ps (slow; u_regs.frac[1] -> u_mash.a1n[14] through the MASH's
adder) and 302.1 ps (fast) of the 1500 ps bound.

What moved the power (from the activity; the vectorless figure does not see the MASH's or the dither's
toggling, so it moved the other way): the 123 gated flops and the 17-bit dither (sequential -0.049 mW)
and the clock network (-0.010 mW) against more combinational power (+0.032 mW): 174 more hold buffers
(the gated flops' clock arrives later than the domain's others; a first form of the gate, on the
inverted clock, needed 669 more) and the prefix adders. Most of what is left is the two clock trees at
250 MHz into about 390 flops that take every edge (of the routed layout's 631: kc_gaincal 133, the
MASH 50, the divider monitor 48, the requantizer 34, the cycle count's synchroniser 32, the word register
20, kc_lockdet 39 of its 55; the registers' 117 are on cfg_clk, stopped) and those flops' clock pins;
the 0.2 mW row would need most of them gated or clocked slower (the calibration's tracking, the lock
detector's window and the divider monitor's count run every period), not tried.

Runs on the way (each the bench in full): 6caf997 (the path cut, adders left to the flow) was stopped
after global routing at -157 ps (u_rq.d[5]) and -194 ps (m) at the slow corner; 6fb6c33 (three-operand
MASH, gate on the inverted clock) ended at slack_slow -0.33062 ns (m_q), fast hold +0.02728, power
0.61109 mW from the activity (0.44127 vectorless), 720 hold buffers, 27.91 core-minutes.

## Figures before the issue "A clock for a real clock tree"


From `signoff sim signoff/kiloclock.toml flow --corner tt -j 2` (the command bench, 2 threads, on the shared
8-core machine), at commit 33ca6f1 (later commits changed documents only): rows flow_violations,
slack_slow and slack_fast met; power_logic (a stretch row) missed.

| figure | value |
|---|---|
| violations (DRC after detailed route + unrouted nets) | 0 (0 + 0) |
| slack_slow_ns = min(setup, hold), slow corner | +0.0191 ns (hold) |
| setup / hold / recovery / removal, slow (divo 1800 ps) | +0.0789 / +0.0191 / +1.3092 / +0.0750 ns |
| slack_fast_ns = min(setup, hold), fast corner | +0.0086 ns (hold) |
| setup / hold / recovery / removal, fast (divo 1000 ps) | +0.1756 / +0.0086 / +0.7532 / +0.0256 ns |
| power_mw, fast corner, in operation | 0.370 mW (leakage 0.31 uW; the clock network about two thirds); the stretch row's 0.2 mW is not met |
| cells (standard cells with logic: no filler, decap or tap) | 5,015 (yosys: 4,054 before repair and the clock tree) |
| cell area | 583.9 um2, in a die of 1,458 um2 (38.2 um square) |
| instances (with fillers, decaps and taps) | 14,238 |
| the bench's CPU (bash `times`, every child) | 28.7 core-minutes; wall 17.1 minutes (`/usr/bin/time` around the sign-off command: 28.8 core-minutes) |

Per step (the stock flow's logs; elapsed and CPU seconds):

| step | elapsed s | CPU s |
|---|---|---|
| 1 synthesis (canonicalize, yosys, odb) | 30.4 | 30.4 |
| 2 floorplan (floorplan, macro, tapcell, pdn) | 39.8 | 43.4 |
| 3 placement (gp skip io, io, gp, resize, dp) | 74.6 | 90.5 |
| 4_1 clock tree and its repair | 23.1 | 28.0 |
| 5_1 global route and its repair | 26.3 | 36.9 |
| 5_2 detailed route | 719.1 | 1379.1 |
| 5_3, 6 fill, merge, final report (SPEF) | 53.9 | 55.4 |
| the stock flow | 967.1 | 1663.7 |
| timing.tcl at both corners and the summary | about 61 | about 59 |

In the detailed route: pin access 41 s of CPU; iterations 8 min 28 s (816 violations after it),
10 min 41 s (24), 2 min 23 s (13), 10 s (0); 21 min 44 s of CPU in all. The same configuration before the
clock buffers' renaming (542b673: the same layout, the same routing and DRC counts) took 24.3 and 27.1
core-minutes in two runs, and timed +0.0364 ns (slow) and +0.0137 ns (fast) with the clock buffers'
pins unannotated: the CPU moves by about 20% from run to run on the shared machine, and the clock trees'
parasitics take 17 ps and 5 ps of hold slack. The first full run (45% utilisation, density 0.60, no
padding) took 34.9 core-minutes.

## Not done

- **CPU.** The bench costs 24 to 29 core-minutes, against an aim of 5 and a cap of 8: the detailed
  router's first two iterations each route all of about 5,400 nets (failure note "The logic's stock flow:
  detailed routing alone is over the bench's CPU budget"). Not solved. Why the first iteration leaves 816
  violations: not global congestion (the global route has no overflow, 27% of M2 and 20% of M3 used, M4
  and M5 3%, M6 and M7 none); they are local, 339 end-of-line keep-outs on M2 beside the pins, 229
  "Recheck" markers at the iteration's tile borders, 51 M2 shorts, 49 M1 and 33 M3 spacings, so nearly
  every 7 x 7-gcell tile holds one and the second iteration opens them all again. Measured since, each a
  full flow at 1 thread beside a baseline (the baseline: 5_2_route 1,364 s, the bench 27.58 core-minutes,
  the same figures as below), none kept:
  - a router schedule without the stock second and third iterations (DRC-mode repair instead): slower
    (failure note "a detailed-route schedule without the full reroutes cost more, not less");
  - the stock second iteration without its marker cost (7 -2 3, marker cost 0, the same hook): 361
    violations at 80% of it after 8 min 28 s of CPU, where the stock one has 169 there; stopped;
  - one tie cell for the 506 flops' SETN (SKIP_REPAIR_TIE_FANOUT): slower (failure note "one tie cell
    for all 506 flops' SETN made detailed routing slower");
  - 45% and 50% utilisation: slower (failure note "a denser die did not route in less CPU either");
  - MAX_ROUTING_LAYER = M5 (the routes use nothing above M5): 720 violations after the first iteration,
    65 after the second, 5_2_route 1,480 s against 1,364 s, the bench 29.21 core-minutes; all figures met
    (slack +0.0221 / +0.0117 ns, 0.366 mW);
  - ABC_AREA = 1: synthesis gave 4,152 cells (525.5 um2) against 4,054 (523.7 um2), a larger netlist;
    stopped during its detailed route.
- **Three corners.** The sign-off row power_logic (flow.power_mw) names no corners, so a sign-off run, and
  `signoff sim` without --corner, runs this no_corners bench at tt, ss and ff: three full flows in
  parallel. The bench was checked with `signoff sim signoff/kiloclock.toml flow --corner tt -j 2`.
- **Power** 1.08197 mW (the quantizer's mode; the MASH mode 0.57154 mW) from the activity is above the stretch row's
  0.2 mW and the issue's 0.35 mW at worst (above, "Figures"). Left: in the quantizer's mode the quantizer itself
  (its 403 flops, its LFSR stepping 64 bits a clock, its gated tree: about 0.6 mW, the probe's split above); in both modes the ungated
  trees of divo and ref and the flops that take every edge in operation (the MASH, the requantizer, the divider
  monitor, the cycle count's synchroniser, kc_lockdet, kc_gaincal's main group while it tracks), and the hold
  buffers behind the gated trees (about 450: the gated flops take their clock 0.14 to 0.2 ns late). Not gated: the
  MASH in the quantizer's mode (its gate cost m_q's setup, failure note "The MASH's clock gate made m_q miss setup,
  and the CTS hold repair stopped on ODB-1200"), the word register (static between changes; its path into the MASH's
  adder and m_q's sum is as tight), kc_gaincal's main group while it tracks (it runs every period). Not tried:
  m_q's sum from the MASH taken a stage earlier (so that a gated MASH's path into m_q has the skew to spare), the
  quantizer's LFSR stepped fewer bits a clock, the hold buffers' count (a skew target for CTS), the power at other
  words than 16.4.
- **divo's period**: both corners at 1000 ps since the issue "A clock for a real clock tree"; the slow
  corner's worst setup path is m through the reset mux's select, +25 ps (flow/worst_paths.txt).
- The asynchronous inputs have a 1000 ps bound instead of the full false path of the logic's table.
- signoff/pending still lists flow_violations, slack_slow and slack_fast as not built: that list is not
  this block's to edit.
- In the stock flow's two-corner sessions OpenSTA warns (STA-1111) that some fast-corner arcs (HAxp5,
  XOR2 and XNOR2 cells) have no match in the slow-corner cells; the flow's repairs may time those cells
  at the fast corner without them. timing.tcl loads one corner at a time and is not affected.
- Parasitics: one OpenRCX rule set (asap7 has one), no RC corners. The clock tree's own repair and the
  global route's estimates disagree with the final SPEF by tens of ps (the global route step still saw
  -23 ps at the slow corner; the extracted layout has +79 ps).
- **Hold margins**: HOLD_SLACK_MARGIN 30 ps since the issue "A clock for a real clock tree"; the routed
  layout keeps +58 ps at the slow corner and +29.7 ps at the fast one (the margin less the drift after
  routing, as before).
- The divider and DAC setup budget (50 ps), the SoC's input timing (20% of cfg_clk, 50 ps hold) and
  cfg_clk's 500 MHz are stated assumptions; the comparator's delay budget comes from its bench.
- No antenna diode exists in the platform (GRT-0246); the router's antenna check found 0 violations.
