// kc_sync: two-flop synchroniser (kiloclock-fracn logic), W bits wide.
//
// Each bit of d is sampled by the first flop (which may go metastable when d changes near the
// clock edge) and passed through a second flop that gives it one full clock period to resolve.
// A multi-bit d must change at most one bit at a time (a Gray code) or be quasi-static; that is
// the caller's contract, stated at each use in logic/README.md (table of crossings).
// FALL = 1: both flops on the falling edge of clk, FALL = 0: on the rising edge.
// rst_n (asynchronous, active low) clears both flops at once; q then rises with the second active
// edge after rst_n rises (for d = 1), which makes this the reset synchroniser too.
module kc_sync #(
    parameter int W    = 1,
    parameter bit FALL = 1'b1
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
    logic [W-1:0] s1, s2;

    generate
        if (FALL) begin : g_fall
            always_ff @(negedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    s1 <= '0;
                    s2 <= '0;
                end else begin
                    s1 <= d;
                    s2 <= s1;
                end
            end
        end else begin : g_rise
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    s1 <= '0;
                    s2 <= '0;
                end else begin
                    s1 <= d;
                    s2 <= s1;
                end
            end
        end
    endgenerate

    assign q = s2;
endmodule
