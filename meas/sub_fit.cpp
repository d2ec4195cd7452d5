// sub_fit.cpp: the block measurements of the model's fit (benches/model): six kcmeas subcommands.
//
//   segfreq   frequency of a clock in each of several time windows (the ring's band stepped in one run)
//   windows   mean or integral of a column in each of several windows (pump currents, DAC charge per pulse)
//   pfdcp     PFD + pump: charge a reference period against the measured phase difference, fitted by a
//             line (gain and static phase offset), and the reset overlap of the up and dn pulses
//   delay     delay from an edge of one signal to the next edge of another (divider, comparator)
//   threshold the input at which a clocked comparator's decisions change, in each window
//   noisefit  white level and flicker corner of an ngspice noise spectrum, and its integral
//
// Every figure comes from the wave file given; anything that cannot be measured in full throws
// MeasError (exit 1, nothing on stdout). Lists of times are comma separated, in seconds.
#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "cli.h"
#include "figures.h"
#include "wave.h"

namespace kc {
namespace {

std::vector<double> parse_list(const std::string& s, const std::string& what) {
  std::vector<double> v;
  std::string item;
  std::istringstream is(s);
  while (std::getline(is, item, ',')) v.push_back(parse_number(item, what));
  if (v.empty()) throw MeasError(what + ": empty list");
  return v;
}

// Window bounds: at least two, strictly increasing.
std::vector<double> parse_bounds(const std::string& s) {
  std::vector<double> b = parse_list(s, "--bounds");
  if (b.size() < 2) throw MeasError("--bounds: need at least two times (one window)");
  for (size_t i = 1; i < b.size(); ++i)
    if (!(b[i] > b[i - 1])) throw MeasError("--bounds: times must increase");
  return b;
}

std::string idx(const std::string& name, size_t k) { return name + "_" + std::to_string(k); }

std::vector<double> edges_of(const Wave& w, const std::string& col, const std::string& which,
                             double vth, double hyst) {
  const auto& t = w.time();
  const auto& v = w.col(col);
  if (which == "rise") return rising_edges(t, v, vth, hyst);
  if (which == "fall") return falling_edges(t, v, vth, hyst);
  if (which == "both") {
    std::vector<double> e = rising_edges(t, v, vth, hyst), f = falling_edges(t, v, vth, hyst);
    e.insert(e.end(), f.begin(), f.end());
    std::sort(e.begin(), e.end());
    return e;
  }
  throw Usage("edge must be rise, fall or both, got '" + which + "'");
}

double hyst_or_default(const Opts& o, double vth) {
  const double h = o.num("hyst", -1);
  return h < 0 ? default_hyst(vth) : h;
}

// ---- segfreq -------------------------------------------------------------------------------
Figures segfreq_figures(const Wave& w, const std::string& sig, const std::vector<double>& b,
                        int skip, int cycles, double vth, double hyst) {
  if (skip < 0 || cycles < 1) throw MeasError("segfreq: need --skip >= 0 and --cycles >= 1");
  const std::vector<double> e = rising_edges(w.time(), w.col(sig), vth, hyst);
  if (b.back() > w.time().back() || b.front() < w.time().front())
    throw MeasError("segfreq: the windows leave the record");
  Figures f;
  int least = 1 << 30;
  for (size_t k = 0; k + 1 < b.size(); ++k) {
    std::vector<double> in;
    for (double x : e)
      if (x > b[k] && x <= b[k + 1]) in.push_back(x);
    const int n = static_cast<int>(in.size()) - skip - 1;  // whole periods counted
    if (n < cycles)
      throw MeasError("segfreq: window " + std::to_string(k) + " has " + std::to_string(std::max(n, 0)) +
                      " whole periods after skipping " + std::to_string(skip) + " edges (need " +
                      std::to_string(cycles) + ")");
    const double span = in.back() - in[skip];
    f.push_back({idx("f_ghz", k), n / span / 1e9});
    least = std::min(least, n);
  }
  f.push_back({"cycles_min", static_cast<double>(least)});
  return f;
}

Figures run_segfreq(int argc, char** argv) {
  const Opts o = parse_opts(argc, argv, {"wave", "sig", "bounds", "skip", "cycles", "vth", "hyst"}, {});
  const double vth = o.num("vth", 0.35);
  const Wave w = read_wave(o.str("wave", "", true));
  return segfreq_figures(w, o.str("sig", "", true), parse_bounds(o.str("bounds", "", true)),
                         o.integer("skip", 1), o.integer("cycles", 2), vth, hyst_or_default(o, vth));
}
const Subcommand reg_segfreq(
    "segfreq",
    "segfreq --wave F --sig COLUMN --bounds T0,T1,...,TN [--skip 1] [--cycles 2] [--vth 0.35] [--hyst V]",
    run_segfreq);

// ---- windows -------------------------------------------------------------------------------
Figures windows_figures(const Wave& w, const std::string& col, const std::vector<double>& b,
                        const std::string& mode, double from, double to, bool has_to, double scale,
                        const std::string& name) {
  if (mode != "mean" && mode != "integral")
    throw Usage("--mode must be mean or integral, got '" + mode + "'");
  const auto& t = w.time();
  const auto& v = w.col(col);
  Figures f;
  for (size_t k = 0; k + 1 < b.size(); ++k) {
    const double a = b[k] + from, e = has_to ? b[k] + to : b[k + 1];
    if (!(e > a)) throw MeasError("windows: window " + std::to_string(k) + " is empty (--from/--to)");
    if (e > b[k + 1] + 1e-9 * (b[k + 1] - b[k]))
      throw MeasError("windows: window " + std::to_string(k) + " runs past the next bound (--to)");
    if (a < t.front() || e > t.back())
      throw MeasError("windows: window " + std::to_string(k) + " leaves the record");
    const double q = integrate(t, v, a, e);
    f.push_back({idx(name, k), scale * (mode == "mean" ? q / (e - a) : q)});
  }
  return f;
}

Figures run_windows(int argc, char** argv) {
  const Opts o =
      parse_opts(argc, argv, {"wave", "col", "bounds", "mode", "from", "to", "scale", "name"}, {});
  const Wave w = read_wave(o.str("wave", "", true));
  return windows_figures(w, o.str("col", "", true), parse_bounds(o.str("bounds", "", true)),
                         o.str("mode", "mean"), o.num("from", 0), o.num("to", 0), o.has("to"),
                         o.num("scale", 1), o.str("name", "w"));
}
const Subcommand reg_windows(
    "windows",
    "windows --wave F --col COLUMN --bounds T0,...,TN [--mode mean|integral] [--from S] [--to S]\n"
    "              [--scale K] [--name NAME]   (window k: [Tk + from, Tk + to], or to T(k+1))",
    run_windows);

// ---- pfdcp ---------------------------------------------------------------------------------
Figures run_pfdcp(int argc, char** argv) {
  const Opts o = parse_opts(
      argc, argv, {"wave", "ref", "div", "current", "up", "dn", "fref", "skip", "vth", "hyst", "scale"}, {});
  const double vth = o.num("vth", 0.35), hyst = hyst_or_default(o, vth);
  const double T = 1.0 / o.num("fref", 250e6);
  const int skip = o.integer("skip", 1);
  const double scale = o.num("scale", 1);
  const bool pulses = o.has("up") || o.has("dn");
  if (pulses && !(o.has("up") && o.has("dn"))) throw Usage("--up and --dn go together");
  const Wave w = read_wave(o.str("wave", "", true));
  const auto& t = w.time();
  const auto& cur = w.col(o.str("current", "", true));
  const std::vector<double> re = rising_edges(t, w.col(o.str("ref", "", true)), vth, hyst);
  const std::vector<double> de = rising_edges(t, w.col(o.str("div", "", true)), vth, hyst);
  std::vector<double> ur, uf, dr, df;
  if (pulses) {
    ur = rising_edges(t, w.col(o.str("up", "")), vth, hyst);
    uf = falling_edges(t, w.col(o.str("up", "")), vth, hyst);
    dr = rising_edges(t, w.col(o.str("dn", "")), vth, hyst);
    df = falling_edges(t, w.col(o.str("dn", "")), vth, hyst);
  }
  auto first_in = [](const std::vector<double>& e, double a, double b) -> double {
    for (double x : e)
      if (x >= a && x < b) return x;
    return NAN;
  };
  std::vector<double> dts, qs, overlaps;
  for (size_t k = static_cast<size_t>(std::max(skip, 0)); k < re.size(); ++k) {
    const double tr = re[k], a = tr - T / 4, b = tr + 3 * T / 4;
    if (a < t.front() || b > t.back()) continue;  // a period not wholly in the record
    double best = NAN;
    for (double x : de)
      if (std::fabs(x - tr) < T / 2 && (std::isnan(best) || std::fabs(x - tr) < std::fabs(best - tr))) best = x;
    if (std::isnan(best))
      throw MeasError("pfdcp: no divider edge within half a period of reference edge " + std::to_string(k));
    dts.push_back((best - tr) * 1e12);
    qs.push_back(scale * integrate(t, cur, a, b) * 1e15);
    if (pulses) {
      const double ton = std::min(tr, best) - T / 8, toff = tr + T / 2;
      const double u0 = first_in(ur, ton, toff), d0 = first_in(dr, ton, toff);
      if (std::isnan(u0) || std::isnan(d0))
        throw MeasError("pfdcp: an up or dn pulse is missing at reference edge " + std::to_string(k));
      const double u1 = first_in(uf, u0, toff + T / 4), d1 = first_in(df, d0, toff + T / 4);
      if (std::isnan(u1) || std::isnan(d1))
        throw MeasError("pfdcp: an up or dn pulse does not end at reference edge " + std::to_string(k));
      const double ov = std::min(u1, d1) - std::max(u0, d0);
      if (!(ov > 0)) throw MeasError("pfdcp: up and dn do not overlap at reference edge " + std::to_string(k));
      overlaps.push_back(ov * 1e12);
    }
  }
  const size_t n = dts.size();
  if (n < 3) throw MeasError("pfdcp: fewer than 3 whole reference periods after the skipped ones");
  double mx = 0, my = 0;
  for (size_t i = 0; i < n; ++i) mx += dts[i] / n, my += qs[i] / n;
  double sxx = 0, sxy = 0;
  for (size_t i = 0; i < n; ++i) sxx += (dts[i] - mx) * (dts[i] - mx), sxy += (dts[i] - mx) * (qs[i] - my);
  if (sxx < 1e-6 * n) throw MeasError("pfdcp: the phase differences do not vary: no gain can be fitted");
  const double g = sxy / sxx, q0 = my - g * mx;
  if (!(std::fabs(g) > 0)) throw MeasError("pfdcp: zero gain");
  double r2 = 0;
  for (size_t i = 0; i < n; ++i) r2 += std::pow(qs[i] - (q0 + g * dts[i]), 2) / n;
  Figures f{{"gain_fc_per_ps", g}, {"offset_ps", -q0 / g}, {"fit_rms_fc", std::sqrt(r2)},
            {"cycles", static_cast<double>(n)}};
  if (pulses) {
    double s = 0, lo = INFINITY, hi = -INFINITY;
    for (double x : overlaps) s += x, lo = std::min(lo, x), hi = std::max(hi, x);
    f.push_back({"reset_ps", s / overlaps.size()});
    f.push_back({"reset_min_ps", lo});
    f.push_back({"reset_max_ps", hi});
  }
  return f;
}
const Subcommand reg_pfdcp(
    "pfdcp",
    "pfdcp --wave F --ref COLUMN --div COLUMN --current COLUMN [--up COLUMN --dn COLUMN] [--fref 250e6]\n"
    "              [--skip 1] [--scale 1] [--vth 0.35] [--hyst V]",
    run_pfdcp);

// ---- delay ---------------------------------------------------------------------------------
Figures run_delay(int argc, char** argv) {
  const Opts o = parse_opts(argc, argv,
                            {"wave", "trig", "targ", "trig-edge", "targ-edge", "skip", "max", "vth",
                             "vth-targ", "hyst", "from", "to"},
                            {});
  const double vth = o.num("vth", 0.35), vtt = o.num("vth-targ", vth);
  const Wave w = read_wave(o.str("wave", "", true));
  const std::vector<double> tr =
      edges_of(w, o.str("trig", "", true), o.str("trig-edge", "rise"), vth, hyst_or_default(o, vth));
  const std::vector<double> tg_all =
      edges_of(w, o.str("targ", "", true), o.str("targ-edge", "rise"), vtt, hyst_or_default(o, vtt));
  const int skip = o.integer("skip", 0);
  const double dmax = o.num("max", INFINITY);
  const double from = o.num("from", -INFINITY), to = o.num("to", INFINITY);
  if (skip < 0) throw Usage("--skip must be >= 0");
  if (!(to > from)) throw Usage("--to must be later than --from");
  std::vector<double> tg;  // the target edges in [from, to]
  for (double x : tg_all)
    if (x >= from && x <= to) tg.push_back(x);
  double s = 0, lo = INFINITY, hi = -INFINITY;
  int n = 0;
  for (size_t k = static_cast<size_t>(skip); k < tg.size(); ++k) {
    auto it = std::lower_bound(tr.begin(), tr.end(), tg[k]);
    if (it == tr.begin())
      throw MeasError("delay: target edge " + std::to_string(k) + " has no trigger edge before it");
    const double d = tg[k] - *(it - 1);
    if (d > dmax)
      throw MeasError("delay: target edge " + std::to_string(k) + " comes " + std::to_string(d * 1e12) +
                      " ps after its trigger, more than --max");
    s += d, lo = std::min(lo, d), hi = std::max(hi, d), ++n;
  }
  if (n == 0) throw MeasError("delay: no target edge after the skipped ones");
  return {{"delay_ps", s / n * 1e12}, {"delay_min_ps", lo * 1e12}, {"delay_max_ps", hi * 1e12},
          {"count", static_cast<double>(n)}};
}
const Subcommand reg_delay(
    "delay",
    "delay --wave F --trig COLUMN --targ COLUMN [--trig-edge rise|fall|both] [--targ-edge rise|fall|both]\n"
    "              [--from S] [--to S] [--skip 0] [--max S] [--vth 0.35] [--vth-targ V] [--hyst V]\n"
    "              (each target edge in [from, to] after the skipped ones, from the latest trigger edge before it)",
    run_delay);

// ---- threshold -----------------------------------------------------------------------------
Figures run_threshold(int argc, char** argv) {
  const Opts o = parse_opts(
      argc, argv, {"wave", "clk", "q", "vin", "clk-edge", "sample", "bounds", "scale", "vth", "hyst"}, {});
  const double vth = o.num("vth", 0.35);
  const Wave w = read_wave(o.str("wave", "", true));
  const auto& t = w.time();
  const auto& q = w.col(o.str("q", "", true));
  const auto& vin = w.col(o.str("vin", "", true));
  const std::vector<double> ce =
      edges_of(w, o.str("clk", "", true), o.str("clk-edge", "fall"), vth, hyst_or_default(o, vth));
  const double sample = o.num("sample", 0, true);
  const double scale = o.num("scale", 1e3);
  if (!(sample > 0)) throw Usage("--sample must be > 0 (the time after the clock edge at which q is read)");
  std::vector<double> b = o.has("bounds") ? parse_bounds(o.str("bounds", "")) : std::vector<double>{t.front(), t.back()};
  Figures f;
  int polarity = 0;
  for (size_t k = 0; k + 1 < b.size(); ++k) {
    double lo0 = -INFINITY, hi0 = INFINITY, lo1 = -INFINITY, hi1 = INFINITY;  // vin ranges with q = 0, q = 1
    int n0 = 0, n1 = 0;
    for (double c : ce) {
      if (c <= b[k] || c > b[k + 1] || c + sample > t.back()) continue;
      const double x = value_at(t, vin, c) * scale;
      if (value_at(t, q, c + sample) > vth)
        ++n1, lo1 = std::max(lo1, x), hi1 = std::min(hi1, x);
      else
        ++n0, lo0 = std::max(lo0, x), hi0 = std::min(hi0, x);
    }
    const std::string wk = "window " + std::to_string(k);
    if (n0 == 0 || n1 == 0) throw MeasError("threshold: " + wk + " has no change of decision");
    // lo0 = highest input with q = 0, hi0 = lowest; lo1 / hi1 the same for q = 1
    int pol;
    double thr, res;
    if (lo0 < hi1) pol = +1, thr = (lo0 + hi1) / 2, res = hi1 - lo0;
    else if (lo1 < hi0) pol = -1, thr = (lo1 + hi0) / 2, res = hi0 - lo1;
    else throw MeasError("threshold: " + wk + ": the decisions are not separated by one input level");
    if (polarity != 0 && pol != polarity) throw MeasError("threshold: the polarity differs between windows");
    polarity = pol;
    f.push_back({idx("thr", k), thr});
    f.push_back({idx("res", k), res});
  }
  f.push_back({"polarity", static_cast<double>(polarity)});
  return f;
}
const Subcommand reg_threshold(
    "threshold",
    "threshold --wave F --clk COLUMN --q COLUMN --vin COLUMN --sample S [--clk-edge fall|rise]\n"
    "              [--bounds T0,...,TN] [--scale 1e3] [--vth 0.35] [--hyst V]",
    run_threshold);

// ---- noisefit ------------------------------------------------------------------------------
// An ngspice noise spectrum written by wrdata: its first column is "frequency", not "time".
Wave read_spectrum(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw MeasError("cannot open spectrum file '" + path + "'");
  std::ostringstream ss;
  ss << in.rdbuf();
  std::string text = ss.str();
  const size_t p = text.find_first_not_of(" \t\r\n");
  if (p == std::string::npos || text.compare(p, 9, "frequency") != 0)
    throw MeasError(path + ": no header line starting with 'frequency' (a noise spectrum, set wr_vecnames)");
  text.replace(p, 9, "time");
  return parse_wave(text, path);
}

std::pair<double, double> parse_range(const std::string& s, const std::string& what) {
  const auto c = s.find(':');
  if (c == std::string::npos) throw Usage(what + " wants F1:F2, got '" + s + "'");
  const double a = parse_number(s.substr(0, c), what), b = parse_number(s.substr(c + 1), what);
  if (!(b > a && a > 0)) throw MeasError(what + ": need 0 < F1 < F2");
  return {a, b};
}

Figures run_noisefit(int argc, char** argv) {
  const Opts o =
      parse_opts(argc, argv, {"spectrum", "col", "scale", "white", "integrate", "gain-col", "corner"}, {});
  const std::string want_corner = o.str("corner", "on");
  if (want_corner != "on" && want_corner != "off") throw Usage("--corner must be on or off");
  const Wave w = read_spectrum(o.str("spectrum", "", true));
  const auto& fr = w.time();
  const auto& col = w.col(o.str("col", "", true));
  const double scale = o.num("scale", 1);
  const auto [w1, w2] = parse_range(o.str("white", "", true), "--white");
  std::vector<double> s(col.size());
  for (size_t i = 0; i < col.size(); ++i) s[i] = std::pow(scale * col[i], 2);
  double sum = 0;
  int n = 0;
  for (size_t i = 0; i < fr.size(); ++i)
    if (fr[i] >= w1 && fr[i] <= w2) sum += s[i], ++n;
  if (n < 2) throw MeasError("noisefit: fewer than 2 points of the spectrum in the white range");
  const double white = sum / n;
  // flicker corner: going down from the white range's lower end, the first frequency where S = 2 white
  size_t i0 = 0;
  while (i0 < fr.size() && fr[i0] < w1) ++i0;
  double corner = NAN;
  for (size_t i = i0; i > 0; --i) {
    if (s[i - 1] >= 2 * white) {
      const double la = std::log(fr[i - 1]), lb = std::log(fr[i]);
      const double x = (2 * white - s[i]) / (s[i - 1] - s[i]);
      corner = std::exp(lb + x * (la - lb));
      break;
    }
  }
  Figures f{{"psd", white}};
  if (want_corner == "on") {
    if (std::isnan(corner))
      throw MeasError("noisefit: the spectrum never reaches twice its white level below the white range");
    f.push_back({"flicker_corner_hz", corner});
  }
  if (o.has("integrate")) {
    const auto [a, b] = parse_range(o.str("integrate", ""), "--integrate");
    if (a < fr.front() || b > fr.back()) throw MeasError("noisefit: --integrate leaves the spectrum");
    const double rms = std::sqrt(integrate(fr, s, a, b));
    f.push_back({"rms", rms});
    if (o.has("gain-col")) {
      const auto& g = w.col(o.str("gain-col", ""));
      if (!(g[0] > 0)) throw MeasError("noisefit: the input-referred column is not positive at its first point");
      const double gain0 = col[0] / g[0];
      f.push_back({"gain0", gain0});
      f.push_back({"rms_in", rms / gain0});
    }
  }
  return f;
}
const Subcommand reg_noisefit(
    "noisefit",
    "noisefit --spectrum F --col COLUMN --white F1:F2 [--scale K] [--corner on|off]\n"
    "              [--integrate FA:FB [--gain-col COLUMN]]",
    run_noisefit);

}  // namespace
}  // namespace kc
