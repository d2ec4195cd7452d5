// model/benchfig.cpp: the logic bench's independent figures (benchfig.h).
#include "benchfig.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace kc {
namespace benchfig {

double mean_freq_hz(double t0, double phi0, double t1, double phi1) {
    if (!(t1 > t0)) return std::nan("");
    return (phi1 - phi0) / (t1 - t0);
}

namespace {
// The lock detector's rule, both forms: period k's window (t_rise[k] + lo_off, t_rise[k] + hi_off]; GOOD when exactly
// one divo fall lies in it and flag_ok(the fall ph_lag falls before the window's last) holds
template <typename Flag>
std::vector<char> good_scan(const std::vector<double>& t_rise, const std::vector<double>& div_fall, double lo_off,
                            double hi_off, int ph_lag, Flag flag_ok) {
    std::vector<char> good(t_rise.size(), 0);
    size_t j = 0;
    for (size_t k = 0; k < t_rise.size(); ++k) {
        const double lo = t_rise[k] + lo_off, hi = t_rise[k] + hi_off;  // (lo, hi]
        while (j < div_fall.size() && div_fall[j] <= lo) ++j;
        size_t i = j;
        while (i < div_fall.size() && div_fall[i] <= hi) ++i;
        const long count = static_cast<long>(i) - static_cast<long>(j);  // falls in (lo, hi]; i - 1 the last
        const long iph = static_cast<long>(i) - 1 - ph_lag;              // the fall whose phase flag is used
        good[k] = count == 1 && iph >= 0 && flag_ok(div_fall[static_cast<size_t>(iph)]);
    }
    return good;
}
// ref high at t: the last reference rise at or before t is less than tref/2 earlier
bool ref_high(const std::vector<double>& t_rise, double tref, double t) {
    auto it = std::upper_bound(t_rise.begin(), t_rise.end(), t);
    if (it == t_rise.begin()) return false;
    return t < *(it - 1) + 0.5 * tref;
}
}  // namespace

std::vector<char> good_periods(const std::vector<double>& t_rise, const std::vector<double>& div_fall, double tref,
                               int ph_lag) {
    // the flag: ref high at the divo fall itself
    return good_scan(t_rise, div_fall, -0.5 * tref, 0.5 * tref, ph_lag,
                     [&](double tf) { return ref_high(t_rise, tref, tf); });
}

std::vector<char> good_periods_ls(const std::vector<double>& t_rise, const std::vector<double>& div_fall,
                                  const std::vector<double>& div_rise, double tref, int ph_lag) {
    // the flag: ref high at the last divo rise at or before the fall
    return good_scan(t_rise, div_fall, -tref, 0.0, ph_lag, [&](double tf) {
        auto it = std::upper_bound(div_rise.begin(), div_rise.end(), tf);
        return it != div_rise.begin() && ref_high(t_rise, tref, *(it - 1));
    });
}

int run_ending(const std::vector<char>& good, long k_end, long k_first) {
    if (k_end < 0 || k_end >= static_cast<long>(good.size())) return 0;
    int run = 0;
    for (long k = k_end; k >= std::max(0L, k_first) && good[static_cast<size_t>(k)]; --k) ++run;
    return run;
}

RqStat requant_stat(const std::vector<int>& code, const std::vector<double>& e, const std::vector<char>& use) {
    RqStat r;
    double s = 0;
    const size_t n = std::min({code.size(), e.size(), use.size()});
    for (size_t i = 0; i < n; ++i) {
        if (!use[i] || std::isnan(e[i])) continue;
        const double err = code[i] - 63.0 * e[i];
        s += err;
        r.err_max_lsb = std::max(r.err_max_lsb, std::fabs(err));
        ++r.n;
    }
    r.bias_lsb = r.n ? s / static_cast<double>(r.n) : std::nan("");
    if (!r.n) r.err_max_lsb = std::nan("");
    return r;
}

BandFit band_rule(const std::vector<double>& f_held_hz, double f_target_hz, int w) {
    BandFit r;
    const double inf = std::numeric_limits<double>::infinity();
    auto count = [&](int b) {
        b = std::clamp(b, 0, static_cast<int>(f_held_hz.size()) - 1);
        return w * f_held_hz[static_cast<size_t>(b)] / f_target_hz;
    };
    int result = 0, band = 8;
    bool have_lo = false, have_hi = false;
    double c_lo = 0, c_hi = 0, m = inf;
    for (int bit = 3; bit >= 0; --bit) {
        const double c = count(band);
        m = std::min(m, std::fabs(c - w));
        if (c <= w) { c_lo = c; have_lo = true; result = band; } else { c_hi = c; have_hi = true; }
        if (bit > 0) band = result | (1 << (bit - 1));
    }
    r.margin = m;
    if (!have_hi) { r.band = 15; return r; }
    if (!have_lo) { r.band = 0; return r; }
    const double d_lo = w - c_lo, d_hi = c_hi - w;
    r.band = d_lo <= d_hi ? result : result + 1;
    r.margin = std::min(m, std::fabs(d_lo - d_hi));
    return r;
}

}  // namespace benchfig
}  // namespace kc
