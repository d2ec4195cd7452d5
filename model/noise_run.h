// model/noise_run.h: the noise estimate around the model's runs (model/loop.h): one call runs the cold start
// twice, with cancellation on (after calibration) and off (cancel_en = 0, all else the same), long enough
// for the Welch spectra, takes the per-period sequences after lock (and calibration), and returns the
// budget of model/noise.h. kcsim calls it for --noise; every figure is an ESTIMATE (model/README.md,
// "Noise and jitter (estimates)").
#pragma once
#include <string>

#include "fit.h"
#include "loop.h"
#include "noise.h"

namespace kc::noise {

struct NoiseRunConfig {
  std::size_t periods = 131072;  // periods after lock (and calibration) used: 7 half-overlapped segments of 32768
  double settle_us = 40;         // run time allowed before them for band search, lock and calibration
  double margin_us = 2;          // periods skipped after the settle point
  double max_bin_hz = 1e4;       // Welch bin at most this
  double power_mw = 0;           // for the FoM (0: not printed)
  double ring_noise_db = 0;      // the ring's phase noise raised by this (kcsim --ring-noise-db): its 1/f^2 level
                                 // at 1 MHz, and with it the 1/f^3 part (the corner held)
  bool ideal_cal = true;         // also the budget with the DAC's charge divided by its gain ratio g[k]
                                 // (calibration ideal: mean DAC gain exactly the pump's; INL, source/sink
                                 // asymmetry and requantization left as they are)
  std::string noise_keys;        // a file whose keys are merged over the fit's (the fixture until the
                                 // noise benches exist); "" = the fit's own
};

// The first period k from which lock (and cal_done when need_cal) hold to the end of the run; size() if none.
std::size_t first_settled(const Series& s, bool need_cal);

// The periods [first, first + n) of a run as the noise code's sequences (pe NaN -> throws).
// ideal_cal: q_dac[k] / g[k] in place of q_dac[k].
PeriodSeries period_series(const Series& s, std::size_t first, std::size_t n, double tvco_s, bool ideal_cal = false);

// A fit (or noise-key file) with a comment line that names a fixture or says "for tests only" (any case) holds
// made-up values, in part or whole: every noise figure from it says so.
bool fit_is_fixture(const std::string& path);

struct NoiseRunResult {
  Budget budget;          // the run as it is (the calibration's own residual)
  Budget budget_ideal;    // the same runs, calibration ideal (if ideal_cal)
  Figures on, off;        // the two runs' own figures
  double cal_error_pct = -1;
  std::string label;      // what was run, for the CSV
};

// The keys the noise estimate reads: the fit's, with ncfg.noise_keys' merged over them (the file read as
// read_fit_file reads it).
FitMap noise_values(const Fit& fit, const NoiseRunConfig& ncfg);

// Checks, without a run, every input of the estimate that does not depend on the runs: the noise-key file
// (readable, well formed), the noise keys (present, in range: noise_fit_from) and the corner's temperature.
// kcsim calls it before any run so that a missing key fails before a figure is printed. Throws
// std::runtime_error naming the key or the file.
void check_noise_inputs(const Fit& fit, const NoiseRunConfig& ncfg);

// Throws std::runtime_error "noise run: ..." (a run that fails, never settles, or is too short).
NoiseRunResult noise_from_runs(const Fit& fit, const RunConfig& cfg, const NoiseRunConfig& ncfg);

}  // namespace kc::noise
