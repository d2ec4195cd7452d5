// kc_icg: clock gate for a domain clocked on the FALLING edge (the reference domain's blocks that
// idle once locked: kc_band, kc_seq, kc_lockdet's lock counter; the issue "A clock for a real clock
// tree", repair 3: power).
//   gclk = clk | ~en_l, en_l = en latched while clk is high.
// While en_l = 0 gclk stays high: no falling edge reaches the gated flops. en comes from flops of the
// same domain (launched on clk's fall) and is latched through the high phase, so it is stable over
// the low phase, where the OR would pass a change as a glitch. A gated flop then takes a falling
// edge exactly when en was 1 after the previous fall, as a flop with a synchronous enable would.
// Synthesis (the stock flow, SYNTHESIS defined): the kit's integrated clock gate through the flow's
// own OPENROAD_CLKGATE (the platform's map file; flow/config.mk defines OPENROAD_CLKGATE so that it is
// the kit's ICGx1, a latch open while its CK is low and an AND) on the inverted clock, inverted
// again: the same function, and its enable is timed by the cell's own clock-gating setup and hold
// arcs against CK's rise (clk's fall). Elsewhere (Verilator, the model, d_cosim): the latch and the
// OR written out.
module kc_icg (
    input  logic clk,
    input  logic en,
    output logic gclk
);
`ifdef SYNTHESIS
    logic ck_n, gck;
    assign ck_n = ~clk;
    OPENROAD_CLKGATE u_cg (
        .CK (ck_n),
        .E  (en),
        .GCK(gck)
    );
    assign gclk = ~gck;
`else
    logic en_l;
    always_latch begin
        if (clk) en_l = en;
    end
    assign gclk = clk | ~en_l;
`endif
endmodule
