// kc_oe: the output enable of kiloclock-fracn (the pin oe, dout[60]; reference domain, ref's falling edge).
//
// One module for the design (kc_logic, instance u_oe) and for the integrator's behavioural model
// (views/kc_macro_beh.sv), so that the two cannot drift apart.
// The mode is register EN's two bits (kc_regs, cfg_clk flops, written at any time): oe_off = 1, the output off
// (wins); oe_on = 1, the output on while the reference domain runs, locked or not; both 0 (reset), auto: oe = the
// sequencer's lock flag in the same period (lock_nx, the value lock takes at this fall: kc_seq's lock_d).
// The crossing (cfg_clk -> ref): the pair {oe_on, oe_off} through a 2-flop synchroniser per bit on ref's fall
// (u_oe_sync), reset by mode_rst_n (rst_n alone, through the status side's reset synchroniser), so that the mode
// has crossed while the domain is held in reset and oe_on gives 1 from the first fall after its release. Both bits
// change at one cfg_clk edge, but each bit's synchroniser may resolve a change that races ref's fall one period
// later than the other: the synchronised pair can then be for one period a code that was never written (11 -> 00
// passing 10: the clock on for a period while unlocked). So a pair is taken (oem_q) only when two successive
// synchronised samples agree (oem_s == oem_d): a mixed pair lasts one sample, since each bit's output changes once
// per write, at the sample after the write or the one after that; two equal successive samples are a pair that
// EN held, provided the bits are not rewritten at two ref falls in a row (writes to EN's oe bits at least two ref
// periods, 8 ns, apart: docs/registers.md). The pin's mode is the pair being taken at this fall (oem_nx), so a
// write reaches the pin at the fourth ref fall after its cfg_clk edge (the fifth when the edge races a fall).
// oe_q is cleared with the reference domain (rst_n: rst_n, pll_en, EN = 0, cfg_err), asynchronously: a disable
// stops the output at once, wherever ref is. oe_q's inputs are all reference-domain flops but the synchroniser's.
module kc_oe (
    input  logic clk,         // ref (falling edges)
    input  logic mode_rst_n,  // the mode's reset (rst_n alone, synchronised: the status side's)
    input  logic rst_n,       // the reference domain's reset (the pin's clear)
    input  logic oe_on,       // kc_regs' EN[2] (cfg_clk domain)
    input  logic oe_off,      // kc_regs' EN[1] (cfg_clk domain)
    input  logic lock_nx,     // the lock flag's value at this fall
    output logic oe_q         // the pin oe
);
    logic [1:0] oem_s, oem_d, oem_q, oem_nx;  // {oe_on, oe_off}: synchronised, the sample before, taken
    kc_sync #(.W(2), .FALL(1'b1)) u_oe_sync (
        .clk  (clk),
        .rst_n(mode_rst_n),
        .d    ({oe_on, oe_off}),
        .q    (oem_s)
    );
    assign oem_nx = (oem_s == oem_d) ? oem_s : oem_q;
    always_ff @(negedge clk or negedge mode_rst_n) begin
        if (!mode_rst_n) begin
            oem_d <= 2'b00;
            oem_q <= 2'b00;
        end else begin
            oem_d <= oem_s;
            oem_q <= oem_nx;
        end
    end
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) oe_q <= 1'b0;
        else        oe_q <= oem_nx[0] ? 1'b0 : (oem_nx[1] | lock_nx);
    end
endmodule
