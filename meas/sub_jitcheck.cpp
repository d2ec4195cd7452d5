// sub_jitcheck.cpp: the ring's noise estimate cross-checked with a known answer (benches/model/ring_noise_check.sh,
// "Noise estimates of kiloclock-fracn", The ISF route against injected noise): white current noise of a known
// density is injected into the free-running ring in transient, the accumulated edge jitter is measured against a
// noiseless run, and compared with what the impulse sensitivity function predicts for that density.
//
//   kcmeas noisepwl --element "NAME N+ N-" --seed K --density S --step DT --tstop T --out F.sp
//       A seeded white current for ngspice (its trnoise source cannot be seeded on this machine, and its seeded
//       trrandom holds each sample, whose jumps cut the time step to a quarter): F.sp holds one current source
//       line, NAME N+ N- PWL(...), with a sample every DT from 0 to T (the first at 0 A), the samples independent
//       normal draws of sigma = sqrt(S / (2 DT)) from std::mt19937_64 seeded with K, joined linearly (as trnoise
//       joins its samples): a one-sided density S at frequencies well below 1/DT (S sinc^4(f DT)). --density 0:
//       the same sample times at 0 A (a clean run with the same breakpoints). Prints samples, sigma_a.
//
//   kcmeas noisedens --wave F --current COLUMN --t0 T0 --window TW --windows N
//       The one-sided density of a white current from its record: the charge Q_j of each of N consecutive windows
//       of TW from T0 (trapezoid over the file's steps), S = 2 var(Q) / TW (a white current of one-sided density S
//       carries a charge of variance S TW / 2 in a window of TW). Prints density_a2_hz, current_rms_a (the
//       trapezoid of i^2 over the file's steps in the windows' span), windows. Needs N >= 8.
//
//   kcmeas accjit --clean F --noisy F1[,F2,...] --sig COLUMN --skip K --cycles M --lag N [--vth 0.35] [--hyst V]
//       Accumulated edge jitter of a free-running oscillator with injected noise. Rising edges of --sig in the clean
//       (noiseless) run and in each noisy run, paired by index (every run the same oscillator from the same initial
//       state; the first pair further apart than a quarter period, or a pair's distance moving by a quarter period
//       from one edge to the next, is an error); x_k = t_noisy(k) - t_clean(k), taken from
//       edge K on: y_j = x_(K+j) - x_K, j = 0..M (each run needs K + M + 1 edges). The structure function
//       D(n) = mean over the runs and the starts i = 0..M-n of (y_(i+n) - y_i)^2, n = 1..N (N <= M/2), and its
//       least-squares line D(n) = c n + b: c is the random walk's variance a cycle (the part that accumulates:
//       the ISF's), b what does not accumulate (noise the ring forgets within a cycle, the edge-time readout).
//       Prints period_ps (the clean run's mean period over the window), runs, cycles, lag, slope_fs2_cycle (c),
//       intercept_fs2 (b), jitter_acc_ps = sqrt(c N) (the accumulated jitter over N cycles), jitter_acc_direct_ps
//       = sqrt(D(N)), slope_spread_pct (the largest |c_r / c - 1| of one run's own line, when there are 2 runs or
//       more; 0 with one). c <= 0 is an error (nothing accumulates). --fit-lag L (2..N, default N): the line
//       through n = 1..L only (short lags: far less sampling noise; jitter_acc_ps is still sqrt(c N)).
//       With --current COLUMN --isf F.csv --node A [--from B] --qmax-fc Q (the injected current as recorded, and the
//       ISF as kcmeas isfjit takes it): the ISF's prediction for each run's own noise, yp_j = -(T / (2 pi qmax))
//       times the integral of Gamma_eff(phi(t)) i(t) dt from edge K to edge K + j (phi from the run's own edges,
//       0 at each rising edge), through the same estimator: jitter_acc_isfrun_ps, and ratio_run_db = 20 log10 of
//       jitter_acc_ps over it; and the measured increments at lag L against the predicted ones: isf_gain (least
//       squares, pooled over the runs and starts), isf_gain_db = 20 log10 |isf_gain|, isf_corr (their
//       correlation). Measured against jitter_acc_isfrun_ps the realisation's own sampling spread cancels;
//       jitter_acc_isfrun_ps against isfjit's formula is that spread alone.
//
//   kcmeas isfjit --isf F.csv --node A [--from B] --density S --period-ps T --qmax-fc Q --lag N [--measured-ps X]
//       The prediction of Hajimiri and Lee's linear time-variant model for a white current of one-sided density S
//       (A^2/Hz) injected into node A (out of node B, when given: a source between the two), with the ISF of
//       kcmeas isf's --out (node,phase,gamma,dt_ps; each node's Gamma normalised to --qmax-fc): the effective ISF
//       is Gamma_A(phi) - Gamma_B(phi) (linear interpolation in phase, periodic, as kcmeas ringpn takes it), and
//       its mean square over the cycle g2 (4096 phases). A phase of dphi/dt = Gamma_eff(w0 t) i(t) / qmax, i white
//       of two-sided density S/2, walks with a variance (S/2) g2 T / qmax^2 a cycle, a timing variance
//       c = S g2 T^3 / (8 pi^2 qmax^2) a cycle (the same model gives L(f) = g2 S / (2 qmax^2 (2 pi f)^2), the
//       bench's formula). Prints isf_eff_rms = sqrt(g2), slope_fs2_cycle_pred (c), jitter_acc_pred_ps =
//       sqrt(c N); with --measured-ps X also ratio_db = 20 log10(X / jitter_acc_pred_ps). --pwl-step DT: the current
//       is noisepwl's (samples joined linearly every DT, density S sinc^4(f DT)), so each harmonic n of Gamma_eff
//       counts with sinc^4(n DT / T) (g2 = sum of |C_n|^2 sinc^4(n DT / T), the C_n of the 4096 phases).
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <random>
#include <string>
#include <vector>

#include "cli.h"
#include "figures.h"
#include "wave.h"

namespace {

const double kPi = 3.14159265358979323846;

// ---- noisepwl ----------------------------------------------------------------------------------------------
kc::Figures run_noisepwl(int argc, char** argv) {
  const kc::Opts o = kc::parse_opts(argc, argv, {"element", "seed", "density", "step", "tstop", "out"}, {});
  const std::string el = kc::trim(o.str("element", "", true)), path = o.str("out", "", true);
  if (kc::split_char(el, ' ').size() != 3) throw kc::Usage("--element wants 'NAME N+ N-'");
  const int seed = o.integer("seed", 0, true);
  if (seed < 1) throw kc::Usage("--seed must be 1 or more");
  const double S = o.num("density", 0, true), dt = o.num("step", 0, true), ts = o.num("tstop", 0, true);
  if (!(S >= 0)) throw kc::Usage("--density must be 0 or more (A^2/Hz)");
  if (!(dt > 0)) throw kc::Usage("--step must be positive");
  if (!(ts > 2 * dt)) throw kc::Usage("--tstop must exceed two steps");
  const long n = static_cast<long>(std::ceil(ts / dt)) + 1;
  if (n > 10000000) throw kc::Usage("more than 1e7 samples");
  const double sigma = std::sqrt(S / (2 * dt));
  std::mt19937_64 rng(static_cast<uint64_t>(seed));
  std::normal_distribution<double> g(0.0, 1.0);
  std::FILE* out = std::fopen(path.c_str(), "w");
  if (!out) throw kc::MeasError("cannot write '" + path + "'");
  std::fprintf(out, "* kcmeas noisepwl: seed %d, one-sided %.6g A^2/Hz, a sample every %.6g s, sigma %.6g A\n%s PWL(",
               seed, S, dt, sigma, el.c_str());
  for (long k = 0; k <= n; ++k) {
    const double v = k == 0 ? 0.0 : sigma * g(rng);
    std::fprintf(out, "%s%.6e %.6e", (k % 8 == 0) ? "\n+ " : " ", k * dt, v);
  }
  std::fprintf(out, ")\n");
  if (std::fclose(out) != 0) throw kc::MeasError("error writing '" + path + "'");
  return {{"samples", double(n + 1)}, {"sigma_a", sigma}};
}

// ---- noisedens ----------------------------------------------------------------------------------------------
kc::Figures run_noisedens(int argc, char** argv) {
  const kc::Opts o = kc::parse_opts(argc, argv, {"wave", "current", "t0", "window", "windows"}, {});
  const kc::Wave w = kc::read_wave(o.str("wave", "", true));
  const auto& t = w.time();
  const auto& i = w.col(o.str("current", "", true));
  const double t0 = o.num("t0", 0, true), tw = o.num("window", 0, true);
  const int n = o.integer("windows", 0, true);
  if (!(tw > 0)) throw kc::Usage("--window must be positive");
  if (n < 8) throw kc::Usage("--windows must be 8 or more");
  if (t0 < t.front() || t0 + n * tw > t.back())
    throw kc::MeasError("noisedens: the windows [" + std::to_string(t0) + ", " + std::to_string(t0 + n * tw) +
                        "] s are not inside the record");
  std::vector<double> q;
  double sq = 0;
  for (int j = 0; j < n; ++j) q.push_back(kc::integrate(t, i, t0 + j * tw, t0 + (j + 1) * tw));
  for (size_t k = 0; k < t.size(); ++k)
    if (t[k] >= t0 && t[k] <= t0 + n * tw && k > 0) sq += (t[k] - t[k - 1]) * 0.5 * (i[k] * i[k] + i[k - 1] * i[k - 1]);
  double m = 0;
  for (double x : q) m += x;
  m /= n;
  double v = 0;
  for (double x : q) v += (x - m) * (x - m);
  v /= (n - 1);
  return {{"density_a2_hz", 2 * v / tw}, {"current_rms_a", std::sqrt(sq / (n * tw))}, {"windows", double(n)}};
}

// ---- accjit -------------------------------------------------------------------------------------------------
std::map<std::string, std::vector<std::pair<double, double>>> read_isf(const std::string& path);
double periodic(const std::vector<std::pair<double, double>>& s, double ph);

struct Line {
  double c = 0, b = 0;
};
// Least-squares line through D(n), n = 1..N.
Line fit_line(const std::vector<double>& d) {
  const size_t N = d.size() - 1;  // d[0] unused
  double sx = 0, sy = 0, sxx = 0, sxy = 0;
  for (size_t n = 1; n <= N; ++n) {
    sx += n;
    sy += d[n];
    sxx += double(n) * n;
    sxy += n * d[n];
  }
  const double den = N * sxx - sx * sx;
  Line l;
  l.c = (N * sxy - sx * sy) / den;
  l.b = (sy - l.c * sx) / N;
  return l;
}

// D(n) summed over the starts of one run (sums and counts, so runs can be pooled).
void structure(const std::vector<double>& y, int lag, std::vector<double>& sum, std::vector<double>& cnt) {
  const int M = static_cast<int>(y.size()) - 1;
  for (int n = 1; n <= lag; ++n)
    for (int i = 0; i + n <= M; ++i) {
      const double d = y[i + n] - y[i];
      sum[n] += d * d;
      cnt[n] += 1;
    }
}

kc::Figures run_accjit(int argc, char** argv) {
  const kc::Opts o = kc::parse_opts(argc, argv,
                                    {"clean", "noisy", "sig", "skip", "cycles", "lag", "fit-lag", "vth", "hyst",
                                     "current", "isf", "node", "from", "qmax-fc"},
                                    {});
  const std::string sig = o.str("sig", "", true);
  const int skip = o.integer("skip", 0, true), M = o.integer("cycles", 0, true), lag = o.integer("lag", 0, true);
  if (skip < 0) throw kc::Usage("--skip must be 0 or more");
  if (M < 4) throw kc::Usage("--cycles must be 4 or more");
  if (lag < 2 || 2 * lag > M) throw kc::Usage("--lag must be 2..cycles/2");
  const int flag = o.integer("fit-lag", lag);
  if (flag < 2 || flag > lag) throw kc::Usage("--fit-lag must be 2..lag");
  // the realisation's own ISF prediction: all four options or none
  const bool real = o.has("current");
  if (real != o.has("isf") || real != o.has("node") || real != o.has("qmax-fc"))
    throw kc::Usage("--current, --isf, --node and --qmax-fc go together");
  std::map<std::string, std::vector<std::pair<double, double>>> isf;
  const std::vector<std::pair<double, double>>*ga = nullptr, *gb = nullptr;
  double qmax = 0;
  if (real) {
    isf = read_isf(o.str("isf", ""));
    auto g = [&](const std::string& n) -> const std::vector<std::pair<double, double>>* {
      if (n == "-") return nullptr;
      auto it = isf.find(n);
      if (it == isf.end() || it->second.size() < 2)
        throw kc::MeasError("accjit: node '" + n + "' has no ISF (2 points or more) in " + o.str("isf", ""));
      return &it->second;
    };
    ga = g(o.str("node", ""));
    gb = g(o.str("from", "-"));
    if (!ga) throw kc::Usage("--node must name a node, not '-'");
    qmax = o.num("qmax-fc", 0) * 1e-15;
    if (!(qmax > 0)) throw kc::Usage("--qmax-fc must be positive");
  }
  const double vth = o.num("vth", 0.35);
  const double hyst = o.has("hyst") ? o.num("hyst", 0) : kc::default_hyst(vth);
  const auto files = kc::split_list(o.str("noisy", "", true), ',');
  if (files.empty()) throw kc::Usage("--noisy wants one file or more");
  const std::string cpath = o.str("clean", "", true);
  const kc::Wave wc = kc::read_wave(cpath);
  const auto ec = kc::rising_edges(wc.time(), wc.col(sig), vth, hyst);
  const size_t need = static_cast<size_t>(skip + M + 1);
  if (ec.size() < need)
    throw kc::MeasError("accjit: " + std::to_string(ec.size()) + " rising edges of " + sig + " in " + cpath +
                        ", need " + std::to_string(need));
  const double T = (ec[skip + M] - ec[skip]) / M;
  if (!(T > 0)) throw kc::MeasError("accjit: no period in " + cpath);
  std::vector<double> sum(lag + 1, 0), cnt(lag + 1, 0), psum(lag + 1, 0), pcnt(lag + 1, 0);
  double sdp = 0, spp = 0, sdd = 0;  // the increments at lag N, measured (d) against predicted (p)
  std::vector<Line> per_run;
  for (const auto& f : files) {
    const kc::Wave wn = kc::read_wave(f);
    const auto en = kc::rising_edges(wn.time(), wn.col(sig), vth, hyst);
    if (en.size() < need)
      throw kc::MeasError("accjit: " + std::to_string(en.size()) + " rising edges of " + sig + " in " + f +
                          ", need " + std::to_string(need));
    // paired by index: the first edges agree within a quarter period, and no cycle's shift moves by a quarter
    // period (a lost or an extra edge would)
    if (std::fabs(en[0] - ec[0]) > T / 4)
      throw kc::MeasError("accjit: the first edge of " + f + " is more than a quarter period from the clean run's");
    for (size_t k = 1; k < need; ++k)
      if (std::fabs((en[k] - ec[k]) - (en[k - 1] - ec[k - 1])) > T / 4)
        throw kc::MeasError("accjit: edge " + std::to_string(k) + " of " + f +
                            " moved by more than a quarter period against the clean run's in one cycle (edges not paired)");
    std::vector<double> y(M + 1);
    for (int j = 0; j <= M; ++j) y[j] = (en[skip + j] - ec[skip + j]) - (en[skip] - ec[skip]);
    if (real) {
      // yp_j = -(T / (2 pi qmax)) * integral from edge K to edge K + j of Gamma_eff(phi(t)) i(t) dt, phi from the
      // noisy run's own edges (phase 0 at each rising edge of --sig, as kcmeas isf takes it)
      const auto& t = wn.time();
      const auto& cur = wn.col(o.str("current", ""));
      auto ge = [&](double ph) { return periodic(*ga, ph) - (gb ? periodic(*gb, ph) : 0.0); };
      std::vector<double> yp(M + 1, 0);
      size_t m = std::lower_bound(t.begin(), t.end(), en[skip]) - t.begin();
      double acc = 0, tp = en[skip], ip = kc::value_at(t, cur, tp);
      for (int j = 1; j <= M; ++j) {
        const double ta = en[skip + j - 1], tb = en[skip + j], Tj = tb - ta;
        // from tp to x with the current linear between the file's samples (as ngspice's PWL and the wave file
        // have it) and the ISF resolved to 1/1024 of a cycle (a sample step may span a steep part of it)
        auto piece = [&](double x, double ix) {
          const int ns = std::max(1, static_cast<int>(std::ceil((x - tp) / Tj * 1024)));
          for (int u = 0; u < ns; ++u) {
            const double xa = tp + (x - tp) * u / ns, xb = tp + (x - tp) * (u + 1) / ns;
            const double ia = ip + (ix - ip) * u / ns, ib = ip + (ix - ip) * (u + 1) / ns;
            acc += 0.5 * (ge((xa - ta) / Tj) * ia + ge((xb - ta) / Tj) * ib) * (xb - xa);
          }
          tp = x;
          ip = ix;
        };
        for (; m < t.size() && t[m] < tb; ++m) {
          if (t[m] <= tp) continue;
          piece(t[m], cur[m]);
        }
        // to the edge itself (phase 1 of this cycle is phase 0 of the next: the ISF is periodic)
        piece(tb, kc::value_at(t, cur, tb));
        yp[j] = -T / (2 * kPi * qmax) * acc;
      }
      std::vector<double> s2(lag + 1, 0), c2(lag + 1, 0);
      structure(yp, lag, s2, c2);
      for (int n = 1; n <= lag; ++n) {
        psum[n] += s2[n];
        pcnt[n] += c2[n];
      }
      for (int i = 0; i + flag <= M; ++i) {
        const double d = y[i + flag] - y[i], p = yp[i + flag] - yp[i];
        sdp += d * p;
        spp += p * p;
        sdd += d * d;
      }
    }
    std::vector<double> s1(lag + 1, 0), c1(lag + 1, 0);
    structure(y, lag, s1, c1);
    std::vector<double> d1(flag + 1, 0);
    for (int n = 1; n <= lag; ++n) {
      if (n <= flag) d1[n] = s1[n] / c1[n];
      sum[n] += s1[n];
      cnt[n] += c1[n];
    }
    per_run.push_back(fit_line(d1));
  }
  std::vector<double> d(flag + 1, 0);
  for (int n = 1; n <= flag; ++n) d[n] = sum[n] / cnt[n];
  const Line l = fit_line(d);
  if (!(l.c > 0)) throw kc::MeasError("accjit: the jitter does not accumulate (slope " + std::to_string(l.c) + " s^2)");
  double spread = 0;
  if (per_run.size() > 1)
    for (const auto& r : per_run) spread = std::max(spread, std::fabs(r.c / l.c - 1));
  kc::Figures fig{{"period_ps", T * 1e12},
                  {"runs", double(files.size())},
                  {"cycles", double(M)},
                  {"lag", double(lag)},
                  {"fit_lag", double(flag)},
                  {"slope_fs2_cycle", l.c * 1e30},
                  {"intercept_fs2", l.b * 1e30},
                  {"jitter_acc_ps", std::sqrt(l.c * lag) * 1e12},
                  {"jitter_acc_direct_ps", std::sqrt(sum[lag] / cnt[lag]) * 1e12},
                  {"slope_spread_pct", 100 * spread}};
  if (real) {
    std::vector<double> dp(flag + 1, 0);
    for (int n = 1; n <= flag; ++n) dp[n] = psum[n] / pcnt[n];
    const Line lp = fit_line(dp);
    if (!(lp.c > 0) || !(spp > 0)) throw kc::MeasError("accjit: the ISF's prediction of the runs does not accumulate");
    const double g = sdp / spp;
    fig.push_back({"jitter_acc_isfrun_ps", std::sqrt(lp.c * lag) * 1e12});
    fig.push_back({"ratio_run_db", 10 * std::log10(l.c / lp.c)});
    fig.push_back({"isf_gain", g});
    fig.push_back({"isf_gain_db", 20 * std::log10(std::fabs(g))});
    fig.push_back({"isf_corr", sdp / std::sqrt(spp * sdd)});
  }
  return fig;
}

// ---- isfjit -------------------------------------------------------------------------------------------------
// The ISF of kcmeas isf's --out: node -> (phase, gamma), sorted by phase.
std::map<std::string, std::vector<std::pair<double, double>>> read_isf(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw kc::MeasError("cannot open '" + path + "'");
  std::map<std::string, std::vector<std::pair<double, double>>> isf;
  std::string line;
  size_t lineno = 0;
  bool header = false;
  while (std::getline(f, line)) {
    ++lineno;
    if (kc::trim(line).empty()) continue;
    const auto fl = kc::split_char(kc::trim(line), ',');
    const std::string where = path + " line " + std::to_string(lineno);
    if (!header) {
      if (fl != std::vector<std::string>{"node", "phase", "gamma", "dt_ps"})
        throw kc::MeasError(where + ": header must be 'node,phase,gamma,dt_ps'");
      header = true;
      continue;
    }
    if (fl.size() != 4) throw kc::MeasError(where + ": " + std::to_string(fl.size()) + " fields, need 4");
    if (fl[0].empty()) throw kc::MeasError(where + ": empty node name");
    const double ph = kc::parse_number(fl[1], where), g = kc::parse_number(fl[2], where);
    isf[fl[0]].push_back({ph - std::floor(ph), g});
  }
  if (!header) throw kc::MeasError(path + ": empty file");
  for (auto& kv : isf) std::sort(kv.second.begin(), kv.second.end());
  return isf;
}

// Linear interpolation of a periodic sampled function of phase (as kcmeas ringpn does).
double periodic(const std::vector<std::pair<double, double>>& s, double ph) {
  ph -= std::floor(ph);
  if (s.size() == 1) return s[0].second;
  auto it = std::upper_bound(s.begin(), s.end(), ph,
                             [](double x, const std::pair<double, double>& p) { return x < p.first; });
  const auto& b = it == s.end() ? s.front() : *it;
  const auto& a = it == s.begin() ? s.back() : *(it - 1);
  double xa = a.first, xb = b.first;
  if (it == s.end()) xb += 1;
  if (it == s.begin()) xa -= 1;
  if (xb == xa) return a.second;
  return a.second + (b.second - a.second) * (ph - xa) / (xb - xa);
}

kc::Figures run_isfjit(int argc, char** argv) {
  const kc::Opts o = kc::parse_opts(
      argc, argv, {"isf", "node", "from", "density", "period-ps", "qmax-fc", "lag", "measured-ps", "pwl-step"}, {});
  const std::string path = o.str("isf", "", true), a = o.str("node", "", true), b = o.str("from", "-");
  const double S = o.num("density", 0, true), T = o.num("period-ps", 0, true) * 1e-12;
  const double qmax = o.num("qmax-fc", 0, true) * 1e-15;
  const int lag = o.integer("lag", 0, true);
  if (!(S > 0)) throw kc::Usage("--density must be positive (A^2/Hz)");
  if (!(T > 0)) throw kc::Usage("--period-ps must be positive");
  if (!(qmax > 0)) throw kc::Usage("--qmax-fc must be positive");
  if (lag < 1) throw kc::Usage("--lag must be 1 or more");
  if (a == b) throw kc::Usage("--node and --from must differ");
  const auto isf = read_isf(path);
  auto gamma_of = [&](const std::string& n) -> const std::vector<std::pair<double, double>>* {
    if (n == "-") return nullptr;
    auto it = isf.find(n);
    if (it == isf.end()) throw kc::MeasError("isfjit: node '" + n + "' has no ISF in " + path);
    if (it->second.size() < 2) throw kc::MeasError("isfjit: node '" + n + "' has fewer than 2 ISF points in " + path);
    return &it->second;
  };
  const auto* ga = gamma_of(a);
  const auto* gb = gamma_of(b);
  const double dt = o.num("pwl-step", 0);
  if (dt < 0 || dt >= T / 4) throw kc::Usage("--pwl-step must be 0..period/4");
  const int P = 4096;
  std::vector<double> gs(P);
  for (int k = 0; k < P; ++k) {
    const double ph = static_cast<double>(k) / P;
    gs[k] = periodic(*ga, ph) - (gb ? periodic(*gb, ph) : 0.0);
  }
  // the mean square by harmonics (Parseval): g2 = sum over n of |C_n|^2 H(n f0), H = 1 for a white current,
  // sinc^4(n f0 DT) for samples joined linearly every DT (noisepwl's spectrum against its low-frequency density)
  double g2 = 0;
  for (int n = -P / 2 + 1; n < P / 2; ++n) {
    double re = 0, im = 0;
    for (int k = 0; k < P; ++k) {
      const double a = 2 * kPi * n * k / P;
      re += gs[k] * std::cos(a);
      im -= gs[k] * std::sin(a);
    }
    re /= P;
    im /= P;
    double h = 1;
    if (dt > 0 && n != 0) {
      const double x = kPi * n * dt / T;
      const double sn = std::sin(x) / x;
      h = sn * sn * sn * sn;
    }
    g2 += (re * re + im * im) * h;
  }
  const double c = S * g2 * T * T * T / (8 * kPi * kPi * qmax * qmax);
  const double j = std::sqrt(c * lag) * 1e12;
  kc::Figures f{{"isf_eff_rms", std::sqrt(g2)}, {"slope_fs2_cycle_pred", c * 1e30}, {"jitter_acc_pred_ps", j}};
  if (o.has("measured-ps")) {
    const double x = o.num("measured-ps", 0);
    if (!(x > 0)) throw kc::Usage("--measured-ps must be positive");
    f.push_back({"ratio_db", 20 * std::log10(x / j)});
  }
  return f;
}

const kc::Subcommand reg_noisepwl(
    "noisepwl", "noisepwl --element \"NAME N+ N-\" --seed K --density S --step DT --tstop T --out F.sp", run_noisepwl);
const kc::Subcommand reg_noisedens("noisedens",
                                   "noisedens --wave F --current COLUMN --t0 T0 --window TW --windows N",
                                   run_noisedens);
const kc::Subcommand reg_accjit(
    "accjit",
    "accjit --clean F --noisy F1[,F2,..] --sig COLUMN --skip K --cycles M --lag N [--fit-lag L] [--vth 0.35]\n"
    "              [--hyst V] [--current COLUMN --isf F.csv --node A [--from B] --qmax-fc Q]",
    run_accjit);
const kc::Subcommand reg_isfjit(
    "isfjit",
    "isfjit --isf F.csv --node A [--from B] --density S --period-ps T --qmax-fc Q --lag N [--measured-ps X]",
    run_isfjit);

}  // namespace
