// Drive and read kc_logic's two vectors (kiloclock-fracn logic bench), and an event-driven plant
// around it for the sequencer, band search, lock detector and calibration checks.
//
// Dut: the bit map of logic/README.md (din[26:0], dout[59:0]), register writes and reads through
// cfg_clk, the enable (register EN), the power-on reset (the first evaluation with rst_n = 0, then
// rst_n = 1), idle cfg_clk cycles.
//
// Plant: time in ps. The reference is 250 MHz (4000 ps, high 2000 ps). The divider: at each rising
// edge of divo it captures m (the value present just before the edge); the next rising edge comes
// m VCO periods later, the falling edge 4 VCO periods after the rise (as kc_div). The VCO:
//   open (hold = 1, or before the loop is closed): period 1000 / fband[band] ps (the ring at the
//     held control voltage, a table per band given by the test);
//   closed (hold = 0 and the test allows it): an ideal loop: the VCO period is Tref / N (times
//     1 + ferr, a frequency error the test may inject) and, at the first divider edge after the
//     loop closes, the divider is re-timed so that from then on each rising edge k sits at
//     t_ref(k) + E_k Tvco + phoff, E_k being the modulator's accumulated error (tracked here from
//     the m values: E_0 = 0 at the fourth rising edge after pll_en rises, as the contract states);
//     the loop closes no earlier than that edge (before it, the plant runs open). With track_word the
//     plant's word (nint, frac) is the logic's word register read before each divo fall (a word
//     changed while running, from the edge the divider domain adopts it).
// The calibration's analog path, as simple equations (not the circuits; the model does that):
//   at each divider edge with the loop closed and eq = 0, the pump puts charge E (signed, VCO
//   periods) and the DAC -g d/63 for sgn = 1, +g d/63 for sgn = 0, both into half a when csel = 1
//   and half b when csel = 0; v = v(a) - v(b) moves by kv times that charge (sign by the half);
//   g = g16 (1 + tstep (trim - 16)). eq = 1 or hold = 1: v = 0 (an ideal dump). g16 and the other
//   analog figures are read at every edge, so a test's on_ref_fall hook may change them during a
//   run (the reach tests switch g16 between windows).
//   Comparator: at each falling edge of ref, q = (v + offset + os_val * os_lsb + noise) > 0, with
//   os_val = +os for oss = 1, -os for oss = 0 (the contract's polarity); the code it sees is the
//   one from just before the edge or just after it, drawn at random (the race the design avoids).
#pragma once
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vkc_logic.h"
#include "Vkc_logic___024root.h"
#include "verilated.h"

namespace kcl {

enum InBit { I_DIVO = 0, I_REF = 1, I_RSTN = 2, I_PLLEN = 3, I_CMPQ = 4, I_CFGCLK = 5, I_CFGWE = 6 };
constexpr int I_ADDR = 7, I_WDATA = 10, I_ADDR3 = 26;
// register addresses (docs/registers.md)
constexpr int R_FRAC = 0, R_NINT = 1, R_CTRL = 2, R_OVR = 3, R_SEQ = 4, R_LD = 5, R_CAL = 6, R_SEQ2 = 7, R_EN = 8,
              R_STAT = 9, R_LOOP = 10, R_FSTG = 11, R_ID = 12;
constexpr uint32_t ID_VALUE = 0x4B1B;  // ID (12): the block's code 0x4B, the register map's version 0x1A
// STAT bits
constexpr uint32_t S_LOLF = 1, S_WERR = 2, S_CERR = 4, S_LOCKFAIL = 8, S_CALFAIL = 16, S_CALDONE = 32, S_LOCK = 64,
                   S_LOL = 128, S_CFGERR = 256, S_BUSY = 512, S_RUN = 1024;

struct Out {
    uint64_t raw;
    int f(int lo, int w) const { return (int)((raw >> lo) & ((1ull << w) - 1)); }
    int m() const { return f(0, 5); }
    int d() const { return f(5, 6); }
    int sgn() const { return f(11, 1); }
    int csel() const { return f(12, 1); }
    int cselb() const { return f(13, 1); }
    int band() const { return f(14, 4); }
    int trim() const { return f(18, 5); }
    int eq() const { return f(23, 1); }
    int eqb() const { return f(24, 1); }
    int hold() const { return f(25, 1); }
    int holdb() const { return f(26, 1); }
    int os() const { return f(27, 5); }
    int oss() const { return f(32, 1); }
    int os_val() const { return oss() ? os() : -os(); }
    int lock() const { return f(33, 1); }
    int cal_done() const { return f(34, 1); }
    int cal_fail() const { return f(35, 1); }
    int cfg_err() const { return f(36, 1); }
    int lol() const { return f(37, 1); }
    int state() const { return f(38, 4); }
    int rdata() const { return f(42, 16); }
    int w4() const { return f(58, 1); }  // CTRL's sq: the DAC's pulse of 4 VCO periods
    int ls() const { return f(59, 1); }  // CTRL's ls: the low-spur configuration
};

class Dut {
public:
    // Power-on: the first evaluation with every input at 0 (rst_n = 0, pll_en = 0) applies every
    // asynchronous reset (the model is Verilated with --x-initial-edge, so a signal that starts at
    // 0 counts as a falling edge at time zero); then rst_n rises, pll_en stays 0.
    explicit Dut(VerilatedContext* ctx) : top_(new Vkc_logic{ctx}) {
        set(I_RSTN, 0);
        set(I_RSTN, 1);
    }
    void set(int bit, int v) { field(bit, 1, (uint32_t)v); }
    void field(int lo, int w, uint32_t v) {
        uint32_t mask = (uint32_t)(((1ull << w) - 1) << lo);
        din_ = (din_ & ~mask) | ((v << lo) & mask);
        top_->din = din_;
        top_->eval();
    }
    int in(int bit) const { return (int)((din_ >> bit) & 1); }
    Out out() const { return Out{(uint64_t)top_->dout}; }
    // The divider domain's word register {NINT, FRAC} (kc_logic's wword, /*verilator public_flat_rd*/):
    // read just before a falling edge of divo it is the word of the m presented after that edge.
    uint32_t word_in_effect() const { return (uint32_t)top_->rootp->kc_logic__DOT__wword; }
    void write(int addr, uint32_t data) {
        field(I_ADDR, 3, (uint32_t)addr);
        set(I_ADDR3, (addr >> 3) & 1);
        field(I_WDATA, 16, data);
        set(I_CFGWE, 1);
        set(I_CFGCLK, 1);
        set(I_CFGCLK, 0);
        set(I_CFGWE, 0);
        if (addr == 8) en_ = data & 1;
    }
    // one read: the address, a rising edge of cfg_clk (rdata takes the register at the address), the data
    int read(int addr) {
        field(I_ADDR, 3, (uint32_t)addr);
        set(I_ADDR3, (addr >> 3) & 1);
        set(I_CFGWE, 0);
        set(I_CFGCLK, 1);
        set(I_CFGCLK, 0);
        return out().rdata();
    }
    // the enable: EN = 1 (register 8), written after the configuration; pll_en must be 1 too to run
    void enable() { write(8, 1); }
    void disable() { write(8, 0); }
    bool en() const { return en_; }
    // n idle cycles of cfg_clk (cfg_we = 0): the register block's synchronisers (en_s, the word
    // change's acknowledge) move only on cfg_clk edges.
    void cfg_idle(int n = 1) {
        for (int i = 0; i < n; ++i) {
            set(I_CFGCLK, 1);
            set(I_CFGCLK, 0);
        }
    }
    void power_on_reset() {
        set(I_RSTN, 0);
        set(I_RSTN, 1);
        en_ = false;
    }

private:
    std::unique_ptr<Vkc_logic> top_;
    uint32_t din_ = 0;
    bool en_ = false;
};

// CTRL register bits.
constexpr uint32_t C_CANCEL = 1, C_CAL = 2, C_MANUAL = 4, C_BANDOVR = 8, C_TRIMOVR = 16, C_OSOVR = 32, C_SQ = 64;
inline uint32_t ovr_word(int band, int trim, int os) {
    return (uint32_t)(band & 15) | ((uint32_t)(trim & 31) << 4) | ((uint32_t)(os & 63) << 9);
}

struct Plant {
    Dut& u;
    // configuration of the run
    int nint = 16;
    uint32_t frac = 26214;
    std::vector<double> fband_ghz;  // ring at the held voltage, per band
    bool allow_close = true;        // close the loop when hold = 0
    double phoff_ps = 0, ferr = 0;
    double g16 = 1.0, tstep = 0.0094, kv = 2.9e-4, offset_v = 0, os_lsb_v = 1.5e-4, noise_v = 0;
    // state
    double t = 0, tv = 250;
    double tref_r = 1000, tref_f = 3000, tdiv_r = 1700, tdiv_f = 1e300;
    bool closed = false, need_snap = false;
    int m_cur = 16;
    int64_t e_num = 0;              // E of the next divider edge, 2^-16 VCO periods
    int rises_since_en = -1;        // rising divo edges since pll_en rose (-1: pll_en low)
    double v = 0;
    int64_t n_ref_fall = 0, n_div_rise = 0;
    std::mt19937 rng{12345};
    std::normal_distribution<double> gauss{0.0, 1.0};
    std::function<void(Plant&)> on_ref_fall;  // test hook, after each falling edge of ref
    // test hook at each rising edge of divo: the outputs the divider captured (sampled before the edge), the
    // edge's E (2^-16 VCO periods) and whether the calibration path took this edge's charge (loop closed, eq = 0)
    std::function<void(Plant&, const Out&, int64_t, bool)> on_div_rise;
    bool track_word = false;        // nint/frac from the logic's word in effect (a word change while running)

    explicit Plant(Dut& d) : u(d) {}

    double word() const { return nint + frac / 65536.0; }
    double g(int trim) const { return g16 * (1.0 + tstep * (trim - 16)); }
    void pll_en(int v_) {
        if (v_ && !u.en()) u.enable();  // the register EN first (a cfg_clk write), then the pin
        u.set(I_PLLEN, v_);
        rises_since_en = v_ ? 0 : -1;
        e_num = 0;
    }
    double open_tv() const {
        int b = u.out().band();
        double f = (b < (int)fband_ghz.size()) ? fband_ghz[b] : 4.0;
        return 1000.0 / f;
    }
    // Advance to time t_end (ps), edge by edge.
    void run_until(double t_end) {
        while (true) {
            double tn = std::fmin(std::fmin(tref_r, tref_f), std::fmin(tdiv_r, tdiv_f));
            if (tn > t_end) break;
            t = tn;
            if (tn == tref_r) ref_rise();
            else if (tn == tref_f) ref_fall();
            else if (tn == tdiv_r) div_rise();
            else div_fall();
        }
        t = t_end;
    }
    void run_periods(int64_t n) { run_until(t + 4000.0 * (double)n); }

    void ref_rise() {
        u.set(I_REF, 1);
        tref_r += 4000;
    }
    void ref_fall() {
        Out before = u.out();
        u.set(I_REF, 0);
        Out after = u.out();
        tref_f += 4000;
        n_ref_fall++;
        if (after.eq() || after.hold()) v = 0;
        int osv = (rng() & 1) ? before.os_val() : after.os_val();
        double vin = v + offset_v + osv * os_lsb_v + noise_v * gauss(rng);
        u.set(I_CMPQ, vin > 0 ? 1 : 0);
        if (on_ref_fall) on_ref_fall(*this);
    }
    void div_rise() {
        Out o = u.out();
        m_cur = o.m();
        u.set(I_DIVO, 1);
        n_div_rise++;
        int64_t e_this = e_num;
        bool modulated = false;
        if (rises_since_en >= 0) {
            if (rises_since_en >= 3) modulated = true;
            rises_since_en++;
        }
        // Calibration path: charge of this edge into the halves.
        bool want_closed = allow_close && !o.hold();
        if (closed && want_closed && !o.eq()) {
            double e = e_this / 65536.0;
            double qd = g(o.trim()) * o.d() / 63.0 * (o.sgn() ? -1.0 : 1.0);
            v += (o.csel() ? 1.0 : -1.0) * kv * (e + qd);
        }
        if (o.eq() || o.hold()) v = 0;
        if (on_div_rise) on_div_rise(*this, o, e_this, closed && want_closed && !o.eq());
        if (modulated) e_num += (int64_t)m_cur * 65536 - ((int64_t)nint * 65536 + frac);
        // VCO and divider.
        double tvc = 4000.0 / word() * (1.0 + ferr);
        if (want_closed && !closed && rises_since_en > 3) {
            closed = true;
            tv = tvc;
            // re-time: the next edge sits on the reference edge nearest to where it would be
            double t_nom = t + m_cur * tv;
            double k = std::floor((t_nom - (tref_r - 4000)) / 4000.0 + 0.5);
            double tr = (tref_r - 4000) + k * 4000.0;
            tdiv_r = tr + (e_num / 65536.0) * tv + phoff_ps;
            if (tdiv_r <= t + 4 * tv) tdiv_r += 4000;
        } else {
            if (!want_closed) closed = false;
            tv = closed ? tvc : open_tv();
            tdiv_r = t + m_cur * tv;
        }
        tdiv_f = t + 4 * tv;
    }
    void div_fall() {
        if (track_word) {  // the word the MASH step at this fall uses: that of the next m
            uint32_t w = u.word_in_effect();
            nint = (int)(w >> 16);
            frac = w & 0xFFFFu;
        }
        u.set(I_DIVO, 0);
        tdiv_f = 1e300;
    }
};

}  // namespace kcl
