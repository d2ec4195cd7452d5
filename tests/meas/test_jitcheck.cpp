// test_jitcheck: known-answer tests of `kcmeas noisepwl`, `noisedens`, `accjit` and `isfjit` (meas/sub_jitcheck.cpp),
// the ring noise estimate's check against injected noise. Usage: test_jitcheck --kcmeas PATH/kcmeas.
// Last line "N passed, M failed".
#include <cmath>
#include <cstdio>
#include <fstream>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "testlib.h"

using namespace kct;

namespace {

const double kPi = 3.14159265358979323846;
const double kT = 250e-12;  // the oscillator's period

void near_rel(double got, double want, double rel, const std::string& what) {
  near(got, want, std::fabs(want) * rel, what);
}

// ---- isfjit ---------------------------------------------------------------------------------------------------
// Gamma_a(phi) = 0.4 sin(2 pi phi) (rms 0.4 / sqrt 2), Gamma_b = 0.3 constant: a - b has mean square 0.08 + 0.09.
void write_isf(const std::string& name, bool garbled = false) {
  std::string t = garbled ? "node,phase,gamma\n" : "node,phase,gamma,dt_ps\n";
  char b[96];
  for (int k = 0; k < 64; ++k) {
    const double ph = (k + 0.5) / 64;
    std::snprintf(b, sizeof b, "a,%.6f,%.9f,0\n", ph, 0.4 * std::sin(2 * kPi * ph));
    t += b;
  }
  for (int k = 0; k < 4; ++k) {
    std::snprintf(b, sizeof b, "b,%.6f,0.3,0\n", (k + 0.5) / 4);
    t += b;
  }
  write_text(g_tmp + "/" + name, t);
}

void test_isfjit() {
  write_isf("isf.csv");
  const std::string f = g_tmp + "/isf.csv";
  // c = S g2 T^3 / (8 pi^2 qmax^2); S 1e-19, T 250 ps, qmax 10 fC, g2 = 0.08 (a alone)
  const double S = 1e-19, q = 10e-15;
  const double c_a = S * 0.08 * kT * kT * kT / (8 * kPi * kPi * q * q);
  Run r = kcmeas({"isfjit", "--isf", f, "--node", "a", "--density", "1e-19", "--period-ps", "250", "--qmax-fc", "10",
                  "--lag", "100"});
  check(r.status == 0, "isfjit: status 0 (" + r.err + ")");
  near_rel(r.get("isf_eff_rms"), std::sqrt(0.08), 2e-3, "isfjit: rms of 0.4 sin (64 points joined linearly)");
  near_rel(r.get("slope_fs2_cycle_pred"), c_a * 1e30, 4e-3, "isfjit: slope, node a");
  near_rel(r.get("jitter_acc_pred_ps"), std::sqrt(c_a * 100) * 1e12, 2e-3, "isfjit: jitter over 100");
  // between a and b: (a - b)^2 averages 0.08 + 0.09 = 0.17 (a factor of about 2 against a alone)
  r = kcmeas({"isfjit", "--isf", f, "--node", "a", "--from", "b", "--density", "1e-19", "--period-ps", "250",
              "--qmax-fc", "10", "--lag", "100", "--measured-ps", "1"});
  check(r.status == 0, "isfjit from b: status 0 (" + r.err + ")");
  near_rel(r.get("isf_eff_rms"), std::sqrt(0.17), 2e-3, "isfjit: rms of a - b");
  const double j = std::sqrt(S * 0.17 * kT * kT * kT / (8 * kPi * kPi * q * q) * 100) * 1e12;
  near_rel(r.get("jitter_acc_pred_ps"), j, 2e-3, "isfjit: a - b over 100 cycles");
  near(r.get("ratio_db"), 20 * std::log10(1 / j), 0.01, "isfjit: ratio_db of 1 ps against it");
  // twice the density: twice the slope, sqrt 2 the jitter (a factor of 2 shows)
  r = kcmeas({"isfjit", "--isf", f, "--node", "a", "--density", "2e-19", "--period-ps", "250", "--qmax-fc", "10",
              "--lag", "100"});
  near_rel(r.get("slope_fs2_cycle_pred"), 2 * c_a * 1e30, 4e-3, "isfjit: twice the density");
  // a PWL current of 4 ps: the first harmonic counts sinc^4(4/250) = 0.99832, so the slope is that of c_a
  r = kcmeas({"isfjit", "--isf", f, "--node", "a", "--density", "1e-19", "--period-ps", "250", "--qmax-fc", "10",
              "--lag", "100", "--pwl-step", "4e-12"});
  const double x = kPi * 4.0 / 250, h = std::pow(std::sin(x) / x, 4);
  near_rel(r.get("slope_fs2_cycle_pred") / kcmeas({"isfjit", "--isf", f, "--node", "a", "--density", "1e-19",
                "--period-ps", "250", "--qmax-fc", "10", "--lag", "100"}).get("slope_fs2_cycle_pred"), h, 2e-4,
           "isfjit: --pwl-step weighs the first harmonic by sinc^4");
  fails({"isfjit", "--isf", f, "--node", "zz", "--density", "1e-19", "--period-ps", "250", "--qmax-fc", "10", "--lag",
         "100"},
        "isfjit: a node with no ISF", 1, "node 'zz' has no ISF");
  write_isf("bad.csv", true);
  fails({"isfjit", "--isf", g_tmp + "/bad.csv", "--node", "a", "--density", "1e-19", "--period-ps", "250", "--qmax-fc",
         "10", "--lag", "100"},
        "isfjit: a garbled ISF file", 1, "header must be");
  fails({"isfjit", "--isf", f, "--node", "a", "--density", "-1", "--period-ps", "250", "--qmax-fc", "10", "--lag", "100"},
        "isfjit: a negative density", 2, "--density must be positive");
}

// ---- accjit ---------------------------------------------------------------------------------------------------
// Clean edges at k T; noisy edges moved by a random walk of known variance a cycle (s^2) plus a white readout term
// of known variance (s^2), each run its own seed. The records are square waves with the edges at those times.
std::string clock_file(const std::string& name, const std::vector<double>& e) {
  const Pwl p = clock_pwl(e, kT / 2, 20e-12, 0.7);
  const double tend = e.back() + kT;
  return write_wave(name, tend, 50e-12, corners_of(p), {{"v(p1)", [p](double t) { return pwl_at(p, t); }}});
}

void test_accjit() {
  const int n = 600;
  std::vector<double> ec;
  for (int k = 0; k < n; ++k) ec.push_back(100e-12 + k * kT);
  const std::string clean = clock_file("clean.txt", ec);
  const double sw = 1e-12;  // 1 ps a cycle of random walk: c = 1e6 fs^2
  std::string noisy;
  for (int s = 1; s <= 4; ++s) {
    std::mt19937_64 g(s);
    std::normal_distribution<double> nd(0, 1);
    std::vector<double> e = ec;
    double w = 0;
    for (int k = 0; k < n; ++k) {
      e[k] += w + 0.3e-12 * nd(g);  // the readout: 0.3 ps rms, no accumulation
      w += sw * nd(g);
    }
    noisy += (s > 1 ? "," : "") + clock_file("noisy" + std::to_string(s) + ".txt", e);
  }
  Run r = kcmeas({"accjit", "--clean", clean, "--noisy", noisy, "--sig", "v(p1)", "--skip", "10", "--cycles", "560",
                  "--lag", "100", "--fit-lag", "10"});
  check(r.status == 0, "accjit: status 0 (" + r.err + ")");
  near(r.get("period_ps"), 250, 1e-6, "accjit: period");
  near(r.get("runs"), 4, 0, "accjit: runs");
  // 4 x 560 increments: the slope within about 15% (a factor of 2 fails); the readout's 2 x 0.09 ps^2 the intercept
  near(r.get("slope_fs2_cycle"), 1e6, 0.15e6, "accjit: the walk's variance a cycle");
  near(r.get("jitter_acc_ps"), 10, 0.8, "accjit: sqrt(c 100) = 10 ps");
  near(r.get("intercept_fs2"), 0.18e6, 0.25e6, "accjit: the readout's part does not accumulate");
  // the same noisy run as its own clean one: nothing accumulates, an error
  fails({"accjit", "--clean", clean, "--noisy", clean, "--sig", "v(p1)", "--skip", "10", "--cycles", "560", "--lag",
         "100"},
        "accjit: no noise", 1, "does not accumulate");
  // a record with an edge missing (a cycle lost) is not paired
  std::vector<double> lost = ec;
  lost.erase(lost.begin() + 300);
  fails({"accjit", "--clean", clean, "--noisy", clock_file("lost.txt", lost), "--sig", "v(p1)", "--skip", "10",
         "--cycles", "560", "--lag", "100"},
        "accjit: a lost edge", 1, "not paired");
  fails({"accjit", "--clean", clean, "--noisy", noisy, "--sig", "v(p1)", "--skip", "10", "--cycles", "700", "--lag",
         "100"},
        "accjit: a record too short", 1, "need 711");
  write_text(g_tmp + "/garbled.txt", "time v(p1)\n0 0\n1e-12 zz\n");
  fails({"accjit", "--clean", clean, "--noisy", g_tmp + "/garbled.txt", "--sig", "v(p1)", "--skip", "10", "--cycles",
         "560", "--lag", "100"},
        "accjit: a garbled record", 1, "not a finite number");
}

// The ISF applied to the run's own current: a clock whose edges move exactly as the ISF says for a known current.
// Current: a constant I0 over the first half of every cycle, 0 over the second; Gamma_a = 0.4 on the first half,
// -0.2 on the second. Each cycle: charge I0 T/2 at Gamma 0.4, so the edge moves by -T/(2 pi qmax) 0.4 I0 T/2.
void test_accjit_isfrun() {
  const int n = 200;
  const double qmax = 10e-15, i0 = 1e-6;
  std::vector<double> ec, en;
  for (int k = 0; k < n; ++k) ec.push_back(100e-12 + k * kT);
  const double dt = -kT / (2 * kPi * qmax) * 0.4 * i0 * kT / 2;  // a cycle's shift (s): -0.4 ps
  for (int k = 0; k < n; ++k) en.push_back(ec[k] + dt * k);
  // the current of the noisy record: high over the first half of each of its own cycles
  auto cur = [en](double t) {
    for (size_t k = 0; k + 1 < en.size(); ++k)
      if (t >= en[k] && t < en[k + 1]) return (t - en[k]) < 0.5 * (en[k + 1] - en[k]) ? 1e-6 : 0.0;
    return 0.0;
  };
  std::vector<double> corners;
  for (size_t k = 0; k + 1 < en.size(); ++k) {
    const double m = en[k] + 0.5 * (en[k + 1] - en[k]);
    corners.push_back(m - 1e-15);
    corners.push_back(m);
    corners.push_back(en[k] - 1e-15);
    corners.push_back(en[k]);
  }
  const Pwl pc = clock_pwl(ec, kT / 2, 20e-12, 0.7), pn = clock_pwl(en, kT / 2, 20e-12, 0.7);
  const std::string clean = write_wave("c2.txt", en.back() + kT, 5e-12, corners_of(pc),
                                       {{"v(p1)", [pc](double t) { return pwl_at(pc, t); }}});
  auto cn = corners_of(pn);
  cn.insert(cn.end(), corners.begin(), corners.end());
  const std::string noisy = write_wave("n2.txt", en.back() + kT, 5e-12, cn,
                                       {{"v(p1)", [pn](double t) { return pwl_at(pn, t); }}, {"i(vmz)", cur}});
  std::string t = "node,phase,gamma,dt_ps\n";
  for (int k = 0; k < 400; ++k) {
    char b[64];
    std::snprintf(b, sizeof b, "a,%.6f,%.3f,0\n", (k + 0.5) / 400, k < 200 ? 0.4 : -0.2);
    t += b;
  }
  write_text(g_tmp + "/isf2.csv", t);
  Run r = kcmeas({"accjit", "--clean", clean, "--noisy", noisy, "--sig", "v(p1)", "--skip", "5", "--cycles", "180",
                  "--lag", "20", "--fit-lag", "5", "--current", "i(vmz)", "--isf", g_tmp + "/isf2.csv", "--node", "a",
                  "--qmax-fc", "10"});
  check(r.status == 0, "accjit --current: status 0 (" + r.err + ")");
  // the ISF is interpolated linearly between its points 0.4 and -0.2 (0.00125 of phase either side of each
  // step): the high half sees 0.4 less 0.2%; the measured walk is the exact one, so the gain is 1 within 0.1 dB
  // (a factor of 2, a sign or a 2 pi would show), the correlation 1
  near(r.get("isf_gain"), 1.0, 0.012, "accjit --current: measured against predicted");
  near(r.get("isf_corr"), 1.0, 1e-3, "accjit --current: correlation");
  near(r.get("ratio_run_db"), 0.0, 0.1, "accjit --current: the measured walk's slope against the predicted one's");
  near(r.get("jitter_acc_isfrun_ps"), r.get("jitter_acc_ps"), 0.012 * r.get("jitter_acc_ps"),
       "accjit --current: the same estimator on both");
  fails({"accjit", "--clean", clean, "--noisy", noisy, "--sig", "v(p1)", "--skip", "5", "--cycles", "180", "--lag", "20",
         "--current", "i(vmz)", "--node", "a", "--qmax-fc", "10"},
        "accjit --current without --isf", 2, "go together");
}

// ---- noisepwl and noisedens -----------------------------------------------------------------------------------
void test_noise_pwl() {
  const std::string f = g_tmp + "/n.pwl";
  Run r = kcmeas({"noisepwl", "--element", "Inz 0 nz", "--seed", "3", "--density", "8e-20", "--step", "4e-12",
                  "--tstop", "400e-9", "--out", f});
  check(r.status == 0, "noisepwl: status 0 (" + r.err + ")");
  near(r.get("sigma_a"), std::sqrt(8e-20 / 8e-12), 1e-12, "noisepwl: sigma = sqrt(S / (2 DT))");
  // the PWL as a wave file (time, current), then its density over windows of 250 ps: S within 10% (1600 windows)
  std::ifstream in(f);
  std::string line, w = " time i\n";
  int rows = 0;
  bool head = false;
  while (std::getline(in, line)) {
    if (line.rfind("Inz 0 nz PWL(", 0) == 0) { head = true; continue; }
    if (line.empty() || line[0] != '+') continue;
    std::istringstream is(line.substr(1));
    std::string a, b;
    while (is >> a >> b) {
      if (!b.empty() && b.back() == ')') b.pop_back();
      w += " " + a + " " + b + "\n";
      ++rows;
    }
  }
  check(head && rows > 100000, "noisepwl: the element line and its samples");
  write_text(g_tmp + "/n.txt", w);
  r = kcmeas({"noisedens", "--wave", g_tmp + "/n.txt", "--current", "i", "--t0", "1e-9", "--window", "250e-12",
              "--windows", "1500"});
  check(r.status == 0, "noisedens: status 0 (" + r.err + ")");
  near(r.get("density_a2_hz"), 8e-20, 0.8e-20, "noisedens: the density written is the density read");
  near(r.get("current_rms_a"), 1e-4, 0.05e-4, "noisedens: rms of the samples (trapezoid over the file's steps)");
  // the same seed gives the same file; another seed another
  const std::string f2 = g_tmp + "/n2.pwl", f3 = g_tmp + "/n3.pwl";
  kcmeas({"noisepwl", "--element", "Inz 0 nz", "--seed", "3", "--density", "8e-20", "--step", "4e-12", "--tstop",
          "1e-9", "--out", f2});
  kcmeas({"noisepwl", "--element", "Inz 0 nz", "--seed", "4", "--density", "8e-20", "--step", "4e-12", "--tstop",
          "1e-9", "--out", f3});
  const std::string a = slurp(f2);
  kcmeas({"noisepwl", "--element", "Inz 0 nz", "--seed", "3", "--density", "8e-20", "--step", "4e-12", "--tstop",
          "1e-9", "--out", f2});
  check(a == slurp(f2) && a != slurp(f3), "noisepwl: fixed by its seed");
  fails({"noisepwl", "--element", "Inz 0", "--seed", "3", "--density", "8e-20", "--step", "4e-12", "--tstop", "1e-9",
         "--out", f2},
        "noisepwl: an element without two nodes", 2, "NAME N+ N-");
  fails({"noisedens", "--wave", g_tmp + "/n.txt", "--current", "i", "--t0", "1e-9", "--window", "250e-12", "--windows",
         "5000"},
        "noisedens: windows beyond the record", 1, "not inside the record");
}

}  // namespace

int main(int argc, char** argv) {
  return test_main(argc, argv, "test_jitcheck", [] {
    test_isfjit();
    test_accjit();
    test_accjit_isfrun();
    test_noise_pwl();
  });
}
