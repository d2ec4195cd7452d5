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
// x_nx: the fraction word of the NEXT step (kc_logic's word register's D input: the word the step
// after the coming fall uses).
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
// Stage 1 a step ahead: a1n = acc1 + x (modulo 65536) and its carry c1n are flops, formed at the
// step before from a1n and the next step's fraction x_nx (the word register's D input, so a word
// change is taken at the same step as before). So a step is two independent 16-bit adds of flops,
// a1n + x_nx (the next a1n) and acc2 + a1n (stage 2, carry c2), each a kc_add, where stage 2 used to
// wait for stage 1's sum (two adds in a row: about 1.3 ns at the slow corner as full-adder chains).
// a1n and c1n have no reset: while rst_n = 0 they load x_nx and 0 at every fall (acc1 = 0 there), so
// they hold acc1 + x and its carry at every step (the reset lasts two falls or more: the reset
// synchroniser's).
// Reset (asynchronous, active low): both accumulators and the carry c2 to zero (E = 0).
// Parameter-free.
module kc_mash11 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic        [15:0] x_nx,
    output logic signed [2:0]  y_nx,
    output logic signed [16:0] e_nx,
    output logic               e_int,
    output logic        [15:0] e_res
);
    logic [15:0] acc1, acc2;
    logic        c2_d;
    logic [15:0] a1n;   // acc1 + x modulo 65536 (the next acc1), a step ahead (header)
    logic        c1n;   // its carry: c1 of the coming step
    logic [15:0] a1n_nx, s2;
    logic        c1n_nx, c2;
    logic [15:0] a1n_d;
    logic        c1n_d;

    kc_add #(.W(16)) u_add1 (  // stage 1, a step ahead: the next a1n = a1n + x_nx
        .a   (a1n),
        .b   (x_nx),
        .cin (1'b0),
        .s   (a1n_nx),
        .cout(c1n_nx)
    );
    kc_add #(.W(16)) u_add2 (  // stage 2: acc2 + the new acc1
        .a   (acc2),
        .b   (a1n),
        .cin (1'b0),
        .s   (s2),
        .cout(c2)
    );

    // y = c1 + c2 - c2[n-1]; 3-bit modular arithmetic gives the right two's complement (-1..+2).
    assign y_nx = {2'b00, c1n} + {2'b00, c2} - {2'b00, c2_d};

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
            acc1  <= a1n;
            acc2  <= s2;
            c2_d  <= c2;
        end
    end
    // no reset (header): in reset acc1 = 0, so a1n = x_nx and c1n = 0 (the same mux as the word
    // register's load in kc_logic, a data input, not a clear)
    assign a1n_d = rst_n ? a1n_nx : x_nx;
    assign c1n_d = rst_n & c1n_nx;
    always_ff @(negedge clk) begin
        a1n <= a1n_d;
        c1n <= c1n_d;
    end
endmodule
