// figures.h: the kiloclock-fracn measurements, one function a kcmeas subcommand.
// Each returns its figures in print order; each throws MeasError rather than
// return a figure it could not measure in full.
#pragma once
#include <cmath>
#include <string>
#include <utility>
#include <vector>

#include "wave.h"

namespace kc {

// Text helpers shared by the subcommands' readers: trim strips blanks at both ends; split_char splits at sep,
// trims each field and keeps an empty last field after a trailing sep; split_list is split_char without the
// empty fields (an option's comma-separated list).
std::string trim(const std::string& s);
std::vector<std::string> split_char(const std::string& s, char sep);
std::vector<std::string> split_list(const std::string& s, char sep);

struct Figure {
  std::string name;
  double value;
};
using Figures = std::vector<Figure>;

// ---- loop: phase error, lock and supply power of a closed-loop run ----------
struct LoopArgs {
  std::string ref = "v(ref)", div = "v(divo)";
  double vth = 0.35, hyst = -1;     // hyst < 0: default_hyst(vth)
  double fref = 250e6, nfrac = 16.4;
  int window = 20;
  std::vector<std::pair<std::string, std::string>> supplies;  // NAME, column
  double vdd = 0.7;
  double settle_ps = 5, ppm = 200, slip_ps = 500;
  // --pattern: the modulator's pattern E (VCO periods) of every paired cycle of the file, in the order of
  // --series (row k is paired cycle k, its t_ref_ns within 1 ps of that cycle's reference edge). Given, every
  // pe is taken less E * Tvco (Tvco = 1 / (nfrac * fref)) before the figures, and the divider period over the
  // window's whole periods less (E(last) - E(first)) * Tvco: the loop's own phase, for a modulator whose
  // pattern does not drop out of the window's means (a random one). Empty: none (pe as measured).
  std::vector<std::pair<double, double>> pattern;  // (t_ref_ns, E)
};
// Reads a pattern file for LoopArgs::pattern: a CSV whose header names k, t_ref_ns and E (other columns
// ignored), k = 0, 1, 2, ... in order; throws MeasError on a missing file, header or field, or a garbled number.
std::vector<std::pair<double, double>> read_pattern(const std::string& path);
// One reference cycle whose ref edge found a div edge within Tref/2.
struct PairedCycle {
  size_t iref, idiv;   // indices into the ref and div edge lists
  double t_ref, pe;    // ref edge time [s], pe = t_div - t_ref [s]
};
// Pairs each ref rising edge with the nearest div rising edge (|pe| < Tref/2).
std::vector<PairedCycle> pair_edges(const std::vector<double>& ref_edges,
                                    const std::vector<double>& div_edges,
                                    double tref);
// Figures of the last `window` paired cycles; `series` (if not null) gets all pairs.
Figures loop_figures(const Wave& w, const LoopArgs& a,
                     std::vector<PairedCycle>* series = nullptr);

// ---- freq: frequency and duty of one clock ----------------------------------
struct FreqArgs {
  std::string sig = "v(op)";
  double vth = 0.35, hyst = -1;
  int skip = 5, cycles = 10;
};
Figures freq_figures(const Wave& w, const FreqArgs& a);

// ---- edge: the time of one rising edge ---------------------------------------
struct EdgeArgs {
  std::string sig = "v(divo)";
  double vth = 0.35, hyst = -1;
  int nth = 1;         // 1 = the first rising edge counted
  double after = -INFINITY;  // only edges later than this time (s) count
};
Figures edge_figures(const Wave& w, const EdgeArgs& a);

// ---- bands: coverage and overlap of the ring's 16 capacitor bands -----------
struct BandRow {
  int band;
  double vc, f_ghz;
};
// Parses CSV "band,vc,f_ghz" (a header line, then rows).
std::vector<BandRow> parse_bands_csv(const std::string& text, const std::string& what);
std::vector<BandRow> read_bands_csv(const std::string& path);
// Only rows with vlo <= vc <= vhi count (the tuning range the loop may use).
Figures bands_figures(const std::vector<BandRow>& rows, double vlo = -INFINITY,
                      double vhi = INFINITY);

// ---- intervals: divider output intervals counted in VCO periods -------------
struct IntervalArgs {
  std::string clk = "v(ckp)", div = "v(divo)";
  double vth = 0.35, hyst = -1;
  std::vector<int> expect;  // expected counts, repeating, aligned at the first div edge
  int skip = 0;             // div edges dropped before the first one counted
};
std::vector<int> parse_int_list(const std::string& s, const std::string& what);
Figures interval_figures(const Wave& w, const IntervalArgs& a);

// ---- charge: charge per period through a current column ---------------------
struct ChargeArgs {
  std::string current = "i(vout)";
  double t0 = 0, period = 4e-9;
  int periods = 5;
};
Figures charge_figures(const Wave& w, const ChargeArgs& a);

}  // namespace kc
