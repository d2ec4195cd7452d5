// kc_requant: dithered requantizer of the accumulated quantization error E to the 6-bit DAC.
//
// In:  e (signed, 2^-16 VCO period a unit, |E| < 1) for the divider edge that the next falling
//      edge of clk sets up; cancel_en.
// Out (registered on the FALLING edge of clk, so stable around divo's rising edge):
//   d[5:0] DAC magnitude, sgn, csel, cselb.
// Arithmetic: v = 63*E (full scale 63 LSB = one VCO period of pump charge), plus an 8-bit dither
// u in [0, 1) LSB placed just below the integer cut (bits 15:8 of the 16 fraction bits), then
// floor. floor(v + u) with u uniform is unbiased (mean error within 1/256 LSB), and the error
// is white instead of a deterministic pattern correlated with E. Saturated to -63..+63 (with
// |E| < 1 it cannot exceed 63; the clamp is a guard).
// Sign convention (docs/conventions.md): E > 0 is a late divider edge, which makes an up pulse
// that sources pump charge; the DAC must then SINK, and sgn = 1 means the DAC sinks. So
// sgn = 1 when the code is > 0 (only possible when E > 0), d = |code|.
// csel = 1 when E >= 0 (correlation sign of this edge's error), cselb = !csel; they go with the
// same edge's DAC code. cancel_en = 0 forces d = 0 (csel, sgn still follow E).
// Dither: 31-bit Fibonacci LFSR, x^31 + x^28 + 1, advanced 8 steps per clock so each clock gets
// 8 fresh bits; the zero-detect term makes it a de Bruijn sequence (2^31 states, including
// all-zero), so it cannot lock up even without reset and every 8-bit word is equally likely.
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
    input  logic signed [16:0] e,
    input  logic               cancel_en,
    input  logic               gate,
    output logic        [5:0]  d,
    output logic               sgn,
    output logic               csel,
    output logic               cselb,
    output logic               big
);
    localparam logic [30:0] SEED = 31'h2B5C_93A1;

    logic [30:0] lfsr;

    function automatic [30:0] lfsr_step8(input [30:0] s);
        reg [30:0] t;
        integer    i;
        begin
            t = s;
            for (i = 0; i < 8; i = i + 1)
                t = {t[29:0], t[30] ^ t[27] ^ (t[29:0] == 30'd0)};
            lfsr_step8 = t;
        end
    endfunction

    logic        [7:0]  u;
    /* verilator lint_off UNUSEDSIGNAL */  // w[15:0]: below the cut; qn[7:6]: |q| <= 63
    logic signed [23:0] v, w;
    logic signed [7:0]  q;
    logic signed [7:0]  qs;
    logic signed [7:0]  qn;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        [5:0]  mag;
    logic               gsel;
    logic        [5:0]  gcnt;

    assign u   = lfsr[7:0];
    assign v   = ({{7{e[16]}}, e} <<< 6) - {{7{e[16]}}, e};  // 63*E, 16 fraction bits
    assign w   = v + $signed({8'd0, u, 8'd0});      // dither just below the integer cut
    assign q   = w[23:16];                          // floor (arithmetic shift by 16)
    assign qs  = (q > 8'sd63) ? 8'sd63 : ((q < -8'sd63) ? -8'sd63 : q);
    assign qn  = -qs;
    assign mag = qs[7] ? qn[5:0] : qs[5:0];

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
            sgn   <= (qs > 8'sd0);
            csel  <= ~e[16];
            cselb <= e[16];
        end
    end
endmodule
