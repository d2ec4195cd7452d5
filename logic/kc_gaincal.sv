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
// rst_n: the reference domain's reset (clears the calibration: it restarts after pll_en rises).
//
// run = 1 (from kc_seq: LOCKED and calibration on): the calibration runs; run = 0 freezes it (eq = 0,
// trim and offset code held) and the window in progress is restarted when run returns: so the
// calibration is frozen until lock and during a loss of lock.
// phase: 0 not started, 1 OS, 2 SEARCH, 3 TRACK (kc_seq shows 6, 7, 8).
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
//  SEARCH binary search of the trim from trim_init: windows of eq = 0 for M = 2^(win0_lg + i)
//         periods, i = 0, 1, ... (capped at 2^15), each after a dump of D periods with eq = 1; at
//         the window's end the decision moves the trim by +-2^step0_lg, then half that, ..., down to
//         +-1 (steps 8, 4, 2, 1 from 16 reach 1..31); cal_done = 1 after the +-1 step.
//         The decision: vote = 1: a vote of the comparator's evaluations read over the window's last
//         quarter (M/4 of them: the differential voltage has ramped for at least three quarters of
//         the window in each, and each carries its own noise, so the vote's noise is about
//         sqrt(M/4) times smaller than one evaluation's); up when the ups outnumber the downs, a tie
//         going to the last evaluation. vote = 0: the majority of the last three evaluations when
//         maj3 = 1, else the last one.
//  TRACK  the same windows with M = 2^wint_lg and +-1 steps, for ever.
// os_refresh = 1: at the last period of each dump (eq = 1 for D - 1 periods) one offset step, so the
// offset trim follows a drift.
// cal_fail (sticky until reset): fail_n windows in a row whose decision asks to go beyond the trim's
// end (up at 31, or down at 0).
// cal_act: the trim output is the calibration's (from the start on); os_act: the offset code is.
// The evaluations of the vote and of maj3 are the comparator's at the falls before the one that ends
// the window (read at the window's last falls): all made with eq = 0 (needs M >= 4).
module kc_gaincal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       cmp_q,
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
    output logic       cal_fail
);
    localparam logic [1:0] P_OFF = 2'd0, P_OS = 2'd1, P_SRCH = 2'd2, P_TRACK = 2'd3;
    localparam logic [1:0] U_DUMP = 2'd0, U_STEP = 2'd1, U_INT = 2'd2;

    // Comparator decision: sampled on ref's rising edge (see the header).
    logic cmp_r;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cmp_r <= 1'b0;
        else        cmp_r <= cmp_q;
    end

    logic [1:0]  sub;
    logic [15:0] n;
    logic [2:0]  step_lg;
    logic [2:0]  widx;
    logic [1:0]  hist;      // the two evaluations before the last, in a window
    logic [3:0]  nfail;
    logic signed [19:0] os_sum;  // sum of the offset codes over the second half of the steps

    function automatic logic [15:0] lim(input logic [3:0] lg);
        return (16'd1 << lg) - 16'd1;
    endfunction

    // Window length of the gain phases (log2), capped at 15.
    logic [4:0] wsum;
    logic [3:0] wlg;
    assign wsum = {1'b0, win0_lg} + {2'b00, widx};
    assign wlg  = (phase == P_TRACK) ? wint_lg : ((wsum > 5'd15) ? 4'd15 : wsum[3:0]);

    // Vote over the window's last quarter: +1 for each q = 1 read there, -1 for each q = 0.
    logic        [16:0] mlen, qstart;
    logic signed [15:0] vcnt, vfin;
    logic               in_q;
    assign mlen   = 17'd1 << wlg;
    assign qstart = mlen - (mlen >> 2);
    assign in_q   = ({1'b0, n} >= qstart);
    assign vfin   = vcnt + (cmp_r ? 16'sd1 : -16'sd1);

    // Decision at a window's end: q = 1 asks the trim up.
    logic up;
    assign up = vote ? ((vfin > 16'sd0) || ((vfin == 16'sd0) && cmp_r))
              : maj3 ? ((hist[1] & hist[0]) | (hist[1] & cmp_r) | (hist[0] & cmp_r)) : cmp_r;

    // Trim move, saturated to 0..31.
    logic [4:0] step;
    logic [5:0] t_up, t_dn;
    logic [4:0] trim_mv;
    assign step    = (phase == P_TRACK) ? 5'd1 : (5'd1 << step_lg);
    assign t_up    = {1'b0, trim} + {1'b0, step};
    assign t_dn    = {1'b0, trim} - {1'b0, step};
    assign trim_mv = up ? (t_up[5] ? 5'd31 : t_up[4:0]) : (t_dn[5] ? 5'd0 : t_dn[4:0]);
    logic beyond;
    assign beyond = up ? (trim == 5'd31) : (trim == 5'd0);

    // Offset step against the decision, saturated to -31..+31.
    logic signed [5:0] os_mv;
    assign os_mv = cmp_r ? ((os_code == -6'sd31) ? os_code : os_code - 6'sd1)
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

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= P_OFF;
            sub      <= U_DUMP;
            n        <= 16'd0;
            trim     <= 5'd16;
            os_code  <= 6'd0;
            eq       <= 1'b0;
            cal_act  <= 1'b0;
            os_act   <= 1'b0;
            step_lg  <= 3'd0;
            widx     <= 3'd0;
            hist     <= 2'b00;
            vcnt     <= 16'sd0;
            os_sum   <= 20'sd0;
            nfail    <= 4'd0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else if (!run) begin
            eq   <= 1'b0;
            sub  <= U_DUMP;
            n    <= 16'd0;
            vcnt <= 16'sd0;
            os_sum <= 20'sd0;
        end else if (phase == P_OFF) begin
            phase   <= os_skip ? P_SRCH : P_OS;
            trim    <= trim_init;
            os_code <= (os_init == 6'b100000) ? -6'sd31 : os_init;
            cal_act <= 1'b1;
            os_act  <= !os_skip;
            step_lg <= step0_lg;
            widx    <= 3'd0;
            sub     <= U_DUMP;
            n       <= 16'd0;
            eq      <= 1'b1;
        end else begin
            case (sub)
                U_DUMP: begin
                    eq <= 1'b1;
                    if (n == lim(dump_lg)) begin
                        n <= 16'd0;
                        if (phase == P_OS) begin
                            sub <= U_STEP;
                        end else begin
                            if (os_refresh && !os_skip) os_code <= os_mv;
                            sub <= U_INT;
                            eq  <= 1'b0;
                        end
                    end else n <= n + 16'd1;
                end
                U_STEP: begin  // offset trim, eq = 1
                    eq <= 1'b1;
                    if (n[0]) os_code <= os_mv;
                    if (n[0] && os_avg_on && n_hi) os_sum <= os_sum_nx;
                    if (n == lim(oslen_lg)) begin
                        n      <= 16'd0;
                        phase  <= P_SRCH;
                        sub    <= U_DUMP;
                        os_sum <= 20'sd0;
                        if (os_avg_on) os_code <= os_avg;
                    end else n <= n + 16'd1;
                end
                default: begin  // U_INT: integrate, eq = 0
                    hist <= {hist[0], cmp_r};
                    if (in_q) vcnt <= vfin;
                    if (n == lim(wlg)) begin
                        n    <= 16'd0;
                        vcnt <= 16'sd0;
                        sub  <= U_DUMP;
                        eq   <= 1'b1;
                        trim <= trim_mv;
                        if (beyond) begin
                            if (nfail + 4'd1 >= fail_n) cal_fail <= 1'b1;
                            if (nfail != 4'hF) nfail <= nfail + 4'd1;
                        end else nfail <= 4'd0;
                        if (phase == P_SRCH) begin
                            if (step_lg == 3'd0) begin
                                phase    <= P_TRACK;
                                cal_done <= 1'b1;
                            end else begin
                                step_lg <= step_lg - 3'd1;
                                widx    <= widx + 3'd1;
                            end
                        end
                    end else begin
                        eq <= 1'b0;
                        n  <= n + 16'd1;
                    end
                end
            endcase
        end
    end
endmodule
