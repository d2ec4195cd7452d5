// kc_gaincal: background calibration of the DAC gain (kiloclock-fracn, reference domain).
//
// The technique: csel = sgn(E) steers the pump's charge for the modulator's error E and the DAC's
// cancelling charge into filter half a (E >= 0) or b. What the DAC leaves uncancelled builds up as
// the halves' differential voltage, (1 - g) * sum|E| * Icp * Tvco / C1h, so with g the DAC gain
// relative to the pump, the comparator's q = 1 (cala > calb) means g is too LOW: the trim goes UP.
// The comparator's offset is trimmed out first, and the halves are equalised (eq = 1, the
// transistor switches of kc_lf) between windows, so the loop is an integrate-and-dump: each
// decision sees only the charge of its own window, not an integral of all past errors.
//
// Clocks: clk = ref. The comparator is clocked by ref and evaluates on ref's FALLING edge, its q held
// until the next fall. cmp_q is sampled into cmp_r on ref's RISING edge: half a period after the
// comparator launched it and half a period before it can change again, so this crossing is a
// synchronous path with about 2 ns of margin each side (no synchroniser is needed, and none could
// help: the source is clocked by the same ref). All other flops run on ref's FALLING edge and read
// cmp_r, so trim, eq and os change half a period away from the PFD's rising edge, where the pump
// and the DAC act. A decision read at fall k is the comparator's evaluation at fall k-1.
// With ls (CTRL's ls, the low-spur configuration, quasi-static) the pump's held dn pulse and the DAC's pulse
// end up to 3.1 ns after ref's rise (kc_divmon's header: t_div + 4 Tvco with t_div up to 6 Tvco - tr after
// the reference edge, the quantizer at 3.2 GHz), after the fall where the comparator evaluated: it would
// read cala - calb with part of that period's charge still to come, a part that moves with E. So with
// ls = 1 the comparator evaluates on ref's RISING edge (kc_cmp's ls), 0.9 ns or more after the last pulse
// of the period, and every flop here reads cmp_q itself (cmp_v), launched at the rise and held for a
// period: at the next fall, 2 ns after the launch and 2 ns before the next change, again a synchronous
// path with about 2 ns each side. A decision read at fall k is then the evaluation at the rise before it.
// rst_n: the reference domain's reset (clears the calibration: it restarts after pll_en rises).
//
// Two enables from kc_seq (both 0 with the calibration off):
//   run_os = 1 in CLOSE and LOCKED: the offset trim (phase OS) runs while the loop acquires, since it
//            needs only the halves equalised (eq = 1 joins za-zb, lfa-lfb, cala-calb; the ring sees
//            their mean, which the join leaves as it is), so it is done by about the time lock is;
//   run    = 1 in LOCKED: the gain windows (SEARCH, TRACK) run.
// A phase whose enable is 0 is frozen (eq = 0, trim and offset code held) and its window in progress
// restarts when the enable returns: frozen until lock and during a loss of lock or a word change.
// phase: 0 not started, 1 OS, 2 SEARCH, 3 TRACK (kc_seq shows 6, 7, 8 in LOCKED; 9 while nosig).
//  OS     (skipped when os_skip = 1, the offset code then being the register's): eq = 1 for a dump
//         of D = 2^dump_lg periods (the halves equalise), then eq = 1 for 2^oslen_lg periods of
//         offset steps: with the inputs equal, q = 1 means a positive offset, so the signed code
//         moves one LSB DOWN on q = 1 and UP on q = 0, against the decision. A step every second
//         period: a code changed at fall k races the comparator's evaluation at fall k, so that
//         decision (read at k+1) is skipped and the next one, made 4 ns after the change, is used.
//         The first half of the steps brings the code to the balance; the code kept is the mean of
//         the codes after each step of the second half (2^(oslen_lg-2) of them), rounded: with the
//         comparator's noise the bang-bang code wanders a few LSB about the balance, and its mean
//         is the balance to a fraction of an LSB (oslen_lg < 2: the last code). Range -31..+31.
//         Then, still with eq = 1 and the kept code, a vote of the comparator over 2^(oslen_lg-1)
//         evaluations, in 2^(oslen_lg-1) + 1 periods (the first evaluation after the code change
//         skipped: it raced the change), so that the shift that scales it (bthr, below) is exact; it
//         was one evaluation short, 2^(oslen_lg-1) - 1 against the shift's 2^(oslen_lg-1), until the
//         issue "A sign-off that fits its time" (repair 8). oslen_lg >= 1 (kc_regs' cfg_err refuses 0,
//         at which oslen_lg - 1 wraps): bias = ups - downs. The
//         kept code leaves up to half an LSB (0.09 to 0.16 mV) plus the mean's own error, against a
//         gain signal of about 0.1 mV per 1% at the end of a 128-period window; with the comparator's
//         noise (0.36 to 0.48 mV rms) far above that residual the vote is linear in it, so every gain
//         decision subtracts the residual's share of its own vote, bias x (its evaluations /
//         the bias vote's), and the residual offset drops to the bias vote's noise (about 0.05 mV).
//  Gain windows: a dump of D periods with eq = 1, then M periods with eq = 0 (integrate); the
//         decision at the window's end: vote = 1: a vote of the comparator's evaluations read over
//         the window's last quarter (M/4 of them, each with its own noise, so the vote's noise is
//         about sqrt(M/4) below one evaluation's); up when the ups outnumber the downs, a tie going
//         to the last evaluation; the vote is compared with the offset's share (bias, above), not
//         with 0. vote = 0: the majority of the last three evaluations when
//         maj3 = 1, else the last one.
//  SEARCH binary search from trim_init, every window M = 2^win0_lg periods: the decision moves the
//         trim by +-2^step0_lg, then half that, ..., down to +-1 (8, 4, 2, 1 from 16 reach 1..31).
//         A search window decides an error of a few trim steps at 128 periods; when the balance
//         lies within about a step of the trim the decision is a coin flip, and a wrong one leaves
//         the search up to two steps off. That is repaired by TRACK's first windows, which are
//         short (below): the search is fast and its last steps are made again by tracking.
//  TRACK  +-1 steps in windows of 2^(win0_lg+1) periods (256) at first, after the search and after
//         every new lock;
//         a window twice as long after each window whose vote was not decisive, up to 2^wint_lg
//         (2048): a decisive vote (three quarters of its evaluations agree) means the balance is
//         still a step or more away, where a short window decides well. So a search k steps off is
//         repaired in about k short windows (1.1 us each) after it ends, and next to the balance the
//         windows grow long enough that the trim rests there.
//  Signal: sig_cnt counts (mod 256) the divider edges whose |E| >= 1/8 VCO period (kc_requant,
//         kc_divmon, synchronised Gray code). A window in which fewer than M/4 such edges fall, or
//         any window with cancellation off (nosig_in = 1: the DAC gives no charge to weigh), has
//         nothing to correlate: it moves nothing, advances neither the search nor tracking, and sets
//         nosig (state 9), which a window with signal clears. An integer word (E = 0) holds the trim
//         for ever, and the calibration resumes where it was when a fractional word returns.
//  cal_done: 1 once the balance is bracketed, i.e. two successive +-1 decisions in opposite
//         directions (the trim then lies next to the balance, within one step, 1.4%), or a tracking
//         vote in the dead band in a window of 2^(win0_lg+2) periods or more (a step's error would have
//         been decisive there), or a passed reach test at trim 0 (below; at 31 a passed test only
//         resumes tracking). Cleared at each new lock after a freeze (the operating
//         point may have moved: a word change), and when cal_fail rises.
//  Ends and cal_fail: a tracking decision at trim 0 asking down, or at 31 asking up, starts reach
//         tests: windows of 2^(win0_lg+2) periods at that code with no move. At trim 0 (the DAC too
//         strong) the test gates the DAC (gate = 1: kc_requant drops the DAC's pulse on one edge in
//         53, 1.89%), so it asks whether g(0) (1 - 0.0189) is still above 1, i.e. whether the
//         residual g(0) - 1 exceeds 1.9%, just inside the specification's 2%: down means it does (a failed
//         test), up means the residual is within 2% (passed: cal_done, tracking resumes). At 31 there
//         is no DAC stronger than the end code to measure with, so a test asking up fails (the
//         residual there is not measured: logic/README.md). fail_n failed tests in a row raise
//         cal_fail (sticky until reset); any passed test or move clears the count.
// os_refresh = 1 (the reset): the offset trim again in the background, after every 16 tracking windows
// (RT_N1 + 1): phase OS's dump, steps, mean and bias vote, from the code it holds, with the gain trim held, then
// tracking resumes where it was (same window length, same history). The trim's step scales with temperature
// and the comparator's offset does not ("The DAC gain calibration", section "The offset trim over
// temperature"), so a code set at one temperature is off at another; and the bias vote, the offset's share
// that every gain decision subtracts, is measured at the code then held: a re-trim renews both. A re-trim takes
// D + 2^oslen_lg + 2^(oslen_lg-1) + 1 periods (401 at the reset: 1.6 us), at most 9% of 16 windows of 256.
// cal_act: the trim output is the calibration's (from the start on); os_act: the offset code is.
// The evaluations of the vote and of maj3 are the comparator's at the falls before the one that ends
// the window (read at the window's last falls): all made with eq = 0 (needs M >= 4).
module kc_gaincal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run_os,
    input  logic       run,
    input  logic       cmp_q,
    input  logic       ls,
    input  logic [7:0] sig_cnt,
    input  logic       nosig_in,
    input  logic       os_skip,
    input  logic [4:0] trim_init,
    input  logic [5:0] os_init,
    input  logic [3:0] oslen_lg,
    input  logic [3:0] dump_lg,
    input  logic [3:0] win0_lg,
    input  logic [3:0] wint_lg,
    input  logic [3:0] fail_n,
    input  logic [2:0] step0_lg,
    input  logic       os_refresh,
    input  logic       maj3,
    input  logic       vote,
    output logic [4:0] trim,
    output logic [5:0] os_code,
    output logic       eq,
    output logic       cal_act,
    output logic       os_act,
    output logic [1:0] phase,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       nosig,
    output logic       gate
);
    localparam logic [1:0] P_OFF = 2'd0, P_OS = 2'd1, P_SRCH = 2'd2, P_TRACK = 2'd3;
    localparam logic [1:0] U_DUMP = 2'd0, U_STEP = 2'd1, U_INT = 2'd2, U_BIAS = 2'd3;

    // Comparator decision: sampled on ref's rising edge (see the header).
    logic cmp_r, cmp_v;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cmp_r <= 1'b0;
        else        cmp_r <= cmp_q;
    end
    // the decision every falling-edge flop reads: cmp_r, or with ls the comparator's q itself (see the header)
    assign cmp_v = ls ? cmp_q : cmp_r;

    logic [1:0]  sub;
    logic [15:0] n;
    logic [2:0]  step_lg;
    logic [2:0]  tidx;      // tracking windows since the search or the last new lock (caps the doubling)
    logic [1:0]  hist;      // the two evaluations before the last, in a window
    logic [3:0]  nfail;     // failed reach tests in a row
    logic        test;      // the window in progress is a reach test
    logic        last_up, last_ok;  // the last +-1 decision's direction, and whether there was one
    logic        run_d;     // run one period ago (a new lock: run rising)
    logic [7:0]  sig_prev;
    logic [15:0] sacc;      // edges with |E| >= 1/8 in the window's integration, saturated
    logic signed [19:0] os_sum;  // sum of the offset codes over the second half of the steps
    logic signed [15:0] bias;    // the comparator's vote at the kept code with eq = 1 (ups - downs)
    logic [3:0]  rcnt;      // tracking windows since the last offset trim (os_refresh)
    logic        retrim;    // the offset trim in progress is a re-trim: tracking resumes after it
    localparam logic [3:0] RT_N1 = 4'd15;  // a re-trim after RT_N1 + 1 = 16 tracking windows

    function automatic logic [15:0] lim(input logic [3:0] lg);
        return (16'd1 << lg) - 16'd1;
    endfunction

    // The enable of the phase in progress.
    logic en;
    assign en = (phase == P_OFF || phase == P_OS) ? run_os : run;

    // Window length (log2), capped at 15: SEARCH win0_lg; TRACK win0_lg + 1 + tidx up to wint_lg;
    // a reach test win0_lg + 2.
    logic [4:0] wtrk, wsum;
    logic [3:0] wlg;
    assign wtrk = {1'b0, win0_lg} + 5'd1 + {2'b00, tidx};
    assign wsum = (phase != P_TRACK) ? {1'b0, win0_lg}
                : test ? ({1'b0, win0_lg} + 5'd2)
                : ((wtrk > {1'b0, wint_lg}) ? {1'b0, wint_lg} : wtrk);
    assign wlg  = (wsum > 5'd15) ? 4'd15 : wsum[3:0];

    // Vote over the window's last quarter: +1 for each q = 1 read there, -1 for each q = 0.
    logic        [16:0] mlen, qstart;
    logic signed [15:0] vcnt, vfin;
    logic               in_q;
    assign mlen   = 17'd1 << wlg;
    assign qstart = mlen - (mlen >> 2);
    assign in_q   = ({1'b0, n} >= qstart);
    assign vfin   = vcnt + (cmp_v ? 16'sd1 : -16'sd1);

    // The offset's share of a window's vote: bias x (M/4) / 2^(oslen_lg-1) = bias x 2^(wlg-1-oslen_lg).
    logic signed [5:0]  bsh;
    logic signed [31:0] bthr, vfin_w;
    assign bsh    = $signed({2'b00, wlg}) - 6'sd1 - $signed({2'b00, oslen_lg});
    logic signed [31:0] bias_w;
    logic        [4:0]  bsh_n;
    assign bias_w = $signed({{16{bias[15]}}, bias});
    assign bsh_n  = 5'd0 - bsh[4:0];  // -bsh when bsh < 0 (bsh >= -16: wlg >= 0, oslen_lg <= 15)
    assign bthr   = (bsh >= 6'sd0) ? (bias_w <<< bsh[4:0]) : (bias_w >>> bsh_n);
    assign vfin_w = $signed({{16{vfin[15]}}, vfin});

    // The dead band: a gain decision moves the trim only when the vote's margin over the offset's
    // share is at least twice its noise with no signal (dthr, rounded). Up to M = 512 that is the vote's
    // own noise, 2 sqrt(N) for its N = M/4 evaluations: there the search and the first tracking windows
    // need every bit of their weak signal (at ss a 5% error gives a mean margin of about 17 of 32 at
    // M = 128). From M = 1024 on, the offset share's noise is counted too: its bias vote of Nb = 128
    // evaluations (oslen_lg = 8, the reset) is scaled by N / Nb, so 2 sqrt(N (1 + N / Nb)); without it a
    // trim at the balance moved a step in about a quarter of its long windows. A vote inside the band says
    // the balance is within about a step (less in a longer window) and moves nothing. Noise alone crosses
    // it one way with a probability of about 2%, and against a signal far less, so a coin-flip window no
    // longer throws the search a step off.
    function automatic logic [11:0] dthr(input logic [3:0] lg);
        case (lg)
            4'd0, 4'd1, 4'd2: return 12'd2;
            4'd3:  return 12'd3;
            4'd4:  return 12'd4;
            4'd5:  return 12'd6;
            4'd6:  return 12'd8;
            4'd7:  return 12'd11;
            4'd8:  return 12'd16;
            4'd9:  return 12'd23;
            4'd10: return 12'd55;
            4'd11: return 12'd101;
            4'd12: return 12'd192;
            4'd13: return 12'd373;
            4'd14: return 12'd735;
            default: return 12'd1460;
        endcase
    endfunction
    logic signed [31:0] vmarg;
    logic               decisive;
    assign vmarg    = vfin_w - bthr;
    assign decisive = (vote ? ((vmarg < 0) ? -vmarg : vmarg) >= $signed({20'd0, dthr(wlg)}) : 1'b1);

    // Decision at a window's end: q = 1 asks the trim up.
    logic up;
    assign up = vote ? ((vmarg > 0) || ((vmarg == 0) && cmp_v))
              : maj3 ? ((hist[1] & hist[0]) | (hist[1] & cmp_v) | (hist[0] & cmp_v)) : cmp_v;

    // The signal of the window: edges with |E| >= 1/8 counted over its integration (this period's
    // included), against M/4.
    logic [7:0]  sig_d;
    logic [16:0] sacc_sum;
    logic [15:0] sacc_nx;
    logic        has_sig;
    assign sig_d    = sig_cnt - sig_prev;
    assign sacc_sum = {1'b0, sacc} + {9'd0, sig_d};
    assign sacc_nx  = sacc_sum[16] ? 16'hFFFF : sacc_sum[15:0];
    assign has_sig  = !nosig_in && ({1'b0, sacc_nx} >= (mlen >> 2));

    // Trim move, saturated to 0..31.
    logic [4:0] step;
    logic [5:0] t_up, t_dn;
    logic [4:0] trim_mv;
    assign step    = (phase == P_TRACK) ? 5'd1 : (5'd1 << step_lg);
    assign t_up    = {1'b0, trim} + {1'b0, step};
    assign t_dn    = {1'b0, trim} - {1'b0, step};
    assign trim_mv = up ? (t_up[5] ? 5'd31 : t_up[4:0]) : (t_dn[5] ? 5'd0 : t_dn[4:0]);
    // beyond: the decision asks past the trim's end; a reach test (run at 0 or 31) fails on it.
    logic beyond, at_lo;
    assign beyond = up ? (trim == 5'd31) : (trim == 5'd0);
    assign at_lo  = (trim == 5'd0);

    // Offset step against the decision, saturated to -31..+31.
    logic signed [5:0] os_mv;
    assign os_mv = cmp_v ? ((os_code == -6'sd31) ? os_code : os_code - 6'sd1)
                         : ((os_code ==  6'sd31) ? os_code : os_code + 6'sd1);

    // Mean of the offset codes over the second half of the steps (the steps at odd n with
    // n >= 2^(oslen_lg-1)): 2^(oslen_lg-2) codes, so the mean is a shift; rounded half up.
    logic               os_avg_on, n_hi;
    logic signed [19:0] os_sum_nx;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [19:0] os_rnd;  // the mean of codes in -31..+31: its top bits are sign copies
    /* verilator lint_on UNUSEDSIGNAL */
    logic        [3:0]  avg_sh;
    logic signed [5:0]  os_avg;
    assign os_avg_on = (oslen_lg >= 4'd2);
    assign avg_sh    = oslen_lg - 4'd2;
    assign n_hi      = ({1'b0, n} >= (17'd1 << (oslen_lg - 4'd1)));
    assign os_sum_nx = os_sum + {{14{os_mv[5]}}, os_mv};
    assign os_rnd    = (os_sum_nx + ((20'sd1 <<< avg_sh) >>> 1)) >>> avg_sh;
    assign os_avg    = os_rnd[5:0];

    // The next values (the calibration's rules, unchanged), then the flops in four groups by their clock
    // (the issue "A clock an SoC can plug in": power). Only sig_prev and run_d (and cmp_r, above) take every
    // edge of ref; the other groups take their clock through kc_icg, each with an enable that is 1 at every
    // fall where one of its flops can change (a superset of the rules' conditions below, read off them), so
    // the next values are those of ungated flops, to the bit. No enable reads cmp_v (with ls the comparator's
    // q itself, launched at ref's rise) or sig_cnt's difference: an enable is latched by the rise before the
    // fall it opens, from flops launched at the fall before.
    //   main  sub, n, hist, vcnt, sacc, eq, gate: en (the phase's enable), or while they are not yet at the
    //         values a phase whose enable is 0 gives them (eq = 0, sub = DUMP, n = vcnt = sacc = 0, gate = 0)
    //   dec   the decisions (phase, trim, step_lg, tidx, nfail, test, last_up, last_ok, cal_done, cal_fail,
    //         rcnt, retrim, nosig, cal_act, os_act): only in phase P_OFF, in U_BIAS, at a window's last
    //         integration period (U_INT and n = 2^wlg - 1) and at a new lock (run rising)
    //   os    os_code, os_sum, bias: only in phase P_OFF, in U_STEP and U_BIAS, or while os_sum != 0 (a
    //         phase's enable dropping clears it)
    // So in tracking, once the offset trim is done, the main group alone takes every fall, the decision group
    // one fall a window and the offset group only during the background re-trim; with both enables 0 (not
    // LOCKED or CLOSE, the calibration off, a word change's relock) only sig_prev, run_d and cmp_r are clocked.
    logic [1:0] phase_nq;
    logic [1:0] sub_nq;
    logic [15:0] n_nq;
    logic [4:0] trim_nq;
    logic [5:0] os_code_nq;
    logic eq_nq;
    logic cal_act_nq;
    logic os_act_nq;
    logic [2:0] step_lg_nq;
    logic [2:0] tidx_nq;
    logic [1:0] hist_nq;
    logic signed [15:0] vcnt_nq;
    logic signed [19:0] os_sum_nq;
    logic signed [15:0] bias_nq;
    logic [3:0] rcnt_nq;
    logic retrim_nq;
    logic [3:0] nfail_nq;
    logic test_nq;
    logic last_up_nq;
    logic last_ok_nq;
    logic run_d_nq;
    logic [7:0] sig_prev_nq;
    logic [15:0] sacc_nq;
    logic nosig_nq;
    logic gate_nq;
    logic cal_done_nq;
    logic cal_fail_nq;
    always_comb begin
        phase_nq = phase;
        sub_nq = sub;
        n_nq = n;
        trim_nq = trim;
        os_code_nq = os_code;
        eq_nq = eq;
        cal_act_nq = cal_act;
        os_act_nq = os_act;
        step_lg_nq = step_lg;
        tidx_nq = tidx;
        hist_nq = hist;
        vcnt_nq = vcnt;
        os_sum_nq = os_sum;
        bias_nq = bias;
        rcnt_nq = rcnt;
        retrim_nq = retrim;
        nfail_nq = nfail;
        test_nq = test;
        last_up_nq = last_up;
        last_ok_nq = last_ok;
        run_d_nq = run_d;
        sig_prev_nq = sig_prev;
        sacc_nq = sacc;
        nosig_nq = nosig;
        gate_nq = gate;
        cal_done_nq = cal_done;
        cal_fail_nq = cal_fail;
        sig_prev_nq = sig_cnt;
        run_d_nq    = run;
        if (!en) begin
            eq_nq     = 1'b0;
            sub_nq    = U_DUMP;
            n_nq      = 16'd0;
            vcnt_nq   = 16'sd0;
            sacc_nq   = 16'd0;
            os_sum_nq = 20'sd0;
            gate_nq   = 1'b0;
        end else if (phase == P_OFF) begin
            phase_nq   = os_skip ? P_SRCH : P_OS;
            trim_nq    = trim_init;
            os_code_nq = (os_init == 6'b100000) ? -6'sd31 : os_init;
            cal_act_nq = 1'b1;
            os_act_nq  = !os_skip;
            step_lg_nq = step0_lg;
            tidx_nq    = 3'd0;
            sub_nq     = U_DUMP;
            n_nq       = 16'd0;
            eq_nq      = !os_skip;  // the offset trim's dump begins; with it skipped, SEARCH waits for run
        end else begin
            // a new lock after a freeze: the operating point may have moved (a word change, a
            // loss of lock), so tracking starts again from its short windows and cal_done waits
            // for a new bracket
            if ((phase == P_TRACK || retrim) && run && !run_d) begin
                tidx_nq     = 3'd0;
                last_ok_nq  = 1'b0;
                cal_done_nq = 1'b0;
            end
            case (sub)
                U_DUMP: begin
                    eq_nq   = 1'b1;
                    sacc_nq = 16'd0;
                    gate_nq = test && at_lo && (phase == P_TRACK);
                    if (n == lim(dump_lg)) begin
                        n_nq = 16'd0;
                        if (phase == P_OS) begin
                            sub_nq = U_STEP;
                        end else begin
                            sub_nq = U_INT;
                            eq_nq  = 1'b0;
                        end
                    end else n_nq = n + 16'd1;
                end
                U_STEP: begin  // offset trim, eq = 1
                    eq_nq = 1'b1;
                    if (n[0]) os_code_nq = os_mv;
                    if (n[0] && os_avg_on && n_hi) os_sum_nq = os_sum_nx;
                    if (n == lim(oslen_lg)) begin
                        n_nq      = 16'd0;
                        sub_nq    = U_BIAS;
                        os_sum_nq = 20'sd0;
                        vcnt_nq   = 16'sd0;
                        if (os_avg_on) os_code_nq = os_avg;
                    end else n_nq = n + 16'd1;
                end
                U_BIAS: begin  // the offset's vote at the kept code, eq = 1
                    // evaluations at n = 1 .. 2^(oslen_lg-1): 2^(oslen_lg-1) of them, the count
                    // bthr's shift assumes (the read at n = 0 raced the code's change)
                    eq_nq = 1'b1;
                    if (n != 16'd0) vcnt_nq = vfin;
                    if (n > lim(oslen_lg - 4'd1)) begin
                        n_nq      = 16'd0;
                        phase_nq  = retrim ? P_TRACK : P_SRCH;
                        retrim_nq = 1'b0;
                        sub_nq    = U_DUMP;
                        vcnt_nq  = 16'sd0;
                        bias_nq  = (n != 16'd0) ? vfin : vcnt;
                    end else n_nq = n + 16'd1;
                end
                default: begin  // U_INT: integrate, eq = 0
                    hist_nq = {hist[0], cmp_v};
                    sacc_nq = sacc_nx;
                    if (in_q) vcnt_nq = vfin;
                    if (n == lim(wlg)) begin
                        n_nq    = 16'd0;
                        vcnt_nq = 16'sd0;
                        sub_nq  = U_DUMP;
                        eq_nq   = 1'b1;
                        nosig_nq = !has_sig;
                        // the background re-trim (os_refresh): after every 16 tracking windows
                        if (phase == P_TRACK) begin
                            rcnt_nq = rcnt + 4'd1;
                            if (os_refresh && !os_skip && rcnt == RT_N1) begin
                                phase_nq  = P_OS;
                                retrim_nq = 1'b1;
                                rcnt_nq   = 4'd0;
                            end
                        end
                        if (!has_sig) begin
                            // nothing to correlate: no move, nothing advances
                        end else if (phase == P_SRCH) begin
                            if (decisive) trim_nq = trim_mv;
                            if (step_lg == 3'd0) begin
                                phase_nq   = P_TRACK;
                                tidx_nq    = 3'd0;
                                last_up_nq = up;
                                last_ok_nq = decisive;
                            end else begin
                                step_lg_nq = step_lg - 3'd1;
                            end
                        end else if (test) begin
                            if (beyond) begin  // the reach test failed
                                if (nfail + 4'd1 >= fail_n) begin
                                    cal_fail_nq = 1'b1;
                                    cal_done_nq = 1'b0;
                                end
                                if (nfail != 4'hF) nfail_nq = nfail + 4'd1;
                            end else begin
                                nfail_nq = 4'd0;
                                test_nq  = 1'b0;
                                if (at_lo && !cal_fail) cal_done_nq = 1'b1;
                            end
                        end else begin
                            // a vote inside the dead band holds the trim and doubles the
                            // next window; a decisive one moves it and keeps the length
                            if (!decisive) begin
                                if (tidx != 3'd7) tidx_nq = tidx + 3'd1;
                                // held in a window that would have seen a step: done
                                if (wlg >= win0_lg + 4'd2 && !cal_fail) cal_done_nq = 1'b1;
                            end else begin
                                if (beyond) begin
                                    test_nq = 1'b1;
                                end else begin
                                    trim_nq  = trim_mv;
                                    nfail_nq = 4'd0;
                                    if (last_ok && (up != last_up) && !cal_fail) cal_done_nq = 1'b1;
                                end
                                last_up_nq = up;
                                last_ok_nq = 1'b1;
                            end
                        end
                    end else begin
                        eq_nq = 1'b0;
                        n_nq  = n + 16'd1;
                    end
                end
            endcase
        end
    end

    logic frozen, en_main, en_dec, en_os, gclk_main, gclk_dec, gclk_os;
    assign frozen  = !eq && (sub == U_DUMP) && (n == 16'd0) && (vcnt == 16'sd0) && (sacc == 16'd0) && !gate;
    assign en_main = en || !frozen;
    assign en_dec  = (phase == P_OFF) || (sub == U_BIAS) || ((sub == U_INT) && (n == lim(wlg))) || (run && !run_d);
    assign en_os   = (phase == P_OFF) || (sub == U_STEP) || (sub == U_BIAS) || (os_sum != 20'sd0);
    kc_icg u_cg_main (
        .clk (clk),
        .en  (en_main),
        .gclk(gclk_main)
    );
    kc_icg u_cg_dec (
        .clk (clk),
        .en  (en_dec),
        .gclk(gclk_dec)
    );
    kc_icg u_cg_os (
        .clk (clk),
        .en  (en_os),
        .gclk(gclk_os)
    );
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sig_prev <= 8'd0;
            run_d    <= 1'b0;
        end else begin
            sig_prev <= sig_prev_nq;
            run_d    <= run_d_nq;
        end
    end
    always_ff @(negedge gclk_main or negedge rst_n) begin
        if (!rst_n) begin
            sub  <= U_DUMP;
            n    <= 16'd0;
            hist <= 2'b00;
            vcnt <= 16'sd0;
            sacc <= 16'd0;
            eq   <= 1'b0;
            gate <= 1'b0;
        end else begin
            sub  <= sub_nq;
            n    <= n_nq;
            hist <= hist_nq;
            vcnt <= vcnt_nq;
            sacc <= sacc_nq;
            eq   <= eq_nq;
            gate <= gate_nq;
        end
    end
    always_ff @(negedge gclk_dec or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= P_OFF;
            trim     <= 5'd16;
            step_lg  <= 3'd0;
            tidx     <= 3'd0;
            nfail    <= 4'd0;
            test     <= 1'b0;
            last_up  <= 1'b0;
            last_ok  <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            rcnt     <= 4'd0;
            retrim   <= 1'b0;
            nosig    <= 1'b0;
            cal_act  <= 1'b0;
            os_act   <= 1'b0;
        end else begin
            phase    <= phase_nq;
            trim     <= trim_nq;
            step_lg  <= step_lg_nq;
            tidx     <= tidx_nq;
            nfail    <= nfail_nq;
            test     <= test_nq;
            last_up  <= last_up_nq;
            last_ok  <= last_ok_nq;
            cal_done <= cal_done_nq;
            cal_fail <= cal_fail_nq;
            rcnt     <= rcnt_nq;
            retrim   <= retrim_nq;
            nosig    <= nosig_nq;
            cal_act  <= cal_act_nq;
            os_act   <= os_act_nq;
        end
    end
    always_ff @(negedge gclk_os or negedge rst_n) begin
        if (!rst_n) begin
            os_code <= 6'd0;
            os_sum  <= 20'sd0;
            bias    <= 16'sd0;
        end else begin
            os_code <= os_code_nq;
            os_sum  <= os_sum_nq;
            bias    <= bias_nq;
        end
    end
endmodule
