# The segmented quantizer's clock gate delayed divo's tree by 92 ps

**Seen:** the flow of bc561d7 (the segmented quantizer in 8 stages, behind its own clock gate on divo, kc_logic
u_sq_cg), placement's and CTS's timing repair at the slow corner: 7 endpoints failing, every one an output
launched on divo's fall (dout[0..4], m, -102 to -109 ps; d, sgn, csel near 0), the quantizer's own paths met.
Timed again from the CTS database (OpenSTA, placement parasitics, the slow corner): dout[0] -100.5 ps, its
launch clock 254 ps after divo's pin where CI's run of f338cd8 had 141 ps; in front of the ungated tree three
delay buffers, delaybuf_0..2_clk_div, 92 ps (the CTS log: "Balancing latency for clock clk_div: inserted 3
delay buffers").

**Cause:** TritonCTS balances the latency of a gated tree against the ungated one of the same clock. The
quantizer's gated net has 403 sinks (the gate and three levels of buffers), divo's ungated net 164 (two
levels), so CTS delayed the ungated tree to match. The outputs m, d, sgn, csel and cselb are launched on
divo's fall and must reach the pins within the low phase, 50 ps before the divider's rise (the constraint
counts from divo at the pin), and had 34 ps to spare: every ps of latency on their flops comes off it.

**Fix:** (this note's commit) flow/config.mk's CTS_ARGS: the stock arguments and -delay_buffer_derate 0, so no
delay buffers are inserted: the ungated tree keeps its latency, the gated flops get their clock later, which
costs the quantizer's paths into the ungated flops (its y, NINT and E into m_q and the requantizer: 215 ps of
slack with the balanced tree) that much, and gives its input paths (the word register) as much, with hold
repaired by the flow. The figures of that run: flow/README.md.
