// test_sat: known-answer tests of `kcmeas sat` (meas/sub_sat.cpp), the saturation margins and the pump's
// currents at the window's ends and the lock voltage. Usage: test_sat --kcmeas PATH/kcmeas. Last line
// "N passed, M failed".
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "testlib.h"

using namespace kct;

namespace {

// one row: case, mV, block, device, role, vds, vdsat, ids, gm, gds, nfin, l (nm)
std::string row(const std::string& cs, double mv, const std::string& b, const std::string& d, const std::string& role,
                double vds, double vdsat, double ids, double gm = 1e-3, double gds = 1e-5, double nfin = 100,
                double lnm = 20) {
  char s[320];
  std::snprintf(s, sizeof s, "sat %s %.1f %s %s %s %.6g %.6g %.6g %.6g %.6g %.0f %g\n", cs.c_str(), mv, b.c_str(),
                d.c_str(), role.c_str(), vds, vdsat, ids, gm, gds, nfin, lnm);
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
    // against 3 sigma (100 fins at 20 nm: sigma 1.5 mV, 4.5 mV at 3 sigma), vtop = vhi
    near(r.get("sat3_mv_cp_npca"), -55 - 4.5, 1e-3, "sat: npca's margin less 3 sigma" + tag);
    near(r.get("sat3_mv_cp_nnca"), 30 - 4.5, 1e-3, "sat: nnca's margin less 3 sigma" + tag);
    near(r.get("sat3_min_mv_cp"), -59.5, 1e-3, "sat: pump's worst against 3 sigma" + tag);
    near(r.get("sat3_neg_cp"), 1, 0, "sat: pump devices below 3 sigma" + tag);
    near(r.get("sat3_min_mv_bias"), -34.5, 1e-3, "sat: bias's worst against 3 sigma" + tag);
    near(r.get("sat3_neg"), 2, 0, "sat: devices below 3 sigma" + tag);
    near(r.get("vtop_v"), 0.42, 1e-9, "sat: vtop defaults to vhi" + tag);
    check(rep.find("| 100 | 20 | 1.50 | -59.5 | c0t16, 420.0 |") != std::string::npos,
          "sat: the report gives nfin, l, sigma and the margin less 3 sigma" + tag);
  }
}

// the worst against 3 sigma is not the worst raw margin: device a has +20 mV at 1 fin (sigma 15 mV: -25 at 3
// sigma), device b +2 mV at 400 fins (sigma 0.75: -0.25); c a 60 nm device of 10 fins (sigma 15 sqrt(20/600) =
// 2.7386 mV). The rows in both orders; then --vtop 0.35 leaves out b's low margin at 420 mV.
std::string table3(bool swap) {
  std::string t;
  for (double v : {280.0, 350.0, 420.0}) {
    std::string a = row("c1t16", v, "kc_cp", "npca", "cascode", 0.30, 0.28, 100e-6, 1e-3, 1e-5, 1, 20);
    std::string b = row("c1t16", v, "kc_cp", "nnca", "cascode", v == 420 ? 0.102 : 0.150, 0.10, 100e-6, 1e-3, 1e-5, 400, 20);
    std::string c = row("c1t16", v, "kc_bias", "nsr", "source", 0.15, 0.10, 10e-6, 1e-3, 1e-5, 10, 60);
    t += swap ? c + b + a : a + b + c;
  }
  return t;
}

void test_sigma() {
  for (int sw = 0; sw < 2; ++sw) {
    const std::string f = g_tmp + "/sig" + std::to_string(sw) + ".txt";
    write_text(f, table3(sw));
    const std::string tag = sw ? " (rows in the other order)" : "";
    std::vector<std::string> a = {"sat", "--table", f, "--vlo", "0.28", "--vhi", "0.42", "--vlock", "0.35", "--up",
                                  "kc_cp.npca", "--dn", "kc_cp.nnca"};
    Run r = kcmeas(a);
    check(r.status == 0, "sat sigma: status 0" + tag + " " + r.err);
    near(r.get("sat_min_mv_cp"), 2, 1e-3, "sat sigma: the raw worst is nnca's +2 mV" + tag);
    near(r.get("sat3_mv_cp_npca"), 20 - 45, 1e-3, "sat sigma: npca +20 less 45 (1 fin)" + tag);
    near(r.get("sat3_mv_cp_nnca"), 2 - 2.25, 1e-3, "sat sigma: nnca +2 less 2.25 (400 fins)" + tag);
    near(r.get("sat3_min_mv_cp"), -25, 1e-3, "sat sigma: the worst against 3 sigma is npca's" + tag);
    near(r.get("sat3_neg_cp"), 2, 0, "sat sigma: both pump devices below 3 sigma" + tag);
    near(r.get("sat3_mv_bias_nsr"), 50 - 3 * 15 * std::sqrt(20.0 / 600), 1e-3, "sat sigma: a 60 nm device's sigma" + tag);
    near(r.get("sat3_min_mv"), -25, 1e-3, "sat sigma: overall worst" + tag);
    a.push_back("--vtop");
    a.push_back("0.35");
    Run t = kcmeas(a);
    check(t.status == 0, "sat sigma --vtop: status 0" + tag + " " + t.err);
    near(t.get("sat3_mv_cp_nnca"), 50 - 2.25, 1e-3, "sat sigma --vtop: 420 mV left out" + tag);
    near(t.get("sat3_neg_cp"), 1, 0, "sat sigma --vtop: one pump device below 3 sigma" + tag);
    near(t.get("sat_min_mv_cp"), 2, 1e-3, "sat sigma --vtop: the raw figures still over the whole window" + tag);
    near(t.get("vtop_v"), 0.35, 1e-9, "sat sigma --vtop: printed" + tag);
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
  write_text(g_tmp + "/short.txt", table(false) + "sat c1t16 350 kc_cp npsrc source 0.1 0.1 1e-4 1e-3 1e-5 100\n");
  fails(args(g_tmp + "/short.txt", "0.30"), "sat: short row", 1, "expected 'sat CASE");
  write_text(g_tmp + "/old.txt", "sat c1t16 350 kc_cp npsrc source 0.1 0.1 1e-4 1e-3 1e-5\n");
  fails(args(g_tmp + "/old.txt", "0.30"), "sat: a row without NFIN and L_NM", 1, "NFIN L_NM'");
  // one bad row after a good table: the file, the row, the case's name, the message it must give
  struct BadRow { const char *file, *row, *name, *expect; };
  const BadRow bad_rows[] = {
      {"garbled", "sat c1t16 350 kc_cp npsrc source 0.1 0.1x 1e-4 1e-3 1e-5 100 20", "sat: garbled number", "garbled.txt line"},
      {"nan", "sat c1t16 350 kc_cp npsrc source nan 0.1 1e-4 1e-3 1e-5 100 20", "sat: nan", "nan.txt line"},
      {"role", "sat c1t16 350 kc_cp npsw switch 0.1 0.1 1e-4 1e-3 1e-5 100 20", "sat: unknown role", "neither source nor cascode"},
      {"fin0", "sat c1t16 350 kc_cp npsrc source 0.1 0.1 1e-4 1e-3 1e-5 0 20", "sat: zero fins", "not a whole number of fins"},
      {"finx", "sat c1t16 350 kc_cp npsrc source 0.1 0.1 1e-4 1e-3 1e-5 2.5 20", "sat: half a fin", "not a whole number of fins"},
      {"len", "sat c1t16 350 kc_cp npsrc source 0.1 0.1 1e-4 1e-3 1e-5 100 -20", "sat: a negative length", "not a length above 0"},
      {"lenx", "sat c1t16 350 kc_cp npsrc source 0.1 0.1 1e-4 1e-3 1e-5 100 20n", "sat: a garbled length", "lenx.txt line"},
  };
  for (const BadRow& b : bad_rows) {
    const std::string path = g_tmp + "/" + b.file + ".txt";
    write_text(path, table(false) + b.row + "\n");
    fails(args(path, "0.30"), b.name, 1, b.expect);
  }
  // the same device with another nfin in one row
  write_text(g_tmp + "/finchg.txt", table(false) + row("c1t0", 350, "kc_cp", "npca", "cascode", 0.1, 0.1, 1e-4, 1e-3, 1e-5, 50, 20));
  fails(args(g_tmp + "/finchg.txt", "0.30"), "sat: nfin changes between rows", 1, "differs between its rows");
  std::vector<std::string> vt = args(ok, "0.30");
  vt.push_back("--vtop");
  vt.push_back("0.28");
  fails(vt, "sat: vtop at vlo", 2, "--vtop must be above --vlo");
  vt.back() = "0.43";
  fails(vt, "sat: vtop above vhi", 2, "at most --vhi");
  vt.back() = "0.3x";
  fails(vt, "sat: vtop garbled", 1, "--vtop: not a finite number");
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
    if (l.find(" nnca ") != std::string::npos) {  // IDS, the ninth field, made negative
      std::istringstream is(l);
      std::vector<std::string> w;
      std::string x;
      while (is >> x) w.push_back(x);
      w[8] = "-" + w[8];
      l.clear();
      for (const auto& y : w) l += (l.empty() ? "" : " ") + y;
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
    test_sigma();
    test_bad();
  });
}
