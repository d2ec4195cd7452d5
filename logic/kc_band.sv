// kc_band: STUB (ports final; behaviour follows)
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
    /* verilator lint_off UNUSEDSIGNAL */
    logic unused;
    assign unused = ^{clk, rst_n, run, cnt, bwin_lg, bwait_lg};
    /* verilator lint_on UNUSEDSIGNAL */
    assign band = 4'd8; assign band_act = 1'b0; assign done = 1'b0;
endmodule
