// kc_logic: top of the kiloclock-fracn logic, modulator path (this issue).
//
// One input vector and one output vector, because ngspice's d_cosim (through vlnggen) flattens
// ports in an order of its own; see logic/README.md for the bit map and the d_cosim bit order.
//   din[0]      clk        divider output divo; every flop runs on its FALLING edge
//   din[1]      rst_n      asynchronous active-low reset (released through a 2-flop synchroniser)
//   din[2]      cmp_q      clocked comparator output (registered, unused in this issue)
//   din[6:3]    band_preset
//   din[11:7]   trim_preset
//   din[16:12]  nint       integer part of the divide value (1..29, so that nint-1..nint+2 fits)
//   din[32:17]  frac       fraction word, x = frac / 65536
//   din[33]     cancel_en  1: DAC cancels the quantization error; 0: d = 0
//   dout[4:0]   m          divide value for the divider (captured on divo's rising edge)
//   dout[10:5]  d          DAC magnitude
//   dout[11]    sgn        1: DAC sinks (E > 0, late divider edge)
//   dout[12]    csel       1: E >= 0, pump and DAC into filter half a
//   dout[13]    cselb      !csel
//   dout[17:14] band       band_preset, passed through
//   dout[22:18] trim       trim_preset, passed through
// Timing: the divider captures m on divo's rising edge k; m sets the length N_k of the interval
// from edge k to k+1. After the falling edge that follows edge k the logic presents
// m = N_{k+1} = nint + y and the DAC code, sgn and csel for edge k+1, computed from
// E[k+1] = sum over j <= k of (N_j - nint - x). All outputs change only just after a falling edge.
// m is the registered MASH output y_q added to the static configuration input nint (so that
// m = nint holds at once while reset is low, before any clock edge); the adder output settles
// right after the falling edge, far from the next rising edge.
// Reset: rst_n low clears the synchroniser at once (asynchronously); accumulators, E, LFSR go to
// fixed states, y_q = 0 (m = nint), d = 0. After rst_n rises, the internal reset lifts with the
// second falling edge, and the third falling edge takes the first MASH step: counting R0 as the
// first rising edge after rst_n rises, R0..R2 carry m = nint, d = 0; R3 is modulated edge 0
// (E[0] = 0). band and trim are the static presets passed straight through (this issue has no band
// search or calibration), so they hold from power-up and through reset.
module kc_logic (
    input  wire [33:0] din,
    output wire [22:0] dout
);
    wire        clk         = din[0];
    wire        rst_n       = din[1];
    wire        cmp_q       = din[2];
    wire [3:0]  band_preset = din[6:3];
    wire [4:0]  trim_preset = din[11:7];
    wire [4:0]  nint        = din[16:12];
    wire [15:0] frac        = din[32:17];
    wire        cancel_en   = din[33];

    // Reset synchroniser: asserts asynchronously, releases on the falling edge.
    logic [1:0] rsync;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) rsync <= 2'b00;
        else        rsync <= {rsync[0], 1'b1};
    end
    wire rst_int_n = rsync[1];

    // Comparator sample (for the gain calibration of a later issue).
    /* verilator lint_off UNUSEDSIGNAL */
    logic cmp_r;  // kept for the gain calibration; synthesis removes it until then
    /* verilator lint_on UNUSEDSIGNAL */
    always_ff @(negedge clk or negedge rst_int_n) begin
        if (!rst_int_n) cmp_r <= 1'b0;
        else            cmp_r <= cmp_q;
    end

    // Modulator.
    logic signed [2:0]  y_nx;
    logic signed [16:0] e_nx;
    kc_mash11 u_mash (
        .clk  (clk),
        .rst_n(rst_int_n),
        .x    (frac),
        .y_nx (y_nx),
        .e_nx (e_nx)
    );

    logic signed [2:0] y_q;
    always_ff @(negedge clk or negedge rst_int_n) begin
        if (!rst_int_n) y_q <= 3'sd0;
        else            y_q <= y_nx;
    end

    // DAC code for the same edge.
    logic [5:0] d;
    logic       sgn, csel, cselb;
    kc_requant u_rq (
        .clk      (clk),
        .rst_n    (rst_int_n),
        .e        (e_nx),
        .cancel_en(cancel_en),
        .d        (d),
        .sgn      (sgn),
        .csel     (csel),
        .cselb    (cselb)
    );

    // Band and trim: the static presets, passed straight through, so the ring and the DAC hold their
    // preset codes from power-up, before the divider gives its first edge (a registered copy gave the ring
    // band 0 until the first falling edge of divo: docs/failures/logic-band-late-at-power-up.md). The band
    // search and the gain calibration (next issue) take these outputs over.
    wire [3:0] band = band_preset;
    wire [4:0] trim = trim_preset;

    wire [4:0] m = nint + {{2{y_q[2]}}, y_q};

    assign dout = {trim, band, cselb, csel, sgn, d, m};
endmodule
