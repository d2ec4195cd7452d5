// sub_drive.cpp: kcmeas drive, a clock's swing, 20-80% edges, duty and supply currents over counted periods
// (the drive-table bench, benches/route: the far end of the output's route).
//
//   kcmeas drive --wave F --sig COLUMN --vdd V [--skip 1] [--cycles 2] [--hyst V] [--supply NAME=COLUMN ...]
//
// The window: from rising edge skip+1 to rising edge skip+cycles+1 of COLUMN at vth = vdd / 2 (the receiver's
// threshold; hysteresis as in kcmeas's Edges, default 0.2 vth). Over it:
//   freq_ghz, period_ps, duty_pct   kcmeas freq's figures on the same edges (the same code)
//   vmin_v, vmax_v                  the lowest and highest sample of COLUMN in the window
//   swing_v                         vmax_v - vmin_v
//   rise_ps, fall_ps                20-80% edges of the window's own swing: for each of the `cycles` rising
//                                   (falling) edges at vth in the window, the time from the last crossing of
//                                   vmin + 0.2 swing (vmin + 0.8 swing) before it to the first crossing of
//                                   vmin + 0.8 swing (vmin + 0.2 swing) after it, interpolated; the mean over
//                                   the counted edges
//   rise_max_ps, fall_max_ps        the largest of them
// For each --supply NAME=COLUMN (a current column, ngspice's sign: i(vsrc) < 0 while the source delivers):
//   NAME_avg_ma                     - (integral of the current over the window) / its span, in mA (the current
//                                   the source delivers, on average)
//   NAME_peak_ma                    - (the most negative sample in the window), mA: the largest current drawn
// Fails (status 1) on a missing file or column, a garbled wave (kcmeas's Input rules), fewer than
// skip + cycles + 1 rising edges, or an edge whose 20% or 80% crossing is not in the record; status 2 for a
// missing option, vdd not positive, cycles < 1, skip < 0, or a --supply without NAME=COLUMN or with a NAME twice.
#include <algorithm>
#include <cmath>
#include <set>
#include <string>
#include <vector>

#include "cli.h"
#include "figures.h"
#include "wave.h"

namespace {

// The last time before tm at which v crosses `lvl` in the sense of the edge (rising: from below to at-or-above),
// interpolated; throws if the record holds none.
double cross_before(const std::vector<double>& t, const std::vector<double>& v, double tm, double lvl, bool rising,
                    const std::string& what) {
  size_t i = static_cast<size_t>(std::upper_bound(t.begin(), t.end(), tm) - t.begin());
  if (i >= t.size()) i = t.size() - 1;
  for (; i >= 1; --i) {
    const double a = v[i - 1], b = v[i];
    const bool c = rising ? (a < lvl && b >= lvl) : (a > lvl && b <= lvl);
    if (c && t[i - 1] <= tm) {
      if (b == a) return t[i];
      return t[i - 1] + (lvl - a) * (t[i] - t[i - 1]) / (b - a);
    }
  }
  throw kc::MeasError("drive: " + what + ": no crossing of " + std::to_string(lvl) + " V before the edge at " +
                      std::to_string(tm * 1e12) + " ps");
}
double cross_after(const std::vector<double>& t, const std::vector<double>& v, double tm, double lvl, bool rising,
                   const std::string& what) {
  size_t i = static_cast<size_t>(std::lower_bound(t.begin(), t.end(), tm) - t.begin());
  if (i == 0) i = 1;
  for (; i < t.size(); ++i) {
    const double a = v[i - 1], b = v[i];
    const bool c = rising ? (a < lvl && b >= lvl) : (a > lvl && b <= lvl);
    if (c && t[i] >= tm) {
      if (b == a) return t[i];
      return t[i - 1] + (lvl - a) * (t[i] - t[i - 1]) / (b - a);
    }
  }
  throw kc::MeasError("drive: " + what + ": no crossing of " + std::to_string(lvl) + " V after the edge at " +
                      std::to_string(tm * 1e12) + " ps");
}

kc::Figures run_drive(int argc, char** argv) {
  const kc::Opts o = kc::parse_opts(argc, argv, {"wave", "sig", "vdd", "skip", "cycles", "hyst"}, {"supply"});
  const std::string path = o.str("wave", "", true);
  const std::string sig = o.str("sig", "", true);
  const double vdd = o.num("vdd", 0, true);
  if (!(vdd > 0)) throw kc::Usage("--vdd must be positive");
  const int skip = o.integer("skip", 1), cycles = o.integer("cycles", 2);
  if (skip < 0) throw kc::Usage("--skip must not be negative");
  if (cycles < 1) throw kc::Usage("--cycles must be at least 1");
  const double vth = vdd / 2;
  const double hyst = o.num("hyst", kc::default_hyst(vth));
  std::vector<std::pair<std::string, std::string>> supplies;
  std::set<std::string> seen;
  if (o.many.count("supply"))
    for (const auto& s : o.many.at("supply")) {
      const auto eq = s.find('=');
      if (eq == std::string::npos || eq == 0 || eq + 1 == s.size())
        throw kc::Usage("--supply needs NAME=COLUMN, got '" + s + "'");
      if (!seen.insert(s.substr(0, eq)).second) throw kc::Usage("--supply " + s.substr(0, eq) + " given twice");
      supplies.push_back({s.substr(0, eq), s.substr(eq + 1)});
    }

  const kc::Wave w = kc::read_wave(path);
  const auto& t = w.time();
  const auto& v = w.col(sig);
  // frequency and duty: kcmeas freq on the same edges
  kc::FreqArgs fa;
  fa.sig = sig;
  fa.vth = vth;
  fa.hyst = hyst;
  fa.skip = skip;
  fa.cycles = cycles;
  kc::Figures f = kc::freq_figures(w, fa);  // throws on too few edges
  const auto re = kc::rising_edges(t, v, vth, hyst);
  const auto fe = kc::falling_edges(t, v, vth, hyst);
  const double t0 = re[static_cast<size_t>(skip)], t1 = re[static_cast<size_t>(skip + cycles)];
  // the window's swing
  double vmin = kc::value_at(t, v, t0), vmax = vmin;
  for (size_t i = 0; i < t.size(); ++i)
    if (t[i] >= t0 && t[i] <= t1) {
      vmin = std::min(vmin, v[i]);
      vmax = std::max(vmax, v[i]);
    }
  const double sw = vmax - vmin;
  if (!(sw > 0)) throw kc::MeasError("drive: " + sig + " has no swing in the window");
  const double l20 = vmin + 0.2 * sw, l80 = vmin + 0.8 * sw;
  double rsum = 0, rmax = 0, fsum = 0, fmax = 0;
  int nr = 0, nf = 0;
  for (int k = 0; k < cycles; ++k) {
    const double tm = re[static_cast<size_t>(skip + k)];
    const double r = cross_after(t, v, tm, l80, true, sig + " rising") - cross_before(t, v, tm, l20, true, sig + " rising");
    rsum += r;
    rmax = std::max(rmax, r);
    ++nr;
  }
  for (double tm : fe) {
    if (tm <= t0 || tm >= t1) continue;
    const double r = cross_after(t, v, tm, l20, false, sig + " falling") - cross_before(t, v, tm, l80, false, sig + " falling");
    fsum += r;
    fmax = std::max(fmax, r);
    ++nf;
  }
  if (nf != cycles)
    throw kc::MeasError("drive: " + std::to_string(nf) + " falling edges of " + sig + " in the window of " +
                        std::to_string(cycles) + " periods");
  f.push_back({"vmin_v", vmin});
  f.push_back({"vmax_v", vmax});
  f.push_back({"swing_v", sw});
  f.push_back({"rise_ps", rsum / nr * 1e12});
  f.push_back({"rise_max_ps", rmax * 1e12});
  f.push_back({"fall_ps", fsum / nf * 1e12});
  f.push_back({"fall_max_ps", fmax * 1e12});
  for (const auto& s : supplies) {
    const auto& i = w.col(s.second);
    const double q = kc::integrate(t, i, t0, t1);
    double imin = kc::value_at(t, i, t0);
    for (size_t k = 0; k < t.size(); ++k)
      if (t[k] >= t0 && t[k] <= t1) imin = std::min(imin, i[k]);
    imin = std::min(imin, kc::value_at(t, i, t1));
    f.push_back({s.first + "_avg_ma", -q / (t1 - t0) * 1e3});
    f.push_back({s.first + "_peak_ma", -imin * 1e3});
  }
  return f;
}

const kc::Subcommand reg("drive",
                         "drive --wave F --sig COLUMN --vdd V [--skip 1] [--cycles 2] [--hyst V] "
                         "[--supply NAME=COLUMN ...]",
                         run_drive);

}  // namespace
