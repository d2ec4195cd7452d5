// tests/model/test_noise.cpp: known-answer tests of the model's noise, jitter and spur code (model/noise.h,
// model/spur.h). Each answer is worked by hand in the test (closed forms), tight enough that a factor of 2
// (one-sided against two-sided spectra, 2 pi, L against S_phi, N, the duty of the pump) fails.
// Usage: test_noise [--cases DIR] (DIR holds noise_example.txt; default tests/cases/model).
// Last line: "N passed, M failed".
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

#include "linear.h"
#include "noise.h"
#include "noise_run.h"
#include "spur.h"

#include "checks.h"

using namespace kc::noise;

namespace {
using namespace kc_test;
constexpr double kPi = 3.14159265358979323846;

// The design's second-order core (docs/loop.md): Icp 100 uA, Kvco 6.9 GHz/V, N 16.4, R 750 Ohm, C1 170 pF.
LoopGain second_order(double td) {
  LoopGain g;
  g.icp_a = 100e-6;
  g.kvco_hz_v = 6.9e9;
  g.n = 16.4;
  g.fref_hz = 250e6;
  g.delay_s = td;
  g.lf.r_ohm = 750;
  g.lf.c1_f = 170e-12;
  return g;
}

// The model's loop at the design values (the split filter, its tap, the PFD's half-period delay).
LoopGain design_loop() {
  LoopGain g = second_order(2e-9);
  g.lf = equivalent_filter(1500, 85e-12, 5.3e-12, 20e3, 1e-12);
  return g;
}

NoiseFit plain_fit() {
  NoiseFit f;
  f.ring_pn_dbc_hz_1mhz = -80;
  f.ring_flicker_corner_hz = 0;
  f.ring_f_noise_ghz = 4.1;
  f.cp_in_a2_hz = 2e-23;
  f.cp_flicker_corner_hz = 0;
  f.dac_in_a2_hz = 1e-23;
  f.dac_flicker_corner_hz = 0;
  return f;
}

// MASH 1-1 at 16 + frac/65536 (two cascaded 16-bit accumulators, the logic's modulator): the divider's extra count y[k] = c1[k] + c2[k] - c2[k-1], and the divider edge's error in VCO periods
// E[k] = sum_{i<k} (y[i] - frac/65536) (late positive), within -1..+1.
std::vector<double> mash11(int frac, std::size_t n) {
  std::vector<double> e(n);
  long a1 = 0, a2 = 0, c2p = 0;
  double acc = 0;
  const double alpha = frac / 65536.0;
  for (std::size_t k = 0; k < n; ++k) {
    e[k] = acc;
    a1 += frac;
    const long c1 = a1 >> 16;
    a1 &= 0xffff;
    a2 += a1;
    const long c2 = a2 >> 16;
    a2 &= 0xffff;
    const long y = c1 + c2 - c2p;
    c2p = c2;
    acc += static_cast<double>(y) - alpha;
  }
  return e;
}

PeriodSeries series_from(const std::vector<double>& e, double tvco, double dac_gain, double t_off_s,
                         bool cancel) {
  // pe = E Tvco + a static offset (the loop's own phase is left out: the modulator sets |pe|); the DAC
  // code 63 |E| rounded with a uniform dither (the requantizer), sinking for E > 0, of charge
  // code * Icp Tvco / 63 * dac_gain (Icp = 100 uA)
  PeriodSeries s;
  s.tvco_s = tvco;
  std::mt19937_64 rng(7);
  std::uniform_real_distribution<double> u(-0.5, 0.5);
  for (double x : e) {
    s.pe_s.push_back(x * tvco + t_off_s);
    s.e.push_back(x);
    const double code = cancel ? std::floor(std::fabs(x) * 63 + 0.5 + u(rng)) : 0.0;
    const double c = std::min(63.0, std::max(0.0, code));
    s.dac_code.push_back(x >= 0 ? c : -c);
    s.q_dac_c.push_back(-(x >= 0 ? 1 : -1) * c * 100e-6 * tvco / 63 * dac_gain);
  }
  return s;
}

std::string g_cases = "tests/cases/model";
std::string g_tmp;  // a fresh folder for the files the tests write (mkdtemp)

// ---------------------------------------------------------------------------------------------------------
void test_integrator() {
  // flat L over [f1, f2]: jitter = sqrt(2 L B) / (2 pi f0), B = f2 - f1
  const double l = 1e-12, f0 = 4.1e9, f1 = 1e4, f2 = 125e6;
  const auto f = log_grid(f1, f2, 400);
  std::vector<double> s(f.size(), 2 * l);  // S_phi = 2 L
  const double want = std::sqrt(2 * l * (f2 - f1)) / (2 * kPi * f0);
  near_rel(jitter_s(integrate_powerlaw(f, s), f0), want, 1e-9, "flat phase noise: jitter = sqrt(2 L B)/(2 pi f0)");
  near(want * 1e12, 0.6137, 0.0005, "flat -120 dBc/Hz over 10 kHz..125 MHz at 4.1 GHz: 0.614 ps (by hand)");
  // 1/f^2 on a coarse grid: integral a/f^2 = a (1/f1 - 1/f2), exact for the power-law rule
  const auto fc = log_grid(f1, f2, 3);
  std::vector<double> s2;
  for (double x : fc) s2.push_back(1e-2 / (x * x));
  near_rel(integrate_powerlaw(fc, s2), 1e-2 * (1 / f1 - 1 / f2), 1e-9, "1/f^2 integral, 3 points a decade");
  // Welch bins: [f_k - b/2, f_k + b/2] cut to the band
  near_rel(integrate_bins({0, 10, 20, 30}, {5, 1, 1, 1}, 10, 10, 30), 1 * 20, 1e-12, "bins cut to the band");
  // FoM: 1 ps and 1 mW give -240 dB; 2 ps and 1 mW -233.98
  near(fom_db(1e-12, 1), -240, 1e-9, "FoM at 1 ps, 1 mW");
  near(fom_db(2e-12, 0.5), -240 + 20 * std::log10(2) - 10 * std::log10(2), 1e-9, "FoM at 2 ps, 0.5 mW");
}

void test_ring_source() {
  NoiseFit nf = plain_fit();
  near_rel(ring_free_ssb(nf, 4.1e9, 1e6), 1e-8, 1e-12, "ring at 1 MHz, f0 = f_noise: 10^(-80/10)");
  near_rel(ring_free_ssb(nf, 4.1e9, 2e6), 0.25e-8, 1e-12, "ring 1/f^2: a quarter at 2 MHz");
  near_rel(ring_free_ssb(nf, 8.2e9, 1e6), 4e-8, 1e-12, "ring at twice the frequency: (f0/f_noise)^2 = 4");
  nf.ring_flicker_corner_hz = 3e5;
  near_rel(ring_free_ssb(nf, 4.1e9, 3e5), 2 * 1e-8 / 0.09, 1e-12, "ring at its flicker corner: twice the 1/f^2 part");
  // through the loop: far above the bandwidth the ring passes (|1/(1+L)| -> 1), S = 2 L
  const LoopGain g = design_loop();
  nf.ring_flicker_corner_hz = 0;
  near_rel(s_ring(g, nf, 120e6), 2 * ring_free_ssb(nf, g.f0_hz(), 120e6), 0.02, "ring at 120 MHz: S = 2 L, the loop gone");
  check(s_ring(g, nf, 1e4) < 1e-3 * 2 * ring_free_ssb(nf, g.f0_hz(), 1e4), "ring at 10 kHz: suppressed by the loop");
}

void test_filter_source() {
  // with C1 a short (1 F) and no tap, R's noise reaches lf through R and C2: |T|^2 = 1 / (1 + (w R C2)^2);
  // at w R C2 = 1 half of 4 k T R; kT at 25 C: 4 k T * 750 Ohm = 1.2349e-17 V^2/Hz
  LoopFilter lf;
  lf.r_ohm = 750;
  lf.c1_f = 1;
  lf.c2_f = 10.6e-12;
  const double f = 1 / (2 * kPi * 750 * 10.6e-12);
  near_rel(filter_vc_psd(lf, 298.15, f), 0.5 * 1.2349e-17, 1e-3, "filter: half of 4kTR at w R C2 = 1");
  near_rel(filter_vc_psd(lf, 398.15, f), 0.5 * 1.2349e-17 * 398.15 / 298.15, 1e-3, "filter: kT at 125 C");
  // at low frequency the capacitive divider (C1 + Cc) / (C1 + C2 + Cc) on the design filter (the tap hangs on z)
  const LoopFilter d = equivalent_filter(1500, 85e-12, 5.3e-12, 20e3, 1e-12);
  const double kt4r = 4 * 1.380649e-23 * 298.15 * 750;
  near_rel(filter_vc_psd(d, 298.15, 1), kt4r * std::pow((170 + 2) / (170 + 10.6 + 2), 2), 0.01,
           "filter at 1 Hz: R's noise through (C1+Cc)/(C1+C2+Cc)");
  // the tap's resistor: 4 k T Rc through Cc into z, small against R's at mid band
  LoopFilter nt = d;
  nt.cc_f = 0;
  check(filter_vc_psd(d, 298.15, 5e6) < 1.1 * filter_vc_psd(nt, 298.15, 5e6), "filter: the tap adds little");
  // the tap's resistor alone: R almost 0 (lf and z one node), C2 ~ 0, C1 = Cc = 10 pF, Rc = 10 kOhm, at
  // w Rc Cc = 1: Ytap = (1 + j)/(2 Rc), jw C1 = j/Rc, v/e = Ytap/(Ytap + jw C1) = (1 + j)/(1 + 3j), |.|^2 = 0.2
  LoopFilter tp;
  tp.r_ohm = 1e-3;
  tp.c1_f = 10e-12;
  tp.c2_f = 1e-18;
  tp.rc_ohm = 10e3;
  tp.cc_f = 10e-12;
  near_rel(filter_vc_psd(tp, 298.15, 1 / (2 * kPi * 10e3 * 10e-12)), 4 * 1.380649e-23 * 298.15 * 10e3 * 0.2, 1e-3,
           "filter: the tap resistor's noise, 0.2 of 4kTRc at w Rc Cc = 1");
  // through the ring: S = (Kvco / f)^2 S_vc |1/(1+L)|^2; with no loop gain |1/(1+L)| = 1
  LoopGain g = second_order(0);
  g.icp_a = 1e-15;
  g.lf = lf;
  near_rel(s_filter(g, 298.15, f), std::pow(6.9e9 / f, 2) * 0.5 * 1.2349e-17, 1e-3, "filter to phase: (Kvco/f)^2 S_vc");
  near(corner_temp_k("ss"), 398.15, 1e-9, "ss at 125 C");
  near(corner_temp_k("ff"), 233.15, 1e-9, "ff at -40 C");
  throws([] { corner_temp_k("xx"); }, "unknown corner 'xx'", "unknown corner");
}

void test_current_sources() {
  // in-band (|G| -> 1 at 10 kHz for a 5 MHz loop): S = (2 pi N / Icp)^2 * in2 * (2 tr + |pe|) * fref
  const LoopGain g = second_order(0);
  NoiseFit nf = plain_fit();
  PumpParams p;
  p.iup_a = p.idn_a = 100e-6;
  p.t_reset_s = 91e-12;
  const double si = pump_si(nf, p, 50e-12, 0, 250e6, 1e4);
  near_rel(si, 2e-23 * (2 * 91e-12 + 50e-12) * 250e6, 1e-12, "pump: both legs over the reset, one over |pe|");
  const double k = 2 * kPi * 16.4 / 100e-6;
  near_rel(s_current(g, si, 1e4), k * k * si, 1e-3, "pump in band: (2 pi N / Icp)^2 S_i");
  // by hand: S_i = 2e-23 * 232 ps * 250 MHz = 1.16e-24 A^2/Hz, (2 pi 16.4 / 100 uA)^2 = 1.062e12, L = S/2
  near(10 * std::log10(s_current(g, si, 1e4) / 2), -122.10, 0.02, "pump in band: -122.1 dBc/Hz by hand");
  // the flicker part with each leg's duty squared: up on 141 ps, down 91 ps a 4 ns period
  nf.cp_flicker_corner_hz = 2e6;
  const double du = 141e-12 * 250e6, dd = 91e-12 * 250e6;
  near_rel(pump_si(nf, p, 50e-12, 0, 250e6, 2e6), 2e-23 * (du + dd + du * du + dd * dd), 1e-12,
           "pump at its flicker corner: white with d, flicker with d^2 a leg");
  near_rel(pump_si(nf, p, 25e-12, 25e-12, 250e6, 1e4) - pump_si(nf, p, 25e-12, 25e-12, 250e6, 2e4),
           2e-23 * 2 * std::pow(116e-12 * 250e6, 2) * (200 - 100), 1e-9, "pump flicker: 1/f with both legs' d^2");
  // a white gate of duty d: the Welch PSD of a gated white sequence (one sample a gate period) is d * S,
  // of a slow one d^2 * S (a numeric check of the two rules on an 8-sample gate, duty 1/8)
  {
    std::mt19937_64 rng(17);
    std::normal_distribution<double> gn(0, 1);
    const int m = 8;
    std::vector<double> w(4 * 65536), sl(4 * 65536);
    double slow = 0;
    for (std::size_t i = 0; i < w.size(); ++i) {
      const double gate = (i % m == 0) ? 1.0 : 0.0;
      w[i] = gate * gn(rng);
      if (i % 4096 == 0) slow = gn(rng);  // slow: held over 4096 samples
      sl[i] = gate * slow;
    }
    const Welch ww = welch(w, 1.0, 32768), ws = welch(sl, 1.0, 32768);
    double mw = 0;
    for (std::size_t i = 1; i + 1 < ww.psd.size(); ++i) mw += ww.psd[i];
    mw /= static_cast<double>(ww.psd.size() - 2);
    near(10 * std::log10(mw / (2.0 / m)), 0, 0.2, "gated white noise: d * S (one-sided 2 d)");
    // the slow noise's low-frequency power: with the gate, d^2 = 1/64 of the ungated sequence's
    std::vector<double> un(sl.size());
    for (std::size_t i = 0; i < un.size(); ++i) un[i] = sl[i - i % 4096];  // the held value, ungated
    const Welch wu = welch(un, 1.0, 32768);
    const double f_top = 1.0 / 4096 / 4;
    const double low_g = integrate_bins(ws.f_hz, ws.psd, ws.bin_hz, 0, f_top);
    const double low_u = integrate_bins(wu.f_hz, wu.psd, wu.bin_hz, 0, f_top);
    near(10 * std::log10(low_g / low_u), 10 * std::log10(1.0 / (m * m)), 0.5, "gated slow noise: d^2 * S");
  }
  // DAC: 2 Tvco a period (its pulse, given as a length), |code|/63 of full scale (white); flicker with each side's
  // duty squared
  near_rel(dac_si(nf, 21, 0, 63, 2 * 243.9e-12, 250e6, 1e4), 1e-23 * 2 * 243.9e-12 * 250e6 / 3, 1e-12,
           "DAC: 2 Tvco fref times a third of full scale");
  nf.dac_flicker_corner_hz = 1e6;
  const double dk = 2 * 243.9e-12 * 250e6 * 10.5 / 63;
  near_rel(dac_si(nf, 10.5, 10.5, 63, 2 * 243.9e-12, 250e6, 1e6), 1e-23 * (2 * dk + 2 * dk * dk), 1e-12,
           "DAC at its flicker corner: both sides, d and d^2");
}

void test_loop() {
  // hand-solved second order: L = -a (1 + j w tau) / w^2, a = Icp Kvco / (N C), tau = R C;
  // |L| = 1 at w^2 = (a^2 tau^2 + sqrt(a^4 tau^4 + 4 a^2)) / 2; phase margin = atan(w tau)
  const double a = 100e-6 * 6.9e9 / (16.4 * 170e-12), tau = 750 * 170e-12;
  const double w2 = (a * a * tau * tau + std::sqrt(std::pow(a * tau, 4) + 4 * a * a)) / 2, wc = std::sqrt(w2);
  const Crossing c = unity_crossing(second_order(0));
  near_rel(c.bandwidth_hz, wc / (2 * kPi), 1e-6, "second order: unity crossing");
  near(c.phase_margin_deg, std::atan(wc * tau) * 180 / kPi, 1e-4, "second order: phase margin atan(wc tau)");
  near(c.bandwidth_hz / 1e6, 5.168, 0.002, "second order: 5.17 MHz by hand");
  // a pure delay leaves |L| and takes 360 fc Td off the margin
  const Crossing d = unity_crossing(second_order(2e-9));
  near_rel(d.bandwidth_hz, c.bandwidth_hz, 1e-6, "delay: the crossing stays");
  near(d.phase_margin_deg, c.phase_margin_deg - 360 * c.bandwidth_hz * 2e-9, 1e-4, "delay: 360 fc Td off the margin");
  // transfers: G + 1/(1+L) = 1
  const LoopGain g = design_loop();
  for (double f : {1e5, 5e6, 1e8}) {
    const auto s = lowpass(g, f) + highpass(g, f);
    near(std::abs(s - std::complex<double>(1, 0)), 0, 1e-12, "G + (1 - G) = 1 at " + std::to_string(f));
  }
  // the split filter seen as one: R = Rz/2, C = 2 Ch; Z at DC-ish ~ 1/(j w (C1+C2+Cc))
  const LoopFilter lf = equivalent_filter(1500, 85e-12, 5.3e-12, 20e3, 1e-12);
  near(lf.r_ohm, 750, 1e-9, "R = Rz/2");
  near(lf.c1_f * 1e12, 170, 1e-9, "C1 = 2 C1h");
  near(lf.c2_f * 1e12, 10.6, 1e-9, "C2 = 2 C2h");
  near(std::abs(filter_z(lf, 100)), 1 / (2 * kPi * 100 * 182.6e-12), 1e-3 / (2 * kPi * 100 * 182.6e-12),
       "Z at 100 Hz: all capacitance");
  // far above every corner Z -> 1/(j w C2)
  near_rel(std::abs(filter_z(lf, 5e9)), 1 / (2 * kPi * 5e9 * 10.6e-12), 0.01, "Z at 5 GHz: C2 alone");
  // the design loop: docs/loop.md's 5 MHz and about 59 degrees (design values; a band check, not exact)
  const Crossing cd = unity_crossing(g);
  check(cd.bandwidth_hz > 4e6 && cd.bandwidth_hz < 6e6, "design loop near 5 MHz");
  check(cd.phase_margin_deg > 50 && cd.phase_margin_deg < 65, "design loop margin near 59 degrees");
  // agreement with the model's own linear loop (model/linear.h) on the same values
  kc::LinearLoop ll;
  ll.icp = 100e-6;
  ll.kvco = 6.9e9;
  ll.n = 16.4;
  ll.td = 2e-9;
  ll.rz = 1500;
  ll.c1 = 85e-12;
  ll.c2 = 5.3e-12;
  ll.rc = 20e3;
  ll.cc = 1e-12;
  for (double f : {1e5, 3e6, 2e7, 1e8})
    near(std::abs(ll.open_loop(f) - open_loop(g, f)) / std::abs(open_loop(g, f)), 0, 1e-9,
         "same L(f) as model/linear.h at " + std::to_string(f));
  near_rel(ll.bandwidth_hz(), cd.bandwidth_hz, 1e-6, "same bandwidth as model/linear.h");
  near(ll.phase_margin_deg(), cd.phase_margin_deg, 1e-3, "same phase margin as model/linear.h");
  throws([] {
    LoopGain z = second_order(0);
    z.icp_a = 0;
    unity_crossing(z);
  }, "must be positive", "loop with no pump current");
  throws([] {
    LoopGain z = second_order(0);
    z.icp_a = 1e-12;
    unity_crossing(z);
  }, "below 1 already at 1 kHz", "loop with no gain");
}

void test_welch_sine() {
  // a phase tone A sin(2 pi f t): mean square A^2/2, sidebands 20 log10(A/2) dBc; off-bin on purpose
  const double fs = 250e6, nseg = 32768;
  const std::size_t n = 5 * 32768;
  for (int order = 0; order < 2; ++order) {
    const double fa = 3.3e6, fb = 17.77e6;
    const double aa = order == 0 ? 1e-3 : 3e-4, ab = order == 0 ? 3e-4 : 1e-3;  // the larger first, then second
    std::vector<double> x(n);
    std::mt19937_64 rng(3);
    std::normal_distribution<double> gn(0, 1e-6);
    for (std::size_t k = 0; k < n; ++k)
      x[k] = aa * std::sin(2 * kPi * fa * k / fs + 0.3) + ab * std::sin(2 * kPi * fb * k / fs + 1.1) + gn(rng);
    const Welch w = welch(x, fs, static_cast<std::size_t>(nseg), 0.5);
    near(w.bin_hz, fs / nseg, 1e-9, "Welch bin fs/nseg");
    check(w.bin_hz <= 1e4, "Welch bin resolves 10 kHz");
    near(static_cast<double>(w.segments), 9, 0, "Welch: 9 half-overlapped segments in 5 lengths");
    const auto lines = find_spurs(w.f_hz, w.psd, w.bin_hz);
    check(lines.size() >= 2, "two lines found");
    if (lines.size() < 2) continue;
    const double big = std::max(aa, ab), fbig = aa > ab ? fa : fb, small = std::min(aa, ab), fsmall = aa > ab ? fb : fa;
    const std::string tag = order == 0 ? " (larger at the lower frequency)" : " (larger at the higher frequency)";
    near(lines[0].f_hz, fbig, w.bin_hz, "largest line's frequency within a bin" + tag);
    near(lines[0].dbc, 20 * std::log10(big / 2), 0.5, "largest line 20 log10(A/2) dBc within 0.5 dB" + tag);
    near(lines[1].f_hz, fsmall, w.bin_hz, "second line's frequency" + tag);
    near(lines[1].dbc, 20 * std::log10(small / 2), 0.5, "second line's level" + tag);
    near_rel(lines[0].power_rad2, big * big / 2, 0.02, "line power A^2/2" + tag);
  }
  // no line in white noise: the bound is reported instead
  std::vector<double> x(2 * 32768);
  std::mt19937_64 rng(5);
  std::normal_distribution<double> gn(0, 1);
  for (double& v : x) v = gn(rng);
  const Welch w = welch(x, fs, 32768, 0.5);
  SpurSearch how;
  how.threshold_db = 13;
  check(find_spurs(w.f_hz, w.psd, w.bin_hz, how).empty(), "no line in white noise at 13 dB over the floor");
}

void test_welch_white() {
  // white noise of variance s2: one-sided level 2 s2 / fs; Parseval: the bins sum to s2
  const double fs = 250e6, s2 = 4e-6;
  std::vector<double> x(9 * 16384);
  std::mt19937_64 rng(11);
  std::normal_distribution<double> gn(0, std::sqrt(s2));
  for (double& v : x) v = gn(rng);
  const Welch w = welch(x, fs, 32768, 0.5);
  double mean = 0;
  for (std::size_t k = 1; k + 1 < w.psd.size(); ++k) mean += w.psd[k];
  mean /= static_cast<double>(w.psd.size() - 2);
  near(10 * std::log10(mean / (2 * s2 / fs)), 0, 1.0, "white noise: level 2 s2/fs within 1 dB");
  near(10 * std::log10(mean / (2 * s2 / fs)), 0, 0.1, "white noise: level within 0.1 dB (many bins)");
  near_rel(integrate_bins(w.f_hz, w.psd, w.bin_hz, 0, fs / 2), s2, 0.02, "white noise: Parseval");
  // half the band holds half the variance
  near_rel(integrate_bins(w.f_hz, w.psd, w.bin_hz, 0, fs / 4), s2 / 2, 0.03, "white noise: half the band");
  throws([&] { welch(std::vector<double>(1000, 0.0), fs, 32768); }, "fewer than one segment", "short sequence");
  throws([&] { welch(x, fs, 30000); }, "not a power of two", "segment not a power of two");
  auto y = x;
  y[17] = std::nan("");
  throws([&] { welch(y, fs, 32768); }, "sample 17 is not finite", "NaN sample");
  check(welch_segment_for(250e6, 1e4) == 32768, "segment for 10 kHz at 250 MHz: 32768");
}

void test_modulator_path() {
  // E = u[k] - u[k-1] (u uniform on 0..1, white): S_E one-sided = 2 (1/12) 4 sin^2(pi f/fs) / fs per Hz,
  // t_eq = E Tvco (Iup = Idn = Icp, no DAC): S_phi = (2 pi f0)^2 Tvco^2 S_E |G|^2
  const LoopGain g = design_loop();
  const double fs = g.fref_hz, tvco = 1 / g.f0_hz();
  const std::size_t n = 9 * 16384;
  std::vector<double> e(n);
  std::mt19937_64 rng(13);
  std::uniform_real_distribution<double> u(0, 1);
  double prev = u(rng);
  for (double& x : e) {
    const double v = u(rng);
    x = v - prev;
    prev = v;
  }
  NoiseInputs in;
  in.loop = g;
  in.fit = plain_fit();
  in.pump.iup_a = in.pump.idn_a = 100e-6;
  in.pump.t_reset_s = 91e-12;
  in.off = series_from(e, tvco, 1.0, 0, false);
  in.on = series_from(e, tvco, 0.95, 0, true);  // a DAC 5% short of the pump
  // cancellation on: the DAC's charge exactly 0.95 of the pump's (no rounding)
  for (std::size_t k = 0; k < n; ++k) in.on.q_dac_c[k] = -0.95 * 100e-6 * e[k] * tvco;
  const Budget b = noise_budget(in);
  const auto fg = log_grid(1e4, 125e6, 400);
  std::vector<double> sw;
  for (double f : fg) {
    const double sin2 = std::pow(std::sin(kPi * f / fs), 2);
    sw.push_back(std::pow(2 * kPi * g.f0_hz() * tvco, 2) * 2 * (1.0 / 12) * 4 * sin2 / fs * std::norm(lowpass(g, f)));
  }
  const double want = integrate_powerlaw(fg, sw);
  near_rel(b.var_mod_off, want, 0.04, "modulator off: variance of the shaped white error through G");
  near(b.cancel_gain_modulator_db, 20 * std::log10(1 / 0.05), 0.05, "5% DAC shortfall: 26.0 dB less modulator jitter");
  near_rel(b.jitter_modulator_on_ps, 0.05 * b.jitter_modulator_off_ps, 1e-3, "on = 0.05 off");
  // the DAC idle when off: the off total has no DAC noise; the on total all four
  near_rel(b.jitter_ps * b.jitter_ps,
           std::pow(b.jitter_ring_ps, 2) + std::pow(b.jitter_filter_ps, 2) + std::pow(b.jitter_pump_ps, 2) +
               std::pow(b.jitter_dac_ps, 2) + std::pow(b.jitter_modulator_on_ps, 2),
           1e-9, "jitter on: root sum of squares of the five");
  near_rel(b.jitter_off_ps * b.jitter_off_ps,
           std::pow(b.jitter_ring_ps, 2) + std::pow(b.jitter_filter_ps, 2) + b.var_pump_off * std::pow(1e12 / (2 * kPi * g.f0_hz()), 2) +
               std::pow(b.jitter_modulator_off_ps, 2),
           1e-9, "jitter off: no DAC noise");
  near(b.cancel_gain_db, 20 * std::log10(b.jitter_off_ps / b.jitter_ps), 1e-9, "cancel_gain_db = 20 log10(off/on)");
  check(b.welch.find("32768-sample") != std::string::npos && b.welch.find("50% overlap") != std::string::npos,
        "Welch's description names its length and overlap: " + b.welch);
  // q_err by the pump's sides: E > 0 with Iup, E < 0 with Idn
  PumpParams p;
  p.iup_a = 110e-6;
  p.idn_a = 90e-6;
  PeriodSeries s;
  s.tvco_s = 1e-10;
  s.e = {0.5, -0.5};
  s.q_dac_c = {-1e-15, 2e-15};
  const auto q = modulator_charge(s, p);
  near(q[0], 110e-6 * 0.5 * 1e-10 - 1e-15, 1e-24, "q_err with Iup for a late edge");
  near(q[1], -90e-6 * 0.5 * 1e-10 + 2e-15, 1e-24, "q_err with Idn for an early edge");
  // with the run's pump charge: q_pump + q_dac - Icp (pe - E Tvco), Icp = (110 + 90)/2 uA
  s.pe_s = {0.5e-10 + 3e-12, -0.5e-10 - 2e-12};
  s.q_pump_c = {6e-15, -4e-15};
  const auto r = modulator_charge(s, p);
  near(r[0], 6e-15 - 1e-15 - 100e-6 * 3e-12, 1e-24, "q_err from the run's pump charge, late edge");
  near(r[1], -4e-15 + 2e-15 + 100e-6 * 2e-12, 1e-24, "q_err from the run's pump charge, early edge");
  s.q_pump_c = {6e-15};
  throws([&] { modulator_charge(s, p); }, "differ in length", "pump charge of the wrong length");
}

void test_missing_and_nan() {
  const LoopGain g = design_loop();
  const double tvco = 1 / g.f0_hz();
  const auto e = mash11(26214, 40000);
  NoiseInputs in;
  in.loop = g;
  in.fit = plain_fit();
  in.pump.iup_a = in.pump.idn_a = 100e-6;
  in.pump.t_reset_s = 91e-12;
  in.on = series_from(e, tvco, 1.0, 0, true);
  in.off = series_from(e, tvco, 1.0, 0, false);
  {
    NoiseInputs x = in;
    x.off = PeriodSeries{};
    throws([&] { noise_budget(x); }, "source 'modulator_off' is missing", "no cancellation-off run");
  }
  {
    NoiseInputs x = in;
    x.fit.cp_in_a2_hz = std::nan("");
    throws([&] { noise_budget(x); }, "source 'pump' PSD is NaN", "NaN pump noise");
  }
  {
    NoiseInputs x = in;
    x.fit.ring_pn_dbc_hz_1mhz = std::nan("");
    throws([&] { noise_budget(x); }, "source 'ring' PSD is NaN", "NaN ring noise");
  }
  {
    NoiseInputs x = in;
    x.fit = NoiseFit{};
    throws([&] { noise_budget(x); }, "source 'ring' is missing", "no noise fit at all");
  }
  {
    NoiseInputs x = in;
    x.on.e[123] = std::nan("");
    x.on.q_err_c.clear();
    throws([&] { noise_budget(x); }, "charge error 123 is not finite", "NaN modulator error");
  }
  {
    NoiseInputs x = in;
    x.on.e.resize(20000);
    x.on.q_dac_c.resize(20000);
    x.on.pe_s.resize(20000);
    throws([&] { noise_budget(x); }, "fewer than one 32768-period Welch segment", "run too short for 10 kHz");
  }
  // the fit reader: a missing key and a garbled line
  FitMap fm = read_fit_file(g_cases + "/noise_example.txt");
  check(noise_fit_from(fm).fixture, "the example's '# fixture' line marks it a fixture");
  fm.erase("cp_in_a2_hz");
  throws([&] { noise_fit_from(fm); }, "missing key 'cp_in_a2_hz'", "fit without the pump's noise");
  const std::string bad = g_tmp + "/bad_fit.txt";
  {
    std::ofstream o(bad);
    o << "ring_pn_dbc_hz_1mhz = -80\ncp_in_a2_hz = 2e-23x\n";
  }
  throws([&] { read_fit_file(bad); }, "bad number \"2e-23x\"", "garbled number in the fit");
  {
    std::ofstream o(bad);
    o << "ring_pn_dbc_hz_1mhz -80\n";
  }
  throws([&] { read_fit_file(bad); }, "no '='", "line without '='");
  throws([&] { read_fit_file(g_tmp + "/none.txt"); }, "cannot read", "no fit file");
  FitMap pos = read_fit_file(g_cases + "/noise_example.txt");
  pos["ring_pn_dbc_hz_1mhz"] = {10};
  throws([&] { noise_fit_from(pos); }, "must be negative", "ring noise in the wrong sign");
  throws([&] { find_spurs({1, 2}, {1, std::nan("")}, 1); }, "not finite", "NaN spectrum in the line search");
  throws([&] { integrate_powerlaw({1, 2, 3}, {1, std::nan(""), 1}); }, "not finite", "NaN in the integrator");
}

// The tables' margin (model/noise.h kTableMarginV): within 5 mV of an end the end's straight line (the slope
// there), further out a failure naming the table; both ends, a voltage inside and outside in each order.
void test_table_margin() {
  const FitMap fm = read_fit_file(g_cases + "/fit_tt.txt");
  const double lo = fm.at("ring_vc_v").front(), hi = fm.at("ring_vc_v").back();
  const LoopGain a = loop_gain_from_fit(fm, 7, lo, 16.4, 250e6), b = loop_gain_from_fit(fm, 7, lo - 0.002, 16.4, 250e6);
  near_rel(b.kvco_hz_v, a.kvco_hz_v, 1e-12, "table margin: 2 mV below the ring's table, the end's slope");
  const LoopGain c = loop_gain_from_fit(fm, 7, hi, 16.4, 250e6), d = loop_gain_from_fit(fm, 7, hi + 0.004, 16.4, 250e6);
  near_rel(d.kvco_hz_v, c.kvco_hz_v, 1e-12, "table margin: 4 mV above the ring's table, the end's slope");
  check(std::fabs(a.kvco_hz_v - c.kvco_hz_v) > 1e-3 * a.kvco_hz_v, "table margin: the two ends' slopes differ (a real table)");
  throws([&] { loop_gain_from_fit(fm, 7, lo - 0.006, 16.4, 250e6); }, "outside the ring's table", "6 mV below the ring's table");
  throws([&] { loop_gain_from_fit(fm, 7, hi + 0.006, 16.4, 250e6); }, "outside the ring's table", "6 mV above the ring's table");
  const double plo = fm.at("cp_vc_v").front();
  near_rel(pump_from_fit(fm, plo - 0.003).iup_a, 1e-6 * fm.at("cp_iup_ua").front() - 0.003 * 1e-6 *
           (fm.at("cp_iup_ua")[1] - fm.at("cp_iup_ua")[0]) / (fm.at("cp_vc_v")[1] - plo), 1e-9,
           "table margin: the pump 3 mV below its table, on the end's straight line");
  throws([&] { pump_from_fit(fm, plo - 0.02); }, "outside the pump's table", "20 mV below the pump's table");
}

void test_ref_spur() {
  // pe = 0, no DAC: the reset overlap's mismatch dI over tr: c1 = (2/T) dI |sin(w tr/2)/(w/2)|
  const double fref = 250e6, w = 2 * kPi * fref, tr = 100e-12, di = 1e-6, z = 100, kv = 7e9;
  const std::vector<double> pe(10, 0.0);
  const RefSpur r = ref_spur(pe, {}, 100e-6 + di, 100e-6, tr, 243.9e-12, fref, z, kv);
  const double c1 = 2 * fref * di * std::fabs(std::sin(w * tr / 2) / (w / 2));
  near_rel(r.c1_a, c1, 1e-9, "ref spur: reset-overlap mismatch fundamental");
  near(r.dbc, 20 * std::log10(kv * z * c1 / (2 * fref)), 1e-9, "ref spur: 20 log10(Kvco V1 / (2 fref))");
  near(r.dbc, -83.10, 0.02, "ref spur: -83.1 dBc by hand");
  // a DAC pulse of charge Q over 2 Tvco from the divider edge, matched pump (no mismatch), pe = 0
  const double q = 10e-15, tv = 243.9e-12;
  const RefSpur d = ref_spur(pe, std::vector<double>(10, q), 100e-6, 100e-6, tr, tv, fref, z, kv);
  near_rel(d.c1_a, 2 * fref * q * std::fabs(std::sin(w * tv) / (w * tv)), 1e-9, "ref spur: DAC pulse fundamental");
  // equal and opposite pulses at the same place cancel; a late divider's up pulse and a DAC sink do not
  const RefSpur m = ref_spur({50e-12, -50e-12}, {}, 100e-6, 100e-6, tr, tv, fref, z, kv);
  check(m.c1_a < 0.2 * 2 * fref * 100e-6 * 50e-12, "ref spur: +-50 ps alternate: much less than one-sided");
}

// The low-spur configuration's pump duty and reference spur: the down leg held on for W (PeriodSeries::ls_dn_s)
void test_lowspur_pump() {
  NoiseFit nf = plain_fit();
  PeriodSeries s;
  s.pe_s = {100e-12, -50e-12};
  const double tr = 50e-12;
  auto t0 = pump_on_times(s, tr);
  near(t0.first, 100e-12, 1e-24, "pump times, plain: up tr + pe+ (150, 50 ps)");
  near(t0.second, 75e-12, 1e-24, "pump times, plain: down tr + pe- (50, 100 ps)");
  PumpParams p;
  p.iup_a = p.idn_a = 100e-6;
  p.t_reset_s = tr;
  nf.cp_flicker_corner_hz = 1e6;
  near_rel(pump_si_on(nf, t0.first, t0.second, 250e6, 3e5), pump_si(nf, p, 50e-12, 25e-12, 250e6, 3e5), 1e-12,
           "pump_si_on with the plain times is pump_si");
  s.ls_dn_s = 500e-12;
  auto t1 = pump_on_times(s, tr);
  near(t1.first, 100e-12, 1e-24, "pump times, ls: up unchanged");
  near(t1.second, 500e-12, 1e-24, "pump times, ls: down held for W at both edges (max(tr + pe-, W))");
  s.pe_s = {-600e-12};
  near(pump_on_times(s, tr).second, 650e-12, 1e-24, "pump times, ls: down tr - pe past W");
  // white in band with the duties: ls's down duty W fref in place of tr fref
  nf.cp_flicker_corner_hz = 0;
  near_rel(pump_si_on(nf, 100e-12, 500e-12, 250e6, 1e4), 2e-23 * (600e-12 * 250e6), 1e-12, "pump white: (d_up + d_dn) in2");
  s.ls_dn_s = -1e-12;
  throws([&] { pump_on_times(s, tr); }, "held dn length", "a negative held dn fails");
  // the reference spur: tr = 0, pe = 0: no up pulse, a down pulse of W alone: c1 = 2 fref I 2 |sin(w W / 2)| / w
  const double fref = 250e6, w = 2 * kPi * fref, W = 487.8e-12, z = 100, kv = 7e9;
  const RefSpur r = ref_spur(std::vector<double>(8, 0.0), {}, 100e-6, 100e-6, 0, 243.9e-12, fref, z, kv, W);
  near_rel(r.c1_a, 2 * fref * 100e-6 * 2 * std::fabs(std::sin(w * W / 2)) / w, 1e-9, "ref spur, ls: the held down pulse");
  const RefSpur r0 = ref_spur(std::vector<double>(8, 30e-12), {}, 100e-6, 101e-6, 40e-12, 243.9e-12, fref, z, kv);
  const RefSpur r1 = ref_spur(std::vector<double>(8, 30e-12), {}, 100e-6, 101e-6, 40e-12, 243.9e-12, fref, z, kv, 40e-12);
  near_rel(r1.c1_a, r0.c1_a, 1e-12, "ref spur, ls with W = tr: the plain figure");
}

void test_series() {
  // the settled periods: lock (and cal_done) must hold from there to the end; a drop restarts the count
  kc::Series s;
  const int lock[] = {0, 1, 1, 0, 1, 1, 1, 1};
  const int cal[] = {0, 0, 0, 0, 0, 1, 1, 1};
  for (int k = 0; k < 8; ++k) {
    s.t_ref.push_back(k * 4e-9);
    s.pe.push_back(k == 0 ? std::nan("") : 10e-12 * k);
    s.E.push_back(0.1 * k);
    s.code.push_back(k % 2 ? 6 : -6);
    s.q_pump.push_back(0);
    s.q_dac.push_back(-1e-15 * k);
    s.vc.push_back(0.35);
    s.vd.push_back(0);
    s.g.push_back(k < 4 ? 0.5 : 1.25);
    s.lock.push_back(static_cast<char>(lock[k]));
    s.cal_done.push_back(static_cast<char>(cal[k]));
  }
  check(first_settled(s, false) == 4, "settled on lock: from period 4 (lock drops at 3)");
  check(first_settled(s, true) == 5, "settled on lock and cal_done: from period 5");
  const PeriodSeries p = period_series(s, 5, 3, 2.5e-10);
  near(p.pe_s[0], 50e-12, 1e-24, "period series: pe of period 5");
  near(p.e[2], 0.7, 1e-12, "period series: E of period 7");
  near(p.dac_code[0], 6, 0, "period series: code");
  near(p.q_dac_c[1], -6e-15, 1e-27, "period series: the DAC's charge as it is");
  check(p.q_pump_c.size() == 3 && p.q_pump_c[0] == 0, "period series: the pump's charge");
  near(period_series(s, 5, 3, 2.5e-10, true).q_dac_c[1], -6e-15 / 1.25, 1e-27, "ideal calibration: q_dac / g");
  throws([&] { period_series(s, 0, 3, 2.5e-10); }, "period 0 has no divider edge", "NaN pe in the periods used");
  throws([&] { period_series(s, 6, 3, 2.5e-10); }, "beyond the run", "periods beyond the run");
  const std::string f = g_tmp + "/fx.txt";
  {
    std::ofstream o(f);
    o << "# Hand-written model fit, FOR TESTS ONLY\nvdd_v = 0.7\n";
  }
  check(fit_is_fixture(f), "a fit FOR TESTS ONLY is a fixture");
  {
    std::ofstream o(f);
    o << "# corner tt\nvdd_v = 0.7\n# fixture: made up\n";
  }
  check(fit_is_fixture(f), "a '# fixture' line marks a fixture");
  {
    std::ofstream o(f);
    o << "# corner tt\n# from benches/model at tt\nvdd_v = 0.7\n";
  }
  check(!fit_is_fixture(f), "a bench's fit is not a fixture");
  {
    std::ofstream o(f);
    o << "# MIXED fit: measured pieces plus the hand-written Fixture for the rest\n# corner tt\nvdd_v = 0.7\n";
  }
  check(fit_is_fixture(f), "a fit partly from a fixture is a fixture");
  std::remove(f.c_str());
}

// The DAC's pulse (PeriodSeries::dac_pulse_vco): 4 VCO periods with w4 = 1 (the segmented quantizer's mode).
// Its noise by hand: the same codes on a pulse twice as long give twice the white part and four times the
// flicker part; in the budget the DAC's variance exactly doubles without flicker, and the reference spur
// spreads each DAC charge over the pulse's own length; a pulse other than 2 or 4 periods fails.
// The fixture's inputs (noise_example.txt's keys, the design's loop): a MASH 1-1 sequence at 16.4 (open-loop
// pattern, no loop run) with the pump's currents and overlap, cancellation off and on at an ideal DAC gain.
NoiseInputs fixture_inputs(const LoopGain& g, double tvco) {
  const auto e = mash11(26214, 9 * 16384);
  NoiseInputs in;
  in.loop = g;
  in.fit = noise_fit_from(read_fit_file(g_cases + "/noise_example.txt"));
  in.pump.iup_a = 100.2e-6;
  in.pump.idn_a = 100.4e-6;
  in.pump.t_reset_s = 91e-12;
  in.off = series_from(e, tvco, 1.0, 0, false);
  in.on = series_from(e, tvco, 1.0, 0, true);
  return in;
}

void test_dac_pulse() {
  NoiseFit nf;
  nf.dac_in_a2_hz = 1e-23;
  const double tv = 243.9e-12, fr = 250e6;
  near_rel(dac_si(nf, 21, 0, 63, 4 * tv, fr, 1e4), 2 * dac_si(nf, 21, 0, 63, 2 * tv, fr, 1e4), 1e-12,
           "DAC pulse: 4 Tvco, twice the white noise of 2 Tvco");
  near_rel(dac_si(nf, 21, 0, 63, 4 * tv, fr, 1e4), 1e-23 * 4 * tv * fr / 3, 1e-12, "DAC pulse: 4 Tvco fref / 3 by hand");
  nf.dac_flicker_corner_hz = 1e6;
  const double d4 = 4 * tv * fr * 10.5 / 63;
  near_rel(dac_si(nf, 10.5, 10.5, 63, 4 * tv, fr, 1e6), 1e-23 * (2 * d4 + 2 * d4 * d4), 1e-12,
           "DAC pulse: 4 Tvco at the flicker corner, d and d^2 of the longer pulse");

  const LoopGain g = design_loop();
  const double tvco = 1 / g.f0_hz();
  NoiseInputs in = fixture_inputs(g, tvco);
  NoiseInputs in4 = in;
  in4.on.dac_pulse_vco = 4;
  const Budget b2 = noise_budget(in), b4 = noise_budget(in4);
  check(b4.var_dac > 2.0 * b2.var_dac && b4.var_dac < 4.0 * b2.var_dac,
        "DAC pulse: the budget's DAC variance between 2 and 4 times with flicker (" + std::to_string(b4.var_dac / b2.var_dac) + ")");
  near_rel(b4.var_mod_on, b2.var_mod_on, 1e-12, "DAC pulse: the modulator's part as the charges give it");
  NoiseInputs w2 = in, w4 = in4;
  w2.fit.dac_flicker_corner_hz = 0;
  w4.fit.dac_flicker_corner_hz = 0;
  near_rel(noise_budget(w4).var_dac, 2 * noise_budget(w2).var_dac, 1e-9, "DAC pulse: white only, the DAC's variance doubles");
  const double z = std::abs(filter_z(g.lf, g.fref_hz));
  auto rs = [&](double half_pulse) {
    return ref_spur(in.on.pe_s, in.on.q_dac_c, in.pump.iup_a, in.pump.idn_a, in.pump.t_reset_s, half_pulse, g.fref_hz, z,
                    g.kvco_hz_v).dbc;
  };
  near(b2.ref_spur_dbc, rs(tvco), 1e-9, "DAC pulse: the reference spur over 2 Tvco");
  near(b4.ref_spur_dbc, rs(2 * tvco), 1e-9, "DAC pulse: the reference spur over 4 Tvco");
  check(std::fabs(b4.ref_spur_dbc - b2.ref_spur_dbc) > 0.01, "DAC pulse: the reference spur moves with the pulse");
  NoiseInputs bad = in;
  bad.on.dac_pulse_vco = 3;
  throws([&] { noise_budget(bad); }, "2 or 4 VCO periods", "DAC pulse: 3 VCO periods refused");
}

void test_fixture_budget(const std::string& csv) {
  // the whole budget on the fixture keys with a MASH 1-1 sequence at 16.4 (open-loop pattern, no loop run):
  // ideal calibration (DAC gain 1) and 5% mismatch left uncorrected, printed for the record
  const LoopGain g = design_loop();
  const double tvco = 1 / g.f0_hz();
  NoiseInputs in = fixture_inputs(g, tvco);
  const auto e = mash11(26214, 9 * 16384);  // the fixture's sequence, for its own checks below
  in.power_mw = 0.43;
  const Budget b = noise_budget(in);
  check(b.fixture, "fixture budget is flagged as one");
  check(b.jitter_ps > 0 && b.jitter_off_ps >= b.jitter_modulator_off_ps, "fixture budget is sane");
  check(b.jitter_modulator_on_ps < 0.2 * b.jitter_modulator_off_ps, "cancellation cuts the modulator's jitter");
  // the E of MASH 1-1 stays within -1..+1 and averages to about 0
  double mx = 0, mean = 0;
  for (double x : e) {
    mx = std::max(mx, std::fabs(x));
    mean += x;
  }
  check(mx <= 1.0 && std::fabs(mean / e.size()) < 0.05, "MASH 1-1 E within -1..1, mean near 0");
  {
    // the CSV: header, and each total the sum of its sources (in linear units), and its integral near the jitter
    const std::string f = g_tmp + "/pn.csv";
    write_pn_csv(f, b, "test");
    std::ifstream is(f);
    std::string line, hdr;
    int rows = 0, bad_sum = 0;
    std::vector<double> fr, lt;
    while (std::getline(is, line)) {
      if (line.empty() || line[0] == '#') continue;
      if (hdr.empty()) {
        hdr = line;
        continue;
      }
      std::vector<double> v;
      std::stringstream ss(line);
      std::string c;
      while (std::getline(ss, c, ',')) v.push_back(std::stod(c));
      if (v.size() != 9) {
        ++bad_sum;
        continue;
      }
      auto lin = [](double db) { return std::pow(10.0, db / 10); };
      const double on = lin(v[1]) + lin(v[2]) + lin(v[3]) + lin(v[4]) + lin(v[5]);
      if (std::fabs(10 * std::log10(on) - v[7]) > 0.01) ++bad_sum;
      fr.push_back(v[0]);
      lt.push_back(2 * lin(v[7]));
      ++rows;
    }
    check(hdr == "f_hz,ring,filter,pump,dac,modulator_on,modulator_off,total_on,total_off", "CSV header: " + hdr);
    check(rows > 100 && bad_sum == 0, "CSV rows: total_on is the sum of ring, filter, pump, DAC, modulator on");
    if (rows > 2) near_rel(1e12 * jitter_s(integrate_powerlaw(fr, lt), b.f0_hz), b.jitter_ps, 0.05,
                           "CSV's total integrates to jitter_ps (40 points a decade)");
  }
  if (!csv.empty()) {
    write_pn_csv(csv, b, "tests/model/test_noise fixture: design loop, MASH 1-1 at 16.4, open-loop pattern");
    std::printf("info: fixture budget (NOT MEASURED: noise keys are a fixture, loop the design values)\n");
    std::ostringstream os;
    print_figures(os, b);
    std::printf("%s", os.str().c_str());
    NoiseInputs m = in;
    m.on = series_from(e, tvco, 1.05, 0, true);
    const Budget bm = noise_budget(m);
    double me = 0;
    for (double x : e) me += x;
    const RefSpur nodac = ref_spur(in.on.pe_s, {}, in.pump.iup_a, in.pump.idn_a, in.pump.t_reset_s, tvco,
                                   g.fref_hz, std::abs(filter_z(g.lf, g.fref_hz)), g.kvco_hz_v);
    std::printf("info: mean E %.5f; reference spur without the DAC's pulses %.2f dBc\n", me / e.size(), nodac.dbc);
    std::printf("info: 5%% DAC gain error left uncorrected: jitter_ps %.4f cancel_gain_db %.3f modulator %.4f ps\n",
                bm.jitter_ps, bm.cancel_gain_db, bm.jitter_modulator_on_ps);
  }
}
}  // namespace

// The margin for excess ring noise (noise.h, ring_scaled and ring_margin_db), by hand: var_ring 1, the modulator's
// part 1 with cancellation on and 19 off, nothing else: cancellation 10 log10(20 / 2) = 10 dB; the ring doubled
// (+3.0103 dB): 10 log10(21 / 3) = 8.451 dB, jitter sqrt(3) / (2 pi f0); 6 dB at a ring 1 + (20 - 2k) / (k - 1)
// times larger, k = 10^0.6: 5.03812, +7.0228 dB
void test_ring_margin() {
  Budget b;
  b.f0_hz = 4e9;
  b.var_ring = 1;
  b.var_mod_on = 1;
  b.var_mod_off = 19;
  const RingScaled r = ring_scaled(b, 10 * std::log10(2.0));
  near(r.cancel_gain_db, 10 * std::log10(7.0), 1e-9, "ring margin: cancellation with the ring doubled");
  near_rel(r.jitter_ps, std::sqrt(3.0) / (2 * kPi * 4e9) * 1e12, 1e-9, "ring margin: jitter with the ring doubled");
  near_rel(r.jitter_off_ps, std::sqrt(21.0) / (2 * kPi * 4e9) * 1e12, 1e-9, "ring margin: jitter off with the ring doubled");
  near(ring_scaled(b, 0).cancel_gain_db, 10.0, 1e-9, "ring margin: 0 dB leaves the cancellation as it is");
  const double k = std::pow(10.0, 0.6);
  near(ring_margin_db(b, 6.0), 10 * std::log10(1 + (20 - 2 * k) / (k - 1)), 1e-9, "ring margin: the 6 dB crossing");
  near(ring_margin_db(b, 6.0), 7.0228, 1e-3, "ring margin: the 6 dB crossing, by hand");
  near(ring_scaled(b, ring_margin_db(b, 6.0)).cancel_gain_db, 6.0, 1e-9, "ring margin: cancellation 6 dB there");
  // a cancellation already under 6 dB with no ring noise at all: none
  Budget c = b;
  c.var_mod_off = 2;
  check(std::isnan(ring_margin_db(c, 6.0)), "ring margin: none when the others alone are under 6 dB");
  Budget z = b;
  z.var_ring = 0;
  check(std::isnan(ring_margin_db(z, 6.0)), "ring margin: none without a ring part");
  std::ostringstream os;
  print_ring_margin(os, b);
  const std::string t = os.str();
  check(t.find("jitter_ring3db_ps = ") != std::string::npos && t.find("cancel_ring3db_db = ") != std::string::npos &&
            t.find("ring_noise_margin_6db_db = 7.02") != std::string::npos,
        "ring margin: printed figures (" + t + ")");
}

int main(int argc, char** argv) {
  std::string csv;
  for (int i = 1; i < argc; ++i) {
    const std::string a = argv[i];
    if (a == "--cases" && i + 1 < argc) {
      g_cases = argv[++i];
    } else if (a == "--pn-csv" && i + 1 < argc) {
      csv = argv[++i];
    } else {
      std::fprintf(stderr, "test_noise: unknown argument '%s' (use --cases DIR, --pn-csv FILE)\n", a.c_str());
      return 2;
    }
  }
  // the scratch folder: a fresh one in $TMPDIR (/tmp when unset), as mktemp -d makes it
  const char* tmpdir = std::getenv("TMPDIR");
  std::string tmpl_s = std::string(tmpdir && *tmpdir ? tmpdir : "/tmp") + "/test_noise.XXXXXX";
  std::vector<char> tmpl(tmpl_s.begin(), tmpl_s.end());
  tmpl.push_back('\0');
  if (!mkdtemp(tmpl.data())) {
    std::fprintf(stderr, "test_noise: cannot make a temporary folder\n");
    return 2;
  }
  g_tmp = tmpl.data();
  std::vector<std::pair<const char*, std::function<void()>>> tests = {
      {"integrator", test_integrator},       {"ring source", test_ring_source},
      {"current sources", test_current_sources}, {"filter source", test_filter_source},
      {"loop", test_loop},
      {"Welch sine", test_welch_sine},       {"Welch white", test_welch_white},
      {"modulator path", test_modulator_path}, {"missing and NaN", test_missing_and_nan},
      {"reference spur", test_ref_spur},     {"low-spur pump", test_lowspur_pump},     {"table margin", test_table_margin},     {"ring margin", test_ring_margin},     {"model series", test_series},
      {"DAC pulse", test_dac_pulse},     {"fixture budget", [&] { test_fixture_budget(csv); }},
  };
  for (auto& t : tests) {
    try {
      t.second();
    } catch (const std::exception& e) {
      check(false, std::string(t.first) + ": threw " + e.what());
    }
  }
  std::remove((g_tmp + "/bad_fit.txt").c_str());
  std::remove((g_tmp + "/pn.csv").c_str());
  rmdir(g_tmp.c_str());
  std::printf("%d passed, %d failed\n", g_pass, g_fail);
  return g_fail == 0 ? 0 : 1;
}
