// model/pfd.cpp: tri-state PFD (pfd.h).
#include "pfd.h"

namespace kc {

Pfd::Pfd(const Fit& fit, const Pump& pump) : t_rst_(fit.pfd_reset_ps * 1e-12) {
    double iu = pump.i_up(0.35), id = pump.i_dn(0.35);
    t_skew_ = fit.pfd_offset_ps * 1e-12 - t_rst_ * (id - iu) / iu;  // t_s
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
