// model/openloop.h: fractional spurs as lines, from long open-loop records of the Verilated logic (the issue
// "The segmented tone-free quantizer as a second modulator mode", "Spurs as lines"; model/README.md "Spurs as
// lines"). Every figure made here is an ESTIMATE of the model.
//
// Why open loop: a bound of -70 dBc needs bins of a few hundred hertz (segments of 2^19 periods and more, several
// of them), and the closed loop costs about 30 us of CPU a reference period against 1.1 us (MASH) to 2.5 us (SQ)
// for the logic alone on open loop (the set at tt). So after a cold start (closed loop, 40 us: band search, lock and the gain calibration; the trim and the
// offset as calibrated) the SAME Verilated logic runs on with only its divider clock stepped (divo rise, divo
// fall; the reference domain frozen), and each period's m, d, sgn, csel (and w4) are recorded:
//     E[k+1] = E[k] + m_k - (NINT + FRAC / 65536)
// (E[0]: the model's running sum at the hand-over plus the constant that makes csel = (E >= 0) at every edge, the
// logic's E; the codes then checked against it: floor(63 E + u) with u in [0, 1), E/2 in place of E with w4)
// The pump's charge of period k from the phase error the modulator alone makes,
//     pe[k] = pe0 + Tvco (E[k] - mean E),
//     q_pump(pe) = I_up (pe + tr) - I_dn max(tr, W)  (pe >= 0),   I_up tr - I_dn max(tr - pe, W)  (pe < 0)
// (the PFD's tri-state pulses with the reset overlap tr, model/pfd.h; the pump's currents at the lock voltage,
// model/noise.h pump_from_fit; W = 0 in the plain loop, which gives I_up (pe + tr) - I_dn tr and I_up tr - I_dn (tr -
// pe); W = (w4 ? 4 : 2) Tvco with ls[k], the low-spur configuration, where the pump's dn is held on for the DAC's en:
// no kink at pe = 0, flat for -(W - tr) < pe < 0), pe0 solved (Newton in a bracket, bisection where the slope is zero
// or a step leaves it; q is non-decreasing in pe0) so that the mean charge with the DAC's is zero, where the closed
// loop settles (with ls about W I_dn / I_up - tr); the DAC's charge of period k
//     q_dac[k] = I_dac(|code_k|, sgn_k, trim, vc) * (w4 ? 4 : 2) * Tvco      (model/dac.h; signed, sourced +)
// then the modulator path's output spectrum as model/noise.h takes it: q_err = q_pump + q_dac - Icp (pe - E Tvco)
// (modulator_charge), t_eq = q_err / Icp, Welch (Hann, 50% overlap), S_phi = (2 pi f0)^2 S_t |G|^2, and the
// (with ls at every period the loop's gain is the up current's, the slope of q_pump where it settles: Icp = I_up there,
// in the linear answer, t_eq and the loop's G)
// line search of model/spur.h (spur_figure: the largest line, else the bound).
// Left out by the open loop: the loop's response to its own residual (the ring's phase error that the residual
// charge makes moves pe, and through the pump's nonlinearity folds again: a second-order term), the filter's
// voltage ripple on the pump's and DAC's currents (taken at vc), and the split filter's halves (one filter).
#pragma once
#include <cstddef>
#include <cstdio>
#include <string>
#include <utility>
#include <vector>

#include "fit.h"
#include "loop.h"
#include "noise.h"

namespace kc {
class Logic;
class Dac;
}

namespace kc::spur {
// The CAL register (address 6) the register map sets for the segmented quantizer's mode in the low-spur configuration
// (docs/registers.md "CTRL.ls"): the reset value 0x72B7 with win0_lg = 9 (the search's windows 512 periods, tracking's
// from 1024): with ls the halves carry each period's doublet of about +-100 fC, whose tail at the comparator's sample
// moves the sampled difference by about 0.05 mV rms from period to period (0.003 mV in the plain loop; kcsim --series,
// ff, 16.4), and with shorter windows tracking excursions of 2.4% came at ff: kcsim's start-up grid at 16.4 (100 cold
// starts), lock_time_us worst on the committed ff fit 19.17 us (0x72B7), 8.16 (0x72B8), 12.26 (0x72B9), and on the
// ff fit of a sign-off run of main (2026-12-22) 29.28 us with 0x72B8 (3 runs above 20 us), 10.15 with 0x72B9.
constexpr int kSqModeCal = 0x72B9;

// One record of the logic on open loop, a period an entry.
struct OpenLoopRecord {
  int nint = 0, frac = 0;
  std::vector<int> m;        // the divide value of edge k
  std::vector<int> code;     // the DAC code of edge k, signed: + sinks (sgn = 1)
  std::vector<char> w4;      // the DAC pulse of 4 VCO periods (the segmented quantizer's)
  std::vector<char> ls;      // the low-spur configuration (the logic's dout[59], CTRL bit 7): the pump's dn held on
                             // for the DAC's en (empty: 0 at every period, the records made before it)
  std::vector<double> e;     // E of edge k, VCO periods (the logic's: the model's running sum plus e_offset)
  double e_offset = 0;       // the constant taken from csel (record_open_loop)
  long csel_bad = 0;         // edges with csel != (E >= 0)
  long code_bad = 0;         // edges whose code is not floor(63 E / s + u) for a u in [0, 1), s = 2 with w4, else 1
                             // (with cancel_en = 0: edges with a code other than 0)
  double word() const { return nint + frac / 65536.0; }
};

// Steps the live logic (handed over by RunConfig::at_end) for n periods: the pending divider edge delivered first
// (start.rise_pending: rise and fall; start.divo_high: fall), then n times: record the outputs, divo up, divo down.
// cancel: the run's cancel_en (for the code check). Throws std::runtime_error "open loop: ..." on n = 0.
OpenLoopRecord record_open_loop(Logic& logic, const OpenLoopStart& start, std::size_t n, bool cancel);

// The pump's charge of one period at phase error pe (equations above): W the dn leg's held length (0: the plain loop;
// the DAC's en, (w4 ? 4 : 2) Tvco, with ls).
double q_pump_charge(double pe, double iup, double idn, double tr, double w);

// A pump case: the currents and the overlap the charges are made with.
struct PumpCase {
  std::string name;        // "nominal" or "3sigma"
  double iup_a = 0, idn_a = 0, t_reset_s = 0;
  double offset_s = 0;     // its static phase offset from the currents, tr (I_dn - I_up) / I_up (pe >= 0 form)
};
// The static phase offset the currents make (zero net charge with no modulation):
//   pe_s = tr (I_dn - I_up) / I_up if I_dn >= I_up, else -tr (I_up - I_dn) / I_dn.
double static_offset_s(double iup_a, double idn_a, double t_reset_s);
// The nominal case: the fit's currents at vc and its overlap (model/noise.h pump_from_fit).
PumpCase pump_nominal(const noise::FitMap& values, double vc_v);
// The mismatch case: the nominal mean current Icp kept, I_dn / I_up set so that the static offset is the nominal's
// plus shift_s (the pump bench's worst seed against its nominal deck):
//   target p = pe_nom + shift; r = I_dn / I_up = 1 + p / tr (p >= 0), 1 / (1 - p / tr) (p < 0);
//   I_up = 2 Icp / (1 + r), I_dn = r I_up.
// (r > 0 for every p.) Throws std::runtime_error on a shift that is not finite or an overlap that is not positive.
PumpCase pump_shifted(const PumpCase& nominal, double shift_s, const std::string& name = "3sigma");

// The spectrum's settings.
struct SpectrumConfig {
  std::size_t nseg = 1u << 20;  // Welch segment (power of two)
  double overlap = 0.5;
  double f_lo_hz = 1e4, f_hi_hz = 125e6;  // the line search's band
  double dac_mismatch = 0;      // the DAC's preset gain mismatch of the run (--dac-mismatch)
};

struct CaseResult {
  std::string pump;
  noise::SpurFigure fig;
  double pe0_s = 0;            // the solved mean phase error
  bool ls = false;             // the record in the low-spur configuration (its q_pump, the loop's gain I_up)
  double mean_e = 0;           // mean E over the record, VCO periods
  double var_mod_rad2 = 0;     // the modulator path's phase variance, f_lo .. f_hi
  std::string welch;           // Welch::describe()
  std::vector<double> f_hz, s_phi;  // the spectrum (kept only if asked)
  std::vector<noise::Spur> lines;   // every line found (largest first)
};

// The spectrum and line search of one record and pump case (equations above). loop: the loop at the run's band and
// lock voltage (model/noise.h loop_gain_from_fit); dac: the run's DAC (its mismatch); trim and vc_v: as calibrated.
// Throws std::runtime_error "spur: ..." (a record shorter than a segment, a charge that is not finite, pe0 not
// bracketed within +-Tref/2).
CaseResult spur_case(const OpenLoopRecord& rec, const noise::LoopGain& loop, const Dac& dac, int trim, double vc_v,
                     const PumpCase& pump, const SpectrumConfig& sc, bool keep_spectrum = false);

// ---- the word set ------------------------------------------------------------------------------------------------
// A list file: one word a line (a decimal, 12.8..19.2, not an integer: FRAC = round(65536 (word - NINT)) != 0),
// '#' starts a comment, blank lines skipped. Throws std::runtime_error "spur set FILE line L: ..." on a garbled
// line, a word outside the range, an integer word, or the same (NINT, FRAC) twice; "no words" on an empty list.
std::vector<double> read_word_set(const std::string& path);
// The same list with each word's text as written (for a list made from it: a word is passed on as its text, so
// that a cold start of the word sees the same --fcw as the full list's; kcsim --spur-select). Same checks.
std::vector<std::pair<std::string, double>> read_word_set_text(const std::string& path);

// One case of the set, as kcsim prints it (a "spur_case = " line):
//   spur_case = WORD NINT FRAC MODE CANCEL PUMP KIND F_HZ DBC BOUND_DBC LINES PE0_PS
// KIND is "line" or "bound"; DBC is the line's level (line) or the bound (bound).
struct CaseLine {
  double word = 0;
  int nint = 0, frac = 0;
  std::string mode, cancel, pump, kind;
  double f_hz = 0, dbc = 0, bound_dbc = 0;
  long lines = 0;
  double pe0_ps = 0;
  bool is_line() const { return kind == "line"; }
};
std::string format_case(const CaseLine& c);
// Parses the text after "spur_case = "; throws std::runtime_error "spur case: ..." on a garbled line.
CaseLine parse_case(const std::string& text);
// Every "spur_case = " line of a file (other lines ignored). Throws if the file cannot be read or has none.
std::vector<CaseLine> read_cases(const std::string& path);

// The worst of the cases of one mode and cancellation: the largest DBC (a line's level or a bound) over the words
// and pump cases; on equal levels the first in order. Throws when there is none.
CaseLine worst_case(const std::vector<CaseLine>& cases, const std::string& mode, const std::string& cancel);
// Prints, for each (mode, cancel) present, PREFIX_dbc, PREFIX_worst_word, PREFIX_worst_frac, PREFIX_worst_hz,
// PREFIX_worst_pump (0 nominal, 1 the 3-sigma mismatch), PREFIX_is_line (1 line, 0 bound) and PREFIX_words (the words of that mode), each as
// "name = value", with a comment line saying what the figure is. PREFIX: frac_spur (mash, on), frac_spur_sq (sq,
// on), frac_spur_off (mash, off), frac_spur_sq_off (sq, off).
void print_worst(std::FILE* out, const std::vector<CaseLine>& cases);
std::string figure_prefix(const std::string& mode, const std::string& cancel);

// ---- the sign-off's set: short records, then long ones where the worst may stand (benches/spurs/run.sh) ----------
// The cases of long records replace those of short records of the same word (NINT, FRAC), mode, cancellation and
// pump case. Throws std::runtime_error "spur: ..." on a long case whose word, mode, cancellation and pump case has
// no short case (the long runs are a subset of the short set), or two cases of the same key in either list.
std::vector<CaseLine> replace_cases(const std::vector<CaseLine>& shorts, const std::vector<CaseLine>& longs);
// The words of mode MODE to run long next, (NINT, FRAC) in the order of their first short case. Per group (MODE, a
// cancellation, a pump case) of the short cases: T is the largest level of the group's long cases when the mode has
// any word run long, else the largest of its short cases; every word not yet run long in MODE whose short case lies
// at T - margin_db or above is selected. None selected: the figure of every group is that of the long records (if
// a short record's level is never more than margin_db / 2 below the long record's: a line moves by about 0.1 dB
// from 2^21 to 2^19 periods, a bound rises). Throws on margin_db <= 0, no short case of MODE, or a long case
// without its short one (replace_cases).
std::vector<std::pair<int, int>> select_long(const std::vector<CaseLine>& shorts, const std::vector<CaseLine>& longs,
                                             const std::string& mode, double margin_db);

// ---- the set as kcsim runs it (--spur-set) ---------------------------------------------------------------------
struct SetConfig {
  std::vector<double> words;
  std::vector<std::string> modes{"mash"};   // mash, sq
  std::vector<std::string> cancels{"on"};   // on, off
  std::vector<std::string> pumps{"nominal"};  // nominal, 3sigma
  double shift_3sigma_s = 0;                // the 3-sigma case's offset shift (pump_shifted)
  bool shift_given = false;
  std::size_t periods = 1u << 21;           // open-loop periods a record
  SpectrumConfig spectrum;
  int part = 0, parts = 1;                  // words with index % parts == part
  std::string spectrum_csv;                 // each case's spectrum (log cells) and lines, for the plots
  // A development aid (kcsim --spur-ls-start plain, by hand only): the ls modes' cold starts run with ls = 0 (the
  // plain loop's band search, lock and calibration, the same mode and word), and the open-loop record then takes ls
  // = 1 at every period in place of the logic's dout[59]. The only route while the logic of 1997eb8 could not lock
  // with ls at some words (docs/failures/ls-lock-count-race.md, fixed by 07d8cc9); kept for comparison, never the
  // sign-off's figure.
  bool ls_plain_start = false;
};
// The trim of a pump case in the low-spur configuration: the calibration trims the DAC to the up current there (every
// edge late), so a case whose I_up is `ratio` times the nominal's (the calibrated run's) is taken at the trim t whose
// dac_trim_ratio[t] / dac_trim_ratio[trim] is nearest ratio (the closed loop's residual kept; on equal distances the
// lower trim). Throws on a ratio that is not positive.
int ls_case_trim(const Dac& dac, int trim, double ratio);

// Modulator mode into the run's configuration (CTRL bits 6 and 7, written with the model's CTRL):
//   "mash"      the MASH 1-1, the plain loop (the reset default)
//   "sq"        the segmented quantizer in the low-spur configuration (sq and ls: the mode as the register map
//               sets it, docs/registers.md "CTRL.ls")
//   "lin"       the MASH 1-1 in the low-spur configuration (ls)
//   "sq-plain"  the segmented quantizer in the plain loop (sq alone; for the record)
// Throws on another name.
void apply_mode(RunConfig& cfg, const std::string& mode);
// The mode's names, in the order print_worst prints them; is_mode says whether a name is one of them.
const std::vector<std::string>& mode_names();
bool is_mode(const std::string& mode);
bool mode_sq(const std::string& mode);   // sq, sq-plain: the segmented quantizer
bool mode_ls(const std::string& mode);   // sq, lin: the low-spur configuration
// Runs each word of the part: a cold start (base's settings: --time-us, --dac-mismatch, --cal, --seed) in each mode
// and cancellation, the open-loop record, each pump case; returns the case lines (and prints each with a comment
// to out as it goes). Throws std::runtime_error "spur set: ..." on a run that fails, does not end locked (and
// calibrated, with cal and cancellation on), a record whose codes or csel disagree with E, or the mode sq on a
// logic that never sets w4.
std::vector<CaseLine> run_set(const Fit& fit, const RunConfig& base, const SetConfig& sc, std::FILE* out);

}  // namespace kc::spur
