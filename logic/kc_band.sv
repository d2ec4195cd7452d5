// kc_band: band search of kiloclock-fracn (reference domain), with the filter held (hold = 1).
//
// Clock: clk = ref, every flop on its FALLING edge; rst_n: the reference domain's reset.
// cnt: the count of divider cycles, from kc_divmon's Gray counter in the divider domain through a
// 16-bit 2-flop synchroniser and Gray-to-binary conversion (kc_logic). Both samples of a window
// carry the same synchroniser latency (2 reference periods), so their difference is the number of
// divider cycles in 2^bwin_lg reference periods (within one, from the edge that races a sample).
// The modulator runs during the search, so the divider's mean frequency is fvco/N.
//
// Search (starts when run rises, i.e. on entry to SEARCH): a binary search over the 4-bit band
// (code 0 = lowest frequency, 15 = highest), trials 8, then +-4, +-2, +-1. Each trial: set the band,
// wait 2^bwait_lg periods (the ring settles and the synchroniser's pipeline holds the new band's
// edges only; use bwait_lg >= 2), sample cnt, wait W = 2^bwin_lg periods, sample again; the trial
// passes when count <= W (the ring at the held voltage runs at or below the target N * fref) and
// its bit is kept. After 4 trials the largest passing band b is known, with its count c_lo; the
// last failing trial is always b + 1, with count c_hi. Result: the band CLOSEST to the target:
// b when W - c_lo <= c_hi - W (a tie goes to the lower band), else b + 1; 0 when no trial passed,
// 15 when all did. Four windows in all: 4 * (2^bwait_lg + 2^bwin_lg) periods, plus 2.
// band_act rises with the first trial (from then on band drives the ring) and stays until reset;
// done = 1 from the result until run falls. A new rise of run starts a new search.
// Clock gating (the issue "A clock for a real clock tree", repair 3: power): the search's flops take
// their clock through kc_icg with en = run | run_d (run_d: run one period ago, an ungated flop).
// While run = 0 every flop's next value is its own but for st, n and done, which the first fall with
// run = 0 sets to IDLE, 0 and 0; from the second such fall on (run and run_d both 0) nothing would
// change, so gating those falls leaves every value as it was, to the bit. Locked (run = 0) the 80
// flops take no clock.
module kc_band (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [15:0] cnt,
    input  logic [3:0]  bwin_lg,
    input  logic [3:0]  bwait_lg,
    output logic [3:0]  band,
    output logic        band_act,
    output logic        done
);
    typedef enum logic [1:0] {
        B_IDLE  = 2'd0,
        B_WAIT  = 2'd1,
        B_COUNT = 2'd2,
        B_DONE  = 2'd3
    } bst_t;

    bst_t        st;
    logic [15:0] n, c0, c_lo, c_hi;
    logic [3:0]  result;
    logic [1:0]  bitpos;
    logic        have_lo, have_hi;

    function automatic logic [15:0] lim(input logic [3:0] lg);
        return (16'd1 << lg) - 16'd1;
    endfunction

    logic [15:0] w, count, d_lo, d_hi;
    logic        pass;
    logic [3:0]  res_nx, bit_nx;
    assign w      = 16'd1 << bwin_lg;
    assign count  = cnt - c0;
    assign pass   = (count <= w);
    assign res_nx = pass ? band : result;
    assign bit_nx = 4'd1 << (bitpos - 2'd1);

    logic run_d, gclk;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) run_d <= 1'b0;
        else        run_d <= run;
    end
    kc_icg u_cg (
        .clk (clk),
        .en  (run | run_d),
        .gclk(gclk)
    );

    always_ff @(negedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            st       <= B_IDLE;
            n        <= 16'd0;
            c0       <= 16'd0;
            c_lo     <= 16'd0;
            c_hi     <= 16'd0;
            result   <= 4'd0;
            bitpos   <= 2'd3;
            have_lo  <= 1'b0;
            have_hi  <= 1'b0;
            band     <= 4'd8;
            band_act <= 1'b0;
            done     <= 1'b0;
        end else if (!run) begin
            st   <= B_IDLE;
            n    <= 16'd0;
            done <= 1'b0;
        end else begin
            case (st)
                B_IDLE: begin
                    if (!done) begin
                        band     <= 4'b1000;
                        band_act <= 1'b1;
                        result   <= 4'd0;
                        bitpos   <= 2'd3;
                        have_lo  <= 1'b0;
                        have_hi  <= 1'b0;
                        n        <= 16'd0;
                        st       <= B_WAIT;
                    end
                end
                B_WAIT: begin
                    if (n == lim(bwait_lg)) begin
                        c0 <= cnt;
                        n  <= 16'd0;
                        st <= B_COUNT;
                    end else n <= n + 16'd1;
                end
                B_COUNT: begin
                    if (n == w - 16'd1) begin
                        n <= 16'd0;
                        if (pass) begin
                            c_lo    <= count;
                            have_lo <= 1'b1;
                        end else begin
                            c_hi    <= count;
                            have_hi <= 1'b1;
                        end
                        result <= res_nx;
                        if (bitpos == 2'd0) begin
                            st <= B_DONE;
                        end else begin
                            band   <= res_nx | bit_nx;
                            bitpos <= bitpos - 2'd1;
                            st     <= B_WAIT;
                        end
                    end else n <= n + 16'd1;
                end
                default: begin  // B_DONE: choose the closer of result and result + 1
                    if (!done) begin
                        if (!have_hi)      band <= 4'd15;
                        else if (!have_lo) band <= 4'd0;
                        else               band <= (d_lo <= d_hi) ? result : result + 4'd1;
                        done <= 1'b1;
                    end
                end
            endcase
        end
    end

    assign d_lo = w - c_lo;
    assign d_hi = c_hi - w;
endmodule
