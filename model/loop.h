// model/loop.h: kcsim's library API. One call runs one scenario of the whole loop (ring, divider, PFD,
// pump, DAC, split filter, comparator and the reference around the Verilated kc_logic) and returns its
// figures and, per reference period, its sequences. Used by build/kcsim (model/kcsim.cpp), the noise part
// (model/noise*.cpp) and the logic bench around the model.
#pragma once
#include <array>
#include <cstdint>
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "fit.h"

namespace kc {

class Logic;
// The divider's state at a cold start's end, handed over with the live logic (RunConfig::at_end; model/openloop.h):
// e_next is the modulator's error E of the divider edge after the last one the logic has seen fall, once the
// pending edges are delivered: rise_pending (the VCO count reached, divo's rise not yet given to the logic) or
// divo_high (risen, not yet fallen); nint, frac the word in effect.
struct OpenLoopStart {
    double e_next = 0;
    bool rise_pending = false, divo_high = false;
    int nint = 0, frac = 0;
};

struct RunConfig {
    double fcw = 16.4;           // fractional word: NINT = floor, FRAC = round(65536 * rest)
    double dac_mismatch = 0.0;   // preset DAC gain mismatch x: the DAC's charge times (1 + x)
    bool cal = true;             // CTRL cal_en
    bool cancel = true;          // CTRL cancel_en
    bool sq = false;             // CTRL sq (bit 6): the segmented quantizer in place of the MASH 1-1 (--modulator sq)
    bool ls = false;             // CTRL ls (bit 7): the low-spur configuration (--lowspur on): the pump's dn current
                                 // flows while the PFD's dn is set OR while the DAC's en is high (the logic's dout[59])
    double time_us = 40.0;       // run length after pll_en (cold start): long enough for "stays" (lock_time)
    uint64_t seed = 1;           // comparator noise
    bool cmp_offset_given = false;
    double cmp_offset_mv = 0.0;  // overrides the fit's comparator offset
    bool cmp_noise_given = false;
    double cmp_noise_mv = 0.0;   // overrides the fit's comparator noise (rms)
    double v_start = 0.0;        // filter nodes at the start of a cold start (V)
    std::vector<std::pair<int, int>> regs;  // register writes (addr, value) after the model's own, before pll_en
    double kick_us = -1;         // a disturbance: at this time after pll_en (< 0: none) every filter node
    double kick_v = 0;           // moves by kick_v (a common-mode step: the ring's frequency jumps)
    double cmp_drift_us = -1;    // the comparator's offset moves: at this time after pll_en (< 0: never) it
    double cmp_drift_mv = 0;     // changes by cmp_drift_mv (a drift of the trimmed offset while running)
    double word_at_us = -1;      // a word change while running: at this time after pll_en (< 0: none) the model
    double word_fcw = 0;         // writes FRAC then NINT of this word (12.8..19.2) through the registers
    // the register block (docs/registers.md; model/README.md "The register block's checks"): readback = 1 runs
    // cfg_clk at 50 MHz from pll_en on and, 100 ns before the run's end, reads every register and the status
    // through the read bus (figures rb_bad, st_bad, lol_flag, werr, cerr, lock_fail, rd_*); late_writes are
    // written on the cfg_clk edges right after the enable (EN = 1), one an edge, before pll_en rises; writes_at
    // are written at their time (us after pll_en) while running. Either implies readback.
    bool readback = false;
    // EN's output enable bits written with the enable (kcsim --oe): 0 auto (EN = 1), 1 oe_on (EN = 5), 2 oe_off
    // (EN = 3); the model's figures oe_us, oe_falls, oe_lock_diff and oe read the pin, nothing else uses it
    int oe_mode = 0;
    std::vector<std::pair<int, int>> late_writes;
    struct TimedWrite { double t_us; int addr, value; };
    std::vector<TimedWrite> writes_at;
    bool record = true;          // keep the per-period series
    // called once at a cold start's end with the live logic (the long open-loop record, model/openloop.h)
    std::function<void(Logic&, const OpenLoopStart&)> at_end;
    bool progress = false;       // a progress line on stderr every 10 us of simulated time
    // step mode (the model-agreement start; model/README.md "Step mode")
    bool step = false;
    int band = -1;               // step: band (required)
    int trim = 16;               // step: DAC trim
    int cycles = 40;             // step: reference cycles from the first reference edge
    double step_ps = 20.0;       // step: divider edge R3 late on its reference edge by this
    bool dva_given = false;
    double dva_v = 0.0;          // step: half a below V0 by this (default: the loop bench's formula)
    bool v0_given = false;
    double v0_v = 0.0;           // step: the start voltage (default: the fit's ring at fcw * fref)
};

// Per reference period k, centred on the reference's rising edge k: from the falling edge before it to the
// falling edge after it, so that the pump's and DAC's pulses of divider edge k count in period k (with ls, the
// low-spur configuration, from 0.5 ns before rising edge k to 3.5 ns after it: every pulse starts at or after the
// reference edge there and the held dn and the DAC's pulse end up to 3.1 ns after it). Charges
// are into the filter (positive: sourced), in coulombs; times in seconds.
struct Series {
    std::vector<double> t_ref;   // rising edge k of the reference
    std::vector<double> pe;      // t(divo rise) - t(ref) of the nearest divider edge within Tref/2 (NaN: none)
    std::vector<double> E;       // the modulator's error of that divider edge, VCO periods (model/README.md)
    std::vector<int> code;       // its DAC code, signed: + sinks (sgn = 1), - sources
    std::vector<double> q_pump;  // pump charge in the period; q_pump + q_dac: the charge error into the loop
    std::vector<double> q_dac;   // DAC charge in the period (negative when it sinks)
    std::vector<double> vc;      // ring control (v(lfa) + v(lfb))/2 at edge k
    std::vector<double> vc_avg;  // ring control averaged over the period (time mean)
    std::vector<double> vd;      // v(cala) - v(calb) at edge k
    std::vector<double> g;       // the DAC's gain ratio g at that trim and vc (model/README.md)
    std::vector<int> band, trim, os, state;  // os signed (oss ? + : -)
    std::vector<char> lock, cal_done, eq, hold;
    std::vector<char> oe;        // the logic's output enable (dout[60]) after the last fall
    size_t size() const { return t_ref.size(); }
};

struct Figures {
    double t_en = 0;             // pll_en's rise (s)
    double lock_time_us = 1e9;   // 1e9: never settled within the run
    double cal_error_pct = -1;   // mean |g - 1| * 100 over the last quarter of the run
    double cal_error_max_pct = -1;
    double g_final = 0;
    double cal_fail_us = 1e9;    // from pll_en to cal_fail's rise (1e9: never)
    double cal_done_us = 1e9;    // from pll_en to cal_done's last rise (1e9: never)
    int trim_best = 0;           // the trim whose g is nearest 1 at the lock voltage (the model's truth)
    double g_best = 0;
    bool trim_known = true;      // false on a fit without the trim table (the fit's step subset): trim_best, g_best
                                 // and trim_err are then not printed
    int band = 0, trim = 0, os = 0;
    bool lock = false, cal_done = false, cal_fail = false, cfg_err = false, lol = false;
    int state = 0;
    bool w4 = false;             // the logic's dout[58] at the run's end: the DAC's pulse of 4 VCO periods (not printed)
    bool ls = false;             // the logic's dout[59] at the run's end: the low-spur configuration (not printed)
    double vc_lock_v = 0;        // time mean of the ring control over the last quarter
    double kvco_ghz_v = 0, icp_ua = 0, bandwidth_mhz = 0, phase_margin_deg = 0;
    double pe_mean_ps = 0, pe_rms_ps = 0;  // over the last quarter (pe - E*Tvco: the loop's own phase)
    double v0_v = 0, dva_v = 0;  // step mode start
    double v0_freq_err_ppm = 0;  // step mode: the fit's ring at V0 against fcw * fref (0 unless --v0 is given)
    double wall_s = 0;
    long events = 0;
    // the logic bench's independent figures (cold start; model/README.md "Figures the logic bench checks",
    // model/benchfig.h): computed from the model's own ring phase, edges and fit, not the logic's flags
    double fout_ghz = 0, fout_err_ppm = 0;   // the ring's mean frequency over the last quarter; against N fref
    double lock_us = 1e9;                    // pll_en to lock's first rise (1e9: never)
    double oe_us = 1e9;                      // pll_en to the output enable's first rise (oe, dout[60]; lock_us's rule)
    int oe_falls = 0;                        // the output enable's falls (1 -> 0) after pll_en, period by period
    int oe_lock_diff = 0;                    // periods after pll_en with oe != lock (0 in auto, EN's oe bits 0)
    bool oe = false;                         // oe at the run's end
    int lock_run = 0;                        // good periods in a row (the model's judgement) before lock rose
    double rq_bias_lsb = 0, rq_err_max_lsb = 0;  // requantizer: mean and max |code - 63 E| while locked
    long rq_edges = 0;
    int band_fit = 0, band_err = 0;          // kc_band's rule on the fit's ring at vmid; band - band_fit
    double band_fit_margin = 0;              // counts between the two neighbours' distances (ties below ~2)
    double kvco_fit_ghz_v = 0, kvco_err_pct = 0;  // the fit's ring by central difference at the lock point
    double dac_mis_applied = 0;              // the run's DAC at code 63 against the fit's table, minus 1
    int trim_err = 0;                        // trim - trim_best
    // a word change while running (RunConfig::word_at_us >= 0; model/README.md "A word change while running")
    double word_change_us = -1;  // the write's time after pll_en (-1: no change)
    double word_new = 0;         // the new word
    double relock_us = 1e9;      // from the write to the start of the last unbroken stretch with lock = 1 and
                                 // |g - 1| <= 2% (lock_time_us's rule, from the write; 1e9: never)
    double relock_lock_us = 1e9; // from the write to lock's first rise after it (1e9: never)
    int band_before_change = -1, band_after_change = -1;  // the band at the write, at the run's end
    int word_in_effect_nint = -1, word_in_effect_frac = -1;  // the divider domain's word register at the end
    // the register block's read-back (RunConfig::readback; model/README.md "The register block's checks")
    bool readback = false;
    int rb_bad = -1;             // configuration fields (registers 0..7, stored bits) not read back as the model
                                 // wrote them before the enable (FRAC and NINT: as the divider domain's word)
    int en_rb = -1;              // EN read back
    int st_bad = -1;             // status fields read back (STAT, LOOP) unlike the pins (0: equal to the pins now
                                 // or at one of the last 30 reference edges, the handshake's latency)
    int st_age = -1;             // the reference edges back at which the read matched (0: the pins now)
    int lol_flag = -1, werr = -1, cerr = -1, lock_fail = -1, busy = -1;
    int rd_state = -1, rd_lock = -1, rd_lol = -1, rd_cal_done = -1, rd_cal_fail = -1, rd_band = -1, rd_trim = -1,
        rd_os = -1;
    double lock_fail_us = 1e9;   // pll_en to the first state 10 (FAIL) on the pins (1e9: never)
};

struct Result {
    bool ok = false;
    std::string error;  // when !ok
    Figures fig;
    Series s;
};

class Dac;
class Pump;
// The DAC's gain ratio g at trim t and filter voltage v over a histogram of codes c = 1..63 (sinking,
// sourcing; all ones if empty): g = sum_c [n_snk Q_snk + n_src Q_src] / sum_c [n_snk I_up + n_src I_dn] (c/63) Tvco,
// Q = I(c, t, v) (1 + x) 2 Tvco (model/README.md, "The gain ratio g").
// ls (the low-spur configuration): the phase error stays positive at every edge, so the modulator's charge of
// either sign is the up current's, I_up E Tvco: the denominator takes I_up for both signs,
// sum_c [n_snk + n_src] I_up (c/63) Tvco.
double gain_ratio(const Dac& dac, const Pump& pump, const std::array<long, 64>& n_snk,
                  const std::array<long, 64>& n_src, int trim, double v, bool ls = false);

// Runs one scenario. Never throws for a bad scenario: returns ok = false with the reason.
Result run_case(const Fit& fit, const RunConfig& cfg);

// The register words for a fractional word (NINT, FRAC); false if outside 12.8..19.2.
bool fcw_words(double fcw, int& nint, int& frac);

// Print figures as "name = number" lines (the word change's only when a change was run).
void print_figures(const Figures& f, bool step, FILE* out);
// Write the series as CSV (step mode: k,t_ref_ns,pe_ps,E,vc_v; otherwise every column).
bool write_series(const Series& s, bool step, const std::string& path);

constexpr double kFref = 250e6;

}  // namespace kc
