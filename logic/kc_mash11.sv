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
// Outputs are the combinational values for the step that the NEXT falling edge takes; the parent
// (kc_logic / kc_requant) registers them on that edge, so every output pin is a flop output:
//   y_nx : MASH output of the step, signed, -1..+2 (3-bit two's complement)
//   e_nx : accumulated quantization error of all previous steps, E = -(r2[n-1] - r2[n-2]),
//          in units of 2^-16 VCO period, signed 17-bit (|e_nx| < 65536). This is the error the
//          divider edge that uses y_nx carries, i.e. the DAC pulse at that edge must cancel it.
// Reset (asynchronous, active low): both accumulators and the delayed terms to zero.
// Parameter-free.
module kc_mash11 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic        [15:0] x,
    output logic signed [2:0]  y_nx,
    output logic signed [16:0] e_nx
);
    logic [15:0] acc1, acc2, acc2_d;
    logic        c2_d;
    logic [16:0] s1, s2;

    assign s1 = {1'b0, acc1} + {1'b0, x};
    assign s2 = {1'b0, acc2} + {1'b0, s1[15:0]};

    // y = c1 + c2 - c2[n-1]; 3-bit modular arithmetic gives the right two's complement (-1..+2).
    assign y_nx = {2'b00, s1[16]} + {2'b00, s2[16]} - {2'b00, c2_d};

    // E for the edge that uses y_nx: -(r2[n-1] - r2[n-2]) = acc2_d - acc2 (17-bit modular).
    assign e_nx = {1'b0, acc2_d} - {1'b0, acc2};

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1   <= 16'd0;
            acc2   <= 16'd0;
            acc2_d <= 16'd0;
            c2_d   <= 1'b0;
        end else begin
            acc1   <= s1[15:0];
            acc2   <= s2[15:0];
            acc2_d <= acc2;
            c2_d   <= s2[16];
        end
    end
endmodule
