// model/benchfig.h: the figures that the logic bench (benches/logic) checks against the logic's own outputs,
// each computed by the model from its own events and the fit, never from the logic's flags
// (model/README.md, "Figures the logic bench checks"). Pure functions, so that each has a known-answer test
// (tests/model/test_model.cpp, "benchfig:"); model/loop.cpp feeds them the run's records.
#pragma once
#include <vector>

namespace kc {
namespace benchfig {

// The mean frequency from the phase advanced between two instants: (phi1 - phi0) / (t1 - t0), in Hz for a
// phase in cycles and times in s. NaN when t1 <= t0.
double mean_freq_hz(double t0, double phi0, double t1, double phi1);

// The lock detector's rule judged from the model's own edges (logic/kc_lockdet.sv, kc_divmon.sv): reference
// period k runs from the reference's falling edge before rising edge k to the falling edge after it,
// (t_rise[k] - tref/2, t_rise[k] + tref/2]. It is GOOD when exactly one falling edge of divo lies in it and
// the phase flag holds: the reference was high at a divo falling edge (the divider's rising edge 4 VCO
// periods earlier inside the phase window [t_ref - 4 Tvco, t_ref + Tref/2 - 4 Tvco)). The flag is the one of
// the divo fall ph_lag falls before the period's last: 0 for that edge itself; kc_divmon's two flops make
// the lock detector's flag the previous edge's (ph_lag = 1). div_fall must be in time order. One flag a
// period.
std::vector<char> good_periods(const std::vector<double>& t_rise, const std::vector<double>& div_fall, double tref,
                               int ph_lag);
// The same rule with CTRL's ls (the low-spur configuration, kc_logic's capture flops on the reference's rising
// edge and kc_divmon's phase sample at divo's rising edge): period k runs from rising edge k - 1 to rising edge k,
// (t_rise[k] - tref, t_rise[k]]; it is GOOD when exactly one falling edge of divo lies in it and the reference was
// high at the divo RISING edge of the cycle whose fall is ph_lag falls before the period's last (the last divo
// rise at or before that fall; the window [t_ref, t_ref + Tref/2)). div_fall and div_rise in time order.
std::vector<char> good_periods_ls(const std::vector<double>& t_rise, const std::vector<double>& div_fall,
                                  const std::vector<double>& div_rise, double tref, int ph_lag);

// The number of consecutive good periods ending at period k_end (0 if k_end is bad or out of range), not
// counting any period below k_first (the lock detector's run starts no earlier than its clear is released).
int run_ending(const std::vector<char>& good, long k_end, long k_first);

// The requantizer's error over the edges with use = 1: err = code - 63 E (code signed, + sinks; E in VCO
// periods, the logic's accumulated error for that edge). bias_lsb = mean err; err_max_lsb = max |err|;
// n the edges used. With the dither (logic/kc_requant.sv) floor(63 E + u), u uniform in [0, 1), err lies
// in (-1, 1) and its mean is 0; floor without the dither has a mean of -(the mean fraction of 63 E).
struct RqStat {
    double bias_lsb = 0, err_max_lsb = 0;
    long n = 0;
};
RqStat requant_stat(const std::vector<int>& code, const std::vector<double>& e, const std::vector<char>& use);

// The band kc_band's rule chooses (logic/kc_band.sv), computed on exact counts: band b's count in a window
// of w reference periods is c_b = w f_b / f_target (f_b the ring's frequency at the held voltage, f_target =
// N fref); a trial passes when c_b <= w. Binary search over 4 bits (trials 8, then +-4, +-2, +-1) gives the
// largest passing band b; the result is b when w - c_b <= c_{b+1} - w (a tie to the lower), else b + 1; 15
// when every trial passed, 0 when none did. margin: the smallest distance, in counts, of any decision from its
// tie: |c - w| of each of the 4 trials and |(w - c_b) - (c_{b+1} - w)|; below about 1 the logic's integer
// counts (each within one of the exact count) may decide the other way.
struct BandFit {
    int band = 0;
    double margin = 0;
};
BandFit band_rule(const std::vector<double>& f_held_hz, double f_target_hz, int w);

}  // namespace benchfig
}  // namespace kc
