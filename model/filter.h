// model/filter.h: the split loop filter (kc_lf) with its equalise and hold switches, solved exactly.
//
// Nodes (one half, the other equal): lf (C2h to ground, the pump's and DAC's node, tuning input of the
// ring), z (C1h, through Rz from lf), cal (Cc, through Rc from z, the comparator's tap):
//     C2h dv_lf/dt  = i_in - (v_lf - v_z)/Rz                  - eq (v_lfa - v_lfb)/Req - hold (v_lf - vmid)/Rh
//     C1h dv_z/dt   = (v_lf - v_z)/Rz - (v_z - v_cal)/Rc      - eq (v_za - v_zb)/Req   - hold (v_z - vmid)/Rh
//     Cc  dv_cal/dt = (v_z - v_cal)/Rc                        - eq (v_cala - v_calb)/Req
// (the b half with the signs of the eq terms reversed). eq = 1: three switches of lf_eq_ohm between the
// halves (za-zb, lfa-lfb, cala-calb); hold = 1: lfa, lfb, za, zb each tied to vmid_v through lf_hold_ohm
// (vmid's own source resistance is taken as part of lf_hold_ohm). i_in is the pump's and DAC's current
// into that half, constant over an interval (rectangular pulses).
// As C dx/dt = -G x + s(t): with y = C^(1/2) x and S = C^(-1/2) G C^(-1/2) = V diag(lambda) V^T (symmetric,
// lambda >= 0, one Jacobi decomposition per switch state), each mode z = V^T y obeys
// dz/dt = -lambda z + b, b = V^T C^(-1/2) s, so over an interval tau, exactly:
//     z(tau) = e^(-lambda tau) z(0) + b tau phi1(lambda tau),   phi1(u) = (1 - e^-u)/u
//     integral_0^tau z = z(0) tau phi1(lambda tau) + b tau^2 phi2(lambda tau),   phi2(u) = (u - 1 + e^-u)/u^2
// and the ring's control vr = (v_lfa + v_lfb)/2 and its time integral are sums over the modes.
#pragma once
#include <array>

#include "fit.h"

namespace kc {

class SplitFilter {
public:
    enum Node { LFA = 0, ZA, CALA, LFB, ZB, CALB, N };
    explicit SplitFilter(const Fit& fit);
    SplitFilter(double rz, double c1, double c2, double rc, double cc, double req, double rh, double vmid);

    void set_mode(bool eq, bool hold);
    bool eq() const { return eq_; }
    bool hold() const { return hold_; }
    double v(int node) const { return x_[node]; }
    void set(int node, double v) { x_[node] = v; }
    void set_all(double v) { x_.fill(v); }
    double vr() const { return 0.5 * (x_[LFA] + x_[LFB]); }  // the ring's control
    double vd_cal() const { return x_[CALA] - x_[CALB]; }     // the comparator's input
    double charge() const;                                    // sum of C v over the six nodes (C)
    double cap(int node) const { return c_[node]; }

    // One interval with constant currents ia (into lfa), ib (into lfb): begin() fixes them, then vr_at(tau)
    // and ivr_at(tau) (the integral of vr from 0 to tau) can be read for any tau, and commit(tau) moves the
    // state to the interval's end.
    void begin(double ia, double ib);
    double vr_at(double tau) const;
    double ivr_at(double tau) const;
    void commit(double tau);
    void advance(double tau, double ia, double ib) { begin(ia, ib); commit(tau); }

private:
    struct Mode {
        std::array<double, N> lam;               // decay rates (1/s)
        std::array<std::array<double, N>, N> V;  // eigenvectors (columns)
        std::array<double, N> u;                 // vr = sum u_i z_i
    };
    double rz_, c1_, c2_, rc_, cc_, req_, rh_, vmid_;
    std::array<double, N> c_{}, x_{};
    std::array<Mode, 4> modes_;
    int mi_ = 0;
    bool eq_ = false, hold_ = false;
    std::array<double, N> z0_{}, b_{};
    void build();
};

}  // namespace kc
