// model/comparator.h: the calibration comparator (kc_cmp), clocked by the reference.
//
// Equations (kc_cmp's ports: q = 1 when v(inp) > v(inn) plus the trim; inp = cala, inn = calb):
//   sampled at the reference's falling edge t_s:  vd = v(cala) - v(calb)
//   trim offset  v_os = (oss ? +1 : -1) * os * cmp_os_lsb_mv      (raising os with oss = 1: q = 1 more likely;
//                a negative cmp_os_lsb_mv, a trim measured acting the other way, is taken as it is)
//   q = [ polarity * vd + v_off + v_os + n > 0 ]   polarity = cmp_polarity (+1 as built): the sign with which
//       the input pair takes the taps' difference. The offset, the trim and the noise belong to the devices
//       behind the pair's gates (the trim acts on the preamplifier's outputs, circuits/kc_cmp.sp), so a pair
//       wired the other way round inverts vd alone and leaves the trim's sense as it is.
//       v_off = cmp_offset_mv (the fit's offset at trim 0, or --cmp-offset-mv), n ~ N(0, cmp_noise_mv) from a
//       seeded generator (one draw a decision)
//   q is set at t_s + cmp_delay_ps and held until the next decision.
#pragma once
#include <cstdint>
#include <random>

#include "fit.h"

namespace kc {

class Comparator {
public:
    Comparator(const Fit& fit, uint64_t seed);
    void set_offset_mv(double mv) { off_ = mv * 1e-3; }
    void set_noise_mv(double mv) { noise_ = mv * 1e-3; }
    bool decide(double vd, int os, bool oss);  // one decision (draws the noise)
    double delay() const { return delay_; }
    double offset_v() const { return off_; }
    double trim_v(int os, bool oss) const { return (oss ? 1.0 : -1.0) * os * lsb_; }

private:
    double off_, lsb_, noise_, delay_, pol_;
    std::mt19937_64 rng_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
};

}  // namespace kc
