// flow/clkgate_blackbox.v: the stock flow's clock-gate module OPENROAD_CLKGATE as an empty black box,
// for make logic-synth alone (yosys's generic synthesis, which knows no cell of the kit). The stock
// flow reads the platform's own definition instead (its CLKGATE_MAP_FILE: the kit's ICGx1 with
// OPENROAD_CLKGATE defined, flow/config.mk). Used by logic/kc_icg.sv under SYNTHESIS.
(* blackbox *)
module OPENROAD_CLKGATE (
    input  CK,
    input  E,
    output GCK
);
endmodule
