// kc_regs: the register block of kiloclock-fracn (cfg_clk domain). The map, reset values and the order of
// operations are in docs/registers.md ("kiloclock-fracn: the register block"); logic/README.md has the
// crossings.
//
// Sixteen addresses (cfg_addr 4 bits), 16-bit data, written on cfg_clk's rising edge when we = 1, read
// through rdata, a flop loaded at every rising edge of cfg_clk with the register at addr (data valid
// after the edge that samples the address; reads have no side effect).
//
// The enable is a register bit, EN (address 8), a flop of this domain. It orders the enable with the
// writes: a write lands at an edge at which EN was 0 before the edge, and the divider and reference
// domains leave reset only through their own 2-flop synchronisers of en_n = rst_n & pll_en & EN
// (kc_logic), at least two of their clock edges after EN rises. So every configuration field changes
// only while both other domains are held in reset (the premise of the cfg_clk false path), whatever
// the rate of cfg_clk and whatever the asynchronous pin pll_en does: pll_en stays a hardware enable
// (both are needed to run) but no longer gates the writes, so its metastability in this domain touches
// nothing but the word change's en_s (below). Disable: EN = 0 clears both domains at once through the
// same en_n (asynchronously); the next write lands one cfg_clk period later.
//
// Writes while EN = 1:
//   - EN (8) is always written (the disable, and the output enable's oe_off and oe_on);
//   - STAT (9) is always written: write one to clear its sticky flags lol_f [0], werr [1], cerr [2];
//   - FRAC (0) goes into the staging register frac_stg only (every FRAC write also loads frac_stg);
//   - NINT (1) COMMITS the word {wdata[4:0], frac_stg}: NINT and FRAC take it at once and the request
//     toggle wreq flips. The commit is refused (nothing changes, the staged FRAC stays staged, the
//     sticky flag cerr rises) when the new word is outside 12.8..19.2, while the previous change is
//     still in flight (wreq != the synchronised acknowledge), or while the loop is not running
//     (run_s = 0: pll_en low or not yet seen here, or cfg_err = 1: the configuration is bad, both other
//     domains are held in reset, so no acknowledge could come back and a good word must not start the
//     loop without EN being toggled; the issue "A sign-off that fits its time", repair 5);
//   - a write to any other address is refused: nothing changes and the sticky flag werr rises.
// A write to a read-only or reserved address (10..15, ID included) is refused and raises werr whatever EN is.
//
// The word change handshake (kc_logic, logic/README.md "Clock-domain crossings"): wreq is synchronised
// into the divider domain, which loads the word into its own registers and passes the toggle to the
// reference domain, whose toggle comes back as wack through u_ack_sync. wreq is cleared while run_s = 0
// (both other domains are then in reset or about to be). en_s is pll_en through a 2-flop synchroniser
// on cfg_clk; run_s = EN & en_s & ~cfg_err (STAT.run). cfg_err cannot change while EN = 1 (no
// configuration write is taken then, and a commit is checked before it lands), so run_s = 1 means the
// other domains are released. FRAC and NINT are stable from a commit until its acknowledge.
//
// rst_n: this domain's flops are cleared by the pin itself (no synchroniser here). The integrator's
// requirement (docs/registers.md "rst_n and cfg_clk"): rst_n may fall at any time (asynchronous
// assertion), but it must RISE synchronously to cfg_clk's rising edge, from a flop on cfg_clk (the SoC's
// reset synchroniser of its cfg_clk domain), so that every flop of this block leaves reset at the same
// edge; flow/constraint.sdc times that release (recovery and removal) against cfg_clk. The other domains'
// clears take rst_n through their own synchronisers (kc_logic).
//
// The status (reference domain) comes in through a request/acknowledge handshake with a hold: this block
// flips sreq; the reference domain (kc_logic) takes a snapshot of its status flops into the holding
// register snap and flips sack; sack comes back through u_sack_sync; at the edge where the synchronised
// sack equals sreq the snapshot is copied into st_q (it has been stable for at least two cfg_clk edges
// and stays stable until the reference domain has seen the next request) and sreq flips again. No raw
// multi-bit reference-domain signal is sampled here. The copy's loss count lol_n (2 bits, counted in the
// reference domain at each loss of lock) sets the sticky lol_f when it moves.
//
//   0 FRAC[15:0]                                       reset 26214 (x = 0.4)
//   1 NINT[4:0]                                        reset 16 (N = 16.4 with FRAC's reset)
//   2 CTRL [0] cancel_en [1] cal_en [2] manual [3] band_ovr_en [4] trim_ovr_en [5] os_ovr_en [6] sq [7] ls
//                                                      reset 1, 1, 0, 0, 0, 0, 0, 0 (sq = 0: the MASH 1-1;
//                                                      1: the segmented quantizer kc_segq, dout[58] w4 = 1;
//                                                      ls = 1: the low-spur configuration, dout[59] = 1)
//   3 OVR  [3:0] band_ovr [8:4] trim_ovr [14:9] os_ovr (two's complement, -32..31; -32 acts as -31)
//                                                      reset 8, 16, 0
//   4 SEQ  [3:0] settle_lg [7:4] bwin_lg [11:8] bwait_lg [15:12] lockk_lg
//   5 LD   [3:0] lolwin_lg [7:4] lol_bad [11:8] oslen_lg [15:12] dump_lg
//   6 CAL  [3:0] win0_lg [7:4] wint_lg [11:8] fail_n [12] os_refresh [13] maj3 [14] vote [15] spare
//   7 SEQ2 [3:0] close_lg [6:4] step0_lg [11:8] tries (lock attempts before lock_fail; 0: for ever)
//   8 EN   [0] en [1] oe_off [2] oe_on                 reset 0, 0, 0 (written at any time; [15:3] read 0)
//          oe_off = 1: the output enable pin oe (kc_logic, dout[60]) forced to 0 (wins over oe_on);
//          oe_on = 1 (and oe_off = 0): oe = 1 while the reference domain runs, lock or not (the
//          transistor loop bench's setting, EN = 0x0005); both 0: auto, oe = the sequencer's lock flag.
//          The two bits cross into the reference domain through kc_logic's filtered synchroniser
//          (kc_logic.sv, "the output enable"); only bit 0 takes part in en_n.
//   9 STAT (read; W1C [2:0]) [0] lol_f [1] werr [2] cerr [3] lock_fail [4] cal_fail [5] cal_done
//          [6] lock [7] lol [8] cfg_err [9] busy [10] run_s [15:12] state
//  10 LOOP (read) [3:0] band [8:4] trim [14:9] os code (signed, as OVR's)
//  11 FSTG (read) [15:0] the staged FRAC
//  12 ID   (read) [15:8] 0x4B, the block's code ('K') [7:0] 0x1B, the register map's version (0x1B: EN's
//          oe_off and oe_on, the issue "A clock an SoC can plug in"; 0x1A: CTRL's ls, the issue "A low-spur
//          configuration"; 0x19 was the map of the issue "A sign-off that fits its time", the first with ID):
//          reset and value 0x4B1B
//  13..15 reserved (read 0)
// A field named *_lg is a base-2 logarithm: the count is 2^field reference periods. The reset values of
// registers 4..7 are the design's numbers, all in the localparam block below.
//
// cfg_err = 1 (and the sequencer stays idle: both domains held in reset, m = clamp(NINT) with d = 0,
// hold = 0, eq = 0) when
//   - the word N = NINT + FRAC/65536 is outside 12.8..19.2: in units of 2^-16, below 838860
//     (floor(12.8 * 65536)) or above 1258292 (ceil(19.2 * 65536)), so 12.8 and 19.2 rounded
//     either way are accepted; this also bounds NINT to 12..19, so m stays within the divider's 8..31:
//     NINT-1..NINT+2 = 11..21 with the MASH 1-1 (sq = 0), NINT-2..NINT+3 = 10..22 with the segmented
//     quantizer (sq = 1);
//   - lol_bad = 0 or fail_n = 0 (a loss or a failure would be declared with no evidence);
//   - oslen_lg = 0 (the offset trim's bias vote lasts 2^(oslen_lg-1) periods: at 0 the 4-bit
//     oslen_lg - 1 wraps to 15: a vote of 32768 evaluations scaled as one of half an evaluation; kc_gaincal);
//   - bwin_lg > 14 (the band counter is 16 bits and a divider at up to twice the reference would
//     wrap it) or step0_lg > 4 (a first step beyond 16 leaves the 5-bit trim).
// nint_c is NINT clamped to 12..19: what m carries while idle (equal to NINT for any good word).
module kc_regs (
    input  logic        cfg_clk,
    input  logic        rst_n,
    input  logic        pll_en,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,    // read data (flop), the register at addr at the last rising edge
    output logic        en,       // EN (flop): with rst_n and pll_en, lets the other domains leave reset
    output logic        oe_off,   // EN[1] (flop): the output enable forced off (kc_logic's oe crossing; wins)
    output logic        oe_on,    // EN[2] (flop): the output enable forced on while the reference domain runs
    input  logic        wack,     // word change acknowledge toggle (reference domain), asynchronous
    output logic        wreq,     // word change request toggle (flop, cfg_clk domain)
    input  logic        sack,     // status snapshot acknowledge toggle (reference domain), asynchronous
    input  logic [28:0] snap,     // status snapshot (reference-domain flops; stable from sack's flip until the next request)
    output logic        sreq,     // status snapshot request toggle (flop, cfg_clk domain)
    output logic [15:0] frac,
    output logic [4:0]  nint_c,
    output logic        cancel_en,
    output logic        cal_en,
    output logic        manual,
    output logic        band_ovr_en,
    output logic        trim_ovr_en,
    output logic        os_ovr_en,
    output logic        sq,       // CTRL[6]: the segmented quantizer in place of the MASH 1-1 (kc_logic)
    output logic        ls,       // CTRL[7]: the low-spur configuration (kc_logic: dout[59], kc_divmon's window)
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
    output logic [3:0]  tries,
    output logic        cfg_err
);
    // ---- Reset values: the design's numbers (one place) ----
    localparam logic [15:0] FRAC_RST   = 16'd26214;  // x = 0.4
    localparam logic [4:0]  NINT_RST   = 5'd16;      // N = 16.4, 4.1 GHz
    localparam logic [7:0]  CTRL_RST   = 8'b0000_0011; // cancel_en = 1, cal_en = 1, the rest 0 (sq = 0: MASH 1-1; ls = 0: the plain loop)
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
    localparam logic [3:0]  TRIES_RST  = 4'd4;       // lock_fail after 4 attempts without lock (4 x 18.6 us = 74 us)

    localparam logic [3:0] A_FRAC = 4'd0, A_NINT = 4'd1, A_CTRL = 4'd2, A_OVR = 4'd3, A_SEQ = 4'd4, A_LD = 4'd5,
                           A_CAL = 4'd6, A_SEQ2 = 4'd7, A_EN = 4'd8, A_STAT = 4'd9, A_LOOP = 4'd10, A_FSTG = 4'd11,
                           A_ID = 4'd12;
    // ID (address 12, read-only): the block's code 0x4B ('K') and the register map's version 0x1B
    localparam logic [15:0] ID_VAL = 16'h4B1B;

    localparam logic [20:0] N_MIN = 21'd838860;   // floor(12.8 * 65536)
    localparam logic [20:0] N_MAX = 21'd1258292;  // ceil(19.2 * 65536)
    function automatic logic word_ok(input logic [20:0] w);  // 12.8 <= N <= 19.2
        return (w >= N_MIN) && (w <= N_MAX);
    endfunction

    // pll_en seen here: only the word change uses it (a commit needs the loop running)
    logic en_s, run_s;
    logic [20:0] word;
    kc_sync #(.W(1), .FALL(1'b0)) u_en_sync (
        .clk  (cfg_clk),
        .rst_n(rst_n),
        .d    (pll_en),
        .q    (en_s)
    );
    // the loop runs: EN, pll_en seen here and a good configuration (cfg_err holds the other domains in reset)
    assign run_s = en & en_s & ~cfg_err;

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
    logic        busy, new_ok, cfg_we, nint_we, commit, refuse_commit, refuse_write;
    assign word_new = {wdata[4:0], frac_stg};
    assign busy     = wreq ^ ack_s;  // a change in flight
    assign new_ok   = word_ok(word_new);
    assign cfg_we   = we && !en && !addr[3];  // a configuration write (registers 0..7), taken while EN = 0
    assign nint_we  = we && en && (addr == A_NINT);
    assign commit   = nint_we && run_s && !busy && new_ok;
    assign refuse_commit = nint_we && !commit;
    // refused: registers 2..7 while EN = 1, and the read-only or reserved addresses 10..15 at any time
    assign refuse_write  = we && ((en && !addr[3] && (addr != A_FRAC) && (addr != A_NINT)) ||
                                  (addr[3] && (addr != A_EN) && (addr != A_STAT)));

    always_ff @(posedge cfg_clk or negedge rst_n) begin
        if (!rst_n) begin
            frac_stg <= FRAC_RST;
            wreq     <= 1'b0;
            en       <= 1'b0;
            oe_off   <= 1'b0;
            oe_on    <= 1'b0;
        end else begin
            if (we && addr == A_FRAC) frac_stg <= wdata;
            if (!run_s)      wreq <= 1'b0;
            else if (commit) wreq <= ~wreq;
            // EN is written at any time: en, and the output enable's two bits (one write sets all three)
            if (we && addr == A_EN) begin
                en     <= wdata[0];
                oe_off <= wdata[1];
                oe_on  <= wdata[2];
            end
        end
    end

    logic [4:0]  nint;
    logic [7:0]  ctrl;
    logic [14:0] ovr;
    logic [15:0] r4, r5, r6;
    logic [10:0] r7;

    always_ff @(posedge cfg_clk or negedge rst_n) begin
        if (!rst_n) begin
            frac <= FRAC_RST;
            nint <= NINT_RST;
            ctrl <= CTRL_RST;
            ovr  <= {OS_RST, TRIM_RST, BAND_RST};
            r4   <= {LOCKK_LG, BWAIT_LG, BWIN_LG, SETTLE_LG};
            r5   <= {DUMP_LG, OSLEN_LG, LOL_BAD, LOLWIN_LG};
            r6   <= {1'b0, VOTE_RST, MAJ3_RST, OSREF_RST, FAIL_N, WINT_LG, WIN0_LG};
            r7   <= {TRIES_RST, STEP0_LG, CLOSE_LG};
        end else if (cfg_we) begin
            case (addr[2:0])
                3'd0: frac <= wdata;
                3'd1: nint <= wdata[4:0];
                3'd2: ctrl <= wdata[7:0];
                3'd3: ovr  <= wdata[14:0];
                3'd4: r4   <= wdata;
                3'd5: r5   <= wdata;
                3'd6: r6   <= wdata;
                default: r7 <= {wdata[11:8], wdata[6:0]};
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
    assign sq          = ctrl[6];
    assign ls          = ctrl[7];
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
    assign tries       = r7[10:7];
    // r6[15]: reserved, stored and read back, drives nothing

    assign word   = {nint, frac};
    assign nint_c = (nint < 5'd12) ? 5'd12 : ((nint > 5'd19) ? 5'd19 : nint);
    assign cfg_err = !word_ok(word) || (lol_bad == 4'd0) || (fail_n == 4'd0) || (oslen_lg == 4'd0) ||
                     (bwin_lg > 4'd14) || (step0_lg > 3'd4);

    // ---- status: the snapshot handshake and the sticky flags ----
    // snap (packed in kc_logic): [3:0] state [4] lock [5] lol [6] cal_done [7] cal_fail [8] lock_fail
    //   [12:9] band_s [13] band_act [18:14] trim_c [19] cal_act [25:20] os_c [26] os_act [28:27] lol_n (the
    //   reference domain's count of losses of lock, modulo 4)
    logic        sack_s;
    logic [28:0] st_q;
    logic        lol_f, werr, cerr;
    kc_sync #(.W(1), .FALL(1'b0)) u_sack_sync (
        .clk  (cfg_clk),
        .rst_n(rst_n),
        .d    (sack),
        .q    (sack_s)
    );
    logic take, lol_moved, w1c;
    assign take      = (sack_s == sreq);               // the snapshot asked for is there: copy it
    assign lol_moved = take && (snap[28:27] != st_q[28:27]);  // the loss count moved: a loss of lock
    assign w1c       = we && (addr == A_STAT);
    always_ff @(posedge cfg_clk or negedge rst_n) begin
        if (!rst_n) begin
            sreq  <= 1'b0;
            st_q  <= '0;
            lol_f <= 1'b0;
            werr  <= 1'b0;
            cerr  <= 1'b0;
        end else begin
            if (take) begin
                st_q <= snap;
                sreq <= ~sreq;
            end
            // sticky flags: a new event wins over a clear at the same edge
            if (lol_moved)                 lol_f <= 1'b1;
            else if (w1c && wdata[0])      lol_f <= 1'b0;
            if (refuse_write)              werr  <= 1'b1;
            else if (w1c && wdata[1])      werr  <= 1'b0;
            if (refuse_commit)             cerr  <= 1'b1;
            else if (w1c && wdata[2])      cerr  <= 1'b0;
        end
    end

    // the snapshot's fields (kc_logic's packing)
    logic [3:0] s_state, s_band;
    logic [4:0] s_trim;
    logic [5:0] s_os;
    logic       s_lock, s_lol, s_cal_done, s_cal_fail, s_lock_fail, s_band_act, s_cal_act, s_os_act;
    assign s_state     = st_q[3:0];
    assign s_lock      = st_q[4];
    assign s_lol       = st_q[5];
    assign s_cal_done  = st_q[6];
    assign s_cal_fail  = st_q[7];
    assign s_lock_fail = st_q[8];
    assign s_band      = st_q[12:9];
    assign s_band_act  = st_q[13];
    assign s_trim      = st_q[18:14];
    assign s_cal_act   = st_q[19];
    assign s_os        = st_q[25:20];
    assign s_os_act    = st_q[26];
    // band, trim and offset code as the outputs select them (kc_logic's output selection), from the
    // snapshot's search and calibration results and this domain's own register fields
    logic       cal_on;
    logic [3:0] band_rd;
    logic [4:0] trim_rd;
    logic [5:0] os_rd;
    assign cal_on  = cal_en & ~trim_ovr_en & ~manual;
    assign band_rd = (manual | band_ovr_en | ~s_band_act) ? band_ovr : s_band;
    assign trim_rd = (~cal_on | ~s_cal_act) ? trim_ovr : s_trim;
    assign os_rd   = (manual | os_ovr_en | ~s_os_act) ? os_ovr : s_os;

    // ---- read: rdata loaded at every rising edge with the register at addr ----
    logic [15:0] rd_mux;
    always_comb begin
        case (addr)
            A_FRAC: rd_mux = frac;
            A_NINT: rd_mux = {11'd0, nint};
            A_CTRL: rd_mux = {8'd0, ctrl};
            A_OVR:  rd_mux = {1'b0, ovr};
            A_SEQ:  rd_mux = r4;
            A_LD:   rd_mux = r5;
            A_CAL:  rd_mux = r6;
            A_SEQ2: rd_mux = {4'd0, r7[10:7], 1'b0, r7[6:0]};
            A_EN:   rd_mux = {13'd0, oe_on, oe_off, en};
            A_STAT: rd_mux = {s_state, 1'b0, run_s, busy, cfg_err, s_lol, s_lock, s_cal_done, s_cal_fail,
                              s_lock_fail, cerr, werr, lol_f};
            A_LOOP: rd_mux = {1'b0, os_rd, trim_rd, band_rd};
            A_FSTG: rd_mux = frac_stg;
            A_ID:   rd_mux = ID_VAL;
            default: rd_mux = 16'd0;
        endcase
    end
    always_ff @(posedge cfg_clk or negedge rst_n) begin
        if (!rst_n) rdata <= 16'd0;
        else        rdata <= rd_mux;
    end
endmodule
