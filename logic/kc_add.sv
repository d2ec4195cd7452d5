// kc_add: W-bit adder with carry in and carry out, a Kogge-Stone parallel-prefix carry network
// (ceil(log2 W) levels of generate/propagate combination), for the divider domain's arithmetic that
// must settle within one divo period at the slow corner (kc_mash11, kc_requant: the issue "A clock for
// a real clock tree", repair 5). Written out because the stock flow's synthesis maps a '+' to a
// ripple chain (the platform's full adders, or yosys's own carry unit as a chain of majority gates:
// 16 of them, about 0.8 ns at the slow corner's libraries, at the change), which a repair of gate
// sizes cannot shorten.
//   {cout, s} = a + b + cin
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
    assign g[0] = {a & b, cin};
    assign p[0] = {a ^ b, 1'b0};
    genvar k, i;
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
    assign s    = p[0][W:1] ^ g[L][W-1:0];
    assign cout = g[L][W];
endmodule
