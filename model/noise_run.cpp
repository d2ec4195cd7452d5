// model/noise_run.cpp: the model's two runs for the noise estimate (noise_run.h).
#include "noise_run.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace kc::noise {

namespace {
[[noreturn]] void fail(const std::string& m) { throw std::runtime_error("noise run: " + m); }
}  // namespace

FitMap noise_values(const Fit& fit, const NoiseRunConfig& n) {
  FitMap values = fit.values;
  if (!n.noise_keys.empty()) {
    const FitMap extra = read_fit_file(n.noise_keys);
    for (const auto& kv : extra) values[kv.first] = kv.second;
  }
  return values;
}

void check_noise_inputs(const Fit& fit, const NoiseRunConfig& n) {
  const FitMap values = noise_values(fit, n);
  (void)noise_fit_from(values);  // throws "noise fit: missing key '...'" or a bad value
  (void)corner_temp_k(fit.corner.empty() ? "tt" : fit.corner);
}

NoiseRunResult noise_from_runs(const Fit& fit, const RunConfig& cfg_in, const NoiseRunConfig& n) {
  int nint = 0, frac = 0;
  if (!fcw_words(cfg_in.fcw, nint, frac)) fail("the word is outside 12.8..19.2");
  const double N = nint + frac / 65536.0, tvco = 1 / (N * kFref);
  const std::size_t need = n.periods;
  RunConfig cfg = cfg_in;
  cfg.step = false;
  cfg.record = true;
  cfg.time_us = n.settle_us + n.margin_us + static_cast<double>(need) / kFref * 1e6 + 1;
  const std::size_t skip = static_cast<std::size_t>(std::ceil(n.margin_us * 1e-6 * kFref));

  // a run long enough for `need` periods after it settles: if the first is short, one more run lengthened by
  // the shortfall (the runs are deterministic: fixed seeds), at most 4 ms of simulated time
  auto run = [&](bool cancel, const char* name, std::size_t& first) {
    RunConfig c = cfg;
    c.cancel = cancel;
    const bool need_cal = cancel && c.cal;
    for (int attempt = 0;; ++attempt) {
      Result r = run_case(fit, c);
      if (!r.ok) fail(std::string(name) + " run failed: " + r.error);
      const std::size_t k0 = first_settled(r.s, need_cal);
      if (k0 >= r.s.size())
        fail(std::string(name) + " run never settled (lock" + (need_cal ? " and cal_done" : "") + " to its end, " +
             std::to_string(c.time_us) + " us)");
      first = k0 + skip;
      if (first + need <= r.s.size()) return r;
      const double short_us = static_cast<double>(first + need - r.s.size()) / kFref * 1e6;
      if (attempt > 0 || c.time_us + short_us + 5 > 4000)
        fail(std::string(name) + " run: " + std::to_string(r.s.size() > first ? r.s.size() - first : 0) +
             " periods after settling in " + std::to_string(c.time_us) + " us, " + std::to_string(need) + " needed");
      c.time_us += short_us + 5;
    }
  };
  std::size_t f_on = 0, f_off = 0;
  const Result on = run(true, "cancellation-on", f_on);
  const Result off = run(false, "cancellation-off", f_off);

  const FitMap values = noise_values(fit, n);
  // "#fixture" in values: the noise-key file's (read_fit_file's mark); the fit's own comments by fit_is_fixture
  const bool fixture = (!fit.path.empty() && fit_is_fixture(fit.path)) || values.count("#fixture") > 0;
  NoiseInputs in;
  in.fit = noise_fit_from(values);
  in.fit.ring_pn_dbc_hz_1mhz += n.ring_noise_db;
  in.fit.fixture = in.fit.fixture || fixture;
  // the loop at the on-run's band and mean control voltage over the periods used
  double vc = 0;
  for (std::size_t k = f_on; k < f_on + need; ++k) vc += on.s.vc[k];
  vc /= static_cast<double>(need);
  const int band = on.s.band[f_on + need - 1];
  in.loop = loop_gain_from_fit(values, band, vc, N, kFref);
  in.pump = pump_from_fit(values, vc);
  // the DAC's pulse as the logic set it (dout[58], w4 = CTRL's sq): 4 VCO periods in the segmented quantizer's
  // mode, 2 in the MASH's; the noise of the DAC and its pulses in the reference spur take that length
  if (on.fig.w4 != cfg_in.sq || off.fig.w4 != cfg_in.sq)
    fail(std::string("the logic's w4 (dout[58]) is ") + (on.fig.w4 ? "1" : "0") + " in the cancellation-on run and " +
         (off.fig.w4 ? "1" : "0") + " in the off run, with the modulator " + (cfg_in.sq ? "sq" : "mash"));
  const double pulse_vco = on.fig.w4 ? 4 : 2;
  // the low-spur configuration (dout[59], CTRL's ls): the pump's dn held on for the DAC's en, W = pulse_vco Tvco a
  // period: the pump's noise duty, the reference spur's down pulse; and the loop's gain is the up current's (every
  // edge late: the slope of the pump's charge where the loop settles)
  if (on.fig.ls != cfg_in.ls || off.fig.ls != cfg_in.ls)
    fail(std::string("the logic's ls (dout[59]) is ") + (on.fig.ls ? "1" : "0") + " in the cancellation-on run and " +
         (off.fig.ls ? "1" : "0") + " in the off run, with --lowspur " + (cfg_in.ls ? "on" : "off"));
  in.on = period_series(on.s, f_on, need, tvco);
  in.off = period_series(off.s, f_off, need, tvco);
  in.on.dac_pulse_vco = in.off.dac_pulse_vco = pulse_vco;
  in.on.ls_dn_s = in.off.ls_dn_s = cfg_in.ls ? pulse_vco * tvco : 0.0;
  if (cfg_in.ls) in.loop.icp_a = in.pump.iup_a;
  in.max_bin_hz = n.max_bin_hz;
  in.temp_k = corner_temp_k(fit.corner.empty() ? "tt" : fit.corner);
  in.power_mw = n.power_mw;
  NoiseRunResult out;
  out.budget = noise_budget(in);
  // the cross-check: pe - E Tvco is the ring's timing error at the divider edges (the modulator's pattern
  // taken out), sampled once a reference period
  auto td = [&](const PeriodSeries& p) {
    std::vector<double> x(p.pe_s.size());
    for (std::size_t k = 0; k < x.size(); ++k) x[k] = p.pe_s[k] - p.e[k] * p.tvco_s;
    const Welch w = welch(x, kFref, welch_segment_for(kFref, n.max_bin_hz), 0.5);
    return 1e12 * std::sqrt(integrate_bins(w.f_hz, w.psd, w.bin_hz, in.f_lo_hz, in.f_hi_hz));
  };
  out.budget.td_modulator_on_ps = td(in.on);
  out.budget.td_modulator_off_ps = td(in.off);
  out.on = on.fig;
  out.off = off.fig;
  out.cal_error_pct = on.fig.cal_error_pct;
  if (n.ideal_cal) {
    NoiseInputs id = in;
    id.on = period_series(on.s, f_on, need, tvco, true);
    id.on.dac_pulse_vco = pulse_vco;
    id.on.ls_dn_s = in.on.ls_dn_s;
    out.budget_ideal = noise_budget(id);
  }
  std::ostringstream l;
  l << "kcsim --fcw " << cfg_in.fcw << (cfg_in.sq ? " --modulator sq" : "") << (cfg_in.ls ? " --lowspur on" : "") << " --dac-mismatch " << cfg_in.dac_mismatch << " --cal "
    << (cfg_in.cal ? "on" : "off") << " --seed " << cfg_in.seed << " (fit " << fit.path << ", corner "
    << (fit.corner.empty() ? "?" : fit.corner) << "): band " << band << ", vc " << vc << " V, " << need
    << " periods after lock from " << f_on << " (on) and " << f_off << " (off)";
  if (!n.noise_keys.empty()) l << ", noise keys from " << n.noise_keys;
  if (n.ring_noise_db != 0) l << ", the ring's noise raised by " << n.ring_noise_db << " dB";
  // the fit's own description (its first comment line other than the corner's), so a plot says what it is
  if (!fit.path.empty()) {
    std::ifstream fin(fit.path);
    std::string line;
    while (std::getline(fin, line)) {
      const auto b = line.find_first_not_of(" \t");
      if (b == std::string::npos || line[b] != '#') continue;
      std::string c = line.substr(b + 1);
      c.erase(0, c.find_first_not_of(" \t"));
      if (c.rfind("corner", 0) == 0 || c.empty()) continue;
      if (c.size() > 160) c = c.substr(0, 157) + "...";
      l << "; the fit: " << c;
      break;
    }
  }
  out.label = l.str();
  return out;
}

}  // namespace kc::noise
