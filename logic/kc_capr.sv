// kc_capr: a W-bit capture register on the RISING edge of clk (kiloclock-fracn logic), with an
// asynchronous clear (rst_n low).
//
// Use: the low-spur configuration's first stage of a crossing into the reference domain (kc_logic,
// u_gray_cap and u_ph_cap). With CTRL's ls the divider's falling edge, where kc_divmon's count and phase
// sample change, lies 1.0 .. 3.1 ns after the reference's rising edge (pe0 + E Tvco + 4 Tvco: kc_divmon's
// header), so it races the reference domain's falling-edge synchronisers near 2 ns; taken on ref's
// rising edge instead, it is 0.9 ns or more from the sample at every word, and the 2-flop synchroniser
// behind it (kc_sync, ref falling) then resolves it as before. The first flop may still go
// metastable while the loop acquires (the divider's edge anywhere): the half period to the next flop
// resolves it, and the bus is a Gray code or a level (the caller's contract, as for kc_sync).
module kc_capr #(
    parameter int W = 1
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) q <= '0;
        else        q <= d;
    end
endmodule
