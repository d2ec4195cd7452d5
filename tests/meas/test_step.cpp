// test_step.cpp: known-answer tests of kcmeas step (meas/sub_step.cpp), the point-by-point comparison of a
// transistor loop's phase-step response with the model's.
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "testlib.h"

using namespace kct;

namespace {

const double kTref = 4.0;                         // ns
const double kTvco = 1e12 / (16.4 * 250e6);       // ps, the subcommand's default nfrac and fref

// A MASH-like pattern in VCO periods (|E| < 1, not periodic over the test).
double pattern(int i) { return std::sin(1.7 * i) * 0.8; }

// Writes a series file: k from k0, t_ref from t0_ns every Tref, pe = phi(i) + E(i) * Tvco, and E if with_e.
// `pre` rows of junk (reset cycles) come first when given.
std::string series(const std::string& name, const std::vector<double>& phi, bool with_e, int pre = 0,
                   int k0 = 0, double t0_ns = 10.0, int eshift = 0) {
  std::string s = with_e ? "k,t_ref_ns,pe_ps,E\n" : "k,t_ref_ns,pe_ps\n";
  char buf[200];
  int k = k0;
  for (int j = 0; j < pre; ++j, ++k) {
    std::snprintf(buf, sizeof buf, with_e ? "%d,%.6f,%.6f,0\n" : "%d,%.6f,%.6f\n", k, t0_ns + k * kTref,
                  300.0 - 100 * j);
    s += buf;
  }
  for (size_t i = 0; i < phi.size(); ++i, ++k) {
    const double e = pattern(static_cast<int>(i) + eshift);
    if (with_e)
      std::snprintf(buf, sizeof buf, "%d,%.6f,%.9f,%.9f\n", k, t0_ns + k * kTref, phi[i] + e * kTvco, e);
    else
      std::snprintf(buf, sizeof buf, "%d,%.6f,%.9f\n", k, t0_ns + k * kTref, phi[i] + e * kTvco);
    s += buf;
  }
  const std::string path = g_tmp + "/" + name;
  write_text(path, s);
  return path;
}

std::vector<double> step_response(int n, double scale = 1.0) {
  std::vector<double> p;
  for (int i = 0; i < n; ++i) p.push_back(scale * 20.0 * std::exp(-i / 5.0) * std::cos(0.4 * i));
  return p;
}

double rms(const std::vector<double>& v) {
  double s = 0;
  for (double x : v) s += x * x;
  return std::sqrt(s / v.size());
}

// A failure whose message names `text`.
void fails_with(const std::vector<std::string>& args, const std::string& text, const std::string& what) {
  const Run r = kcmeas(args);
  check(r.status != 0 && r.out.empty() && r.err.find(text) != std::string::npos,
        what + " must fail naming '" + text + "' (status " + std::to_string(r.status) + ", stderr '" + r.err + "')");
}

void body() {
  const int n = 28;
  const auto phi = step_response(n);
  // transistor: three reset rows first, no E column (kcmeas loop --series); model: E column, k from 0
  const std::string tr = series("tr.csv", phi, false, 3, 0, 2.4);
  const std::string md = series("md.csv", phi, true, 0, 0, 0.0);

  {  // identical responses: 0, whatever the pattern
    const Run r = kcmeas({"step", "--tr", tr, "--model", md});
    check(r.status == 0, "identical: runs (" + r.err + ")");
    near(r.get("step_error_pct"), 0, 1e-5, "identical: step_error_pct");
    near(r.get("step_max_err_ps"), 0, 1e-6, "identical: step_max_err_ps");
    near(r.get("step_cycles"), n, 0, "identical: step_cycles");
    near(r.get("step_tr_first_ps"), 20, 1e-6, "identical: the step's first point, pattern removed");
    near(r.get("step_model_first_ps"), 20, 1e-6, "identical: model's first point");
  }
  {  // a known offset: the model 2 ps above everywhere: 10% of 20 ps, mean -2 ps
    std::vector<double> p2 = phi;
    for (double& x : p2) x += 2.0;
    const std::string m2 = series("md_off.csv", p2, true);
    const Run r = kcmeas({"step", "--tr", tr, "--model", m2});
    near(r.get("step_error_pct"), 10, 1e-5, "offset 2 ps: step_error_pct");
    near(r.get("step_mean_err_ps"), -2, 1e-6, "offset 2 ps: step_mean_err_ps (tr - model)");
    near(r.get("step_max_err_ps"), 2, 1e-6, "offset 2 ps: step_max_err_ps");
    const Run r10 = kcmeas({"step", "--tr", tr, "--model", m2, "--step-ps", "10"});
    near(r10.get("step_error_pct"), 20, 1e-5, "offset 2 ps, a 10 ps step: step_error_pct");
  }
  {  // the model's response twice the transistor's: d = -phi, so 100 * rms(phi) / 20
    const std::string m2 = series("md_x2.csv", step_response(n, 2.0), true);
    const Run r = kcmeas({"step", "--tr", tr, "--model", m2});
    near(r.get("step_error_pct"), 100 * rms(phi) / 20, 1e-4, "factor 2: step_error_pct");
    near(r.get("step_max_err_ps"), 20, 1e-6, "factor 2: step_max_err_ps (at the step)");
    near(r.get("step_max_err_cycle"), 0, 0, "factor 2: the worst cycle is the first");
    check(r.get("step_error_pct") > 20, "factor 2 is far from agreement");
  }
  {  // sign swapped: d = 2 phi
    const std::string m2 = series("md_neg.csv", step_response(n, -1.0), true);
    const Run r = kcmeas({"step", "--tr", tr, "--model", m2});
    near(r.get("step_error_pct"), 200 * rms(phi) / 20, 1e-4, "sign swapped: step_error_pct");
    check(r.get("step_error_pct") > 40, "sign swapped is caught");
  }
  {  // the worst point, in both orders: one 5 ps error at cycle 3, one 3 ps error at cycle 20, then swapped
    std::vector<double> a = phi, b = phi;
    a[3] += 5, a[20] -= 3;
    b[3] += 3, b[20] -= 5;
    const Run ra = kcmeas({"step", "--tr", tr, "--model", series("md_a.csv", a, true)});
    const Run rb = kcmeas({"step", "--tr", tr, "--model", series("md_b.csv", b, true)});
    near(ra.get("step_max_err_ps"), 5, 1e-6, "worst early: step_max_err_ps");
    near(ra.get("step_max_err_cycle"), 3, 0, "worst early: its cycle");
    near(rb.get("step_max_err_ps"), 5, 1e-6, "worst late: step_max_err_ps");
    near(rb.get("step_max_err_cycle"), 20, 0, "worst late: its cycle");
    near(ra.get("step_error_pct"), 100 * std::sqrt((25.0 + 9.0) / n) / 20, 1e-5, "two errors: step_error_pct");
  }
  {  // the pattern: a transistor run whose E is one cycle off the model's shows up (it is not hidden)
    const std::string tr_shift = series("tr_shift.csv", phi, false, 3, 0, 2.4, 1);
    const Run r = kcmeas({"step", "--tr", tr_shift, "--model", md});
    check(r.status == 0 && r.get("step_error_pct") > 100, "a pattern one cycle off is a large error");
    // E taken from the transistor file when it has one
    const std::string tr_e = series("tr_e.csv", phi, true, 3, 0, 2.4);
    const Run re = kcmeas({"step", "--tr", tr_e, "--model", md, "--e-from", "tr"});
    near(re.get("step_error_pct"), 0, 1e-5, "E from the transistor series");
    const Run ro = kcmeas({"step", "--tr", tr_e, "--model", md});
    near(ro.get("step_error_pct"), 0, 1e-5, "each series' own E");
    // the model's E for both when the transistor series has none: a model pattern one cycle off is not hidden
    const Run rm = kcmeas({"step", "--tr", tr, "--model", series("md_shift.csv", phi, true, 0, 0, 0.0, 1)});
    check(rm.status == 0 && rm.get("step_error_pct") > 100, "a model pattern one cycle off, used for both, is a large error");
    const std::string tr_e1 = series("tr_e1.csv", phi, true, 3, 0, 2.4, 1);
    fails_with({"step", "--tr", tr_e1, "--model", md}, "patterns E differ", "two different E columns");
  }
  {  // lengths
    const std::string shorter = series("md_short.csv", step_response(n - 1), true);
    fails_with({"step", "--tr", tr, "--model", shorter}, "unequal length", "model one cycle short");
    fails_with({"step", "--tr", series("tr_short.csv", step_response(n - 2), false, 3), "--model", md},
               "unequal length", "transistor two cycles short");
    const Run r = kcmeas({"step", "--tr", tr, "--model", shorter, "--cycles", "20"});
    near(r.get("step_cycles"), 20, 0, "--cycles 20 of unequal series");
    near(r.get("step_error_pct"), 0, 1e-5, "--cycles 20: identical first 20");
    fails_with({"step", "--tr", tr, "--model", shorter, "--cycles", "28"}, "shorter than --cycles",
               "--cycles beyond the model");
    // without the reset rows skipped, the series differ in length
    fails_with({"step", "--tr", tr, "--model", md, "--tr-first", "0"}, "unequal length", "--tr-first 0");
  }
  {  // garbled and missing input
    std::string text = slurp(md);
    const std::string bad = g_tmp + "/md_bad.csv";
    write_text(bad, text + "28,112.0,1.0x,0.1\n");
    fails_with({"step", "--tr", tr, "--model", bad, "--cycles", "28"}, "not a finite number", "a garbled number");
    write_text(bad, text + "28,112.0,1.0\n");
    fails_with({"step", "--tr", tr, "--model", bad, "--cycles", "28"}, "fields", "a row with a field missing");
    write_text(bad, text + "28,112.0,nan,0.1\n");
    fails_with({"step", "--tr", tr, "--model", bad, "--cycles", "28"}, "not a finite number", "nan");
    write_text(bad, "k,t_ns,pe_ps,E\n0,0,20,0\n1,4,19,0\n");
    fails_with({"step", "--tr", tr, "--model", bad}, "must name k, t_ref_ns and pe_ps", "a header without t_ref_ns");
    write_text(bad, "");
    fails_with({"step", "--tr", tr, "--model", bad}, "no header", "an empty file");
    fails_with({"step", "--tr", tr, "--model", g_tmp + "/none.csv"}, "cannot open", "a missing file");
    fails_with({"step", "--tr", tr, "--model", series("md_noe.csv", phi, false)}, "no E column in either",
               "neither series with E");
    fails_with({"step", "--tr", tr, "--model", series("md_noe2.csv", phi, false), "--e-from", "model"},
               "model series has no E column", "--e-from model without E in the model");
    // k skipping a row (a missing cycle)
    std::vector<double> p = phi;
    std::string gap = slurp(md);
    const size_t at = gap.find("\n5,");
    const size_t end = gap.find('\n', at + 1);
    gap.erase(at, end - at);
    write_text(bad, gap + "28,112.000000,0.0,0.0\n");
    fails_with({"step", "--tr", tr, "--model", bad}, "count up by one", "a missing row");
    // a reference period that is not Tref (a slip): shift one row's time by half a period
    std::string slip = slurp(md);
    const size_t a6 = slip.find("\n6,");
    const size_t c6 = slip.find(',', a6 + 3);
    slip.replace(a6 + 3, c6 - (a6 + 3), "26.0");
    write_text(bad, slip);
    fails_with({"step", "--tr", tr, "--model", bad}, "reference period", "a reference period of 2 ns");
  }
  {  // usage
    const Run r = kcmeas({"step", "--tr", tr});
    check(r.status == 2 && r.err.find("missing --model") != std::string::npos, "no --model is a usage error");
    const Run r2 = kcmeas({"step", "--tr", tr, "--model", md, "--e-from", "both"});
    check(r2.status == 2 && r2.err.find("--e-from") != std::string::npos, "a bad --e-from is a usage error");
    const Run r3 = kcmeas({"step", "--tr", tr, "--model", md, "--cycles", "1"});
    check(r3.status == 2, "--cycles 1 is a usage error");
  }
}

}  // namespace

int main(int argc, char** argv) { return test_main(argc, argv, "test_step", body); }
