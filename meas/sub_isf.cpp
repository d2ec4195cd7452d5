// sub_isf.cpp: the ring's phase noise as an estimate from noiseless ngspice runs (benches/model/ring_noise.sh):
// the impulse sensitivity function (ISF) from charge kicks, and its combination with the device noise from
// .noise at bias points across the cycle (Hajimiri and Lee's linear time-variant model).
//
//   kcmeas cycle --wave F --ref COLUMN --skip N --points P --cols C1,C2,... --out F.csv [--vth] [--hyst]
//       One cycle of a free-running ring: t0 = the (N+1)th rising edge of --ref, T = the next one - t0. Writes
//       k,phase,C1,C2,... at t0 + k T / P (phase = k / P, in cycles), k = 0..P-1 (linear interpolation).
//       Prints period_ps, freq_ghz, ref_vmin, ref_vmax (the extremes of --ref's samples over [t0, t0 + T]).
//
//   kcmeas isf --kicked F --unkicked F --sig COLUMN --kicks F.csv --qmax-fc Q [--settle 3] [--out F.csv]
//              [--vth] [--hyst]
//       F.csv of kicks: header t_s,node,q_fc, one row a kick, times increasing (q_fc signed: charge into the
//       node). Edges of --sig in both runs are paired by index (the runs are identical before the first kick;
//       the accumulated shift must stay under a quarter period). d_k = t_unkicked(k) - t_kicked(k): positive
//       when the kicked ring is ahead. For kick j: phase = (t_j - the kicked run's last rising edge before
//       t_j) / T, T the unkicked run's mean period over the kicks' span; its lasting shift is dt_j = d at the
//       last edge before kick j+1 (for the last kick: the last edge of the record) - d at the last edge
//       before kick j; at least settle + 1 edges must lie between the two. Gamma_j = 2 pi dt_j / T * qmax / q_j
//       (Hajimiri and Lee: a charge q at phase phi shifts the phase by Gamma(phi) q / qmax).
//       Per node (in order of first appearance): isf_rms_NODE = sqrt(mean of Gamma^2 over the cycle),
//       isf_dc_NODE = mean of Gamma over the cycle (both by the trapezoid rule over the kicks sorted by phase,
//       periodic), kicks_NODE; and settle_ps_max = the largest |d(last) - d(one edge earlier)| over the kicks
//       (how far the phase still moved when it was read). --out writes node,phase,gamma,dt_ps.
//
//   kcmeas ringpn --isf F.csv --noise F.csv --qmax-fc Q [--df 1e6]
//       --isf: kcmeas isf's --out. --noise: header device,dnode,snode,mult,phase,white_a2_hz,flicker_a2 (one row
//       a device and bias point; the flicker density is flicker_a2 / f; dnode, snode: the device's drain and
//       source, a node of --isf or '-' for a rail (no ISF); mult: how many devices of the ring act alike).
//       Each device's noise current flows from its drain node to its source node, so its effective ISF is
//       Gamma_d(phi) - Gamma_s(phi) (linear interpolation of the ISF in phase, periodic). White:
//       A = sum over devices of mult * mean over its phases of (Gamma_eff^2 * white); flicker:
//       B = sum of mult * (mean of Gamma_eff * sqrt(flicker))^2 (flicker noise moves slowly, so the cycle
//       average of its modulated ISF sets its phase noise). Prints:
//         ring_pn_dbc_hz = 10 log10(A / (2 qmax^2 (2 pi df)^2)), the 1/f^2 part at df (ring_pn_dbc_hz_1mhz at
//           the default 1 MHz);
//         ring_flicker_corner_hz = B / A (where the 1/f^3 part B / f / (2 qmax^2 (2 pi f)^2) meets it; for a
//           single stationary source it is f_1/f (Gamma_dc / Gamma_rms)^2);
//         white_a2_hz_eff = A, flicker_a2_eff = B, and per node of --isf its share of A in percent.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cli.h"
#include "figures.h"
#include "wave.h"

namespace {

const double kPi = 3.14159265358979323846;

// A CSV file with a fixed header: the rows as fields, each row checked for its field count.
std::vector<std::vector<std::string>> read_csv(const std::string& path, const std::vector<std::string>& head) {
  std::ifstream f(path);
  if (!f) throw kc::MeasError("cannot open '" + path + "'");
  std::string line, want;
  for (size_t i = 0; i < head.size(); ++i) want += (i ? "," : "") + head[i];
  std::vector<std::vector<std::string>> rows;
  bool header = false;
  size_t lineno = 0;
  while (std::getline(f, line)) {
    ++lineno;
    if (kc::trim(line).empty()) continue;
    const auto fields = kc::split_char(kc::trim(line), ',');
    const std::string where = path + " line " + std::to_string(lineno);
    if (!header) {
      if (fields != head) throw kc::MeasError(where + ": header must be '" + want + "'");
      header = true;
      continue;
    }
    if (fields.size() != head.size())
      throw kc::MeasError(where + ": " + std::to_string(fields.size()) + " fields, need " +
                          std::to_string(head.size()));
    rows.push_back(fields);
  }
  if (!header) throw kc::MeasError(path + ": empty file");
  if (rows.empty()) throw kc::MeasError(path + ": no rows");
  return rows;
}

double num(const std::string& s, const std::string& where) { return kc::parse_number(s, where); }

// ---- cycle ----------------------------------------------------------------------------------------------
kc::Figures run_cycle(int argc, char** argv) {
  const kc::Opts o =
      kc::parse_opts(argc, argv, {"wave", "ref", "skip", "points", "cols", "out", "vth", "hyst"}, {});
  const kc::Wave w = kc::read_wave(o.str("wave", "", true));
  const std::string ref = o.str("ref", "", true);
  const int skip = o.integer("skip", 0, true), points = o.integer("points", 0, true);
  if (skip < 0) throw kc::Usage("--skip must be 0 or more");
  if (points < 2) throw kc::Usage("--points must be 2 or more");
  const double vth = o.num("vth", 0.35);
  const double hyst = o.has("hyst") ? o.num("hyst", 0) : kc::default_hyst(vth);
  const auto cols = kc::split_list(o.str("cols", "", true), ',');
  if (cols.empty()) throw kc::Usage("--cols wants column names");
  const auto& t = w.time();
  const auto& vr = w.col(ref);
  const auto e = kc::rising_edges(t, vr, vth, hyst);
  if (e.size() < static_cast<size_t>(skip + 2))
    throw kc::MeasError("cycle: " + std::to_string(e.size()) + " rising edges of " + ref + ", need " +
                        std::to_string(skip + 2));
  const double t0 = e[skip], T = e[skip + 1] - t0;
  std::vector<const std::vector<double>*> c;
  for (const auto& n : cols) c.push_back(&w.col(n));
  const std::string path = o.str("out", "", true);
  std::FILE* out = std::fopen(path.c_str(), "w");
  if (!out) throw kc::MeasError("cannot write '" + path + "'");
  std::fprintf(out, "k,phase");
  for (const auto& n : cols) std::fprintf(out, ",%s", n.c_str());
  std::fprintf(out, "\n");
  for (int k = 0; k < points; ++k) {
    const double tk = t0 + T * k / points;
    std::fprintf(out, "%d,%.6f", k, static_cast<double>(k) / points);
    for (const auto* col : c) std::fprintf(out, ",%.9g", kc::value_at(t, *col, tk));
    std::fprintf(out, "\n");
  }
  if (std::fclose(out) != 0) throw kc::MeasError("error writing '" + path + "'");
  double vmin = INFINITY, vmax = -INFINITY;
  for (size_t i = 0; i < t.size(); ++i)
    if (t[i] >= t0 && t[i] <= t0 + T) {
      vmin = std::min(vmin, vr[i]);
      vmax = std::max(vmax, vr[i]);
    }
  return {{"period_ps", T * 1e12}, {"freq_ghz", 1 / T / 1e9}, {"ref_vmin", vmin}, {"ref_vmax", vmax}};
}

// ---- isf ------------------------------------------------------------------------------------------------
struct Kick {
  double t, q;
  std::string node;
};

// Mean and rms over a periodic cycle of samples (phase in [0, 1)), trapezoid rule between the sorted
// samples, the last joined to the first one cycle later.
std::pair<double, double> cycle_mean_rms(std::vector<std::pair<double, double>> s) {
  std::sort(s.begin(), s.end());
  double m = 0, q = 0;
  for (size_t i = 0; i < s.size(); ++i) {
    const auto& a = s[i];
    const auto& b = s[(i + 1) % s.size()];
    const double w = (i + 1 < s.size()) ? b.first - a.first : b.first + 1 - a.first;
    m += w * (a.second + b.second) / 2;
    q += w * (a.second * a.second + b.second * b.second) / 2;
  }
  return {m, std::sqrt(q)};
}

// Linear interpolation of a periodic sampled function of phase.
double periodic_at(const std::vector<std::pair<double, double>>& s, double ph) {
  ph -= std::floor(ph);
  if (s.size() == 1) return s[0].second;
  auto it = std::upper_bound(s.begin(), s.end(), ph,
                             [](double x, const std::pair<double, double>& p) { return x < p.first; });
  const auto& b = it == s.end() ? s.front() : *it;
  const auto& a = it == s.begin() ? s.back() : *(it - 1);
  double xa = a.first, xb = b.first, x = ph;
  if (it == s.end()) xb += 1;
  if (it == s.begin()) {
    xa -= 1;
  }
  if (xb == xa) return a.second;
  return a.second + (b.second - a.second) * (x - xa) / (xb - xa);
}

kc::Figures run_isf(int argc, char** argv) {
  const kc::Opts o = kc::parse_opts(
      argc, argv, {"kicked", "unkicked", "sig", "kicks", "qmax-fc", "settle", "out", "vth", "hyst"}, {});
  const std::string sig = o.str("sig", "", true);
  const double qmax = o.num("qmax-fc", 0, true);
  if (!(qmax > 0)) throw kc::Usage("--qmax-fc must be positive");
  const int settle = o.integer("settle", 3);
  if (settle < 0) throw kc::Usage("--settle must be 0 or more");
  const double vth = o.num("vth", 0.35);
  const double hyst = o.has("hyst") ? o.num("hyst", 0) : kc::default_hyst(vth);
  const std::string kpath = o.str("kicks", "", true);
  std::vector<Kick> kicks;
  for (const auto& r : read_csv(kpath, {"t_s", "node", "q_fc"})) {
    const std::string where = kpath + " kick " + std::to_string(kicks.size() + 1);
    Kick k{num(r[0], where), num(r[2], where), r[1]};
    if (k.node.empty()) throw kc::MeasError(where + ": empty node name");
    if (k.q == 0) throw kc::MeasError(where + ": zero charge");
    if (!kicks.empty() && !(k.t > kicks.back().t)) throw kc::MeasError(where + ": times must increase");
    kicks.push_back(k);
  }
  const kc::Wave wk = kc::read_wave(o.str("kicked", "", true));
  const kc::Wave wu = kc::read_wave(o.str("unkicked", "", true));
  const auto ek = kc::rising_edges(wk.time(), wk.col(sig), vth, hyst);
  const auto eu = kc::rising_edges(wu.time(), wu.col(sig), vth, hyst);
  const size_t n = std::min(ek.size(), eu.size());
  // the last edge index at or before t (in the kicked run), or -1
  auto last_before = [&](double t) {
    return static_cast<long>(std::upper_bound(ek.begin(), ek.begin() + n, t) - ek.begin()) - 1;
  };
  const long first = last_before(kicks.front().t);
  if (first < 1) throw kc::MeasError("isf: fewer than 2 rising edges before the first kick");
  const long lastk = static_cast<long>(n) - 1;
  const double T = (eu[lastk] - eu[first]) / static_cast<double>(lastk - first);
  if (!(T > 0)) throw kc::MeasError("isf: no period");
  for (long k = 0; k <= lastk; ++k)
    if (std::fabs(eu[k] - ek[k]) > T / 4)
      throw kc::MeasError("isf: the runs' edges " + std::to_string(k) +
                          " differ by more than a quarter period (edges not paired)");
  auto d = [&](long k) { return eu[k] - ek[k]; };
  std::map<std::string, std::vector<std::pair<double, double>>> by;  // node -> (phase, gamma)
  std::vector<std::string> order;
  std::vector<std::vector<double>> rows;  // phase, gamma, dt
  double settle_max = 0;
  for (size_t j = 0; j < kicks.size(); ++j) {
    const long a = last_before(kicks[j].t);
    const long b = j + 1 < kicks.size() ? last_before(kicks[j + 1].t) : lastk;
    if (b - a < settle + 1)
      throw kc::MeasError("isf: kick " + std::to_string(j + 1) + " is followed by " + std::to_string(b - a) +
                          " edges before the next kick or the end, need " + std::to_string(settle + 1));
    const double dt = d(b) - d(a);
    settle_max = std::max(settle_max, std::fabs(d(b) - d(b - 1)));
    const double phase = (kicks[j].t - ek[a]) / T;
    const double gamma = 2 * kPi * dt / T * qmax / kicks[j].q;
    if (!by.count(kicks[j].node)) order.push_back(kicks[j].node);
    by[kicks[j].node].push_back({phase - std::floor(phase), gamma});
    rows.push_back({phase, gamma, dt});
  }
  if (o.has("out")) {
    const std::string path = o.str("out", "");
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (!out) throw kc::MeasError("cannot write '" + path + "'");
    std::fprintf(out, "node,phase,gamma,dt_ps\n");
    for (size_t j = 0; j < kicks.size(); ++j)
      std::fprintf(out, "%s,%.6f,%.6g,%.6g\n", kicks[j].node.c_str(), rows[j][0] - std::floor(rows[j][0]),
                   rows[j][1], rows[j][2] * 1e12);
    if (std::fclose(out) != 0) throw kc::MeasError("error writing '" + path + "'");
  }
  kc::Figures f{{"period_ps", T * 1e12}};
  for (const auto& node : order) {
    const auto mr = cycle_mean_rms(by[node]);
    f.push_back({"isf_rms_" + node, mr.second});
    f.push_back({"isf_dc_" + node, mr.first});
    f.push_back({"kicks_" + node, static_cast<double>(by[node].size())});
  }
  f.push_back({"settle_ps_max", settle_max * 1e12});
  return f;
}

// ---- ringpn ---------------------------------------------------------------------------------------------
kc::Figures run_ringpn(int argc, char** argv) {
  const kc::Opts o = kc::parse_opts(argc, argv, {"isf", "noise", "qmax-fc", "df"}, {});
  const double qmax = o.num("qmax-fc", 0, true) * 1e-15;
  if (!(qmax > 0)) throw kc::Usage("--qmax-fc must be positive");
  const double df = o.num("df", 1e6);
  if (!(df > 0)) throw kc::Usage("--df must be positive");
  const std::string ipath = o.str("isf", "", true), npath = o.str("noise", "", true);
  std::map<std::string, std::vector<std::pair<double, double>>> isf;
  std::vector<std::string> nodes;
  for (const auto& r : read_csv(ipath, {"node", "phase", "gamma", "dt_ps"})) {
    const std::string where = ipath + " node " + r[0];
    if (r[0].empty() || r[0] == "-") throw kc::MeasError(where + ": bad node name");
    if (!isf.count(r[0])) nodes.push_back(r[0]);
    const double ph = num(r[1], where);
    isf[r[0]].push_back({ph - std::floor(ph), num(r[2], where)});
  }
  for (auto& kv : isf) std::sort(kv.second.begin(), kv.second.end());
  struct Dev {
    std::string dn, sn;
    double mult = 0;
    std::vector<double> ph, white, flick;
  };
  std::map<std::string, Dev> devs;
  std::vector<std::string> dorder;
  for (const auto& r : read_csv(npath, {"device", "dnode", "snode", "mult", "phase", "white_a2_hz", "flicker_a2"})) {
    const std::string where = npath + " device " + r[0];
    if (r[0].empty()) throw kc::MeasError(npath + ": empty device name");
    for (const std::string& nn : {r[1], r[2]})
      if (nn != "-" && !isf.count(nn))
        throw kc::MeasError(where + ": node '" + nn + "' has no ISF in " + ipath + " (a rail is '-')");
    const double mult = num(r[3], where), ph = num(r[4], where), w = num(r[5], where), fl = num(r[6], where);
    if (!(mult > 0)) throw kc::MeasError(where + ": mult must be positive");
    if (w < 0 || fl < 0) throw kc::MeasError(where + ": negative noise density");
    auto it = devs.find(r[0]);
    if (it == devs.end()) {
      dorder.push_back(r[0]);
      it = devs.emplace(r[0], Dev{r[1], r[2], mult, {}, {}, {}}).first;
    } else if (it->second.dn != r[1] || it->second.sn != r[2] || it->second.mult != mult) {
      throw kc::MeasError(where + ": nodes or mult differ between its rows");
    }
    it->second.ph.push_back(ph - std::floor(ph));
    it->second.white.push_back(w);
    it->second.flick.push_back(fl);
  }
  auto gamma = [&](const std::string& node, double ph) {
    return node == "-" ? 0.0 : periodic_at(isf.at(node), ph);
  };
  double A = 0, B = 0;
  std::map<std::string, double> share;  // by drain node (a rail drain: the source node)
  for (const auto& name : dorder) {
    const Dev& d = devs.at(name);
    std::vector<std::pair<double, double>> w2, fl;
    for (size_t i = 0; i < d.ph.size(); ++i) {
      const double g = gamma(d.dn, d.ph[i]) - gamma(d.sn, d.ph[i]);
      w2.push_back({d.ph[i], g * g * d.white[i]});
      fl.push_back({d.ph[i], g * std::sqrt(d.flick[i])});
    }
    // the mean over the cycle: trapezoid over the device's own phases (periodic); cycle_mean_rms's first
    const double a = d.mult * cycle_mean_rms(w2).first;
    const double m = cycle_mean_rms(fl).first;
    A += a;
    B += d.mult * m * m;
    share[d.dn != "-" ? d.dn : d.sn] += a;
  }
  if (!(A > 0)) throw kc::MeasError("ringpn: no white noise reaches a node with an ISF");
  const double w = 2 * kPi * df;
  const double L = 10 * std::log10(A / (2 * qmax * qmax * w * w));
  char name[64];
  if (df == 1e6)
    std::snprintf(name, sizeof name, "ring_pn_dbc_hz_1mhz");
  else
    std::snprintf(name, sizeof name, "ring_pn_dbc_hz");
  kc::Figures f{{name, L}, {"ring_flicker_corner_hz", B / A}, {"white_a2_hz_eff", A}, {"flicker_a2_eff", B}};
  for (const auto& nd : nodes) f.push_back({"share_pct_" + nd, 100 * share[nd] / A});
  return f;
}

const kc::Subcommand reg_cycle(
    "cycle", "cycle --wave F --ref COLUMN --skip N --points P --cols C1,C2,.. --out F.csv [--vth] [--hyst]",
    run_cycle);
const kc::Subcommand reg_isf(
    "isf",
    "isf --kicked F --unkicked F --sig COLUMN --kicks F.csv --qmax-fc Q [--settle 3] [--out F.csv]\n"
    "              [--vth 0.35] [--hyst V]",
    run_isf);
const kc::Subcommand reg_ringpn("ringpn", "ringpn --isf F.csv --noise F.csv --qmax-fc Q [--df 1e6]", run_ringpn);

}  // namespace
