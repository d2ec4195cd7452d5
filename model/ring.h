// model/ring.h: the ring oscillator (kc_ring) by its measured tuning table.
//
// Equations:
//   f(b, vc) = T_b(vc)                         the fitted table ring_f_ghz_b<b> at ring_vc_v, read by
//                                              model/table.h (through every point, slope continuous)
//   vc = (v(lfa) + v(lfb)) / 2                 the ring follows the mean of the two filter halves (its two
//                                              half-size tuning inputs vca, vcb; the table is at vca = vcb)
//   f >= f_floor(b) = 0.1 * T_b(ring_vc_v[0])  below the table the line is extrapolated and held at this
//                                              floor (a start-up aid: at 0 V the fit says nothing)
//   Kvco(b, vc) = dT_b/dvc (Hz/V, both inputs together)
//   phase: dphi/dt = f(b, vc(t)) in VCO cycles, integrated by the loop between events (model/loop.cpp):
//   over an interval the model uses f(vc0) + Kvco(vc0) (vc(t) - vc0), vc0 at the interval's start, and
//   cuts intervals so that vc moves less than 2 mV in one.
#pragma once
#include <vector>

#include "filter.h"
#include "fit.h"
#include "table.h"

namespace kc {

class Ring {
public:
    explicit Ring(const Fit& fit);
    double freq_hz(int band, double vc) const;        // f(b, vc)
    double kvco_hz_per_v(int band, double vc) const;  // df/dvc (0 on the floor)
    // the control voltage where band b gives f_hz, by bisection on the table's range widened by 0.2 V;
    // returns false if the band cannot reach it there
    bool vc_for(int band, double f_hz, double& vc) const;
    int bands() const { return static_cast<int>(tab_.size()); }
    double vc_min() const { return tab_[0].xs().front(); }
    double vc_max() const { return tab_[0].xs().back(); }

private:
    std::vector<Table> tab_;  // Hz against V
    std::vector<double> floor_;
};

// The ring's phase over one interval of the filter (after SplitFilter::begin), f linearised at its start:
//   phi(tau) = phi0 + f0 tau + K (integral_0^tau vr dt - v0 tau),   f0 = f(b, v0), K = Kvco(b, v0)
struct RingPhase {
    RingPhase(const Ring& ring, int band, const SplitFilter& filt, double phi0);
    double at(double tau) const;    // phase (VCO cycles)
    double rate(double tau) const;  // frequency (Hz)
    // the tau in [0, dt] where the phase reaches target (phase(dt) >= target assumed), Newton kept in the bracket
    double reach(double target, double dt) const;
    const SplitFilter& filt;
    double phi0, v0, f0, k;
};

}  // namespace kc
