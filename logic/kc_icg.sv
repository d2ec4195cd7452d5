// kc_icg: clock gate for a domain clocked on the FALLING edge (the reference domain's blocks that
// idle once locked: kc_band, kc_seq, kc_lockdet's lock counter; the issue "A clock for a real clock
// tree", repair 3: power; since the issue "A clock an SoC can plug in" also kc_gaincal's three groups, the
// status snapshot and, on divo, the segmented quantizer in the MASH mode).
//   gclk = clk & en_l, en_l = en latched while clk is low (an integrated clock gate's own function).
// The gated flops take gclk's falling edge. gclk rises with clk only when en_l = 1, and en_l holds
// through the high phase; so gclk falls with clk exactly when en was 1 at clk's rise, that is, after
// the previous fall: a gated flop takes a falling edge exactly when en was 1 after the previous fall,
// as a flop with a synchronous enable would. en comes from flops of the same domain (launched on clk's
// fall, so it moves while clk is low, where gclk is low whatever en_l is: no glitch).
// Synthesis (the stock flow, SYNTHESIS defined): the kit's integrated clock gate through the flow's
// own OPENROAD_CLKGATE (the platform's map file; flow/config.mk defines OPENROAD_CLKGATE so that it is
// the kit's ICGx1, a latch open while CK is low and an AND), on clk itself: no inverter in the clock
// path, and the enable is timed by the cell's clock-gating setup and hold arcs against CK's rise (half
// a reference period after the fall that launches it). Elsewhere (Verilator, the model, d_cosim): the
// latch and the AND written out.
// (The first form, gclk = clk | ~en latched while clk is high, the ICG on the inverted clock, made the
// same edges; in the stock flow its inverter and gate put the gated flops' clock about 0.3 ns after
// the domain's other flops, and the hold repair filled the difference with buffers.)
module kc_icg (
    input  logic clk,
    input  logic en,
    output logic gclk
);
`ifdef SYNTHESIS
    OPENROAD_CLKGATE u_cg (
        .CK (clk),
        .E  (en),
        .GCK(gclk)
    );
`else
    logic en_l;
    always_latch begin
        if (!clk) en_l = en;
    end
    assign gclk = clk & en_l;
`endif
endmodule
