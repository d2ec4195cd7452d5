// model/spur.cpp: Welch spectra, line search and the reference spur (equations in model/spur.h).
#include "spur.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace kc::noise {

namespace {
constexpr double kPi = 3.14159265358979323846;

bool is_pow2(std::size_t n) { return n >= 1 && (n & (n - 1)) == 0; }

std::string num(double v) {
  char b[64];
  std::snprintf(b, sizeof b, "%.4g", v);
  return b;
}
}  // namespace

// Iterative radix-2 Cooley-Tukey FFT: bit-reversal permutation, then butterflies of growing length.
void fft(std::vector<std::complex<double>>& a) {
  const std::size_t n = a.size();
  if (!is_pow2(n)) throw std::runtime_error("fft: size " + std::to_string(n) + " is not a power of two");
  for (std::size_t i = 1, j = 0; i < n; ++i) {
    std::size_t bit = n >> 1;
    for (; j & bit; bit >>= 1) j ^= bit;
    j ^= bit;
    if (i < j) std::swap(a[i], a[j]);
  }
  for (std::size_t len = 2; len <= n; len <<= 1) {
    const double ang = -2 * kPi / static_cast<double>(len);  // e^(-j 2 pi / len)
    const std::complex<double> wl(std::cos(ang), std::sin(ang));
    for (std::size_t i = 0; i < n; i += len) {
      std::complex<double> w(1, 0);
      for (std::size_t k = 0; k < len / 2; ++k) {
        const std::complex<double> u = a[i + k], v = a[i + k + len / 2] * w;
        a[i + k] = u + v;
        a[i + k + len / 2] = u - v;
        w *= wl;
      }
    }
  }
}

std::size_t welch_segment_for(double fs_hz, double max_bin_hz) {
  if (!(fs_hz > 0) || !(max_bin_hz > 0)) throw std::runtime_error("welch: sample rate and bin must be positive");
  std::size_t n = 16;
  while (fs_hz / static_cast<double>(n) > max_bin_hz) n <<= 1;
  return n;
}

std::string Welch::describe() const {
  std::ostringstream s;
  s << "Welch: Hann windows, " << nseg << "-sample segments (" << num(bin_hz / 1e3) << " kHz bins, ENBW "
    << enbw_bins << " bins), " << num(100.0 * (1.0 - static_cast<double>(hop) / static_cast<double>(nseg)))
    << "% overlap, " << segments << " segments";
  return s.str();
}

Welch welch(const std::vector<double>& x, double fs_hz, std::size_t nseg, double overlap) {
  if (!(fs_hz > 0) || !std::isfinite(fs_hz)) throw std::runtime_error("welch: sample rate must be positive");
  if (!is_pow2(nseg) || nseg < 16)
    throw std::runtime_error("welch: segment length " + std::to_string(nseg) + " is not a power of two >= 16");
  if (!(overlap >= 0 && overlap <= 0.9)) throw std::runtime_error("welch: overlap must be within 0..0.9");
  if (x.size() < nseg)
    throw std::runtime_error("welch: " + std::to_string(x.size()) + " samples, fewer than one segment of " +
                             std::to_string(nseg));
  for (std::size_t i = 0; i < x.size(); ++i)
    if (!std::isfinite(x[i])) throw std::runtime_error("welch: sample " + std::to_string(i) + " is not finite");
  Welch w;
  w.fs_hz = fs_hz;
  w.nseg = nseg;
  w.bin_hz = fs_hz / static_cast<double>(nseg);
  w.hop = std::max<std::size_t>(1, static_cast<std::size_t>(std::lround(static_cast<double>(nseg) * (1 - overlap))));
  // periodic Hann window
  std::vector<double> win(nseg);
  double s2 = 0;
  for (std::size_t n = 0; n < nseg; ++n) {
    win[n] = 0.5 - 0.5 * std::cos(2 * kPi * static_cast<double>(n) / static_cast<double>(nseg));
    s2 += win[n] * win[n];
  }
  const std::size_t nb = nseg / 2 + 1;
  w.psd.assign(nb, 0.0);
  std::vector<std::complex<double>> buf(nseg);
  // two real segments a complex transform: z = a + j b, A[k] = (Z[k] + conj Z[n-k]) / 2,
  // B[k] = (Z[k] - conj Z[n-k]) / (2 j) (the same periodograms as one transform each)
  std::vector<std::size_t> starts;
  for (std::size_t start = 0; start + nseg <= x.size(); start += w.hop) starts.push_back(start);
  for (std::size_t i = 0; i < starts.size(); i += 2) {
    const bool pair = i + 1 < starts.size();
    double ma = 0, mb = 0;
    for (std::size_t n = 0; n < nseg; ++n) ma += x[starts[i] + n];
    ma /= static_cast<double>(nseg);
    if (pair) {
      for (std::size_t n = 0; n < nseg; ++n) mb += x[starts[i + 1] + n];
      mb /= static_cast<double>(nseg);
    }
    for (std::size_t n = 0; n < nseg; ++n)
      buf[n] = {(x[starts[i] + n] - ma) * win[n], pair ? (x[starts[i + 1] + n] - mb) * win[n] : 0.0};
    fft(buf);
    for (std::size_t k = 0; k < nb; ++k) {
      const double c = (k == 0 || k == nseg / 2) ? 1.0 : 2.0;  // one-sided
      const std::complex<double> z = buf[k], zc = std::conj(buf[(nseg - k) % nseg]);
      if (pair) {
        const std::complex<double> a = 0.5 * (z + zc), b = std::complex<double>(0, -0.5) * (z - zc);
        w.psd[k] += c * (std::norm(a) + std::norm(b)) / (fs_hz * s2);
      } else {
        w.psd[k] += c * std::norm(z) / (fs_hz * s2);
      }
    }
    w.segments += pair ? 2 : 1;
  }
  for (double& p : w.psd) p /= static_cast<double>(w.segments);
  w.f_hz.resize(nb);
  for (std::size_t k = 0; k < nb; ++k) w.f_hz[k] = static_cast<double>(k) * w.bin_hz;
  return w;
}

namespace {
// The floor find_spurs takes at every bin k >= 1: the median (element size/2 of the sorted ring) of the bins
// max(1, k-F) .. min(n-1, k+F) less k-L-1 .. k+L+1; NaN where that ring is empty. A sorted window slid one bin a
// step (two bins leave, two come: binary search and insertion), the same value as sorting each ring anew.
std::vector<double> ring_floors(const std::vector<double>& s, std::size_t lobe, std::size_t half) {
  const long N = static_cast<long>(s.size()), L = static_cast<long>(lobe), F = static_cast<long>(half);
  std::vector<double> fl(s.size(), std::nan(""));
  if (N < 2) return fl;
  std::vector<double> w;
  auto add = [&](long j) { w.insert(std::upper_bound(w.begin(), w.end(), s[j]), s[j]); };
  auto del = [&](long j) { w.erase(std::lower_bound(w.begin(), w.end(), s[j])); };
  // ring(k) = [max(1, k-F), k-L-2] u [k+L+2, min(N-1, k+F)]
  auto left_lo = [&](long k) { return std::max(1L, k - F); };
  auto right_hi = [&](long k) { return std::min(N - 1, k + F); };
  for (long j = left_lo(1); j <= 1 - L - 2; ++j) add(j);
  for (long j = 1 + L + 2; j <= right_hi(1); ++j) add(j);
  for (long k = 1; k < N; ++k) {
    if (!w.empty()) fl[k] = w[w.size() / 2];
    if (k + 1 >= N) break;
    // to ring(k+1): the left part [lo, k-L-2] -> [lo', k-L-1], the right part [k+L+2, hi] -> [k+L+3, hi']
    const long l0 = left_lo(k), l1 = left_lo(k + 1);
    if (l1 > l0 && l0 <= k - L - 2) del(l0);
    if (k - L - 1 >= l1) add(k - L - 1);
    const long r0 = right_hi(k), r1 = right_hi(k + 1);
    if (k + L + 2 <= r0) del(k + L + 2);
    if (r1 > r0 && r1 >= k + L + 3) add(r1);
  }
  return fl;
}

void check_spectrum(const std::vector<double>& f_hz, const std::vector<double>& s_phi, double bin_hz,
                    const char* who) {
  if (f_hz.size() != s_phi.size()) throw std::runtime_error(std::string(who) + ": frequency and spectrum differ in length");
  if (!(bin_hz > 0)) throw std::runtime_error(std::string(who) + ": bin width must be positive");
  for (std::size_t k = 0; k < s_phi.size(); ++k)
    if (!std::isfinite(s_phi[k]) || s_phi[k] < 0)
      throw std::runtime_error(std::string(who) + ": spectrum is not finite and non-negative at " + num(f_hz[k]) + " Hz");
}

std::vector<Spur> lines_with(const std::vector<double>& f_hz, const std::vector<double>& s_phi, double bin_hz,
                             const SpurSearch& how, const std::vector<double>& fl) {
  const long L = static_cast<long>(how.lobe), N = static_cast<long>(s_phi.size());
  const double thr = std::pow(10.0, how.threshold_db / 10.0);
  std::vector<Spur> out;
  for (long k = 1; k < N; ++k) {  // DC is never a line
    if (f_hz[k] < how.f_lo_hz || f_hz[k] > how.f_hi_hz) continue;
    bool top = true;
    for (long j = std::max(0L, k - L); j <= std::min(N - 1, k + L) && top; ++j)
      if (j != k && (s_phi[j] > s_phi[k] || (j < k && s_phi[j] == s_phi[k]))) top = false;
    if (!top) continue;
    const double floor = fl[k];
    if (std::isnan(floor)) continue;
    if (!(s_phi[k] > floor * thr)) continue;
    double p = 0;
    for (long j = std::max(1L, k - L); j <= std::min(N - 1, k + L); ++j) p += std::max(0.0, s_phi[j] - floor);
    p *= bin_hz;
    Spur s;
    s.f_hz = f_hz[k];
    s.power_rad2 = p;
    s.dbc = 10 * std::log10(p / 2);
    s.above_floor_db = floor > 0 ? 10 * std::log10(s_phi[k] / floor) : 1e300;
    out.push_back(s);
  }
  std::sort(out.begin(), out.end(), [](const Spur& a, const Spur& b) { return a.power_rad2 > b.power_rad2; });
  return out;
}
}  // namespace

std::vector<Spur> find_spurs(const std::vector<double>& f_hz, const std::vector<double>& s_phi, double bin_hz,
                             const SpurSearch& how) {
  check_spectrum(f_hz, s_phi, bin_hz, "find_spurs");
  return lines_with(f_hz, s_phi, bin_hz, how, ring_floors(s_phi, how.lobe, how.floor_half));
}

RefSpur ref_spur(const std::vector<double>& pe_s, const std::vector<double>& q_dac_c, double iup_a, double idn_a,
                 double t_reset_s, double tvco_s, double fref_hz, double z_fref_ohm, double kvco_hz_v,
                 double ls_dn_s) {
  if (pe_s.empty()) throw std::runtime_error("ref_spur: no periods");
  if (!q_dac_c.empty() && q_dac_c.size() != pe_s.size())
    throw std::runtime_error("ref_spur: DAC charge and phase error sequences differ in length");
  for (double v : {iup_a, idn_a, t_reset_s, tvco_s, fref_hz, z_fref_ohm, kvco_hz_v, ls_dn_s})
    if (!std::isfinite(v) || v < 0) throw std::runtime_error("ref_spur: a parameter is negative or not finite");
  const double w = 2 * kPi * fref_hz;
  const std::complex<double> j(0, 1);
  // integral of e^(-j w t) over [a, b] = (e^(-j w a) - e^(-j w b)) / (j w)
  auto seg = [&](double a, double b) { return (std::exp(-j * w * a) - std::exp(-j * w * b)) / (j * w); };
  std::complex<double> acc(0, 0);
  for (std::size_t k = 0; k < pe_s.size(); ++k) {
    const double pe = pe_s[k];
    if (!std::isfinite(pe)) throw std::runtime_error("ref_spur: phase error " + std::to_string(k) + " is not finite");
    std::complex<double> c;
    if (pe >= 0)  // the down pulse held for W = ls_dn_s with ls (0: the plain loop's tr)
      c = iup_a * seg(0, pe + t_reset_s) - idn_a * seg(pe, pe + std::max(t_reset_s, ls_dn_s));
    else
      c = iup_a * seg(0, t_reset_s) - idn_a * seg(pe, std::max(t_reset_s, pe + ls_dn_s));
    if (!q_dac_c.empty()) c += (q_dac_c[k] / (2 * tvco_s)) * seg(pe, pe + 2 * tvco_s);
    acc += c;
  }
  RefSpur r;
  r.c1_a = std::abs(2 * fref_hz * acc / static_cast<double>(pe_s.size()));  // (2 / Tref) * mean
  r.v1_v = z_fref_ohm * r.c1_a;
  r.dbc = 20 * std::log10(kvco_hz_v * r.v1_v / (2 * fref_hz));
  return r;
}

double hann_response(double delta) {
  auto d = [](double x) { return std::fabs(x) < 1e-12 ? 1.0 : std::sin(kPi * x) / (kPi * x); };
  const double h = 0.5 * d(delta) + 0.25 * d(delta - 1) + 0.25 * d(delta + 1);
  return (h / 0.5) * (h / 0.5);
}

namespace {
// the bound at each candidate bin (P_min,k, rad^2) and where it is largest
struct BoundAt {
  double p_rad2 = 0, f_hz = 0;
};
BoundAt bound_at(const std::vector<double>& f_hz, const std::vector<double>& s_phi, double bin_hz,
                 const SpurSearch& how, const std::vector<double>& fl) {
  const long N = static_cast<long>(s_phi.size());
  const double thr = std::pow(10.0, how.threshold_db / 10.0);
  const double per_floor = (thr - 1) * kHannEnbwBins * bin_hz / hann_response(0.5);
  BoundAt b;
  bool any = false;
  for (long k = 1; k < N; ++k) {
    if (f_hz[k] < how.f_lo_hz || f_hz[k] > how.f_hi_hz || std::isnan(fl[k])) continue;
    const double p = fl[k] * per_floor;
    if (!any || p > b.p_rad2) {
      b.p_rad2 = p;
      b.f_hz = f_hz[k];
    }
    any = true;
  }
  if (!any) throw std::runtime_error("spur bound: no candidate bin between " + num(how.f_lo_hz) + " and " +
                                     num(how.f_hi_hz) + " Hz");
  return b;
}

std::string freq_text(double f) {
  char b[64];
  if (f >= 1e6) std::snprintf(b, sizeof b, "%.4g MHz", f / 1e6);
  else std::snprintf(b, sizeof b, "%.4g kHz", f / 1e3);
  return b;
}
}  // namespace

double spur_detection_bound_dbc(const std::vector<double>& f_hz, const std::vector<double>& s_phi, double bin_hz,
                                const SpurSearch& how) {
  check_spectrum(f_hz, s_phi, bin_hz, "spur bound");
  const BoundAt b = bound_at(f_hz, s_phi, bin_hz, how, ring_floors(s_phi, how.lobe, how.floor_half));
  return b.p_rad2 > 0 ? 10 * std::log10(b.p_rad2 / 2) : -1e300;
}

SpurFigure spur_figure(const std::vector<double>& f_hz, const std::vector<double>& s_phi, double bin_hz,
                       const SpurSearch& how, std::vector<Spur>* lines_out) {
  check_spectrum(f_hz, s_phi, bin_hz, "spur search");
  const std::vector<double> fl = ring_floors(s_phi, how.lobe, how.floor_half);
  const BoundAt b = bound_at(f_hz, s_phi, bin_hz, how, fl);
  const auto lines = lines_with(f_hz, s_phi, bin_hz, how, fl);
  SpurFigure r;
  r.bound_dbc = b.p_rad2 > 0 ? 10 * std::log10(b.p_rad2 / 2) : -1e300;
  r.lines = lines.size();
  if (!lines.empty()) {
    r.line_dbc = lines.front().dbc;
    r.line_hz = lines.front().f_hz;
  }
  if (!lines.empty() && r.line_dbc >= r.bound_dbc) {
    r.is_line = true;
    r.f_hz = r.line_hz;
    r.dbc = r.line_dbc;
  } else {
    r.f_hz = b.f_hz;
    r.dbc = r.bound_dbc;
  }
  if (lines_out) *lines_out = lines;
  return r;
}

std::string SpurFigure::describe() const {
  char b[320];
  if (is_line)
    std::snprintf(b, sizeof b, "line at %s, %.2f dBc (%zu lines; bound %.2f dBc)", freq_text(f_hz).c_str(), dbc,
                  lines, bound_dbc);
  else if (lines > 0)
    std::snprintf(b, sizeof b, "no line above the bound: bound %.2f dBc (set at %s; %zu lines below it, the largest "
                  "%.2f dBc at %s)", bound_dbc, freq_text(f_hz).c_str(), lines, line_dbc, freq_text(line_hz).c_str());
  else
    std::snprintf(b, sizeof b, "no line: bound %.2f dBc (set at %s)", bound_dbc, freq_text(f_hz).c_str());
  return b;
}

}  // namespace kc::noise
