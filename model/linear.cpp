// model/linear.cpp: linearised loop (linear.h).
#include "linear.h"

#include <cmath>

namespace kc {

LinearLoop::LinearLoop(const Fit& fit, double icp_a, double kvco_hz_v, double n_, double fref_hz)
    : icp(icp_a), kvco(kvco_hz_v), n(n_), td(0.5 / fref_hz), rz(fit.lf_rz_ohm), c1(fit.lf_c1_pf * 1e-12),
      c2(fit.lf_c2_pf * 1e-12), rc(fit.lf_rc_ohm), cc(fit.lf_cc_pf * 1e-12) {}

std::complex<double> LinearLoop::z(double f) const {
    const std::complex<double> s(0, 2 * M_PI * f);
    auto par = [](std::complex<double> a, std::complex<double> b) { return a * b / (a + b); };
    std::complex<double> tap = rc + 1.0 / (s * cc);
    std::complex<double> branch = rz + par(1.0 / (s * c1), tap);
    std::complex<double> zh = par(1.0 / (s * c2), branch);
    return zh / 2.0;  // Z = Zh/2
}

std::complex<double> LinearLoop::open_loop(double f) const {
    const std::complex<double> s(0, 2 * M_PI * f);
    return icp * kvco * z(f) / (n * s) * std::exp(-s * td);  // L(s)
}

double LinearLoop::bandwidth_hz() const {
    double lo = 1e3, hi = 1e9;
    if (std::abs(open_loop(lo)) < 1 || std::abs(open_loop(hi)) > 1) return 0;
    for (int i = 0; i < 200; ++i) {
        double mid = std::sqrt(lo * hi);
        if (std::abs(open_loop(mid)) > 1) lo = mid; else hi = mid;
    }
    return std::sqrt(lo * hi);
}

double LinearLoop::phase_margin_deg() const {
    double fc = bandwidth_hz();
    if (fc <= 0) return 0;
    double ph = std::arg(open_loop(fc)) * 180 / M_PI;  // in (-180, 180]
    // L's phase runs from -180 (two integrators) upward by the zero; arg wraps, so bring it to (-360, 0]
    if (ph > 0) ph -= 360;
    return 180 + ph;
}

}  // namespace kc
