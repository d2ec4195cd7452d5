// model/loop.cpp: the event-driven loop around the Verilated logic (loop.h).
//
// Time advances from event to event: reference edges (250 MHz), the divider's edges (found by integrating
// the ring's phase until it reaches the count the divider waits for), the PFD's reset, the end of the DAC's
// en, the comparator's decision, and at most 1 ns (and 2 mV of control voltage) at a time in between. Over
// each interval the pump's and DAC's currents are constant (rectangular pulses) and the filter is solved
// exactly (model/filter.h); the ring's phase is the integral of f(vc) over the interval (model/ring.h).
#include "loop.h"

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>

#include "comparator.h"
#include "dac.h"
#include "divider.h"
#include "filter.h"
#include "linear.h"
#include "logic.h"
#include "pfd.h"
#include "pump.h"
#include "ring.h"
#include "benchfig.h"

namespace kc {

bool fcw_words(double fcw, int& nint, int& frac) {
    if (!(fcw >= 12.8 && fcw <= 19.2)) return false;
    nint = static_cast<int>(std::floor(fcw));
    frac = static_cast<int>(std::lround((fcw - nint) * 65536.0));
    if (frac >= 65536) { nint += 1; frac -= 65536; }
    return true;
}

namespace {

constexpr double kInf = std::numeric_limits<double>::infinity();
constexpr double kMaxStep = 1e-9;   // s
constexpr double kMaxDv = 2e-3;     // V of vc in one interval (the ring's linearisation)

class Sim {
public:
    Sim(const Fit& fit, const RunConfig& cfg)
        : fit_(fit), cfg_(cfg), ring_(fit), pump_(fit), dac_(fit, cfg.dac_mismatch), pfd_(fit, pump_),
          filt_(fit), cmp_(fit, cfg.seed), div_(fit.div_delay_ps * 1e-12) {
        if (cfg.cmp_offset_given) cmp_.set_offset_mv(cfg.cmp_offset_mv);
        if (cfg.cmp_noise_given) cmp_.set_noise_mv(cfg.cmp_noise_mv);
    }
    Result run();

private:
    enum Ev { REF_RISE, REF_FALL, DIVO_RISE, PFD_DIV, DIVO_FALL, EN_OFF, PFD_RESET, CMP_OUT, PLL_EN, KICK, WORD, CFG_TICK, WRITE_AT, READ, CMP_DRIFT, LS_CUT, NEV };
    // With ls the series' period ends 3.5 ns after its reference edge (LS_CUT) in place of ref's fall: the pump's held
    // dn and the DAC's pulse end up to 3.1 ns after it (the quantizer at 3.2 GHz), and every pulse starts at or after
    // the reference edge (every divider edge is late)
    static constexpr double kLsCut = 3.5e-9;
    const Fit& fit_;
    const RunConfig& cfg_;
    Ring ring_;
    Pump pump_;
    Dac dac_;
    Pfd pfd_;
    SplitFilter filt_;
    Comparator cmp_;
    Divider div_;
    Logic logic_;

    double t_ = 0, phi_ = 0;
    std::array<double, NEV> tev_;
    // the word of the m the logic presents now (model/README.md "A word change while running"): the configured
    // word, then the divider domain's word register as read just before each divo fall
    int nint_ = 16, frac_ = 0;
    double x_frac_ = 0;
    int wnint_ = 16, wfrac_ = 0;   // the change's word (RunConfig::word_fcw)
    double t_word_ = -1;           // the change's write (s; < 0: none yet)
    int band_at_word_ = -1;
    // DAC pulse in flight: current into the half latched at en's rise
    bool en_ = false;
    // the DAC's en pulse itself (kc_div's en: from divo's rise to the VCO edge Phi_k + 2, or + 4 with w4), high at
    // every divider edge whatever the code; with the logic's ls the pump's dn current flows while it is high
    bool en_pulse_ = false;
    double i_dac_ = 0;
    bool dac_half_a_ = true;
    int pending_code_ = 0;
    bool cmp_next_ = false;
    // the comparator's evaluation now: it samples cala - calb with the logic's offset code; q follows its delay later
    void cmp_sample() {
        const LogicOut& o = logic_.out();
        cmp_next_ = cmp_.decide(filt_.vd_cal(), o.os, o.oss);
        tev_[CMP_OUT] = t_ + cmp_.delay();
    }
    // modulator error of the next divider edge (running sum, model/README.md)
    double e_next_ = 0;
    // records
    std::vector<double> div_t_, div_e_;
    std::vector<int> div_code_;
    double q_pump_acc_ = 0, q_dac_acc_ = 0, ivr_acc_ = 0, t_acc_ = 0;
    Series s_;
    long events_ = 0;
    double next_progress_ = 0;

    void sync();                 // logic outputs -> filter mode
    void book_period() {         // closes the series' period: its charges and mean control voltage
        if (cfg_.record && s_.q_pump.size() < s_.t_ref.size()) {
            s_.q_pump.push_back(q_pump_acc_);
            s_.q_dac.push_back(q_dac_acc_);
            s_.vc_avg.push_back(t_acc_ > 0 ? ivr_acc_ / t_acc_ : filt_.vr());
            q_pump_acc_ = q_dac_acc_ = ivr_acc_ = t_acc_ = 0;
        }
    }
    double pump_current(bool& half_a) const;
    void advance_to(double t_limit, bool& vco_hit);
    void on_vco();
    void on_event(int e);
    void schedule_ref(double t_first);
    // the reference: optional single edges first (step mode: the reset cycles), then 250 MHz from per0_
    std::vector<double> pre_rise_, pre_fall_;
    size_t ir_ = 0, if_ = 0;
    long jr_ = 0, jf_ = 0;
    double per0_ = 0;
    double next_rise() { return ir_ < pre_rise_.size() ? pre_rise_[ir_++] : per0_ + (jr_++) / kFref; }
    double next_fall() { return if_ < pre_fall_.size() ? pre_fall_[if_++] : per0_ + (jf_++ + 0.5) / kFref; }
    Figures figures(double t_end);
    std::array<long, 64> hist_snk_{}, hist_src_{}, hist_all_snk_{}, hist_all_src_{};
    double g_scale_ = 1;  // with ls: the run's g over the tables' (above, where g is made)
    double gain(int trim, double v, bool locked_codes) const;
    double t_en_ = 0;
    double t_cal_fail_ = -1;
    double t_fail_ = -1;            // the first state 10 (FAIL) on the pins
    // the register block's checks (RunConfig::readback)
    int exp_[8] = {0, 0, 0, 0, 0, 0, 0, 0};  // read back after the power-on reset (readback only), then as written
    void write_setup(int addr, int value) {  // a write before the enable, which the read-back must return
        logic_.cfg_write(addr, value);
        if (addr >= 0 && addr < 8) exp_[addr] = value & 0xFFFF;
    }
    size_t iw_ = 0;                 // the next of cfg_.writes_at
    std::vector<RunConfig::TimedWrite> writes_at_;
    std::array<uint32_t, 32> st_hist_{};  // the pins' status word at the last 32 reference rises
    size_t n_hist_ = 0;
    Figures rb_;                    // the read-back's figures (copied into the run's figures)
    static uint32_t pin_status(const LogicOut& o) {  // state, lock, lol, cal_done, cal_fail, cfg_err, band, trim, os
        const int osv = o.oss ? o.os : -o.os;
        return uint32_t(o.state) | uint32_t(o.lock) << 4 | uint32_t(o.lol) << 5 | uint32_t(o.cal_done) << 6 |
               uint32_t(o.cal_fail) << 7 | uint32_t(o.cfg_err) << 8 | uint32_t(o.band) << 9 | uint32_t(o.trim) << 13 |
               uint32_t(osv & 63) << 18;
    }
    void read_back();
    // the logic bench's figures (benchfig.h): the ring's phase at each reference rise, divo's falling edges
    std::vector<double> phi_ref_, div_fall_t_;
    void bench_figures(Figures& f) const;
    // the first period, from period k0 on, of the last unbroken stretch with lock = 1 and |g - 1| <= 2% to the
    // run's end (s_.size() when the last period misses it): lock_time_us's rule, and relock_us's from a change
    size_t settled_from(size_t k0) const {
        size_t kg = k0;
        for (size_t k = k0; k < s_.size(); ++k)
            if (!(s_.lock[k] && std::fabs(s_.g[k] - 1) <= 0.02)) kg = k + 1;
        return kg;
    }
};

void Sim::sync() {
    const LogicOut& o = logic_.out();
    if (o.cal_fail && t_cal_fail_ < 0) t_cal_fail_ = t_;
    if (o.state == 10 && t_fail_ < 0) t_fail_ = t_;
    if (o.eq != filt_.eq() || o.hold != filt_.hold()) filt_.set_mode(o.eq, o.hold);
}

// The pump's current into the half csel selects. The up current flows while the PFD's up is set; the dn current
// while the PFD's dn is set, or, with the logic's ls (CTRL bit 7, dout[59]: the low-spur configuration), while the
// DAC's en pulse is high (kc_pfd's dn output held on for en):
//     dn_pump = dn_PFD OR (ls AND en)
// so that for pe > 0 a period's charge is I_up (pe + tr) - I_dn W (W = en's length, 2 or 4 VCO periods).
double Sim::pump_current(bool& half_a) const {
    half_a = logic_.out().csel;  // csel = 1 steers into half a
    const bool dn = pfd_.dn() || (logic_.out().ls && en_pulse_);
    if (!pfd_.up() && !dn) return 0.0;
    double v = filt_.v(half_a ? SplitFilter::LFA : SplitFilter::LFB);
    return pump_.current(pfd_.up(), dn, v);  // +I_up - I_dn at the half's voltage
}

// Advance from t_ toward t_limit; stops early where the ring's phase reaches the divider's next count.
void Sim::advance_to(double t_limit, bool& vco_hit) {
    vco_hit = false;
    double dt = std::min(t_limit - t_, kMaxStep);
    if (dt <= 0) return;
    bool pa;
    double ip = pump_current(pa);
    double ia = (pa ? ip : 0.0) + (en_ && dac_half_a_ ? i_dac_ : 0.0);
    double ib = (pa ? 0.0 : ip) + (en_ && !dac_half_a_ ? i_dac_ : 0.0);
    filt_.begin(ia, ib);
    const RingPhase ph(ring_, logic_.out().band, filt_, phi_);
    while (dt > 1e-15 && std::fabs(filt_.vr_at(dt) - ph.v0) > kMaxDv) dt *= 0.5;
    const double target = div_.next_phase();
    double tau = dt;
    if (ph.at(dt) >= target) {
        tau = ph.reach(target, dt);
        vco_hit = true;
    }
    ivr_acc_ += filt_.ivr_at(tau);
    t_acc_ += tau;
    filt_.commit(tau);
    phi_ = vco_hit ? target : ph.at(tau);
    q_pump_acc_ += ip * tau;
    q_dac_acc_ += (en_ ? i_dac_ : 0.0) * tau;
    t_ += tau;
}

void Sim::on_vco() {
    Divider::Event e = div_.at_phase(logic_.out().m, logic_.out().w4);  // w4: the DAC's en 4 VCO periods
    const double d = div_.delay();
    if (e == Divider::EDGE) {
        tev_[DIVO_RISE] = t_ + d;
        // the divider edge as the PFD sees it: t_div - t_s, t_s at the voltage of the half the pump is steered
        // into (csel, which the logic changes only at divo's fall) at this VCO edge (pfd.h)
        const double v_sel = filt_.v(logic_.out().csel ? SplitFilter::LFA : SplitFilter::LFB);
        tev_[PFD_DIV] = t_ + std::max(0.0, d - pfd_.skew(v_sel));
        // the modulator's error of this edge, then of the next: E[k+1] = E[k] + (N_k - nint - x)
        div_e_.push_back(e_next_);
        e_next_ += div_.last_m() - nint_ - x_frac_;
    } else if (e == Divider::EN_OFF) {
        tev_[EN_OFF] = t_ + d;
    } else if (e == Divider::FALL) {
        tev_[DIVO_FALL] = t_ + d;
    }
}

void Sim::on_event(int e) {
    ++events_;
    logic_.set_time(t_);  // the input trace's clock (logic.h)
    switch (e) {
    case REF_RISE: {
        tev_[REF_RISE] = next_rise();
        logic_.set_ref(true);
        sync();
        if (pfd_.ref_edge(t_)) tev_[PFD_RESET] = pfd_.reset_time();
        // with ls (the low-spur configuration) the comparator evaluates here, on ref's rising edge, where the
        // period's held dn pulse and DAC pulse (up to 3.1 ns after the rise) are over (kc_gaincal's header)
        if (logic_.out().ls) cmp_sample();
        if (cfg_.readback) st_hist_[n_hist_++ % st_hist_.size()] = pin_status(logic_.out());
        if (cfg_.record && cfg_.ls) tev_[LS_CUT] = t_ + kLsCut;
        if (cfg_.record) {
            const LogicOut& o = logic_.out();
            s_.t_ref.push_back(t_);
            phi_ref_.push_back(phi_);
            s_.vc.push_back(filt_.vr());
            s_.vd.push_back(filt_.vd_cal());
            s_.band.push_back(o.band);
            s_.trim.push_back(o.trim);
            s_.os.push_back(o.oss ? o.os : -o.os);
            s_.state.push_back(o.state);
            s_.lock.push_back(o.lock);
            s_.oe.push_back(o.oe);
            s_.cal_done.push_back(o.cal_done);
            s_.eq.push_back(o.eq);
            s_.hold.push_back(o.hold);
        }
        break;
    }
    case REF_FALL: {
        tev_[REF_FALL] = next_fall();
        // period k's charges: from the fall before its rising edge to the fall after it, so that every
        // pulse of divider edge k (early or late by less than Tref/2) counts in period k (with ls: LS_CUT)
        if (!cfg_.ls) book_period();
        logic_.set_ref(false);
        sync();
        if (!logic_.out().ls) cmp_sample();  // the plain loop: the comparator evaluates on ref's falling edge
        break;
    }
    case LS_CUT:  // with ls: period k's charges from 0.5 ns before its reference edge to 3.5 ns after it
        tev_[LS_CUT] = kInf;
        book_period();
        break;
    case CMP_OUT:
        tev_[CMP_OUT] = kInf;
        logic_.set_cmp_q(cmp_next_);
        sync();
        break;
    case DIVO_RISE: {
        tev_[DIVO_RISE] = kInf;
        const LogicOut& o = logic_.out();  // stable around the rising edge (changes after the fall)
        int code = o.d;
        bool sink = o.sgn;
        dac_half_a_ = o.csel;
        double v = filt_.v(dac_half_a_ ? SplitFilter::LFA : SplitFilter::LFB);
        i_dac_ = dac_.current_into(code, sink, o.trim, v);
        en_ = code > 0;
        en_pulse_ = true;  // kc_div's en rises with divo at every edge (the DAC's cells by the code)
        (sink ? hist_all_snk_ : hist_all_src_)[code]++;
        if (o.lock) (sink ? hist_snk_ : hist_src_)[code]++;
        div_t_.push_back(t_);
        div_code_.push_back(sink ? code : -code);
        logic_.set_divo(true);
        sync();
        break;
    }
    case PFD_DIV:
        tev_[PFD_DIV] = kInf;
        if (pfd_.div_edge(t_)) tev_[PFD_RESET] = pfd_.reset_time();
        break;
    case EN_OFF:
        tev_[EN_OFF] = kInf;
        en_ = false;
        en_pulse_ = false;
        i_dac_ = 0;
        break;
    case DIVO_FALL: {
        tev_[DIVO_FALL] = kInf;
        div_fall_t_.push_back(t_);
        // the word this fall's MASH step uses, paired with the m presented after it (kc_logic's wword; a value
        // outside 12.8..19.2 is the register before its first load: the configured word stays)
        const long w = logic_.word_reg();
        if (w >= 838860 && w <= 1258292) {
            nint_ = static_cast<int>(w >> 16);
            frac_ = static_cast<int>(w & 0xFFFF);
            x_frac_ = frac_ / 65536.0;
        }
        logic_.set_divo(false);
        sync();
        break;
    }
    case PFD_RESET:
        tev_[PFD_RESET] = kInf;
        pfd_.reset();
        break;
    case KICK:  // the disturbance: every filter node steps by kick_v
        tev_[KICK] = kInf;
        for (int i = 0; i < SplitFilter::N; ++i) filt_.set(i, filt_.v(i) + cfg_.kick_v);
        break;
    case CMP_DRIFT:  // the comparator's offset moves by cmp_drift_mv ("The DAC gain calibration", the offset trim over temperature)
        tev_[CMP_DRIFT] = kInf;
        cmp_.set_offset_mv(cmp_.offset_v() * 1e3 + cfg_.cmp_drift_mv);
        break;
    case WORD:  // the word change: FRAC (staged), then NINT (commits {NINT, FRAC}) while pll_en = 1
        tev_[WORD] = kInf;
        t_word_ = t_;
        band_at_word_ = logic_.out().band;
        logic_.cfg_write(0, wfrac_);
        logic_.cfg_write(1, wnint_);
        sync();
        break;
    case CFG_TICK:  // the register clock, 50 MHz, with a word change only (en_s and the acknowledge need it)
        tev_[CFG_TICK] += 20e-9;
        logic_.cfg_idle();
        sync();
        break;
    case WRITE_AT:  // a register write while running (RunConfig::writes_at)
        logic_.cfg_write(writes_at_[iw_].addr, writes_at_[iw_].value);
        ++iw_;
        tev_[WRITE_AT] = iw_ < writes_at_.size() ? t_en_ + writes_at_[iw_].t_us * 1e-6 : kInf;
        sync();
        break;
    case READ:
        tev_[READ] = kInf;
        read_back();
        sync();
        break;
    case PLL_EN:
        tev_[PLL_EN] = kInf;
        logic_.set_pll_en(true);
        sync();
        break;
    default: break;
    }
}

void Sim::schedule_ref(double t_first) {
    per0_ = t_first;
    tev_[REF_RISE] = next_rise();
    tev_[REF_FALL] = next_fall();
}

Result Sim::run() {
    Result r;
    auto wall0 = std::chrono::steady_clock::now();
    if (!fcw_words(cfg_.fcw, nint_, frac_)) {
        r.error = "fractional word " + std::to_string(cfg_.fcw) + " is outside 12.8..19.2";
        return r;
    }
    x_frac_ = frac_ / 65536.0;
    const double fcw = nint_ + x_frac_;
    tev_.fill(kInf);

    // registers (written while pll_en = 0)
    logic_.set_rst_n(false);
    logic_.set_rst_n(true);
    if (cfg_.readback && Logic::has_sequencer())
        for (int a = 0; a < 8; ++a) exp_[a] = logic_.cfg_read(a);  // the reset values (docs/registers.md)
    write_setup(0, frac_);
    write_setup(1, nint_);
    double t_end;
    if (!cfg_.step) {
        if (!Logic::has_sequencer()) {
            r.error = "the Verilated kc_logic has no sequencer (the earlier 34/23-bit top): a cold start needs "
                      "the full 27/58-bit top; only --step runs with it";
            return r;
        }
        write_setup(2, (cfg_.cancel ? 1 : 0) | (cfg_.cal ? 2 : 0) | (cfg_.sq ? 64 : 0) | (cfg_.ls ? 128 : 0));  // manual = 0, no overrides
        for (auto& w : cfg_.regs) write_setup(w.first, w.second);
        // EN = 1: the configuration closed (docs/registers.md); pll_en starts the loop. With --oe on / off, EN's
        // oe_on (bit 2) or oe_off (bit 1) in the same write (the output enable pin, dout[60])
        logic_.cfg_write(8, 1 | (cfg_.oe_mode == 1 ? 4 : 0) | (cfg_.oe_mode == 2 ? 2 : 0));
        for (auto& w : cfg_.late_writes) logic_.cfg_write(w.first, w.second);  // refused (EN = 1)
        sync();
        filt_.set_all(cfg_.v_start);
        div_.start(static_cast<double>(nint_));
        phi_ = 0;
        const double t_en = 100e-9;  // pll_en rises 100 ns after the register writes
        tev_[PLL_EN] = t_en;
        schedule_ref(1e-9);
        r.fig.t_en = t_en;
        t_en_ = t_en;
        t_end = t_en + cfg_.time_us * 1e-6;
    } else {
        // Step mode: as the transistor loop bench (model/README.md "Step mode")
        const int band = cfg_.band;
        if (band < 0 || band > 15) { r.error = "step mode needs --band 0..15"; return r; }
        const int trim = std::clamp(cfg_.trim, 0, 31);
        write_setup(2, (cfg_.cancel ? 1 : 0) | 4 | 8 | 16 | 32 | (cfg_.sq ? 64 : 0) | (cfg_.ls ? 128 : 0));  // manual, overrides on, cal off
        write_setup(3, band | (trim << 4));                        // os_ovr = 0
        for (auto& w : cfg_.regs) write_setup(w.first, w.second);
        logic_.cfg_write(8, 1);  // EN = 1 (the earlier top has no EN: ignored there)
        sync();
        const double ftarget = fcw * kFref;
        double v0 = cfg_.v0_v;
        if (!cfg_.v0_given && !ring_.vc_for(band, ftarget, v0)) {
            r.error = "band " + std::to_string(band) + " of the fit does not reach " + std::to_string(ftarget / 1e9) + " GHz";
            return r;
        }
        const double pe0 = cfg_.step_ps * 1e-12;
        // the filter at rest at V0 (the loop bench's clean start); --dva-mv lowers half a by dva
        double dva = cfg_.dva_given ? cfg_.dva_v : 0.0;
        for (int n : {SplitFilter::LFA, SplitFilter::ZA, SplitFilter::CALA}) filt_.set(n, v0 - dva);
        for (int n : {SplitFilter::LFB, SplitFilter::ZB, SplitFilter::CALB}) filt_.set(n, v0);
        // time 0 is the bench's snapshot: 1.5 ns after the divo edge before R0 (whose VCO edge came div_delay
        // before it); the ring at the preset's control f(V0 - dva/2); R0 is nint VCO periods after that edge
        const double fpre = ring_.freq_hz(band, v0 - 0.5 * dva);
        phi_ = (1.5e-9 + div_.delay()) * fpre;
        div_.start(static_cast<double>(nint_));
        // R0..R3's divo edges where the open-loop preset run puts them (nint periods apart at f_pre)
        double rk[4];
        for (int k = 0; k < 4; ++k) rk[k] = (nint_ - phi_ + k * nint_) / fpre + div_.delay();
        if (rk[0] - 300e-12 <= 0) { r.error = "step mode: no room before R0"; return r; }
        tev_[PLL_EN] = rk[0] - 300e-12;  // pll_en (the logic's reset release) 300 ps before R0
        // the reference: an edge at R0, R1 and R2 each (zero phase error in the reset cycles, pulses 2 ns
        // high), then 250 MHz from pe0 before R3 (the divider late by pe0 there)
        const double tref3 = rk[3] - pe0;
        for (int k = 0; k < 3; ++k) { pre_rise_.push_back(rk[k]); pre_fall_.push_back(rk[k] + 2e-9); }
        schedule_ref(tref3);
        // anchor the modulator error at R3 = 0: R0..R2 carry (3 - k) x (the running sum continued back)
        e_next_ = 3 * x_frac_;
        const double tref1 = rk[0];
        r.fig.t_en = tref1;
        t_en_ = tref1;
        r.fig.v0_v = v0;
        r.fig.dva_v = dva;
        r.fig.v0_freq_err_ppm = (ring_.freq_hz(band, v0) / ftarget - 1) * 1e6;
        t_end = tref3 + (cfg_.cycles - 3) / kFref - 0.5e-9;  // cycles reference edges in all
    }

    if (cfg_.kick_us >= 0) tev_[KICK] = r.fig.t_en + cfg_.kick_us * 1e-6;
    if (cfg_.cmp_drift_us >= 0) tev_[CMP_DRIFT] = r.fig.t_en + cfg_.cmp_drift_us * 1e-6;
    if (cfg_.word_at_us >= 0) {
        if (cfg_.step) { r.error = "a word change while running needs a cold start, not step mode"; return r; }
        if (!fcw_words(cfg_.word_fcw, wnint_, wfrac_)) {
            r.error = "the new word " + std::to_string(cfg_.word_fcw) + " is outside 12.8..19.2";
            return r;
        }
        if (!(cfg_.word_at_us > 0 && cfg_.word_at_us < cfg_.time_us)) {
            r.error = "the word change's time must lie inside the run";
            return r;
        }
        tev_[WORD] = r.fig.t_en + cfg_.word_at_us * 1e-6;
        tev_[CFG_TICK] = r.fig.t_en + 10e-9;
    }
    if (cfg_.readback) {
        if (cfg_.step) { r.error = "the register read-back needs a cold start, not step mode"; return r; }
        if (!Logic::has_sequencer()) { r.error = "the register read-back needs the full top"; return r; }
        writes_at_ = cfg_.writes_at;
        std::stable_sort(writes_at_.begin(), writes_at_.end(),
                         [](const RunConfig::TimedWrite& a, const RunConfig::TimedWrite& b) { return a.t_us < b.t_us; });
        for (const auto& w : writes_at_)
            if (!(w.t_us > 0 && w.t_us < cfg_.time_us - 0.2)) {
                r.error = "a timed register write must lie inside the run, before its last 0.2 us";
                return r;
            }
        if (!writes_at_.empty()) tev_[WRITE_AT] = r.fig.t_en + writes_at_[0].t_us * 1e-6;
        tev_[CFG_TICK] = r.fig.t_en + 10e-9;
        tev_[READ] = t_end - 100e-9;
    }
    next_progress_ = r.fig.t_en + 10e-6;
    const bool progress = cfg_.progress && (t_end - r.fig.t_en) > 30e-6;
    while (t_ < t_end) {
        double tn = t_end;
        for (double te : tev_) tn = std::min(tn, te);
        bool hit;
        advance_to(tn, hit);
        if (hit) on_vco();
        // every timed event due now (a VCO count can land on the same instant)
        for (;;) {
            int first = -1;
            double tf = kInf;
            for (int e = 0; e < NEV; ++e)
                if (tev_[e] <= t_ + 1e-18 && tev_[e] < tf) { tf = tev_[e]; first = e; }
            if (first < 0) break;
            on_event(first);
        }
        if (progress && t_ >= next_progress_) {
            const LogicOut& o = logic_.out();
            std::fprintf(stderr, "kcsim: %.0f of %.0f us, state %d band %d trim %d lock %d cal_done %d\n",
                         (t_ - r.fig.t_en) * 1e6, (t_end - r.fig.t_en) * 1e6, o.state, o.band, o.trim, o.lock,
                         o.cal_done);
            next_progress_ += 10e-6;
        }
    }
    if (cfg_.record && s_.q_pump.size() < s_.t_ref.size()) {
        s_.q_pump.push_back(q_pump_acc_);
        s_.q_dac.push_back(q_dac_acc_);
        s_.vc_avg.push_back(t_acc_ > 0 ? ivr_acc_ / t_acc_ : filt_.vr());
    }

    // pair each reference edge with the nearest divider edge within Tref/2
    const size_t n = s_.t_ref.size();
    s_.pe.assign(n, std::nan(""));
    s_.E.assign(n, std::nan(""));
    s_.code.assign(n, 0);
    size_t j = 0;
    for (size_t k = 0; k < n; ++k) {
        const double tr = s_.t_ref[k];
        while (j + 1 < div_t_.size() && std::fabs(div_t_[j + 1] - tr) <= std::fabs(div_t_[j] - tr)) ++j;
        if (j < div_t_.size() && std::fabs(div_t_[j] - tr) < 0.5 / kFref) {
            s_.pe[k] = div_t_[j] - tr;
            s_.E[k] = j < div_e_.size() ? div_e_[j] : std::nan("");
            s_.code[k] = div_code_[j];
        }
    }
    s_.g.resize(n);
    for (size_t k = 0; k < n; ++k) s_.g[k] = gain(s_.trim[k], s_.vc[k], true);
    // With ls the tables' g misses what the run's charges show (docs/failures/ls-g-truth-at-vc.md): the up pulse,
    // about pe0 long, runs before the divider's edge and speeds the ring up while it runs, so the edge comes
    // earlier the larger E is (d(pe)/dE = 0.977 to 0.980 Tvco at 12.8, tt and ff), and it lifts its half while it
    // runs (I_up falls with the voltage). So with ls the truth is the run's own: over the locked periods of the
    // last quarter, g_run = -(slope of q_dac on E) / (slope of q_pump on E) (least squares: the DAC's charge
    // against the pump's for the same E), and every period's g is the tables' times g_run over the tables' mean
    // there. Fewer than 256 such periods: the tables' g as it is.
    if (logic_.out().ls) {
        const size_t q0 = n - std::max<size_t>(1, n / 4);
        double se = 0, see = 0, sp = 0, sep = 0, sd = 0, sed = 0, sg = 0;
        long m = 0;
        for (size_t k = q0; k < n; ++k)
            if (s_.lock[k] && std::isfinite(s_.E[k]) && k < s_.q_pump.size()) {
                const double e = s_.E[k];
                se += e; see += e * e; sp += s_.q_pump[k]; sep += e * s_.q_pump[k];
                sd += s_.q_dac[k]; sed += e * s_.q_dac[k]; sg += s_.g[k]; ++m;
            }
        const double var = m ? see - se * se / m : 0;
        if (m >= 256 && var > 0) {
            const double b_pump = (sep - se * sp / m) / var, b_dac = (sed - se * sd / m) / var;
            if (b_pump > 0 && sg > 0) {
                const double c = (-b_dac / b_pump) / (sg / m);
                for (size_t k = 0; k < n; ++k) s_.g[k] *= c;
                g_scale_ = c;
            }
        }
    }
    r.fig = [&] { Figures f = figures(t_end);
        if (cfg_.readback) {
            f.readback = true;
            f.rb_bad = rb_.rb_bad; f.en_rb = rb_.en_rb; f.st_bad = rb_.st_bad; f.st_age = rb_.st_age;
            f.lol_flag = rb_.lol_flag; f.werr = rb_.werr; f.cerr = rb_.cerr; f.lock_fail = rb_.lock_fail; f.busy = rb_.busy;
            f.rd_state = rb_.rd_state; f.rd_lock = rb_.rd_lock; f.rd_lol = rb_.rd_lol; f.rd_cal_done = rb_.rd_cal_done;
            f.rd_cal_fail = rb_.rd_cal_fail; f.rd_band = rb_.rd_band; f.rd_trim = rb_.rd_trim; f.rd_os = rb_.rd_os;
            if (t_fail_ >= 0) f.lock_fail_us = (t_fail_ - t_en_) * 1e6;
        }
        f.t_en = r.fig.t_en; f.v0_v = r.fig.v0_v; f.dva_v = r.fig.dva_v; f.v0_freq_err_ppm = r.fig.v0_freq_err_ppm; return f; }();
    if (cfg_.at_end && !cfg_.step)  // the live logic handed over, its figures taken (model/openloop.h)
        cfg_.at_end(logic_, {e_next_, tev_[DIVO_RISE] < kInf, div_t_.size() > div_fall_t_.size(), nint_, frac_});
    r.fig.events = events_;
    r.fig.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall0).count();
    r.s = std::move(s_);
    r.ok = true;
    return r;
}

// The register block's read-back (RunConfig::readback), 100 ns before the run's end with cfg_clk running: every
// register read through the read bus, one cfg_clk cycle each, with no other event in between. Registers 0..7
// against what the model wrote before the enable (their stored bits; FRAC and NINT against the divider domain's
// word register, which a taken commit moves); STAT and LOOP against the pins now or at one of the last 30
// reference rises (the snapshot handshake's latency is about 3 reference and 3 cfg_clk periods), as one word.
void Sim::read_back() {
    static const int kMask[8] = {0xFFFF, 0x1F, 0x3F, 0x7FFF, 0xFFFF, 0xFFFF, 0xFFFF, 0x0F7F};
    Figures& f = rb_;
    int rd[12];
    for (int a = 0; a < 12; ++a) rd[a] = logic_.cfg_read(a);
    int want[8];
    for (int a = 0; a < 8; ++a) want[a] = exp_[a] & kMask[a];
    const long w = logic_.word_reg();
    if (w >= 0) { want[0] = static_cast<int>(w & 0xFFFF); want[1] = static_cast<int>(w >> 16); }
    f.rb_bad = 0;
    for (int a = 0; a < 8; ++a)
        if (rd[a] != want[a]) ++f.rb_bad;
    f.en_rb = rd[8];
    const int st = rd[9], lp = rd[10];
    f.lol_flag = st & 1; f.werr = (st >> 1) & 1; f.cerr = (st >> 2) & 1; f.lock_fail = (st >> 3) & 1;
    f.rd_cal_fail = (st >> 4) & 1; f.rd_cal_done = (st >> 5) & 1; f.rd_lock = (st >> 6) & 1; f.rd_lol = (st >> 7) & 1;
    f.busy = (st >> 9) & 1; f.rd_state = (st >> 12) & 15;
    f.rd_band = lp & 15; f.rd_trim = (lp >> 4) & 31;
    int osc = (lp >> 9) & 63;
    f.rd_os = (osc & 32) ? ((osc == 32) ? -31 : osc - 64) : osc;
    const int cfg_err = (st >> 8) & 1;
    const uint32_t got = uint32_t(f.rd_state) | uint32_t(f.rd_lock) << 4 | uint32_t(f.rd_lol) << 5 |
                         uint32_t(f.rd_cal_done) << 6 | uint32_t(f.rd_cal_fail) << 7 | uint32_t(cfg_err) << 8 |
                         uint32_t(f.rd_band) << 9 | uint32_t(f.rd_trim) << 13 | uint32_t(f.rd_os & 63) << 18;
    const uint32_t now = pin_status(logic_.out());
    f.st_age = -1;
    if (got == now) f.st_age = 0;
    for (size_t k = 1; f.st_age < 0 && k <= 30 && k <= n_hist_; ++k)
        if (st_hist_[(n_hist_ - k) % st_hist_.size()] == got) f.st_age = static_cast<int>(k);
    // the lock-failure flag against the pins' state 10 (FAIL)
    const bool fail_ok = f.lock_fail == (f.rd_state == 10 ? 1 : 0);
    if (f.st_age >= 0 && fail_ok) { f.st_bad = 0; return; }
    // fields unlike the pins now: state, lock, lol, cal_done, cal_fail, cfg_err, band, trim, os
    static const int lo[9] = {0, 4, 5, 6, 7, 8, 9, 13, 18}, wd[9] = {4, 1, 1, 1, 1, 1, 4, 5, 6};
    f.st_bad = fail_ok ? 0 : 1;
    for (int i = 0; i < 9; ++i)
        if (((got >> lo[i]) & ((1u << wd[i]) - 1)) != ((now >> lo[i]) & ((1u << wd[i]) - 1))) ++f.st_bad;
    if (f.st_bad == 0) f.st_bad = 1;  // no field alone differs from now, yet the word matched no recent edge
}

// The DAC's true gain ratio g at trim t and filter voltage v (model/README.md "The gain ratio g"): the DAC's
// charge over the ideal cancellation charge, summed over the codes the run used (its histogram of codes
// and signs while lock = 1; all codes if it never locked; codes 1..63 of both signs if it used none):
//   g = sum_c [n_snk(c) Q_snk(c) + n_src(c) Q_src(c)] / sum_c [n_snk(c) I_up + n_src(c) I_dn] (c/63) T_vco
// with Q = I(c, t, v) (1 + x) 2 T_vco from the DAC table, I_up, I_dn from the pump table at v.
double Sim::gain(int trim, double v, bool locked_codes) const {
    long used = 0;
    for (int c = 1; c < 64; ++c) used += hist_snk_[c] + hist_src_[c];
    const bool ls = logic_.out().ls;  // the low-spur configuration: the modulator's charge is I_up's at either sign
    if (!locked_codes || used == 0) return gain_ratio(dac_, pump_, hist_all_snk_, hist_all_src_, trim, v, ls);
    return gain_ratio(dac_, pump_, hist_snk_, hist_src_, trim, v, ls);
}

Figures Sim::figures(double t_end) {
    Figures f;
    const LogicOut& o = logic_.out();
    f.band = o.band;
    f.trim = o.trim;
    f.os = o.oss ? o.os : -o.os;
    f.lock = o.lock;
    f.cal_done = o.cal_done;
    f.cal_fail = o.cal_fail;
    if (t_cal_fail_ >= 0) f.cal_fail_us = (t_cal_fail_ - t_en_) * 1e6;
    f.cfg_err = o.cfg_err;
    f.lol = o.lol;
    f.state = o.state;
    f.w4 = o.w4;
    f.ls = o.ls;
    const size_t n = s_.t_ref.size();
    const double fcw = nint_ + x_frac_;
    if (n == 0) return f;
    // the last quarter of the run (at least one period)
    size_t k0 = n - std::max<size_t>(1, n / 4);
    if (cfg_.step) k0 = n > 20 ? n - 20 : 0;  // step mode: the last 20 cycles, as the loop bench
    double sv = 0, sg = 0, gmax = 0;
    double spe = 0, spe2 = 0;
    int npe = 0;
    // remove the running sum's constant from E in a cold start: mean of E over the window is 0
    double emean = 0;
    int ne = 0;
    if (!cfg_.step)
        for (size_t k = k0; k < n; ++k)
            if (!std::isnan(s_.E[k])) { emean += s_.E[k]; ++ne; }
    if (ne) emean /= ne;
    if (!cfg_.step)
        for (auto& e : s_.E) if (!std::isnan(e)) e -= emean;
    for (size_t k = k0; k < n; ++k) {
        sv += s_.vc_avg[k];
        double ge = std::fabs(s_.g[k] - 1);
        sg += ge;
        gmax = std::max(gmax, ge);
    }
    const double m = static_cast<double>(n - k0);
    f.vc_lock_v = sv / m;
    f.cal_error_pct = 100 * sg / m;
    f.cal_error_max_pct = 100 * gmax;
    f.g_final = s_.g.back();
    const double tvco = 1.0 / (fcw * kFref);
    for (size_t k = k0; k < n; ++k)
        if (!std::isnan(s_.pe[k])) {
            double p = s_.pe[k] - s_.E[k] * tvco;  // the loop's own phase, the modulator's pattern out
            spe += p; spe2 += p * p; ++npe;
        }
    if (npe) {
        f.pe_mean_ps = spe / npe * 1e12;
        f.pe_rms_ps = std::sqrt(std::max(0.0, spe2 / npe - (spe / npe) * (spe / npe))) * 1e12;
    }
    // lock time: from pll_en to the start of the last unbroken stretch with lock = 1 and |g - 1| <= 2%
    if (!cfg_.step) {
        const size_t kg = settled_from(0);
        if (kg < n) f.lock_time_us = std::max(0.0, s_.t_ref[kg] - t_en_) * 1e6;
    }
    // a word change: relock_us by lock_time_us's rule counted from the write, relock_lock_us to lock's first rise
    if (t_word_ >= 0) {
        f.word_change_us = cfg_.word_at_us;
        f.word_new = wnint_ + wfrac_ / 65536.0;
        f.band_before_change = band_at_word_;
        f.band_after_change = o.band;
        const long w = logic_.word_reg();
        if (w >= 0) { f.word_in_effect_nint = static_cast<int>(w >> 16); f.word_in_effect_frac = static_cast<int>(w & 0xFFFF); }
        size_t kw = 0;
        while (kw < n && s_.t_ref[kw] < t_word_) ++kw;
        const size_t kg = settled_from(kw);
        if (kg < n) f.relock_us = std::max(0.0, s_.t_ref[kg] - t_word_) * 1e6;
        for (size_t k = std::max<size_t>(kw, 1); k < n; ++k)
            if (s_.lock[k] && !s_.lock[k - 1]) { f.relock_lock_us = (s_.t_ref[k] - t_word_) * 1e6; break; }
    }
    // cal_done's last rise, and the trim the model says is best
    for (size_t k = n; k-- > 0;) {
        if (!s_.cal_done[k]) { if (k + 1 < n) f.cal_done_us = (s_.t_ref[k + 1] - t_en_) * 1e6; break; }
        if (k == 0) f.cal_done_us = 0;
    }
    double best = 1e9;
    for (int t = 0; t < 32; ++t) {
        double g = gain(t, f.vc_lock_v, true) * g_scale_;  // with ls the run's scale (where g is made)
        if (std::isnan(fit_.dac_trim_ratio[t])) f.trim_known = false;  // the step subset: trim 16 alone is known
        if (std::fabs(g - 1) < best) { best = std::fabs(g - 1); f.trim_best = t; f.g_best = g; }
    }
    // the linearised loop at the lock point
    const double v = f.vc_lock_v;
    const int band = cfg_.step ? cfg_.band : o.band;
    f.kvco_ghz_v = ring_.kvco_hz_per_v(band, v) / 1e9;
    f.icp_ua = pump_.i_cp(v) * 1e6;
    LinearLoop ll(fit_, pump_.i_cp(v), ring_.kvco_hz_per_v(band, v), fcw, kFref);
    f.bandwidth_mhz = ll.bandwidth_hz() / 1e6;
    f.phase_margin_deg = ll.phase_margin_deg();
    if (!cfg_.step) bench_figures(f);
    (void)t_end;
    return f;
}

// The logic bench's figures (model/README.md "Figures the logic bench checks"; benchfig.h), cold start only.
void Sim::bench_figures(Figures& f) const {
    const size_t n = s_.t_ref.size();
    if (n < 2 || phi_ref_.size() != n) return;
    const double fcw = nint_ + x_frac_, tref = 1.0 / kFref;
    // output frequency: the ring's phase advanced over the last quarter's reference rises
    const size_t k0 = n - std::max<size_t>(1, n / 4);
    f.fout_ghz = benchfig::mean_freq_hz(s_.t_ref[k0], phi_ref_[k0], s_.t_ref[n - 1], phi_ref_[n - 1]) / 1e9;
    f.fout_err_ppm = (f.fout_ghz * 1e9 / (fcw * kFref) - 1) * 1e6;
    // lock's first rise after pll_en (lock changes at the reference's falling edge, half a period before
    // the rise where the series records it), and the model's run of good periods before it
    long kl = -1, kc = -1;
    for (size_t k = 0; k < n; ++k) {
        if (s_.t_ref[k] < t_en_) continue;
        if (kc < 0 && s_.state[k] == 4) kc = static_cast<long>(k);  // CLOSE: the lock detector's clear released
        if (s_.lock[k]) { kl = static_cast<long>(k); break; }
    }
    // the output enable (dout[60]): its first rise after pll_en by lock_us's rule, its falls, and the periods
    // where it differs from lock (in auto, EN's oe bits 0, oe is the sequencer's lock of the same period)
    for (size_t k = 0; k < n && k < s_.oe.size(); ++k) {
        if (s_.t_ref[k] < t_en_) continue;
        if (s_.oe[k] && f.oe_us >= 1e9) f.oe_us = (s_.t_ref[k] - 0.5 * tref - t_en_) * 1e6;
        if (k > 0 && s_.t_ref[k - 1] >= t_en_ && s_.oe[k - 1] && !s_.oe[k]) ++f.oe_falls;
        if (s_.oe[k] != s_.lock[k]) ++f.oe_lock_diff;
    }
    f.oe = logic_.out().oe;
    if (kl >= 0) {
        f.lock_us = (s_.t_ref[static_cast<size_t>(kl)] - 0.5 * tref - t_en_) * 1e6;
        // The lock detector's pipeline (kc_logic, kc_lockdet, kc_seq): the count it judges at falling edge j is
        // the 2-flop synchronised Gray count, i.e. the divider cycles of the period that ended at falling edge
        // j - 2; its lock flop rises at edge j, the sequencer's lock at edge j + 1, seen at rise j + 2 = kl.
        // Its phase flag is kc_divmon's second flop: the previous divider edge's (ph_lag 1).
        // So the last period it judged is kl - 4; after CLOSE is entered (state 4 first seen at rise kc, the
        // clear released at falling edge kc - 1), the first it judges is kc - 2.
        // With ls the count and the flag are captured at the reference's rising edges, with the same latency
        // (kc_logic's u_gray_cap, u_ph_cap), and the flag is ref's level at divo's rise (benchfig::good_periods_ls).
        const std::vector<char> good = cfg_.ls
                                           ? benchfig::good_periods_ls(s_.t_ref, div_fall_t_, div_t_, tref, 1)
                                           : benchfig::good_periods(s_.t_ref, div_fall_t_, tref, 1);
        f.lock_run = benchfig::run_ending(good, kl - 4, kc < 0 ? 0 : kc - 2);
    }
    // requantizer: E of each divider edge from R3 on (E = 0 there: the logic's contract), code - 63 E over the
    // edges in periods with lock = 1. The divider domain leaves reset at divo's second falling edge after
    // pll_en (kc_logic's 2-flop reset synchroniser); that edge's own divider edge is R1 when divo was low at
    // pll_en (R0 the first rise after it), so R3 is the divider edge of that fall plus 2.
    size_t jf = 0;
    int nf = 0;
    for (; jf < div_fall_t_.size(); ++jf) if (div_fall_t_[jf] > t_en_ && ++nf == 2) break;
    size_t j1 = 0;  // the divider edge whose fall that is: the last rise before it
    if (jf < div_fall_t_.size())
        while (j1 + 1 < div_t_.size() && div_t_[j1 + 1] < div_fall_t_[jf]) ++j1;
    // With the segmented quantizer (cfg_.sq) its pipeline of 8 stages puts modulated edge 0 at R11 (kc_segq.sv:
    // R0..R10 carry m = NINT), and the code is 63 E/2 (the DAC's pulse of 4 VCO periods): e below is E/2 from
    // R11 on.
    const size_t jr3 = jf < div_fall_t_.size() ? j1 + 2 + (cfg_.sq ? 8 : 0) : div_t_.size();
    const double e_scale = cfg_.sq ? 0.5 : 1.0;
    if (jr3 < div_t_.size() && jr3 < div_e_.size()) {
        std::vector<int> code;
        std::vector<double> e;
        std::vector<char> use;
        for (size_t j = jr3; j < div_t_.size() && j < div_e_.size(); ++j) {
            const long k = std::lround((div_t_[j] - s_.t_ref[0]) * kFref);
            const bool in = k >= 0 && k < static_cast<long>(n) && std::fabs(div_t_[j] - s_.t_ref[static_cast<size_t>(k)]) < 0.5 * tref;
            code.push_back(div_code_[j]);
            e.push_back((div_e_[j] - div_e_[jr3]) * e_scale);
            use.push_back(in && s_.lock[static_cast<size_t>(k)]);
        }
        const benchfig::RqStat rq = benchfig::requant_stat(code, e, use);
        f.rq_bias_lsb = rq.bias_lsb;
        f.rq_err_max_lsb = rq.err_max_lsb;
        f.rq_edges = rq.n;
    }
    // band: kc_band's rule (benchfig::band_rule) applied to the model's own count of divider cycles in each
    // trial of the (last) search. The hold ties the halves to vmid through lf_hold_ohm while the pump still
    // acts, so the held control wanders by tens of mV and pulls each trial's count toward the target: the
    // table at vmid (or the ring's exact frequency) puts decisions within a fraction of a count of their tie,
    // where the integer count decides. So the model counts, from its own divo falling edges, the window the
    // logic counts: a trial's band shows at rise ks (set at the falling edge before it; the first trial's one
    // period after SEARCH shows); kc_band waits 2^bwait_lg periods, then counts 2^bwin_lg, both samples of the
    // count 2 periods late (the synchroniser): the divo falls in (F(ks + wait - 3), F(ks + wait + W - 3)],
    // F(j) the reference's falling edge after rise j. A band the logic did not try gets the ring table's
    // frequency at the search's mean control. Register 4's bwin_lg (7:4) and bwait_lg (11:8): reset 6 and 3,
    // or a --reg 4 write's.
    int bwin_lg = 6, bwait_lg = 3;
    for (auto& w : cfg_.regs) if (w.first == 4) { bwin_lg = (w.second >> 4) & 15; bwait_lg = (w.second >> 8) & 15; }
    const long W = 1L << bwin_lg, wait = 1L << bwait_lg;
    long s1 = -1, s0 = -1;  // the last search: rises [s0, s1] in state 3
    for (long k = static_cast<long>(n) - 1; k >= 0; --k) {
        if (s_.state[static_cast<size_t>(k)] == 3) { if (s1 < 0) s1 = k; s0 = k; }
        else if (s1 >= 0) break;
    }
    std::vector<double> fh;
    std::vector<char> tried(static_cast<size_t>(ring_.bands()), 0);
    if (s1 >= 0) {
        double vs = 0;
        for (long k = s0; k <= s1; ++k) vs += s_.vc_avg[static_cast<size_t>(k)];
        vs /= static_cast<double>(s1 - s0 + 1);
        for (int b = 0; b < ring_.bands(); ++b) fh.push_back(ring_.freq_hz(b, vs));
        for (long ks = s0 + 1; ks <= s1; ++ks) {
            if (ks != s0 + 1 && s_.band[static_cast<size_t>(ks)] == s_.band[static_cast<size_t>(ks - 1)]) continue;
            const long a0 = ks + wait - 2, a1 = ks + wait + W - 2;
            const int b = s_.band[static_cast<size_t>(ks)];
            if (a0 < 1 || a1 >= static_cast<long>(n) || b < 0 || b >= ring_.bands()) continue;
            // with ls the count is captured at the rise before each of those falls (kc_logic's u_gray_cap)
            const double sh = cfg_.ls ? 0.0 : 0.5 * tref;
            const double lo = s_.t_ref[static_cast<size_t>(a0 - 1)] + sh, hi = s_.t_ref[static_cast<size_t>(a1 - 1)] + sh;
            long cnt = 0;
            for (double tf : div_fall_t_) cnt += tf > lo && tf <= hi;
            fh[static_cast<size_t>(b)] = static_cast<double>(cnt) * fcw * kFref / static_cast<double>(W);
            tried[static_cast<size_t>(b)] = 1;
        }
    } else {
        for (int b = 0; b < ring_.bands(); ++b) fh.push_back(ring_.freq_hz(b, fit_.vmid_v));  // no search: vmid
    }
    const benchfig::BandFit bf = benchfig::band_rule(fh, fcw * kFref, static_cast<int>(W));
    f.band_fit = bf.band;
    f.band_fit_margin = bf.margin;
    f.band_err = f.band - f.band_fit;
    // Kvco: the fit's ring by a central difference of its frequency (+-1 mV) at the lock point
    const double dv = 1e-3;
    f.kvco_fit_ghz_v = (ring_.freq_hz(f.band, f.vc_lock_v + dv) - ring_.freq_hz(f.band, f.vc_lock_v - dv)) / (2 * dv) / 1e9;
    f.kvco_err_pct = f.kvco_fit_ghz_v != 0 ? (f.kvco_ghz_v / f.kvco_fit_ghz_v - 1) * 100 : 1e9;
    // the DAC's preset mismatch as the run applied it: its current at code 63 (sinking, trim 16, the code
    // table's 0.35 V) over the fit's own charge for it, Q_b(63) trim_ratio[16] / T_b, minus 1
    const double tb = fit_.dac_pulse_ps * 1e-12;
    const double i_fit = fit_.dac_code_snk_fc[63] * 1e-15 * fit_.dac_trim_ratio[16] / tb;
    f.dac_mis_applied = i_fit > 0 ? dac_.current(63, true, 16, Dac::kCodeVc) / i_fit - 1 : 1e9;
    f.trim_err = f.trim - f.trim_best;
}

}  // namespace

double gain_ratio(const Dac& dac, const Pump& pump, const std::array<long, 64>& n_snk,
                  const std::array<long, 64>& n_src, int trim, double v, bool ls) {
    long used = 0;
    for (int c = 1; c < 64; ++c) used += n_snk[c] + n_src[c];
    const double iu = pump.i_up(v), id = ls ? iu : pump.i_dn(v);  // ls: the up current's at either sign
    double num = 0, den = 0;
    for (int c = 1; c < 64; ++c) {
        double ns = used ? n_snk[c] : 1.0, nr = used ? n_src[c] : 1.0;
        num += 2.0 * (ns * dac.current(c, true, trim, v) + nr * dac.current(c, false, trim, v));  // / T_vco
        den += (ns * iu + nr * id) * c / 63.0;
    }
    return den > 0 ? num / den : 0.0;
}

Result run_case(const Fit& fit, const RunConfig& cfg) {
    Sim sim(fit, cfg);
    return sim.run();
}

void print_figures(const Figures& f, bool step, FILE* out) {
    auto p = [&](const char* n, double v) { std::fprintf(out, "%s = %.6g\n", n, v); };
    if (!step) {
        p("lock_time_us", f.lock_time_us);
        p("cal_error_pct", f.cal_error_pct);
        p("cal_error_max_pct", f.cal_error_max_pct);
        p("band", f.band);
        p("trim", f.trim);
        p("os", f.os);
        p("cal_done", f.cal_done);
        p("cal_fail", f.cal_fail);
        p("cal_fail_us", f.cal_fail_us);
        p("lock", f.lock);
        p("lol", f.lol);
        p("cfg_err", f.cfg_err);
        p("state", f.state);
        p("g_final", f.g_final);
        p("cal_done_us", f.cal_done_us);
        if (f.trim_known) p("trim_best", f.trim_best);
        if (f.trim_known) p("g_best", f.g_best);
        // the logic bench's independent figures (model/README.md "Figures the logic bench checks")
        p("fout_ghz", f.fout_ghz);
        p("fout_err_ppm", f.fout_err_ppm);
        p("lock_us", f.lock_us);
        p("oe_us", f.oe_us);
        p("oe_falls", f.oe_falls);
        p("oe_lock_diff", f.oe_lock_diff);
        p("oe", f.oe);
        p("lock_run", f.lock_run);
        p("rq_bias_lsb", f.rq_bias_lsb);
        p("rq_err_max_lsb", f.rq_err_max_lsb);
        p("rq_edges", static_cast<double>(f.rq_edges));
        p("band_fit", f.band_fit);
        p("band_err", f.band_err);
        p("band_fit_margin", f.band_fit_margin);
        p("kvco_fit_ghz_per_v", f.kvco_fit_ghz_v);
        p("kvco_err_pct", f.kvco_err_pct);
        p("dac_mis_applied", f.dac_mis_applied);
        if (f.trim_known) p("trim_err", f.trim_err);
        if (f.word_change_us >= 0) {
            p("word_change_us", f.word_change_us);
            p("word_new", f.word_new);
            p("relock_us", f.relock_us);
            p("relock_lock_us", f.relock_lock_us);
            p("band_before_change", f.band_before_change);
            p("band_after_change", f.band_after_change);
            p("word_in_effect_nint", f.word_in_effect_nint);
            p("word_in_effect_frac", f.word_in_effect_frac);
        }
        if (f.readback) {
            p("rb_bad", f.rb_bad);
            p("en_rb", f.en_rb);
            p("st_bad", f.st_bad);
            p("st_age", f.st_age);
            p("lol_flag", f.lol_flag);
            p("werr", f.werr);
            p("cerr", f.cerr);
            p("lock_fail", f.lock_fail);
            p("lock_fail_us", f.lock_fail_us);
            p("busy", f.busy);
            p("rd_state", f.rd_state);
            p("rd_lock", f.rd_lock);
            p("rd_lol", f.rd_lol);
            p("rd_cal_done", f.rd_cal_done);
            p("rd_cal_fail", f.rd_cal_fail);
            p("rd_band", f.rd_band);
            p("rd_trim", f.rd_trim);
            p("rd_os", f.rd_os);
        }
    } else {
        p("v0_v", f.v0_v);
        p("dva_v", f.dva_v);
        p("v0_freq_err_ppm", f.v0_freq_err_ppm);
    }
    p("vc_lock_v", f.vc_lock_v);
    p("kvco_ghz_per_v", f.kvco_ghz_v);
    p("icp_ua", f.icp_ua);
    p("bandwidth_mhz", f.bandwidth_mhz);
    p("phase_margin_deg", f.phase_margin_deg);
    p("pe_mean_ps", f.pe_mean_ps);
    p("pe_rms_ps", f.pe_rms_ps);
}

bool write_series(const Series& s, bool step, const std::string& path) {
    FILE* f = std::fopen(path.c_str(), "w");
    if (!f) return false;
    if (step) {
        std::fprintf(f, "k,t_ref_ns,pe_ps,E,vc_v\n");
        for (size_t k = 0; k < s.size(); ++k)
            std::fprintf(f, "%zu,%.6f,%.4f,%.8f,%.7f\n", k, s.t_ref[k] * 1e9, s.pe[k] * 1e12, s.E[k], s.vc[k]);
    } else {
        std::fprintf(f, "k,t_ref_ns,pe_ps,E,code,q_pump_fc,q_dac_fc,vc_v,vd_mv,g,band,trim,os,state,lock,cal_done,eq,hold\n");
        for (size_t k = 0; k < s.size(); ++k)
            std::fprintf(f, "%zu,%.4f,%.4f,%.6f,%d,%.5f,%.5f,%.6f,%.5f,%.6f,%d,%d,%d,%d,%d,%d,%d,%d\n", k,
                         s.t_ref[k] * 1e9, s.pe[k] * 1e12, s.E[k], s.code[k], s.q_pump[k] * 1e15, s.q_dac[k] * 1e15,
                         s.vc[k], s.vd[k] * 1e3, s.g[k], s.band[k], s.trim[k], s.os[k], s.state[k], s.lock[k],
                         s.cal_done[k], s.eq[k], s.hold[k]);
    }
    std::fclose(f);
    return true;
}

}  // namespace kc
