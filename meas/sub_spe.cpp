// sub_spe.cpp: the pump mismatch bench's line fit (benches/pump/run.sh; its statistics over the seeds are
// kcmeas spread's, meas/sub_spread.cpp).
//
//   qlin    charge against phase: a line fitted to (dt, Q) points, its zero crossing (the static phase
//           offset), the largest residual, and the slope between the two points nearest dt = 0 on either
//           side against the fitted slope (a dead zone shows as a central slope below the fitted one)
//
// Lists are comma separated numbers; a garbled, missing or too short list throws (exit 1, nothing printed).
#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "cli.h"
#include "figures.h"
#include "wave.h"

namespace kc {
namespace {

std::vector<double> numbers(const std::string& s, const std::string& what) {
  std::vector<double> v;
  std::string item;
  std::istringstream is(s);
  while (std::getline(is, item, ',')) {
    const double x = parse_number(item, what);
    if (!std::isfinite(x)) throw MeasError(what + ": not a finite number: '" + item + "'");
    v.push_back(x);
  }
  if (v.empty()) throw MeasError(what + ": empty list");
  return v;
}

Figures run_qlin(int argc, char** argv) {
  const Opts o = parse_opts(argc, argv, {"dt", "q", "name"}, {});
  const std::vector<double> dt = numbers(o.str("dt", "", true), "--dt"), q = numbers(o.str("q", "", true), "--q");
  const std::string n = o.str("name", "q");
  if (dt.size() != q.size())
    throw MeasError("qlin: " + std::to_string(dt.size()) + " phases but " + std::to_string(q.size()) + " charges");
  if (dt.size() < 3) throw MeasError("qlin: at least 3 points needed");
  const size_t k = dt.size();
  double mx = 0, my = 0;
  for (size_t i = 0; i < k; ++i) mx += dt[i] / k, my += q[i] / k;
  double sxx = 0, sxy = 0;
  for (size_t i = 0; i < k; ++i) sxx += (dt[i] - mx) * (dt[i] - mx), sxy += (dt[i] - mx) * (q[i] - my);
  if (!(sxx > 0)) throw MeasError("qlin: the phases do not vary");
  const double g = sxy / sxx, q0 = my - g * mx;
  if (!(std::fabs(g) > 0)) throw MeasError("qlin: zero slope");
  double rmax = 0;
  for (size_t i = 0; i < k; ++i) rmax = std::max(rmax, std::fabs(q[i] - (q0 + g * dt[i])));
  // the nearest point below zero (dt < 0) and the nearest at or above zero (dt >= 0, the largest if two
  // stand at the same dt is not needed: the first found is taken)
  int lo = -1, hi = -1;
  for (size_t i = 0; i < k; ++i) {
    if (dt[i] < 0 && (lo < 0 || dt[i] > dt[lo])) lo = static_cast<int>(i);
    if (dt[i] > 0 && (hi < 0 || dt[i] < dt[hi])) hi = static_cast<int>(i);
  }
  if (lo < 0 || hi < 0) throw MeasError("qlin: no point on both sides of dt = 0");
  const double gc = (q[hi] - q[lo]) / (dt[hi] - dt[lo]);
  return {{n + "_gain", g},          {n + "_offset", -q0 / g}, {n + "_resid_max", rmax},
          {n + "_gain_centre", gc},  {n + "_centre_ratio", gc / g}, {n + "_points", static_cast<double>(k)}};
}
const Subcommand reg_qlin("qlin",
                          "qlin --dt D1,D2,... --q Q1,Q2,... [--name NAME]   (line fit: NAME_gain, _offset (the "
                          "zero crossing), _resid_max, _gain_centre (nearest points either side of 0), _centre_ratio)",
                          run_qlin);

}  // namespace
}  // namespace kc
