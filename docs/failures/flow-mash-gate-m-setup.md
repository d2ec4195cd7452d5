# The MASH's clock gate made m_q miss setup, and the CTS hold repair stopped on ODB-1200

**Seen:** the first flow of the issue "A clock an SoC can plug in" (`FLOW_NUM_CORES=3 make flow` run here on
5e77279, 2026-12-22): both modulators behind clock gates (kc_icg, the MASH with en = ~sq, the segmented
quantizer with en = sq), the status snapshot and three groups of kc_gaincal gated, CTS with -no_insertion_delay
(flow/config.mk CTS_ARGS). CTS inserted no delay buffers (no "Balancing latency" line), but its setup repair
ended at -34.8 ps on m_q[4] (5 endpoints, "Unable to repair all setup violations"), and the hold repair after it
(848 endpoints with hold violations at the 30 ps margin) stopped the flow: `[ERROR ODB-1200]
InsertBufferBeforeLoads: Load pin '_14533_/SN' is not connected to net '_01025_'` (cts.tcl line 86; 4.5 min into
the run, no layout).

**Cause:** with no latency balancing a gated flop takes its clock after the gate and its own tree: timed again
from the placement (OpenSTA, the slow corner, placement parasitics; a probe session running the same
clock_tree_synthesis), the MASH's flops took divo's fall 246 ps after the pin, m_q 109 ps, so the MASH -> m_q
path (89 ps of slack with both on one tree, CI's run of 2a2245c) lost 137 ps; the quantizer's flops 324 ps,
whose paths into the requantizer kept +80 ps and into m_q more. The gated reference-domain groups took ref about
135 ps after its ungated flops (u_cal's groups 251 to 265 ps against 116 ps), so the ungated launches into them
(cmp_q, the synchronisers, wword into the quantizer's word stages) became hold violations: 306 at a margin of 0.
The error: the kit's FAx1 and HAxp5 (placed by the platform's adder map, yosys
extract_fa, though *xp* cells are dont_use) give their SN output timing arcs from their own CON output (related_pin
"CON", 7 arc groups in asap7sc7p5t_SIMPLE_RVT_SS), so the timer counts SN among the loads of CON's net, and the
hold repair's buffer in front of those loads finds SN off the net in the database (the same message in OpenROAD's
issue #10213 and VLSIDA/HighTide#75, both on SN pins). CI's flows never put a hold buffer on a CON net; with
hundreds of hold violations this one did. A second try with the MASH ungated (below) passed the setup repair
(+8.8 ps) and stopped the same way at 798 hold endpoints, on an HAxp5's SN (a probe flow to CTS, run here).

**Fix:** the MASH not gated (its 50 flops keep divo in the quantizer's mode: about 0.04 mW there); the quantizer,
the snapshot and kc_gaincal's groups stay gated; and no FAx1 or HAxp5 cells (flow/config.mk ADDER_MAP_FILE
empty: the adders left to ABC, the divider domain's prefix adders kit cells as before). The flow's result with
it: flow/README.md "Figures".
