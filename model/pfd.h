// model/pfd.h: the tri-state phase-frequency detector (kc_pfd) with its reset overlap and static offset.
//
// Equations:
//   ref edge: up = 1; divider edge: dn = 1; when both are 1, both reset t_rst = pfd_reset_ps later, so for
//   a phase error pe = t_div - t_ref > 0: up lasts pe + t_rst, dn lasts t_rst (and the mirror for pe < 0).
//   An edge that comes while the reset is pending is lost (the flip-flops are held in reset).
//   Static offset: the fit's pfd_offset_ps is the phase error at which PFD and pump give no net charge, with
//   both filter halves at a voltage v. Part of it is the pump's own up/down mismatch over the overlap, which
//   the model already makes from the pump table: zero net charge needs I_up (pe - t_s + t_rst) = I_dn t_rst,
//   pe = t_s + t_rst (I_dn - I_up) / I_up. So the PFD's own timing skew, applied to the divider edge as the
//   PFD sees it (t_div,PFD = t_div - t_s), is
//       t_s(v) = pfd_offset_ps(v) - t_rst (I_dn(v) - I_up(v)) / I_up(v).
//   A fit with pfd_vc_v holds the offset at each of those voltages (the PFD bench's decks, one a point of the
//   control window), and t_s is taken at the voltage of the half the pump is steered into at the divider's
//   edge, read by model/table.h between the points and held at the end points outside them. The bench found
//   the offset moving with v by more than the pump's static mismatch makes (at ss by 2.7 ps from 0.35 to
//   0.293 V, of which the mismatch over the overlap made 0.65 ps: docs/failures/fit-pfd-offset-edges.md).
//   A fit without pfd_vc_v (one pfd_offset_ps, the earlier fits) gives one t_s, taken at 0.35 V.
#pragma once
#include "fit.h"
#include "pump.h"
#include "table.h"

namespace kc {

class Pfd {
public:
    Pfd(const Fit& fit, const Pump& pump);
    Pfd(double t_rst_s, double t_skew_s) : t_rst_(t_rst_s), t_skew_(t_skew_s), pump_(nullptr) {}
    // Edge inputs at time t (the divider's edge as the PFD sees it: call at t_div - skew(v)).
    // Each returns true if it scheduled a reset, at reset_time().
    bool ref_edge(double t);
    bool div_edge(double t);
    void reset();  // at reset_time(): up = dn = 0
    bool up() const { return up_; }
    bool dn() const { return dn_; }
    bool reset_pending() const { return pending_; }
    double reset_time() const { return t_reset_; }
    double skew() const { return skew(0.35); }  // t_s at 0.35 V
    double skew(double v) const;                // t_s with the selected half at v (V)
    double t_rst() const { return t_rst_; }
    // the pair's edge times of the last completed comparison (ref, div as the PFD saw it)
    double last_ref() const { return t_ref_; }
    double last_div() const { return t_div_; }

private:
    double t_rst_, t_skew_;
    const Pump* pump_;  // with off_: t_s by voltage (the pump outlives the PFD: both are the loop's members)
    Table off_;         // pfd_offset_ps at pfd_vc_v (empty: one t_skew_)
    bool up_ = false, dn_ = false, pending_ = false;
    double t_reset_ = 0, t_ref_ = 0, t_div_ = 0;
    bool arm(double t);
};

}  // namespace kc
