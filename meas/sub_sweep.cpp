// sub_sweep.cpp: kcmeas sweep, the ring's frequency in each band of a transient in which the band code steps
// (benches/osc/table.sh: a counter on the buffer's output holds each band for a fixed number of periods).
//
//   kcmeas sweep --wave F --sig COLUMN --bits B0,B1,... --vc V --settle S --cycles N
//                [--vth 0.35] [--hyst V] [--min-points P] [--table OUT.csv] [--bands LO:HI]
//
// Rising edges of --sig (threshold --vth, hysteresis as in every kcmeas edge). At each edge the band code is
// read from the bit columns (b0 first, the LSB; a bit is 1 above --vth). A slot is a run of consecutive edges
// with the same code; each band is measured on its LAST slot (a code seen twice, such as a start-up slot,
// counts once, at its end): the first S periods after the slot's first edge are dropped and the next N are
// counted: f = N / (e[S+N] - e[S]), e[0] the slot's first edge (the first edge after the code changed). Every
// code from 0 to 2^bits - 1 must have a slot of at least S + N + 1 edges; with --bands LO:HI only the codes LO
// to HI must, and only they are measured and printed (a sweep split over two transients, each with its own
// time step: benches/osc/table.sh); the other codes' slots (a start-up slot, the first edges of the next band
// at the end) are ignored.
// Prints: bands (count), f_ghz_bK for each band, settle_ppm_max (the largest |mean period of the window's
// second half - its first half| / mean period, ppm, over the bands: how far the ring was from settled),
// points_per_cycle_min (the smallest mean period / largest time step of the file inside a counted window).
// --min-points P fails if points_per_cycle_min < P. --table writes band,vc,f_ghz rows (header included).
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cli.h"
#include "figures.h"
#include "wave.h"

namespace {

std::vector<std::string> split_names(const std::string& s) {
  std::vector<std::string> out;
  std::string cur;
  std::istringstream is(s);
  while (std::getline(is, cur, ','))
    if (!cur.empty()) out.push_back(cur);
  return out;
}

struct Slot {
  size_t first = 0, count = 0;  // indices into the edge list
};

kc::Figures run_sweep(int argc, char** argv) {
  const kc::Opts o = kc::parse_opts(
      argc, argv,
      {"wave", "sig", "bits", "vc", "settle", "cycles", "vth", "hyst", "min-points", "table", "bands"}, {});
  const std::string sig = o.str("sig", "", true);
  const std::vector<std::string> bits = split_names(o.str("bits", "", true));
  if (bits.empty() || bits.size() > 8) throw kc::Usage("--bits wants 1 to 8 column names");
  const double vc = o.num("vc", 0, true);
  const int settle = o.integer("settle", 0, true);
  const int cycles = o.integer("cycles", 0, true);
  if (settle < 0) throw kc::Usage("--settle must be 0 or more");
  if (cycles < 2 || cycles % 2 != 0) throw kc::Usage("--cycles must be even and at least 2");
  const double vth = o.num("vth", 0.35);
  const double hyst = o.has("hyst") ? o.num("hyst", 0) : kc::default_hyst(vth);
  const double min_points = o.num("min-points", 0);

  const int nbands = 1 << bits.size();
  int blo = 0, bhi = nbands - 1;
  if (o.has("bands")) {
    const std::string r = o.str("bands", "");
    const size_t colon = r.find(':');
    char* end = nullptr;
    bool ok = colon != std::string::npos && colon > 0 && colon + 1 < r.size();
    if (ok) {
      blo = static_cast<int>(std::strtol(r.c_str(), &end, 10));
      ok = end == r.c_str() + colon;
    }
    if (ok) {
      bhi = static_cast<int>(std::strtol(r.c_str() + colon + 1, &end, 10));
      ok = *end == '\0';
    }
    if (!ok || blo < 0 || bhi < blo || bhi >= nbands)
      throw kc::Usage("--bands wants LO:HI, 0 <= LO <= HI < " + std::to_string(nbands) + ", got '" + r + "'");
  }

  const kc::Wave w = kc::read_wave(o.str("wave", "", true));
  const auto& t = w.time();
  std::vector<const std::vector<double>*> bcol;
  for (const auto& b : bits) bcol.push_back(&w.col(b));
  const std::vector<double> e = kc::rising_edges(t, w.col(sig), vth, hyst);
  if (e.empty()) throw kc::MeasError("sweep: no rising edge of " + sig);

  // code at each edge, then the last slot of each code
  std::map<int, Slot> last;
  int prev = -1;
  for (size_t i = 0; i < e.size(); ++i) {
    int code = 0;
    for (size_t k = 0; k < bcol.size(); ++k)
      if (kc::value_at(t, *bcol[k], e[i]) > vth) code |= 1 << k;
    if (code != prev) last[code] = Slot{i, 0};
    ++last[code].count;
    prev = code;
  }
  const size_t need = static_cast<size_t>(settle + cycles + 1);
  kc::Figures f{{"bands", static_cast<double>(bhi - blo + 1)}};
  std::vector<double> fghz(nbands);
  double settle_ppm = 0, points = INFINITY;
  for (int b = blo; b <= bhi; ++b) {
    auto it = last.find(b);
    if (it == last.end()) throw kc::MeasError("sweep: band " + std::to_string(b) + " never seen");
    const Slot& s = it->second;
    if (s.count < need)
      throw kc::MeasError("sweep: band " + std::to_string(b) + "'s last slot has " +
                          std::to_string(s.count) + " edges, need " + std::to_string(need) +
                          " (settle + cycles + 1)");
    const size_t a = s.first + settle, z = a + cycles, m = a + cycles / 2;
    const double span = e[z] - e[a];
    const double period = span / cycles;
    fghz[b] = 1.0 / period / 1e9;
    f.push_back({"f_ghz_b" + std::to_string(b), fghz[b]});
    const double p1 = (e[m] - e[a]) / (cycles / 2), p2 = (e[z] - e[m]) / (cycles / 2);
    settle_ppm = std::max(settle_ppm, std::fabs(p2 - p1) / period * 1e6);
    // the largest time step inside the counted window (steps that overlap it)
    double step = 0;
    auto lo = std::upper_bound(t.begin(), t.end(), e[a]);
    auto hi = std::lower_bound(t.begin(), t.end(), e[z]);
    if (lo != t.begin()) --lo;
    if (hi == t.end()) --hi;
    for (auto p = lo; p < hi; ++p) step = std::max(step, *(p + 1) - *p);
    points = std::min(points, period / step);
  }
  f.push_back({"settle_ppm_max", settle_ppm});
  f.push_back({"points_per_cycle_min", points});
  if (min_points > 0 && points < min_points) {
    char buf[160];
    std::snprintf(buf, sizeof buf, "sweep: only %.1f points a cycle in a counted window (need %g)", points,
                  min_points);
    throw kc::MeasError(buf);
  }
  if (o.has("table")) {
    const std::string path = o.str("table", "");
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (!out) throw kc::MeasError("cannot write table '" + path + "'");
    std::fprintf(out, "band,vc,f_ghz\n");
    for (int b = blo; b <= bhi; ++b) std::fprintf(out, "%d,%.6g,%.10g\n", b, vc, fghz[b]);
    if (std::fclose(out) != 0) throw kc::MeasError("error writing table '" + path + "'");
  }
  return f;
}

const kc::Subcommand reg("sweep",
                         "sweep --wave F --sig COLUMN --bits B0,B1,.. --vc V --settle S --cycles N\n"
                         "              [--vth 0.35] [--hyst V] [--min-points P] [--table OUT.csv] [--bands LO:HI]",
                         run_sweep);

}  // namespace
