// sub_kvco.cpp: kcmeas kvco, the ring's gain per band from a tuning table.
//
//   kcmeas kvco --table F.csv --vc V
//
// F.csv: band,vc,f_ghz (the bands table, rows in any order; parsed as kcmeas bands does). For each band, the
// gain at V is the slope between the table's nearest control voltage strictly below V and its nearest
// strictly above: kvco = (f(v_hi) - f(v_lo)) / (v_hi - v_lo), in GHz/V (vca and vcb moved together, so the
// gain of one half input is half of it). Fails on a band with no point on one side of V, a repeated (band,
// vc) row, or a band missing between the lowest and the highest.
// Prints kvco_ghz_per_v_bK for each band, kvco_min_ghz_per_v and kvco_max_ghz_per_v (over the bands).
#include <cmath>
#include <map>
#include <string>

#include "cli.h"
#include "figures.h"

namespace {

kc::Figures run_kvco(int argc, char** argv) {
  const kc::Opts o = kc::parse_opts(argc, argv, {"table", "vc"}, {});
  const double v = o.num("vc", 0, true);
  const auto rows = kc::read_bands_csv(o.str("table", "", true));
  std::map<int, std::map<double, double>> by;  // band -> vc -> f
  for (const auto& r : rows)
    if (!by[r.band].emplace(r.vc, r.f_ghz).second)
      throw kc::MeasError("kvco: band " + std::to_string(r.band) + " has two rows at vc " +
                          std::to_string(r.vc));
  const int lo = by.begin()->first, hi = by.rbegin()->first;
  kc::Figures f;
  double kmin = INFINITY, kmax = -INFINITY;
  for (int b = lo; b <= hi; ++b) {
    auto it = by.find(b);
    if (it == by.end()) throw kc::MeasError("kvco: band " + std::to_string(b) + " missing");
    const auto& m = it->second;
    auto above = m.upper_bound(v);             // first vc > v
    auto below = m.lower_bound(v);             // first vc >= v; the one before it is < v
    if (above == m.end() || below == m.begin())
      throw kc::MeasError("kvco: band " + std::to_string(b) + " has no point on both sides of vc " +
                          std::to_string(v));
    --below;
    const double k = (above->second - below->second) / (above->first - below->first);
    f.push_back({"kvco_ghz_per_v_b" + std::to_string(b), k});
    kmin = std::fmin(kmin, k);
    kmax = std::fmax(kmax, k);
  }
  f.push_back({"kvco_min_ghz_per_v", kmin});
  f.push_back({"kvco_max_ghz_per_v", kmax});
  return f;
}

const kc::Subcommand reg("kvco", "kvco --table F.csv --vc V", run_kvco);

}  // namespace
