// model/dac.h: the cancellation DAC (kc_dac) by its measured charges.
//
// Equations (the DAC bench measures charge per pulse at its own pulse length T_b = dac_pulse_ps):
//   Q_b(code, sink)  = dac_code_snk_fc[code] if sink else dac_code_src_fc[code]   (0.35 V, trim 16; INL in it)
//   r(v, sink)       = T_lsb,sink(v) / T_lsb,sink(0.35 V)    (dac_lsb_*_fc at dac_vc_v: voltage dependence)
//   I(code, sink, t, v) = Q_b(code, sink) * dac_trim_ratio[t] * r(v, sink) * (1 + x) / T_b
//                       x: the preset gain mismatch (--dac-mismatch), multiplying the charge
//   Current into the selected half during en (2 VCO periods from divo's edge): -I if sgn = 1 (sinks), +I if
//   sgn = 0 (sources). Charge of one pulse: Q = I * 2 T_vco (scales with the VCO period like the pump's).
//   The current is taken at the half's voltage when en rises (a rectangular pulse).
#pragma once
#include "fit.h"
#include "table.h"

namespace kc {

class Dac {
public:
    Dac(const Fit& fit, double mismatch);
    // magnitude of the current during en (A)
    double current(int code, bool sink, int trim, double v) const;
    // signed current into the filter half: sgn = 1 sinks
    double current_into(int code, bool sgn, int trim, double v) const {
        double i = current(code, sgn, trim, v);
        return sgn ? -i : i;
    }
    // charge of one pulse of 2 VCO periods (C, magnitude)
    double charge(int code, bool sink, int trim, double v, double t_vco) const {
        return current(code, sink, trim, v) * 2.0 * t_vco;
    }
    double mismatch() const { return mis_; }
    double trim_ratio(int trim) const;
    static constexpr double kCodeVc = 0.35;  // the code table's filter voltage (the fit's convention)

private:
    const Fit& fit_;
    double mis_;
    double tb_;  // s
    Table lsb_src_, lsb_snk_;
    double lsb_src_ref_, lsb_snk_ref_;
};

}  // namespace kc
