// wave.cpp: wrdata reader, edge detection and trapezoid integration.
#include "wave.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace kc {

namespace {

std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::vector<std::string> split_ws(const std::string& line) {
  std::istringstream is(line);
  std::vector<std::string> out;
  std::string w;
  while (is >> w) out.push_back(w);
  return out;
}

bool blank(const std::string& line) {
  return std::all_of(line.begin(), line.end(),
                     [](unsigned char c) { return std::isspace(c) != 0; });
}

// Index of the last sample with t[i] <= x (t non-decreasing, x >= t[0]).
size_t index_at_or_before(const std::vector<double>& t, double x) {
  auto it = std::upper_bound(t.begin(), t.end(), x);
  return static_cast<size_t>(it - t.begin()) - 1;
}

}  // namespace

const std::vector<double>& Wave::col(const std::string& name) const {
  const std::string key = lower(name);
  for (size_t i = 0; i < names.size(); ++i)
    if (names[i] == key) return cols[i];
  std::string have;
  for (const auto& n : names) have += " " + n;
  throw MeasError("no column '" + name + "' in the wave file (columns:" + have + ")");
}

double parse_number(const std::string& s, const std::string& what) {
  if (s.empty()) throw MeasError(what + ": empty number");
  errno = 0;
  char* end = nullptr;
  const double x = std::strtod(s.c_str(), &end);
  if (end == s.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(x))
    throw MeasError(what + ": not a finite number: '" + s + "'");
  return x;
}

Wave parse_wave(const std::string& text, const std::string& what) {
  std::istringstream is(text);
  std::string line;
  Wave w;
  size_t lineno = 0;
  // Header: the first non-blank line, first name "time".
  while (std::getline(is, line)) {
    ++lineno;
    if (!blank(line)) break;
  }
  if (blank(line)) throw MeasError(what + ": empty file");
  for (const auto& n : split_ws(line)) w.names.push_back(lower(n));
  if (w.names.empty() || w.names[0] != "time")
    throw MeasError(what + ": no header line starting with 'time' (write with set wr_vecnames)");
  w.cols.assign(w.names.size(), {});
  while (std::getline(is, line)) {
    ++lineno;
    if (blank(line)) continue;
    const auto f = split_ws(line);
    if (f.size() != w.names.size())
      throw MeasError(what + " line " + std::to_string(lineno) + ": " +
                      std::to_string(f.size()) + " fields, header has " +
                      std::to_string(w.names.size()));
    for (size_t i = 0; i < f.size(); ++i)
      w.cols[i].push_back(parse_number(f[i], what + " line " + std::to_string(lineno)));
    const auto& t = w.cols[0];
    if (t.size() >= 2 && t[t.size() - 1] < t[t.size() - 2])
      throw MeasError(what + " line " + std::to_string(lineno) + ": time decreases");
  }
  if (w.cols[0].size() < 2) throw MeasError(what + ": fewer than 2 data rows");
  return w;
}

Wave read_wave(const std::string& path) {
  std::ifstream f(path, std::ios::binary);
  if (!f) throw MeasError("cannot open wave file '" + path + "'");
  std::ostringstream ss;
  ss << f.rdbuf();
  return parse_wave(ss.str(), path);
}

// Rising crossings of vth, re-armed below vth - hyst.
std::vector<double> rising_edges(const std::vector<double>& t,
                                 const std::vector<double>& v, double vth,
                                 double hyst) {
  std::vector<double> e;
  bool armed = v[0] < vth - hyst;
  for (size_t i = 1; i < v.size(); ++i) {
    if (!armed) {
      if (v[i] < vth - hyst) armed = true;
      continue;
    }
    if (v[i] >= vth) {  // v[i-1] < vth, or the edge would have fired at i-1
      const double f = (vth - v[i - 1]) / (v[i] - v[i - 1]);
      e.push_back(t[i - 1] + f * (t[i] - t[i - 1]));
      armed = false;
    }
  }
  return e;
}

// Falling crossings of vth, re-armed above vth + hyst.
std::vector<double> falling_edges(const std::vector<double>& t,
                                  const std::vector<double>& v, double vth,
                                  double hyst) {
  std::vector<double> neg(v.size());
  for (size_t i = 0; i < v.size(); ++i) neg[i] = -v[i];
  return rising_edges(t, neg, -vth, hyst);
}

// v(x) by linear interpolation between the samples around x.
double value_at(const std::vector<double>& t, const std::vector<double>& v,
                double x) {
  if (x < t.front() || x > t.back()) throw MeasError("time outside the record");
  size_t i = index_at_or_before(t, x);
  if (i + 1 >= t.size() || t[i] == x) return v[i];
  return v[i] + (v[i + 1] - v[i]) * (x - t[i]) / (t[i + 1] - t[i]);
}

// integral_a^b v dt = sum over steps of (t[i+1]-t[i]) * (v[i]+v[i+1])/2,
// with the partial steps at a and b cut at interpolated values.
double integrate(const std::vector<double>& t, const std::vector<double>& v,
                 double a, double b) {
  if (a < t.front() || b > t.back() || a > b)
    throw MeasError("integration span outside the record");
  double sum = 0.0;
  double tp = a, vp = value_at(t, v, a);
  for (size_t i = index_at_or_before(t, a) + 1; i < t.size() && t[i] < b; ++i) {
    sum += (t[i] - tp) * (v[i] + vp) / 2.0;
    tp = t[i];
    vp = v[i];
  }
  sum += (b - tp) * (value_at(t, v, b) + vp) / 2.0;
  return sum;
}

}  // namespace kc
