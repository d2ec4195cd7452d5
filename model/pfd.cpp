// model/pfd.cpp: tri-state PFD (pfd.h).
#include "pfd.h"

#include <algorithm>

namespace kc {

Pfd::Pfd(const Fit& fit, const Pump& pump) : t_rst_(fit.pfd_reset_ps * 1e-12), pump_(&pump) {
    double iu = pump.i_up(0.35), id = pump.i_dn(0.35);
    t_skew_ = fit.pfd_offset_ps * 1e-12 - t_rst_ * (id - iu) / iu;  // t_s (one offset, at 0.35 V)
    if (!fit.pfd_vc_v.empty()) off_ = Table(fit.pfd_vc_v, fit.pfd_offset_ps_v);
}

double Pfd::skew(double v) const {
    if (off_.empty() || !pump_) return t_skew_;
    const double x = std::min(std::max(v, off_.xs().front()), off_.xs().back());  // held outside the points
    const double iu = pump_->i_up(x), id = pump_->i_dn(x);
    return off_.at(x) * 1e-12 - t_rst_ * (id - iu) / iu;  // t_s(v)
}

bool Pfd::arm(double t) {
    if (up_ && dn_ && !pending_) {
        pending_ = true;
        t_reset_ = t + t_rst_;  // both on: reset after the overlap
        return true;
    }
    return false;
}

bool Pfd::ref_edge(double t) {
    if (pending_) return false;  // held in reset: the edge is lost
    if (!up_) { up_ = true; t_ref_ = t; }
    return arm(t);
}

bool Pfd::div_edge(double t) {
    if (pending_) return false;
    if (!dn_) { dn_ = true; t_div_ = t; }
    return arm(t);
}

void Pfd::reset() {
    up_ = dn_ = false;
    pending_ = false;
}

}  // namespace kc
