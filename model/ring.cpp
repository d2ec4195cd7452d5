// model/ring.cpp: the ring's frequency by band and control voltage (ring.h).
#include "ring.h"

#include <algorithm>
#include <cmath>

namespace kc {

Ring::Ring(const Fit& fit) {
    for (const auto& row : fit.ring_f_ghz) {
        std::vector<double> hz(row.size());
        for (size_t i = 0; i < row.size(); ++i) hz[i] = row[i] * 1e9;
        tab_.emplace_back(fit.ring_vc_v, hz);
        floor_.push_back(0.1 * hz.front());
    }
}

double Ring::freq_hz(int band, double vc) const {
    band = std::clamp(band, 0, bands() - 1);
    return std::max(tab_[band].at(vc), floor_[band]);  // f(b, vc), held at the floor
}

double Ring::kvco_hz_per_v(int band, double vc) const {
    band = std::clamp(band, 0, bands() - 1);
    if (tab_[band].at(vc) <= floor_[band]) return 0.0;
    return tab_[band].slope(vc);
}

bool Ring::vc_for(int band, double f_hz, double& vc) const {
    double lo = vc_min() - 0.2, hi = vc_max() + 0.2;
    double flo = freq_hz(band, lo) - f_hz, fhi = freq_hz(band, hi) - f_hz;
    if (flo > 0 || fhi < 0) return false;
    for (int i = 0; i < 100; ++i) {
        double mid = 0.5 * (lo + hi);
        if (freq_hz(band, mid) < f_hz) lo = mid; else hi = mid;
    }
    vc = 0.5 * (lo + hi);
    return true;
}

RingPhase::RingPhase(const Ring& ring, int band, const SplitFilter& f, double phi)
    : filt(f), phi0(phi), v0(f.vr()), f0(ring.freq_hz(band, v0)), k(ring.kvco_hz_per_v(band, v0)) {}

double RingPhase::at(double tau) const { return phi0 + f0 * tau + k * (filt.ivr_at(tau) - v0 * tau); }

double RingPhase::rate(double tau) const { return f0 + k * (filt.vr_at(tau) - v0); }

double RingPhase::reach(double target, double dt) const {
    double lo = 0, hi = dt;
    double tau = std::clamp((target - phi0) / std::max(f0, 1.0), 0.0, dt);
    for (int i = 0; i < 40; ++i) {
        double g = at(tau) - target;
        if (g > 0) hi = tau; else lo = tau;
        if (std::fabs(g) < 1e-12) break;
        double d = rate(tau);
        double nt = d > 0 ? tau - g / d : 0.5 * (lo + hi);
        if (!(nt > lo && nt < hi)) nt = 0.5 * (lo + hi);
        tau = nt;
        if (hi - lo < 1e-16) break;
    }
    return tau;
}

}  // namespace kc
