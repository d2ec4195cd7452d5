// sub_gate.cpp: kcmeas gate, the output gate's figures from one transient of a gated clock and its enable; and
// kcmeas quiet, the edges of a signal that must not move (the gated output while its enable is low throughout).
//
//   kcmeas quiet --wave F [--sig v(out)] [--vth 0.35] [--hyst V]
//
// quiet: edges (rising and falling vth crossings with hysteresis, wave.h, over the whole record), max_v and
// min_v (the signal's extremes: a glitch that does not cross vth shows there). Errors: a missing file or
// column, a garbled file.
//
//   kcmeas gate --wave F [--out v(out)] [--en v(en)] [--vth 0.35] [--hyst V] [--off-bound 4]
//
// F: a wrdata file with the gated clock (--out) and the enable that gates it (--en), both full-swing levels
// crossing vth. The record must start with the enable low (the gate off) and hold at least one whole enable
// pulse (a rise, then a fall) and the off stretch after it. The enable's edges are vth crossings with
// hysteresis (--hyst, default wave.h's); its rises R_k and falls F_k must alternate, R_0 first. out's edges
// are every crossing of vth, with no hysteresis: a runt that crosses vth with a small swing (which hysteresis
// would pass over, or count as one edge without its other) is a pulse of its width above (below) vth.
//
// Figures, in print order:
//   period_ps          the clock's period T: the median interval between consecutive rising edges of out that
//                      both lie inside one on window [R_k, F_k] (at least 3 such intervals over the record)
//   min_pulse_pct      100 x the shortest pulse of out over the whole record / T: every interval between two
//                      consecutive edges of out, high (rise to fall) or low (fall to rise); the stretches while
//                      off are low (or high) pulses too, and long. Before the first and after the last edge
//                      nothing is a pulse (its other end is outside the record).
//   min_high_pct, min_low_pct   the same over the high and the low pulses alone
//   edges_while_off    the edges of out (both kinds) before R_0, plus for each fall F_k those later than
//                      F_k + off_bound x T (the synchroniser's latency allowed) up to the next rise R_(k+1) (the
//                      record's end after the last fall)
//   edges_before_on    the part of edges_while_off before R_0
//   on_latency_max_periods, on_latency_min_periods   over every rise R_k: (the first edge of out after R_k) -
//                      R_k, in periods
//   off_latency_max_periods   over every fall F_k: (the last edge of out before the off window's end) - F_k, in
//                      periods (below 0 if that edge came before F_k)
//   stops_high         off windows whose last edge of out is a rise (the output stopped high, not low)
//   phase_gap_rise_pct, phase_gap_fall_pct   the enable's edges' phases against the clock: R_k's and F_k's, each
//                      against the last rising edge of out inside [R_k, F_k] (a whole pulse's edge, on the clock's
//                      own grid, even where a runt came first); phase = frac((t_en - t_out) / T). The largest gap
//                      between neighbouring phases around the circle, in % of a period (100 with one edge): a
//                      sweep that did not cover the period shows a large gap
//   en_rises, en_falls the enable's pulses counted
// Errors (no figure): a missing file or column, a garbled file (wave.h), the enable starting high (a swapped
// polarity), no whole enable pulse or no rise before a fall, the off stretch after a fall shorter than
// off_bound + 1 periods, fewer than 3 clock periods inside the on windows, an enable pulse after which out
// makes no edge inside its on window (it never starts), out edges within the last period before an off
// window's end (it never stops), off_bound < 1.
#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "cli.h"
#include "figures.h"
#include "wave.h"

namespace {

struct Edge {
  double t;
  bool rise;
};

std::string ns(double t) {
  char b[64];
  std::snprintf(b, sizeof b, "%.4f ns", t * 1e9);
  return b;
}

// Largest gap between neighbouring phases (each in [0, 1)) around the circle, in % of a period.
double largest_gap_pct(std::vector<double> ph) {
  if (ph.size() < 2) return 100.0;
  std::sort(ph.begin(), ph.end());
  double gap = ph.front() + 1.0 - ph.back();
  for (size_t i = 1; i < ph.size(); ++i) gap = std::max(gap, ph[i] - ph[i - 1]);
  return 100.0 * gap;
}

double frac(double x) { return x - std::floor(x); }

kc::Figures run_gate(int argc, char** argv) {
  const kc::Opts o = kc::parse_opts(argc, argv, {"wave", "out", "en", "vth", "hyst", "off-bound"}, {});
  const std::string path = o.str("wave", "", true);
  const std::string oname = o.str("out", "v(out)"), ename = o.str("en", "v(en)");
  const double vth = o.num("vth", 0.35);
  const double hyst = o.has("hyst") ? o.num("hyst", 0) : kc::default_hyst(vth);
  const double bound = o.num("off-bound", 4);
  if (!(bound >= 1)) throw kc::Usage("--off-bound must be at least 1 (periods)");
  if (!(vth > 0) || !(hyst >= 0)) throw kc::Usage("--vth must be positive and --hyst not negative");
  const kc::Wave w = kc::read_wave(path);
  const auto& t = w.time();
  const auto& out = w.col(oname);
  const auto& en = w.col(ename);
  const double tend = t.back();

  // the enable: starts low, rises and falls alternate
  if (en.front() >= vth) throw kc::MeasError("gate: " + ename + " starts high: the record must start with the gate off");
  const auto er = kc::rising_edges(t, en, vth, hyst), ef = kc::falling_edges(t, en, vth, hyst);
  if (er.empty() || ef.empty()) throw kc::MeasError("gate: " + ename + " makes no whole pulse (a rise, then a fall)");
  for (size_t k = 0; k < ef.size(); ++k) {
    if (k >= er.size() || er[k] >= ef[k] || (k + 1 < er.size() && ef[k] >= er[k + 1]))
      throw kc::MeasError("gate: " + ename + "'s rises and falls do not alternate from a rise");
  }
  if (er.size() > ef.size() + 1) throw kc::MeasError("gate: " + ename + "'s rises and falls do not alternate");
  // the on windows [R_k, F_k] (a last rise with no fall: to the record's end) and the off windows (F_k, end_k]
  const size_t nr = er.size(), nf = ef.size();
  auto on_end = [&](size_t k) { return k < nf ? ef[k] : tend; };
  auto off_end = [&](size_t k) { return k + 1 < nr ? er[k + 1] : tend; };

  // out's edges: every crossing of vth (no hysteresis, so that a runt that crosses vth with a small swing is a
  // pulse, however short), alternating by construction
  std::vector<Edge> e;
  std::vector<double> ur;
  for (size_t i = 1; i < t.size(); ++i) {
    const bool a = out[i - 1] > vth, b = out[i] > vth;
    if (a == b) continue;
    const double x = t[i - 1] + (vth - out[i - 1]) * (t[i] - t[i - 1]) / (out[i] - out[i - 1]);
    e.push_back({x, b});
    if (b) ur.push_back(x);
  }

  // the period: rising-edge intervals inside one on window
  std::vector<double> iv;
  for (size_t k = 0; k < nr; ++k) {
    double prev = NAN;
    for (double x : ur) {
      if (x < er[k] || x > on_end(k)) continue;
      if (!std::isnan(prev)) iv.push_back(x - prev);
      prev = x;
    }
  }
  if (iv.size() < 3)
    throw kc::MeasError("gate: fewer than 3 periods of " + oname + " inside the on windows: no period to measure");
  std::sort(iv.begin(), iv.end());
  const double T = iv.size() % 2 ? iv[iv.size() / 2] : 0.5 * (iv[iv.size() / 2 - 1] + iv[iv.size() / 2]);
  if (!(T > 0)) throw kc::MeasError("gate: the period is not positive");

  // pulses
  if (e.size() < 2) throw kc::MeasError("gate: " + oname + " makes fewer than 2 edges");
  double mh = INFINITY, ml = INFINITY;
  for (size_t i = 0; i + 1 < e.size(); ++i) {
    const double d = e[i + 1].t - e[i].t;
    if (e[i].rise)
      mh = std::min(mh, d);
    else
      ml = std::min(ml, d);
  }
  auto pct = [&](double d) { return std::isfinite(d) ? 100.0 * d / T : NAN; };
  const double mp = std::min(mh, ml);

  // latencies, quiet, phases
  double on_max = -INFINITY, on_min = INFINITY, off_max = -INFINITY;
  int quiet = 0, before = 0, stops_high = 0;
  std::vector<double> ph_r, ph_f;
  for (const auto& x : e)
    if (x.t < er[0]) ++before;
  quiet += before;
  for (size_t k = 0; k < nr; ++k) {
    // the first edge after R_k inside its on window
    const Edge* first = nullptr;
    for (const auto& x : e)
      if (x.t > er[k] && x.t <= on_end(k)) {
        first = &x;
        break;
      }
    if (!first) throw kc::MeasError("gate: " + oname + " never starts after the enable's rise at " + ns(er[k]));
    const double lat = (first->t - er[k]) / T;
    on_max = std::max(on_max, lat);
    on_min = std::min(on_min, lat);
    // the phase against the last rising edge of out inside the on window: a whole pulse's edge of the clock's
    // own grid even when the gate let a runt through at R_k
    const double* rl = nullptr;
    for (const double& x : ur)
      if (x > er[k] && x <= on_end(k)) rl = &x;
    if (rl) ph_r.push_back(frac((er[k] - *rl) / T));
  }
  for (size_t k = 0; k < nf; ++k) {
    const double q0 = ef[k] + bound * T, wend = off_end(k);
    if (wend - q0 < T)
      throw kc::MeasError("gate: the off stretch after the enable's fall at " + ns(ef[k]) + " is shorter than " +
                          std::to_string(bound) + " + 1 periods");
    int n = 0;
    const Edge* lastx = nullptr;
    for (const auto& x : e) {
      if (x.t < wend) lastx = &x;
      if (x.t > q0 && x.t <= wend) ++n;
    }
    if (lastx && lastx->t > wend - T && lastx->t > ef[k])
      throw kc::MeasError("gate: " + oname + " never stops after the enable's fall at " + ns(ef[k]) +
                          " (an edge at " + ns(lastx->t) + ", within a period of the off window's end)");
    quiet += n;
    if (lastx) {
      off_max = std::max(off_max, (lastx->t - ef[k]) / T);
      if (lastx->rise) ++stops_high;
    }
    const double* rl = nullptr;
    for (const double& x : ur)
      if (x >= er[k] && x < ef[k]) rl = &x;
    if (rl) ph_f.push_back(frac((ef[k] - *rl) / T));
  }
  if (!std::isfinite(off_max)) throw kc::MeasError("gate: " + oname + " makes no edge before any off window");

  return {{"period_ps", T * 1e12},
          {"min_pulse_pct", pct(mp)},
          {"min_high_pct", pct(mh)},
          {"min_low_pct", pct(ml)},
          {"edges_while_off", static_cast<double>(quiet)},
          {"edges_before_on", static_cast<double>(before)},
          {"on_latency_max_periods", on_max},
          {"on_latency_min_periods", on_min},
          {"off_latency_max_periods", off_max},
          {"stops_high", static_cast<double>(stops_high)},
          {"phase_gap_rise_pct", largest_gap_pct(ph_r)},
          {"phase_gap_fall_pct", largest_gap_pct(ph_f)},
          {"en_rises", static_cast<double>(nr)},
          {"en_falls", static_cast<double>(nf)}};
}

kc::Figures run_quiet(int argc, char** argv) {
  const kc::Opts o = kc::parse_opts(argc, argv, {"wave", "sig", "vth", "hyst"}, {});
  const std::string sig = o.str("sig", "v(out)");
  const double vth = o.num("vth", 0.35);
  const double hyst = o.has("hyst") ? o.num("hyst", 0) : kc::default_hyst(vth);
  if (!(vth > 0) || !(hyst >= 0)) throw kc::Usage("--vth must be positive and --hyst not negative");
  const kc::Wave w = kc::read_wave(o.str("wave", "", true));
  const auto& v = w.col(sig);
  const size_t n = kc::rising_edges(w.time(), v, vth, hyst).size() + kc::falling_edges(w.time(), v, vth, hyst).size();
  return {{"edges", static_cast<double>(n)},
          {"max_v", *std::max_element(v.begin(), v.end())},
          {"min_v", *std::min_element(v.begin(), v.end())}};
}

const kc::Subcommand reg_quiet("quiet", "quiet --wave F [--sig v(out)] [--vth 0.35] [--hyst V]", run_quiet);

const kc::Subcommand reg("gate",
                         "gate --wave F [--out v(out)] [--en v(en)] [--vth 0.35] [--hyst V] [--off-bound 4]",
                         run_gate);

}  // namespace
