// kc_add: W-bit adder with carry in and carry out, a Kogge-Stone parallel-prefix carry network
// (ceil(log2(W + 1)) levels of generate/propagate combination), for the divider domain's arithmetic
// that must settle within one divo period at the slow corner (kc_mash11, kc_requant: the issue "A
// clock for a real clock tree", repair 5).
//   {cout, s} = a + b + cin
// Why written out, and as the kit's cells in the stock flow (KC_ASAP7_CELLS, defined by
// flow/config.mk): the flow's synthesis maps a '+' to a ripple chain (the platform's full adders, or
// with that map off yosys's carry unit, which ABC made 16 majority gates in a row, about 0.8 ns at the
// slow corner's libraries); and the same network written as and/or/xor was mapped by ABC back into a
// chain of majority gates as well (ABC's script in the flow has no delay target: its -D is not used),
// which no repair of gate sizes can shorten. Instances of the kit's AND2x2, AO21x1 and XOR2x1 keep the
// network's depth (ABC does not restructure cells; the flow's repair may still resize them).
// Elsewhere (Verilator, the model, d_cosim, make logic-synth): the same equations as assignments.
module kc_add #(
    parameter int W = 16
) (
    input  logic [W-1:0] a,
    input  logic [W-1:0] b,
    input  logic         cin,
    output logic [W-1:0] s,
    output logic         cout
);
    localparam int L = $clog2(W + 1);
    // g[k][i], p[k][i]: generate and propagate of bits i down to max(0, i - 2^k + 1), with the carry in
    // folded in as bit -1 (position 0 of the extended vectors)
    logic [W:0] g [0:L];
    logic [W:0] p [0:L];
    genvar k, i;
`ifdef KC_ASAP7_CELLS
    generate
        for (i = 0; i < W; i++) begin : in_
            AND2x2_ASAP7_75t_R u_g (.A(a[i]), .B(b[i]), .Y(g[0][i+1]));
            XOR2x1_ASAP7_75t_R u_p (.A(a[i]), .B(b[i]), .Y(p[0][i+1]));
        end
        for (k = 0; k < L; k++) begin : lvl
            for (i = 0; i <= W; i++) begin : bit_
                if (i >= (1 << k)) begin : comb
                    AO21x1_ASAP7_75t_R u_g (.A1(p[k][i]), .A2(g[k][i - (1 << k)]), .B(g[k][i]), .Y(g[k+1][i]));
                    if (i - (1 << k) >= 1) begin : pp  // a group that reaches the carry in has p = 0
                        AND2x2_ASAP7_75t_R u_p (.A(p[k][i]), .B(p[k][i - (1 << k)]), .Y(p[k+1][i]));
                    end else begin : p0
                        assign p[k+1][i] = 1'b0;
                    end
                end else begin : pass
                    assign g[k+1][i] = g[k][i];
                    assign p[k+1][i] = p[k][i];
                end
            end
        end
        for (i = 0; i < W; i++) begin : out_
            XOR2x1_ASAP7_75t_R u_s (.A(p[0][i+1]), .B(g[L][i]), .Y(s[i]));
        end
    endgenerate
    assign g[0][0] = cin;
    assign p[0][0] = 1'b0;
`else
    assign g[0] = {a & b, cin};
    assign p[0] = {a ^ b, 1'b0};
    generate
        for (k = 0; k < L; k++) begin : lvl
            for (i = 0; i <= W; i++) begin : bit_
                if (i >= (1 << k)) begin : comb
                    assign g[k+1][i] = g[k][i] | (p[k][i] & g[k][i - (1 << k)]);
                    assign p[k+1][i] = p[k][i] & p[k][i - (1 << k)];
                end else begin : pass
                    assign g[k+1][i] = g[k][i];
                    assign p[k+1][i] = p[k][i];
                end
            end
        end
    endgenerate
    // the carry into bit i is the group generate of bits i-1 .. -1
    assign s = p[0][W:1] ^ g[L][W-1:0];
`endif
    assign cout = g[L][W];
endmodule
