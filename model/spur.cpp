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
  for (std::size_t start = 0; start + nseg <= x.size(); start += w.hop) {
    double mean = 0;
    for (std::size_t n = 0; n < nseg; ++n) mean += x[start + n];
    mean /= static_cast<double>(nseg);
    for (std::size_t n = 0; n < nseg; ++n) buf[n] = {(x[start + n] - mean) * win[n], 0.0};
    fft(buf);
    for (std::size_t k = 0; k < nb; ++k) {
      const double c = (k == 0 || k == nseg / 2) ? 1.0 : 2.0;  // one-sided
      w.psd[k] += c * std::norm(buf[k]) / (fs_hz * s2);
    }
    ++w.segments;
  }
  for (double& p : w.psd) p /= static_cast<double>(w.segments);
  w.f_hz.resize(nb);
  for (std::size_t k = 0; k < nb; ++k) w.f_hz[k] = static_cast<double>(k) * w.bin_hz;
  return w;
}

std::vector<Spur> find_spurs(const std::vector<double>& f_hz, const std::vector<double>& s_phi, double bin_hz,
                             const SpurSearch& how) {
  if (f_hz.size() != s_phi.size()) throw std::runtime_error("find_spurs: frequency and spectrum differ in length");
  if (!(bin_hz > 0)) throw std::runtime_error("find_spurs: bin width must be positive");
  const std::size_t n = s_phi.size();
  for (std::size_t k = 0; k < n; ++k)
    if (!std::isfinite(s_phi[k]) || s_phi[k] < 0)
      throw std::runtime_error("find_spurs: spectrum is not finite and non-negative at " + num(f_hz[k]) + " Hz");
  const long L = static_cast<long>(how.lobe), F = static_cast<long>(how.floor_half), N = static_cast<long>(n);
  const double thr = std::pow(10.0, how.threshold_db / 10.0);
  std::vector<Spur> out;
  std::vector<double> ring;
  for (long k = 1; k < N; ++k) {  // DC is never a line
    if (f_hz[k] < how.f_lo_hz || f_hz[k] > how.f_hi_hz) continue;
    bool top = true;
    for (long j = std::max(0L, k - L); j <= std::min(N - 1, k + L) && top; ++j)
      if (j != k && (s_phi[j] > s_phi[k] || (j < k && s_phi[j] == s_phi[k]))) top = false;
    if (!top) continue;
    ring.clear();
    for (long j = std::max(1L, k - F); j <= std::min(N - 1, k + F); ++j)
      if (j < k - L - 1 || j > k + L + 1) ring.push_back(s_phi[j]);
    if (ring.empty()) continue;
    std::nth_element(ring.begin(), ring.begin() + static_cast<long>(ring.size() / 2), ring.end());
    const double floor = ring[ring.size() / 2];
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

RefSpur ref_spur(const std::vector<double>& pe_s, const std::vector<double>& q_dac_c, double iup_a, double idn_a,
                 double t_reset_s, double tvco_s, double fref_hz, double z_fref_ohm, double kvco_hz_v) {
  if (pe_s.empty()) throw std::runtime_error("ref_spur: no periods");
  if (!q_dac_c.empty() && q_dac_c.size() != pe_s.size())
    throw std::runtime_error("ref_spur: DAC charge and phase error sequences differ in length");
  for (double v : {iup_a, idn_a, t_reset_s, tvco_s, fref_hz, z_fref_ohm, kvco_hz_v})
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
    if (pe >= 0)
      c = iup_a * seg(0, pe + t_reset_s) - idn_a * seg(pe, pe + t_reset_s);
    else
      c = iup_a * seg(0, t_reset_s) - idn_a * seg(pe, t_reset_s);
    if (!q_dac_c.empty()) c += (q_dac_c[k] / (2 * tvco_s)) * seg(pe, pe + 2 * tvco_s);
    acc += c;
  }
  RefSpur r;
  r.c1_a = std::abs(2 * fref_hz * acc / static_cast<double>(pe_s.size()));  // (2 / Tref) * mean
  r.v1_v = z_fref_ohm * r.c1_a;
  r.dbc = 20 * std::log10(kvco_hz_v * r.v1_v / (2 * fref_hz));
  return r;
}

double spur_detection_bound_dbc(const std::vector<double>& f_hz, const std::vector<double>& s_phi, double bin_hz,
                                const SpurSearch& how) {
  if (f_hz.size() != s_phi.size() || !(bin_hz > 0)) throw std::runtime_error("spur bound: bad spectrum");
  const long L = static_cast<long>(how.lobe), F = static_cast<long>(how.floor_half);
  const long N = static_cast<long>(s_phi.size());
  const double thr = std::pow(10.0, how.threshold_db / 10.0);
  double worst = 0;
  std::vector<double> ring;
  for (long k = 1; k < N; ++k) {
    if (f_hz[k] < how.f_lo_hz || f_hz[k] > how.f_hi_hz) continue;
    ring.clear();
    for (long j = std::max(1L, k - F); j <= std::min(N - 1, k + F); ++j)
      if (j < k - L - 1 || j > k + L + 1) ring.push_back(s_phi[j]);
    if (ring.empty()) continue;
    std::nth_element(ring.begin(), ring.begin() + static_cast<long>(ring.size() / 2), ring.end());
    // a line just at the threshold: its peak bin thr * floor, at most that much in each of its lobe bins
    worst = std::max(worst, ring[ring.size() / 2] * (thr - 1) * static_cast<double>(2 * L + 1) * bin_hz);
  }
  return worst > 0 ? 10 * std::log10(worst / 2) : -1e300;
}

}  // namespace kc::noise
