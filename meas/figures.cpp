// figures.cpp: the first six kiloclock-fracn measurements. Times inside are in
// seconds; figures are scaled at the end (ps, GHz, mW, fC, ppm, %).
#include "figures.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace kc {

namespace {

double hyst_or_default(double hyst, double vth) {
  return hyst < 0 ? default_hyst(vth) : hyst;
}

double mean(const std::vector<double>& x, size_t from, size_t to) {
  double s = 0;
  for (size_t i = from; i < to; ++i) s += x[i];
  return s / static_cast<double>(to - from);
}

int parse_int(const std::string& s, const std::string& what) {
  const double x = parse_number(s, what);
  if (x != std::floor(x) || std::fabs(x) > 1e9)
    throw MeasError(what + ": not an integer: '" + s + "'");
  return static_cast<int>(x);
}

// First element of sorted `e` strictly after x, or +inf.
double first_after(const std::vector<double>& e, double x) {
  auto it = std::upper_bound(e.begin(), e.end(), x);
  return it == e.end() ? INFINITY : *it;
}

}  // namespace

std::string trim(const std::string& s) {
  const char* ws = " \t\r\n";
  const size_t a = s.find_first_not_of(ws);
  if (a == std::string::npos) return "";
  const size_t b = s.find_last_not_of(ws);
  return s.substr(a, b - a + 1);
}

std::vector<std::string> split_char(const std::string& s, char sep) {
  std::vector<std::string> out;
  std::string cur;
  std::istringstream is(s);
  while (std::getline(is, cur, sep)) out.push_back(trim(cur));
  if (!s.empty() && s.back() == sep) out.push_back("");
  return out;
}

std::vector<std::string> split_list(const std::string& s, char sep) {
  std::vector<std::string> out;
  for (const auto& x : split_char(s, sep))
    if (!x.empty()) out.push_back(x);
  return out;
}


// Nearest div edge to each ref edge; kept if |t_div - t_ref| < Tref/2.
// A div edge nearest to two ref edges stays with the closer one.
std::vector<PairedCycle> pair_edges(const std::vector<double>& ref_edges,
                                    const std::vector<double>& div_edges,
                                    double tref) {
  std::vector<PairedCycle> pairs;
  if (div_edges.empty()) return pairs;
  for (size_t i = 0; i < ref_edges.size(); ++i) {
    const double tr = ref_edges[i];
    // Candidates: the first div edge at or after tr, and the one before it.
    const size_t after = static_cast<size_t>(
        std::lower_bound(div_edges.begin(), div_edges.end(), tr) - div_edges.begin());
    size_t j = after;
    if (after == div_edges.size() ||
        (after > 0 && tr - div_edges[after - 1] < div_edges[after] - tr))
      j = after - 1;
    const double pe = div_edges[j] - tr;
    if (std::fabs(pe) >= tref / 2) continue;
    if (!pairs.empty() && pairs.back().idiv == j) {
      if (std::fabs(pe) < std::fabs(pairs.back().pe)) pairs.back() = {i, j, tr, pe};
      continue;
    }
    pairs.push_back({i, j, tr, pe});
  }
  return pairs;
}

std::vector<std::pair<double, double>> read_pattern(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw MeasError("cannot open the pattern file '" + path + "'");
  std::string line;
  std::vector<std::string> head;
  size_t lineno = 0;
  while (head.empty() && std::getline(in, line)) {
    ++lineno;
    if (trim(line).empty()) continue;
    head = split_char(line, ',');
  }
  int ik = -1, it = -1, ie = -1;
  for (size_t i = 0; i < head.size(); ++i) {
    if (head[i] == "k") ik = static_cast<int>(i);
    else if (head[i] == "t_ref_ns") it = static_cast<int>(i);
    else if (head[i] == "E") ie = static_cast<int>(i);
  }
  if (ik < 0 || it < 0 || ie < 0)
    throw MeasError("the pattern file '" + path + "': the header must name k, t_ref_ns and E");
  std::vector<std::pair<double, double>> rows;
  while (std::getline(in, line)) {
    ++lineno;
    if (trim(line).empty()) continue;
    const auto f = split_char(line, ',');
    const std::string where = "the pattern file '" + path + "' line " + std::to_string(lineno);
    if (f.size() != head.size())
      throw MeasError(where + ": " + std::to_string(f.size()) + " fields, the header has " +
                      std::to_string(head.size()));
    if (parse_number(f[ik], where) != static_cast<double>(rows.size()))
      throw MeasError(where + ": k is " + f[ik] + ", not " + std::to_string(rows.size()));
    rows.emplace_back(parse_number(f[it], where), parse_number(f[ie], where));
  }
  if (rows.empty()) throw MeasError("the pattern file '" + path + "' has no rows");
  return rows;
}

// Phase error statistics, divider frequency, lock flag and supply power over
// the last `window` paired reference cycles.
Figures loop_figures(const Wave& w, const LoopArgs& a, std::vector<PairedCycle>* series) {
  if (a.window < 2) throw MeasError("loop: --window must be at least 2");
  if (a.fref <= 0) throw MeasError("loop: --fref must be positive");
  const double tref = 1.0 / a.fref;
  const auto& t = w.time();
  const auto ref = rising_edges(t, w.col(a.ref), a.vth, hyst_or_default(a.hyst, a.vth));
  const auto div = rising_edges(t, w.col(a.div), a.vth, hyst_or_default(a.hyst, a.vth));
  const auto pairs = pair_edges(ref, div, tref);
  if (series) *series = pairs;
  const size_t n = static_cast<size_t>(a.window);
  if (pairs.size() < n)
    throw MeasError("loop: only " + std::to_string(pairs.size()) +
                    " paired reference cycles, window needs " + std::to_string(n));
  const std::vector<PairedCycle> win(pairs.end() - static_cast<long>(n), pairs.end());
  const size_t p0 = pairs.size() - n;  // the window's first paired cycle
  const double tvco = 1.0 / (a.nfrac * a.fref);
  const bool pat = !a.pattern.empty();
  if (pat) {
    if (a.nfrac <= 0) throw MeasError("loop: --nfrac must be positive with --pattern");
    if (a.pattern.size() != pairs.size())
      throw MeasError("loop: the pattern has " + std::to_string(a.pattern.size()) + " rows, the file " +
                      std::to_string(pairs.size()) + " paired cycles");
    for (size_t k = 0; k < pairs.size(); ++k)
      if (std::fabs(a.pattern[k].first - pairs[k].t_ref * 1e9) > 1e-3)
        throw MeasError("loop: the pattern's row " + std::to_string(k) + " is at " +
                        std::to_string(a.pattern[k].first) + " ns, the paired cycle's reference edge at " +
                        std::to_string(pairs[k].t_ref * 1e9) + " ns");
  }
  std::vector<double> pe(n);
  for (size_t k = 0; k < n; ++k)
    pe[k] = (win[k].pe - (pat ? a.pattern[p0 + k].second * tvco : 0.0)) * 1e12;  // ps

  const double phase_mean = mean(pe, 0, n);
  const double phase_final = mean(pe, n - std::min<size_t>(5, n), n);
  double sq = 0, pmax = 0;
  for (double x : pe) {
    sq += x * x;
    pmax = std::max(pmax, std::fabs(x));
  }
  const double pe_rms = std::sqrt(sq / static_cast<double>(n));
  const size_t h = n / 2;  // odd window: the middle cycle is in neither half
  const double drift = mean(pe, n - h, n) - mean(pe, 0, h);

  // Mean divider period over `window` whole divider periods, ending at the window's last divider edge: in
  // fractional mode the modulator's pattern (period 5 at x = 0.4, any divisor of the window) then drops out,
  // where the span of the window's own edges (one period fewer) would carry E(last) - E(first).
  const size_t j1 = win.back().idiv;
  if (j1 < n) throw MeasError("loop: needs a divider edge before the window, to span window whole periods");
  double tdiv = (div[j1] - div[j1 - n]) / static_cast<double>(n);
  if (pat) {
    // the pattern at both ends: the divider edge n periods before the window's last must be a paired cycle's
    size_t q = pairs.size();
    for (size_t k = 0; k < pairs.size(); ++k)
      if (pairs[k].idiv == j1 - n) q = k;
    if (q == pairs.size())
      throw MeasError("loop: with --pattern, the divider edge " + std::to_string(n) +
                      " periods before the window's last must be paired with a reference edge");
    tdiv -= (a.pattern.back().second - a.pattern[q].second) * tvco / static_cast<double>(n);
  }
  const double fdiv_err_ppm = (tdiv / tref - 1.0) * 1e6;
  const double fout_ghz = a.nfrac / tdiv / 1e9;
  const bool locked = std::fabs(drift) < a.settle_ps && std::fabs(fdiv_err_ppm) < a.ppm &&
                      pmax < a.slip_ps;

  Figures f = {{"phase_mean_ps", phase_mean},   {"spe_mean_ps", std::fabs(phase_mean)},
               {"phase_final_ps", phase_final}, {"pe_rms_ps", pe_rms},
               {"pe_max_ps", pmax},             {"drift_ps", drift},
               {"fdiv_err_ppm", fdiv_err_ppm},  {"fout_ghz", fout_ghz},
               {"locked", locked ? 1.0 : 0.0},  {"cycles", static_cast<double>(pairs.size())}};

  // P = -(1/(tb-ta)) * integral i dt * vdd: ngspice's supply current is negative.
  const double ta = win.front().t_ref, tb = win.back().t_ref;
  double total = 0;
  for (const auto& s : a.supplies) {
    const double iavg = integrate(t, w.col(s.second), ta, tb) / (tb - ta);
    const double mw = -iavg * a.vdd * 1e3;
    f.push_back({s.first + "_mw", mw});
    total += mw;
  }
  if (!a.supplies.empty()) f.push_back({"power_mw", total});
  return f;
}

// Frequency and duty over exactly `cycles` periods after `skip` rising edges.
Figures freq_figures(const Wave& w, const FreqArgs& a) {
  if (a.cycles < 1 || a.skip < 0) throw MeasError("freq: need --cycles >= 1 and --skip >= 0");
  const auto& t = w.time();
  const auto& v = w.col(a.sig);
  const double hy = hyst_or_default(a.hyst, a.vth);
  const auto r = rising_edges(t, v, a.vth, hy);
  const auto fall = falling_edges(t, v, a.vth, hy);
  const size_t s = static_cast<size_t>(a.skip), n = static_cast<size_t>(a.cycles);
  if (r.size() < s + n + 1)
    throw MeasError("freq: " + std::to_string(r.size()) + " rising edges, need " +
                    std::to_string(s + n + 1));
  const double span = r[s + n] - r[s];
  double high = 0;
  for (size_t i = s; i < s + n; ++i) {
    const double tf = first_after(fall, r[i]);
    if (!(tf < r[i + 1])) throw MeasError("freq: no falling edge in cycle " + std::to_string(i));
    high += tf - r[i];
  }
  const double period = span / static_cast<double>(n);
  return {{"freq_ghz", 1.0 / period / 1e9},
          {"period_ps", period * 1e12},
          {"duty_pct", high / span * 100.0}};
}

// The time of the nth rising crossing of vth (with hysteresis) later than `after`.
Figures edge_figures(const Wave& w, const EdgeArgs& a) {
  if (a.nth < 1) throw MeasError("edge: need --nth >= 1");
  std::vector<double> r;
  for (double t : rising_edges(w.time(), w.col(a.sig), a.vth, hyst_or_default(a.hyst, a.vth)))
    if (t > a.after) r.push_back(t);
  const size_t n = static_cast<size_t>(a.nth);
  if (r.size() < n)
    throw MeasError("edge: " + std::to_string(r.size()) + " rising edges, need " + std::to_string(n));
  return {{"edge_s", r[n - 1]}, {"edges", static_cast<double>(r.size())}};
}

// CSV rows "band,vc,f_ghz" after a header naming exactly those columns.
std::vector<BandRow> parse_bands_csv(const std::string& text, const std::string& what) {
  std::istringstream is(text);
  std::string line;
  size_t lineno = 0;
  bool header = false;
  std::vector<BandRow> rows;
  while (std::getline(is, line)) {
    ++lineno;
    if (trim(line).empty()) continue;
    const auto f = split_char(trim(line), ',');
    const std::string where = what + " line " + std::to_string(lineno);
    if (!header) {
      if (f.size() != 3 || f[0] != "band" || f[1] != "vc" || f[2] != "f_ghz")
        throw MeasError(where + ": header must be 'band,vc,f_ghz'");
      header = true;
      continue;
    }
    if (f.size() != 3) throw MeasError(where + ": " + std::to_string(f.size()) + " fields, need 3");
    BandRow r{parse_int(f[0], where), parse_number(f[1], where), parse_number(f[2], where)};
    if (r.band < 0) throw MeasError(where + ": negative band");
    if (r.f_ghz <= 0) throw MeasError(where + ": frequency must be positive");
    rows.push_back(r);
  }
  if (!header) throw MeasError(what + ": empty table");
  if (rows.empty()) throw MeasError(what + ": no rows");
  return rows;
}

std::vector<BandRow> read_bands_csv(const std::string& path) {
  std::ifstream f(path, std::ios::binary);
  if (!f) throw MeasError("cannot open table '" + path + "'");
  std::ostringstream ss;
  ss << f.rdbuf();
  return parse_bands_csv(ss.str(), path);
}

// Range (lowest band's fmin, highest band's fmax), worst adjacent overlap
// (fmax(k) - fmin(k+1)) / fmin(k+1), and monotonicity of fmin and fmax.
Figures bands_figures(const std::vector<BandRow>& rows, double vlo, double vhi) {
  if (!(vlo <= vhi)) throw MeasError("bands: --vlo must not exceed --vhi");
  std::map<int, std::set<double>> vcs;
  std::map<int, std::pair<double, double>> range;  // band -> (fmin, fmax)
  for (const auto& r : rows) {
    if (r.vc < vlo || r.vc > vhi) continue;
    vcs[r.band].insert(r.vc);
    auto it = range.find(r.band);
    if (it == range.end())
      range[r.band] = {r.f_ghz, r.f_ghz};
    else
      it->second = {std::min(it->second.first, r.f_ghz), std::max(it->second.second, r.f_ghz)};
  }
  if (range.empty()) throw MeasError("bands: no row with vc inside [vlo, vhi]");
  const int lo = range.begin()->first, hi = range.rbegin()->first;
  if (hi == lo) throw MeasError("bands: only one band in the table");
  for (int b = lo; b <= hi; ++b) {
    if (!range.count(b)) throw MeasError("bands: band " + std::to_string(b) + " missing");
    if (vcs[b].size() < 2)
      throw MeasError("bands: band " + std::to_string(b) + " has fewer than 2 vc values");
  }
  double worst = INFINITY;
  int worst_k = lo;
  bool mono = true;
  for (int k = lo; k < hi; ++k) {
    const auto& a = range[k];
    const auto& b = range[k + 1];
    const double ov = (a.second - b.first) / b.first * 100.0;
    if (ov < worst) {
      worst = ov;
      worst_k = k;
    }
    if (!(b.first > a.first && b.second > a.second)) mono = false;
  }
  return {{"bands", static_cast<double>(hi - lo + 1)},
          {"fmin_ghz", range[lo].first},
          {"fmax_ghz", range[hi].second},
          {"overlap_min_pct", worst},
          {"worst_pair", static_cast<double>(worst_k)},
          {"monotonic", mono ? 1.0 : 0.0}};
}

// "16,17,15" -> {16, 17, 15}; positive integers only.
std::vector<int> parse_int_list(const std::string& s, const std::string& what) {
  std::vector<int> out;
  for (const auto& f : split_char(s, ',')) {
    const int x = parse_int(f, what);
    if (x <= 0) throw MeasError(what + ": counts must be positive");
    out.push_back(x);
  }
  if (out.empty()) throw MeasError(what + ": empty list");
  return out;
}

// Clock rising edges in (div edge j, div edge j+1], compared with the expected
// repeating sequence; div high time in clock periods.
Figures interval_figures(const Wave& w, const IntervalArgs& a) {
  if (a.expect.empty()) throw MeasError("intervals: --expect is required");
  if (a.skip < 0) throw MeasError("intervals: --skip must be >= 0");
  const auto& t = w.time();
  const double hy = hyst_or_default(a.hyst, a.vth);
  const auto clk = rising_edges(t, w.col(a.clk), a.vth, hy);
  const auto dall = rising_edges(t, w.col(a.div), a.vth, hy);
  const auto dfall = falling_edges(t, w.col(a.div), a.vth, hy);
  const size_t s = static_cast<size_t>(a.skip);
  if (dall.size() < s + 2)
    throw MeasError("intervals: fewer than 2 div edges after skipping " + std::to_string(s));
  const std::vector<double> d(dall.begin() + static_cast<long>(s), dall.end());
  const size_t n = d.size() - 1;

  auto clk_upto = [&](double x) {  // clock edges at or before x
    return static_cast<size_t>(std::upper_bound(clk.begin(), clk.end(), x) - clk.begin());
  };
  const size_t c0 = clk_upto(d.front()), c1 = clk_upto(d.back());
  if (c1 < c0 + 2) throw MeasError("intervals: fewer than 2 clock edges between div edges");
  // Mean clock period over the counted span: (last - first edge) / periods between them.
  const double tclk = (clk[c1 - 1] - clk[c0]) / static_cast<double>(c1 - 1 - c0);

  int errors = 0, first_error = -1;
  double hmin = INFINITY, hmax = -INFINITY;
  for (size_t j = 0; j < n; ++j) {
    const int count = static_cast<int>(clk_upto(d[j + 1]) - clk_upto(d[j]));
    if (count != a.expect[j % a.expect.size()]) {
      ++errors;
      if (first_error < 0) first_error = static_cast<int>(j);
    }
    const double tf = first_after(dfall, d[j]);
    if (!(tf < d[j + 1])) throw MeasError("intervals: div does not fall in interval " + std::to_string(j));
    const double hp = std::round((tf - d[j]) / tclk * 100.0) / 100.0;
    hmin = std::min(hmin, hp);
    hmax = std::max(hmax, hp);
  }
  return {{"count", static_cast<double>(n)},
          {"errors", static_cast<double>(errors)},
          {"first_error", static_cast<double>(first_error)},
          {"high_periods_min", hmin},
          {"high_periods_max", hmax},
          {"clk_period_ps", tclk * 1e12}};
}

// Q_p = integral over [t0 + p T, t0 + (p+1) T] of i dt; mean and max - min.
Figures charge_figures(const Wave& w, const ChargeArgs& a) {
  if (a.period <= 0 || a.periods < 1) throw MeasError("charge: need --period > 0 and --periods >= 1");
  const auto& t = w.time();
  const auto& i = w.col(a.current);
  const double end = a.t0 + a.periods * a.period;
  const double tol = 1e-9 * a.period;  // rounding of t0 + p*T, not a real shortfall
  if (a.t0 < t.front() - tol || end > t.back() + tol)
    throw MeasError("charge: span [t0, t0 + periods*period] is outside the record");
  auto clamp = [&](double x) { return std::min(std::max(x, t.front()), t.back()); };
  double sum = 0, qmin = INFINITY, qmax = -INFINITY;
  for (int p = 0; p < a.periods; ++p) {
    const double q = integrate(t, i, clamp(a.t0 + p * a.period), clamp(a.t0 + (p + 1) * a.period));
    sum += q;
    qmin = std::min(qmin, q);
    qmax = std::max(qmax, q);
  }
  return {{"charge_fc", sum / a.periods * 1e15}, {"charge_spread_fc", (qmax - qmin) * 1e15}};
}

}  // namespace kc
