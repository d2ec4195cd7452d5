// kc_seq: STUB (ports final; behaviour follows)
module kc_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       manual,
    input  logic       band_ovr_en,
    input  logic       cal_on,
    input  logic [3:0] settle_lg,
    input  logic [3:0] close_lg,
    input  logic       band_done,
    input  logic       ld_lock,
    input  logic       ld_loss,
    input  logic [1:0] cal_phase,
    output logic [3:0] state,
    output logic       hold,
    output logic       band_run,
    output logic       ld_clr,
    output logic       cal_run,
    output logic       lock,
    output logic       lol
);
    /* verilator lint_off UNUSEDSIGNAL */
    logic unused;
    assign unused = ^{clk, rst_n, manual, band_ovr_en, cal_on, settle_lg, close_lg, band_done, ld_lock, ld_loss, cal_phase};
    /* verilator lint_on UNUSEDSIGNAL */
    assign state = 4'd0; assign hold = 1'b0; assign band_run = 1'b0; assign ld_clr = 1'b0;
    assign cal_run = 1'b0; assign lock = 1'b0; assign lol = 1'b0;
endmodule
