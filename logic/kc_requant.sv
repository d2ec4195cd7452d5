// kc_requant: dithered requantizer of the accumulated quantization error E to the 6-bit DAC.
//
// In:  e (signed, 2^-16 VCO period a unit, |E| < 1) for the divider edge that the next falling
//      edge of clk sets up, with its parts from kc_mash11's flops: E = e_int - e_res / 65536;
//      cancel_en. With CTRL's sq (kc_logic's mux) the same three from kc_segq's flops carry E/2 of the
//      segmented quantizer's E in (-2, +2): the arithmetic below is the same, the code is 63 E/2, and the
//      DAC's pulse of 4 VCO periods (kc_logic's w4) doubles its charge a code; big is then |E/2| >= 1/8.
// Out (registered on the FALLING edge of clk, so stable around divo's rising edge):
//   d[5:0] DAC magnitude, sgn, csel, cselb.
// Arithmetic: v = 63*E (full scale 63 LSB = one VCO period of pump charge), plus an 8-bit dither
// u in [0, 1) LSB placed just below the integer cut (bits 15:8 of the 16 fraction bits), then
// floor. floor(v + u) with u uniform is unbiased (mean error within 1/256 LSB), and the error
// is white instead of a deterministic pattern correlated with E. The code lies in -63..+63.
// How it is computed (the issue "A clock for a real clock tree", repair 5: the path in one step
// took 1.62 ns at the slow corner's libraries): with E = e_int - e_res/65536 (both flops of
// kc_mash11) and P = 63 e_res, q = floor(63 E + u/256) = 63 e_int - nk, where
//   nk = -floor((256 u - P) / 65536) = floor((P + 65535 - 256 u) / 65536) = (P + {~u, 8'hFF}) >> 16,
// in 0..63 (P + 65535 < 2^22): one sum of three operands from flops (64 e_res, -e_res, the dither
// term), a carry-save row and one 22-bit parallel-prefix add (kc_add). So for e_int = 0: q = -nk, |q| = nk, q > 0 never;
// for e_int = 1: q = 63 - nk >= 0, |q| = ~nk (6 bits), q > 0 when nk != 63. The same q to the bit
// as floor(63 E + u/256) formed from E and clamped, as this block did before (an exhaustive check
// in C at the change: every e_res and u at both values of e_int, 33,554,176 cases, no difference);
// the clamp to +-63 that guarded the old form is gone (|q| <= 63 by the ranges above).
// Sign convention (docs/conventions.md): E > 0 is a late divider edge, which makes an up pulse
// that sources pump charge; the DAC must then SINK, and sgn = 1 means the DAC sinks. So
// sgn = 1 when the code is > 0 (only possible when E > 0), d = |code|.
// csel = 1 when E >= 0 (correlation sign of this edge's error), cselb = !csel; they go with the
// same edge's DAC code. cancel_en = 0 forces d = 0 (csel, sgn still follow E).
// Dither: 17-bit Fibonacci LFSR, x^17 + x^14 + 1 (maximal length), advanced 8 steps per clock so
// each clock gets 8 fresh bits, each the XOR of two of the state's bits (the lower tap is above the
// 8 new bits, so no XOR feeds another). What the dither needs, and this gives: 8 fresh bits a
// clock, uniform (over the period each 8-bit word comes 512 times, 0 511 times: mean 127.501, not
// 127.5), two successive words jointly uniform (the 17-bit state covers a 16-bit window: every
// pair comes once or twice), and a period (2^17 - 1 clocks, 524 us at 250 MHz, 2^17 - 1 prime so
// the 8-step has the full period) far beyond the loop's time constants and the modulator's
// pattern. It was a 31-bit de Bruijn LFSR (a 30-bit zero-detect on each of the 8 steps): 14 flops
// and the zero-detects fewer (the issue "A clock for a real clock tree", repair 3: power). It has
// no lock-up state reachable: the asynchronous reset loads a nonzero seed, and a nonzero state
// never steps to zero.
// gate (from the calibration's reach test, kc_gaincal, through a 2-flop synchroniser in this
// domain): while 1, the DAC's pulse is dropped (d = 0; sgn, csel as ever) on one edge in 53
// (1.887%): a counter modulo 53 (gcnt) picks them. 53 is prime, so the gated edges step through
// every phase of any modulator pattern whose period is not a multiple of 53 (16.4's is 5), and the
// charge they leave out is 1.887% of the window's to within a fraction of that (a random pick
// would add a binomial spread of about 30% over a 512-period test). gsel is a flop, so the gating
// reaches d's D input through the same AND as cancel_en, with no logic added on the E -> d path.
// big: a flop, 1 when the edge's |E| >= 1/8 VCO period (8192 in e's units: for e >= 0 any of
// e[15:13] set, for e < 0 not all of them set), for the calibration's signal count (kc_divmon).
// Reset (asynchronous, active low): LFSR to a fixed seed, d = 0, sgn = 0, csel = 1 (E = 0).
module kc_requant (
    input  logic               clk,
    input  logic               rst_n,
    /* verilator lint_off UNUSEDSIGNAL */  // e[12:0]: the code comes from e_int and e_res
    input  logic signed [16:0] e,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic               e_int,
    input  logic        [15:0] e_res,
    input  logic               cancel_en,
    input  logic               gate,
    output logic        [5:0]  d,
    output logic               sgn,
    output logic               csel,
    output logic               cselb,
    output logic               big
);
    localparam logic [16:0] SEED = 17'h1_93A1;  // the old seed's low 17 bits

    logic [16:0] lfsr;

    function automatic [16:0] lfsr_step8(input [16:0] s);
        reg [16:0] t;
        integer    i;
        begin
            t = s;
            for (i = 0; i < 8; i = i + 1)
                t = {t[15:0], t[16] ^ t[13]};
            lfsr_step8 = t;
        end
    endfunction

    logic        [7:0]  u;
    /* verilator lint_off UNUSEDSIGNAL */  // t[15:0]: below the cut; t_co, cs_c[21]: beyond 2^22
    logic        [21:0] t;
    logic        [5:0]  nk;
    logic        [5:0]  mag;
    logic               pos;
    logic               gsel;
    logic        [5:0]  gcnt;

    assign u   = lfsr[7:0];
    // t = P + 65535 - 256 u (header) = 64 e_res + ~e_res + {~u, 8'hFF} + 1 modulo 2^22 (-e_res =
    // ~e_res + 1): a carry-save row of the three operands, then one parallel-prefix add (kc_add) with
    // the carry in 1; t < 2^22, so the modulo is exact.
    logic [21:0] op_a, op_b, op_c, cs_s, cs_c;
    logic        t_co;
    assign op_a = {e_res, 6'd0};
    assign op_b = {6'h3F, ~e_res};
    assign op_c = {6'd0, ~u, 8'hFF};
    assign cs_s = op_a ^ op_b ^ op_c;
    assign cs_c = (op_a & op_b) | (op_a & op_c) | (op_b & op_c);
    kc_add #(.W(22)) u_add (
        .a   (cs_s),
        .b   ({cs_c[20:0], 1'b0}),
        .cin (1'b1),
        .s   (t),
        .cout(t_co)
    );
    /* verilator lint_on UNUSEDSIGNAL */
    assign nk  = t[21:16];                          // -floor(63 (E - e_int) + u/256)
    assign mag = e_int ? ~nk : nk;                  // |q|, q = 63 e_int - nk
    assign pos = e_int && (nk != 6'd63);            // q > 0

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr  <= SEED;
            d     <= 6'd0;
            sgn   <= 1'b0;
            csel  <= 1'b1;
            cselb <= 1'b0;
            gsel  <= 1'b0;
            gcnt  <= 6'd0;
            big   <= 1'b0;
        end else begin
            lfsr  <= lfsr_step8(lfsr);
            gcnt  <= (gcnt == 6'd52) ? 6'd0 : gcnt + 6'd1;
            gsel  <= gate && (gcnt == 6'd0);
            big   <= e[16] ? (e[15:13] != 3'b111) : (e[15:13] != 3'b000);
            d     <= (cancel_en && !gsel) ? mag : 6'd0;
            sgn   <= pos;
            csel  <= ~e[16];
            cselb <= e[16];
        end
    end
endmodule
