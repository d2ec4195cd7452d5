// sub_step.cpp: kcmeas step, the point-by-point comparison of two responses to the same phase step: the
// transistor loop's (kcmeas loop --series) and the model's (build/kcsim's step mode, model/README.md).
//
// Each series is a CSV with a header line naming at least k, t_ref_ns and pe_ps (pe = t_div - t_ref, ps,
// positive when the divider is late), one row a reference cycle; the pattern file (--e-from) also names E,
// the modulator's phase pattern in VCO periods at that edge (pe = E * Tvco + the loop's own response). The step's
// cycles start at row --tr-first of the transistor series (3 by default: R0..R2 are the logic's reset cycles)
// and at row --model-first of the model's (0 by default); cycle i of one is cycle i of the other.
//
// For each step cycle i: phi(i) = pe(i) - E(i) * Tvco for each run, Tvco = 1 / (nfrac * fref). --e-from own (the
// default): each run's own E, and a series without E takes the other's (one logic, one word, one start: the
// transistor's divider is driven by the same Verilated kc_logic as the model, so the pattern is the same; where
// both series carry E they must agree, or the runs are not the same step). --e-from model or tr: that series'
// E for both. d(i) = phi_tr(i) - phi_model(i). Figures:
//   step_cycles          the number of cycles compared
//   step_error_pct       100 * sqrt(mean d(i)^2) / step_ps: point by point, so neither a mean nor the
//                        modulator's pattern can hide a wrong shape, gain or sign
//   step_max_err_ps      max |d(i)|, and step_max_err_cycle its i (the first on a tie)
//   step_mean_err_ps     mean d(i) (for the record: what a mean alone would say)
//   step_tr_first_ps, step_model_first_ps   phi of each at cycle 0 (the step itself, about step_ps)
// Checked errors: a missing file or column, a garbled row (wrong field count, a non-number), k not counting
// up by one, a reference period off Tref by more than 1% (a cycle slip or a missing pair), series of unequal
// length (or shorter than --cycles), E missing in the pattern file, fewer than 2 cycles.
#include <cmath>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "cli.h"

namespace {

struct Series {
  std::vector<double> k, t_ns, pe_ps, e;  // e empty when the file has no E column
};

std::vector<std::string> split_csv(const std::string& line) {
  std::vector<std::string> f;
  std::string cur;
  for (char c : line) {
    if (c == ',') {
      f.push_back(cur);
      cur.clear();
    } else if (c != ' ' && c != '\t' && c != '\r') {
      cur += c;
    }
  }
  f.push_back(cur);
  return f;
}

Series read_series(const std::string& path, const std::string& what) {
  std::ifstream in(path);
  if (!in) throw kc::MeasError("cannot open " + what + " series '" + path + "'");
  std::string line;
  size_t lineno = 0;
  std::vector<std::string> head;
  while (std::getline(in, line)) {
    ++lineno;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    head = split_csv(line);
    break;
  }
  if (head.empty()) throw kc::MeasError(what + " series '" + path + "': empty file, no header");
  int ik = -1, it = -1, ip = -1, ie = -1;
  for (size_t i = 0; i < head.size(); ++i) {
    if (head[i] == "k") ik = static_cast<int>(i);
    else if (head[i] == "t_ref_ns") it = static_cast<int>(i);
    else if (head[i] == "pe_ps") ip = static_cast<int>(i);
    else if (head[i] == "E" || head[i] == "e") ie = static_cast<int>(i);
  }
  if (ik < 0 || it < 0 || ip < 0)
    throw kc::MeasError(what + " series '" + path + "': the header must name k, t_ref_ns and pe_ps");
  Series s;
  while (std::getline(in, line)) {
    ++lineno;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    const auto f = split_csv(line);
    const std::string where = what + " series '" + path + "' line " + std::to_string(lineno);
    if (f.size() != head.size())
      throw kc::MeasError(where + ": " + std::to_string(f.size()) + " fields, the header has " +
                          std::to_string(head.size()));
    s.k.push_back(kc::parse_number(f[ik], where));
    s.t_ns.push_back(kc::parse_number(f[it], where));
    s.pe_ps.push_back(kc::parse_number(f[ip], where));
    if (ie >= 0) s.e.push_back(kc::parse_number(f[ie], where));
  }
  return s;
}

// Checks the rows from `first` on: k counts up by one, the reference period is Tref within 1%.
void check_rows(const Series& s, size_t first, size_t n, double tref_ns, const std::string& what) {
  for (size_t i = first + 1; i < first + n; ++i) {
    if (s.k[i] != s.k[i - 1] + 1)
      throw kc::MeasError(what + " series: k does not count up by one at row " + std::to_string(i) + " (k " +
                          std::to_string(s.k[i - 1]) + " then " + std::to_string(s.k[i]) + ")");
    const double dt = s.t_ns[i] - s.t_ns[i - 1];
    if (std::fabs(dt / tref_ns - 1) > 0.01)
      throw kc::MeasError(what + " series: reference period " + std::to_string(dt) + " ns at row " +
                          std::to_string(i) + ", not Tref (a slip or a missing pair)");
  }
}

kc::Figures run_step(int argc, char** argv) {
  const kc::Opts o = kc::parse_opts(argc, argv,
                                    {"tr", "model", "tr-first", "model-first", "cycles", "step-ps", "nfrac",
                                     "fref", "e-from"},
                                    {});
  const std::string tr_path = o.str("tr", "", true), model_path = o.str("model", "", true);
  const int tr_first = o.integer("tr-first", 3), model_first = o.integer("model-first", 0);
  const double step_ps = o.num("step-ps", 20), nfrac = o.num("nfrac", 16.4), fref = o.num("fref", 250e6);
  const std::string e_from = o.str("e-from", "own");
  if (tr_first < 0 || model_first < 0) throw kc::Usage("--tr-first and --model-first must be 0 or more");
  if (!(step_ps != 0)) throw kc::Usage("--step-ps must not be 0");
  if (!(nfrac > 0) || !(fref > 0)) throw kc::Usage("--nfrac and --fref must be positive");
  if (e_from != "own" && e_from != "model" && e_from != "tr") throw kc::Usage("--e-from must be own, model or tr");
  const Series tr = read_series(tr_path, "transistor");
  const Series md = read_series(model_path, "model");
  const size_t ntr = tr.k.size() > static_cast<size_t>(tr_first) ? tr.k.size() - tr_first : 0;
  const size_t nmd = md.k.size() > static_cast<size_t>(model_first) ? md.k.size() - model_first : 0;
  size_t n;
  if (o.has("cycles")) {
    const int c = o.integer("cycles", 0);
    if (c < 2) throw kc::Usage("--cycles must be 2 or more");
    n = static_cast<size_t>(c);
    if (ntr < n || nmd < n)
      throw kc::MeasError("series shorter than --cycles " + std::to_string(n) + ": transistor " +
                          std::to_string(ntr) + " step cycles, model " + std::to_string(nmd));
  } else {
    if (ntr != nmd)
      throw kc::MeasError("series of unequal length: transistor " + std::to_string(ntr) + " step cycles, model " +
                          std::to_string(nmd));
    n = ntr;
  }
  if (n < 2) throw kc::MeasError("fewer than 2 step cycles to compare");
  // the pattern each run's phase is taken against
  const bool tr_has = !tr.e.empty(), md_has = !md.e.empty();
  if (e_from == "model" && !md_has) throw kc::MeasError("model series has no E column (the modulator's pattern, VCO periods)");
  if (e_from == "tr" && !tr_has) throw kc::MeasError("transistor series has no E column (the modulator's pattern, VCO periods)");
  if (!tr_has && !md_has) throw kc::MeasError("no E column in either series (the modulator's pattern, VCO periods)");
  const bool tr_own = e_from == "tr" || (e_from == "own" && tr_has);
  const bool md_own = e_from == "model" || (e_from == "own" && md_has);
  auto e_tr = [&](size_t i) { return tr_own ? tr.e[tr_first + i] : md.e[model_first + i]; };
  auto e_md = [&](size_t i) { return md_own ? md.e[model_first + i] : tr.e[tr_first + i]; };
  const double tref_ns = 1e9 / fref, tvco_ps = 1e12 / (nfrac * fref);
  check_rows(tr, tr_first, n, tref_ns, "transistor");
  check_rows(md, model_first, n, tref_ns, "model");
  // Where both files carry E, they must agree: the same logic on the same start gives the same pattern.
  if (tr_has && md_has)
    for (size_t i = 0; i < n; ++i)
      if (std::fabs(tr.e[tr_first + i] - md.e[model_first + i]) > 1e-6)
        throw kc::MeasError("the two series' modulator patterns E differ at step cycle " + std::to_string(i));
  double s2 = 0, s1 = 0, dmax = -1, phi_tr0 = 0, phi_md0 = 0;
  size_t imax = 0;
  for (size_t i = 0; i < n; ++i) {
    const double phi_tr = tr.pe_ps[tr_first + i] - e_tr(i) * tvco_ps;
    const double phi_md = md.pe_ps[model_first + i] - e_md(i) * tvco_ps;
    if (i == 0) phi_tr0 = phi_tr, phi_md0 = phi_md;
    const double d = phi_tr - phi_md;
    s2 += d * d;
    s1 += d;
    if (std::fabs(d) > dmax) dmax = std::fabs(d), imax = i;
  }
  return {{"step_cycles", static_cast<double>(n)},
          {"step_error_pct", 100 * std::sqrt(s2 / n) / std::fabs(step_ps)},
          {"step_max_err_ps", dmax},
          {"step_max_err_cycle", static_cast<double>(imax)},
          {"step_mean_err_ps", s1 / n},
          {"step_tr_first_ps", phi_tr0},
          {"step_model_first_ps", phi_md0}};
}

const kc::Subcommand reg("step",
                         "step --tr TR.csv --model MODEL.csv [--tr-first 3] [--model-first 0] [--cycles N]\n"
                         "              [--step-ps 20] [--nfrac 16.4] [--fref 250e6] [--e-from own|model|tr]",
                         run_step);

}  // namespace
