// test_kvco: known-answer tests of `kcmeas kvco` (meas/sub_kvco.cpp): tables with known slopes per band.
// Usage: test_kvco --kcmeas PATH/kcmeas. Last line "N passed, M failed".
#include <algorithm>
#include <cstdio>
#include <string>
#include <vector>

#include "testlib.h"

using namespace kct;

namespace {

// f(b, v) = 2 + 0.3 b + k_b (v - 0.35) + 4 (v - 0.35)^2 with k_b = 3 + 0.5 b GHz/V: the curvature term is
// equal at 0.275 and 0.425, so the central difference there gives k_b exactly; at 0.20/0.50 too.
double kb(int b) { return 3.0 + 0.5 * b; }
double f_of(int b, double v) { return 2 + 0.3 * b + kb(b) * (v - 0.35) + 4 * (v - 0.35) * (v - 0.35); }

std::string table(const std::string& file, bool reversed, const std::vector<double>& vcs, int nb = 16) {
  std::vector<std::string> rows;
  char buf[96];
  for (int b = 0; b < nb; ++b)
    for (double v : vcs) {
      std::snprintf(buf, sizeof buf, "%d,%.3f,%.12g\n", b, v, f_of(b, v));
      rows.push_back(buf);
    }
  if (reversed) std::reverse(rows.begin(), rows.end());
  std::string text = "band,vc,f_ghz\n";
  for (const auto& r : rows) text += r;
  const std::string path = g_tmp + "/" + file;
  write_text(path, text);
  return path;
}

void fails_with(const std::vector<std::string>& a, const std::string& text, const std::string& what) {
  const Run r = kcmeas(a);
  check(r.status != 0 && r.out.empty() && r.err.find(text) != std::string::npos,
        what + ": must fail saying '" + text + "' (status " + std::to_string(r.status) + ", stderr '" +
            r.err + "')");
}

void test_known() {
  const std::vector<double> five{0.20, 0.275, 0.35, 0.425, 0.50};
  for (bool rev : {false, true}) {
    const std::string tag = rev ? " (rows reversed)" : " (rows in order)";
    Run r = kcmeas({"kvco", "--table", table(rev ? "rev.csv" : "fwd.csv", rev, five), "--vc", "0.35"});
    check(r.status == 0, "kvco: status 0" + tag + " " + r.err);
    for (int b : {0, 5, 15})
      near(r.get("kvco_ghz_per_v_b" + std::to_string(b)), kb(b), 1e-9,
           "kvco: band " + std::to_string(b) + tag);
    near(r.get("kvco_min_ghz_per_v"), 3.0, 1e-9, "kvco: min is band 0" + tag);
    near(r.get("kvco_max_ghz_per_v"), 10.5, 1e-9, "kvco: max is band 15" + tag);
  }
  // window ends only: the slope between 0.20 and 0.50
  Run r = kcmeas({"kvco", "--table", table("ends.csv", false, {0.20, 0.50}), "--vc", "0.35"});
  near(r.get("kvco_ghz_per_v_b4"), kb(4), 1e-9, "kvco: two points either side");
  // an off-centre point: nearest below 0.275, above 0.35: slope of the secant, not of the centre
  Run o = kcmeas({"kvco", "--table", table("off.csv", false, five), "--vc", "0.30"});
  const double want = (f_of(2, 0.35) - f_of(2, 0.275)) / 0.075;
  near(o.get("kvco_ghz_per_v_b2"), want, 1e-9, "kvco: secant of the nearest points around 0.30");
  // a falling band gives a negative gain (no abs)
  write_text(g_tmp + "/neg.csv", "band,vc,f_ghz\n0,0.2,3\n0,0.5,2.7\n1,0.2,3.5\n1,0.5,3.8\n");
  Run n = kcmeas({"kvco", "--table", g_tmp + "/neg.csv", "--vc", "0.35"});
  near(n.get("kvco_ghz_per_v_b0"), -1.0, 1e-9, "kvco: negative slope kept");
  near(n.get("kvco_min_ghz_per_v"), -1.0, 1e-9, "kvco: min picks the falling band");
  near(n.get("kvco_max_ghz_per_v"), 1.0, 1e-9, "kvco: max picks the rising band");
}

void test_bad() {
  const std::vector<double> five{0.20, 0.275, 0.35, 0.425, 0.50};
  const std::string t = table("ok.csv", false, five);
  fails_with({"kvco", "--table", t, "--vc", "0.50"}, "no point on both sides", "kvco: vc at the table's end");
  fails_with({"kvco", "--table", t}, "missing --vc", "kvco: no --vc");
  fails_with({"kvco", "--table", g_tmp + "/none.csv", "--vc", "0.35"}, "cannot open", "kvco: no table");
  write_text(g_tmp + "/garbled.csv", "band,vc,f_ghz\n0,0.2,3\n0,0.5,x\n");
  fails_with({"kvco", "--table", g_tmp + "/garbled.csv", "--vc", "0.35"}, "garbled.csv line 3",
             "kvco: garbled number");
  write_text(g_tmp + "/head.csv", "band,v,f\n0,0.2,3\n");
  fails_with({"kvco", "--table", g_tmp + "/head.csv", "--vc", "0.35"}, "header must be 'band,vc,f_ghz'",
             "kvco: wrong header");
  write_text(g_tmp + "/dup.csv", "band,vc,f_ghz\n0,0.2,3\n0,0.2,3.1\n0,0.5,3.3\n");
  fails_with({"kvco", "--table", g_tmp + "/dup.csv", "--vc", "0.35"}, "two rows at vc",
             "kvco: repeated row");
  write_text(g_tmp + "/gap.csv", "band,vc,f_ghz\n0,0.2,3\n0,0.5,3.3\n2,0.2,4\n2,0.5,4.4\n");
  fails_with({"kvco", "--table", g_tmp + "/gap.csv", "--vc", "0.35"}, "band 1 missing", "kvco: band gap");
}

}  // namespace

int main(int argc, char** argv) {
  return test_main(argc, argv, "test_kvco", [] {
    test_known();
    test_bad();
  });
}
