// sub_spread.cpp: kcmeas spread, the sample statistics of one figure over mismatch seeds.
//
//   kcmeas spread --table F.csv --column NAME [--k 3]
//
// F.csv: a header line of comma-separated names whose first is `seed`, then one row a seed: an integer seed
// (each at most once) and a number in every column. Over the rows of column NAME: count (the number of seeds),
// mean, sigma (the sample standard deviation, n - 1 in the denominator), low = mean - k sigma, high = mean +
// k sigma (the project's k-sigma figures: the design note "Mismatch and noise: how the project applies the
// specification", section Mismatch), min and max with seed_min and seed_max (the first such seed in file
// order on a tie). Fails on a missing file or column, a row with the wrong field count, a non-number (nan and
// inf included), a seed that is not an integer or repeats, fewer than 2 rows, or k <= 0.
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "cli.h"
#include "figures.h"
#include "wave.h"

namespace {

kc::Figures run_spread(int argc, char** argv) {
  const kc::Opts o = kc::parse_opts(argc, argv, {"table", "column", "k"}, {});
  const std::string path = o.str("table", "", true);
  const std::string col = o.str("column", "", true);
  const double k = o.num("k", 3);
  if (!(k > 0)) throw kc::Usage("--k must be positive");
  std::ifstream f(path, std::ios::binary);
  if (!f) throw kc::MeasError("spread: cannot open table '" + path + "'");
  std::string line;
  if (!std::getline(f, line)) throw kc::MeasError("spread: " + path + " is empty");
  const auto names = kc::split_char(line, ',');
  if (names.empty() || names[0] != "seed")
    throw kc::MeasError("spread: " + path + " line 1: the header must start with 'seed'");
  size_t ic = 0;
  for (size_t i = 1; i < names.size(); ++i)
    if (names[i] == col) ic = i;
  if (ic == 0) throw kc::MeasError("spread: no column '" + col + "' in " + path);
  std::vector<double> v;
  std::vector<long> seeds;
  std::set<long> seen;
  int ln = 1;
  while (std::getline(f, line)) {
    ++ln;
    if (kc::trim(line).empty()) continue;
    const std::string where = path + " line " + std::to_string(ln);
    const auto fields = kc::split_char(line, ',');
    if (fields.size() != names.size())
      throw kc::MeasError("spread: " + where + ": " + std::to_string(fields.size()) + " fields, the header has " +
                          std::to_string(names.size()));
    const double s = kc::parse_number(fields[0], where + " seed");
    if (s != std::floor(s) || std::fabs(s) > 1e15) throw kc::MeasError("spread: " + where + ": seed is not an integer");
    if (!seen.insert(static_cast<long>(s)).second)
      throw kc::MeasError("spread: " + where + ": seed " + fields[0] + " repeats");
    for (size_t i = 1; i < fields.size(); ++i) {
      const double x = kc::parse_number(fields[i], where + " " + names[i]);
      if (!std::isfinite(x)) throw kc::MeasError("spread: " + where + ": " + names[i] + " is not finite");
      if (i == ic) v.push_back(x);
    }
    seeds.push_back(static_cast<long>(s));
  }
  const size_t n = v.size();
  if (n < 2) throw kc::MeasError("spread: " + path + " has " + std::to_string(n) + " rows, need at least 2");
  double sum = 0;
  for (double x : v) sum += x;
  const double mean = sum / static_cast<double>(n);
  double q = 0;
  size_t imin = 0, imax = 0;
  for (size_t i = 0; i < n; ++i) {
    q += (v[i] - mean) * (v[i] - mean);
    if (v[i] < v[imin]) imin = i;
    if (v[i] > v[imax]) imax = i;
  }
  const double sigma = std::sqrt(q / static_cast<double>(n - 1));
  return {{"count", static_cast<double>(n)},
          {"mean", mean},
          {"sigma", sigma},
          {"low", mean - k * sigma},
          {"high", mean + k * sigma},
          {"min", v[imin]},
          {"max", v[imax]},
          {"seed_min", static_cast<double>(seeds[imin])},
          {"seed_max", static_cast<double>(seeds[imax])}};
}

const kc::Subcommand reg("spread", "spread --table F.csv --column NAME [--k 3]", run_spread);

}  // namespace
