// test_sat: known-answer tests of `kcmeas sat` (meas/sub_sat.cpp), the saturation margins and the pump's
// currents at the window's ends and the lock voltage. Usage: test_sat --kcmeas PATH/kcmeas. Last line
// "N passed, M failed".
#include <string>

#include "testlib.h"

using namespace kct;

namespace {

// one row: case, mV, block, device, role, vds, vdsat, ids
std::string row(const std::string& cs, double mv, const std::string& b, const std::string& d, const std::string& role,
                double vds, double vdsat, double ids, double gm = 1e-3, double gds = 1e-5) {
  char s[256];
  std::snprintf(s, sizeof s, "sat %s %.1f %s %s %s %.6g %.6g %.6g %.6g %.6g\n", cs.c_str(), mv, b.c_str(), d.c_str(),
                role.c_str(), vds, vdsat, ids, gm, gds);
  return s;
}

// a pump (up cascode npca, dn cascode nnca) and a bias source over 280, 350, 420 mV and the lock at 300 mV
std::string table(bool swap) {
  std::string t = "# a comment line\n\n";
  const double mv[] = {280, 300, 350, 420};
  for (double v : mv) {
    // up current falls with the control voltage, dn rises: +1% / -1% at the ends
    const double iu = 100.5e-6 - (v - 280) * 1e-6 / 140 * 1.0, id = 99.5e-6 + (v - 280) * 1e-6 / 140 * 1.0;
    std::string a = row("c1t16", v, "kc_cp", "npca", "cascode", 0.50 - v / 1000, 0.13, iu);  // margin 370 - v (mV)
    std::string b = row("c1t16", v, "kc_cp", "nnca", "cascode", v / 1000 - 0.15, 0.10, id);
    std::string c = row("c1t16", v, "kc_bias", "nso1", "source", 0.20, 0.23, 10e-6);           // -30 mV everywhere
    // a second case in which the up cascode is 5 mV worse at 420 mV (the worst case must be found in it)
    std::string e = row("c0t16", v, "kc_cp", "npca", "cascode", 0.50 - v / 1000 - (v == 420 ? 0.005 : 0), 0.13, iu);
    t += swap ? e + c + b + a : a + b + c + e;
  }
  // a row outside the window (must not count)
  t += row("c1t16", 200, "kc_cp", "nnca", "cascode", 0.0, 0.10, 99e-6);
  return t;
}

void test_known() {
  for (int sw = 0; sw < 2; ++sw) {
    const std::string f = g_tmp + "/sat" + std::to_string(sw) + ".txt";
    write_text(f, table(sw));
    Run r = kcmeas({"sat", "--table", f, "--vlo", "0.28", "--vhi", "0.42", "--vlock", "0.30", "--up", "kc_cp.npca", "--dn",
                    "kc_cp.nnca", "--report", g_tmp + "/rep.md"});
    const std::string tag = sw ? " (rows in another order)" : "";
    check(r.status == 0, "sat: status 0" + tag + " " + r.err);
    // currents: up 100.5 / dn 99.5 at 280 mV; up 99.5 / dn 100.5 at 420; at 300 up 100.357, dn 99.643
    near(r.get("icp_up_ua_vlo"), 100.5, 1e-3, "sat: up current at vlo" + tag);
    near(r.get("icp_dn_ua_vlo"), 99.5, 1e-3, "sat: dn current at vlo" + tag);
    near(r.get("icp_mis_pct_vlo"), 1.0, 1e-4, "sat: mismatch at vlo, +1% (up above dn)" + tag);
    near(r.get("icp_mis_pct_vhi"), -1.0, 1e-4, "sat: mismatch at vhi, -1% (sign)" + tag);
    near(r.get("icp_up_ua_vlock"), 100.5 - 20.0 / 140, 1e-3, "sat: up current at the lock voltage" + tag);
    near(r.get("icp_mis_pct_vlock"), 200 * (2 * (0.5 - 20.0 / 140)) / 200, 1e-3, "sat: mismatch at the lock voltage" + tag);
    // margins (mV): npca 500 - v - 130 - v... = 370 - v: 280 -> 90, 420 -> -50, case c0t16 -55 at 420
    near(r.get("sat_min_mv_cp"), -55, 1e-3, "sat: pump's smallest margin (the worse case, at vhi)" + tag);
    // nnca v - 150 - 100: 280 -> 30 (the row at 200 mV is outside the window and would give -50)
    near(r.get("sat_lock_mv_cp"), 50, 1e-3, "sat: pump's smallest margin at 300 mV (nnca 50, npca 70)" + tag);
    near(r.get("sat_neg_cp"), 1, 0, "sat: one pump device below zero" + tag);
    near(r.get("sat_min_mv_bias"), -30, 1e-3, "sat: bias margin" + tag);
    near(r.get("sat_neg_bias"), 1, 0, "sat: bias device below zero" + tag);
    near(r.get("sat_min_mv"), -55, 1e-3, "sat: overall smallest" + tag);
    near(r.get("sat_lock_mv"), -30, 1e-3, "sat: overall smallest at the lock voltage" + tag);
    near(r.get("sat_neg"), 2, 0, "sat: devices below zero" + tag);
    near(r.get("devices"), 3, 0, "sat: devices" + tag);
    near(r.get("points"), 4, 0, "sat: voltages in the window (200 mV left out)" + tag);
    const std::string rep = slurp(g_tmp + "/rep.md");
    check(rep.find("| kc_cp | npca | cascode | -55.0 | c0t16, 420.0 |") != std::string::npos,
          "sat: the report names the worst case and voltage" + tag);
  }
}

void test_bad() {
  const std::string ok = g_tmp + "/ok.txt";
  write_text(ok, table(false));
  const std::vector<std::string> base = {"--vlo", "0.28", "--vhi", "0.42", "--up", "kc_cp.npca", "--dn", "kc_cp.nnca"};
  auto args = [&](const std::string& f, const std::string& vlock) {
    std::vector<std::string> a = {"sat", "--table", f, "--vlock", vlock};
    a.insert(a.end(), base.begin(), base.end());
    return a;
  };
  fails(args(g_tmp + "/none.txt", "0.30"), "sat: no file", 1, "cannot open");
  fails(args(ok, "0.31"), "sat: no row at the lock voltage", 1, "no row of kc_cp.npca at 310.0 mV");
  write_text(g_tmp + "/empty.txt", "# nothing\n");
  fails(args(g_tmp + "/empty.txt", "0.30"), "sat: no rows", 1, "holds no rows");
  write_text(g_tmp + "/dup.txt", table(false) + row("c1t16", 350, "kc_cp", "npca", "cascode", 0.1, 0.1, 1e-4));
  fails(args(g_tmp + "/dup.txt", "0.30"), "sat: repeated row", 1, "repeats");
  write_text(g_tmp + "/short.txt", table(false) + "sat c1t16 350 kc_cp npsrc source 0.1 0.1 1e-4 1e-3\n");
  fails(args(g_tmp + "/short.txt", "0.30"), "sat: short row", 1, "expected 'sat CASE");
  write_text(g_tmp + "/garbled.txt", table(false) + "sat c1t16 350 kc_cp npsrc source 0.1 0.1x 1e-4 1e-3 1e-5\n");
  fails(args(g_tmp + "/garbled.txt", "0.30"), "sat: garbled number", 1, "garbled.txt line");
  write_text(g_tmp + "/nan.txt", table(false) + "sat c1t16 350 kc_cp npsrc source nan 0.1 1e-4 1e-3 1e-5\n");
  fails(args(g_tmp + "/nan.txt", "0.30"), "sat: nan", 1, "nan.txt line");
  write_text(g_tmp + "/role.txt", table(false) + "sat c1t16 350 kc_cp npsw switch 0.1 0.1 1e-4 1e-3 1e-5\n");
  fails(args(g_tmp + "/role.txt", "0.30"), "sat: unknown role", 1, "neither source nor cascode");
  // a device with rows outside the window only
  write_text(g_tmp + "/outside.txt", table(false) + row("c1t16", 200, "kc_dac", "nu0p", "source", 0.2, 0.1, 1e-6));
  fails(args(g_tmp + "/outside.txt", "0.30"), "sat: a device with no row in the window", 1, "no row inside the window");
  std::vector<std::string> a = args(ok, "0.30");
  a.push_back("--case");
  a.push_back("c9");
  fails(a, "sat: no rows in the named case", 1, "in case c9");
  std::vector<std::string> b = {"sat", "--table", ok, "--vlock", "0.30", "--vlo", "0.42", "--vhi", "0.28", "--up", "kc_cp.npca",
                                "--dn", "kc_cp.nnca"};
  fails(b, "sat: vlo above vhi", 2, "--vlo must be below --vhi");
  std::vector<std::string> c = {"sat", "--table", ok, "--vlock", "0.30", "--vlo", "0.28", "--vhi", "0.42", "--up", "kc_cp.npca"};
  fails(c, "sat: no --dn", 2, "missing --dn");
  // the pump's dn current with the wrong sign in every row
  std::string s = table(false);
  std::string t;
  size_t p = 0;
  while (p < s.size()) {
    size_t e = s.find('\n', p);
    std::string l = s.substr(p, e - p);
    if (l.find(" nnca ") != std::string::npos) {
      auto w = l.rfind(' ');
      auto w2 = l.rfind(' ', w - 1);
      auto w3 = l.rfind(' ', w2 - 1);
      l = l.substr(0, w3 + 1) + "-" + l.substr(w3 + 1);
    }
    t += l + "\n";
    p = e + 1;
  }
  write_text(g_tmp + "/sign.txt", t);
  fails(args(g_tmp + "/sign.txt", "0.30"), "sat: a negative pump current", 1, "not positive");
}

}  // namespace

int main(int argc, char** argv) {
  return test_main(argc, argv, "test_sat", [] {
    test_known();
    test_bad();
  });
}
