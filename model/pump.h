// model/pump.h: the charge pump (kc_cp) by its measured currents.
//
// Equations:
//   I_up(v) = T_up(v) (cp_iup_ua at cp_vc_v), I_dn(v) = T_dn(v) (cp_idn_ua), read by model/table.h,
//   v = the voltage of the half the pump is steered into (v(lfa) if csel = 1, else v(lfb)).
//   Current into the selected half: +I_up while up is on, -I_dn while dn is on (both while the PFD resets).
//   With the logic's ls (CTRL bit 7, the low-spur configuration) the pump's dn is on while the PFD's dn is set OR
//   while the DAC's en pulse is high: dn_pump = dn_PFD OR (ls AND en) (model/loop.cpp, Sim::pump_current).
//   The loop treats each pulse as rectangular: the current is taken at the half's voltage at the start of
//   each interval between events (at most 1 ns long, model/loop.cpp).
#pragma once
#include "fit.h"
#include "table.h"

namespace kc {

class Pump {
public:
    explicit Pump(const Fit& fit);
    double i_up(double v) const { return up_.at(v) * 1e-6; }  // A, sourced into the half
    double i_dn(double v) const { return dn_.at(v) * 1e-6; }  // A, sunk from the half
    double i_cp(double v) const { return 0.5 * (i_up(v) + i_dn(v)); }  // mean, for the linear loop
    // net current into the selected half for the PFD state (up, dn)
    double current(bool up, bool dn, double v) const { return (up ? i_up(v) : 0.0) - (dn ? i_dn(v) : 0.0); }

private:
    Table up_, dn_;
};

}  // namespace kc
