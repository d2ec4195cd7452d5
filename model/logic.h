// model/logic.h: the Verilated kc_logic behind one small interface, with the vector bit map in one place.
//
// The model drives the SAME logic as the transistor loop (logic/*.sv through Verilator). Two tops are
// handled, told apart by the width of dout at compile time:
//   the full top:    din[26:0], dout[60:0] (registers, sequencer, band search, lock, calibration)
//   the earlier top:    din[33:0], dout[22:0] (modulator only; presets on pins, rst_n): only manual runs
//                       (step mode) work with it; the wrapper maps pll_en to rst_n and the registers'
//                       band/trim/nint/frac/cancel_en to the preset pins.
// Bit maps (logic/README.md, "Vector bit map"):
//   din  [0] divo [1] ref [2] rst_n [3] pll_en [4] cmp_q [5] cfg_clk [6] cfg_we [9:7] cfg_addr[2:0]
//        [25:10] wdata [26] cfg_addr[3]
//   dout [4:0] m [10:5] d [11] sgn [12] csel [13] cselb [17:14] band [22:18] trim [23] eq [24] eqb
//        [25] hold [26] holdb [31:27] os [32] oss [33] lock [34] cal_done [35] cal_fail [36] cfg_err
//        [37] lol [41:38] state [57:42] cfg_rdata (the register map: docs/registers.md)
//        [58] w4 (CTRL's sq: the segmented quantizer; the DAC's en 4 VCO periods instead of 2)
//        [59] ls (CTRL's ls: the low-spur configuration; kc_pfd's dn stretched to the DAC's en)
//        [60] oe (the output enable to kc_buf: register EN's oe_off/oe_on, or in auto the sequencer's lock)
#pragma once
#include <cstdint>
#include <memory>

namespace kc {

struct LogicOut {
    int m = 0, d = 0;
    bool sgn = false, csel = true, cselb = false;
    int band = 0, trim = 0;
    bool eq = false, eqb = true, hold = false, holdb = true;
    int os = 0;
    bool oss = false;
    bool lock = false, cal_done = false, cal_fail = false, cfg_err = false, lol = false;
    int state = 0;
    int rdata = 0;  // the register block's read data (full top)
    bool w4 = false;  // dout[58]: the DAC's pulse of 4 VCO periods (the segmented quantizer's mode, CTRL bit 6)
    bool ls = false;  // dout[59]: the low-spur configuration (CTRL bit 7): the pump's dn on while the DAC's en is
    bool oe = false;  // dout[60]: the output enable (0 in the earlier top, which has none; and in a top of 60 bits)
};

class Logic {
public:
    Logic();
    ~Logic();
    static bool has_sequencer();  // true for the full top
    // inputs; each setter evaluates the logic at once (an edge on a clock input clocks it)
    void set_divo(bool v);
    void set_ref(bool v);
    void set_rst_n(bool v);
    void set_pll_en(bool v);
    void set_cmp_q(bool v);
    // one register write (address 0..15): cfg_clk low -> set addr/data/we -> cfg_clk rising -> falling, we low
    void cfg_write(int addr, int data);
    // one register read (full top): cfg_clk low -> set addr, we low -> cfg_clk rising (rdata takes the
    // register) -> falling; returns rdata (-1 with the earlier top, which has no read bus)
    int cfg_read(int addr);
    // one idle cycle of cfg_clk (we = 0): the register block's synchronisers (en_s, the word change's
    // acknowledge) move only on cfg_clk edges
    void cfg_idle();
    // The divider domain's word register {NINT, FRAC} (kc_logic's wword, 21 bits, /*verilator public_flat_rd*/),
    // read now: just before a falling edge of divo it is the word of the m presented after that edge.
    // With w4 = 1 (the segmented quantizer) it is the word that rode along the quantizer's pipeline with the
    // y that m takes at that edge (kc_segq's word_o, public_flat_rd), so that E = sum (m - word) stays exact
    // across a word change. -1 when the Verilated top has no such register (the earlier top).
    long word_reg() const;
    const LogicOut& out() const { return out_; }
    // The run's time in seconds, for the input trace (below); the loop sets it before each event.
    void set_time(double t) { t_now_ = t; }
    // Input trace (the flow bench's activity, flow/README.md "Power"): when the environment variable
    // KC_DIN_TRACE names a file, the first Logic of the process writes there one line an evaluation
    // whose din differs from the last: "t_ps din dout", the time in ps (3 decimals), din and the dout
    // that followed in hexadecimal. A gate-level simulation of the routed netlist replays din and
    // checks dout (flow/replay_tb.v). Throws std::runtime_error when the file cannot be written.
    // the register values the wrapper has written (for the earlier top's preset pins), 0..7
    int reg(int addr) const { return regs_[addr & 7]; }

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
    LogicOut out_;
    int regs_[8] = {26214, 16, 3, (8 | (16 << 4)), 0, 0, 0, 0};  // the registers' reset values (logic/README.md)
    bool divo_ = false, ref_ = false, rst_n_ = true, pll_en_ = false, cmp_q_ = false;
    bool cfg_clk_ = false, cfg_we_ = false;
    int cfg_addr_ = 0, cfg_data_ = 0;
    double t_now_ = 0;
    void eval();
};

}  // namespace kc
