// flow/replay_tb.v: replays a locked run of the model kcsim into the routed netlist of kc_logic and
// dumps the netlist's activity (flow/activity.sh; flow/README.md, "Power").
// The trace (kcsim with KC_DIN_TRACE, model/logic.h): one line an input change, "t_ps din dout", din and
// the Verilated logic's dout that followed it, in hexadecimal. Each din is applied at its time (changes
// that share a time 1 fs apart, in order), and the netlist's dout is compared with the trace's just
// before the next change, from the first change that pulls rst_n (din[2]) low on (before it the
// netlist's flops hold X, the Verilated ones 0): every mismatch counts (a replay that does not
// reproduce the run fails).
// The window: from the SETTLE-th rising edge of ref after the first at which the netlist's own lock
// (dout[33]) and cal_done (dout[34]) are both 1, for PERIODS reference periods: $dumpvars of the
// netlist's nets (depth 1: the flat netlist's nets and ports, not the cells' insides) from its start, and
// $dumpall at its end, so the file spans exactly PERIODS reference periods.
// Plusargs: +trace=FILE +vcd=FILE +settle=N +periods=N. Prints "replay: ..." figure lines; calls
// $fatal on a short or garbled trace, on no lock, or on any dout mismatch.
`timescale 1ps/1fs
module kc_replay_tb;
    reg  [26:0] din;
    wire [60:0] dout;  // kc_logic's 61 bits (dout[60] oe since the issue "A clock an SoC can plug in")
    kc_logic dut (.din(din), .dout(dout));

    reg [1023:0] trace_path, vcd_path;
    integer settle, periods;
    integer fd, r, nvec, nbad, nchk;
    real t, t_first_bad;
    reg [63:0] dv, ov;
    reg [60:0] want;
    reg started, ended, reset_seen;
    integer nref_lock, nref_win;
    real t_win0, t_win1;

    // the window, counted on ref's rising edges (din[1])
    initial begin
        started = 0; ended = 0; nref_lock = -1; nref_win = 0;
    end
    always @(posedge din[1]) begin
        if (!started) begin
            if (nref_lock < 0 && dout[33] === 1'b1 && dout[34] === 1'b1) nref_lock = 0;
            else if (nref_lock >= 0) nref_lock = nref_lock + 1;
            if (nref_lock == settle) begin
                started = 1;
                t_win0 = $realtime;
                $dumpfile(vcd_path);
                $dumpvars(2, dut);
            end
        end else if (!ended) begin
            nref_win = nref_win + 1;
            if (nref_win == periods) begin
                ended = 1;
                t_win1 = $realtime;
                $dumpall;
                $dumpflush;
                $display("replay: vectors = %0d", nvec);
                $display("replay: dout_checked = %0d", nchk);
                $display("replay: dout_mismatches = %0d", nbad);
                $display("replay: window_start_ps = %0.3f", t_win0);
                $display("replay: window_ps = %0.3f", t_win1 - t_win0);
                $display("replay: window_ref_periods = %0d", periods);
                if (nbad != 0) $fatal(1, "replay: %0d dout mismatches, the first at %0.3f ps", nbad, t_first_bad);
                $finish;
            end
        end
    end

    initial begin
        if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "replay: no +trace=FILE");
        if (!$value$plusargs("vcd=%s", vcd_path)) $fatal(1, "replay: no +vcd=FILE");
        if (!$value$plusargs("settle=%d", settle)) $fatal(1, "replay: no +settle=N");
        if (!$value$plusargs("periods=%d", periods)) $fatal(1, "replay: no +periods=N");
        if (settle < 0 || periods < 1) $fatal(1, "replay: settle %0d or periods %0d out of range", settle, periods);
        fd = $fopen(trace_path, "r");
        if (fd == 0) $fatal(1, "replay: cannot read %0s", trace_path);
        nvec = 0; nbad = 0; reset_seen = 0; nchk = 0;
        while (1) begin
            r = $fscanf(fd, "%f %h %h\n", t, dv, ov);
            if (r == -1) begin
                $fatal(1, "replay: the trace ended at %0.3f ps before the window %0s (%0d vectors)", $realtime,
                       started ? "ended" : "began", nvec);
            end
            if (r != 3) $fatal(1, "replay: garbled trace line %0d", nvec + 1);
            if (dv[63:27] != 0 || ov[63:61] != 0) $fatal(1, "replay: line %0d: din or dout out of range", nvec + 1);
            if (t < 0) $fatal(1, "replay: line %0d: negative time", nvec + 1);
            if (t > $realtime) #(t - $realtime);
            else if (nvec > 0) #0.001;
            if (reset_seen) begin
                nchk = nchk + 1;
                if (dout !== want) begin
                    if (nbad == 0) t_first_bad = $realtime;
                    nbad = nbad + 1;
                end
            end
            din = dv[26:0];
            if (din[2] === 1'b0) reset_seen = 1;
            want = ov[60:0];
            nvec = nvec + 1;
        end
    end
endmodule
