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

**Fix:** two, in the logic (this note's commit). (1) The quantizer's flops behind eleven clock gates of their
own (kc_segq cg[*]: one a pipeline stage, one for the output stage and the accumulators, two for the LFSR's
halves, 64 sinks or fewer each), so that each gated tree is one level behind its gate and no deeper than divo's
ungated tree. (2) m's reset mux takes its select from a copy of the reset synchroniser that drives nothing else
(kc_logic u_div_rsync_m), off u_div_rsync.q's high-fanout net (a 47 ps rebuffer on the worst path). Tried first
and not a fix: CTS's -delay_buffer_derate 0 (flow/config.mk CTS_ARGS): the same 3 delay buffers. The figures
of the run with both: flow/README.md.
