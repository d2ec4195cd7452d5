// tests/views/tb_beh.sv: the bench of the behavioural model views/kc_macro_beh.sv (tests/views/test_beh.sh runs
// it and compares its figures with kcsim's; views/README.md "The test").
//
// It drives the documented sequence (docs/registers.md "Order of operations") on the model's pins, with kcsim's
// times where kcsim makes the same step (model/loop.cpp: rst_n pulsed at 0, the writes, EN, pll_en at 100 ns):
//   rst_n low, released on a cfg_clk rise; ID read; FRAC, NINT (+nint, +frac; default 16.4), CTRL = 3 (what
//   kcsim writes), STAT read (cfg_err); EN = 1; pll_en at 100 ns; lock; oe; cal_done; the output frequency over
//   1 us from 5 us; at 14 us a refused write (CTRL with EN = 1) and STAT's werr, then its W1C; at 14.5 us EN =
//   0b011 (oe_off) and at 15.0 us EN = 0b001 (auto); at 16 us a word change (+nint2, +frac2; default 18.2) as
//   kcsim's --word-at-us 16 --word 18.2, the relock, the new frequency, cal_done's fall and rise; at 24 us EN =
//   0b101 (oe_on) and a word change back to +nint/+frac, the output kept on through its relock, then EN = 1;
//   at 28 us the disable (EN = 0) and STAT read after it.
// It prints `name = value` lines and `event T NAME V` lines (T in us after pll_en's rise) at every change of
// lock, cal_done, cal_fail, cfg_err, lol, oe and state, and of STAT's werr as read. Times are counted by the
// bench only (limits by count: the run ends at 28.6 us whatever happens; a wait that times out prints 1e9).
`timescale 1ns / 1fs
module tb_beh;
    logic        ref_clk = 1'b0, cfg_clk = 1'b0, rst_n = 1'b0, pll_en = 1'b0, cfg_we = 1'b0;
    logic [3:0]  cfg_addr = 4'd0;
    logic [15:0] cfg_wdata = 16'd0;
    wire  [15:0] cfg_rdata;
    wire         lock, cal_done, cal_fail, cfg_err, lol, oe, clk_out;
    wire  [3:0]  state;

    kc_macro_beh u_dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .pll_en(pll_en), .cfg_clk(cfg_clk), .cfg_we(cfg_we), .cfg_addr(cfg_addr),
        .cfg_wdata(cfg_wdata), .cfg_rdata(cfg_rdata), .lock(lock), .cal_done(cal_done), .cal_fail(cal_fail),
        .cfg_err(cfg_err), .lol(lol), .state(state), .oe(oe), .clk_out(clk_out)
    );

    // ref 250 MHz (rises at 1 + 4k ns, as kcsim's), cfg_clk 500 MHz (rises at 0.5 + 2k ns)
    initial begin
        #1.0;
        forever begin ref_clk = 1'b1; #2.0; ref_clk = 1'b0; #2.0; end
    end
    initial begin
        #0.5;
        forever begin cfg_clk = 1'b1; #1.0; cfg_clk = 1'b0; #1.0; end
    end

    localparam realtime T_PLL = 100.0;
    function automatic real us(input realtime t);
        return (t - T_PLL) / 1000.0;
    endfunction

    // ---- the bus: drive on cfg_clk's fall, taken on its rise ----
    task automatic wr(input logic [3:0] a, input logic [15:0] d);
        @(negedge cfg_clk); cfg_we = 1'b1; cfg_addr = a; cfg_wdata = d;
        @(negedge cfg_clk); cfg_we = 1'b0;
    endtask
    task automatic rd(input logic [3:0] a, output logic [15:0] d);
        @(negedge cfg_clk); cfg_addr = a;
        @(posedge cfg_clk); @(negedge cfg_clk); d = cfg_rdata;
    endtask
    // STAT after the snapshot handshake has renewed (a few cfg_clk periods and reference periods)
    task automatic rd_stat(output logic [15:0] d);
        repeat (40) @(posedge cfg_clk);
        rd(4'd9, d);
    endtask

    // ---- events ----
    logic       cfg_err_ever = 1'b0, lol_ever = 1'b0, cal_fail_ever = 1'b0;
    always @(lock)     $display("event %.4f lock %0d", us($realtime), lock);
    always @(cal_done) $display("event %.4f cal_done %0d", us($realtime), cal_done);
    always @(cal_fail) begin $display("event %.4f cal_fail %0d", us($realtime), cal_fail); if (cal_fail) cal_fail_ever = 1'b1; end
    always @(cfg_err)  begin $display("event %.4f cfg_err %0d", us($realtime), cfg_err); if (cfg_err && rst_n) cfg_err_ever = 1'b1; end
    always @(lol)      begin $display("event %.4f lol %0d", us($realtime), lol); if (lol) lol_ever = 1'b1; end
    always @(oe)       $display("event %.4f oe %0d", us($realtime), oe);
    always @(state)    $display("event %.4f state %0d", us($realtime), state);

    // ---- the output clock: every pulse's high and low time, edges while oe has been 0 for > 2 ns ----
    realtime t_rise = -1.0, t_fall = -1.0, t_oe_fell = 0.0;
    realtime min_high = 1.0e9, min_low = 1.0e9;
    int      bad_edges = 0, n_rises = 0;
    realtime first_clk_rise = -1.0;
    always @(negedge oe) t_oe_fell = $realtime;
    logic count_drops = 1'b0;
    int   oe_drops = 0;
    always @(negedge oe) if (count_drops) oe_drops++;
    always @(posedge clk_out) begin
        if (t_fall >= 0.0 && $realtime - t_fall < min_low) min_low = $realtime - t_fall;
        if (!oe && $realtime - t_oe_fell > 2.0) bad_edges++;
        if (first_clk_rise < 0.0) first_clk_rise = $realtime;
        t_rise = $realtime;
        n_rises++;
    end
    always @(negedge clk_out) begin
        if (t_rise >= 0.0 && $realtime - t_rise < min_high) min_high = $realtime - t_rise;
        t_fall = $realtime;
    end
    // the mean frequency over [t0, t0 + len): rising edges counted, first to last
    task automatic fmeas(input realtime t0, input realtime len, output real f_ghz, output int edges);
        realtime ta, tb;
        int      n0;
        at(t0);
        @(posedge clk_out); ta = $realtime; n0 = n_rises;
        #(len - ($realtime - t0));
        @(posedge clk_out); tb = $realtime;
        edges = n_rises - n0;
        f_ghz = (edges > 0 && tb > ta) ? real'(edges) / (tb - ta) : 0.0;
    endtask
    // clk_out's rising edges in [t0, t0 + len)
    task automatic edges_in(input realtime t0, input realtime len, output int edges);
        int n0;
        at(t0);
        n0 = n_rises;
        #(len);
        edges = n_rises - n0;
    endtask
    // wait for a level with a limit (ns from now): the time, or -1
`define WAIT_FOR(SIG, V, LIMIT, T) \
        T = -1.0; \
        fork \
            begin wait (SIG === V); T = $realtime; end \
            begin #(LIMIT); end \
        join_any \
        disable fork;

    // wait until the absolute time t (ns); a bench already past it is an error (its timeline broken)
    task automatic at(input realtime t);
        if (t < $realtime) begin
            $display("bench_error = late: at %.4f ns asked for %.4f ns", $realtime, t);
            $fatal(1, "tb_beh: timeline broken");
        end
        if (t > $realtime) #(t - $realtime);
    endtask

    int unsigned nint, frac, nint2, frac2;
    logic [15:0] d;
    realtime     t_lock, t_oe, t_cd, t_wr, t_relock, t_cd_fall, t_cd2, t_oe2, t_lock3, t_dis;
    real         f1, f2;
    int          e1, e2, e_off, e_back, e_relock_on, e_after_dis;
    function automatic real rnum(input realtime t);
        return (t < 0.0) ? 1.0e9 : us(t);
    endfunction

    initial begin
        if (!$value$plusargs("nint=%d", nint))   nint  = 16;
        if (!$value$plusargs("frac=%d", frac))   frac  = 26214;
        if (!$value$plusargs("nint2=%d", nint2)) nint2 = 18;
        if (!$value$plusargs("frac2=%d", frac2)) frac2 = 13107;
        $display("word_nint = %0d", nint);
        $display("word_frac = %0d", frac);
        $display("word2_nint = %0d", nint2);
        $display("word2_frac = %0d", frac2);
        $display("corner = %s", u_dut.CORNER);
        // rst_n: released from a flop on cfg_clk (right after its rise)
        repeat (3) @(posedge cfg_clk);
        #0.1 rst_n = 1'b1;
        rd(4'd12, d);
        $display("id = %0d", d);
        wr(4'd0, frac[15:0]);
        wr(4'd1, nint[15:0]);
        wr(4'd2, 16'd3);
        repeat (4) @(posedge cfg_clk);
        rd(4'd9, d);
        $display("stat_before_en = %0d", d);
        wr(4'd8, 16'd1);
        at(T_PLL);
        pll_en = 1'b1;
        // lock, oe, the first clock edge, cal_done
        `WAIT_FOR(lock, 1'b1, 20000.0, t_lock)
        `WAIT_FOR(oe, 1'b1, 1000.0, t_oe)
        $display("beh_lock_us = %.4f", rnum(t_lock));
        $display("beh_oe_us = %.4f", rnum(t_oe));
        fmeas(T_PLL + 5000.0, 1000.0, f1, e1);
        $display("beh_first_edge_us = %.4f", rnum(first_clk_rise));
        $display("beh_fout_ghz = %.9f", f1);
        $display("beh_fout_edges = %0d", e1);
        `WAIT_FOR(cal_done, 1'b1, T_PLL + 13900.0 - $realtime, t_cd)
        $display("beh_cal_done_us = %.4f", rnum(t_cd));
        // the refused write: CTRL while EN = 1
        at(T_PLL + 14000.0);
        wr(4'd2, 16'd3);
        rd_stat(d);
        $display("event %.4f werr %0d", us($realtime), d[1]);
        $display("beh_werr = %0d", d[1]);
        wr(4'd9, 16'd2);
        rd_stat(d);
        $display("event %.4f werr %0d", us($realtime), d[1]);
        $display("beh_werr_cleared = %0d", d[1] ? 0 : 1);
        // oe forced off, then auto again
        at(T_PLL + 14500.0);
        wr(4'd8, 16'd3);
        edges_in(T_PLL + 14700.0, 300.0, e_off);
        $display("beh_edges_oe_off = %0d", e_off);
        at(T_PLL + 15000.0);
        wr(4'd8, 16'd1);
        edges_in(T_PLL + 15200.0, 300.0, e_back);
        $display("beh_edges_oe_auto = %0d", e_back);
        // the word change at 16 us (FRAC staged, NINT commits), as kcsim's --word-at-us 16
        at(T_PLL + 16000.0);
        wr(4'd0, frac2[15:0]);
        t_wr = $realtime;
        wr(4'd1, nint2[15:0]);
        `WAIT_FOR(lock, 1'b0, 1000.0, t_relock)
        `WAIT_FOR(lock, 1'b1, 8000.0, t_relock)
        $display("beh_relock_lock_us = %.4f", (t_relock < 0.0) ? 1.0e9 : (t_relock - t_wr) / 1000.0);
        `WAIT_FOR(oe, 1'b1, 1000.0, t_oe2)
        $display("beh_oe2_us = %.4f", rnum(t_oe2));
        `WAIT_FOR(cal_done, 1'b0, 1000.0, t_cd_fall)
        $display("beh_cal_done_fall_us = %.4f", rnum(t_cd_fall));
        fmeas($realtime + 100.0, 1000.0, f2, e2);
        $display("beh_fout2_ghz = %.9f", f2);
        $display("beh_fout2_edges = %0d", e2);
        `WAIT_FOR(cal_done, 1'b1, T_PLL + 23900.0 - $realtime, t_cd2)
        $display("beh_cal_done2_us = %.4f", rnum(t_cd2));
        // oe_on through a relock: the word back, the output kept on
        at(T_PLL + 24000.0);
        wr(4'd8, 16'd5);
        repeat (20) @(posedge cfg_clk);
        oe_drops = 0;
        count_drops = 1'b1;
        wr(4'd0, frac[15:0]);
        wr(4'd1, nint[15:0]);
        `WAIT_FOR(lock, 1'b0, 1000.0, t_lock3)
        edges_in($realtime + 100.0, 200.0, e_relock_on);
        `WAIT_FOR(lock, 1'b1, 8000.0, t_lock3)
        count_drops = 1'b0;
        $display("beh_oe_on_drops = %0d", oe_drops);
        $display("beh_edges_oe_on_relock = %0d", e_relock_on);
        $display("beh_lock3_us = %.4f", rnum(t_lock3));
        wr(4'd8, 16'd1);
        // the disable
        at(T_PLL + 28000.0);
        wr(4'd8, 16'd0);
        t_dis = $realtime;
        rd_stat(d);
        $display("event %.4f stat_state %0d", us($realtime), d[15:12]);
        $display("beh_rd_state_after_disable = %0d", d[15:12]);
        $display("beh_rd_lock_after_disable = %0d", d[6]);
        edges_in(t_dis + 100.0, 400.0, e_after_dis);
        $display("beh_state_pin_after_disable = %0d", state);
        $display("beh_oe_after_disable = %0d", oe);
        $display("beh_edges_after_disable = %0d", e_after_dis);
        $display("beh_bad_edges = %0d", bad_edges);
        $display("beh_min_high_ps = %.3f", min_high * 1000.0);
        $display("beh_min_low_ps = %.3f", min_low * 1000.0);
        $display("beh_cfg_err_ever = %0d", cfg_err_ever);
        $display("beh_lol_ever = %0d", lol_ever);
        $display("beh_cal_fail_ever = %0d", cal_fail_ever);
        $display("beh_end_us = %.4f", us($realtime));
        $finish;
    end
endmodule
