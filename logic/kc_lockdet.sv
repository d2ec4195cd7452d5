// kc_lockdet: lock and loss-of-lock detector of kiloclock-fracn (reference domain).
//
// Clock: clk = ref, every flop on its FALLING edge; rst_n: the reference domain's reset.
// Inputs, both from the divider domain through 2-flop synchronisers (kc_logic):
//   cnt   : the count of divider cycles (Gray-coded there, binary here);
//   ph_ok : ref's level at divo's falling edge (kc_divmon): 1 when the divider's rising edge lies
//           in [t_ref - 4 Tvco, t_ref + Tref/2 - 4 Tvco), the phase window. At 250 MHz (Tref/2 =
//           2 ns, a 50% duty reference): -0.83..+1.17 ns at 4.8 GHz, -0.98..+1.02 ns at 4.1 GHz,
//           -1.25..+0.75 ns at 3.2 GHz. The modulator moves the divider edge by up to +-1 VCO
//           period (about +-0.3 ns) and the static phase error is within 25 ps: the window holds
//           both with at least 0.45 ns to spare.
// A reference period is GOOD when exactly one divider cycle was counted in it (cnt moved by 1:
// none or two means the frequencies differ, or a cycle slipped) and ph_ok = 1.
// Lock: after K = 2^lockk_lg good periods in a row (lock = 1). A frequency error of f makes the
// phase walk 4 ns * f a period through the 2 ns window, so K = 256 good periods in a row bound
// it below 0.2%. Loss: while locked, the periods go in blocks of 2^lolwin_lg; the lol_bad-th bad
// period in one block drops lock (loss = 1 for one period); then K good periods in a row lock
// again. clr (synchronous, from the sequencer outside CLOSE, LOCKED and MANUAL) clears everything,
// so an open loop that happens to sit near the reference frequency never shows lock.
module kc_lockdet (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clr,
    input  logic [15:0] cnt,
    input  logic        ph_ok,
    input  logic [3:0]  lockk_lg,
    input  logic [3:0]  lolwin_lg,
    input  logic [3:0]  lol_bad,
    output logic        lock,
    output logic        loss
);
    logic [15:0] cnt_prev, run, blk;
    logic [3:0]  nbad;
    logic        good;

    function automatic logic [15:0] lim(input logic [3:0] lg);
        return (16'd1 << lg) - 16'd1;
    endfunction

    assign good = ((cnt - cnt_prev) == 16'd1) && ph_ok;

    // Clock gating of the lock counter run (the issue "A clock for a real clock tree", repair 3:
    // power): locked, run is set to 0 at every fall, so from the second fall of an unbroken lock on
    // (lock and lock_d, lock one period ago, both 1) it is 0 already and its 16 flops take their clock
    // through kc_icg with en = !(lock && lock_d); the next values are the same as ungated, to the bit.
    logic lock_d, gclk;
    kc_icg u_cg (
        .clk (clk),
        .en  (!(lock && lock_d)),
        .gclk(gclk)
    );
    always_ff @(negedge gclk or negedge rst_n) begin
        if (!rst_n)                    run <= 16'd0;
        else if (clr)                  run <= 16'd0;
        else if (!lock) begin
            if (!good)                 run <= 16'd0;
            else if (run != lim(lockk_lg)) run <= run + 16'd1;  // at the K-th: lock rises, run stays
        end else                       run <= 16'd0;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cnt_prev <= 16'd0;
            blk      <= 16'd0;
            nbad     <= 4'd0;
            lock     <= 1'b0;
            lock_d   <= 1'b0;
            loss     <= 1'b0;
        end else begin
            cnt_prev <= cnt;
            lock_d   <= lock;
            loss     <= 1'b0;
            if (clr) begin
                blk  <= 16'd0;
                nbad <= 4'd0;
                lock <= 1'b0;
            end else if (!lock) begin
                blk  <= 16'd0;
                nbad <= 4'd0;
                if (good && (run == lim(lockk_lg))) lock <= 1'b1;  // the K-th good period in a row
            end else begin
                if (!good && (nbad + 4'd1 >= lol_bad)) begin
                    lock <= 1'b0;
                    loss <= 1'b1;
                    blk  <= 16'd0;
                    nbad <= 4'd0;
                end else if (blk == lim(lolwin_lg)) begin
                    blk  <= 16'd0;
                    nbad <= 4'd0;
                end else begin
                    blk <= blk + 16'd1;
                    if (!good) nbad <= nbad + 4'd1;
                end
            end
        end
    end
endmodule
