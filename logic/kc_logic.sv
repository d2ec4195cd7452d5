// kc_logic: top of the kiloclock-fracn logic: registers, start-up sequencer, band search, lock
// detector, gain calibration and the modulator path (MASH 1-1 or, with CTRL's sq, the segmented
// quantizer; the dithered requantizer).
//
// One input vector and one output vector, because ngspice's d_cosim (through vlnggen) flattens
// ports in an order of its own; logic/README.md has the bit map, the d_cosim bit order (MSB first),
// the clock domains and every crossing.
//   din[0] divo (clk_div)   din[1] ref (clk_ref)   din[2] rst_n (power-on reset, asynchronous, low)
//   din[3] pll_en (asynchronous, synchronised in each domain)   din[4] cmp_q (comparator, clocked
//   by ref, evaluates on ref's falling edge)   din[5] cfg_clk   din[6] cfg_we   din[9:7] cfg_addr
//   din[25:10] cfg_wdata   din[26] cfg_addr[3] (the address is {din[26], din[9:7]})
//   dout[4:0] m  [10:5] d  [11] sgn  [12] csel  [13] cselb  [17:14] band  [22:18] trim  [23] eq
//   [24] eqb  [25] hold  [26] holdb  [31:27] os  [32] oss  [33] lock  [34] cal_done  [35] cal_fail
//   [36] cfg_err  [37] lol  [41:38] state  [57:42] cfg_rdata (read data, cfg_clk domain)
//   [58] w4 (= CTRL's sq: kc_div holds the DAC's en for 4 VCO periods instead of 2, the DAC's full scale
//   doubled for the segmented quantizer's running sum in (-2, +2))
//   [59] ls (= CTRL's ls, bit 7, while hold = 0: the low-spur configuration; kc_pfd stretches its dn pulse to the DAC's en,
//   so that the loop settles with the divider edge 2 (MASH) or 4 (segmented quantizer) VCO periods less the
//   PFD's reset overlap after the reference edge, and the pump never crosses its up/down kink; kc_divmon's
//   phase window moves with it)
//   [60] oe (the output enable to the analog macro, kc_analog's port oe after ls, wired to kc_buf's en; a
//   reference-domain flop on ref's fall, 0 in the domain's reset; the block "the output enable" below)
// The bits added for the register block (din[26], dout[57:42]), w4 (dout[58]), ls (dout[59]) and oe (dout[60]) sit above
// the old ones, so every old bit keeps its place. The register map, the enable (register EN, ordered with the writes) and the status
// read-back through a handshake: docs/registers.md and kc_regs.sv.
// Clock domains: divider (divo, falling edges: modulator, requantizer, m, divider monitor),
// reference (ref, falling edges: sequencer, band search, lock detector, calibration; cmp_q sampled
// on ref's rising edge), configuration (cfg_clk, rising edges: registers).
// Modulator timing contract (unchanged from the modulator-only logic, with pll_en in the place of
// the old rst_n): counting R0 as the first rising divo edge after pll_en rises, R0..R2 carry
// m = nint and d = 0; R3 is modulated edge 0 (E[0] = 0). While pll_en = 0 (or cfg_err): m = nint
// (clamped to 12..19), d = 0, sgn = 0, csel = 1.
// Modulator select (CTRL bit 6, sq; quasi-static like every CTRL bit): sq = 0 (reset), the MASH 1-1
// (kc_mash11), bit-identical to the logic before the segmented quantizer; sq = 1, the segmented quantizer
// (kc_segq), whose y, NINT and E/2 take the MASH's places into m_q and the requantizer (the block
// "divider domain: modulator path" below). The mode not in use is held in reset; the quantizer's clock is
// gated off in the MASH mode (kc_icg, en = sq; kc_segq.sv, "Power"), the MASH's is not (the block below).
// With sq = 1, R11 is modulated edge 0 (the quantizer's pipeline, kc_segq.sv), R0..R10 carry m = NINT, d = 0.
// Word change while running (kc_regs commits {NINT, staged FRAC} on a NINT write): a toggle handshake
// cfg_clk -> divo (the divider domain's word register wword, which the MASH and m read) -> ref (the
// sequencer back to SETTLE, no lol) -> cfg_clk (the acknowledge); the block "word change" below and
// logic/README.md ("The word change while running").
module kc_logic (
    input  wire [26:0] din,
    output wire [60:0] dout
);
    wire        clk_div   = din[0];
    wire        clk_ref   = din[1];
    wire        rst_n     = din[2];
    wire        pll_en    = din[3];
    wire        cmp_q     = din[4];
    wire        cfg_clk   = din[5];
    wire        cfg_we    = din[6];
    wire [3:0]  cfg_addr  = {din[26], din[9:7]};
    wire [15:0] cfg_wdata = din[25:10];

    // ---------------- registers (cfg_clk domain) ----------------
    logic        wreq_t, wack_t;  // word change request / acknowledge toggles (block below)
    logic        sreq_t, sack_t;  // status snapshot request / acknowledge toggles (block below)
    logic [28:0] snap;            // status snapshot (reference domain, block below)
    logic [15:0] cfg_rdata;
    logic        en_reg;          // kc_regs' EN
    logic        oe_off_r, oe_on_r; // kc_regs' EN[1] oe_off, EN[2] oe_on (cfg_clk flops; the output enable below)
    logic [15:0] frac;
    logic [4:0]  nint_c;
    logic        cancel_en, cal_en, manual, band_ovr_en, trim_ovr_en, os_ovr_en, sq, ls;
    logic [3:0]  band_ovr;
    logic [4:0]  trim_ovr;
    logic [5:0]  os_ovr;
    logic [3:0]  settle_lg, bwin_lg, bwait_lg, lockk_lg, lolwin_lg, lol_bad, oslen_lg, dump_lg;
    logic [3:0]  win0_lg, wint_lg, fail_n, close_lg;
    logic [2:0]  step0_lg;
    logic [3:0]  tries;
    logic        os_refresh, maj3, vote, cfg_err;

    kc_regs u_regs (
        .cfg_clk    (cfg_clk),
        .rst_n      (rst_n),
        .pll_en     (pll_en),
        .we         (cfg_we),
        .addr       (cfg_addr),
        .wdata      (cfg_wdata),
        .rdata      (cfg_rdata),
        .en         (en_reg),
        .oe_off     (oe_off_r),
        .oe_on      (oe_on_r),
        .wack       (wack_t),
        .wreq       (wreq_t),
        .sack       (sack_t),
        .snap       (snap),
        .sreq       (sreq_t),
        .frac       (frac),
        .nint_c     (nint_c),
        .cancel_en  (cancel_en),
        .cal_en     (cal_en),
        .manual     (manual),
        .band_ovr_en(band_ovr_en),
        .trim_ovr_en(trim_ovr_en),
        .os_ovr_en  (os_ovr_en),
        .sq         (sq),
        .ls         (ls),
        .band_ovr   (band_ovr),
        .trim_ovr   (trim_ovr),
        .os_ovr     (os_ovr),
        .settle_lg  (settle_lg),
        .bwin_lg    (bwin_lg),
        .bwait_lg   (bwait_lg),
        .lockk_lg   (lockk_lg),
        .lolwin_lg  (lolwin_lg),
        .lol_bad    (lol_bad),
        .oslen_lg   (oslen_lg),
        .dump_lg    (dump_lg),
        .win0_lg    (win0_lg),
        .wint_lg    (wint_lg),
        .fail_n     (fail_n),
        .os_refresh (os_refresh),
        .maj3       (maj3),
        .vote       (vote),
        .close_lg   (close_lg),
        .step0_lg   (step0_lg),
        .tries      (tries),
        .cfg_err    (cfg_err)
    );

    // ---------------- reset synchronisers ----------------
    // The cfg_clk domain (kc_regs) has none: it takes rst_n as it is, and the integrator releases rst_n
    // synchronously to cfg_clk's rising edge (a flop of the SoC's cfg_clk domain; its assertion may come at any
    // time). flow/constraint.sdc times that release as recovery and removal at every kc_regs flop
    // (docs/registers.md "rst_n and cfg_clk"; the issue "A sign-off that fits its time", repair 6: a
    // synchroniser here would take the first two cfg_clk edges after rst_n's rise, which the transistor
    // loop's deck and kcsim use for their first writes). rst_n reaches the other domains only through their
    // synchronisers (u_div_rsync, u_ref_rsync through en_n, and u_refp_rsync).
    // Each domain is cleared at once (asynchronously) by rst_n = 0, pll_en = 0 or EN = 0 (kc_regs' enable
    // bit, a cfg_clk flop), and leaves reset at the second active edge of its own clock after all three
    // are 1, provided the configuration is good (cfg_err = 0: quasi-static, ordered by the same
    // synchroniser). Writes to the configuration land only at cfg_clk edges where EN was 0 (kc_regs), so
    // every field is settled before either domain can leave reset.
    wire en_n = rst_n & pll_en & en_reg;
    logic div_rst_n, ref_rst_n;
    kc_sync #(.W(1), .FALL(1'b1)) u_div_rsync (
        .clk  (clk_div),
        .rst_n(en_n),
        .d    (~cfg_err),
        .q    (div_rst_n)
    );
    kc_sync #(.W(1), .FALL(1'b1)) u_ref_rsync (
        .clk  (clk_ref),
        .rst_n(en_n),
        .d    (~cfg_err),
        .q    (ref_rst_n)
    );

    // ---------------- word change while running: cfg_clk -> divo -> ref -> cfg_clk ----------------
    // kc_regs commits a new word {NINT, FRAC} and flips wreq_t (logic/README.md, crossings). The
    // divider domain synchronises the toggle (u_wreq_sync, 2 flops on divo falling) and, at the next
    // fall, loads the word into its own register wword (FRAC and NINT are stable from the commit until
    // the acknowledge) and flips wld_t. The reference domain synchronises wld_t (u_wchg_sync, 2 flops on
    // ref falling); wchg = 1 for one reference period tells the sequencer (back to SETTLE); wseen_t
    // follows and goes back to kc_regs as the acknowledge wack_t (2 flops on cfg_clk rising there).
    // wword has no reset: its load mux takes kc_regs' word at every divo fall while the domain is in
    // reset (div_rst_n = 0) and on the handshake's load, so the two falls of the reset synchroniser
    // load it before the MASH's first step (R0..R2 unchanged). The MASH reads wword[15:0] straight
    // from the flops (no logic added on the adder input or the accumulator -> requantizer path).
    // m_q (below) is wword's NINT plus the y of the MASH step, registered at the fall that takes the
    // step: every y is paired with the word the MASH used for it, so the error E the DAC cancels is
    // exact across a change. In reset m is nint_c at once (the mux below), as before.
    logic        wreq_d, wld_t, wload;
    logic [20:0] wword /*verilator public_flat_rd*/;  // {NINT, FRAC} in effect (the model reads it)
    kc_sync #(.W(1), .FALL(1'b1)) u_wreq_sync (
        .clk  (clk_div),
        .rst_n(div_rst_n),
        .d    (wreq_t),
        .q    (wreq_d)
    );
    assign wload = ~div_rst_n | (wreq_d ^ wld_t);
    always_ff @(negedge clk_div) begin
        if (wload) wword <= {nint_c, frac};
    end
    always_ff @(negedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) wld_t <= 1'b0;
        else            wld_t <= wreq_d;
    end
    logic wchg_s, wseen_t, wchg;
    kc_sync #(.W(1), .FALL(1'b1)) u_wchg_sync (
        .clk  (clk_ref),
        .rst_n(ref_rst_n),
        .d    (wld_t),
        .q    (wchg_s)
    );
    always_ff @(negedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) wseen_t <= 1'b0;
        else            wseen_t <= wchg_s;
    end
    assign wchg   = wchg_s ^ wseen_t;
    assign wack_t = wseen_t;

    // ---------------- divider domain: modulator path ----------------
    // The MASH 1-1 (sq = 0) or the segmented quantizer (sq = 1). The one not in use is held in reset
    // (its outputs all 0), so neither toggles in the other's mode. The quantizer's clock is gated off in the
    // MASH mode (the issue "A clock an SoC can plug in": power): kc_icg with en = sq (CTRL's sq, a cfg_clk flop
    // written only while EN = 0, with the divider domain in reset). Exact: with sq = 1 its clock takes every
    // fall, as ungated; with sq = 0 its outputs are not selected. Its word flops (no reset) load the word at
    // every fall in reset; gated in the MASH mode they keep a stale word, and load the word in effect again at
    // the reset synchroniser's falls after EN rises (the release takes two falls and the gate is open from the
    // first: en is latched while divo is low), before the quantizer leaves reset: the same values as ungated
    // from the release on. In the flow the gate is the kit's ICGx1 and CTS does not balance the gated tree's
    // latency against divo's ungated tree (flow/config.mk CTS_ARGS -no_insertion_delay; failure note "The
    // segmented quantizer's clock gate delayed divo's tree by 92 ps"): the quantizer's flops take divo about
    // 0.2 ns after the ungated ones, which its paths into m_q and the requantizer (about 80 ps of slack or more
    // at the slow corner after CTS) absorb. The MASH is not gated (its 50 flops take divo in the quantizer's
    // mode too): its path into m_q had 89 ps at the slow corner and a gate's 137 ps of latency made it miss by
    // 34 ps after CTS (failure note "The MASH's clock gate made m_q miss setup").
    logic gclk_sq;
    kc_icg u_sq_cg (
        .clk (clk_div),
        .en  (sq),
        .gclk(gclk_sq)
    );
    logic signed [2:0]  y_nx;
    logic signed [16:0] e_nx;
    logic               e_int;
    logic        [15:0] e_res;
    kc_mash11 u_mash (
        .clk  (clk_div),
        .rst_n(div_rst_n & ~sq),
        .x_nx (wload ? frac : wword[15:0]),  // wword[15:0]'s next value
        .y_nx (y_nx),
        .e_nx (e_nx),
        .e_int(e_int),
        .e_res(e_res)
    );
    // the segmented quantizer: it takes wword (flops) for stage 0 and carries the word along its pipeline;
    // y_sq (-2..+3), nint_sq (the NINT of y_sq's sample) and E/2 in the MASH's form (e_sq; e_int_sq,
    // e_res_sq), all flops, for the step the next fall takes (kc_segq.sv)
    logic signed [2:0]  y_sq;
    logic        [4:0]  nint_sq;
    logic signed [16:0] e_sq;
    logic               e_int_sq;
    logic        [15:0] e_res_sq;
    kc_segq u_sq (
        .clk  (gclk_sq),
        .rst_n(div_rst_n & sq),
        .word (wword),
        .y    (y_sq),
        .nint (nint_sq),
        .e    (e_sq),
        .e_int(e_int_sq),
        .e_res(e_res_sq)
    );

    // m_q: the divide value of the step, wword's NINT plus the MASH's y, one flop a bit, so that m
    // leaves the logic from flops through the reset mux alone (the issue "A clock for a real clock
    // tree", repair 5: m = nint + y added after the flops missed the divider's setup at the slow corner
    // with divo at 1000 ps). It is the sum that the registers y_q (cleared in reset) and wnint_y
    // (wword's NINT a fall later) used to give after the flops, to the bit: in reset the MASH is cleared,
    // so y_nx = 0 there (acc1 = acc2 = c2 = 0 and x < 65536) and m_q = wword's NINT, as wnint_y + 0 was.
    // y_nx is -1..+2, so the sum is a choice of four precomputed values (m's timing: y_nx is late).
    // With sq = 1: m = nint_sq + y_sq (both flops of kc_segq: the NINT of y's own sample), 10..22; until
    // the quantizer's first valid output y_sq = 0 and nint_sq is the word in effect, so m = NINT.
    logic [4:0] m_q, m_nx, m_mash, m_sq;
    wire  [4:0] wb = wword[20:16];
    always_comb begin
        case (y_nx)
            3'b111:  m_mash = wb - 5'd1;
            3'b000:  m_mash = wb;
            3'b001:  m_mash = wb + 5'd1;
            3'b010:  m_mash = wb + 5'd2;
            default: m_mash = wb + {{2{y_nx[2]}}, y_nx};  // not reached (y in -1..+2)
        endcase
    end
    assign m_sq = nint_sq + {{2{y_sq[2]}}, y_sq};
    assign m_nx = sq ? m_sq : m_mash;
    always_ff @(negedge clk_div) m_q <= m_nx;

    // the requantizer's input: the MASH's E (|E| < 1) or the segmented quantizer's E/2 (|E| < 2), both in
    // the MASH's form, so that kc_requant's arithmetic is the same: code = floor(63 E/2 + u) in the SQ mode
    // (the DAC's pulse of 4 VCO periods doubles its charge a code), csel = (E >= 0), big = |E/2| >= 1/8
    logic signed [16:0] e_rq;
    logic               e_int_rq;
    logic        [15:0] e_res_rq;
    assign e_rq     = sq ? e_sq : e_nx;
    assign e_int_rq = sq ? e_int_sq : e_int;
    assign e_res_rq = sq ? e_res_sq : e_res;

    logic [5:0] d;
    logic       sgn, csel, cselb, rq_big;
    // the calibration's reach test gate (reference domain), a level that changes once a window, at
    // the start of its dump (16 periods before the window integrates): 2-flop synchroniser
    logic       cal_gate, gate_s;
    kc_sync #(.W(1), .FALL(1'b1)) u_gate_sync (
        .clk  (clk_div),
        .rst_n(div_rst_n),
        .d    (cal_gate),
        .q    (gate_s)
    );
    kc_requant u_rq (
        .clk      (clk_div),
        .rst_n    (div_rst_n),
        .e        (e_rq),
        .e_int    (e_int_rq),
        .e_res    (e_res_rq),
        .cancel_en(cancel_en),
        .gate     (gate_s),
        .d        (d),
        .sgn      (sgn),
        .csel     (csel),
        .cselb    (cselb),
        .big      (rq_big)
    );

    // m: the registered divide value (m = nint_c at once while in reset). The select comes from a copy of the
    // divider domain's reset synchroniser (u_div_rsync_m, the same inputs) that drives nothing else: m is
    // launched on divo's fall and has half a period to the divider's rise, and in CI's flow its worst path
    // was u_div_rsync.q's high-fanout net (a rebuffer of 47 ps) into this mux. The two copies can differ by a
    // fall only when the release races a fall; m_q holds nint_c then anyway (in reset wword and the MASH's
    // or the quantizer's y = 0 give m_q = nint_c from the second fall on, and the release needs two), so m is
    // the same either way.
    logic      div_rst_m;
    kc_sync #(.W(1), .FALL(1'b1)) u_div_rsync_m (
        .clk  (clk_div),
        .rst_n(en_n),
        .d    (~cfg_err),
        .q    (div_rst_m)
    );
    wire [4:0] m = div_rst_m ? m_q : nint_c;

    // ---------------- divider domain: monitor for the reference domain ----------------
    logic [15:0] div_gray;
    logic [7:0]  sig_gray;
    logic        div_ph;
    kc_divmon u_divmon (
        .clk   (clk_div),
        .rst_n (div_rst_n),
        .ref_in(clk_ref),
        .ls    (ls),
        .sig   (rq_big),
        .gray  (div_gray),
        .sgray (sig_gray),
        .ph_ok (div_ph)
    );

    // ---------------- crossings into the reference domain ----------------
    // With ls (the low-spur configuration) the divider's fall, where the count and the phase sample change,
    // lies 1.0 .. 3.1 ns after ref's rise and races the falling-edge synchronisers near 2 ns (the lock
    // detector saw no 256 good periods in a row: docs/failures/ls-lock-count-race.md), so with ls both
    // are first captured on ref's RISING edge (kc_capr), 0.9 ns or more from either divider fall; with
    // ls = 0 the synchronisers take them straight, as before.
    logic [15:0] gray_s, gray_c;
    logic        ph_s, ph_c;
    kc_capr #(.W(16)) u_gray_cap (
        .clk  (clk_ref),
        .rst_n(ref_rst_n),
        .d    (div_gray),
        .q    (gray_c)
    );
    kc_capr #(.W(1)) u_ph_cap (
        .clk  (clk_ref),
        .rst_n(ref_rst_n),
        .d    (div_ph),
        .q    (ph_c)
    );
    kc_sync #(.W(16), .FALL(1'b1)) u_gray_sync (
        .clk  (clk_ref),
        .rst_n(ref_rst_n),
        .d    (ls ? gray_c : div_gray),
        .q    (gray_s)
    );
    kc_sync #(.W(1), .FALL(1'b1)) u_ph_sync (
        .clk  (clk_ref),
        .rst_n(ref_rst_n),
        .d    (ls ? ph_c : div_ph),
        .q    (ph_s)
    );
    // Gray to binary (combinational, in the reference domain, from the synchronised flops).
    function automatic logic [15:0] gray2bin(input logic [15:0] g);
        logic [15:0] b;
        b[15] = g[15];
        for (int i = 14; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction
    wire [15:0] div_cnt = gray2bin(gray_s);
    // the calibration's signal count: 8-bit Gray, synchronised the same way
    logic [7:0] sgray_s;
    kc_sync #(.W(8), .FALL(1'b1)) u_sgray_sync (
        .clk  (clk_ref),
        .rst_n(ref_rst_n),
        .d    (sig_gray),
        .q    (sgray_s)
    );
    // the same Gray-to-binary as the cycle count's, on the 8 bits zero-extended (a Gray code's leading
    // zeros convert to zeros)
    /* verilator lint_off UNUSEDSIGNAL */
    wire [15:0] sig_bin = gray2bin({8'd0, sgray_s});  // bits 15:8 are zero
    /* verilator lint_on UNUSEDSIGNAL */
    wire [7:0]  sig_cnt = sig_bin[7:0];

    // ---------------- reference domain ----------------
    wire cal_on = cal_en & ~trim_ovr_en & ~manual;

    logic [3:0] state;
    logic       hold, band_run, ld_clr, cal_run, cal_os_run, lock, lock_d, lol, lol_ev, lock_fail;
    logic       band_done, band_act, ld_lock, ld_loss;
    logic [3:0] band_s;
    logic [1:0] cal_phase;
    logic [4:0] trim_c;
    logic [5:0] os_c;
    logic       eq_c, cal_act, os_act, cal_done, cal_fail, cal_nosig;

    kc_seq u_seq (
        .clk        (clk_ref),
        .rst_n      (ref_rst_n),
        .manual     (manual),
        .band_ovr_en(band_ovr_en),
        .cal_on     (cal_on),
        .settle_lg  (settle_lg),
        .close_lg   (close_lg),
        .tries      (tries),
        .band_done  (band_done),
        .ld_lock    (ld_lock),
        .ld_loss    (ld_loss),
        .wchg       (wchg),
        .cal_phase  (cal_phase),
        .cal_nosig  (cal_nosig),
        .state      (state),
        .hold       (hold),
        .band_run   (band_run),
        .ld_clr     (ld_clr),
        .cal_run    (cal_run),
        .cal_os_run (cal_os_run),
        .lock       (lock),
        .lock_d     (lock_d),
        .lol        (lol),
        .lol_ev     (lol_ev),
        .lock_fail  (lock_fail)
    );

    kc_band u_band (
        .clk     (clk_ref),
        .rst_n   (ref_rst_n),
        .run     (band_run),
        .cnt     (div_cnt),
        .bwin_lg (bwin_lg),
        .bwait_lg(bwait_lg),
        .band    (band_s),
        .band_act(band_act),
        .done    (band_done)
    );

    kc_lockdet u_ld (
        .clk      (clk_ref),
        .rst_n    (ref_rst_n),
        .clr      (ld_clr),
        .cnt      (div_cnt),
        .ph_ok    (ph_s),
        .lockk_lg (lockk_lg),
        .lolwin_lg(lolwin_lg),
        .lol_bad  (lol_bad),
        .lock     (ld_lock),
        .loss     (ld_loss)
    );

    kc_gaincal u_cal (
        .clk       (clk_ref),
        .rst_n     (ref_rst_n),
        .run_os    (cal_os_run),
        .run       (cal_run),
        .cmp_q     (cmp_q),
        .ls        (ls),
        .sig_cnt   (sig_cnt),
        .nosig_in  (~cancel_en),
        .os_skip   (os_ovr_en),
        .trim_init (trim_ovr),
        .os_init   (os_ovr),
        .oslen_lg  (oslen_lg),
        .dump_lg   (dump_lg),
        .win0_lg   (win0_lg),
        .wint_lg   (wint_lg),
        .fail_n    (fail_n),
        .step0_lg  (step0_lg),
        .os_refresh(os_refresh),
        .maj3      (maj3),
        .vote      (vote),
        .trim      (trim_c),
        .os_code   (os_c),
        .eq        (eq_c),
        .cal_act   (cal_act),
        .os_act    (os_act),
        .phase     (cal_phase),
        .cal_done  (cal_done),
        .cal_fail  (cal_fail),
        .nosig     (cal_nosig),
        .gate      (cal_gate)
    );

    // ---------------- output selection ----------------
    // Overrides and manual mode take the register values at once (also while pll_en = 0, so the
    // ring holds its band from the first register write); a search or calibration result replaces
    // them only once that block has started (band_act, cal_act, os_act: cleared with pll_en).
    wire [3:0] band = (manual | band_ovr_en | ~band_act) ? band_ovr : band_s;
    wire [4:0] trim = (~cal_on | ~cal_act) ? trim_ovr : trim_c;
    wire [5:0] os_t = (manual | os_ovr_en | ~os_act) ? os_ovr : os_c;
    // Signed 6-bit offset code to sign-magnitude: oss = 1 for a positive code; -32 acts as -31.
    wire [4:0] os_neg = 5'd0 - os_t[4:0];
    wire [4:0] os  = os_t[5] ? ((os_t == 6'b100000) ? 5'd31 : os_neg) : os_t[4:0];
    wire       oss = ~os_t[5] & (os_t != 6'd0);
    wire       eq_f = eq_c & ~manual;
    // With ls the period's held dn pulse and the DAC's pulse run up to 3.1 ns after ref's rise, past the fall
    // where eq_c changes: a dump that began or ended at the fall would split that period's charge (about
    // 100 fC each way against a window's residual of a few hundred fC at 5% gain error) between the joined
    // and the separate halves (the model's calibration wandered by up to 3 trim steps at 12.8 that way). So
    // with ls eq is taken again on ref's rising edge (eq_r), where every pulse of the period is over and the
    // next up pulse starts only after the PFD's delay (about 33 ps at tt); with ls = 0 eq is eq_f as before.
    logic      eq_r;
    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) eq_r <= 1'b0;
        else            eq_r <= eq_f;
    end
    wire       eq  = ls ? eq_r : eq_f;
    // the pin ls (dout[59], kc_pfd's dn stretch): CTRL's ls, but not while hold = 1: during the band search the
    // halves are held at vmid, and the held dn pulses (I_dn W a divider cycle, about 25 uA on average) would
    // pull them about 37 mV below it (through lf_hold_ohm), so that the search would weigh each band at another
    // voltage than the plain loop's
    wire       ls_pin = ls & ~hold;

    // ---------------- status for the register block: snapshot on request (reference side) ----------------
    // kc_regs flips sreq_t (cfg_clk); u_sreq_sync (2 flops on ref falling) passes it; at the fall where its
    // output differs from sack_t, snap takes the status flops and sack_t follows, back to kc_regs through its
    // u_sack_sync. snap is then stable until the next request has crossed, so kc_regs copies a consistent
    // word (no multi-bit value is sampled raw across the domains). Only reference-domain flops (and state,
    // whose decode reads cal_on, a register field quasi-static while the state can depend on it) enter
    // snap; the register fields that select band, trim and os are applied in kc_regs. This side is reset
    // by rst_n alone (through its own synchroniser u_refp_rsync), not by the domain's reset, so that the
    // status follows while the loop is disabled (the reset values of the domain then) as long as ref runs.
    // lol_n counts kc_seq's losses of lock (lol_ev) modulo 4: kc_regs raises its sticky lol_f when the
    // count moves.
    logic       refp_rst_n, sreq_s;
    logic [1:0] lol_n;
    kc_sync #(.W(1), .FALL(1'b1)) u_refp_rsync (
        .clk  (clk_ref),
        .rst_n(rst_n),
        .d    (1'b1),
        .q    (refp_rst_n)
    );
    kc_sync #(.W(1), .FALL(1'b1)) u_sreq_sync (
        .clk  (clk_ref),
        .rst_n(refp_rst_n),
        .d    (sreq_t),
        .q    (sreq_s)
    );
    // snap, sack_t and lol_n change only at a snapshot (sreq_s != sack_t) or a loss of lock (lol_ev), so they
    // take their clock through kc_icg with exactly that enable (values after the last fall, as the next fall
    // uses them; the issue "A clock an SoC can plug in": power); the synchronisers stay on ref itself.
    logic gclk_snap;
    kc_icg u_snap_cg (
        .clk (clk_ref),
        .en  ((sreq_s != sack_t) | lol_ev),
        .gclk(gclk_snap)
    );
    always_ff @(negedge gclk_snap or negedge refp_rst_n) begin
        if (!refp_rst_n) begin
            lol_n  <= 2'd0;
            sack_t <= 1'b0;
            snap   <= '0;
        end else begin
            if (lol_ev) lol_n <= lol_n + 2'd1;
            if (sreq_s != sack_t) begin
                snap   <= {lol_n, os_act, os_c, cal_act, trim_c, band_act, band_s, lock_fail, cal_fail, cal_done,
                           lol, lock, state};
                sack_t <= sreq_s;
            end
        end
    end

    // ---------------- the output enable: the pin oe (dout[60]) ----------------
    // oe gates the clock output (kc_buf's en, which synchronises it to the ring's own clock in transistors, so
    // the pin may change at any time and the output still starts and stops without a runt). The mode is
    // register EN's two bits (kc_regs, cfg_clk flops, written at any time): oe_off = 1, the output off (wins);
    // oe_on = 1, the output on while the reference domain runs, locked or not (the transistor loop bench's
    // setting, EN = 0x0005, so that its figures stay as they were); both 0 (reset), auto: oe = the sequencer's
    // lock flag in the same period (oe_q takes lock's own next value, kc_seq's lock_d, at the same fall as
    // lock). So in auto the clock is off from the enable until lock, and off again at a loss of lock, during a
    // word change's relock (SETTLE, SEARCH, CLOSE) and in FAIL; in MANUAL oe follows the lock detector's flag as
    // kc_seq gives it. Why the clock stops during a word change: the sequencer goes back to SETTLE and runs
    // the band search, which steps the ring through other bands at other frequencies (up to the band table's
    // ends, beyond 3.2..4.8 GHz) and leaves the loop open while it counts; a clock passed on then would not be
    // the word's frequency, so it is held off until the new word has locked.
    // The pin, its clear and the mode's crossing (cfg_clk -> ref: a synchroniser per bit and a pair taken only when
    // two successive samples agree, so 11 -> 00 never shows 10): kc_oe, which the behavioural model instantiates too.
    logic oe_q;
    kc_oe u_oe (
        .clk       (clk_ref),
        .mode_rst_n(refp_rst_n),
        .rst_n     (ref_rst_n),
        .oe_on     (oe_on_r),
        .oe_off    (oe_off_r),
        .lock_nx   (lock_d),
        .oe_q      (oe_q)
    );

    assign dout = {oe_q, ls_pin, sq, cfg_rdata, state, lol, cfg_err, cal_fail, cal_done, lock, oss, os, ~hold, hold, ~eq, eq,
                   trim, band, cselb, csel, sgn, d, m};
endmodule
