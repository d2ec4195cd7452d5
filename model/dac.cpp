// model/dac.cpp: DAC current by code, sign, trim and filter voltage (dac.h).
#include "dac.h"

#include <algorithm>

namespace kc {

Dac::Dac(const Fit& fit, double mismatch)
    : fit_(fit), mis_(mismatch), tb_(fit.dac_pulse_ps * 1e-12), lsb_src_(fit.dac_vc_v, fit.dac_lsb_src_fc),
      lsb_snk_(fit.dac_vc_v, fit.dac_lsb_snk_fc) {
    lsb_src_ref_ = lsb_src_.at(kCodeVc);
    lsb_snk_ref_ = lsb_snk_.at(kCodeVc);
}

double Dac::trim_ratio(int trim) const { return fit_.dac_trim_ratio[std::clamp(trim, 0, 31)]; }

double Dac::current(int code, bool sink, int trim, double v) const {
    code = std::clamp(code, 0, 63);
    double qb = (sink ? fit_.dac_code_snk_fc[code] : fit_.dac_code_src_fc[code]) * 1e-15;  // Q_b, C
    double r = sink ? lsb_snk_.at(v) / lsb_snk_ref_ : lsb_src_.at(v) / lsb_src_ref_;      // r(v)
    return qb * trim_ratio(trim) * r * (1.0 + mis_) / tb_;                                 // I, A
}

}  // namespace kc
