// flow/sim_cells.v: behavioural models of the kit's sequential cells (asap7sc7p5t, RVT), for the
// gate-level replay of the routed netlist (flow/activity.sh, flow/replay_tb.v). Written by hand,
// one model for every sequential cell of the kit's SEQ library.
// Why not the kit's own models (the platform's verilog/stdcell/asap7sc7p5t_SEQ_*.v): their flops and
// latches take D and CLK through the delayed_* nets of their timing checks, which only a simulator
// with negative timing checks drives (Icarus leaves them undriven), and their UDPs update in the
// active region, which races a zero-delay clock tree. These models update with non-blocking
// assignments, so every flop samples D before any flop's output moves, whatever the clock tree's
// depth of zero-delay buffers (the flow's own dff.v for asap7 does the same, for Verilator).
// The combinational cells come from the kit's models unchanged. Functions as the kit's liberty:
// DFFH* rising edge, DFFL* falling edge, QN = !Q; DFFASRHQNx1: RESETN low forces Q = 0, SETN low
// Q = 1 (RESETN first); DHL* open while CLK is high, DLL* while low; ICG*: GCLK = CLK & (ENA | SE)
// latched while CLK is low.
`timescale 1ps/1fs
module DFFASRHQNx1_ASAP7_75t_R (QN, D, RESETN, SETN, CLK);
  output reg QN;
  input D, RESETN, SETN, CLK;
  always @(posedge CLK or negedge RESETN or negedge SETN)
    if (!RESETN) QN <= 1'b1;
    else if (!SETN) QN <= 1'b0;
    else QN <= ~D;
endmodule
module DFFHQNx1_ASAP7_75t_R (QN, D, CLK);
  output reg QN;
  input D, CLK;
  always @(posedge CLK) QN <= ~D;
endmodule
module DFFLQNx1_ASAP7_75t_R (QN, D, CLK);
  output reg QN;
  input D, CLK;
  always @(negedge CLK) QN <= ~D;
endmodule
module DHLx1_ASAP7_75t_R (Q, D, CLK);
  output reg Q;
  input D, CLK;
  always @(*) if (CLK) Q <= D;
endmodule
module DLLx1_ASAP7_75t_R (Q, D, CLK);
  output reg Q;
  input D, CLK;
  always @(*) if (!CLK) Q <= D;
endmodule
module DFFHQNx2_ASAP7_75t_R (QN, D, CLK);
  output reg QN;
  input D, CLK;
  always @(posedge CLK) QN <= ~D;
endmodule
module DFFLQNx2_ASAP7_75t_R (QN, D, CLK);
  output reg QN;
  input D, CLK;
  always @(negedge CLK) QN <= ~D;
endmodule
module DHLx2_ASAP7_75t_R (Q, D, CLK);
  output reg Q;
  input D, CLK;
  always @(*) if (CLK) Q <= D;
endmodule
module DLLx2_ASAP7_75t_R (Q, D, CLK);
  output reg Q;
  input D, CLK;
  always @(*) if (!CLK) Q <= D;
endmodule
module DFFHQNx3_ASAP7_75t_R (QN, D, CLK);
  output reg QN;
  input D, CLK;
  always @(posedge CLK) QN <= ~D;
endmodule
module DFFLQNx3_ASAP7_75t_R (QN, D, CLK);
  output reg QN;
  input D, CLK;
  always @(negedge CLK) QN <= ~D;
endmodule
module DHLx3_ASAP7_75t_R (Q, D, CLK);
  output reg Q;
  input D, CLK;
  always @(*) if (CLK) Q <= D;
endmodule
module DLLx3_ASAP7_75t_R (Q, D, CLK);
  output reg Q;
  input D, CLK;
  always @(*) if (!CLK) Q <= D;
endmodule
module DFFHQx4_ASAP7_75t_R (Q, D, CLK);
  output reg Q;
  input D, CLK;
  always @(posedge CLK) Q <= D;
endmodule
module DFFLQx4_ASAP7_75t_R (Q, D, CLK);
  output reg Q;
  input D, CLK;
  always @(negedge CLK) Q <= D;
endmodule
module ICGx1_ASAP7_75t_R (GCLK, ENA, SE, CLK);
  output GCLK;
  input ENA, SE, CLK;
  reg en_l;
  always @(*) if (!CLK) en_l = ENA | SE;
  assign GCLK = CLK & en_l;
endmodule
module ICGx2_ASAP7_75t_R (GCLK, ENA, SE, CLK);
  output GCLK;
  input ENA, SE, CLK;
  reg en_l;
  always @(*) if (!CLK) en_l = ENA | SE;
  assign GCLK = CLK & en_l;
endmodule
module ICGx2p67DC_ASAP7_75t_R (GCLK, ENA, SE, CLK);
  output GCLK;
  input ENA, SE, CLK;
  reg en_l;
  always @(*) if (!CLK) en_l = ENA | SE;
  assign GCLK = CLK & en_l;
endmodule
module ICGx3_ASAP7_75t_R (GCLK, ENA, SE, CLK);
  output GCLK;
  input ENA, SE, CLK;
  reg en_l;
  always @(*) if (!CLK) en_l = ENA | SE;
  assign GCLK = CLK & en_l;
endmodule
module ICGx4DC_ASAP7_75t_R (GCLK, ENA, SE, CLK);
  output GCLK;
  input ENA, SE, CLK;
  reg en_l;
  always @(*) if (!CLK) en_l = ENA | SE;
  assign GCLK = CLK & en_l;
endmodule
module ICGx4_ASAP7_75t_R (GCLK, ENA, SE, CLK);
  output GCLK;
  input ENA, SE, CLK;
  reg en_l;
  always @(*) if (!CLK) en_l = ENA | SE;
  assign GCLK = CLK & en_l;
endmodule
module ICGx5_ASAP7_75t_R (GCLK, ENA, SE, CLK);
  output GCLK;
  input ENA, SE, CLK;
  reg en_l;
  always @(*) if (!CLK) en_l = ENA | SE;
  assign GCLK = CLK & en_l;
endmodule
module ICGx5p33DC_ASAP7_75t_R (GCLK, ENA, SE, CLK);
  output GCLK;
  input ENA, SE, CLK;
  reg en_l;
  always @(*) if (!CLK) en_l = ENA | SE;
  assign GCLK = CLK & en_l;
endmodule
module ICGx6p67DC_ASAP7_75t_R (GCLK, ENA, SE, CLK);
  output GCLK;
  input ENA, SE, CLK;
  reg en_l;
  always @(*) if (!CLK) en_l = ENA | SE;
  assign GCLK = CLK & en_l;
endmodule
module ICGx8DC_ASAP7_75t_R (GCLK, ENA, SE, CLK);
  output GCLK;
  input ENA, SE, CLK;
  reg en_l;
  always @(*) if (!CLK) en_l = ENA | SE;
  assign GCLK = CLK & en_l;
endmodule
