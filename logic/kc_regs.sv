// kc_regs: the register block of kiloclock-fracn (cfg_clk domain).
//
// Eight 16-bit registers, written on cfg_clk's rising edge when we = 1. pll_en is synchronised into
// the cfg_clk domain by a 2-flop synchroniser (en_s). While en_s = 0 every write is taken. While
// en_s = 1 (from the second cfg_clk edge after pll_en rises until the second edge after it falls):
//   - a write to FRAC (addr 0) goes into the staging register frac_stg only (every FRAC write also
//     loads frac_stg, so after an idle write it equals FRAC);
//   - a write to NINT (addr 1) COMMITS the word {wdata[4:0], frac_stg}: NINT and FRAC take it at
//     once and the request toggle wreq flips (a two-register change never shows an intermediate
//     word). The commit is refused (nothing changes, the staged FRAC stays staged) when the new word
//     is outside 12.8..19.2 (N_MIN..N_MAX, the same bounds as cfg_err) or while the previous change
//     is still in flight (wreq != the synchronised acknowledge toggle wack). A refused commit does
//     NOT raise cfg_err (that would reset the loop) and there is no status pin for it: dout keeps
//     its width and bit map; software reads the effect from the loop (state back to SETTLE, m);
//   - a write to any other address is ignored.
// The word change handshake (kc_logic, logic/README.md "Clock-domain crossings"): wreq (a flop
// here) is synchronised into the divider domain, which loads the word into its own registers and
// passes the toggle to the reference domain (the sequencer), whose toggle comes back as wack through
// u_ack_sync (2 flops on cfg_clk rising). wreq is cleared while en_s = 0 (both other domains are then
// in reset and their toggles are 0). FRAC and NINT are stable from a commit until its acknowledge
// (a second commit is refused meanwhile), so the other domains may sample them then; otherwise they
// change only while pll_en = 0, when the divider and reference domains are held in reset (quasi-
// static), and those domains leave reset only through their own 2-flop synchronisers of pll_en.
// rst_n (asynchronous, active low) loads every reset value.
//
//   0 FRAC[15:0]                                       reset 26214 (x = 0.4)
//   1 NINT[4:0]                                        reset 16 (N = 16.4 with FRAC's reset)
//   2 CTRL [0] cancel_en [1] cal_en [2] manual [3] band_ovr_en [4] trim_ovr_en [5] os_ovr_en
//                                                      reset 1, 1, 0, 0, 0, 0
//   3 OVR  [3:0] band_ovr [8:4] trim_ovr [14:9] os_ovr (two's complement, -32..31; -32 acts as -31)
//                                                      reset 8, 16, 0
//   4 SEQ  [3:0] settle_lg [7:4] bwin_lg [11:8] bwait_lg [15:12] lockk_lg
//   5 LD   [3:0] lolwin_lg [7:4] lol_bad [11:8] oslen_lg [15:12] dump_lg
//   6 CAL  [3:0] win0_lg [7:4] wint_lg [11:8] fail_n [12] os_refresh [13] maj3 [14] vote
//   7 SEQ2 [3:0] close_lg [6:4] step0_lg
// A field named *_lg is a base-2 logarithm: the count is 2^field reference periods. The reset
// values of registers 4..7 are the design's numbers, all in the localparam block below; what each
// one does is in logic/README.md (registers) and in the module that uses it.
//
// cfg_err = 1 (and the sequencer stays idle: both domains held in reset, m = clamp(NINT) with
// d = 0, hold = 0, eq = 0) when
//   - the word N = NINT + FRAC/65536 is outside 12.8..19.2: in units of 2^-16, below 838860
//     (floor(12.8 * 65536)) or above 1258292 (ceil(19.2 * 65536)), so 12.8 and 19.2 rounded
//     either way are accepted; this also bounds NINT to 12..19, so m = NINT-1..NINT+2 stays in the
//     divider's 11..21;
//   - lol_bad = 0 or fail_n = 0 (a loss or a failure would be declared with no evidence);
//   - bwin_lg > 14 (the band counter is 16 bits and a divider at up to twice the reference would
//     wrap it) or step0_lg > 4 (a first step beyond 16 leaves the 5-bit trim).
// nint_c is NINT clamped to 12..19: what m carries while idle (equal to NINT for any good word).
module kc_regs (
    input  logic        cfg_clk,
    input  logic        rst_n,
    input  logic        pll_en,
    input  logic        we,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        wack,     // word change acknowledge toggle (reference domain), asynchronous
    output logic        wreq,     // word change request toggle (flop, cfg_clk domain)
    output logic [15:0] frac,
    output logic [4:0]  nint_c,
    output logic        cancel_en,
    output logic        cal_en,
    output logic        manual,
    output logic        band_ovr_en,
    output logic        trim_ovr_en,
    output logic        os_ovr_en,
    output logic [3:0]  band_ovr,
    output logic [4:0]  trim_ovr,
    output logic [5:0]  os_ovr,
    output logic [3:0]  settle_lg,
    output logic [3:0]  bwin_lg,
    output logic [3:0]  bwait_lg,
    output logic [3:0]  lockk_lg,
    output logic [3:0]  lolwin_lg,
    output logic [3:0]  lol_bad,
    output logic [3:0]  oslen_lg,
    output logic [3:0]  dump_lg,
    output logic [3:0]  win0_lg,
    output logic [3:0]  wint_lg,
    output logic [3:0]  fail_n,
    output logic        os_refresh,
    output logic        maj3,
    output logic        vote,
    output logic [3:0]  close_lg,
    output logic [2:0]  step0_lg,
    output logic        cfg_err
);
    // ---- Reset values: the design's numbers (one place) ----
    localparam logic [15:0] FRAC_RST   = 16'd26214;  // x = 0.4
    localparam logic [4:0]  NINT_RST   = 5'd16;      // N = 16.4, 4.1 GHz
    localparam logic [5:0]  CTRL_RST   = 6'b00_0011; // cancel_en = 1, cal_en = 1, the rest 0
    localparam logic [3:0]  BAND_RST   = 4'd8;       // band override / start band
    localparam logic [4:0]  TRIM_RST   = 5'd16;      // nominal DAC gain
    localparam logic [5:0]  OS_RST     = 6'd0;       // comparator offset trim
    localparam logic [3:0]  SETTLE_LG  = 4'd8;       // 256 periods (1.02 us): bias and vmid settle, hold = 1
    localparam logic [3:0]  BWIN_LG    = 4'd6;       // 64-period band count window (1.6% a count)
    localparam logic [3:0]  BWAIT_LG   = 4'd3;       // 8 periods after each band change
    localparam logic [3:0]  LOCKK_LG   = 4'd8;       // lock after 256 good periods in a row
    localparam logic [3:0]  LOLWIN_LG  = 4'd6;       // loss-of-lock block: 64 periods
    localparam logic [3:0]  LOL_BAD    = 4'd4;       // loss when 4 bad periods fall in one block
    localparam logic [3:0]  OSLEN_LG   = 4'd8;       // offset trim: 256 periods of steps (128 steps, the last 64 averaged)
    localparam logic [3:0]  DUMP_LG    = 4'd4;       // dump (eq = 1) 16 periods
    localparam logic [3:0]  WIN0_LG    = 4'd7;       // search windows 128 periods; tracking from 256, reach tests 512
    localparam logic [3:0]  WINT_LG    = 4'd11;      // tracking windows double from 256 up to 2048 periods
    localparam logic [3:0]  FAIL_N     = 4'd2;       // cal_fail after 2 failed reach tests in a row (kc_gaincal)
    localparam logic        OSREF_RST  = 1'b1;       // the offset trim again after every 16 tracking windows: on
    localparam logic        MAJ3_RST   = 1'b1;       // majority of 3 decisions at a window's end (vote = 0)
    localparam logic        VOTE_RST   = 1'b1;       // decision: vote over the window's last quarter
    localparam logic [3:0]  CLOSE_LG   = 4'd12;      // no lock within 4096 periods (16.4 us): search again
    localparam logic [2:0]  STEP0_LG   = 3'd3;       // binary search steps 8, 4, 2, 1

    localparam logic [20:0] N_MIN = 21'd838860;   // floor(12.8 * 65536)
    localparam logic [20:0] N_MAX = 21'd1258292;  // ceil(19.2 * 65536)
    function automatic logic word_ok(input logic [20:0] w);  // 12.8 <= N <= 19.2
        return (w >= N_MIN) && (w <= N_MAX);
    endfunction

    logic en_s;
    kc_sync #(.W(1), .FALL(1'b0)) u_en_sync (
        .clk  (cfg_clk),
        .rst_n(rst_n),
        .d    (pll_en),
        .q    (en_s)
    );

    // ---- the word change while running: staging, commit, request/acknowledge toggles ----
    logic [15:0] frac_stg;
    logic        ack_s;
    kc_sync #(.W(1), .FALL(1'b0)) u_ack_sync (
        .clk  (cfg_clk),
        .rst_n(rst_n),
        .d    (wack),
        .q    (ack_s)
    );
    logic [20:0] word_new;
    logic        busy, new_ok, commit;
    assign word_new = {wdata[4:0], frac_stg};
    assign busy     = wreq ^ ack_s;  // a change in flight
    assign new_ok   = word_ok(word_new);
    assign commit   = we && en_s && (addr == 3'd1) && !busy && new_ok;

    always_ff @(posedge cfg_clk or negedge rst_n) begin
        if (!rst_n) begin
            frac_stg <= FRAC_RST;
            wreq     <= 1'b0;
        end else begin
            if (we && addr == 3'd0) frac_stg <= wdata;
            if (!en_s)       wreq <= 1'b0;
            else if (commit) wreq <= ~wreq;
        end
    end

    logic [4:0]  nint;
    logic [5:0]  ctrl;
    logic [14:0] ovr;
    logic [15:0] r4, r5, r6;
    logic [6:0]  r7;

    always_ff @(posedge cfg_clk or negedge rst_n) begin
        if (!rst_n) begin
            frac <= FRAC_RST;
            nint <= NINT_RST;
            ctrl <= CTRL_RST;
            ovr  <= {OS_RST, TRIM_RST, BAND_RST};
            r4   <= {LOCKK_LG, BWAIT_LG, BWIN_LG, SETTLE_LG};
            r5   <= {DUMP_LG, OSLEN_LG, LOL_BAD, LOLWIN_LG};
            r6   <= {1'b0, VOTE_RST, MAJ3_RST, OSREF_RST, FAIL_N, WINT_LG, WIN0_LG};
            r7   <= {STEP0_LG, CLOSE_LG};
        end else if (we && !en_s) begin
            case (addr)
                3'd0: frac <= wdata;
                3'd1: nint <= wdata[4:0];
                3'd2: ctrl <= wdata[5:0];
                3'd3: ovr  <= wdata[14:0];
                3'd4: r4   <= wdata;
                3'd5: r5   <= wdata;
                3'd6: r6   <= wdata;
                default: r7 <= wdata[6:0];
            endcase
        end else if (commit) begin
            frac <= frac_stg;
            nint <= wdata[4:0];
        end
    end

    assign cancel_en   = ctrl[0];
    assign cal_en      = ctrl[1];
    assign manual      = ctrl[2];
    assign band_ovr_en = ctrl[3];
    assign trim_ovr_en = ctrl[4];
    assign os_ovr_en   = ctrl[5];
    assign band_ovr    = ovr[3:0];
    assign trim_ovr    = ovr[8:4];
    assign os_ovr      = ovr[14:9];
    assign settle_lg   = r4[3:0];
    assign bwin_lg     = r4[7:4];
    assign bwait_lg    = r4[11:8];
    assign lockk_lg    = r4[15:12];
    assign lolwin_lg   = r5[3:0];
    assign lol_bad     = r5[7:4];
    assign oslen_lg    = r5[11:8];
    assign dump_lg     = r5[15:12];
    assign win0_lg     = r6[3:0];
    assign wint_lg     = r6[7:4];
    assign fail_n      = r6[11:8];
    assign os_refresh  = r6[12];
    assign maj3        = r6[13];
    assign vote        = r6[14];
    assign close_lg    = r7[3:0];
    assign step0_lg    = r7[6:4];

    /* verilator lint_off UNUSEDSIGNAL */
    logic r6_spare;  // r6[15]: reserved, stored, unused
    /* verilator lint_on UNUSEDSIGNAL */
    assign r6_spare = r6[15];

    logic [20:0] word;
    assign word   = {nint, frac};
    assign nint_c = (nint < 5'd12) ? 5'd12 : ((nint > 5'd19) ? 5'd19 : nint);
    assign cfg_err = !word_ok(word) || (lol_bad == 4'd0) || (fail_n == 4'd0) ||
                     (bwin_lg > 4'd14) || (step0_lg > 3'd4);
endmodule
