// kc_segq: the segmented quantizer (SQ), the modulator of CTRL's sq mode (kiloclock-fracn modulator path).
//
// Source: the reference dissertation's Chapter 2, "A Digital Quantizer with Shaped Quantization Noise that
// Remains Well Behaved after Non-linear Distortion": Section II (segmented quantization), Section III
// (Properties 1 to 3, the conditions for tone-free sequences), Section IV (the state and sequence matrices
// A_o, A_e of equation 115 and S_o, S_e of equation 117, which satisfy Theorems 1 and 2 for h_t = 3 and
// h_s = 5: the running sum t and its powers up to 3, and the quantization noise s and its powers up to 5,
// free of spurious tones).
//
// Topology: K = 16 one-bit quantization blocks d = 0..15 in a chain on the 16-bit fraction x_0 = FRAC
// (0..65535); the integer part never changes a parity below bit 16, so the divide value is
// m = NINT + y with y = x_16 = (x_0 + s) / 2^16, s = sum_d 2^d s_d. Block d:
//   o_d = x_d mod 2 (the parity);
//   t_d[n] = next state drawn from the row t_d[n-1] of A_o (o_d = 1) or A_e (o_d = 0), rows and columns
//            ordered t = -2, -1, 0, 1, 2 (equation 115; the state is a 3-bit two's complement number):
//     A_o:  t=-2: {-1: 3/4, +1: 1/4}      A_e:  t=-2: {-2: 1/4, 0: 3/4}
//           t=-1: {-2: 3/16, 0: 3/4, +2: 1/16}  t=-1: {-1: 5/8, +1: 3/8}
//           t= 0: {-1: 1/2, +1: 1/2}            t= 0: {-2: 1/8, 0: 3/4, +2: 1/8}
//           t=+1: {-2: 1/16, 0: 3/4, +2: 3/16}  t=+1: {-1: 3/8, +1: 5/8}
//           t=+2: {-1: 1/4, +1: 3/4}            t=+2: {0: 3/4, +2: 1/4}
//   s_d[n] = t_d[n] - t_d[n-1] (equation 62), so the sequence matrices S_o, S_e of equation 117 are the same
//            rows written over s = -4..4 (for example S_o's row t=-2: s = +1 w.p. 3/4, s = +3 w.p. 1/4);
//            |s_d| <= 3 (no row of either matrix joins -2 and +2);
//   x_{d+1} = (x_d + s_d) / 2, exact (Property 1: an odd x_d gets an odd s_d, an even one an even s_d,
//            since A_o joins states of opposite parity and A_e states of the same parity).
// Every probability is a multiple of 1/16, so each block draws one uniform 4-bit number r_d a step and
// compares it with the row's cumulative thresholds (nxt_o, nxt_e below).
//
// Ranges (every word 12.8..19.2, NINT 12..19): s in [-3 (2^16 - 1), 3 (2^16 - 1)], so
// y = (x_0 + s) / 2^16 lies in -2..+3 and m = NINT + y in 10..22 (the MASH 1-1: -1..+2, 11..21); N = 10
// only for words below 13 (NINT 12), i.e. at 3.25 GHz or less. The running sum of the quantization noise,
// the divider's accumulated phase error the DAC cancels,
//   E = sum over past steps of (y - FRAC / 2^16) = t / 2^16,  t = sum_d 2^d t_d  (equation 58),
// lies in (-2, +2) VCO periods (|t_d| <= 2: |t| <= 2 (2^16 - 1)), twice the MASH 1-1's (-1, +1). The DAC
// keeps its 6 bits and its full scale doubles by a pulse twice as long (kc_logic's w4 = dout[58]: kc_div
// holds the DAC's en for 4 VCO periods instead of 2), so this block hands the requantizer E / 2, in the
// MASH's form, and kc_requant's arithmetic is unchanged: code = floor(63 E/2 + u), 2/63 VCO period of pump
// charge an LSB, and the same trim calibrates (the DAC's charge a code doubles with E's scale).
//
// How a step is computed (the serial chain o_d -> s_d -> o_{d+1}). With c_d the carry into block d,
// x_d = (x_0 >> d) + c_d (c_0 = 0), so
//   o_d = x_0[d] XOR c_d[0],   c_{d+1} = (x_0[d] + c_d + s_d) / 2,   y = c_16 (x_0 < 2^16),
// and c_d stays in -2..+3 (3-bit two's complement; from c in -2..3, x bit 0..1, s -3..3 the even sum is
// -4..6). Only this 3-bit carry runs along the chain: each block forms, from its own flops (its state,
// its 4 random bits) and its word bit, the next carry for each of the six possible carries in (with
// c = 2h + l: h + q_l, q_l = (x_0[d] + l + s_o) / 2 for o = x_0[d] XOR l), and the chain is one 3-bit
// select a block; the next state is the o = 0 or o = 1 candidate by the carry's bit 0.
//
// Pipeline (the flow's divo constraint, 1000 ps at the slow corner; the chain is serial): the 16 blocks
// in NS = 16 / B = 8 stages of B = 2 blocks, skewed by one step a stage. Stage g holds blocks
// 2g, 2g+1 and, in flops, the carry into it (cst), the word of the sample it works on (wst) and a valid
// bit (vst); stage 0 takes the carry 0 and the word register of kc_logic (wword) itself. The word
// {NINT, FRAC} rides along with its sample, so that m = NINT + y and E = sum (y - FRAC / 2^16) use the
// word of the same sample: a word change while running is exact, taken NS = 8 steps after the MASH
// would take it. After the last stage: y (y_q), the sample's word (word_o) and a valid bit (v_o), all
// flops; then E's two accumulators (below). Why B = 2: a stage's path is its first block's tables
// (from its state and draw flops) and then B selects; ORFS's synthesis of this block alone, timed by
// OpenSTA with the slow corner's libraries at 1000 ps (no wires, the flow's 5% derate and 10 ps
// uncertainty): B = 4, -565 ps (and -1040 ps in a first form whose chain was written as small adds, which
// the synthesis made full adders); B = 2, +145 ps (tables 0.45 ns, two selects 0.2 ns).
// Latency: with the MASH, the third divo fall after pll_en takes the first step and R3 is modulated edge
// 0; here that fall starts the first sample in stage 0, y is valid in y_q after the tenth fall, and the
// eleventh fall presents it: **R11 is modulated edge 0 (E[0] = 0), R0..R10 carry m = NINT and d = 0**.
//
// Valid bits (Property 3: t_d = 0 before the first sample, t_d[n] a function of t_d[n-1], r_d[n],
// o_d[n]): a block's state stays 0 (its reset) until its stage's first valid sample, and y_q is 0 until
// the first valid output, with nint the NINT of the word in effect (the input word) until then, so m = NINT
// there (as the MASH's R0..R2) and E starts at 0 with it. (nint from word_o alone gave m = 0 at R2 when
// divo had not run before the enable: the word flops load only at divo's falls, and the first two fell
// in reset; the logic bench's sq cases start that way.)
//
// E for the requantizer, in the MASH's conventions (kc_mash11): the outputs describe the step that the
// next divo fall takes; e_int, e_res and e are the running sum of all steps before it. Two 18-bit
// accumulators, both flops: T = t (T += 2^16 y - FRAC at each valid output, exact by
// y = (FRAC + s) / 2^16) and G = -t (G += FRAC - 2^16 y). The requantizer's form of E/2 comes straight
// from G's flops, E/2 = e_int - e_res / 65536 with e_int = G[17] (t > 0) and e_res = G[16:1]: that is
// ceil(t/2) / 65536, t/2 rounded up by at most 2^-17 VCO period (63 x 2^-17 = 0.0005 LSB, against the
// dither's 1/256 LSB), and e_int = 1 only with e_res in 1..65535, as the MASH's. e = T[17:1] = floor(t/2),
// signed 17-bit, E/2 in 2^-16 VCO periods, for csel (= t >= 0, E >= 0, exactly) and big (|E/2| >= 1/8).
//
// Random bits: one seeded 127-bit Fibonacci LFSR, x^127 + x^30 + 1 (irreducible, hence maximal length:
// 2^127 - 1 is prime; checked by x^(2^127) = x modulo it), stepped 64 times a clock: the 64 new bits are
// lfsr[63:0], each the XOR of two bits of the old state (s_new[i] = s[33+i] ^ s[63+i]), so no XOR feeds
// another. Block d takes r_d[i] = lfsr[d + 16 i], i = 0..3: 64 fresh bits a step, each bit given to one
// block only (no random bit shared between blocks). Why one long LFSR and this assignment: any 127
// consecutive bits of the sequence are linearly independent, so the 64 draws of one step are jointly
// uniform (and those of two steps but for one relation). The recurrence's three-term relation
// a[i+127] = a[i+30] ^ a[i] and its squares (x^254 + x^60 + 1, x^508 + x^120 + 1) join, with the interleaved
// assignment, three different blocks at different steps; the 8th power joins two bits of one block 3.75
// steps apart (with a third block's), and the 16th (a[i+2032] = a[i+480] ^ a[i], the stride-16
// subsequence a block reads) three bits of one block 7.5 and 32 steps apart, further than the matrices'
// mixing (a few steps). The contiguous assignment (lfsr[4d+3:4d]) or the trinomial x^127 + x^63 + 1 would
// have tied a block's bit to its own neighbour one step earlier (a software model of the quantizer with
// x^127 + x^63 + 1 and the interleave: the transition counts' z-scores spread twice as wide as binomial,
// mean z^2 2.0; this generator 1.0, as a 64-bit Mersenne twister's). One generator of 127 flops against 16
// of at least 8 bits each (128 flops, and a short period each). Reset: the seed SEED (nonzero; a nonzero
// state never steps to zero).
//
// Power: kc_logic holds this block in reset while sq = 0 and gates its clock off (kc_icg u_sq_cg, en = sq; the
// issue "A clock an SoC can plug in"), so in the MASH mode its flops neither toggle nor take divo's edges. In the
// stock flow CTS leaves the gated tree's latency unbalanced (flow/config.mk CTS_ARGS -no_insertion_delay): this
// block's flops take divo about 0.2 ns after the ungated ones, which its paths into kc_logic's m_q and the
// requantizer absorb; before, with CTS balancing the latency, a gate here put delay buffers (92 ps) in front of
// divo's ungated tree, which the outputs launched on divo's fall (m, d, sgn, csel: half a period to the
// divider's rise) could not spare (failure note "The segmented quantizer's clock gate delayed divo's tree by
// 92 ps"). The word flops (no reset) keep a stale word while gated and load the word in effect at the reset's
// falls after EN rises (kc_logic's block "divider domain: modulator path").
// Reset (asynchronous, active low): states, carries, valid bits, y, the accumulators to 0, the LFSR to
// SEED. The word flops have no reset: while rst_n = 0 they load the word at every fall (as kc_mash11's
// a1n), so the first valid sample's word is there when the valid bits rise.
// Checks: tests/logic/tb_kc_segq.cpp (the matrices' transition and sequence frequencies per block and
// parity, the exact arithmetic of every sample, the output's mean against the word, the ranges, t_d = 0
// at the first sample, the blocks' draws distinct).
module kc_segq #(
    parameter logic [126:0] SEED = 127'h5741_133A_121E_4F14_AD8A_8A93_0C00_41F4
) (
    input  logic               clk,     // divo, falling edge
    input  logic               rst_n,
    input  logic        [20:0] word,    // {NINT, FRAC} in effect (kc_logic's word register, flops)
    output logic signed [2:0]  y,       // the output of the step the next fall takes, -2..+3 (0 until valid)
    output logic        [4:0]  nint,    // that step's NINT (the word that rode along with it)
    output logic signed [16:0] e,       // floor(t/2): E/2 in 2^-16 VCO periods (csel, big)
    output logic               e_int,   // E/2 = e_int - e_res / 65536 (ceil(t/2)), two flops
    output logic        [15:0] e_res
);
    localparam int K  = 16;      // blocks (fraction bits)
    localparam int B  = 2;       // blocks a pipeline stage (header: the chain's timing)
    localparam int NS = K / B;   // stages

    // A_o (o = 1): the next state from state t and the uniform 4-bit r (cumulative thresholds in 1/16)
    function automatic logic [2:0] nxt_o(input logic [2:0] t, input logic [3:0] r);
        case (t)
            3'b110:  nxt_o = (r < 4'd12) ? 3'b111 : 3'b001;                           // -2: -1 3/4, +1 1/4
            3'b111:  nxt_o = (r < 4'd3) ? 3'b110 : ((r < 4'd15) ? 3'b000 : 3'b010);  // -1: -2 3/16, 0 3/4, +2 1/16
            3'b001:  nxt_o = (r < 4'd1) ? 3'b110 : ((r < 4'd13) ? 3'b000 : 3'b010);  // +1: -2 1/16, 0 3/4, +2 3/16
            3'b010:  nxt_o = (r < 4'd4) ? 3'b111 : 3'b001;                           // +2: -1 1/4, +1 3/4
            default: nxt_o = (r < 4'd8) ? 3'b111 : 3'b001;                           //  0: -1 1/2, +1 1/2 (and the unreachable codes)
        endcase
    endfunction
    // A_e (o = 0)
    function automatic logic [2:0] nxt_e(input logic [2:0] t, input logic [3:0] r);
        case (t)
            3'b110:  nxt_e = (r < 4'd4) ? 3'b110 : 3'b000;                           // -2: -2 1/4, 0 3/4
            3'b111:  nxt_e = (r < 4'd10) ? 3'b111 : 3'b001;                          // -1: -1 5/8, +1 3/8
            3'b001:  nxt_e = (r < 4'd6) ? 3'b111 : 3'b001;                           // +1: -1 3/8, +1 5/8
            3'b010:  nxt_e = (r < 4'd12) ? 3'b000 : 3'b010;                          // +2: 0 3/4, +2 1/4
            default: nxt_e = (r < 4'd2) ? 3'b110 : ((r < 4'd14) ? 3'b000 : 3'b010);  //  0: -2 1/8, 0 3/4, +2 1/8 (and the unreachable codes)
        endcase
    endfunction

    // The carry tables (header, "How a step is computed"), as tables of constants so that synthesis
    // forms no adder on the chain: A = s_e / 2 (o = 0, s even: -1..1) and B = (1 + s_o) / 2 (o = 1, s odd:
    // -1..2) from the state t and the draw r, by the same thresholds as nxt_e and nxt_o
    function automatic logic [2:0] a_of(input logic [2:0] t, input logic [3:0] r);
        case (t)
            3'b110:  a_of = (r < 4'd4) ? 3'b000 : 3'b001;                           // -2 -> -2 / 0
            3'b111:  a_of = (r < 4'd10) ? 3'b000 : 3'b001;                          // -1 -> -1 / +1
            3'b001:  a_of = (r < 4'd6) ? 3'b111 : 3'b000;                           // +1 -> -1 / +1
            3'b010:  a_of = (r < 4'd12) ? 3'b111 : 3'b000;                          // +2 ->  0 / +2
            default: a_of = (r < 4'd2) ? 3'b111 : ((r < 4'd14) ? 3'b000 : 3'b001);  //  0 -> -2 / 0 / +2
        endcase
    endfunction
    function automatic logic [2:0] b_of(input logic [2:0] t, input logic [3:0] r);
        case (t)
            3'b110:  b_of = (r < 4'd12) ? 3'b001 : 3'b010;                          // -2 -> -1 / +1
            3'b111:  b_of = (r < 4'd3) ? 3'b000 : ((r < 4'd15) ? 3'b001 : 3'b010);  // -1 -> -2 / 0 / +2
            3'b001:  b_of = (r < 4'd1) ? 3'b111 : ((r < 4'd13) ? 3'b000 : 3'b001);  // +1 -> -2 / 0 / +2
            3'b010:  b_of = (r < 4'd4) ? 3'b111 : 3'b000;                           // +2 -> -1 / +1
            default: b_of = (r < 4'd8) ? 3'b000 : 3'b001;                           //  0 -> -1 / +1
        endcase
    endfunction
    // {v + 1, v, v - 1} for v in -1..2 (3-bit two's complement each), by a table
    function automatic logic [8:0] fam(input logic [2:0] v);
        case (v)
            3'b111:  fam = {3'b000, 3'b111, 3'b110};  // -1: 0, -1, -2
            3'b000:  fam = {3'b001, 3'b000, 3'b111};  //  0: 1, 0, -1
            3'b001:  fam = {3'b010, 3'b001, 3'b000};  //  1: 2, 1, 0
            default: fam = {3'b011, 3'b010, 3'b001};  //  2: 3, 2, 1
        endcase
    endfunction

    // ---------------- random bits ----------------
    logic [126:0] lfsr;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) lfsr <= SEED;
        else        lfsr <= {lfsr[62:0], lfsr[126:63] ^ lfsr[96:33]};  // 64 steps of x^127 + x^30 + 1 (header)
    end

    // ---------------- the blocks and the pipeline ----------------
    logic [K-1:0][2:0]  t_q;            // block states, two's complement -2..2
    logic [NS-1:1][2:0] cst;            // the carry into stage g (a flop), g = 1..NS-1
    logic [NS-1:1][20:0] wst;           // the word of stage g's sample (a flop), g = 1..NS-1
    logic [NS-1:1]      vst;            // stage g's sample is valid
    logic [K:1][2:0]    cc;             // the carry out of block d - 1 (into block d; a stage's first takes cst)
    logic [K-1:0][2:0]  t_nx;           // each block's next state
    logic [20:0]        word_o /*verilator public_flat_rd*/;  // the word of y_q's sample (the model reads it)
    logic               v_o /*verilator public_flat_rd*/;  // y_q's sample is valid (the model reads it)
    logic signed [2:0]  y_q;

    genvar d;
    generate
        for (d = 0; d < K; d++) begin : blk
            localparam int G = d / B;
            logic        xb, vld;
            logic [2:0]  cin;
            logic [3:0]  r;
            logic [2:0]  tn0, tn1;
            assign r = {lfsr[d + 48], lfsr[d + 32], lfsr[d + 16], lfsr[d]};
            if (G == 0) begin : st0
                assign xb  = word[d];
                assign vld = 1'b1;
            end else begin : stg
                assign xb  = wst[G][d];
                assign vld = vst[G];
            end
            if (d == 0) begin : c0
                assign cin = 3'd0;
            end else if (d % B == 0) begin : cs
                assign cin = cst[G];
            end else begin : cn
                assign cin = cc[d];
            end
            assign tn0 = nxt_e(t_q[d], r);
            assign tn1 = nxt_o(t_q[d], r);
            // the next carry for each carry in c: with c = 2h + l (l = c[0], h = c >>> 1 in -1..1),
            // c_next = h + q_l, q_l = (xb + l + s_o) / 2 for o = xb ^ l: q_0 = A, q_1 = B for xb = 0 and
            // q_0 = B, q_1 = A + 1 for xb = 1 (A, B above); the families {q_l + 1, q_l, q_l - 1} come from
            // this block's flops and word bit, and the carry in selects (l by c[0], then h by c[2:1]: 11 is
            // -1, 00 is 0, 01 is +1; the code 10, c = -4 or -3, is never reached and takes h = -1's value)
            logic [2:0] av, bv, a1v;
            logic [8:0] fa, fb, fa1, f0, f1;
            logic [2:0] wm, w0, wp;
            assign av  = a_of(t_q[d], r);
            assign bv  = b_of(t_q[d], r);
            assign a1v = (av == 3'b111) ? 3'b000 : ((av == 3'b000) ? 3'b001 : 3'b010);  // A + 1, by a table
            assign fa  = fam(av);
            assign fb  = fam(bv);
            assign fa1 = fam(a1v);
            assign f0  = xb ? fb : fa;   // l = 0
            assign f1  = xb ? fa1 : fb;  // l = 1
            assign wm  = cin[0] ? f1[2:0] : f0[2:0];
            assign w0  = cin[0] ? f1[5:3] : f0[5:3];
            assign wp  = cin[0] ? f1[8:6] : f0[8:6];
            assign cc[d+1] = cin[2] ? wm : (cin[1] ? wp : w0);
            assign t_nx[d] = (xb ^ cin[0]) ? tn1 : tn0;
            always_ff @(negedge clk or negedge rst_n) begin
                if (!rst_n)   t_q[d] <= 3'd0;
                else if (vld) t_q[d] <= t_nx[d];
            end
        end
    endgenerate

    // stage registers: carry, word, valid
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cst <= '0;
            vst <= '0;
            y_q <= 3'sd0;
            v_o <= 1'b0;
        end else begin
            vst[1] <= 1'b1;
            for (int g = 2; g < NS; g++) vst[g] <= vst[g - 1];
            for (int g = 1; g < NS; g++) cst[g] <= cc[g * B];
            y_q <= vst[NS - 1] ? signed'(cc[K]) : 3'sd0;
            v_o <= vst[NS - 1];
        end
    end
    // the word rides along (no reset: in reset every stage loads the word in effect, header)
    logic [NS-1:2][20:0] wst_d;
    logic [20:0]         wo_d;
    for (genvar g = 2; g < NS; g++) begin : wmux
        assign wst_d[g] = rst_n ? wst[g - 1] : word;
    end
    assign wo_d = rst_n ? wst[NS - 1] : word;
    always_ff @(negedge clk) begin
        wst[1] <= word;
        for (int g = 2; g < NS; g++) wst[g] <= wst_d[g];
        word_o <= wo_d;
    end

    // ---------------- E: the accumulators T = t and G = -t (18-bit, header) ----------------
    logic [17:0] tacc, gacc, tsum, gsum;
    logic [15:0] frac_o;
    logic [1:0]  yl;
    /* verilator lint_off UNUSEDSIGNAL */  // the adders' carries out: the sums are modulo 2^18 (|t| < 2^17)
    logic        tco, gco;
    /* verilator lint_on UNUSEDSIGNAL */
    assign frac_o = word_o[15:0];
    assign yl     = y_q[1:0];  // 2^16 y modulo 2^18
    // T + 2^16 y - FRAC = T + {y - 1, ~FRAC} + 1 (modulo 2^18)
    kc_add #(.W(18)) u_tadd (
        .a   (tacc),
        .b   ({yl - 2'd1, ~frac_o}),
        .cin (1'b1),
        .s   (tsum),
        .cout(tco)
    );
    // G + FRAC - 2^16 y = G + {-y, FRAC} (modulo 2^18)
    kc_add #(.W(18)) u_gadd (
        .a   (gacc),
        .b   ({2'd0 - yl, frac_o}),
        .cin (1'b0),
        .s   (gsum),
        .cout(gco)
    );
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tacc <= 18'd0;
            gacc <= 18'd0;
        end else if (v_o) begin
            tacc <= tsum;
            gacc <= gsum;
        end
    end

    assign y     = y_q;
    // until the first valid output, the NINT of the word in effect (y_q = 0 there: m = NINT, whether or not the
    // divider ran before the enable to fill the word flops)
    assign nint  = v_o ? word_o[20:16] : word[20:16];
    assign e     = tacc[17:1];
    assign e_int = gacc[17];
    assign e_res = gacc[16:1];
endmodule
