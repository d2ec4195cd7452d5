// kc_mash11: second-order MASH 1-1 delta-sigma modulator (kiloclock-fracn modulator path).
//
// Two 16-bit accumulators in cascade. Stage 1 adds the fraction word x to acc1 (carry c1);
// stage 2 adds stage 1's new residue to acc2 (carry c2). Output y = c1 + c2 - c2[n-1], in -1..+2.
// With residues r1, r2 (acc/65536) the output is y[n] = x - (1 - z^-1)^2 r2[n], so the running
// sum of (y - x) over all steps up to n is E = -(r2[n] - r2[n-1]): zero-mean, |E| < 1.
//
// Everything steps on the FALLING edge of clk (the divider output divo): the divider captures the
// divide value on divo's rising edge, so the values this module feeds to the output registers must
// change only after the falling edge.
//
// Outputs are the values for the step that the NEXT falling edge takes; the parent (kc_logic /
// kc_requant) registers them on that edge, so every output pin is a flop output:
//   y_nx  : MASH output of the step, signed, -1..+2 (3-bit two's complement)
//   e_nx  : accumulated quantization error of all previous steps, E = -(r2[n-1] - r2[n-2]),
//           in units of 2^-16 VCO period, signed 17-bit (|e_nx| < 65536). This is the error the
//           divider edge that uses y_nx carries, i.e. the DAC pulse at that edge must cancel it.
//   e_int : E's whole part, a flop (c2 of the last step), and
//   e_res : acc1, a flop: E = e_int - e_res / 65536 (below), two flop outputs with no logic between
//           them and the requantizer's arithmetic
// Why E is e_int - acc1/65536: the last step set acc2 = acc2_old + acc1 - 65536 c2, so
// acc2_old - acc2 = 65536 c2 - acc1 (c2 = 1 only when acc1 > 0, so E < 1). The old form
// acc2_d - acc2 (a delayed copy of acc2 less acc2) is the same number to the bit, without 16 flops.
// Timing (the issue "A clock for a real clock tree", repair 5): E formed as a difference and then
// 63 E took the accumulator -> requantizer path 1.62 ns at the slow corner's libraries against a
// 1000 ps divo. From these two flops the requantizer forms 63 (E - e_int) plus its dither in one
// three-operand sum (kc_requant), and the divide value and the DAC code stay on the same edge (no
// latency added: R0..R2 carry m = nint, R3 is modulated edge 0, as before).
// Reset (asynchronous, active low): both accumulators and the carry to zero (E = 0).
// Parameter-free.
module kc_mash11 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic        [15:0] x,
    output logic signed [2:0]  y_nx,
    output logic signed [16:0] e_nx,
    output logic               e_int,
    output logic        [15:0] e_res
);
    logic [15:0] acc1, acc2;
    logic        c2_d;
    logic [15:0] s1, s12, cs_s, cs_c;
    logic        c1, s12_hi, s12_c;
    logic [1:0]  c12;
    logic        c2;

    // Stage 1's sum, and both stages' in one three-operand sum (a carry-save row and one add, not two
    // adds in a row): acc1 + x + acc2 = 65536 (c1 + c2) + acc2's new value, since stage 2 adds
    // s1 = acc1 + x - 65536 c1 to acc2. Both adds are kc_add's parallel-prefix adders (a '+' became a
    // ripple chain in the stock flow: its header).
    kc_add #(.W(16)) u_add1 (
        .a   (acc1),
        .b   (x),
        .cin (1'b0),
        .s   (s1),
        .cout(c1)
    );
    assign cs_s = acc1 ^ x ^ acc2;                               // the carry-save row: sums ...
    assign cs_c = (acc1 & x) | (acc1 & acc2) | (x & acc2);       // ... and carries (weight 2)
    kc_add #(.W(16)) u_add12 (
        .a   ({1'b0, cs_s[15:1]}),
        .b   (cs_c),
        .cin (1'b0),
        .s   ({s12_hi, s12[15:1]}),
        .cout(s12_c)
    );
    assign s12[0] = cs_s[0];
    assign c12 = {s12_c, s12_hi};         // c1 + c2, 0..2 (bits 17:16 of the three-operand sum)
    assign c2  = c12[0] ^ c1;             // c2 alone: (c1 + c2) - c1, in 0..1, is its low bit

    // y = c1 + c2 - c2[n-1]; 3-bit modular arithmetic gives the right two's complement (-1..+2).
    assign y_nx = {1'b0, c12} - {2'b00, c2_d};

    // E for the edge that uses y_nx: 65536 c2[n-1] - acc1 (17-bit modular; equal to the old
    // acc2_d - acc2, header).
    assign e_nx  = {c2_d, 16'd0} - {1'b0, acc1};
    assign e_int = c2_d;
    assign e_res = acc1;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1  <= 16'd0;
            acc2  <= 16'd0;
            c2_d  <= 1'b0;
        end else begin
            acc1  <= s1;
            acc2  <= s12;
            c2_d  <= c2;
        end
    end
endmodule
