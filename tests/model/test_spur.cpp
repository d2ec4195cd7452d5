// tests/model/test_spur.cpp: known-answer tests of fractional spurs as lines (model/spur.h: the Hann window's
// response, the detection bound, spur_figure; model/openloop.h: the pump cases, the charge-to-spectrum path of an
// open-loop record, the word set, the case lines and the worst over a set; the open-loop record of the live
// logic after a cold start, and its spectrum against the closed loop's at one word).
// Usage: test_spur [--cases DIR] [--kcsim PATH] (DIR holds fit_tt.txt and spur_words.txt; default tests/cases/model;
// PATH build/kcsim, for its flags' refusals).
// Last line: "N passed, M failed".
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "dac.h"
#include "fit.h"
#include "logic.h"
#include "loop.h"
#include "noise.h"
#include "noise_run.h"
#include "openloop.h"
#include "spur.h"

#include "checks.h"

using namespace kc::noise;

namespace {
using namespace kc_test;
std::string g_cases = "tests/cases/model", g_kcsim = "build/kcsim";
constexpr double kPi = 3.14159265358979323846;

// the Hann window's response: W(0) = 1, W(1/2) = (0.5 + 0.25 - 0.25/3)^2 (2/pi)^2 / 0.25 = 0.72051, symmetric
void test_hann() {
  near(hann_response(0), 1.0, 1e-12, "Hann: no loss at a bin centre");
  const double h = 0.5 * (2 / kPi) + 0.25 * (2 / kPi) + 0.25 * (-2 / (3 * kPi));  // D(1/2), D(-1/2), D(3/2)
  near(hann_response(0.5), (h / 0.5) * (h / 0.5), 1e-12, "Hann: halfway between bins, by hand");
  near(10 * std::log10(hann_response(0.5)), -1.4236, 0.001, "Hann: the scalloping loss 1.42 dB");
  near(hann_response(-0.3), hann_response(0.3), 1e-15, "Hann: symmetric");
  check(hann_response(0.3) < 1 && hann_response(0.3) > hann_response(0.5), "Hann: falls from the centre to halfway");
  // against the periodic window's DFT itself (N = 4096, a line at bin 100 + 0.5)
  const std::size_t n = 4096;
  double re = 0, im = 0, sw = 0;
  for (std::size_t k = 0; k < n; ++k) {
    const double w = 0.5 - 0.5 * std::cos(2 * kPi * k / n);
    sw += w;
    const double ph = 2 * kPi * 0.5 * k / n;  // the line 0.5 bin off the analysed bin
    re += w * std::cos(ph);
    im += w * std::sin(ph);
  }
  near((re * re + im * im) / (sw * sw), hann_response(0.5), 1e-5, "Hann: the closed form against the DFT");
}

// a flat spectrum of level F plus one line (power P at frequency f_line) drawn with the window's response
std::vector<double> flat_with_line(std::size_t nb, double bin, double level, double p, double f_line) {
  std::vector<double> s(nb, level);
  const double kl = f_line / bin;
  for (long k = static_cast<long>(kl) - 4; k <= static_cast<long>(kl) + 5; ++k)
    if (k >= 1 && k < static_cast<long>(nb)) {
      const double d = static_cast<double>(k) - kl;
      // the main lobe by the three-sinc form at any offset (zero beyond two bins)
      auto dd = [](double x) { return std::fabs(x) < 1e-12 ? 1.0 : std::sin(kPi * x) / (kPi * x); };
      const double hh = (0.5 * dd(d) + 0.25 * dd(d - 1) + 0.25 * dd(d + 1)) / 0.5;
      s[k] += p * hh * hh / (kHannEnbwBins * bin);
    }
  return s;
}

void test_bound_flat() {
  const std::size_t nb = 4097;
  const double bin = 250.0, level = 2e-11;
  std::vector<double> f(nb);
  for (std::size_t k = 0; k < nb; ++k) f[k] = k * bin;
  SpurSearch how;
  how.f_lo_hz = 1e4;
  how.f_hi_hz = 1e6;
  // the bound on a flat spectrum: (10 - 1) F 1.5 bin / 0.72051, dBc = 10 log10(P / 2)
  const double pmin = 9 * level * 1.5 * bin / hann_response(0.5);
  const double want = 10 * std::log10(pmin / 2);
  near(spur_detection_bound_dbc(f, std::vector<double>(nb, level), bin, how), want, 1e-9, "bound on a flat spectrum");
  near(want, 10 * std::log10(18.7366 * level * bin / 2), 0.001, "bound: 18.74 F bin by hand");
  // a factor of 2 in the level moves it 3.01 dB; 20 dB of threshold moves it by 10 log10(99 / 9)
  near(spur_detection_bound_dbc(f, std::vector<double>(nb, 2 * level), bin, how) - want, 3.0103, 1e-3,
       "bound follows the floor");
  SpurSearch h20 = how;
  h20.threshold_db = 20;
  near(spur_detection_bound_dbc(f, std::vector<double>(nb, level), bin, h20) - want, 10 * std::log10(99.0 / 9), 1e-9,
       "bound follows the threshold");
  // the worst place for a line is halfway between bins: just above the bound found, just below not
  const double fl = 2000.5 * bin;
  for (double db : {0.2, -0.2}) {
    const double p = pmin * std::pow(10.0, db / 10);
    const auto s = flat_with_line(nb, bin, level, p, fl);
    const SpurFigure g = spur_figure(f, s, bin, how);
    if (db > 0) {
      check(g.is_line, "a line 0.2 dB above the bound, halfway between bins, is found");
      near(g.f_hz, fl, bin, "its frequency within a bin");
      near(g.dbc, 10 * std::log10(p / 2), 0.5, "its level within 0.5 dB");
    } else {
      check(!g.is_line, "a line 0.2 dB below the bound, halfway between bins, is not found");
      near(g.dbc, g.bound_dbc, 0, "no line: the figure is the bound");
      near(g.bound_dbc, want, 0.05, "no line: the bound (the line moves the ring's median a little)");
    }
  }
  // the same line at a bin centre is found (the bound is the worst case over where a line falls), yet the figure is
  // the bound: a line below the bound is no statement that nothing larger stands
  {
    const auto s = flat_with_line(nb, bin, level, pmin * std::pow(10.0, -0.2 / 10), 2000 * bin);
    const SpurFigure g = spur_figure(f, s, bin, how);
    check(g.lines == 1 && !g.is_line && g.dbc == g.bound_dbc && g.line_dbc < g.bound_dbc,
          "a line 0.2 dB below the bound at a bin centre is found, the figure the bound: " + g.describe());
    near(g.line_hz, 2000 * bin, 0, "its frequency kept");
    check(g.describe().find("no line above the bound") == 0, "said as a bound with a line below it: " + g.describe());
  }
  // where the bound is set: a raised floor in one place
  {
    std::vector<double> s(nb, level);
    for (std::size_t k = 3000; k < 3200; ++k) s[k] = 10 * level;
    const SpurFigure g = spur_figure(f, s, bin, how);
    check(!g.is_line, "a raised floor is no line");
    near(g.bound_dbc, want + 10, 1e-9, "the bound where the floor is highest");
    check(g.f_hz >= (3000 - 32) * bin && g.f_hz < 3200 * bin, "the bound's frequency in the raised part (its ring's reach)");
  }
}

// lines of known level through Welch, at a bin centre and between bins, over white noise
void test_lines_welch() {
  const double fs = 250e6;
  const std::size_t nseg = 16384, n = 4 * nseg;
  const double bin = fs / nseg;
  for (double off : {0.0, 0.5, 0.25}) {
    for (int order = 0; order < 2; ++order) {
      const double fa = (1000 + off) * bin, fb = (3001 + off) * bin;
      const double aa = order == 0 ? 1e-3 : 2e-4, ab = order == 0 ? 2e-4 : 1e-3;
      std::mt19937_64 rng(11);
      std::normal_distribution<double> gn(0, 1e-6);
      std::vector<double> x(n);
      for (std::size_t k = 0; k < n; ++k)
        x[k] = aa * std::sin(2 * kPi * fa * k / fs + 0.4) + ab * std::sin(2 * kPi * fb * k / fs + 2.0) + gn(rng);
      const Welch w = welch(x, fs, nseg, 0.5);
      SpurSearch how;
      how.f_lo_hz = 1e4;
      std::vector<Spur> lines;
      const SpurFigure g = spur_figure(w.f_hz, w.psd, w.bin_hz, how, &lines);
      const std::string tag = " (offset " + std::to_string(off) + " bin, order " + std::to_string(order) + ")";
      check(g.is_line && lines.size() >= 2, "two lines found" + tag);
      if (lines.size() < 2) continue;
      const double big = std::max(aa, ab), fbig = aa > ab ? fa : fb;
      near(g.f_hz, fbig, w.bin_hz, "the largest line's frequency" + tag);
      near(g.dbc, 20 * std::log10(big / 2), 0.5, "the largest line's level within 0.5 dB" + tag);
      near(lines[1].dbc, 20 * std::log10(std::min(aa, ab) / 2), 0.5, "the second line's level" + tag);
      check(g.bound_dbc < lines[1].dbc, "the bound below the lines found" + tag);
    }
  }
  // white noise of known level: no line, the bound from the ring's median near (thr - 1) 1.5 bin F / W(1/2) with
  // F the level 2 s2 / fs times the median-to-mean ratio of the averaged bins (0.8 .. 1.0 with 7 segments)
  std::mt19937_64 rng(5);
  const double sd = 1e-3;
  std::normal_distribution<double> gn(0, sd);
  std::vector<double> x(4 * nseg);
  for (double& v : x) v = gn(rng);
  const Welch w = welch(x, fs, nseg, 0.5);
  const SpurFigure g = spur_figure(w.f_hz, w.psd, w.bin_hz, {});
  check(!g.is_line, "white noise: no line (" + g.describe() + ")");
  const double level = 2 * sd * sd / fs, pm = 9 * level * 1.5 * bin / hann_response(0.5);
  check(g.bound_dbc > 10 * std::log10(0.8 * pm / 2) && g.bound_dbc < 10 * std::log10(1.25 * pm / 2),
        "white noise: the bound near the level's (got " + std::to_string(g.bound_dbc) + ", level's " +
            std::to_string(10 * std::log10(pm / 2)) + ")");
  check(g.describe().find("no line: bound") == 0, "white noise: said as a bound: " + g.describe());
}

void test_garbled() {
  const std::vector<double> f{0, 1, 2, 3}, s{1, 1, 1, 1};
  throws([&] { spur_detection_bound_dbc(f, {1, 1, 1}, 1); }, "differ in length", "bound: lengths differ");
  throws([&] { spur_detection_bound_dbc(f, s, 0); }, "bin width", "bound: zero bin");
  throws([&] { spur_detection_bound_dbc(f, {1, 1, std::nan(""), 1}, 1); }, "not finite", "bound: NaN");
  throws([&] { spur_detection_bound_dbc(f, {1, 1, -1, 1}, 1); }, "non-negative", "bound: negative");
  SpurSearch far;
  far.f_lo_hz = 100;
  throws([&] { spur_detection_bound_dbc(f, s, 1, far); }, "no candidate", "bound: no bin in the band");
  throws([&] { spur_figure(f, {1, 1, 1}, 1); }, "differ in length", "figure: lengths differ");
}

void test_pump_cases() {
  using namespace kc::spur;
  near(static_offset_s(100e-6, 110e-6, 50e-12), 5e-12, 1e-24, "offset: I_dn 10% over I_up: tr/10");
  near(static_offset_s(110e-6, 100e-6, 50e-12), -5e-12, 1e-24, "offset: I_up 10% over I_dn: -tr/10");
  PumpCase nom;
  nom.name = "nominal";
  nom.iup_a = 100e-6;
  nom.idn_a = 100e-6;
  nom.t_reset_s = 47e-12;
  for (double sh : {3.389e-12, -3.389e-12}) {
    const PumpCase c = pump_shifted(nom, sh);
    near(c.offset_s, sh, 1e-18, "shifted case: its offset is the shift (" + std::to_string(sh * 1e12) + " ps)");
    near(0.5 * (c.iup_a + c.idn_a), 100e-6, 1e-15, "shifted case: the mean current kept");
    near(sh > 0 ? c.idn_a / c.iup_a : c.iup_a / c.idn_a, 1 + 3.389 / 47, 1e-9, "shifted case: the ratio 1 + |p|/tr");
  }
  PumpCase off = nom;
  off.idn_a = 101e-6;
  const PumpCase c = pump_shifted(off, 2e-12);
  near(c.offset_s, static_offset_s(off.iup_a, off.idn_a, off.t_reset_s) + 2e-12, 1e-18,
       "shifted case: added to the nominal currents' own offset");
  throws([&] { pump_shifted(nom, std::nan("")); }, "not finite", "shifted case: NaN shift");
  PumpCase z = nom;
  z.t_reset_s = 0;
  throws([&] { pump_shifted(z, 1e-12); }, "overlap", "shifted case: no overlap");
}

// the charge-to-spectrum path on a synthetic record: E a tone of amplitude A (VCO periods), equal currents, no DAC:
// q_err = Icp Tvco E (a linear pump), so the output phase tone is 2 pi A |G(f)| and its line 20 log10(pi A |G|) dBc
void test_record_path() {
  using namespace kc::spur;
  const kc::Fit fit = kc::read_fit(g_cases + "/fit_tt.txt");
  const kc::Dac dac(fit, 0);
  LoopGain g;
  g.icp_a = 100e-6;
  g.kvco_hz_v = 6.9e9;
  g.n = 16.4;
  g.fref_hz = 250e6;
  g.delay_s = 2e-9;
  g.lf = equivalent_filter(1500, 85e-12, 5.3e-12, 20e3, 1e-12);
  OpenLoopRecord rec;
  rec.nint = 16;
  rec.frac = 26214;
  const std::size_t n = 1 << 16;
  const double amp = 0.01, fl = (300 + 0.5) * 250e6 / 16384;
  for (std::size_t k = 0; k < n; ++k) {
    rec.e.push_back(0.3 + amp * std::sin(2 * kPi * fl * k / 250e6));
    rec.code.push_back(0);
    rec.w4.push_back(0);
    rec.m.push_back(16);
  }
  SpectrumConfig sc;
  sc.nseg = 16384;
  PumpCase p;
  p.name = "nominal";
  p.iup_a = p.idn_a = 100e-6;
  p.t_reset_s = 47e-12;
  const CaseResult r = spur_case(rec, g, dac, 16, 0.35, p, sc);
  check(r.fig.is_line, "synthetic record: a line (" + r.fig.describe() + ")");
  near(r.fig.f_hz, fl, 250e6 / 16384, "synthetic record: at the tone's frequency");
  near(r.fig.dbc, 20 * std::log10(kPi * amp * std::abs(lowpass(g, fl))), 0.5,
       "synthetic record: 20 log10(pi A |G|) dBc within 0.5 dB");
  near(r.pe0_s, 0, 1e-16, "synthetic record: equal currents, mean-zero pe: pe0 = 0");
  near(r.mean_e, 0.3, 1e-4, "synthetic record: mean E");
  // a constant E and a mismatched pump: pe0 is the currents' static offset (the PFD alone makes the charge)
  OpenLoopRecord flat = rec;
  for (double& e : flat.e) e = 0.1;
  const PumpCase m = pump_shifted(p, 4e-12);
  near(spur_case(flat, g, dac, 16, 0.35, m, sc).pe0_s, 4e-12, 1e-16, "constant E: pe0 = the static offset");
  // the DAC's charge enters with its sign: codes +c (sink) make pe0 move late (the pump must source it)
  OpenLoopRecord dq = flat;
  for (int& c : dq.code) c = 10;
  const double i10 = dac.current(10, true, 16, 0.35), tv = 1 / (16 + 26214 / 65536.0) / 250e6;
  near(spur_case(dq, g, dac, 16, 0.35, p, sc).pe0_s, i10 * 2 * tv / 100e-6, 1e-16,
       "DAC sinking 10 codes: pe0 = Q_dac / Icp (2 VCO periods)");
  for (char& w : dq.w4) w = 1;
  near(spur_case(dq, g, dac, 16, 0.35, p, sc).pe0_s, i10 * 4 * tv / 100e-6, 1e-16,
       "w4: the pulse of 4 VCO periods doubles the charge");
  OpenLoopRecord shortr = rec;
  shortr.e.resize(1000);
  shortr.code.resize(1000);
  shortr.w4.resize(1000);
  throws([&] { spur_case(shortr, g, dac, 16, 0.35, p, sc); }, "fewer than one", "a record shorter than a segment");
  OpenLoopRecord bad = rec;
  bad.code[5] = 70;
  throws([&] { spur_case(bad, g, dac, 16, 0.35, p, sc); }, "outside -63..63", "a code out of range");
}

// The low-spur configuration's charge (model/openloop.h q_pump_charge) on known numbers: I_up 90, I_dn 110 uA, tr 50
// ps, W 500 ps. pe >= 0: I_up (pe + tr) - I_dn max(tr, W), slope I_up; -(W - tr) < pe < 0: flat at I_up tr - I_dn W;
// further out I_up tr - I_dn (tr - pe); W = 0 the plain loop. Then pe0 and a known tone in a record in ls, a record
// whose ls changes, and the mode names.
void test_lowspur() {
  using namespace kc::spur;
  const double iu = 90e-6, id = 110e-6, tr = 50e-12, w = 500e-12;
  near(q_pump_charge(100e-12, iu, id, tr, w), iu * 150e-12 - id * 500e-12, 1e-22, "ls charge at +100 ps");
  near(q_pump_charge(200e-12, iu, id, tr, w) - q_pump_charge(100e-12, iu, id, tr, w), iu * 100e-12, 1e-22,
       "ls charge: slope I_up for pe > 0 (not I_dn, not Icp)");
  near(q_pump_charge(-100e-12, iu, id, tr, w), iu * tr - id * w, 1e-22, "ls charge: the flat part at -100 ps");
  near(q_pump_charge(-300e-12, iu, id, tr, w), q_pump_charge(-100e-12, iu, id, tr, w), 1e-22, "ls charge: flat to -(W - tr)");
  near(q_pump_charge(-600e-12, iu, id, tr, w), iu * tr - id * 650e-12, 1e-22, "ls charge: past the flat part, dn = tr - pe");
  near(q_pump_charge(0, iu, id, tr, w), q_pump_charge(-1e-15, iu, id, tr, w), 1e-22, "ls charge: continuous at pe = 0");
  near(q_pump_charge(100e-12, iu, id, tr, 0), iu * 150e-12 - id * tr, 1e-22, "W = 0: the plain loop, pe > 0");
  near(q_pump_charge(-100e-12, iu, id, tr, 0), iu * tr - id * 150e-12, 1e-22, "W = 0: the plain loop, pe < 0");
  // pe0 of a record in ls: a constant E, no DAC code: W I_dn / I_up - tr, W = 2 Tvco (MASH) or 4 Tvco (w4)
  const kc::Fit fit = kc::read_fit(g_cases + "/fit_tt.txt");
  const kc::Dac dac(fit, 0);
  LoopGain g;
  g.icp_a = 100e-6;
  g.kvco_hz_v = 6.9e9;
  g.n = 16.4;
  g.fref_hz = 250e6;
  g.delay_s = 2e-9;
  g.lf = equivalent_filter(1500, 85e-12, 5.3e-12, 20e3, 1e-12);
  OpenLoopRecord rec;
  rec.nint = 16;
  rec.frac = 26214;
  const std::size_t n = 1 << 16;
  const double amp = 0.01, fl = (300 + 0.5) * 250e6 / 16384;
  for (std::size_t k = 0; k < n; ++k) {
    rec.e.push_back(0.3 + amp * std::sin(2 * kPi * fl * k / 250e6));
    rec.code.push_back(0);
    rec.w4.push_back(0);
    rec.ls.push_back(1);
    rec.m.push_back(16);
  }
  SpectrumConfig sc;
  sc.nseg = 16384;
  PumpCase p;
  p.name = "nominal";
  p.iup_a = iu;
  p.idn_a = id;
  p.t_reset_s = tr;
  const double tv = 1 / (16 + 26214 / 65536.0) / 250e6;
  OpenLoopRecord flat = rec;
  for (double& e : flat.e) e = 0.1;
  near(spur_case(flat, g, dac, 16, 0.35, p, sc).pe0_s, 2 * tv * id / iu - tr, 1e-16, "ls record: pe0 = W I_dn/I_up - tr (W = 2 Tvco)");
  for (char& x : flat.w4) x = 1;
  near(spur_case(flat, g, dac, 16, 0.35, p, sc).pe0_s, 4 * tv * id / iu - tr, 1e-16, "ls record: pe0 with w4 (W = 4 Tvco)");
  // the flat part: a pump so strong on dn that the loop would settle inside it is still solved (bisection); with
  // W = 0 (ls off) the same record settles at the plain static offset
  for (char& x : flat.ls) x = 0;
  near(spur_case(flat, g, dac, 16, 0.35, p, sc).pe0_s, static_offset_s(iu, id, tr), 1e-16, "ls off: pe0 the plain static offset");
  // a known tone in ls: q_err = I_up Tvco E, t_eq = q_err / I_up = Tvco E: the line 20 log10(pi A |G|) with the loop's
  // gain at I_up, whatever I_dn is
  LoopGain gu = g;
  gu.icp_a = iu;
  g.icp_a = 0.5 * (iu + id);
  const CaseResult r = spur_case(rec, g, dac, 16, 0.35, p, sc);
  check(r.ls && r.fig.is_line, "ls record: a line (" + r.fig.describe() + ")");
  near(r.fig.f_hz, fl, 250e6 / 16384, "ls record: at the tone's frequency");
  near(r.fig.dbc, 20 * std::log10(kPi * amp * std::abs(lowpass(gu, fl))), 0.5, "ls record: 20 log10(pi A |G(I_up)|) within 0.5 dB");
  check(r.pe0_s > 0 && r.pe0_s + tv * (0.3 - amp - 0.3) > 0, "ls record: every edge's phase error positive");
  OpenLoopRecord mixed = rec;
  mixed.ls[100] = 0;
  throws([&] { spur_case(mixed, g, dac, 16, 0.35, p, sc); }, "ls changes within the record", "a record whose ls changes fails");
  // the 3-sigma case's trim in ls: the trim whose ratio to the calibrated one is nearest I_up,case / I_up,nom
  {
    const kc::Dac d0(fit, 0);
    check(ls_case_trim(d0, 12, 1.0) == 12, "ls trim: the nominal case keeps the calibrated trim");
    const double up3 = d0.trim_ratio(15) / d0.trim_ratio(12);
    check(ls_case_trim(d0, 12, up3 * 1.001) == 15, "ls trim: an up current 3 steps stronger takes trim 15");
    check(ls_case_trim(d0, 12, 1 / up3) == 9, "ls trim: 3 steps weaker takes trim 9 (not 15: the sign)");
    check(ls_case_trim(d0, 30, 1.5) == 31, "ls trim: held at the trim's end");
    throws([&] { ls_case_trim(d0, 12, 0); }, "positive", "ls trim: a zero ratio fails");
  }
  // the modes
  check(figure_prefix("sq", "on") == "frac_spur_sq" && figure_prefix("lin", "on") == "frac_spur_lin" &&
            figure_prefix("mash", "on") == "frac_spur" && figure_prefix("sq-plain", "on") == "frac_spur_sq_plain",
        "modes: the figures' names");
  kc::RunConfig c;
  apply_mode(c, "sq");
  check(c.sq && c.ls, "mode sq: the quantizer in ls (CTRL bits 6 and 7)");
  apply_mode(c, "lin");
  check(!c.sq && c.ls, "mode lin: the MASH in ls");
  apply_mode(c, "sq-plain");
  check(c.sq && !c.ls, "mode sq-plain: the quantizer, plain");
  apply_mode(c, "mash");
  check(!c.sq && !c.ls, "mode mash: plain");
  throws([&] { apply_mode(c, "lsq"); }, "unknown modulator mode 'lsq'", "a garbled mode name fails");
  // the quantizer's mode writes CAL (register 6) as the register map sets it, once, and never over the run's own
  {
    auto n6 = [](const kc::RunConfig& r) { long n = 0; for (auto& w : r.regs) n += w.first == 6; return n; };
    auto v6 = [](const kc::RunConfig& r) { for (auto& w : r.regs) if (w.first == 6) return w.second; return -1; };
    kc::RunConfig q, m, own;
    apply_mode(q, "sq");
    apply_mode(q, "sq");
    check(n6(q) == 1 && v6(q) == 0x72B9, "mode sq: CAL = 0x72B9 (win0_lg 9) written once");
    apply_mode(m, "lin");
    apply_mode(m, "mash");
    apply_mode(m, "sq-plain");
    check(n6(m) == 0, "modes lin, mash, sq-plain: CAL at its reset value (no write)");
    own.regs.push_back({6, 0x72B7});
    apply_mode(own, "sq");
    check(n6(own) == 1 && v6(own) == 0x72B7, "mode sq: the run's own CAL write kept");
  }
  throws([&] { parse_case("16.4 16 26214 Lin on nominal line 1e6 -50.000 -70.000 2 0.1"); }, "mode 'Lin'",
         "a case line of a garbled mode fails");
  CaseLine l1 = parse_case("16.4 16 26214 lin on nominal line 1e6 -50.000 -70.000 2 0.1");
  check(l1.mode == "lin", "a case line of mode lin parses");
}

// A cold start in lin (the MASH 1-1 in ls) at 16.4 on fit_tt, then the logic on open loop: ls = 1 at every edge of
// the record, and the record's pe0 (nominal pump) near the closed loop's own mean phase error
void test_lowspur_live() {
  using namespace kc::spur;
  const kc::Fit fit = kc::read_fit(g_cases + "/fit_tt.txt");
  kc::RunConfig c;
  c.fcw = 16.4;
  c.dac_mismatch = 0.05;
  c.progress = false;
  apply_mode(c, "lin");
  OpenLoopRecord rec;
  c.at_end = [&](kc::Logic& lg, const kc::OpenLoopStart& st) { rec = record_open_loop(lg, st, 1 << 18, true); };
  const kc::Result r = kc::run_case(fit, c);
  check(r.ok && r.fig.lock && r.fig.cal_done && r.fig.ls, "lin: the cold start locks and calibrates in ls");
  long nls = 0;
  for (char x : rec.ls) nls += x;
  check(rec.e.size() == (1u << 18) && nls == static_cast<long>(rec.e.size()), "lin: ls recorded at every edge");
  const LoopGain g = loop_gain_from_fit(fit.values, r.fig.band, r.fig.vc_lock_v, rec.word(), 250e6);
  const kc::Dac dac(fit, 0.05);
  SpectrumConfig sc;
  sc.nseg = 1 << 16;
  const CaseResult cr = spur_case(rec, g, dac, r.fig.trim, r.fig.vc_lock_v, pump_nominal(fit.values, r.fig.vc_lock_v), sc);
  std::printf("info: lin at 16.4: the record's pe0 %.2f ps, the closed loop's pe_mean %.2f ps; %s\n", cr.pe0_s * 1e12,
              r.fig.pe_mean_ps, cr.fig.describe().c_str());
  near(cr.pe0_s * 1e12, r.fig.pe_mean_ps, 10, "lin: the record's pe0 near the closed loop's mean phase error (ps)");
}

std::string fit_text_of(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}
std::string write_tmp(const std::string& name, const std::string& text) {
  const std::string p = "/tmp/test_spur_" + std::to_string(::getpid()) + "_" + name;
  std::ofstream(p) << text;
  return p;
}

void test_word_set() {
  using namespace kc::spur;
  const auto w = read_word_set(g_cases + "/spur_words.txt");
  check(w.size() >= 64, "the committed set has at least 64 words (" + std::to_string(w.size()) + ")");
  bool all_in = true;
  for (double x : w) all_in = all_in && x >= 12.8 && x <= 19.2;
  check(all_in, "every word within 12.8 .. 19.2");
  // the words, by their (NINT, FRAC)
  struct Need { const char* what; int nint, frac; };
  const Need need[] = {{"16.002", 16, 131}, {"16.998", 16, 65405}, {"13.001", 13, 66}, {"19.199", 19, 13042},
                       {"16.5", 16, 32768}, {"16.25", 16, 16384}, {"16.125", 16, 8192}, {"16 + 1/3", 16, 21845},
                       {"16.4", 16, 26214}};
  for (const auto& nd : need) {
    bool found = false;
    for (double x : w) {
      int ni = 0, fr = 0;
      kc::fcw_words(x, ni, fr);
      found = found || (ni == nd.nint && fr == nd.frac);
    }
    check(found, std::string("the set holds ") + nd.what + " (NINT " + std::to_string(nd.nint) + ", FRAC " +
                     std::to_string(nd.frac) + ")");
  }
  throws([&] { read_word_set(write_tmp("a.txt", "16.4\n16.x\n")); }, "line 2: '16.x' is not a number", "garbled word");
  throws([&] { read_word_set(write_tmp("b.txt", "19.3\n")); }, "outside 12.8..19.2", "word out of range");
  throws([&] { read_word_set(write_tmp("c.txt", "16\n")); }, "integer word", "integer word");
  throws([&] { read_word_set(write_tmp("d.txt", "16.4\n16.40000001\n")); }, "same word", "a word twice");
  throws([&] { read_word_set(write_tmp("e.txt", "# only a comment\n\n")); }, "no words", "empty list");
  throws([&] { read_word_set(write_tmp("f.txt", "16.4 16.5\n")); }, "more than one word", "two words on a line");
  throws([&] { read_word_set("/nonexistent/spur_words.txt"); }, "cannot open", "missing list");
  check(read_word_set(write_tmp("g.txt", "16.4 # the bench's word\n\n  13.001\n")).size() == 2, "comments and blanks");
}

void test_cases_and_worst() {
  using namespace kc::spur;
  CaseLine a;
  a.word = 16.002;
  a.nint = 16;
  a.frac = 131;
  a.mode = "mash";
  a.cancel = "on";
  a.pump = "3sigma";
  a.kind = "line";
  a.f_hz = 499725.3;
  a.dbc = -31.46;
  a.bound_dbc = -74.57;
  a.lines = 12;
  a.pe0_ps = 7.06;
  const CaseLine r = parse_case(format_case(a));
  check(r.word == a.word && r.frac == 131 && r.pump == "3sigma" && r.is_line() && r.dbc == -31.46 && r.f_hz == 499725.3,
        "case line: format and parse round trip (" + format_case(a) + ")");
  CaseLine b = a;
  b.word = 16.4;
  b.frac = 26214;
  b.pump = "nominal";
  b.kind = "bound";
  b.dbc = b.bound_dbc = -73.4;
  CaseLine c = a;  // a larger figure in the other mode: not this mode's worst
  c.mode = "sq";
  c.dbc = -20;
  for (int order = 0; order < 2; ++order) {
    const std::vector<CaseLine> v = order == 0 ? std::vector<CaseLine>{a, b, c} : std::vector<CaseLine>{c, b, a};
    const CaseLine w = worst_case(v, "mash", "on");
    check(w.word == 16.002 && w.is_line(), "worst: the larger of a line and a bound, order " + std::to_string(order));
    const CaseLine ws = worst_case(v, "sq", "on");
    check(ws.dbc == -20, "worst: per mode, order " + std::to_string(order));
  }
  // a bound larger than every line is the worst, said as a bound
  CaseLine big = b;
  big.dbc = big.bound_dbc = -10;
  const CaseLine wb = worst_case({a, big}, "mash", "on");
  check(!wb.is_line() && wb.dbc == -10, "worst: a bound larger than the lines is the worst, as a bound");
  // equal levels: the first
  CaseLine a2 = a;
  a2.word = 13.001;
  check(worst_case({a, a2}, "mash", "on").word == 16.002 && worst_case({a2, a}, "mash", "on").word == 13.001,
        "worst: equal levels, the first in order");
  throws([&] { worst_case({a}, "mash", "off"); }, "no case", "worst: none of that cancellation");
  throws([&] { parse_case("16.4 16 26214 mash on nominal line 1e5"); }, "garbled", "case: too few fields");
  throws([&] { parse_case(format_case(a) + " 7"); }, "garbled", "case: a field too many");
  CaseLine k = a;
  k.kind = "maybe";
  throws([&] { parse_case(format_case(k)); }, "neither line nor bound", "case: kind");
  CaseLine q = b;
  q.dbc = -50;  // a bound quoted as a level other than the bound
  throws([&] { parse_case(format_case(q)); }, "not its bound", "case: a bound quoted as something else");
  throws([&] { read_cases(write_tmp("h.txt", "frac_spur_dbc = -3\n")); }, "no spur_case", "cases: a file with none");
  // the printed worst: names and values
  const std::string path = write_tmp("i.txt", "");
  std::FILE* f = std::fopen(path.c_str(), "w");
  print_worst(f, {a, b, c});
  std::fclose(f);
  std::ifstream in(path);
  std::stringstream ss;
  ss << in.rdbuf();
  const std::string t = ss.str();
  check(t.find("frac_spur_dbc = -31.46\n") != std::string::npos, "printed: frac_spur_dbc");
  check(t.find("frac_spur_worst_word = 16.002\n") != std::string::npos, "printed: the worst word");
  check(t.find("frac_spur_worst_hz = 499725.3\n") != std::string::npos, "printed: its frequency");
  check(t.find("frac_spur_worst_pump = 1\n") != std::string::npos, "printed: its pump case (3-sigma)");
  check(t.find("frac_spur_is_line = 1\n") != std::string::npos, "printed: a line");
  check(t.find("frac_spur_sq_dbc = -20.00\n") != std::string::npos, "printed: the segmented quantizer's");
  check(t.find("frac_spur_off_dbc") == std::string::npos, "printed: no cancellation-off figure without its cases");
}

// The sign-off's set (benches/spurs/run.sh): long records' cases in place of short ones (replace_cases) and the words
// to run long next (select_long), known answers with unequal values in both orders, and the refusals.
void test_select_long() {
  using namespace kc::spur;
  auto mk = [](double word, int nint, int frac, const char* mode, const char* pump, const char* kind, double dbc) {
    CaseLine c;
    c.word = word;
    c.nint = nint;
    c.frac = frac;
    c.mode = mode;
    c.cancel = "on";
    c.pump = pump;
    c.kind = kind;
    c.f_hz = 2.5e6;
    c.dbc = dbc;
    c.bound_dbc = std::string(kind) == "bound" ? dbc : -66;
    c.lines = 3;
    return c;
  };
  // short records: 16.01 -30.1 (3sigma), 15.99 -30.9, 16.002 -31.5 (1.4 dB under), 16.4 a bound -65; nominal: 16.01
  // -45.8, 16.002 -47.0 (1.2 under), 15.99 -51; sq 3sigma: 16.01 -37.9, 16.002 -37.0 (the worst, 0.9 above)
  const std::vector<CaseLine> sh = {
      mk(16.01, 16, 655, "mash", "3sigma", "line", -30.1),  mk(16.01, 16, 655, "mash", "nominal", "line", -45.8),
      mk(16.4, 16, 26214, "mash", "3sigma", "bound", -65),  mk(16.4, 16, 26214, "mash", "nominal", "bound", -65),
      mk(15.99, 15, 64881, "mash", "3sigma", "line", -30.9), mk(15.99, 15, 64881, "mash", "nominal", "line", -51),
      mk(16.002, 16, 131, "mash", "3sigma", "line", -31.5), mk(16.002, 16, 131, "mash", "nominal", "line", -47.0),
      mk(16.01, 16, 655, "sq", "3sigma", "line", -37.9),     mk(16.002, 16, 131, "sq", "3sigma", "line", -37.0),
  };
  typedef std::vector<std::pair<int, int>> W;
  const W a = select_long(sh, {}, "mash", 1.0);
  check(a == W{{16, 655}, {15, 64881}}, "select: within 1 dB of each group's worst, in the set's order (got " +
                                             std::to_string(a.size()) + " words)");
  const W a2 = select_long(sh, {}, "mash", 1.5);
  check(a2 == W{{16, 655}, {15, 64881}, {16, 131}}, "select: a margin of 1.5 dB takes 16.002 (1.4 dB under) too");
  std::vector<CaseLine> rev(sh.rbegin(), sh.rend());
  const W ar = select_long(rev, {}, "mash", 1.0);
  check(ar == W{{15, 64881}, {16, 655}}, "select: the cases in reverse order pick the same words (in that order)");
  check(select_long(sh, {}, "sq", 1.0) == W{{16, 655}, {16, 131}}, "select: per mode (sq: both within 1 dB)");
  // long records of the two words: 16.01 -30.2 and 15.99 -30.95 (3sigma): nothing left within 1 dB of -30.2, and
  // the merge takes the long cases
  const std::vector<CaseLine> lg = {
      mk(16.01, 16, 655, "mash", "3sigma", "line", -30.2),  mk(16.01, 16, 655, "mash", "nominal", "line", -45.9),
      mk(15.99, 15, 64881, "mash", "3sigma", "line", -30.95), mk(15.99, 15, 64881, "mash", "nominal", "line", -51.1)};
  check(select_long(sh, lg, "mash", 1.0).empty(), "select: none left once the long records hold each group's worst");
  const auto m = replace_cases(sh, lg);
  check(m.size() == sh.size() && m[0].dbc == -30.2 && m[4].dbc == -30.95 && m[7].dbc == -47.0 && m[8].dbc == -37.9,
        "replace: the long cases in place of their short ones, the others kept, in order");
  check(worst_case(m, "mash", "on").dbc == -30.2, "replace: the worst is the long record's (-30.2, not the short -30.1)");
  // a long record that falls: the worst group level drops to -40 (a bound at 2^19 that was no line), so every word
  // within 1 dB of -40 that was not run long is picked next (16.4's -65 is not; the nominal group: 16.002 at -47.0
  // against the long -45.9 of 16.01, 1.1 under)
  std::vector<CaseLine> lg2 = lg;
  lg2[0].dbc = -40;
  lg2[2].dbc = -40;
  check(select_long(sh, lg2, "mash", 1.0) == W{{16, 131}},
        "select: a group whose long worst fell below the short cases picks those within the margin of it");
  // a short bound that lies above every line is picked, whatever its kind
  std::vector<CaseLine> sb;
  for (const auto& c : sh)
    if (c.pump == "3sigma") sb.push_back(c);
  sb[1].dbc = sb[1].bound_dbc = -29;  // 16.4's bound, 1.1 dB above 16.01's line
  check(select_long(sb, {}, "mash", 1.0) == W{{16, 26214}}, "select: a short bound above every line is picked");
  // refusals
  throws([&] { select_long(sh, {}, "mash", 0); }, "positive number", "select: a margin of 0 dB");
  throws([&] { select_long(sh, {}, "mash", -1); }, "positive number", "select: a negative margin");
  throws([&] { select_long({sh[8]}, {}, "mash", 1); }, "no short case of mode mash", "select: no case of the mode");
  throws([&] { replace_cases(sh, {mk(17.5, 17, 32768, "mash", "3sigma", "line", -50)}); }, "no short case",
         "replace: a long case of a word with no short one");
  throws([&] { replace_cases(sh, {lg[0], lg[0]}); }, "two long cases", "replace: the same long case twice");
  throws([&] { replace_cases({sh[0], sh[0]}, {}); }, "two short cases", "replace: the same short case twice");
  throws([&] { select_long(sh, {mk(17.5, 17, 32768, "mash", "3sigma", "line", -50)}, "mash", 1); }, "no short case",
         "select: a long case with no short one");
}

// The live logic on open loop after a cold start (fit_tt, word 16.4 and 16.002, both modes): the record's codes and
// csel agree with E (E/2 in the SQ mode), m's mean is the word, E stays within the mode's range ((-1, 1), (-2, 2)),
// w4 as the mode; a record one edge off is caught.
void test_live() {
  using namespace kc::spur;
  const kc::Fit fit = kc::read_fit(g_cases + "/fit_tt.txt");
  for (int run = 0; run < 4; ++run) {
    const double word = run % 2 == 0 ? 16.4 : 16.002;
    const bool sq = run >= 2;
    kc::RunConfig c;
    c.fcw = word;
    c.sq = sq;
    c.dac_mismatch = 0.05;
    c.progress = false;
    OpenLoopRecord rec;
    std::string err;
    c.at_end = [&](kc::Logic& lg, const kc::OpenLoopStart& st) {
      try {
        rec = record_open_loop(lg, st, 65536, true);
      } catch (const std::exception& e) {
        err = e.what();
      }
    };
    const kc::Result r = kc::run_case(fit, c);
    const std::string tag = " (word " + std::to_string(word) + (sq ? ", segmented quantizer)" : ", MASH 1-1)");
    check(r.ok && err.empty() && r.fig.lock && r.fig.cal_done, "cold start locked and calibrated, record made" + tag);
    check(rec.e.size() == 65536, "65536 periods recorded" + tag);
    check(rec.code_bad == 0 && rec.csel_bad == 0, "codes and csel agree with E: " + std::to_string(rec.code_bad) +
                                                     " codes, " + std::to_string(rec.csel_bad) + " csel" + tag);
    double sm = 0, emax = 0;
    for (int m : rec.m) sm += m;
    for (double e : rec.e) emax = std::max(emax, std::fabs(e));
    near(sm / rec.m.size(), rec.word(), 2.0 / rec.m.size(), "mean m is the word" + tag);
    check(emax < (sq ? 2 : 1), sq ? "|E| < 2 (the segmented quantizer's range)" + tag : "|E| < 1 (the MASH's range)" + tag);
    check(emax > (sq ? 1 : 0.5), "E reaches over half its range" + tag);
    long w4 = 0;
    for (char x : rec.w4) w4 += x;
    check(w4 == (sq ? static_cast<long>(rec.w4.size()) : 0), "w4 set on every edge in the SQ mode, on none in the MASH's" + tag);
    check(std::fabs(rec.e_offset * 65536 - std::round(rec.e_offset * 65536)) < 1e-9, "E's anchor a multiple of 2^-16" + tag);
  }
  // a record one edge off fails the check: the logic stepped one edge more than E was (codes of E[k+1] against E[k])
  {
    kc::RunConfig c;
    c.fcw = 16.4;
    c.progress = false;
    OpenLoopRecord rec;
    c.at_end = [&](kc::Logic& lg, const kc::OpenLoopStart& st) {
      if (st.rise_pending) lg.set_divo(true);
      lg.set_divo(false);
      lg.set_divo(true);  // one edge more
      lg.set_divo(false);
      kc::OpenLoopStart s2 = st;
      s2.rise_pending = s2.divo_high = false;
      rec = record_open_loop(lg, s2, 4096, true);
    };
    kc::run_case(fit, c);
    check(rec.code_bad + rec.csel_bad > 100, "a record one edge off is caught: " + std::to_string(rec.code_bad) +
                                                 " codes, " + std::to_string(rec.csel_bad) + " csel of 4096");
  }
}

// The open loop against the closed loop at 16.4 (fit_tt, 5% DAC mismatch, calibration on, nominal pump): the same
// 131072 periods and 32768-period segments as the noise run; the modulator path's phase variance (10 kHz .. 125
// MHz) and its spectrum by decade.
void test_open_vs_closed() {
  using namespace kc::spur;
  const kc::Fit fit = kc::read_fit(g_cases + "/fit_tt.txt");
  kc::RunConfig c;
  c.fcw = 16.4;
  c.dac_mismatch = 0.05;
  c.progress = false;
  kc::noise::NoiseRunConfig nc;
  nc.ideal_cal = false;
  const auto nr = kc::noise::noise_from_runs(fit, c, nc);
  OpenLoopRecord rec;
  kc::RunConfig co = c;
  co.at_end = [&](kc::Logic& lg, const kc::OpenLoopStart& st) { rec = record_open_loop(lg, st, 131072, true); };
  const kc::Result r = kc::run_case(fit, co);
  const LoopGain g = loop_gain_from_fit(fit.values, r.fig.band, r.fig.vc_lock_v, rec.word(), 250e6);
  const kc::Dac dac(fit, 0.05);
  SpectrumConfig sc;
  sc.nseg = 32768;
  const CaseResult cr = spur_case(rec, g, dac, r.fig.trim, r.fig.vc_lock_v, pump_nominal(fit.values, r.fig.vc_lock_v),
                                  sc, true);
  const double d_var = 10 * std::log10(cr.var_mod_rad2 / nr.budget.var_mod_on);
  std::printf("info: open against closed loop at 16.4: modulator phase variance %.4g against %.4g rad^2 (%+.2f dB)\n",
              cr.var_mod_rad2, nr.budget.var_mod_on, d_var);
  near(d_var, 0, 1.0, "open loop: the modulator path's phase variance within 1 dB of the closed loop's");
  // by decade: the mean L over the decade's bins (open loop) against the noise run's log grid (closed loop)
  for (double lo : {1e4, 1e5, 1e6, 1e7}) {
    double so = 0, sc2 = 0;
    int no = 0, nc2 = 0;
    for (std::size_t k = 0; k < cr.f_hz.size(); ++k)
      if (cr.f_hz[k] >= lo && cr.f_hz[k] < 10 * lo) { so += cr.s_phi[k] / 2; ++no; }
    for (std::size_t i = 0; i < nr.budget.f_hz.size(); ++i)
      if (nr.budget.f_hz[i] >= lo && nr.budget.f_hz[i] < 10 * lo) { sc2 += nr.budget.l_mod_on[i]; ++nc2; }
    if (!no || !nc2) continue;
    const double d = 10 * std::log10((so / no) / (sc2 / nc2));
    std::printf("info: decade from %.0e Hz: open %.2f, closed %.2f dBc/Hz (%+.2f dB)\n", lo, 10 * std::log10(so / no),
                10 * std::log10(sc2 / nc2), d);
    // below 10 MHz within 1 dB (the run's figures: -0.55, +0.11, -0.41 dB); above, the open loop lies 4.0 dB low (it
    // leaves out the split filter's halves, the pump's and DAC's currents at each half's voltage, and the loop's
    // answer to its own residual), 15 dB under the in-band level: within 5 dB there
    near(d, 0, lo < 1e7 ? 1.0 : 5.0, "open loop: the decade from " + std::to_string(lo) + " Hz against the closed loop's");
  }
}
// kcsim's spur flags: refusals exit 2 with the reason on stderr and nothing on stdout
int run_cmd(const std::string& args, std::string& out, std::string& err) {
  const std::string eo = "/tmp/test_spur_" + std::to_string(::getpid()) + "_cli.out", ee = eo + ".err";
  const int st = std::system((g_kcsim + " " + args + " > " + eo + " 2> " + ee).c_str());
  auto slurp = [](const std::string& p) { std::ifstream in(p); std::stringstream ss; ss << in.rdbuf(); return ss.str(); };
  out = slurp(eo);
  err = slurp(ee);
  std::remove(eo.c_str());
  std::remove(ee.c_str());
  return WIFEXITED(st) ? WEXITSTATUS(st) : -1;
}
void test_cli() {
  const std::string fit = " --fit " + g_cases + "/fit_tt.txt";
  const std::string set = write_tmp("cli_set.txt", "16.4\n");
  struct Case { std::string args, text; };
  const Case cases[] = {
      {fit + " --spur-set " + set + " --fcw 16.4", "runs its own cold starts"},
      {fit + " --spur-set " + set + " --spur-pump nominal,bogus", "unknown item 'bogus'"},
      {fit + " --spur-set " + set + " --spur-modes mash,", "an empty item"},
      {fit + " --spur-set " + set + " --spur-modes mash,lowspur", "unknown item 'lowspur'"},
      {fit + " --spur-set " + set + " --spur-ls-start none", "takes ls or plain"},
      {fit + " --spur-set " + set + " --spur-pump 3sigma", "needs its offset shift"},
      {fit + " --spur-set " + set + " --spur-segment 3000", "power of two"},
      {fit + " --spur-set " + set + " --spur-periods 70000 --spur-segment 131072", "shorter than one"},
      {fit + " --spur-set " + set + " --spur-part 2/2", "0 <= I < N"},
      {fit + " --spur-set " + write_tmp("cli_bad.txt", "16.4\n20.5\n"), "outside 12.8..19.2"},
      {fit + " --spur-periods 100000", "need --spur-set"},
      {" --spur-merge " + write_tmp("cli_m.txt", "spur_case = 16.4 16 26214 mash on nominal line 1e5\n"), "garbled"},
      {" --spur-merge " + set + " --spur-pump nominal", "takes no other --spur flag"},
      // the sign-off's set's selection (--spur-select) and the long records' merge (--spur-long)
      {" --spur-select " + set + " --spur-short " + set, "needs one mode"},
      {" --spur-select " + set + " --spur-modes mash,sq --spur-short " + set, "needs one mode"},
      {" --spur-select " + set + " --spur-modes mash", "needs --spur-short"},
      {" --spur-select " + set + " --spur-modes mash --spur-short " + set + " --spur-periods 524288", "no run's --spur flag"},
      {" --spur-select " + set + " --spur-modes mash --spur-short " + write_tmp("cli_s1.txt", "spur_case = 16.4 16 26214 mash on nominal line 1e6 -50.000 -70.000 2 0.1\n") +
           " --spur-margin-db 0", "positive number"},
      {" --spur-select " + set + " --spur-modes mash --spur-short " + write_tmp("cli_s2.txt", "spur_case = 16.01 16 655 mash on nominal line 1e6 -50.000 -70.000 2 0.1\n"),
       "not in the list"},
      {" --spur-select " + set + " --spur-modes mash --spur-short " + set, "no spur_case lines"},
      {" --spur-select " + set + " --spur-modes mash --spur-short ,", "an empty file name"},
      {" --spur-short " + set, "needs --spur-select"},
      {" --spur-margin-db 1", "needs --spur-select"},
      {" --spur-long " + set, "needs --spur-merge or --spur-select"},
      {" --spur-merge " + write_tmp("cli_m2.txt", "spur_case = 16.4 16 26214 mash on nominal line 1e6 -50.000 -70.000 2 0.1\n") +
           " --spur-long " + write_tmp("cli_l2.txt", "spur_case = 16.01 16 655 mash on nominal line 1e6 -40.000 -70.000 2 0.1\n"),
       "no short case"},
      // a fit of the spur subset ("# subset spur": no ring or pump/DAC noise keys) serves --spur-set only
      {" --fit " + write_tmp("cli_fit_spur.txt", "# subset spur\n" + fit_text_of(g_cases + "/fit_tt.txt")) + " --fcw 16.4",
       "spur subset"},
  };
  for (const auto& c : cases) {
    std::string out, err;
    const int rc = run_cmd(c.args, out, err);
    check(rc == 2 && out.empty() && err.find(c.text) != std::string::npos,
          "kcsim" + c.args + ": exit 2, '" + c.text + "' (exit " + std::to_string(rc) + ", " + err + ")");
  }
  // a merge of case lines prints the worst
  std::string out, err;
  const std::string cl = write_tmp("cli_ok.txt",
                                   "spur_case = 16.4 16 26214 mash on nominal bound 2e6 -73.000 -73.000 0 0.3\n"
                                   "spur_case = 16.002 16 131 mash on 3sigma line 499725.3 -31.460 -74.400 9 7.0\n");
  const int rc = run_cmd(" --spur-merge " + cl, out, err);
  check(rc == 0 && out.find("frac_spur_dbc = -31.46\n") != std::string::npos &&
            out.find("frac_spur_worst_word = 16.002\n") != std::string::npos,
        "kcsim --spur-merge: the worst of the files (" + out + err + ")");
  // --spur-long: the long case replaces the short one of its word (-31.46 at 16.002 -> -33.00: the worst is then
  // the other word's -32.5), and a long case above every short one is the worst
  const std::string cl2 = write_tmp("cli_ok2.txt",
                                    "spur_case = 16.4 16 26214 mash on nominal line 2e6 -32.500 -73.000 1 0.3\n"
                                    "spur_case = 16.002 16 131 mash on 3sigma line 499725.3 -31.460 -66.400 9 7.0\n");
  const std::string lo = write_tmp("cli_long.txt", "spur_case = 16.002 16 131 mash on 3sigma line 499725.3 -33.000 -72.900 9 7.0\n");
  const int rc2 = run_cmd(" --spur-merge " + cl2 + " --spur-long " + lo, out, err);
  check(rc2 == 0 && out.find("frac_spur_dbc = -32.50\n") != std::string::npos &&
            out.find("frac_spur_worst_word = 16.4\n") != std::string::npos && out.find("frac_spur_words = 2\n") != std::string::npos,
        "kcsim --spur-merge --spur-long: the long case in place of the short (" + out + err + ")");
  const std::string hi = write_tmp("cli_long2.txt", "spur_case = 16.002 16 131 mash on 3sigma line 499725.3 -30.000 -72.900 9 7.0\n");
  const int rc3 = run_cmd(" --spur-merge " + cl2 + " --spur-long " + hi, out, err);
  check(rc3 == 0 && out.find("frac_spur_dbc = -30.00\n") != std::string::npos &&
            out.find("frac_spur_worst_word = 16.002\n") != std::string::npos,
        "kcsim --spur-merge --spur-long: a long case above the short ones is the worst (" + out + err + ")");
  // --spur-select: the words as the list writes them (15.00390625, not 15.0039062), those within the margin
  const std::string wl = write_tmp("cli_words.txt", "# a list\n16.01\n15.00390625\n16.4\n");
  const std::string sc = write_tmp("cli_short.txt",
                                   "spur_case = 16.01 16 655 mash on 3sigma line 2499000 -30.500 -66.000 9 7.0\n"
                                   "spur_case = 15.0039062 15 256 mash on 3sigma line 976000 -30.000 -66.000 9 7.0\n"
                                   "spur_case = 16.4 16 26214 mash on 3sigma bound 2e6 -65.000 -65.000 0 0.3\n");
  const int rc4 = run_cmd(" --spur-select " + wl + " --spur-modes mash --spur-short " + sc, out, err);
  check(rc4 == 0 && out.find("\n16.01\n15.00390625\n") != std::string::npos && out.find("16.4") == std::string::npos &&
            out.find(": 2\n") != std::string::npos,
        "kcsim --spur-select: the two words within 1 dB, as the list writes them (" + out + err + ")");
  const int rc5 = run_cmd(" --spur-select " + wl + " --spur-modes mash --spur-short " + sc + " --spur-margin-db 0.4", out, err);
  check(rc5 == 0 && out.find("\n15.00390625\n") != std::string::npos && out.find("16.01") == std::string::npos,
        "kcsim --spur-select: a margin of 0.4 dB leaves 16.01 (0.5 dB under) out (" + out + err + ")");
}
}  // namespace

int main(int argc, char** argv) {
  for (int i = 1; i < argc; ++i) {
    const std::string a = argv[i];
    if (a == "--cases" && i + 1 < argc) g_cases = argv[++i];
    else if (a == "--kcsim" && i + 1 < argc) g_kcsim = argv[++i];
    else {
      std::fprintf(stderr, "usage: test_spur [--cases DIR] [--kcsim PATH]\n");
      return 2;
    }
  }
  const std::vector<std::pair<const char*, std::function<void()>>> tests = {
      {"Hann response", test_hann},        {"bound on a flat spectrum", test_bound_flat},
      {"lines through Welch", test_lines_welch}, {"garbled spectra", test_garbled},
      {"pump cases", test_pump_cases},     {"record to spectrum", test_record_path},
      {"word set", test_word_set},         {"case lines and the worst", test_cases_and_worst},
      {"live logic on open loop", test_live}, {"open against closed loop", test_open_vs_closed},
      {"kcsim's spur flags", test_cli},    {"the sign-off set's selection", test_select_long},
      {"the low-spur configuration's charge", test_lowspur}, {"lin on open loop", test_lowspur_live},
  };
  for (const auto& t : tests) {
    try {
      t.second();
    } catch (const std::exception& e) {
      check(false, std::string(t.first) + ": threw " + e.what());
    }
  }
  std::printf("%d passed, %d failed\n", g_pass, g_fail);
  return g_fail == 0 ? 0 : 1;
}
