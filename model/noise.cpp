// model/noise.cpp: loop transfer, noise sources, jitter and spur figures (equations in model/noise.h and
// model/README.md, "Noise and jitter (estimates)"). Every figure here is an estimate.
#include "noise.h"

#include "table.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace kc::noise {

namespace {
constexpr double kPi = 3.14159265358979323846;
const std::complex<double> kJ(0, 1);

std::string num(double v) {
  char b[64];
  std::snprintf(b, sizeof b, "%.6g", v);
  return b;
}

[[noreturn]] void fail(const std::string& what) { throw std::runtime_error(what); }

void need_finite(double v, const std::string& what) {
  if (!std::isfinite(v)) fail(what + " is not finite");
}

}  // namespace

// ---- fit file ----------------------------------------------------------------------------------------------
FitMap read_fit_file(const std::string& path) {
  std::ifstream in(path);
  if (!in) fail("fit: cannot read " + path);
  FitMap m;
  std::string line;
  int no = 0;
  while (std::getline(in, line)) {
    ++no;
    const auto b = line.find_first_not_of(" \t\r");
    if (b == std::string::npos) continue;
    if (line[b] == '#') {
      // "# fixture ..." marks the values as a fixture (plausible, not a bench's)
      std::istringstream c(line.substr(b + 1));
      std::string w;
      if (c >> w && w.rfind("fixture", 0) == 0) m["#fixture"] = std::vector<double>(1, 1.0);
      continue;
    }
    const auto eq = line.find('=');
    if (eq == std::string::npos) fail("fit: " + path + ":" + std::to_string(no) + ": no '=' in \"" + line + "\"");
    std::string key = line.substr(0, eq);
    key.erase(key.find_last_not_of(" \t") + 1);
    key.erase(0, key.find_first_not_of(" \t"));
    if (key.empty()) fail("fit: " + path + ":" + std::to_string(no) + ": empty name");
    std::istringstream vs(line.substr(eq + 1));
    std::vector<double> v;
    std::string tok;
    while (vs >> tok) {
      char* end = nullptr;
      const double x = std::strtod(tok.c_str(), &end);
      if (end == tok.c_str() || *end != '\0' || !std::isfinite(x))
        fail("fit: " + path + ":" + std::to_string(no) + ": '" + key + "' has a bad number \"" + tok + "\"");
      v.push_back(x);
    }
    if (v.empty()) fail("fit: " + path + ":" + std::to_string(no) + ": '" + key + "' has no value");
    m[key] = v;
  }
  return m;
}

const std::vector<double>& fit_values(const FitMap& fit, const std::string& key) {
  const auto it = fit.find(key);
  if (it == fit.end()) fail("fit: missing key '" + key + "'");
  return it->second;
}

double fit_value(const FitMap& fit, const std::string& key) {
  const auto& v = fit_values(fit, key);
  if (v.size() != 1) fail("fit: key '" + key + "' has " + std::to_string(v.size()) + " values, want 1");
  return v[0];
}

// ---- loop transfer -----------------------------------------------------------------------------------------
LoopFilter equivalent_filter(double rz_half_ohm, double c1_half_f, double c2_half_f, double rc_half_ohm,
                             double cc_half_f) {
  // the mean of two halves, each taking the whole current in its period (docs/loop.md, "The loop filter")
  LoopFilter lf;
  lf.r_ohm = rz_half_ohm / 2;
  lf.c1_f = 2 * c1_half_f;
  lf.c2_f = 2 * c2_half_f;
  lf.rc_ohm = rc_half_ohm / 2;
  lf.cc_f = 2 * cc_half_f;
  return lf;
}

std::complex<double> filter_z(const LoopFilter& lf, double f_hz) {
  const std::complex<double> jw = kJ * (2 * kPi * f_hz);
  // the tap Rc + 1/(jw Cc) hangs on the integrating node (parallel to C1); that node through R to the
  // pump's node, which has C2: Z = 1/(jw C2) || (R + 1/(jw C1) || (Rc + 1/(jw Cc)))
  std::complex<double> yz = jw * lf.c1_f;
  if (lf.cc_f > 0) yz += 1.0 / (lf.rc_ohm + 1.0 / (jw * lf.cc_f));
  std::complex<double> y = jw * lf.c2_f;
  if (lf.c1_f > 0 || lf.cc_f > 0) y += 1.0 / (lf.r_ohm + 1.0 / yz);
  return 1.0 / y;
}

std::complex<double> open_loop(const LoopGain& g, double f_hz) {
  // L(f) = Icp * Kvco * Z(f) / (j 2 pi f N) * e^(-j 2 pi f Td)
  return g.icp_a * g.kvco_hz_v * filter_z(g.lf, f_hz) / (kJ * 2.0 * kPi * f_hz * g.n) *
         std::exp(-kJ * 2.0 * kPi * f_hz * g.delay_s);
}

double open_loop_phase_deg(const LoopGain& g, double f_hz) {
  // arg Z lies within [-90, 0] degrees for this passive RC network; the integrator adds -90; the delay -360 f Td
  return std::arg(filter_z(g.lf, f_hz)) * 180 / kPi - 90 - 360 * f_hz * g.delay_s;
}

std::complex<double> lowpass(const LoopGain& g, double f_hz) {
  const auto l = open_loop(g, f_hz);
  return l / (1.0 + l);
}

std::complex<double> highpass(const LoopGain& g, double f_hz) { return 1.0 / (1.0 + open_loop(g, f_hz)); }

Crossing unity_crossing(const LoopGain& g) {
  for (double v : {g.icp_a, g.kvco_hz_v, g.n, g.fref_hz})
    if (!(v > 0) || !std::isfinite(v)) fail("loop: Icp, Kvco, N and fref must be positive and finite");
  const double f_lo = 1e3, f_hi = g.fref_hz / 2;
  auto mag = [&](double f) { return std::abs(open_loop(g, f)); };
  if (!(mag(f_lo) > 1)) fail("loop: |L| is below 1 already at 1 kHz");
  const int steps = 2000;
  double a = f_lo, b = 0;
  for (int i = 1; i <= steps; ++i) {
    const double f = f_lo * std::pow(f_hi / f_lo, static_cast<double>(i) / steps);
    if (mag(f) <= 1) {
      b = f;
      break;
    }
    a = f;
  }
  if (b == 0) fail("loop: |L| does not fall to 1 below fref/2 (" + num(f_hi) + " Hz)");
  for (int i = 0; i < 200; ++i) {  // bisection in log f
    const double m = std::sqrt(a * b);
    (mag(m) > 1 ? a : b) = m;
  }
  Crossing c;
  c.bandwidth_hz = std::sqrt(a * b);
  c.phase_margin_deg = 180 + open_loop_phase_deg(g, c.bandwidth_hz);
  return c;
}

// ---- from the fit ------------------------------------------------------------------------------------------
// The ring's and the pump's tables end at the control window's ends (0.28 and 0.42 V, benches/osc/window.sh). A
// band search can leave the lock voltage a fraction of a mV outside (word 16.998 at ss in CI's run of 1f3ead5:
// 0.279796 V in band 13, the spur set's cold start), where the closed loop already reads the tables on the end's
// straight line (model/table.h). Within kTableMarginV of an end the noise estimate does the same; further out it
// fails, naming the voltage.
static bool beyond_table(const Table& t, double v) {
  return v < t.xs().front() - kTableMarginV || v > t.xs().back() + kTableMarginV || !std::isfinite(v);
}

LoopGain loop_gain_from_fit(const FitMap& fit, int band, double vc_v, double n, double fref_hz) {
  if (band < 0 || band > 15) fail("loop: band " + std::to_string(band) + " is outside 0..15");
  const std::string fk = "ring_f_ghz_b" + std::to_string(band);
  LoopGain g;
  const Table ring(fit_values(fit, "ring_vc_v"), fit_values(fit, fk));
  if (beyond_table(ring, vc_v)) fail("loop: " + num(vc_v) + " V is outside the ring's table (" + fk + ")");
  g.kvco_hz_v = 1e9 * ring.slope(vc_v);
  g.icp_a = pump_from_fit(fit, vc_v).icp_a();
  g.n = n;
  g.fref_hz = fref_hz;
  const double div_ps = fit.count("div_delay_ps") ? fit_value(fit, "div_delay_ps") : 0.0;
  g.delay_s = 0.5 / fref_hz + div_ps * 1e-12;
  g.lf = equivalent_filter(fit_value(fit, "lf_rz_ohm"), 1e-12 * fit_value(fit, "lf_c1_pf"),
                           1e-12 * fit_value(fit, "lf_c2_pf"), fit_value(fit, "lf_rc_ohm"),
                           1e-12 * fit_value(fit, "lf_cc_pf"));
  return g;
}

PumpParams pump_from_fit(const FitMap& fit, double vc_v) {
  PumpParams p;
  const auto& v = fit_values(fit, "cp_vc_v");
  const Table up(v, fit_values(fit, "cp_iup_ua")), dn(v, fit_values(fit, "cp_idn_ua"));
  if (beyond_table(up, vc_v)) fail("pump: " + num(vc_v) + " V is outside the pump's table (cp_vc_v)");
  p.iup_a = 1e-6 * up.at(vc_v);
  p.idn_a = 1e-6 * dn.at(vc_v);
  p.t_reset_s = 1e-12 * fit_value(fit, "pfd_reset_ps");
  return p;
}

// ---- sources -----------------------------------------------------------------------------------------------
NoiseFit noise_fit_from(const FitMap& fit) {
  NoiseFit n;
  auto get = [&](const char* k, bool positive) {
    const double v = fit_value(fit, k);
    if (positive ? !(v > 0) : !(v >= 0)) fail(std::string("noise fit: '") + k + "' = " + num(v) + " must be " +
                                              (positive ? "positive" : "non-negative"));
    return v;
  };
  auto need = [&](const char* k) {
    if (!fit.count(k)) fail(std::string("noise fit: missing key '") + k + "' (the noise benches' keys)");
  };
  for (const char* k : {"ring_pn_dbc_hz_1mhz", "ring_flicker_corner_hz", "ring_f_noise_ghz", "cp_in_a2_hz",
                        "cp_flicker_corner_hz", "dac_in_a2_hz", "dac_flicker_corner_hz"})
    need(k);
  n.ring_pn_dbc_hz_1mhz = fit_value(fit, "ring_pn_dbc_hz_1mhz");
  if (!(n.ring_pn_dbc_hz_1mhz < 0)) fail("noise fit: 'ring_pn_dbc_hz_1mhz' must be negative (dBc/Hz)");
  n.ring_flicker_corner_hz = get("ring_flicker_corner_hz", false);
  n.ring_f_noise_ghz = get("ring_f_noise_ghz", true);
  n.cp_in_a2_hz = get("cp_in_a2_hz", false);
  n.cp_flicker_corner_hz = get("cp_flicker_corner_hz", false);
  n.dac_in_a2_hz = get("dac_in_a2_hz", false);
  n.dac_flicker_corner_hz = get("dac_flicker_corner_hz", false);
  n.fixture = fit.count("#fixture") > 0;
  return n;
}

std::vector<double> modulator_charge(const PeriodSeries& s, const PumpParams& p) {
  if (!s.q_err_c.empty()) return s.q_err_c;
  if (s.e.empty()) fail("noise: the modulator's error sequence E is empty");
  if (!s.q_dac_c.empty() && s.q_dac_c.size() != s.e.size())
    fail("noise: E and the DAC charge differ in length (" + std::to_string(s.e.size()) + " against " +
         std::to_string(s.q_dac_c.size()) + ")");
  if (!(s.tvco_s > 0)) fail("noise: the VCO period must be positive");
  std::vector<double> q(s.e.size());
  if (!s.q_pump_c.empty()) {
    if (s.q_pump_c.size() != s.e.size() || s.pe_s.size() != s.e.size())
      fail("noise: E, pe and the pump charge differ in length");
    const double icp = p.icp_a();
    for (std::size_t k = 0; k < q.size(); ++k)  // the period's charge less the loop's linear answer
      q[k] = s.q_pump_c[k] + (s.q_dac_c.empty() ? 0.0 : s.q_dac_c[k]) - icp * (s.pe_s[k] - s.e[k] * s.tvco_s);
    return q;
  }
  for (std::size_t k = 0; k < q.size(); ++k) {
    const double e = s.e[k];
    // q_err[k] = I(E) * E * Tvco + q_dac[k]: Iup sources a late divider's charge, Idn sinks an early one's
    q[k] = (e >= 0 ? p.iup_a : p.idn_a) * e * s.tvco_s + (s.q_dac_c.empty() ? 0.0 : s.q_dac_c[k]);
  }
  return q;
}

double ring_free_ssb(const NoiseFit& nf, double f0_hz, double f_hz) {
  // L_free(f) = 10^(pn/10) (1 MHz/f)^2 (f0/f_noise)^2 (1 + f_flicker/f)
  const double r = 1e6 / f_hz, s = f0_hz / (nf.ring_f_noise_ghz * 1e9);
  return std::pow(10.0, nf.ring_pn_dbc_hz_1mhz / 10) * r * r * s * s * (1 + nf.ring_flicker_corner_hz / f_hz);
}

double s_ring(const LoopGain& g, const NoiseFit& nf, double f_hz) {
  return 2 * ring_free_ssb(nf, g.f0_hz(), f_hz) * std::norm(highpass(g, f_hz));  // S = 2 L |1/(1+L)|^2
}

double corner_temp_k(const std::string& corner) {
  if (corner == "tt") return 273.15 + 25;
  if (corner == "ss") return 273.15 + 125;
  if (corner == "ff") return 273.15 - 40;
  fail("noise: unknown corner '" + corner + "' (tt, ss or ff) for the filter's temperature");
}

double filter_vc_psd(const LoopFilter& lf, double temp_k, double f_hz) {
  constexpr double kB = 1.380649e-23;
  const std::complex<double> jw = kJ * (2 * kPi * f_hz);
  // nodes lf (C2 to ground) and z (C1 to ground, the tap Rc - Cc to ground), R between them.
  // A noise source e in series with R: a current e/R from z into lf (Norton); with Rc: a current e * Ytap
  // into z. Nodal matrix [[Ylf + G, -G], [-G, Yz + G]] with G = 1/R, Ylf = jw C2, Yz = jw C1 + Ytap.
  const std::complex<double> G = 1.0 / lf.r_ohm, ylf = jw * lf.c2_f;
  const std::complex<double> ytap = lf.cc_f > 0 ? 1.0 / (lf.rc_ohm + 1.0 / (jw * lf.cc_f)) : 0.0;
  const std::complex<double> yz = jw * lf.c1_f + ytap;
  const std::complex<double> det = (ylf + G) * (yz + G) - G * G;
  // v(lf) for a current i1 into lf and i2 into z: ((yz + G) i1 + G i2) / det
  const std::complex<double> t_r = ((yz + G) * G - G * G) / det;  // i1 = e G, i2 = -e G
  const std::complex<double> t_rc = (G * ytap) / det;               // i2 = e Ytap
  double s = 4 * kB * temp_k * lf.r_ohm * std::norm(t_r);
  if (lf.cc_f > 0) s += 4 * kB * temp_k * lf.rc_ohm * std::norm(t_rc);
  return s;
}

double s_filter(const LoopGain& g, double temp_k, double f_hz) {
  const double k = g.kvco_hz_v / f_hz;  // phi = 2 pi Kvco / (j 2 pi f) vc
  return k * k * filter_vc_psd(g.lf, temp_k, f_hz) * std::norm(highpass(g, f_hz));
}

double s_current(const LoopGain& g, double si_a2_hz, double f_hz) {
  const double k = 2 * kPi * g.n / g.icp_a;  // current at the PFD output to output phase: (2 pi / Icp) * N
  return k * k * si_a2_hz * std::norm(lowpass(g, f_hz));
}

double pump_si(const NoiseFit& nf, const PumpParams& p, double mean_late_s, double mean_early_s, double fref_hz,
               double f_hz) {
  // duties of the two legs: both on over the reset overlap, one of them over |pe|
  const double du = (p.t_reset_s + mean_late_s) * fref_hz, dd = (p.t_reset_s + mean_early_s) * fref_hz;
  // white noise passes with d, noise slow against fref with d^2 (the gate's mean)
  return nf.cp_in_a2_hz * ((du + dd) + (du * du + dd * dd) * nf.cp_flicker_corner_hz / f_hz);
}

double pump_si_on(const NoiseFit& nf, double t_up_on_s, double t_dn_on_s, double fref_hz, double f_hz) {
  const double du = t_up_on_s * fref_hz, dd = t_dn_on_s * fref_hz;  // each leg's duty
  return nf.cp_in_a2_hz * ((du + dd) + (du * du + dd * dd) * nf.cp_flicker_corner_hz / f_hz);
}

std::pair<double, double> pump_on_times(const PeriodSeries& s, double tr) {
  if (s.pe_s.empty()) fail("noise: the pump's duty needs the phase error sequence");
  if (!(s.ls_dn_s >= 0) || !std::isfinite(s.ls_dn_s)) fail("noise: the held dn length must be finite and non-negative");
  double up = 0, dn = 0;
  for (double pe : s.pe_s) {
    up += tr + std::max(pe, 0.0);
    dn += std::max(tr + std::max(-pe, 0.0), s.ls_dn_s);  // the held dn of the low-spur configuration
  }
  const double n = static_cast<double>(s.pe_s.size());
  return {up / n, dn / n};
}

double dac_si(const NoiseFit& nf, double mean_sink_code, double mean_source_code, double code_fs, double pulse_s,
              double fref_hz, double f_hz) {
  // on for its pulse (2 or 4 Tvco) a period, in proportion to the cells on; each side's flicker with its duty squared
  const double on = pulse_s * fref_hz / code_fs, dk = on * mean_sink_code, ds = on * mean_source_code;
  return nf.dac_in_a2_hz * ((dk + ds) + (dk * dk + ds * ds) * nf.dac_flicker_corner_hz / f_hz);
}

// ---- integrals ---------------------------------------------------------------------------------------------
double integrate_powerlaw(const std::vector<double>& f, const std::vector<double>& s) {
  if (f.size() != s.size() || f.size() < 2) fail("integrate: need two or more points, as many values as frequencies");
  double acc = 0;
  for (std::size_t i = 1; i < f.size(); ++i) {
    const double f1 = f[i - 1], f2 = f[i], y1 = s[i - 1], y2 = s[i];
    if (!(f2 > f1) || !(f1 > 0)) fail("integrate: frequencies must be positive and increasing");
    if (!std::isfinite(y1) || !std::isfinite(y2) || y1 < 0 || y2 < 0)
      fail("integrate: spectrum not finite and non-negative at " + num(y1 < 0 || !std::isfinite(y1) ? f1 : f2) + " Hz");
    if (y1 == 0 || y2 == 0) {
      acc += 0.5 * (y1 + y2) * (f2 - f1);  // trapezoid where a power law cannot pass
      continue;
    }
    // y = y1 (f/f1)^b between the points: integral = y1 f1 / (b+1) ((f2/f1)^(b+1) - 1), or y1 f1 ln(f2/f1)
    const double r = f2 / f1, b = std::log(y2 / y1) / std::log(r);
    acc += std::fabs(b + 1) < 1e-9 ? y1 * f1 * std::log(r) : y1 * f1 / (b + 1) * (std::pow(r, b + 1) - 1);
  }
  return acc;
}

double integrate_bins(const std::vector<double>& f, const std::vector<double>& s, double bin_hz, double f_lo,
                      double f_hi) {
  if (f.size() != s.size()) fail("integrate: as many values as frequencies");
  double acc = 0;
  for (std::size_t k = 0; k < f.size(); ++k) {
    const double a = std::max(f_lo, f[k] - bin_hz / 2), b = std::min(f_hi, f[k] + bin_hz / 2);
    if (b <= a) continue;
    if (!std::isfinite(s[k]) || s[k] < 0) fail("integrate: spectrum not finite and non-negative at " + num(f[k]) + " Hz");
    acc += s[k] * (b - a);
  }
  return acc;
}

std::vector<double> log_grid(double f_lo, double f_hi, int per_decade) {
  if (!(f_lo > 0) || !(f_hi > f_lo) || per_decade < 1) fail("grid: need 0 < f_lo < f_hi");
  const int n = std::max(2, static_cast<int>(std::ceil(std::log10(f_hi / f_lo) * per_decade)) + 1);
  std::vector<double> g(n);
  for (int i = 0; i < n; ++i) g[i] = f_lo * std::pow(f_hi / f_lo, static_cast<double>(i) / (n - 1));
  g.back() = f_hi;
  return g;
}

double jitter_s(double phase_var_rad2, double f0_hz) {
  // sqrt(2 * integral L df) / (2 pi f0), with S_phi = 2 L: sqrt(integral S_phi df) / (2 pi f0)
  if (!(phase_var_rad2 >= 0) || !(f0_hz > 0)) fail("jitter: phase variance must be non-negative, f0 positive");
  return std::sqrt(phase_var_rad2) / (2 * kPi * f0_hz);
}

double fom_db(double jitter_s, double power_mw) {
  if (!(jitter_s > 0) || !(power_mw > 0)) fail("fom: jitter and power must be positive");
  return 10 * std::log10(jitter_s * jitter_s * power_mw);
}

// ---- the budget --------------------------------------------------------------------------------------------
namespace {
void check_series(const PeriodSeries& s, const std::string& name) {
  if (s.pe_s.empty()) fail("noise: source '" + name + "' is missing: no periods after lock in its run");
  if (s.e.empty() && s.q_err_c.empty())
    fail("noise: source '" + name + "' is missing: no modulator error sequence in its run");
  for (std::size_t k = 0; k < s.pe_s.size(); ++k) need_finite(s.pe_s[k], "noise: " + name + " phase error " + std::to_string(k));
  if (!(s.tvco_s > 0)) fail("noise: source '" + name + "': VCO period must be positive");
  if (s.dac_pulse_vco != 2 && s.dac_pulse_vco != 4)
    fail("noise: source '" + name + "': the DAC's pulse must be 2 or 4 VCO periods, not " + num(s.dac_pulse_vco));
}

// S_phi of a source on a grid; throws naming the source at the first non-finite value
std::vector<double> source_on(const std::vector<double>& f, const std::string& name,
                              const std::function<double(double)>& s) {
  std::vector<double> v(f.size());
  for (std::size_t i = 0; i < f.size(); ++i) {
    v[i] = s(f[i]);
    if (!std::isfinite(v[i]) || v[i] < 0)
      fail("noise: source '" + name + "' PSD is " + (std::isnan(v[i]) ? "NaN" : "not finite or negative") + " at " +
           num(f[i]) + " Hz");
  }
  return v;
}

// the modulator path's output S_phi at the Welch bins
struct ModSpec {
  Welch w;
  std::vector<double> s;
};
ModSpec modulator_spectrum(const NoiseInputs& in, const PeriodSeries& ser, const std::string& name) {
  PumpParams pp = in.pump;
  if (ser.ls_dn_s > 0) pp.idn_a = pp.iup_a;  // ls: the loop's linear answer at the up current's slope (icp_a() = I_up)
  const auto q = modulator_charge(ser, pp);
  std::vector<double> t(q.size());
  const double icp = in.loop.icp_a;
  for (std::size_t k = 0; k < q.size(); ++k) {
    t[k] = q[k] / icp;  // t_eq = q_err / Icp: the equivalent time error at the PFD
    if (!std::isfinite(t[k])) fail("noise: source '" + name + "' charge error " + std::to_string(k) + " is not finite");
  }
  const std::size_t nseg = welch_segment_for(in.loop.fref_hz, in.max_bin_hz);
  if (t.size() < nseg)
    fail("noise: source '" + name + "' has " + std::to_string(t.size()) + " periods after lock, fewer than one " +
         std::to_string(nseg) + "-period Welch segment (a bin of at most " + num(in.max_bin_hz) + " Hz)");
  ModSpec m;
  m.w = welch(t, in.loop.fref_hz, nseg, in.overlap);
  const double k0 = 2 * kPi * in.loop.f0_hz();
  m.s.resize(m.w.psd.size());
  for (std::size_t k = 0; k < m.s.size(); ++k) {
    const double f = m.w.f_hz[k];
    m.s[k] = f > 0 ? k0 * k0 * m.w.psd[k] * std::norm(lowpass(in.loop, f)) : 0.0;  // (2 pi f0)^2 S_t |G|^2
    if (!std::isfinite(m.s[k])) fail("noise: source '" + name + "' PSD is NaN at " + num(f) + " Hz");
  }
  return m;
}

// the Welch spectrum on a log grid: the mean of the bins inside each cell, else interpolated
std::vector<double> onto_grid(const std::vector<double>& g, const ModSpec& m) {
  std::vector<double> out(g.size());
  const double bin = m.w.bin_hz;
  for (std::size_t i = 0; i < g.size(); ++i) {
    const double lo = i == 0 ? g[0] : std::sqrt(g[i - 1] * g[i]);
    const double hi = i + 1 == g.size() ? g[i] : std::sqrt(g[i] * g[i + 1]);
    const long k1 = static_cast<long>(std::ceil(lo / bin)), k2 = static_cast<long>(std::floor(hi / bin));
    const long nb = static_cast<long>(m.s.size());
    double s = 0;
    long c = 0;
    for (long k = std::max(1L, k1); k <= std::min(nb - 1, k2); ++k, ++c) s += m.s[k];
    if (c > 0) {
      out[i] = s / static_cast<double>(c);
    } else {
      const double x = g[i] / bin;
      const long k = std::min(nb - 2, std::max(1L, static_cast<long>(std::floor(x))));
      const double a = x - static_cast<double>(k);
      out[i] = m.s[k] * (1 - a) + m.s[k + 1] * a;
    }
  }
  return out;
}
}  // namespace

Budget noise_budget(const NoiseInputs& in) {
  const LoopGain& g = in.loop;
  const NoiseFit& nf = in.fit;
  if (!(nf.ring_f_noise_ghz > 0)) fail("noise: source 'ring' is missing: no noise fit (ring_f_noise_ghz)");
  if (!(in.pump.iup_a > 0 && in.pump.idn_a > 0)) fail("noise: source 'pump' is missing: no pump currents");
  check_series(in.on, "modulator_on");
  check_series(in.off, "modulator_off");
  Budget b;
  b.fixture = nf.fixture;
  b.f0_hz = g.f0_hz();
  const Crossing c = unity_crossing(g);
  b.bandwidth_hz = c.bandwidth_hz;
  b.phase_margin_deg = c.phase_margin_deg;

  // analytic sources on a fine log grid (400 points a decade), integrated as piecewise power laws
  const auto fi = log_grid(in.f_lo_hz, in.f_hi_hz, 400);
  // the mean of the positive part of x and of its negative part (magnitude)
  auto halves = [](const std::vector<double>& x) {
    double p = 0, m = 0;
    for (double v : x) (v > 0 ? p : m) += std::fabs(v);
    const double n = x.empty() ? 1.0 : static_cast<double>(x.size());
    return std::make_pair(p / n, m / n);
  };
  const auto code_on = halves(in.on.dac_code);  // + sinks, - sources
  const double fr = g.fref_hz;
  auto ring = [&](double f) { return s_ring(g, nf, f); };
  // the legs' mean times on (pump_on_times: with ls the down leg's held W; the plain loop's tr + pe+- otherwise, the
  // same as pump_si's duties)
  const auto ton = pump_on_times(in.on, in.pump.t_reset_s), toff = pump_on_times(in.off, in.pump.t_reset_s);
  auto pump_on = [&](double f) { return s_current(g, pump_si_on(nf, ton.first, ton.second, fr, f), f); };
  auto pump_off = [&](double f) { return s_current(g, pump_si_on(nf, toff.first, toff.second, fr, f), f); };
  const double dac_pulse_s = in.on.dac_pulse_vco * in.on.tvco_s;  // 2 Tvco, or 4 Tvco with w4 = 1
  auto dac = [&](double f) {
    return s_current(g, dac_si(nf, code_on.first, code_on.second, in.dac_code_fs, dac_pulse_s, fr, f), f);
  };
  auto filt = [&](double f) { return s_filter(g, in.temp_k, f); };
  b.var_ring = integrate_powerlaw(fi, source_on(fi, "ring", ring));
  b.var_filter = integrate_powerlaw(fi, source_on(fi, "filter", filt));
  b.var_pump_on = integrate_powerlaw(fi, source_on(fi, "pump", pump_on));
  b.var_pump_off = integrate_powerlaw(fi, source_on(fi, "pump (cancellation off)", pump_off));
  b.var_dac = integrate_powerlaw(fi, source_on(fi, "dac", dac));

  // the modulator: Welch spectra of the two runs' charge errors
  const ModSpec mon = modulator_spectrum(in, in.on, "modulator_on");
  const ModSpec moff = modulator_spectrum(in, in.off, "modulator_off");
  b.welch = mon.w.describe();
  b.var_mod_on = integrate_bins(mon.w.f_hz, mon.s, mon.w.bin_hz, in.f_lo_hz, in.f_hi_hz);
  b.var_mod_off = integrate_bins(moff.w.f_hz, moff.s, moff.w.bin_hz, in.f_lo_hz, in.f_hi_hz);

  const double f0 = b.f0_hz, ps = 1e12;
  b.jitter_ring_ps = ps * jitter_s(b.var_ring, f0);
  b.jitter_filter_ps = ps * jitter_s(b.var_filter, f0);
  b.jitter_pump_ps = ps * jitter_s(b.var_pump_on, f0);
  b.jitter_dac_ps = ps * jitter_s(b.var_dac, f0);
  b.jitter_modulator_on_ps = ps * jitter_s(b.var_mod_on, f0);
  b.jitter_modulator_off_ps = ps * jitter_s(b.var_mod_off, f0);
  // cancellation on: every source; off: the DAC is idle (cancel_en = 0), so no DAC noise
  b.jitter_ps = ps * jitter_s(b.var_ring + b.var_filter + b.var_pump_on + b.var_dac + b.var_mod_on, f0);
  b.jitter_off_ps = ps * jitter_s(b.var_ring + b.var_filter + b.var_pump_off + b.var_mod_off, f0);
  b.cancel_gain_db = 20 * std::log10(b.jitter_off_ps / b.jitter_ps);
  b.cancel_gain_modulator_db = b.jitter_modulator_on_ps > 0
                                   ? 20 * std::log10(b.jitter_modulator_off_ps / b.jitter_modulator_on_ps)
                                   : 1e300;

  // the reference spur from the run's per-period pulses (cancellation on); ref_spur spreads each DAC charge over
  // twice its VCO period argument (model/spur.h), so it takes half the DAC's pulse: the pulse's own length
  const RefSpur rs = ref_spur(in.on.pe_s, in.on.q_dac_c, in.pump.iup_a, in.pump.idn_a, in.pump.t_reset_s,
                              dac_pulse_s / 2, fr, std::abs(filter_z(g.lf, fr)), g.kvco_hz_v, in.on.ls_dn_s);
  b.ref_spur_dbc = rs.dbc;
  b.ref_spur_v1_v = rs.v1_v;

  // the fractional spur: the largest line of the modulator path's output spectrum (cancellation on)
  SpurSearch how;
  how.f_lo_hz = in.f_lo_hz;
  how.f_hi_hz = in.f_hi_hz;
  const auto lines = find_spurs(mon.w.f_hz, mon.s, mon.w.bin_hz, how);
  b.frac_spur_bound_dbc = spur_detection_bound_dbc(mon.w.f_hz, mon.s, mon.w.bin_hz, how);
  if (!lines.empty()) {
    b.frac_spur_found = true;
    b.frac_spur_dbc = lines.front().dbc;
    b.frac_spur_hz = lines.front().f_hz;
  }
  b.frac_spur_max_dbc = b.var_mod_on > 0 ? 10 * std::log10(b.var_mod_on / 2) : -1e300;
  if (in.power_mw > 0) b.fom_db = fom_db(b.jitter_ps * 1e-12, in.power_mw);

  // phase noise by source for the plot: 40 points a decade
  b.f_hz = log_grid(in.f_lo_hz, in.f_hi_hz, 40);
  auto half = [](std::vector<double> v) {
    for (double& x : v) x /= 2;  // L = S_phi / 2
    return v;
  };
  b.l_ring = half(source_on(b.f_hz, "ring", ring));
  b.l_filter = half(source_on(b.f_hz, "filter", filt));
  b.l_pump = half(source_on(b.f_hz, "pump", pump_on));
  b.l_dac = half(source_on(b.f_hz, "dac", dac));
  b.l_mod_on = half(onto_grid(b.f_hz, mon));
  b.l_mod_off = half(onto_grid(b.f_hz, moff));
  const auto l_pump_off = half(source_on(b.f_hz, "pump (cancellation off)", pump_off));
  b.l_total_on.resize(b.f_hz.size());
  b.l_total_off.resize(b.f_hz.size());
  for (std::size_t i = 0; i < b.f_hz.size(); ++i) {
    b.l_total_on[i] = b.l_ring[i] + b.l_filter[i] + b.l_pump[i] + b.l_dac[i] + b.l_mod_on[i];
    b.l_total_off[i] = b.l_ring[i] + b.l_filter[i] + l_pump_off[i] + b.l_mod_off[i];
  }
  return b;
}

void print_figures(std::ostream& os, const Budget& b) {
  auto line = [&](const char* name, double v, int prec) {
    os << name << " = " << std::fixed << std::setprecision(prec) << v << std::defaultfloat << "\n";
  };
  os << "# noise figures: estimates from .noise and the ring's impulse sensitivity function through the loop's "
        "linear transfer, the modulator's error from the model's run after lock; not the jitter of a noiseless "
        "transient"
     << (b.fixture ? "; NOISE KEYS ARE A FIXTURE (plausible values, not a bench's)" : "") << "\n";
  os << "# " << b.welch << "\n";
  // bandwidth_mhz and phase_margin_deg are the loop's own figures (kcsim prints them); here as a comment
  os << "# the noise's loop: bandwidth " << b.bandwidth_hz / 1e6 << " MHz, phase margin " << b.phase_margin_deg
     << " deg (with the divider's delay), f0 " << b.f0_hz / 1e9 << " GHz\n";
  line("jitter_ps", b.jitter_ps, 4);
  line("jitter_off_ps", b.jitter_off_ps, 4);
  line("cancel_gain_db", b.cancel_gain_db, 3);
  line("jitter_ring_ps", b.jitter_ring_ps, 4);
  line("jitter_filter_ps", b.jitter_filter_ps, 4);
  line("jitter_pump_ps", b.jitter_pump_ps, 4);
  line("jitter_dac_ps", b.jitter_dac_ps, 4);
  line("jitter_modulator_on_ps", b.jitter_modulator_on_ps, 4);
  line("jitter_modulator_off_ps", b.jitter_modulator_off_ps, 4);
  line("cancel_gain_modulator_db", b.cancel_gain_modulator_db, 3);
  if (b.td_modulator_on_ps >= 0)
    os << "# cross-check of the modulator path in the time domain: the runs' own pe - E Tvco over the same periods, "
          "10 kHz..125 MHz: "
       << b.td_modulator_on_ps << " ps (cancellation on), " << b.td_modulator_off_ps << " ps (off)\n";
  os << "# ref_spur_dbc: narrowband FM, 20 log10(Kvco V1 / (2 fref)), V1 = |Z(fref)| |fundamental of the mean "
        "per-period pump and DAC current| = "
     << b.ref_spur_v1_v << " V\n";
  line("ref_spur_dbc", b.ref_spur_dbc, 2);
  if (b.frac_spur_found) {
    os << "# frac_spur_dbc: largest line of the modulator path's output phase spectrum, 10 dB over a running-median "
          "floor, at "
       << b.frac_spur_hz / 1e6 << " MHz\n";
    line("frac_spur_dbc", b.frac_spur_dbc, 2);
  } else {
    os << "# frac_spur_dbc: no line 10 dB over the floor in the modulator path's output spectrum; printed: the "
          "detection bound\n";
    line("frac_spur_dbc", b.frac_spur_bound_dbc, 2);
  }
  os << "# frac_spur_max_dbc: an upper bound on any fractional spur, 10 kHz..125 MHz: all of the modulator path's "
        "phase variance (cancellation on) taken as one line\n";
  line("frac_spur_max_dbc", b.frac_spur_max_dbc, 2);
  if (b.fom_db != 0) line("fom_db", b.fom_db, 2);
}

RingScaled ring_scaled(const Budget& b, double db) {
  const double ps = 1e12, m = std::pow(10.0, db / 10);
  const double von = b.var_ring * m + b.var_filter + b.var_pump_on + b.var_dac + b.var_mod_on;
  const double voff = b.var_ring * m + b.var_filter + b.var_pump_off + b.var_mod_off;
  RingScaled r;
  r.jitter_ps = ps * jitter_s(von, b.f0_hz);
  r.jitter_off_ps = ps * jitter_s(voff, b.f0_hz);
  r.cancel_gain_db = 10 * std::log10(voff / von);
  return r;
}

double ring_margin_db(const Budget& b, double target_db) {
  const double r = b.var_ring;
  if (!(r > 0)) return std::nan("");
  const double von = r + b.var_filter + b.var_pump_on + b.var_dac + b.var_mod_on;
  const double voff = r + b.var_filter + b.var_pump_off + b.var_mod_off;
  const double k = std::pow(10.0, target_db / 10);
  if (!(k > 1)) return std::nan("");
  const double x = 1 + (voff - k * von) / (r * (k - 1));
  if (!(x > 0)) return std::nan("");
  return 10 * std::log10(x);
}

void print_ring_margin(std::ostream& os, const Budget& b) {
  auto line = [&](const char* name, double v, int prec) {
    os << name << " = " << std::fixed << std::setprecision(prec) << v << std::defaultfloat << "\n";
  };
  const RingScaled r3 = ring_scaled(b, 3.0);
  os << "# the margin for excess channel noise: the same runs with the ring's phase noise raised by 3 dB (every other "
        "source as it is)\n";
  line("jitter_ring3db_ps", r3.jitter_ps, 4);
  line("jitter_off_ring3db_ps", r3.jitter_off_ps, 4);
  line("cancel_ring3db_db", r3.cancel_gain_db, 3);
  const double m = ring_margin_db(b, 6.0);
  if (std::isfinite(m)) {
    os << "# ring_noise_margin_6db_db: the rise of the ring's noise at which cancel_gain_db falls to 6 dB\n";
    line("ring_noise_margin_6db_db", m, 2);
  } else {
    os << "# ring_noise_margin_6db_db: none (no ring level gives a cancellation of 6 dB)\n";
  }
}

void print_ideal_figures(std::ostream& os, const Budget& b) {
  auto line = [&](const char* name, double v, int prec) {
    os << name << " = " << std::fixed << std::setprecision(prec) << v << std::defaultfloat << "\n";
  };
  os << "# the same runs with the DAC's charge divided by its gain ratio g (calibration ideal; INL, source/sink "
        "asymmetry and requantization left)\n";
  line("jitter_ideal_cal_ps", b.jitter_ps, 4);
  line("cancel_gain_ideal_cal_db", b.cancel_gain_db, 3);
  line("jitter_modulator_on_ideal_cal_ps", b.jitter_modulator_on_ps, 4);
  line("cancel_gain_modulator_ideal_cal_db", b.cancel_gain_modulator_db, 3);
}

void write_pn_csv(const std::string& path, const Budget& b, const std::string& run_label) {
  std::ofstream o(path);
  if (!o) fail("noise: cannot write " + path);
  o << "# phase noise by source, L(f) in dBc/Hz: ESTIMATES from .noise and the ring's impulse sensitivity function "
       "through the loop; the modulator from the model's run after lock ("
    << b.welch << ")" << (b.fixture ? "; NOISE KEYS ARE A FIXTURE" : "") << "\n";
  o << "# run: " << run_label << "\n";
  o << "# f0_hz " << num(b.f0_hz) << " bandwidth_mhz " << num(b.bandwidth_hz / 1e6) << " phase_margin_deg "
    << num(b.phase_margin_deg) << " jitter_ps " << num(b.jitter_ps) << " jitter_off_ps " << num(b.jitter_off_ps)
    << " cancel_gain_db " << num(b.cancel_gain_db) << " jitter_ring_ps " << num(b.jitter_ring_ps)
    << " jitter_filter_ps " << num(b.jitter_filter_ps) << " jitter_pump_ps " << num(b.jitter_pump_ps) << " jitter_dac_ps " << num(b.jitter_dac_ps)
    << " jitter_modulator_on_ps " << num(b.jitter_modulator_on_ps) << " jitter_modulator_off_ps "
    << num(b.jitter_modulator_off_ps) << " fixture " << (b.fixture ? 1 : 0) << "\n";
  o << "f_hz,ring,filter,pump,dac,modulator_on,modulator_off,total_on,total_off\n";
  auto db = [](double l) { return l > 0 ? 10 * std::log10(l) : -400.0; };
  for (std::size_t i = 0; i < b.f_hz.size(); ++i) {
    o << num(b.f_hz[i]) << "," << db(b.l_ring[i]) << "," << db(b.l_filter[i]) << "," << db(b.l_pump[i]) << "," << db(b.l_dac[i]) << ","
      << db(b.l_mod_on[i]) << "," << db(b.l_mod_off[i]) << "," << db(b.l_total_on[i]) << ","
      << db(b.l_total_off[i]) << "\n";
  }
  if (!o) fail("noise: write failed on " + path);
}

}  // namespace kc::noise
