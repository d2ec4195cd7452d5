// model/noise.h: the loop's transfer functions, the noise sources and the jitter, cancellation and spur
// figures of kcsim. Every noise figure is an ESTIMATE: the sources come from .noise and the ring's impulse
// sensitivity function (fit keys of the noise benches), taken through the loop's linear transfer; the
// modulator's own error comes from the model's time-domain run after lock. No figure is the jitter of a
// noiseless transient. Equations and what is not modelled: model/README.md, "Noise and jitter (estimates)".
//
// Units: SI throughout (Hz, s, A, V, F, Ohm, C); phase in rad. S_* are one-sided phase spectral densities
// at the output (rad^2/Hz); the single-sideband phase noise is L(f) = S_phi(f) / 2 (dBc/Hz as 10 log10 L).
#pragma once
#include <complex>
#include <map>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

#include "spur.h"

namespace kc::noise {

// ---------------------------------------------------------------------------------------------------------
// Fit file values ("name = v1 v2 ..." lines; '#' starts a comment). The model's own reader may be used
// instead: everything here takes the map.
using FitMap = std::map<std::string, std::vector<double>>;
FitMap read_fit_file(const std::string& path);                  // throws "fit: ..." on a bad line or file
const std::vector<double>& fit_values(const FitMap& fit, const std::string& key);  // throws on a missing key
double fit_value(const FitMap& fit, const std::string& key);    // a one-number key

// ---------------------------------------------------------------------------------------------------------
// The loop filter seen as one (docs/loop.md, "The loop filter"; circuits/kc_lf.sp's header): the ring follows
// the mean of the two halves, and each half takes the whole current of its period, so the mean responds as
// one filter of half the resistances and twice the capacitances:
//     R = Rz/2, C1 = 2 C1h, C2 = 2 C2h, Rc = Rch/2, Cc = 2 Cch.
// The tap (Rc to Cc, the comparator's) hangs on the integrating node z, as in kc_lf:
//     Z(f) = 1/(j w C2) || ( R + 1/(j w C1) || (Rc + 1/(j w Cc)) ),  w = 2 pi f
// A zero capacitance means the branch is absent (C2 = 0; Cc = 0 removes the tap).
struct LoopFilter {
  double r_ohm = 0, c1_f = 0, c2_f = 0, rc_ohm = 0, cc_f = 0;
};
LoopFilter equivalent_filter(double rz_half_ohm, double c1_half_f, double c2_half_f, double rc_half_ohm,
                             double cc_half_f);
std::complex<double> filter_z(const LoopFilter& lf, double f_hz);

// Open loop (charge-pump PLL, phase in rad at the PFD; Kpd = Icp / 2 pi A/rad, the ring 2 pi Kvco rad/s/V,
// the divider 1/N, the PFD's sampling and the divider's delay as e^(-j w Td)):
//     L(f) = (Icp / 2 pi) * Z(f) * (2 pi Kvco) / (N * j 2 pi f) * e^(-j 2 pi f Td)
//          = Icp * Kvco * Z(f) / (j 2 pi f N) * e^(-j 2 pi f Td)
// Td = Tref/2 (the PFD samples once a period: a zero-order hold, docs/loop.md) + the divider's delay.
struct LoopGain {
  double icp_a = 0, kvco_hz_v = 0, n = 0, fref_hz = 0, delay_s = 0;
  LoopFilter lf;
  double f0_hz() const { return n * fref_hz; }
};
std::complex<double> open_loop(const LoopGain& g, double f_hz);
double open_loop_phase_deg(const LoopGain& g, double f_hz);  // unwrapped: arg Z - 90 - 360 f Td
// From a phase (or time) error at the PFD to the output, times N: G(f) = L / (1 + L)  (low-pass).
std::complex<double> lowpass(const LoopGain& g, double f_hz);
// From the ring's own phase to the output: 1 / (1 + L)  (high-pass).
std::complex<double> highpass(const LoopGain& g, double f_hz);

// bandwidth: the lowest f with |L(f)| = 1 (searched on a log grid from 1 kHz to fref/2, then bisected);
// phase margin = 180 + arg L(fc) in degrees. Throws "loop: ..." if |L| does not cross 1 there.
struct Crossing {
  double bandwidth_hz = 0, phase_margin_deg = 0;
};
Crossing unity_crossing(const LoopGain& g);

// The loop at a band and lock voltage from the fit (the same table reading as the model's ring and pump,
// model/table.h: Kvco = dT_b/dvc, the central difference at a table point): Kvco from ring_f_ghz_b<band>
// against ring_vc_v, Icp = (Iup + Idn)/2 from the pump table at vc, the filter from lf_* (one half, corner
// spread included), Td = 1/(2 fref) + div_delay_ps (0 if the key is absent).
// A vc within kTableMarginV outside the tables' ends is read on the end's straight line (model/table.h), as the
// closed loop reads it; further out both fail ("loop: ... outside the ring's table", "pump: ...").
constexpr double kTableMarginV = 0.005;
LoopGain loop_gain_from_fit(const FitMap& fit, int band, double vc_v, double n, double fref_hz);

struct PumpParams {
  double iup_a = 0, idn_a = 0, t_reset_s = 0;
  double icp_a() const { return 0.5 * (iup_a + idn_a); }
};
PumpParams pump_from_fit(const FitMap& fit, double vc_v);  // cp_iup_ua, cp_idn_ua at vc; pfd_reset_ps

// ---------------------------------------------------------------------------------------------------------
// Noise keys of the fit (model/README.md, "Fit keys used": the noise benches append them).
struct NoiseFit {
  double ring_pn_dbc_hz_1mhz = 0;  // the ring's 1/f^2 phase noise at 1 MHz offset, free running
  double ring_flicker_corner_hz = 0;
  double ring_f_noise_ghz = 0;     // the frequency at which it was made
  double cp_in_a2_hz = 0;          // pump output current noise, one leg on (one-sided A^2/Hz)
  double cp_flicker_corner_hz = 0;
  double dac_in_a2_hz = 0;         // DAC output current noise at full scale, on
  double dac_flicker_corner_hz = 0;
  bool fixture = false;            // the values are a fixture, not a bench's (a "# fixture" comment line)
};
NoiseFit noise_fit_from(const FitMap& fit);  // throws "noise fit: missing key '...'" or a bad value

// Per reference period after lock, from the model's time-domain run (one entry a period).
struct PeriodSeries {
  std::vector<double> pe_s;      // phase error t(div) - t(ref), s
  std::vector<double> e;         // the modulator's accumulated error E, VCO periods
  std::vector<double> q_dac_c;   // the DAC's charge into the filter, sourced positive, C (0 with cancel off)
  std::vector<double> dac_code;  // signed DAC code (its magnitude sets the noise share)
  std::vector<double> q_pump_c;  // optional: the pump's charge in the period, as the run had it
  std::vector<double> q_err_c;   // optional: the modulator's charge error directly (else from the above)
  double tvco_s = 0;             // VCO period at lock
  double dac_pulse_vco = 2;      // the DAC's pulse (kc_div's en), VCO periods: 2, or 4 with w4 = 1 (the segmented
                                 // quantizer's mode: its running sum spans -2..+2 periods, the DAC's full scale
                                 // doubled by a pulse twice as long); only 2 or 4
  double ls_dn_s = 0;            // the low-spur configuration: the pump's dn leg held on for the DAC's en, W =
                                 // dac_pulse_vco Tvco (s); 0 in the plain loop. Its noise duty (pump_si_on), the
                                 // reference spur's down pulse, and the loop's gain I_up (noise_run) take it
};

// The modulator's charge error of period k, the source the loop answers: with the run's pump charge, the
// period's whole charge less the loop's own linear correction (the pump's answer to the ring's timing
// error pe - E Tvco at the mean Icp):
//     q_err[k] = q_pump[k] + q_dac[k] - Icp * (pe[k] - E[k] * Tvco)
// which keeps what the pump's currents do beyond the linear loop (Iup against Idn, the halves' voltages);
// without it, the pump charge of the divider edge E[k] VCO periods late (Iup for E > 0, Idn for E < 0):
//     q_err[k] = I(E) * E[k] * Tvco + q_dac[k]
// q_dac is negative when the DAC cancels, 0 with cancellation off. (A constant in q_err, the static offset,
// goes with each Welch segment's mean.)
std::vector<double> modulator_charge(const PeriodSeries& s, const PumpParams& p);

// Sources at the output (one-sided S_phi, rad^2/Hz). Each takes its transfer from LoopGain.
//  ring:  L_free(f) = 10^(pn/10) * (1 MHz / f)^2 * (f0 / f_noise)^2 * (1 + f_flicker / f)
//         S = 2 L_free |1/(1+L)|^2
//  pump:  each leg's noise reaches the filter only while the leg is on: up for tr + pe+ (pe+ = max(pe, 0)),
//         down for tr + pe- (pe- = max(-pe, 0)), duties d_up = (tr + mean pe+) fref, d_dn = (tr + mean pe-) fref.
//         With the low-spur configuration the down leg is on for max(tr + pe-, W) a period (W the DAC's en,
//         PeriodSeries::ls_dn_s): d_dn = mean max(tr + pe-, W) fref, about W fref against tr fref (pump_si_on).
//         A gate of duty d passes d of a white noise (its products with every harmonic of the gate fold
//         down: sum of |c_m|^2 = d) but only d^2 of a noise slow against fref (the gate's mean, c_0 = d):
//         S_i = in2 * ( (d_up + d_dn) + (d_up^2 + d_dn^2) * fc / f );  S = (2 pi N / Icp)^2 S_i |G|^2
//         (the legs independent; d_up + d_dn = (2 tr + mean|pe|) fref)
//  DAC:   on Tp a period (its pulse: Tp = 2 Tvco, or 4 Tvco with w4 = 1, PeriodSeries::dac_pulse_vco), its
//         white noise in proportion to the cells on (|code| of code_fs), its flicker (taken as common to the
//         cells of a side, a shared bias) with the square of each side's duty:
//         d_snk = Tp fref mean(code+) / code_fs, d_src likewise (code+ = the code when it sinks, else 0)
//         S_i = in2_fs * ( (d_snk + d_src) + (d_snk^2 + d_src^2) * fc / f );  S likewise
//         (the same code on a pulse twice as long: twice the white part, four times the flicker part)
//  modulator: t_eq[k] = q_err[k] / Icp (the equivalent time error at the PFD, s) as a sequence at fref;
//         its Welch PSD S_t (s^2/Hz) is that of the equivalent impulse train below fref/2, and
//         S = (2 pi f0)^2 S_t(f) |G(f)|^2   (f0 = N fref, so 2 pi f0 t = N * 2 pi fref t)
//  filter: the thermal noise of the filter's resistors (4 k T R, R and Rc of the equivalent filter, kT at
//         the corner's temperature) reaches the ring's control through the network (the pump and DAC are
//         current sources: open) and the output as the ring's own phase does:
//         S = (Kvco / f)^2 * S_vc(f) * |1/(1+L)|^2,  phi = 2 pi Kvco * integral vc dt
//         S_vc = 4 k T R |T_R|^2 + 4 k T Rc |T_Rc|^2, T_R = v(lf) / e_R and T_Rc = v(lf) / e_Rc
//         (a source in series with each resistor; nodal analysis of lf and z)
double ring_free_ssb(const NoiseFit& nf, double f0_hz, double f_hz);  // L_free (linear, 1/Hz)
double filter_vc_psd(const LoopFilter& lf, double temp_k, double f_hz);  // S_vc, V^2/Hz one-sided
double s_filter(const LoopGain& g, double temp_k, double f_hz);
double corner_temp_k(const std::string& corner);  // tt 25 C, ss 125 C, ff -40 C (docs/conventions.md); throws
double s_ring(const LoopGain& g, const NoiseFit& nf, double f_hz);
double s_current(const LoopGain& g, double si_a2_hz, double f_hz);    // (2 pi N/Icp)^2 S_i |G|^2
// mean_late_s = mean max(pe, 0), mean_early_s = mean max(-pe, 0)
double pump_si(const NoiseFit& nf, const PumpParams& p, double mean_late_s, double mean_early_s, double fref_hz,
               double f_hz);
// the same from the legs' mean times on a period: S_i = in2 ((d_up + d_dn) + (d_up^2 + d_dn^2) fc / f), d = t fref
double pump_si_on(const NoiseFit& nf, double t_up_on_s, double t_dn_on_s, double fref_hz, double f_hz);
// the legs' mean times on over a series: up tr + pe+, down max(tr + pe-, W) (W = s.ls_dn_s, 0 plain)
std::pair<double, double> pump_on_times(const PeriodSeries& s, double t_reset_s);
// mean_sink_code = mean of the code when it sinks (else 0), mean_source_code likewise (magnitudes);
// pulse_s = the DAC's pulse length Tp (2 Tvco, or 4 Tvco with w4 = 1)
double dac_si(const NoiseFit& nf, double mean_sink_code, double mean_source_code, double code_fs, double pulse_s,
              double fref_hz, double f_hz);

// Integrals: over a grid assumed piecewise power law between points (exact for any f^b between two
// points, so exact for flat and 1/f^n spectra); and over Welch bins (each bin k covers
// [f_k - b/2, f_k + b/2], cut to [f_lo, f_hi]).
double integrate_powerlaw(const std::vector<double>& f, const std::vector<double>& s);
double integrate_bins(const std::vector<double>& f, const std::vector<double>& s, double bin_hz, double f_lo,
                      double f_hi);
std::vector<double> log_grid(double f_lo, double f_hi, int per_decade);
// jitter = sqrt(2 * integral L df) / (2 pi f0) = sqrt(integral S_phi df) / (2 pi f0)
double jitter_s(double phase_var_rad2, double f0_hz);
// FoM = 10 log10( (jitter / 1 s)^2 * (power / 1 mW) ) dB (Gao, Klumperink, Geraedts and Nauta, TCAS-II 2009)
double fom_db(double jitter_s, double power_mw);

// ---------------------------------------------------------------------------------------------------------
struct NoiseInputs {
  LoopGain loop;
  NoiseFit fit;
  PumpParams pump;
  double dac_code_fs = 63;  // full-scale DAC code magnitude
  PeriodSeries on;          // cancellation on, after calibration
  PeriodSeries off;         // the same run with cancel_en = 0
  double f_lo_hz = 1e4, f_hi_hz = 125e6;
  double max_bin_hz = 1e4;  // Welch bin at most this (segment from welch_segment_for)
  double overlap = 0.5;
  double power_mw = 0;      // for the FoM; 0: not given
  double temp_k = 298.15;   // the corner's temperature, for the filter's resistors
};

struct Budget {
  double f0_hz = 0, bandwidth_hz = 0, phase_margin_deg = 0;
  // integrated phase variance, rad^2, f_lo..f_hi
  double var_ring = 0, var_filter = 0, var_pump_on = 0, var_pump_off = 0, var_dac = 0, var_mod_on = 0, var_mod_off = 0;
  double jitter_ps = 0, jitter_off_ps = 0, cancel_gain_db = 0, cancel_gain_modulator_db = 0;
  double jitter_ring_ps = 0, jitter_filter_ps = 0, jitter_pump_ps = 0, jitter_dac_ps = 0, jitter_modulator_on_ps = 0,
         jitter_modulator_off_ps = 0;
  double ref_spur_dbc = 0, ref_spur_v1_v = 0;
  bool frac_spur_found = false;
  double frac_spur_dbc = 0, frac_spur_hz = 0, frac_spur_bound_dbc = 0;
  double frac_spur_max_dbc = 0;  // 10 log10(var_mod_on / 2): the whole modulator path as one line (an upper bound)
  double fom_db = 0;  // 0 if no power given
  // cross-check (filled by noise_from_runs): the runs' own output timing error pe - E Tvco (the loop's response
  // to the modulator, the model's loop being noiseless but for its comparator), Welch, 10 kHz..125 MHz; < 0: none
  double td_modulator_on_ps = -1, td_modulator_off_ps = -1;
  bool fixture = false;
  std::string welch;  // Welch::describe() of the modulator spectra
  // the phase noise by source on a log grid, L(f) linear (1/Hz)
  std::vector<double> f_hz, l_ring, l_filter, l_pump, l_dac, l_mod_on, l_mod_off, l_total_on, l_total_off;
};

// Throws std::runtime_error "noise: ..." on a missing source (an empty series, no fit) or a PSD that is
// not finite, naming the source.
Budget noise_budget(const NoiseInputs& in);

// The margin for excess channel noise in the ring (the issue "The ring's noise estimate, cross-checked and with
// its margin"): the budget's figures with the ring's phase variance times 10^(db/10), every other source as it
// is (the ring's part enters jitter_ps and jitter_off_ps alike, as var_ring):
//   jitter(db) = sqrt(V_others + var_ring 10^(db/10)) / (2 pi f0), cancel(db) = 20 log10(jitter_off / jitter_on)
// ring_margin_db: the rise of the ring's noise at which the cancellation falls to target_db, in closed form:
//   (V_off + r a) = k (V_on + r a), k = 10^(target/10), r = var_ring, a = 10^(X/10) - 1:
//   X = 10 log10(1 + (V_off - k V_on) / (r (k - 1)))  (V_on, V_off with the ring's part)
// NaN when no ring level gives the target (with no ring noise at all the cancellation is already below it) or the
// budget has no ring part.
struct RingScaled {
  double jitter_ps = 0, jitter_off_ps = 0, cancel_gain_db = 0;
};
RingScaled ring_scaled(const Budget& b, double db);
double ring_margin_db(const Budget& b, double target_db);
// prints jitter_ring3db_ps, jitter_off_ring3db_ps, cancel_ring3db_db and ring_noise_margin_6db_db (the rise of the
// ring's noise at which cancel_gain_db falls to 6 dB, the row's limit; "none" as a comment when there is none)
void print_ring_margin(std::ostream& os, const Budget& b);

// "name = number" lines (kcsim prints them), each noise figure preceded by a comment saying it is an
// estimate; and the phase-noise-by-source CSV for scripts/plot_noise.sh (kcsim --pn-csv FILE).
void print_figures(std::ostream& os, const Budget& b);
// The ideal-calibration figures of the same runs: jitter_ideal_cal_ps, cancel_gain_ideal_cal_db,
// jitter_modulator_on_ideal_cal_ps, cancel_gain_modulator_ideal_cal_db.
void print_ideal_figures(std::ostream& os, const Budget& ideal);
void write_pn_csv(const std::string& path, const Budget& b, const std::string& run_label);

}  // namespace kc::noise
