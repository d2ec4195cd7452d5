// model/openloop.cpp: long open-loop records of the logic and their spur figures (equations in model/openloop.h).
#include "openloop.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <utility>

#include "dac.h"
#include "logic.h"
#include "spur.h"

namespace kc::spur {

namespace {
constexpr double kPi = 3.14159265358979323846;
[[noreturn]] void fail(const std::string& m) { throw std::runtime_error(m); }

std::string num(double v, const char* fmt = "%.6g") {
  char b[64];
  std::snprintf(b, sizeof b, fmt, v);
  return b;
}
}  // namespace

OpenLoopRecord record_open_loop(Logic& logic, const OpenLoopStart& st, std::size_t n, bool cancel) {
  if (n == 0) fail("open loop: no periods asked for");
  if (st.rise_pending) {  // the VCO count of this edge reached: its rise and fall, then the next edge's outputs
    logic.set_divo(true);
    logic.set_divo(false);
  } else if (st.divo_high) {
    logic.set_divo(false);
  }
  OpenLoopRecord r;
  r.nint = st.nint;
  r.frac = st.frac;
  r.m.resize(n);
  r.code.resize(n);
  r.w4.resize(n);
  r.ls.resize(n);
  r.e.resize(n);
  std::vector<char> csel(n);
  const double x = st.nint + st.frac / 65536.0;
  double e = st.e_next;
  for (std::size_t k = 0; k < n; ++k) {
    const LogicOut& o = logic.out();
    r.m[k] = o.m;
    r.code[k] = o.sgn ? o.d : -o.d;
    r.w4[k] = o.w4;  // dout[58]: the DAC pulse of 4 VCO periods
    r.ls[k] = o.ls;  // dout[59]: the low-spur configuration
    r.e[k] = e;
    csel[k] = o.csel;
    e += o.m - x;
    logic.set_divo(true);
    logic.set_divo(false);
  }
  // The model's running sum is the logic's E less a constant (its start before the logic's first valid sample):
  // the constant c from csel = (E >= 0): c >= -e[k] where csel = 1, c < -e[k] where csel = 0; taken as the least
  // multiple of 2^-16 (E's unit in both modes) in that interval. An empty interval: csel is no sign of any E + c.
  double c_lo = -1e300, c_hi = 1e300;
  for (std::size_t k = 0; k < n; ++k) {
    if (csel[k]) c_lo = std::max(c_lo, -r.e[k]);
    else c_hi = std::min(c_hi, -r.e[k]);
  }
  double c = c_lo > -1e299 ? std::ceil(c_lo * 65536 - 1e-6) / 65536 : std::floor(c_hi * 65536 - 1) / 65536;
  if (!(c < c_hi)) {
    r.csel_bad = static_cast<long>(n);  // no constant makes csel the sign of E
    c = 0;
  }
  r.e_offset = c;
  for (std::size_t k = 0; k < n; ++k) {
    r.e[k] += c;
    if (csel[k] != (r.e[k] >= 0)) ++r.csel_bad;
    const int code = r.code[k];
    if (cancel) {
      const double v = 63.0 * r.e[k] / (r.w4[k] ? 2.0 : 1.0);  // code = floor(v + u), u in [0, 1): v - 1 < code <= v + 1
      if (!(code > v - 1 - 1e-9 && code <= v + 1 + 1e-9)) ++r.code_bad;
    } else if (code != 0) {
      ++r.code_bad;
    }
  }
  return r;
}

double static_offset_s(double iup, double idn, double tr) {
  if (!(iup > 0 && idn > 0 && tr >= 0)) fail("spur: pump currents must be positive and the overlap non-negative");
  return idn >= iup ? tr * (idn - iup) / iup : -tr * (iup - idn) / idn;
}

PumpCase pump_nominal(const noise::FitMap& values, double vc_v) {
  const noise::PumpParams p = noise::pump_from_fit(values, vc_v);
  PumpCase c;
  c.name = "nominal";
  c.iup_a = p.iup_a;
  c.idn_a = p.idn_a;
  c.t_reset_s = p.t_reset_s;
  c.offset_s = static_offset_s(c.iup_a, c.idn_a, c.t_reset_s);
  return c;
}

PumpCase pump_shifted(const PumpCase& nom, double shift_s, const std::string& name) {
  if (!std::isfinite(shift_s)) fail("spur: the pump case's offset shift is not finite");
  if (!(nom.t_reset_s > 0)) fail("spur: the pump's reset overlap must be positive for a mismatch case");
  const double tr = nom.t_reset_s, icp = 0.5 * (nom.iup_a + nom.idn_a);
  const double p = static_offset_s(nom.iup_a, nom.idn_a, tr) + shift_s;
  const double r = p >= 0 ? 1 + p / tr : 1 / (1 - p / tr);
  PumpCase c = nom;
  c.name = name;
  c.iup_a = 2 * icp / (1 + r);
  c.idn_a = r * c.iup_a;
  c.offset_s = static_offset_s(c.iup_a, c.idn_a, tr);
  return c;
}

// the pump's charge of a period at phase error pe (model/openloop.h): the up leg on for pe + tr (pe >= 0) or tr, the
// dn leg for tr (pe >= 0) or tr - pe, each dn length at least W (the held dn of the low-spur configuration; W = 0 plain)
double q_pump_charge(double pe, double iup, double idn, double tr, double w) {
  return pe >= 0 ? iup * (pe + tr) - idn * std::max(tr, w) : iup * tr - idn * std::max(tr - pe, w);
}

CaseResult spur_case(const OpenLoopRecord& rec, const noise::LoopGain& loop, const Dac& dac, int trim, double vc_v,
                     const PumpCase& pump, const SpectrumConfig& sc, bool keep) {
  const std::size_t n = rec.e.size();
  if (n == 0 || rec.code.size() != n || rec.w4.size() != n || (!rec.ls.empty() && rec.ls.size() != n))
    fail("spur: an empty or inconsistent record");
  if (n < sc.nseg)
    fail("spur: the record has " + std::to_string(n) + " periods, fewer than one " + std::to_string(sc.nseg) +
         "-period segment");
  if (!(loop.fref_hz > 0 && loop.icp_a > 0 && loop.n > 0)) fail("spur: the loop has no reference, pump or N");
  const double tvco = 1 / (rec.word() * loop.fref_hz);
  CaseResult out;
  out.pump = pump.name;
  double me = 0;
  for (double v : rec.e) me += v;
  me /= static_cast<double>(n);
  out.mean_e = me;
  // the DAC's charge of each period: current at the calibrated trim and vc, over 2 or 4 VCO periods
  std::vector<double> qd(n), i_code(127);  // the current of each signed code -63..63 at this trim and vc
  for (int c = -63; c <= 63; ++c) i_code[c + 63] = c == 0 ? 0.0 : dac.current_into(c > 0 ? c : -c, c > 0, trim, vc_v);
  double sum_qd = 0;
  for (std::size_t k = 0; k < n; ++k) {
    const int c = rec.code[k];
    if (c < -63 || c > 63) fail("spur: DAC code " + std::to_string(c) + " of period " + std::to_string(k) + " is outside -63..63");
    qd[k] = i_code[c + 63] * (rec.w4[k] ? 4.0 : 2.0) * tvco;
    if (!std::isfinite(qd[k])) fail("spur: the DAC's charge of period " + std::to_string(k) + " is not finite");
    sum_qd += qd[k];
  }
  const double iu = pump.iup_a, id = pump.idn_a, tr = pump.t_reset_s;
  // the dn leg's held length of each period: the DAC's en with ls, 0 in the plain loop
  std::vector<double> wd(n, 0.0);
  long n_ls = 0;
  for (std::size_t k = 0; k < n; ++k)
    if (!rec.ls.empty() && rec.ls[k]) { wd[k] = (rec.w4[k] ? 4.0 : 2.0) * tvco; ++n_ls; }
  if (n_ls != 0 && n_ls != static_cast<long>(n)) fail("spur: ls changes within the record (" + std::to_string(n_ls) + " of " + std::to_string(n) + " periods)");
  out.ls = n_ls != 0;
  auto total = [&](double pe0) {
    double s = sum_qd;
    for (std::size_t k = 0; k < n; ++k) s += q_pump_charge(pe0 + tvco * (rec.e[k] - me), iu, id, tr, wd[k]);
    return s;
  };
  // pe0: the mean net charge zero. total() is piecewise linear and non-decreasing in pe0 (slope I_up n_late + I_dn
  // n_early, where an early period's dn counts only once tr - pe passes its held W): Newton steps kept inside a
  // bracket, bisection where the slope is zero (the flat part of ls) or a step leaves it; within +-Tref/2
  double lo = -0.5 / loop.fref_hz, hi = 0.5 / loop.fref_hz;
  if (!(total(lo) < 0 && total(hi) > 0)) fail("spur: no phase error within +-Tref/2 gives a zero mean charge");
  auto slope = [&](double pe0) {
    double d = 0;
    for (std::size_t k = 0; k < n; ++k) {
      const double pe = pe0 + tvco * (rec.e[k] - me);
      d += pe >= 0 ? iu : (tr - pe > wd[k] ? id : 0.0);
    }
    return d;
  };
  double pe0 = 0;
  for (int it = 0; it < 200 && hi - lo > 1e-18; ++it) {
    const double f = total(pe0);
    if (f == 0) { lo = hi = pe0; break; }
    (f > 0 ? hi : lo) = pe0;
    const double d = slope(pe0);
    double nx = d > 0 ? pe0 - f / d : 0.5 * (lo + hi);
    if (!(nx > lo && nx < hi)) nx = 0.5 * (lo + hi);
    if (std::fabs(nx - pe0) < 1e-19) { lo = hi = nx; break; }
    pe0 = nx;
  }
  out.pe0_s = 0.5 * (lo + hi);
  noise::PeriodSeries ps;
  ps.tvco_s = tvco;
  ps.pe_s.resize(n);
  ps.e.resize(n);
  ps.q_pump_c.resize(n);
  ps.q_dac_c = qd;
  for (std::size_t k = 0; k < n; ++k) {
    ps.e[k] = rec.e[k] - me;
    ps.pe_s[k] = out.pe0_s + tvco * ps.e[k];
    ps.q_pump_c[k] = q_pump_charge(ps.pe_s[k], iu, id, tr, wd[k]);
  }
  // the loop's gain: the mean Icp in the plain loop (it crosses the kink), the up current's with ls (the slope of
  // q_pump where the loop settles, every edge late): the linear answer, t_eq and G take it
  noise::LoopGain lg = loop;
  noise::PumpParams pp;
  pp.iup_a = iu;
  pp.idn_a = out.ls ? iu : id;  // icp_a() = I_up with ls
  pp.t_reset_s = tr;
  if (out.ls) lg.icp_a = iu;
  const std::vector<double> q = noise::modulator_charge(ps, pp);
  std::vector<double> t(n);
  for (std::size_t k = 0; k < n; ++k) {
    t[k] = q[k] / lg.icp_a;
    if (!std::isfinite(t[k])) fail("spur: the charge error of period " + std::to_string(k) + " is not finite");
  }
  const noise::Welch w = noise::welch(t, loop.fref_hz, sc.nseg, sc.overlap);
  out.welch = w.describe();
  const double k0 = 2 * kPi * loop.f0_hz();
  std::vector<double> s(w.psd.size());
  for (std::size_t k = 0; k < s.size(); ++k) {
    const double f = w.f_hz[k];
    s[k] = f > 0 ? k0 * k0 * w.psd[k] * std::norm(noise::lowpass(lg, f)) : 0.0;
    if (!std::isfinite(s[k])) fail("spur: the spectrum is not finite at " + num(f) + " Hz");
  }
  noise::SpurSearch how;
  how.f_lo_hz = sc.f_lo_hz;
  how.f_hi_hz = sc.f_hi_hz;
  out.fig = noise::spur_figure(w.f_hz, s, w.bin_hz, how, &out.lines);
  out.var_mod_rad2 = noise::integrate_bins(w.f_hz, s, w.bin_hz, sc.f_lo_hz, sc.f_hi_hz);
  if (keep) {
    out.f_hz = w.f_hz;
    out.s_phi = std::move(s);
  }
  return out;
}

// ---- the word set ------------------------------------------------------------------------------------------------
std::vector<double> read_word_set(const std::string& path) {
  std::vector<double> words;
  for (const auto& w : read_word_set_text(path)) words.push_back(w.second);
  return words;
}

std::vector<std::pair<std::string, double>> read_word_set_text(const std::string& path) {
  std::ifstream in(path);
  if (!in) fail("spur set " + path + ": cannot open");
  std::vector<std::pair<std::string, double>> words;
  std::vector<std::pair<int, int>> seen;
  std::string line;
  int ln = 0;
  while (std::getline(in, line)) {
    ++ln;
    const auto h = line.find('#');
    if (h != std::string::npos) line.erase(h);
    std::istringstream is(line);
    std::string tok, extra;
    if (!(is >> tok)) continue;
    const std::string where = "spur set " + path + " line " + std::to_string(ln) + ": ";
    if (is >> extra) fail(where + "more than one word ('" + extra + "')");
    char* end = nullptr;
    const double w = std::strtod(tok.c_str(), &end);
    if (end == tok.c_str() || *end != '\0' || !std::isfinite(w)) fail(where + "'" + tok + "' is not a number");
    int nint = 0, frac = 0;
    if (!fcw_words(w, nint, frac)) fail(where + tok + " is outside 12.8..19.2");
    if (frac == 0) fail(where + tok + " is an integer word (FRAC 0), not a fractional one");
    for (const auto& p : seen)
      if (p.first == nint && p.second == frac)
        fail(where + tok + " is the same word (NINT " + std::to_string(nint) + ", FRAC " + std::to_string(frac) +
             ") as an earlier line");
    seen.emplace_back(nint, frac);
    words.emplace_back(tok, w);
  }
  if (words.empty()) fail("spur set " + path + ": no words");
  return words;
}

std::string format_case(const CaseLine& c) {
  std::ostringstream s;
  s << num(c.word, "%.9g") << ' ' << c.nint << ' ' << c.frac << ' ' << c.mode << ' ' << c.cancel << ' ' << c.pump
    << ' ' << c.kind << ' ' << num(c.f_hz, "%.7g") << ' ' << num(c.dbc, "%.3f") << ' ' << num(c.bound_dbc, "%.3f")
    << ' ' << c.lines << ' ' << num(c.pe0_ps, "%.4f");
  return s.str();
}

CaseLine parse_case(const std::string& text) {
  std::istringstream is(text);
  CaseLine c;
  std::string extra;
  if (!(is >> c.word >> c.nint >> c.frac >> c.mode >> c.cancel >> c.pump >> c.kind >> c.f_hz >> c.dbc >>
        c.bound_dbc >> c.lines >> c.pe0_ps) || (is >> extra))
    fail("spur case: garbled line '" + text + "'");
  if (c.kind != "line" && c.kind != "bound") fail("spur case: kind '" + c.kind + "' is neither line nor bound");
  if (!is_mode(c.mode)) fail("spur case: mode '" + c.mode + "' is none of mash, sq, lin, sq-plain");
  if (c.cancel != "on" && c.cancel != "off") fail("spur case: cancellation '" + c.cancel + "' is neither on nor off");
  for (double v : {c.word, c.f_hz, c.dbc, c.bound_dbc, c.pe0_ps})
    if (!std::isfinite(v)) fail("spur case: a figure is not finite in '" + text + "'");
  if (c.kind == "bound" && c.dbc != c.bound_dbc) fail("spur case: a bound whose level is not its bound: '" + text + "'");
  return c;
}

std::vector<CaseLine> read_cases(const std::string& path) {
  std::ifstream in(path);
  if (!in) fail("spur cases " + path + ": cannot open");
  std::vector<CaseLine> out;
  std::string line;
  const std::string key = "spur_case = ";
  while (std::getline(in, line))
    if (line.compare(0, key.size(), key) == 0) out.push_back(parse_case(line.substr(key.size())));
  if (out.empty()) fail("spur cases " + path + ": no spur_case lines");
  return out;
}

CaseLine worst_case(const std::vector<CaseLine>& cases, const std::string& mode, const std::string& cancel) {
  const CaseLine* w = nullptr;
  for (const CaseLine& c : cases)
    if (c.mode == mode && c.cancel == cancel && (!w || c.dbc > w->dbc)) w = &c;
  if (!w) fail("spur: no case of mode " + mode + " with cancellation " + cancel);
  return *w;
}

namespace {
std::string case_key(const CaseLine& c) {
  return std::to_string(c.nint) + ' ' + std::to_string(c.frac) + ' ' + c.mode + ' ' + c.cancel + ' ' + c.pump;
}
std::string case_what(const CaseLine& c) {
  return "word " + num(c.word, "%.9g") + " (NINT " + std::to_string(c.nint) + ", FRAC " + std::to_string(c.frac) +
         "), " + c.mode + ", cancellation " + c.cancel + ", pump " + c.pump;
}
}  // namespace

std::vector<CaseLine> replace_cases(const std::vector<CaseLine>& shorts, const std::vector<CaseLine>& longs) {
  std::vector<std::string> skeys, lkeys;
  for (const CaseLine& c : shorts) {
    const std::string k = case_key(c);
    if (std::find(skeys.begin(), skeys.end(), k) != skeys.end()) fail("spur: two short cases of " + case_what(c));
    skeys.push_back(k);
  }
  for (const CaseLine& c : longs) {
    const std::string k = case_key(c);
    if (std::find(lkeys.begin(), lkeys.end(), k) != lkeys.end()) fail("spur: two long cases of " + case_what(c));
    if (std::find(skeys.begin(), skeys.end(), k) == skeys.end())
      fail("spur: a long case with no short case of the same word, mode, cancellation and pump: " + case_what(c));
    lkeys.push_back(k);
  }
  std::vector<CaseLine> out;
  for (std::size_t i = 0; i < shorts.size(); ++i) {
    const auto it = std::find(lkeys.begin(), lkeys.end(), skeys[i]);
    out.push_back(it == lkeys.end() ? shorts[i] : longs[static_cast<std::size_t>(it - lkeys.begin())]);
  }
  return out;
}

std::vector<std::pair<int, int>> select_long(const std::vector<CaseLine>& shorts, const std::vector<CaseLine>& longs,
                                             const std::string& mode, double margin_db) {
  if (!(margin_db > 0) || !std::isfinite(margin_db)) fail("spur: the selection's margin must be a positive number of dB");
  (void)replace_cases(shorts, longs);  // the checks: no long case without its short one, no key twice
  std::vector<std::pair<int, int>> done;  // the words of the mode run long already
  for (const CaseLine& c : longs)
    if (c.mode == mode && std::find(done.begin(), done.end(), std::make_pair(c.nint, c.frac)) == done.end())
      done.emplace_back(c.nint, c.frac);
  std::vector<std::pair<std::string, std::string>> groups;  // (cancel, pump) of the mode's short cases
  for (const CaseLine& c : shorts)
    if (c.mode == mode && std::find(groups.begin(), groups.end(), std::make_pair(c.cancel, c.pump)) == groups.end())
      groups.emplace_back(c.cancel, c.pump);
  if (groups.empty()) fail("spur: no short case of mode " + mode + " to select from");
  std::vector<std::pair<int, int>> pick;
  for (const auto& g : groups) {
    auto in_group = [&](const CaseLine& c) { return c.mode == mode && c.cancel == g.first && c.pump == g.second; };
    double t = -1e300;
    bool any_long = false;
    for (const CaseLine& c : longs)
      if (in_group(c)) { t = std::max(t, c.dbc); any_long = true; }
    if (!any_long)
      for (const CaseLine& c : shorts)
        if (in_group(c)) t = std::max(t, c.dbc);
    for (const CaseLine& c : shorts) {
      if (!in_group(c) || c.dbc < t - margin_db) continue;
      const auto w = std::make_pair(c.nint, c.frac);
      if (std::find(done.begin(), done.end(), w) != done.end()) continue;
      if (std::find(pick.begin(), pick.end(), w) == pick.end()) pick.push_back(w);
    }
  }
  // in the order of the short cases (the word set's)
  std::vector<std::pair<int, int>> ordered;
  for (const CaseLine& c : shorts) {
    const auto w = std::make_pair(c.nint, c.frac);
    if (c.mode == mode && std::find(pick.begin(), pick.end(), w) != pick.end() &&
        std::find(ordered.begin(), ordered.end(), w) == ordered.end())
      ordered.push_back(w);
  }
  return ordered;
}

std::string figure_prefix(const std::string& mode, const std::string& cancel) {
  const std::string p = mode == "sq" ? "frac_spur_sq" : mode == "lin" ? "frac_spur_lin" : mode == "sq-plain" ? "frac_spur_sq_plain" : "frac_spur";
  return p + (cancel == "off" ? "_off" : "");
}

const std::vector<std::string>& mode_names() {
  static const std::vector<std::string> m{"mash", "sq", "lin", "sq-plain"};
  return m;
}
bool is_mode(const std::string& mode) {
  const auto& m = mode_names();
  return std::find(m.begin(), m.end(), mode) != m.end();
}
bool mode_sq(const std::string& mode) { return mode == "sq" || mode == "sq-plain"; }
bool mode_ls(const std::string& mode) { return mode == "sq" || mode == "lin"; }

void print_worst(std::FILE* out, const std::vector<CaseLine>& cases) {
  for (const std::string& ms : mode_names())
    for (const char* cancel : {"on", "off"}) {
      const char* mode = ms.c_str();
      std::vector<std::pair<int, int>> words;
      std::vector<std::string> pumps;
      for (const CaseLine& c : cases) {
        if (c.mode != mode || c.cancel != cancel) continue;
        if (std::find(words.begin(), words.end(), std::make_pair(c.nint, c.frac)) == words.end())
          words.emplace_back(c.nint, c.frac);
        if (std::find(pumps.begin(), pumps.end(), c.pump) == pumps.end()) pumps.push_back(c.pump);
      }
      if (words.empty()) continue;
      const CaseLine w = worst_case(cases, mode, cancel);
      const std::string p = figure_prefix(mode, cancel);
      std::string pl;
      for (const auto& s : pumps) pl += (pl.empty() ? "" : ",") + s;
      std::fprintf(out,
                   "# %s_dbc: the largest over %zu words and the pump cases %s (modulator %s, cancellation %s) of the "
                   "line's level where a line stands, else the bound below which none stands; the worst is %s: %s at "
                   "%.6g Hz, word %.9g (FRAC %d), pump %s (an estimate of the model, open-loop records)\n",
                   p.c_str(), words.size(), pl.c_str(), mode, cancel, w.is_line() ? "a line" : "a bound",
                   w.is_line() ? "line" : "bound", w.f_hz, w.word, w.frac, w.pump.c_str());
      std::fprintf(out, "%s_dbc = %.2f\n", p.c_str(), w.dbc);
      std::fprintf(out, "%s_worst_word = %.9g\n", p.c_str(), w.word);
      std::fprintf(out, "%s_worst_frac = %d\n", p.c_str(), w.frac);
      std::fprintf(out, "%s_worst_hz = %.7g\n", p.c_str(), w.f_hz);
      std::fprintf(out, "# %s_worst_pump: 0 the nominal pump, 1 the 3-sigma up/down mismatch\n", p.c_str());
      std::fprintf(out, "%s_worst_pump = %d\n", p.c_str(), w.pump == "nominal" ? 0 : 1);
      std::fprintf(out, "%s_is_line = %d\n", p.c_str(), w.is_line() ? 1 : 0);
      std::fprintf(out, "%s_words = %zu\n", p.c_str(), words.size());
    }
}

}  // namespace kc::spur

namespace kc::spur {

int ls_case_trim(const Dac& dac, int trim, double ratio) {
  if (!(ratio > 0) || !std::isfinite(ratio)) fail("spur: the pump case's up-current ratio must be positive");
  const double r0 = dac.trim_ratio(trim);
  int best = trim;
  for (int t = 0; t < 32; ++t)
    if (std::fabs(dac.trim_ratio(t) / r0 - ratio) < std::fabs(dac.trim_ratio(best) / r0 - ratio)) best = t;
  return best;
}

void apply_mode(RunConfig& cfg, const std::string& mode) {
  if (!is_mode(mode)) fail("spur set: unknown modulator mode '" + mode + "' (mash, sq, lin or sq-plain)");
  cfg.sq = mode_sq(mode);  // CTRL bit 6, written with the model's CTRL (model/loop.cpp)
  cfg.ls = mode_ls(mode);  // CTRL bit 7
  // the quantizer's mode as the register map sets it (docs/registers.md "CTRL.ls"): CAL = kSqModeCal (win0_lg = 8),
  // unless the run writes register 6 itself
  if (mode == "sq" && std::none_of(cfg.regs.begin(), cfg.regs.end(), [](const std::pair<int, int>& w) { return w.first == 6; }))
    cfg.regs.push_back({6, kSqModeCal});
}

namespace {
// the spectrum on log cells (100 a decade): the mean of the bins in each, as L = S_phi / 2 in dBc/Hz
void write_spectrum(std::FILE* f, const CaseLine& c, const CaseResult& r, const SpectrumConfig& sc) {
  const double bin = r.f_hz.size() > 1 ? r.f_hz[1] - r.f_hz[0] : 0;
  if (!(bin > 0)) return;
  const double per = 100;
  const std::string tag = num(c.word, "%.9g") + "," + c.mode + "," + c.cancel + "," + c.pump;
  for (double lo = sc.f_lo_hz; lo < sc.f_hi_hz; lo *= std::pow(10.0, 1 / per)) {
    const double hi = std::min(sc.f_hi_hz, lo * std::pow(10.0, 1 / per));
    const std::size_t k1 = static_cast<std::size_t>(std::ceil(lo / bin)),
                      k2 = std::min(r.f_hz.size() - 1, static_cast<std::size_t>(std::floor(hi / bin)));
    double s = 0;
    std::size_t m = 0;
    for (std::size_t k = k1; k <= k2 && k < r.f_hz.size(); ++k, ++m) s += r.s_phi[k];
    if (m == 0 || !(s > 0)) continue;
    std::fprintf(f, "spec,%s,%.7g,%.3f\n", tag.c_str(), std::sqrt(lo * hi), 10 * std::log10(s / m / 2));
  }
  for (std::size_t i = 0; i < r.lines.size() && i < 40; ++i)
    std::fprintf(f, "line,%s,%.7g,%.3f\n", tag.c_str(), r.lines[i].f_hz, r.lines[i].dbc);
  std::fprintf(f, "bound,%s,%.7g,%.3f\n", tag.c_str(), r.fig.is_line ? 0.0 : r.fig.f_hz, r.fig.bound_dbc);
}
}  // namespace

std::vector<CaseLine> run_set(const Fit& fit, const RunConfig& base, const SetConfig& sc, std::FILE* out) {
  if (sc.parts < 1 || sc.part < 0 || sc.part >= sc.parts) fail("spur set: part out of range");
  if (sc.words.empty()) fail("spur set: no words");
  for (const auto& p : sc.pumps)
    if (p != "nominal" && p != "3sigma") fail("spur set: unknown pump case '" + p + "' (nominal or 3sigma)");
  if (std::find(sc.pumps.begin(), sc.pumps.end(), "3sigma") != sc.pumps.end() && !sc.shift_given)
    fail("spur set: the 3sigma pump case needs its offset shift (kcsim --spur-3sigma-ps)");
  if (sc.periods < sc.spectrum.nseg)
    fail("spur set: " + std::to_string(sc.periods) + " periods, fewer than one segment of " +
         std::to_string(sc.spectrum.nseg));
  std::FILE* csv = nullptr;
  if (!sc.spectrum_csv.empty()) {
    csv = std::fopen(sc.spectrum_csv.c_str(), "w");
    if (!csv) fail("spur set: cannot write " + sc.spectrum_csv);
    std::fprintf(csv, "kind,word,mode,cancel,pump,f_hz,value\n");
  }
  const noise::FitMap& values = fit.values;
  const Dac dac(fit, base.dac_mismatch);
  std::vector<CaseLine> all;
  for (std::size_t i = 0; i < sc.words.size(); ++i) {
    if (static_cast<int>(i % static_cast<std::size_t>(sc.parts)) != sc.part) continue;
    for (const auto& mode : sc.modes)
      for (const auto& cancel : sc.cancels) {
        RunConfig c = base;
        c.fcw = sc.words[i];
        c.cancel = cancel == "on";
        c.step = false;
        c.record = true;
        c.progress = false;
        apply_mode(c, mode);
        const bool ls = c.ls;
        if (sc.ls_plain_start) c.ls = false;  // the development route: the plain loop's cold start (SetConfig)
        OpenLoopRecord rec;
        std::string err;
        bool got = false;
        c.at_end = [&](Logic& lg, const OpenLoopStart& st) {
          try {
            rec = record_open_loop(lg, st, sc.periods, c.cancel);
            got = true;
          } catch (const std::exception& e) {
            err = e.what();
          }
        };
        const std::string what = "word " + num(c.fcw, "%.9g") + " mode " + mode + " cancellation " + cancel;
        const Result r = run_case(fit, c);
        if (!r.ok) fail("spur set: " + what + ": the run failed: " + r.error);
        if (!err.empty()) fail("spur set: " + what + ": " + err);
        if (!got) fail("spur set: " + what + ": the run handed over no logic");
        if (r.fig.cfg_err) fail("spur set: " + what + ": the logic raised cfg_err");
        if (!r.fig.lock || (c.cal && c.cancel && !r.fig.cal_done))
          fail("spur set: " + what + ": not locked" + (c.cal && c.cancel ? " and calibrated" : "") + " at the end of " +
               num(c.time_us) + " us (lock " + std::to_string(r.fig.lock) + ", cal_done " +
               std::to_string(r.fig.cal_done) + ")");
        if (rec.code_bad || rec.csel_bad)
          fail("spur set: " + what + ": the open-loop record disagrees with E: " + std::to_string(rec.code_bad) +
               " codes, " + std::to_string(rec.csel_bad) + " csel of " + std::to_string(rec.e.size()) + " edges");
        const bool any_w4 = std::find(rec.w4.begin(), rec.w4.end(), 1) != rec.w4.end();
        if (mode_sq(mode) && !any_w4) fail("spur set: " + what + ": the logic never set w4: it has no segmented quantizer");
        if (!mode_sq(mode) && any_w4) fail("spur set: " + what + ": w4 set in the MASH mode");
        const long n_ls = static_cast<long>(std::count(rec.ls.begin(), rec.ls.end(), 1));
        if (n_ls != (c.ls ? static_cast<long>(rec.ls.size()) : 0))
          fail("spur set: " + what + ": the logic's ls (dout[59]) is 1 at " + std::to_string(n_ls) + " of " +
               std::to_string(rec.ls.size()) + " edges with CTRL's ls " + (c.ls ? "1" : "0"));
        if (ls && !c.ls) std::fill(rec.ls.begin(), rec.ls.end(), 1);  // the development route: ls in the record
        const double word = rec.word();
        const noise::LoopGain loop = noise::loop_gain_from_fit(values, r.fig.band, r.fig.vc_lock_v, word, kFref);
        const PumpCase nom = pump_nominal(values, r.fig.vc_lock_v);
        for (const auto& pname : sc.pumps) {
          const PumpCase pc = pname == "nominal" ? nom : pump_shifted(nom, sc.shift_3sigma_s, "3sigma");
          // the trim: the calibrated one. With ls the calibration trims the DAC to the up current (every edge late),
          // so a pump case whose I_up differs from the nominal's is taken at the trim the calibration would reach for
          // it: ls_case_trim (the plain loop's cases keep the mean current, and the trim)
          const int trim = ls ? ls_case_trim(dac, r.fig.trim, pc.iup_a / nom.iup_a) : r.fig.trim;
          const CaseResult cr = spur_case(rec, loop, dac, trim, r.fig.vc_lock_v, pc, sc.spectrum, csv != nullptr);
          CaseLine cl;
          cl.word = c.fcw;
          cl.nint = rec.nint;
          cl.frac = rec.frac;
          cl.mode = mode;
          cl.cancel = cancel;
          cl.pump = pname;
          cl.kind = cr.fig.is_line ? "line" : "bound";
          cl.f_hz = cr.fig.f_hz;
          cl.dbc = cr.fig.dbc;
          cl.bound_dbc = cr.fig.bound_dbc;
          cl.lines = static_cast<long>(cr.fig.lines);
          cl.pe0_ps = cr.pe0_s * 1e12;
          if (csv) write_spectrum(csv, cl, cr, sc.spectrum);
          if (out) {
            std::fprintf(out,
                         "# word %.9g (NINT %d, FRAC %d), %s, cancellation %s, pump %s (I_up %.4g uA, I_dn %.4g uA, "
                         "overlap %.4g ps, static offset %.4g ps): %s; pe0 %.3f ps, band %d, vc %.4f V, trim %d; %s%s\n",
                         c.fcw, rec.nint, rec.frac, mode.c_str(), cancel.c_str(), pname.c_str(), pc.iup_a * 1e6,
                         pc.idn_a * 1e6, pc.t_reset_s * 1e12, pc.offset_s * 1e12, cr.fig.describe().c_str(),
                         cl.pe0_ps, r.fig.band, r.fig.vc_lock_v, trim, cr.welch.c_str(),
                         ls && !c.ls ? "; DEVELOPMENT ROUTE: the cold start with ls = 0, the record in ls (--spur-ls-start plain)" : "");
            std::fprintf(out, "spur_case = %s\n", format_case(cl).c_str());
            std::fflush(out);
          }
          all.push_back(cl);
        }
      }
  }
  if (csv) std::fclose(csv);
  return all;
}

}  // namespace kc::spur
