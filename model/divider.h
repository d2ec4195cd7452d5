// model/divider.h: the multi-modulus divider (kc_div) as a counter of VCO periods.
//
// Equations (docs/conventions.md, "Timing around a divider edge"):
//   output edge k at the VCO edge of phase Phi_k (an integer count of VCO cycles); the divider captures m
//   there, and the next output edge is at Phi_{k+1} = Phi_k + m (m clamped to 2..31);
//   divo rises at t(Phi_k) + div_delay_ps and falls at t(Phi_k + 4) + div_delay_ps (high 4 VCO periods);
//   the DAC's en is high from divo's rise to t(Phi_k + 2) + div_delay_ps (2 VCO periods), or with w4 = 1 (the
//   logic's dout[58], the segmented quantizer's mode) to t(Phi_k + 4) + div_delay_ps, the fall (4 VCO periods).
//   m 10..22 (the segmented quantizer's range; the MASH 1-1's 11..21) are inside the clamp.
// The loop finds t(Phi) by integrating the ring's phase (model/ring.h); this class only says which VCO
// phase it waits for next and what happens there.
#pragma once
#include <limits>

namespace kc {

class Divider {
public:
    enum Event { EDGE, EN_OFF, FALL, NONE };
    explicit Divider(double delay_s) : delay_(delay_s) {}
    void start(double phi_first_edge) {  // the first output edge at this VCO phase
        edge_ = phi_first_edge;
        en_off_ = fall_ = kInf;
    }
    double next_phase() const { return edge_ < en_off_ ? (edge_ < fall_ ? edge_ : fall_) : (en_off_ < fall_ ? en_off_ : fall_); }
    // at VCO phase next_phase(): returns which event it is; at EDGE, m is the captured divide value and w4
    // the DAC's pulse length (false: 2 VCO periods, true: 4)
    Event at_phase(int m, bool w4 = false) {
        double p = next_phase();
        if (p == kInf) return NONE;
        if (p == en_off_) { en_off_ = kInf; return EN_OFF; }
        if (p == fall_) { fall_ = kInf; return FALL; }
        if (m < 2) m = 2;
        if (m > 31) m = 31;
        last_m_ = m;
        edge_ = p + m;      // Phi_{k+1} = Phi_k + m
        en_off_ = p + (w4 ? 4 : 2);  // en: 2 VCO periods, 4 with w4 (EN_OFF comes before FALL at a tie)
        fall_ = p + 4;      // divo high: 4 VCO periods
        return EDGE;
    }
    double delay() const { return delay_; }
    int last_m() const { return last_m_; }
    static constexpr double kInf = std::numeric_limits<double>::infinity();

private:
    double delay_;
    double edge_ = kInf, en_off_ = kInf, fall_ = kInf;
    int last_m_ = 0;
};

}  // namespace kc
