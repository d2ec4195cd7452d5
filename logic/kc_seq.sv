// kc_seq: start-up sequencer of kiloclock-fracn (reference domain).
//
// Clock: clk = ref; every flop on its FALLING edge (so hold and the status it drives change half a
// reference period away from the PFD's rising edge). rst_n: the reference domain's synchronised
// reset (low while rst_n, pll_en or the register EN is low or cfg_err is set, released at the second
// falling edge of ref after they clear). All counts are in reference periods, 2^*_lg of them (kc_regs).
//
// States and their 4-bit codes (dout[41:38], see logic/README.md):
//   0 IDLE     in reset: pll_en = 0, EN = 0, rst_n = 0 or cfg_err = 1. hold = 0.
//   1 MANUAL   manual = 1 (transistor loop bench): no hold, no band search, no calibration; the
//              lock detector runs, lock = its flag, lol = a loss seen after it locked.
//   2 SETTLE   hold = 1 for 2^settle_lg periods: bias and vmid settle, the held halves reach vmid.
//   3 SEARCH   hold = 1, kc_band runs (band_run = 1) until it is done.
//   4 CLOSE    hold = 0, the loop closes; waits for the lock detector (cleared on entry). No lock
//              within 2^close_lg periods: back to SETTLE (a new search).
//   5 LOCKED   lock = 1; calibration (cal_run = 1) when cal_on. With the calibration running the
//              code shows its phase instead: 6 CAL_OS (offset trim), 7 CAL_SEARCH (binary search),
//              8 CAL_TRACK (tracking), and 9 CAL_HOLD while the calibration holds its trim for want
//              of a signal (cal_nosig: an integer word, or cancellation off; kc_gaincal). The
//              offset trim starts in CLOSE already (cal_os_run = 1 in CLOSE and LOCKED: it needs only
//              the halves equalised), so LOCKED often shows 7 at once. The lock detector's flag
//              falling (loss of lock): lol = 1
//              (sticky until the domain's reset: disable), calibration frozen, back to SETTLE (hold = 1, the held
//              halves return to vmid) and a new search.
//   10 FAIL    lock_fail = 1: tries attempts in a row (CLOSE's window ending without lock, counted
//              since the last lock, the enable or a word change) have failed. hold = 1 (the halves
//              held at vmid: the ring at the middle of its control window in the last band searched, a
//              bounded frequency, not a control voltage at a rail), no search, no calibration, lock = 0;
//              it stays there (wchg ignored) until the domain's reset (disable: EN = 0 or pll_en = 0),
//              after which a new enable starts a cold start again. tries = 0: no limit (the search
//              repeats for ever, as before the lock-failure flag).
// band_ovr_en = 1: SETTLE goes straight to CLOSE (no search; the band is the override).
// lol_ev: one period at each loss of lock (the same decision that sets lol), for the register block's
// sticky, clearable lol flag (a count in kc_logic).
// wchg (a word change, one reference period): from SEARCH, CLOSE or LOCKED (codes 3..9) back to
// SETTLE, lol unchanged (not a loss of lock), the calibration frozen by cal_run = 0 and keeping its
// trim, then a new search, CLOSE and lock; ignored in IDLE, MANUAL and SETTLE (a search still follows
// with the new word: the divider took it before wchg rises).
// Outputs hold, band_run, ld_clr, cal_run, cal_os_run, lock, lol_ev, lock_fail are flops loaded with the decode of the next state,
// so they change together with the state, glitch-free.
// lock_d (combinational): the value lock takes at the next fall, for kc_logic's output enable flop oe (an
// ungated flop on the same fall), so that oe in auto equals lock in every period. In a gated period (below)
// lock_d = lock = 1 (st = st_nx = LOCKED), so the gate makes no difference to it.
module kc_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       manual,
    input  logic       band_ovr_en,
    input  logic       cal_on,
    input  logic [3:0] settle_lg,
    input  logic [3:0] close_lg,
    input  logic [3:0] tries,
    input  logic       band_done,
    input  logic       ld_lock,
    input  logic       ld_loss,
    input  logic       wchg,
    input  logic [1:0] cal_phase,
    input  logic       cal_nosig,
    output logic [3:0] state,
    output logic       hold,
    output logic       band_run,
    output logic       ld_clr,
    output logic       cal_run,
    output logic       cal_os_run,
    output logic       lock,
    output logic       lock_d,
    output logic       lol,
    output logic       lol_ev,
    output logic       lock_fail
);
    typedef enum logic [2:0] {
        S_IDLE   = 3'd0,
        S_MANUAL = 3'd1,
        S_SETTLE = 3'd2,
        S_SEARCH = 3'd3,
        S_CLOSE  = 3'd4,
        S_LOCKED = 3'd5,
        S_FAIL   = 3'd6
    } st_t;

    st_t         st, st_nx;
    logic [15:0] n, n_nx;
    logic        lol_nx, ev_nx;
    logic [3:0]  natt, natt_nx;  // failed lock attempts in a row (CLOSE's window ended without lock)

    function automatic logic [15:0] lim(input logic [3:0] lg);
        return (16'd1 << lg) - 16'd1;
    endfunction

    always_comb begin
        st_nx  = st;
        n_nx   = 16'd0;
        lol_nx = lol;
        ev_nx  = 1'b0;
        natt_nx = natt;
        case (st)
            S_IDLE:   st_nx = manual ? S_MANUAL : S_SETTLE;
            S_MANUAL: if (ld_loss) begin
                lol_nx = 1'b1;
                ev_nx  = 1'b1;
            end
            S_SETTLE: begin
                if (n == lim(settle_lg)) st_nx = band_ovr_en ? S_CLOSE : S_SEARCH;
                else n_nx = n + 16'd1;
            end
            S_SEARCH: if (band_done) st_nx = S_CLOSE;
            S_CLOSE: begin
                if (ld_lock) begin
                    st_nx   = S_LOCKED;
                    natt_nx = 4'd0;
                end else if (n == lim(close_lg)) begin
                    // an attempt failed: the tries-th in a row ends in FAIL (tries = 0: no limit)
                    st_nx   = (tries != 4'd0 && natt + 4'd1 == tries) ? S_FAIL : S_SETTLE;
                    natt_nx = (natt == 4'd15) ? natt : natt + 4'd1;
                end else n_nx = n + 16'd1;
            end
            S_LOCKED: begin
                if (!ld_lock) begin
                    st_nx  = S_SETTLE;
                    lol_nx = 1'b1;
                    ev_nx  = 1'b1;
                end
            end
            S_FAIL: st_nx = S_FAIL;  // stays until the domain's reset
            default: st_nx = S_IDLE;
        endcase
        // A word change (wchg, one period, from kc_logic's handshake: the divider already runs the new
        // word): from SEARCH, CLOSE or LOCKED back to SETTLE and a new search, WITHOUT lol (a requested
        // change is not a loss of lock); the calibration is frozen by cal_run = 0 as on a loss.
        if (wchg && (st == S_SEARCH || st == S_CLOSE || st == S_LOCKED)) begin
            st_nx   = S_SETTLE;
            n_nx    = 16'd0;
            lol_nx  = lol;
            ev_nx   = 1'b0;
            natt_nx = 4'd0;  // a new word: its own attempts
        end
    end

    // Clock gating (the issue "A clock for a real clock tree", repair 3: power): LOCKED is entered only
    // from CLOSE, at a fall that sets n = 0, hold = band_run = ld_clr = 0, lock = 1 and cal_run =
    // cal_os_run = cal_on; while LOCKED holds (ld_lock = 1, no wchg) every next value equals the
    // present one as long as cal_on has not moved. So the flops take their clock through kc_icg but
    // for exactly those periods: en = 0 only when st = LOCKED, ld_lock = 1, wchg = 0 and cal_run and
    // cal_os_run equal cal_on (values after the last fall, as the next fall would use them).
    logic gclk, seq_en;
    assign seq_en = !((st == S_LOCKED) && ld_lock && !wchg && (cal_run == cal_on) && (cal_os_run == cal_on));
    kc_icg u_cg (
        .clk (clk),
        .en  (seq_en),
        .gclk(gclk)
    );

    assign lock_d = (st_nx == S_MANUAL) ? ld_lock : (st_nx == S_LOCKED);

    always_ff @(negedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            st       <= S_IDLE;
            n        <= 16'd0;
            lol      <= 1'b0;
            lol_ev   <= 1'b0;
            natt     <= 4'd0;
            lock_fail <= 1'b0;
            hold     <= 1'b0;
            band_run <= 1'b0;
            ld_clr   <= 1'b1;
            cal_run  <= 1'b0;
            cal_os_run <= 1'b0;
            lock     <= 1'b0;
        end else begin
            st       <= st_nx;
            n        <= n_nx;
            lol      <= lol_nx;
            lol_ev   <= ev_nx;
            natt     <= natt_nx;
            lock_fail <= (st_nx == S_FAIL);
            hold     <= (st_nx == S_SETTLE) || (st_nx == S_SEARCH) || (st_nx == S_FAIL);
            band_run <= (st_nx == S_SEARCH);
            ld_clr   <= !((st_nx == S_MANUAL) || (st_nx == S_CLOSE) || (st_nx == S_LOCKED));
            cal_run  <= (st_nx == S_LOCKED) && cal_on;
            cal_os_run <= ((st_nx == S_CLOSE) || (st_nx == S_LOCKED)) && cal_on;
            lock     <= lock_d;
        end
    end

    // Status code: the state, or in LOCKED with the calibration started, its phase (6, 7, 8), or 9
    // while it holds for want of a signal.
    always_comb begin
        if (st == S_FAIL)                                         state = 4'd10;
        else if (st == S_LOCKED && cal_on && cal_nosig)           state = 4'd9;
        else if (st == S_LOCKED && cal_on && cal_phase != 2'd0) state = 4'd5 + {2'd0, cal_phase};
        else                                              state = {1'b0, st};
    end
endmodule
