// test_sweep: known-answer tests of `kcmeas sweep` (meas/sub_sweep.cpp): a clock whose period steps with a
// 4-bit band code held for a fixed number of edges, as benches/osc/table.sh's counter makes it.
// Usage: test_sweep --kcmeas PATH/kcmeas. Last line "N passed, M failed".
#include <cmath>
#include <string>
#include <vector>

#include "testlib.h"

using namespace kct;

namespace {

const double kVdd = 0.7;
const int kSlot = 13;

// Period of band b: 1 / (1.5 + 0.25 b) GHz (unequal for every band).
double period_of(int b) { return 1e-9 / (1.5 + 0.25 * b); }

// A slot sequence: start slot `first`, then bands 0..15, each kSlot edges. The first `slow` periods after a
// change are 3% longer (a settling ring), and the start slot is 5% slow. The code changes 25 ps after the
// slot's last edge.
struct Sweep {
  std::vector<double> edges, change_t;
  std::vector<int> change_code;
};
Sweep make_sweep(int first, int slow, const std::vector<int>& skip_bands = {}, int short_band = -1) {
  Sweep s;
  double t = 0.2e-9;
  std::vector<int> order{first};
  for (int b = 0; b < 16; ++b) {
    bool skip = false;
    for (int k : skip_bands) skip = skip || k == b;
    if (!skip) order.push_back(b);
  }
  s.change_t.push_back(0);
  s.change_code.push_back(first);
  for (size_t i = 0; i < order.size(); ++i) {
    const int b = order[i];
    const int n = b == short_band && i > 0 ? 9 : kSlot;
    for (int k = 0; k < n; ++k) {
      s.edges.push_back(t);
      // the start slot runs 5% slow throughout (a ring starting up): only the band's last slot may count
      t += period_of(b) * (k < slow ? 1.03 : 1.0) * (i == 0 ? 1.05 : 1.0);
    }
    if (i + 1 < order.size()) {
      s.change_t.push_back(s.edges.back() + 25e-12);
      s.change_code.push_back(order[i + 1]);
    }
  }
  s.edges.push_back(t);  // one more edge closes the last slot's last period
  return s;
}

// Bit k of the code as a PWL signal with 20 ps ramps at each change.
Pwl bit_pwl(const Sweep& s, int k) {
  Pwl p{{0.0, ((s.change_code[0] >> k) & 1) * kVdd}};
  for (size_t i = 1; i < s.change_t.size(); ++i) {
    const double a = ((s.change_code[i - 1] >> k) & 1) * kVdd, b = ((s.change_code[i] >> k) & 1) * kVdd;
    p.push_back({s.change_t[i], a});
    p.push_back({s.change_t[i] + 20e-12, b});
  }
  return p;
}

std::string write_sweep(const std::string& file, const Sweep& s, double dt) {
  const Pwl clk = clock_pwl(s.edges, 40e-12, 10e-12, kVdd);
  std::vector<Pwl> b;
  for (int k = 0; k < 4; ++k) b.push_back(bit_pwl(s, k));
  std::vector<double> c = corners_of(clk);
  for (const auto& p : b) {
    auto q = corners_of(p);
    c.insert(c.end(), q.begin(), q.end());
  }
  std::vector<Col> cols{{"v(out)", [clk](double t) { return pwl_at(clk, t); }}};
  for (int k = 0; k < 4; ++k) {
    const Pwl p = b[k];
    cols.push_back({"v(b" + std::to_string(k) + ")", [p](double t) { return pwl_at(p, t); }});
  }
  return write_wave(file, s.edges.back() + 0.1e-9, dt, c, cols);
}

std::vector<std::string> args(const std::string& wave, const std::string& bits, int settle = 3) {
  return {"sweep", "--wave", wave, "--sig", "v(out)", "--bits", bits, "--vc", "0.35",
          "--settle", std::to_string(settle), "--cycles", "8", "--vth", "0.35"};
}

// A failure with a message that says what was wrong.
void fails_with(const std::vector<std::string>& a, const std::string& text, const std::string& what) {
  const Run r = kcmeas(a);
  check(r.status != 0 && r.out.empty() && r.err.find(text) != std::string::npos,
        what + ": must fail saying '" + text + "' (status " + std::to_string(r.status) + ", stderr '" +
            r.err + "')");
}

void test_known() {
  const std::string w = write_sweep("sweep.txt", make_sweep(15, 2), 5e-12);
  const std::string bits = "v(b0),v(b1),v(b2),v(b3)";
  std::vector<std::string> a = args(w, bits);
  a.insert(a.end(), {"--table", g_tmp + "/t.csv", "--min-points", "20"});
  Run r = kcmeas(a);
  check(r.status == 0, "sweep: status 0 (" + r.err + ")");
  near(r.get("bands"), 16, 0, "sweep: 16 bands");
  for (int b : {0, 1, 7, 14, 15})
    near(r.get("f_ghz_b" + std::to_string(b)), 1.5 + 0.25 * b, 1e-6,
         "sweep: f_ghz_b" + std::to_string(b) + " (band 15 from its last slot, not the start slot)");
  near(r.get("settle_ppm_max"), 0, 1e-3, "sweep: settled after 3 periods");
  // fastest band: 5.25 GHz, 190.5 ps over 5 ps steps (some steps shorter at the corners)
  near(r.get("points_per_cycle_min"), 1e12 / 5.25e9 / 5, 0.2, "sweep: points a cycle at band 15");
  const std::string t = slurp(g_tmp + "/t.csv");
  check(t.rfind("band,vc,f_ghz\n0,0.35,1.5\n1,0.35,1.75\n", 0) == 0, "sweep: table rows: '" + t.substr(0, 60) + "'");

  // settle 0 counts the two slow periods: every band reads lower, and the settle figure shows it
  Run r0 = kcmeas(args(w, bits, 0));
  check(r0.status == 0, "sweep settle 0: status 0");
  const double f0 = 1.5 / ((2 * 1.03 + 6) / 8);
  near(r0.get("f_ghz_b0"), f0, 1e-6, "sweep settle 0: the slow periods count");
  check(r0.get("settle_ppm_max") > 5000, "sweep settle 0: settle_ppm_max shows the unsettled start");

  // bits given MSB first: the code read is the bit-reversed one (band 1 is then the true band 8)
  Run rr = kcmeas(args(w, "v(b3),v(b2),v(b1),v(b0)"));
  check(rr.status == 0, "sweep reversed bits: status 0");
  near(rr.get("f_ghz_b1"), 1.5 + 0.25 * 8, 1e-6, "sweep reversed bits: b1 is band 8");

  // too few points a cycle
  a = args(w, bits);
  a.insert(a.end(), {"--min-points", "50"});
  fails_with(a, "points a cycle", "sweep: 38 points a cycle against 50");
}

// --bands LO:HI: a sweep split over two transients. Here the start slot is band 7, then bands 8..15 (the
// upper deck of benches/osc/table.sh's split sweep), nothing else: only 8..15 are measured.
void test_bands() {
  const std::string bits = "v(b0),v(b1),v(b2),v(b3)";
  std::vector<int> low;
  for (int b = 0; b < 8; ++b) low.push_back(b);
  const std::string w = write_sweep("upper.txt", make_sweep(7, 2, low), 5e-12);
  fails_with(args(w, bits), "band 0 never seen", "sweep: upper half without --bands");
  std::vector<std::string> a = args(w, bits);
  a.insert(a.end(), {"--bands", "8:15", "--table", g_tmp + "/u.csv"});
  Run r = kcmeas(a);
  check(r.status == 0, "sweep --bands 8:15: status 0 (" + r.err + ")");
  near(r.get("bands"), 8, 0, "sweep --bands 8:15: 8 bands");
  for (int b : {8, 11, 15})
    near(r.get("f_ghz_b" + std::to_string(b)), 1.5 + 0.25 * b, 1e-6, "sweep --bands 8:15: f_ghz_b" + std::to_string(b));
  check(r.out.find("f_ghz_b7 ") == std::string::npos && r.out.find("f_ghz_b0 ") == std::string::npos,
        "sweep --bands 8:15: no figure for bands 7 (start slot) or 0");
  const std::string t = slurp(g_tmp + "/u.csv");
  check(t.rfind("band,vc,f_ghz\n8,0.35,3.5\n9,0.35,3.75\n", 0) == 0, "sweep --bands 8:15: table rows: '" + t.substr(0, 60) + "'");
  check(t.find("\n7,") == std::string::npos && t.find("\n0,") == std::string::npos, "sweep --bands 8:15: table holds 8..15 only");
  // the lower half: start slot 15, bands 0..7 (the upper bands left out of the record)
  std::vector<int> high;
  for (int b = 8; b < 16; ++b) high.push_back(b);
  const std::string wl = write_sweep("lower.txt", make_sweep(15, 2, high), 5e-12);
  a = args(wl, bits);
  a.insert(a.end(), {"--bands", "0:7"});
  r = kcmeas(a);
  check(r.status == 0, "sweep --bands 0:7: status 0 (" + r.err + ")");
  near(r.get("f_ghz_b0"), 1.5, 1e-6, "sweep --bands 0:7: f_ghz_b0");
  near(r.get("f_ghz_b7"), 1.5 + 0.25 * 7, 1e-6, "sweep --bands 0:7: f_ghz_b7");
  check(r.out.find("f_ghz_b15 ") == std::string::npos, "sweep --bands 0:7: no figure for the start slot's band 15");
  a = args(wl, bits);
  a.insert(a.end(), {"--bands", "0:8"});
  fails_with(a, "band 8 never seen", "sweep --bands 0:8 on the lower half");
  for (const char* bad : {"7:3", "0:16", "-1:3", "3", "a:b", "2:"}) {
    a = args(wl, bits);
    a.insert(a.end(), {"--bands", bad});
    fails_with(a, "--bands wants LO:HI", std::string("sweep --bands ") + bad);
  }
}

void test_bad() {
  const std::string bits = "v(b0),v(b1),v(b2),v(b3)";
  const std::string miss = write_sweep("miss.txt", make_sweep(15, 0, {7}), 5e-12);
  fails_with(args(miss, bits), "band 7 never seen", "sweep: band 7 missing");
  const std::string shrt = write_sweep("short.txt", make_sweep(15, 0, {}, 5), 5e-12);
  fails_with(args(shrt, bits), "band 5's last slot has 9 edges, need 12", "sweep: band 5's slot too short");
  fails_with(args(g_tmp + "/nothere.txt", bits), "cannot open", "sweep: missing wave");
  const std::string w = write_sweep("ok.txt", make_sweep(15, 0), 5e-12);
  fails_with(args(w, "v(b0),v(b1),v(b2),v(bx)"), "v(bx)", "sweep: missing bit column");
  std::vector<std::string> odd = args(w, bits);
  odd[12] = "7";  // --cycles 7
  fails_with(odd, "--cycles must be even", "sweep: odd cycle count");
  write_text(g_tmp + "/garbled.txt", " time v(out) v(b0) v(b1) v(b2) v(b3)\n 0 0 0 0 0 0\n 1e-9 x 0 0 0 0\n");
  fails_with(args(g_tmp + "/garbled.txt", bits), "garbled.txt", "sweep: garbled wave");
}

}  // namespace

int main(int argc, char** argv) {
  return test_main(argc, argv, "test_sweep", [] {
    test_known();
    test_bands();
    test_bad();
  });
}
