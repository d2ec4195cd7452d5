// model/ring.cpp: the ring's frequency by band and control voltage (ring.h).
#include "ring.h"

#include <algorithm>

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

}  // namespace kc
