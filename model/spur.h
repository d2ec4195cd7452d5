// model/spur.h: spectra of per-reference-period sequences (Welch's averaged periodogram) and the spurs the
// model reports (frac_spur_dbc from the modulator path's spectrum, ref_spur_dbc from the per-period current
// pulses). Every figure made from these is an estimate of the model (see model/README.md, "Noise and jitter
// (estimates)").
#pragma once
#include <complex>
#include <cstddef>
#include <string>
#include <vector>

namespace kc::noise {

// One-sided power spectral density by Welch's method (P. D. Welch, "The use of fast Fourier transform for
// the estimation of power spectra", IEEE Trans. Audio Electroacoustics, 1967): segments of nseg samples,
// a periodic Hann window w[n] = 0.5 - 0.5 cos(2 pi n / nseg), consecutive segments shifted by hop samples,
// each segment's mean removed, periodograms averaged:
//     P[k] = c_k * |sum_n w[n] x[n] e^(-j 2 pi k n / nseg)|^2 / (fs * sum_n w[n]^2),  k = 0 .. nseg/2
// with c_k = 2 except at DC and fs/2 (c_k = 1), so that sum_k P[k] * fs / nseg is the mean square of x
// (Parseval). Units: x's unit squared per hertz. f[k] = k * fs / nseg.
struct Welch {
  double fs_hz = 0, bin_hz = 0;
  std::size_t nseg = 0, hop = 0, segments = 0;
  double enbw_bins = 1.5;  // the Hann window's equivalent noise bandwidth, in bins
  std::vector<double> f_hz, psd;
  std::string describe() const;  // "Welch: Hann, 32768-sample segments (7.63 kHz bins), 50% overlap, 9 segments"
};

// nseg must be a power of two (>= 16), overlap in [0, 0.9]; x must hold at least nseg finite samples.
// Throws std::runtime_error with the reason ("welch: ...") otherwise.
Welch welch(const std::vector<double>& x, double fs_hz, std::size_t nseg, double overlap = 0.5);

// The smallest power-of-two segment whose bin fs/nseg is at most max_bin_hz.
std::size_t welch_segment_for(double fs_hz, double max_bin_hz);

// In-place radix-2 FFT (size a power of two), X[k] = sum_n x[n] e^(-j 2 pi k n / n_total).
void fft(std::vector<std::complex<double>>& a);

// A line in a one-sided phase spectrum S_phi (rad^2/Hz). power_rad2 is the line's mean-square phase
// (floor removed, summed over its main lobe times the bin width); a phase tone A sin(2 pi f t) has
// mean square A^2 / 2 and, in narrowband FM, each sideband at 20 log10(A / 2) dBc, so
//     dbc = 10 log10(power_rad2 / 2).
struct Spur {
  double f_hz = 0, power_rad2 = 0, dbc = 0, above_floor_db = 0;
};

// The method (stated in model/README.md): the floor at bin k is the median of the bins k-floor_half ..
// k+floor_half leaving out the lobe k-lobe-1 .. k+lobe+1; bin k is a line if it is the largest bin within
// +-lobe and exceeds the floor by threshold_db; its power is the sum over k-lobe .. k+lobe of (P - floor)
// times the bin width (the Hann main lobe holds more than 99.9% of a line within +-3 bins). Only bins with
// f_lo <= f <= f_hi are candidates. Sorted by power, largest first.
struct SpurSearch {
  double f_lo_hz = 0, f_hi_hz = 1e300;
  double threshold_db = 10;
  std::size_t lobe = 3, floor_half = 32;
};
std::vector<Spur> find_spurs(const std::vector<double>& f_hz, const std::vector<double>& s_phi,
                             double bin_hz, const SpurSearch& how = {});

// The reference spur from the per-period current pulses (narrowband FM):
//   the pump and DAC current of period k, i_k(t) for t from its reference edge, gives the fundamental
//       c1 = (2 / Tref) * mean_k integral i_k(t) e^(-j 2 pi fref t) dt        (Fourier series, amplitude)
//   (a steady leakage current has no fundamental; the modulator's varying part goes to noise and the
//   fractional spurs), the control ripple V1 = |Z(fref)| * |c1|, the frequency deviation Kvco * V1 and
//       ref_spur_dbc = 20 log10( Kvco * V1 / (2 fref) ).
// Pulses of period k (PFD with reset overlap tr; pe = t(div) - t(ref)):
//   pe >= 0: up on [0, pe + tr], down on [pe, pe + tr];  pe < 0: down on [pe, tr], up on [0, tr];
//   the DAC: q_dac (signed, sourced positive) spread evenly over [pe, pe + 2 Tvco] (its enable is two
//   VCO periods from the divider edge).
//   With the low-spur configuration (ls_dn_s = W > 0, the DAC's en: the pump's dn held on for it) the down pulse
//   is [pe, pe + max(tr, W)] (pe >= 0) or [pe, max(tr, pe + W)] (pe < 0); ls_dn_s = 0 the plain loop.
struct RefSpur {
  double c1_a = 0, v1_v = 0, dbc = 0;
};
RefSpur ref_spur(const std::vector<double>& pe_s, const std::vector<double>& q_dac_c, double iup_a,
                 double idn_a, double t_reset_s, double tvco_s, double fref_hz, double z_fref_ohm,
                 double kvco_hz_v, double ls_dn_s = 0);

}  // namespace kc::noise

namespace kc::noise {
// The periodic Hann window's response to a line between bins (N large: the window's transform as a sum of
// three sinc terms): a line of mean square P at delta bins from bin k's centre, |delta| <= 1/2, gives bin k
//     P[k] = P * W(delta) / (ENBW * bin),   W(delta) = |H(delta) / H(0)|^2,
//     H(delta) = 0.5 D(delta) + 0.25 D(delta - 1) + 0.25 D(delta + 1),  D(x) = sin(pi x) / (pi x),
// ENBW = 1.5 bins. At a bin centre W = 1; halfway between bins W(1/2) = (0.8488)^2 = 0.7205 (the scalloping
// loss, 1.42 dB), the smallest over |delta| <= 1/2. hann_response(delta) is W(delta).
double hann_response(double delta_bins);
constexpr double kHannEnbwBins = 1.5;

// The smallest line find_spurs would report, as dBc, the largest over the candidate bins (so that no line above
// it stands anywhere in f_lo .. f_hi): at bin k, with F_k the floor find_spurs takes there (the median of the
// ring), a line is reported when its peak bin F_k + P W / (ENBW bin) exceeds thr F_k, thr = 10^(threshold_db/10);
// the worst place for it is halfway between two bins, W(1/2), so
//     P_min,k = (thr - 1) * F_k * ENBW * bin / W(1/2),   bound = 10 log10(max_k P_min,k / 2) dBc.
// (On a flat spectrum of level F: (thr - 1) F 1.5 bin / 0.7205; thr = 10 dB: 18.74 F bin.) A line of P_min
// at a bin centre stands (W = 1) and is found; a line below the bound is never found. Throws on a bad spectrum
// (lengths differ, bin not positive, a value not finite or negative) or when no bin is a candidate.
double spur_detection_bound_dbc(const std::vector<double>& f_hz, const std::vector<double>& s_phi,
                                double bin_hz, const SpurSearch& how = {});

// What the search found, said as what it is: the largest line (is_line, f_hz, dbc) when it stands at or above the
// bound, else the bound (is_line = false, dbc = bound_dbc, f_hz = the bin where the bound is set: the worst place).
// A line found below the bound is not the figure: a larger one could stand unseen where the floor is higher (it is
// kept in line_dbc, line_hz). bound_dbc is given in both cases; lines is the number of lines found.
struct SpurFigure {
  bool is_line = false;
  double f_hz = 0, dbc = 0, bound_dbc = 0;
  double line_dbc = 0, line_hz = 0;  // the largest line found (lines > 0)
  std::size_t lines = 0;
  std::string describe() const;  // "line at 499.7 kHz, -72.31 dBc ..." or "no line above the bound: bound ..."
};
// lines_out (if given): every line find_spurs found, largest first.
SpurFigure spur_figure(const std::vector<double>& f_hz, const std::vector<double>& s_phi, double bin_hz,
                       const SpurSearch& how = {}, std::vector<Spur>* lines_out = nullptr);
}  // namespace kc::noise
