// kc_gaincal: STUB (ports final; behaviour follows)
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
    output logic [4:0] trim,
    output logic [5:0] os_code,
    output logic       eq,
    output logic       cal_act,
    output logic       os_act,
    output logic [1:0] phase,
    output logic       cal_done,
    output logic       cal_fail
);
    /* verilator lint_off UNUSEDSIGNAL */
    logic unused;
    assign unused = ^{clk, rst_n, run, cmp_q, os_skip, oslen_lg, dump_lg, win0_lg, wint_lg, fail_n, step0_lg, os_refresh, maj3};
    /* verilator lint_on UNUSEDSIGNAL */
    assign trim = trim_init; assign os_code = os_init; assign eq = 1'b0; assign cal_act = 1'b0;
    assign os_act = 1'b0; assign phase = 2'd0; assign cal_done = 1'b0; assign cal_fail = 1'b0;
endmodule
