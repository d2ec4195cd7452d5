// model/comparator.cpp: comparator decision (comparator.h).
#include "comparator.h"

namespace kc {

Comparator::Comparator(const Fit& fit, uint64_t seed)
    : off_(fit.cmp_offset_mv * 1e-3), lsb_(fit.cmp_os_lsb_mv * 1e-3), noise_(fit.cmp_noise_mv * 1e-3),
      delay_(fit.cmp_delay_ps * 1e-12), pol_(fit.cmp_polarity), rng_(seed) {}

bool Comparator::decide(double vd, int os, bool oss) {
    double n = noise_ > 0 ? noise_ * gauss_(rng_) : 0.0;
    return pol_ * vd + off_ + trim_v(os, oss) + n > 0;  // q
}

}  // namespace kc
