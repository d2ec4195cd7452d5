// sub_running.cpp: kcmeas running, whether a pseudo-differential ring runs at the end of a record (the power-up
// bench, benches/powerup: the ring either oscillates or sits latched, each stage's two outputs equal).
//
//   kcmeas running --wave F --p COLUMN --n COLUMN --window S [--hyst V] [--min-edges 3]
//
// The signal is the ring's differential output d = p - n. Its rising edges are the upward crossings of 0, re-armed
// only after d has gone below -hyst (wave.h's rising_edges with vth = 0): a ring latched with p = n gives none,
// and a small wobble of the two outputs together or apart by less than hyst gives none either. The window is the
// record's last S seconds, [t_end - S, t_end].
//
// Figures, in print order:
//   running          1 when the window holds at least min_edges rising edges, 0 otherwise
//   edges_window     the rising edges inside the window
//   freq_ghz         (edges_window - 1) / (last - first edge of the window), 0 with fewer than 2 edges there
//   swing_v          max d - min d over the window's samples
//   start_ns         the first edge of the last unbroken train of edges: from the record's last edge back, while
//                    each interval is at most twice the median interval of the window (the ring's start, as
//                    seen from the end); -1 when the window holds fewer than 2 edges
//   edges_total      the rising edges over the whole record
//   p_end_v, n_end_v the two outputs at the record's last sample (equal in the latched state)
// Errors (status 1, no figure): a missing file or column, a garbled file (wave.h), a window longer than the
// record; status 2: --window not positive, --hyst not positive, --min-edges below 2, a missing option.
#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "cli.h"
#include "figures.h"
#include "wave.h"

namespace {

kc::Figures run_running(int argc, char** argv) {
  const kc::Opts o = kc::parse_opts(argc, argv, {"wave", "p", "n", "window", "hyst", "min-edges"}, {});
  const std::string path = o.str("wave", "", true);
  const std::string pname = o.str("p", "", true), nname = o.str("n", "", true);
  const double win = o.num("window", 0, true);
  const double hyst = o.num("hyst", 0.1);
  const int min_edges = o.integer("min-edges", 3);
  if (!(win > 0)) throw kc::Usage("--window must be positive (seconds)");
  if (!(hyst > 0)) throw kc::Usage("--hyst must be positive (volts)");
  if (min_edges < 2) throw kc::Usage("--min-edges must be at least 2");
  const kc::Wave w = kc::read_wave(path);
  const auto& t = w.time();
  const auto& p = w.col(pname);
  const auto& n = w.col(nname);
  const double tend = t.back(), t0 = tend - win;
  if (t0 < t.front()) throw kc::MeasError("running: the window (" + std::to_string(win) + " s) is longer than the record");

  std::vector<double> d(t.size());
  for (size_t i = 0; i < t.size(); ++i) d[i] = p[i] - n[i];
  const std::vector<double> e = kc::rising_edges(t, d, 0.0, hyst);
  std::vector<double> ew;
  for (double x : e)
    if (x >= t0) ew.push_back(x);
  double dmax = -INFINITY, dmin = INFINITY;
  for (size_t i = 0; i < t.size(); ++i)
    if (t[i] >= t0) dmax = std::max(dmax, d[i]), dmin = std::min(dmin, d[i]);
  const int nw = static_cast<int>(ew.size());
  const double freq = nw >= 2 ? (nw - 1) / (ew.back() - ew.front()) * 1e-9 : 0.0;

  double start = -1;
  if (nw >= 2) {
    std::vector<double> iv;
    for (int i = 1; i < nw; ++i) iv.push_back(ew[i] - ew[i - 1]);
    std::sort(iv.begin(), iv.end());
    const double med = iv.size() % 2 ? iv[iv.size() / 2] : 0.5 * (iv[iv.size() / 2 - 1] + iv[iv.size() / 2]);
    size_t k = e.size() - 1;
    while (k > 0 && e[k] - e[k - 1] <= 2 * med) --k;
    start = e[k] * 1e9;
  }
  return {{"running", nw >= min_edges ? 1.0 : 0.0},
          {"edges_window", static_cast<double>(nw)},
          {"freq_ghz", freq},
          {"swing_v", dmax - dmin},
          {"start_ns", start},
          {"edges_total", static_cast<double>(e.size())},
          {"p_end_v", p.back()},
          {"n_end_v", n.back()}};
}

const kc::Subcommand reg("running", "running --wave F --p COLUMN --n COLUMN --window S [--hyst 0.1] [--min-edges 3]",
                         run_running);

}  // namespace
