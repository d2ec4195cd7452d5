// model/noise_series.cpp: the model's per-period sequences as the noise code's (noise_run.h): the settled
// periods, their sequences, and the fixture mark. No run here, so the noise tests link it without the logic.
#include <cctype>
#include <cmath>
#include <fstream>
#include <stdexcept>

#include "noise_run.h"

namespace kc::noise {

namespace {
[[noreturn]] void fail(const std::string& m) { throw std::runtime_error("noise run: " + m); }
}  // namespace

std::size_t first_settled(const Series& s, bool need_cal) {
  std::size_t k = s.size();
  while (k > 0 && s.lock[k - 1] && (!need_cal || s.cal_done[k - 1])) --k;
  return k;
}

PeriodSeries period_series(const Series& s, std::size_t first, std::size_t n, double tvco_s, bool ideal_cal) {
  if (first + n > s.size()) fail("asked for periods beyond the run");
  PeriodSeries p;
  p.tvco_s = tvco_s;
  for (std::size_t k = first; k < first + n; ++k) {
    if (!std::isfinite(s.pe[k])) fail("period " + std::to_string(k) + " has no divider edge (pe NaN) after lock");
    p.pe_s.push_back(s.pe[k]);
    p.e.push_back(s.E[k]);
    p.dac_code.push_back(s.code[k]);
    p.q_pump_c.push_back(s.q_pump[k]);
    double q = s.q_dac[k];  // into the filter, negative when it sinks
    if (ideal_cal) {
      if (!(s.g[k] > 0)) fail("period " + std::to_string(k) + ": DAC gain ratio g is not positive");
      q /= s.g[k];  // g = Q_dac(63) / (Icp Tvco): the DAC as if calibrated exactly
    }
    p.q_dac_c.push_back(q);
  }
  return p;
}

bool fit_is_fixture(const std::string& path) {
  std::ifstream in(path);
  std::string line;
  while (std::getline(in, line)) {
    const auto b = line.find_first_not_of(" \t");
    if (b == std::string::npos || line[b] != '#') continue;
    std::string c = line.substr(b + 1);
    for (char& ch : c) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
    if (c.find("fixture") != std::string::npos || c.find("for tests only") != std::string::npos) return true;
  }
  return false;
}

}  // namespace kc::noise
