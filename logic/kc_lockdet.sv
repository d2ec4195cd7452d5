// kc_lockdet: STUB (ports final; behaviour follows)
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
    /* verilator lint_off UNUSEDSIGNAL */
    logic unused;
    assign unused = ^{clk, rst_n, clr, cnt, ph_ok, lockk_lg, lolwin_lg, lol_bad};
    /* verilator lint_on UNUSEDSIGNAL */
    assign lock = 1'b0; assign loss = 1'b0;
endmodule
