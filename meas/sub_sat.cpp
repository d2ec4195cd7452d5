// sub_sat.cpp: kcmeas sat, the saturation margins (Vds - Vdsat) of current sources and cascodes over the
// control window, and the pump's current and up/down mismatch at the window's ends and at the lock voltage.
//
//   kcmeas sat --table F --vlo V --vhi V --vlock V --up BLOCK.DEV --dn BLOCK.DEV [--vtop V] [--case NAME]
//              [--report OUT]
//
// F: the DC deck's rows (benches/pump/sat_deck.sh), one an operating point and device, blank lines and lines
// starting with '#' passed over:
//   sat CASE VCTRL_MV BLOCK DEV ROLE VDS VDSAT IDS GM GDS NFIN L_NM
// CASE a name of the operating case (csel, trim), VCTRL_MV the control voltage (both filter halves) in mV,
// BLOCK the subcircuit (kc_cp ...), DEV the device, ROLE source or cascode, VDS and VDSAT in V (VDS already
// signed so that a saturated pmos or nmos has VDS > 0: source minus drain for a pmos), IDS in A (positive
// when the device conducts as it should), GM and GDS in S, NFIN the device's fins (a whole number, at least
// 1) and L_NM its drawn length in nm. A repeated (case, voltage, block, device), a row of the wrong field
// count, a non-finite number, a role other than source and cascode, a bad NFIN or L_NM, or a device whose
// NFIN or L_NM differs between its rows is an error.
//
// The device's own mismatch sigma (the design note "Mismatch and noise: how the project applies the
// specification", section Mismatch): sigma_mV = 15 * sqrt(1 fin * 20 nm / (NFIN * L_NM)); for a stack of
// 20 nm gates the deck lists the drain-end device, whose margin and sigma are the stack's.
//
// Margin = VDS - VDSAT (in mV in the figures). Over the rows whose voltage lies in [vlo, vhi] (every case):
//   sat_min_mv_B      the smallest margin of block B (B = BLOCK without a leading "kc_"), sat_neg_B the number
//                     of B's devices whose smallest margin is below zero, sat_lock_mv_B the smallest margin of
//                     B at the lock voltage (rows at vlock, every case)
//   sat_min_mv, sat_lock_mv, sat_neg  the same over every block; devices, points (voltages in the window)
// Against 3 sigma of the device's own mismatch, over the rows whose voltage lies in [vlo, vtop] (vtop = --vtop,
// vhi unless given, vlo < vtop <= vhi: the window over which the margins are asked for, moved at a corner where
// the window's top cannot be held, with the reason in the bench), every case:
//   sat3_mv_B_DEV     the device's smallest margin less 3 sigma (one line a device, in the table's order)
//   sat3_min_mv_B     the smallest of those in block B, sat3_neg_B the number of B's devices below zero
//   sat3_min_mv, sat3_neg  the same over every block; vtop_v
// The pump's currents, in case NAME (c1t16 unless given), from the IDS of the devices --up and --dn:
//   icp_up_ua_X, icp_dn_ua_X, icp_mis_pct_X = 200 (up - dn) / (up + dn), for X = vlo, vhi, vlock
// vlo, vhi and vlock must each have rows of both devices in that case (within 0.05 mV); vlo < vhi. Every
// device needs a row inside the window and one at the lock voltage (a lock voltage outside the window is
// allowed and printed as it is).
// --report OUT: a table (markdown), one line a device: block, device, role, the smallest margin over the
// window with its case and voltage, gm/gds there, the smallest margin at the lock voltage, nfin, l, sigma,
// and the smallest margin over [vlo, vtop] less 3 sigma with its case and voltage.
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "cli.h"
#include "figures.h"
#include "wave.h"

namespace {

struct Row {
  std::string cs, block, dev, role;
  double mv, vds, vdsat, ids, gm, gds, nfin, lnm;
};

std::vector<std::string> words(const std::string& s) {
  std::istringstream is(s);
  std::vector<std::string> w;
  std::string x;
  while (is >> x) w.push_back(x);
  return w;
}

std::string short_block(const std::string& b) { return b.rfind("kc_", 0) == 0 ? b.substr(3) : b; }

kc::Figures run_sat(int argc, char** argv) {
  const kc::Opts o =
      kc::parse_opts(argc, argv, {"table", "vlo", "vhi", "vlock", "up", "dn", "case", "report", "vtop"}, {});
  const std::string path = o.str("table", "", true);
  const double vlo = o.num("vlo", 0, true) * 1000, vhi = o.num("vhi", 0, true) * 1000;
  const double vlock = o.num("vlock", 0, true) * 1000;
  const std::string up = o.str("up", "", true), dn = o.str("dn", "", true), cs = o.str("case", "c1t16");
  if (!(vlo < vhi)) throw kc::Usage("--vlo must be below --vhi");
  const double vtop = o.has("vtop") ? o.num("vtop", 0, true) * 1000 : vhi;
  if (!(vtop > vlo && vtop <= vhi + 0.05)) throw kc::Usage("--vtop must be above --vlo and at most --vhi");
  std::ifstream f(path, std::ios::binary);
  if (!f) throw kc::MeasError("sat: cannot open table '" + path + "'");
  std::vector<Row> rows;
  std::set<std::string> seen;
  std::string line;
  int ln = 0;
  while (std::getline(f, line)) {
    ++ln;
    const std::string t = kc::trim(line);
    if (t.empty() || t[0] == '#') continue;
    const std::string where = path + " line " + std::to_string(ln);
    const auto w = words(t);
    if (w.size() != 13 || w[0] != "sat")
      throw kc::MeasError("sat: " + where +
                          ": expected 'sat CASE VCTRL_MV BLOCK DEV ROLE VDS VDSAT IDS GM GDS NFIN L_NM'");
    Row r;
    r.cs = w[1];
    r.block = w[3];
    r.dev = w[4];
    r.role = w[5];
    if (r.role != "source" && r.role != "cascode")
      throw kc::MeasError("sat: " + where + ": role '" + r.role + "' is neither source nor cascode");
    double* num[] = {&r.mv, &r.vds, &r.vdsat, &r.ids, &r.gm, &r.gds, &r.nfin, &r.lnm};
    const int col[] = {2, 6, 7, 8, 9, 10, 11, 12};
    for (int i = 0; i < 8; ++i) {
      *num[i] = kc::parse_number(w[col[i]], where);
      if (!std::isfinite(*num[i])) throw kc::MeasError("sat: " + where + ": a number is not finite");
    }
    if (!(r.nfin >= 1 && r.nfin == std::floor(r.nfin)))
      throw kc::MeasError("sat: " + where + ": NFIN '" + w[11] + "' is not a whole number of fins, at least 1");
    if (!(r.lnm > 0)) throw kc::MeasError("sat: " + where + ": L_NM '" + w[12] + "' is not a length above 0");
    char key[64];
    std::snprintf(key, sizeof key, "%.1f", r.mv);
    if (!seen.insert(r.cs + " " + key + " " + r.block + "." + r.dev).second)
      throw kc::MeasError("sat: " + where + ": " + r.block + "." + r.dev + " at " + key + " mV in case " + r.cs +
                          " repeats");
    rows.push_back(r);
  }
  if (rows.empty()) throw kc::MeasError("sat: " + path + " holds no rows");

  // the smallest margin a device, over the window and at the lock voltage
  struct Dev {
    std::string block, dev, role;
    double min = INFINITY, lock = INFINITY, gmgds = 0, at_mv = 0, nfin = 0, lnm = 0, sigma = 0;
    double min_top = INFINITY, top_mv = 0;
    std::string at_case, top_case;
  };
  std::map<std::string, Dev> devs;
  std::vector<std::string> order, blocks;
  std::set<double> points;
  auto near_mv = [](double a, double b) { return std::fabs(a - b) <= 0.05; };
  for (const auto& r : rows) {
    const std::string k = r.block + "." + r.dev;
    if (!devs.count(k)) {
      Dev nd;
      nd.block = r.block;
      nd.dev = r.dev;
      nd.role = r.role;
      nd.nfin = r.nfin;
      nd.lnm = r.lnm;
      nd.sigma = 15.0 * std::sqrt(20.0 / (r.nfin * r.lnm));
      devs[k] = nd;
      order.push_back(k);
      bool known = false;
      for (const auto& b : blocks) known = known || b == r.block;
      if (!known) blocks.push_back(r.block);
    }
    Dev& d = devs[k];
    if (r.nfin != d.nfin || r.lnm != d.lnm)
      throw kc::MeasError("sat: " + k + ": NFIN or L_NM differs between its rows (case " + r.cs + ")");
    const double m = (r.vds - r.vdsat) * 1000;
    if (r.mv >= vlo - 0.05 && r.mv <= vtop + 0.05 && m < d.min_top) {
      d.min_top = m;
      d.top_case = r.cs;
      d.top_mv = r.mv;
    }
    if (r.mv >= vlo - 0.05 && r.mv <= vhi + 0.05) {
      points.insert(std::round(r.mv * 10) / 10);
      if (m < d.min) {
        d.min = m;
        d.at_case = r.cs;
        d.at_mv = r.mv;
        d.gmgds = r.gds > 0 ? r.gm / r.gds : INFINITY;
      }
    }
    if (near_mv(r.mv, vlock) && m < d.lock) d.lock = m;
  }
  kc::Figures out;
  // the pump's currents
  auto cur = [&](const std::string& dv, double mv, const char* what) {
    for (const auto& r : rows)
      if (r.cs == cs && r.block + "." + r.dev == dv && near_mv(r.mv, mv)) return r.ids;
    char b[64];
    std::snprintf(b, sizeof b, "%.1f", mv);
    throw kc::MeasError("sat: no row of " + dv + " at " + b + " mV (" + what + ") in case " + cs);
  };
  const std::pair<const char*, double> at[] = {{"vlo", vlo}, {"vhi", vhi}, {"vlock", vlock}};
  for (const auto& a : at) {
    const double iu = cur(up, a.second, a.first) * 1e6, id = cur(dn, a.second, a.first) * 1e6;
    if (!(iu > 0 && id > 0)) throw kc::MeasError(std::string("sat: the pump's currents at ") + a.first + " are not positive");
    out.push_back({std::string("icp_up_ua_") + a.first, iu});
    out.push_back({std::string("icp_dn_ua_") + a.first, id});
    out.push_back({std::string("icp_mis_pct_") + a.first, 200 * (iu - id) / (iu + id)});
  }
  double all_min = INFINITY, all_lock = INFINITY, all3 = INFINITY;
  int all_neg = 0, all_neg3 = 0;
  std::vector<kc::Figures::value_type> per_dev;
  for (const auto& b : blocks) {
    double bmin = INFINITY, block_lock = INFINITY, b3 = INFINITY;
    int neg = 0, neg3 = 0;
    const std::string s = short_block(b);
    for (const auto& k : order) {
      const Dev& d = devs[k];
      if (d.block != b) continue;
      if (!std::isfinite(d.min)) throw kc::MeasError("sat: " + k + " has no row inside the window");
      if (!std::isfinite(d.lock)) throw kc::MeasError("sat: " + k + " has no row at the lock voltage");
      if (!std::isfinite(d.min_top)) throw kc::MeasError("sat: " + k + " has no row inside [vlo, vtop]");
      bmin = std::fmin(bmin, d.min);
      block_lock = std::fmin(block_lock, d.lock);
      neg += d.min < 0;
      const double m3 = d.min_top - 3 * d.sigma;
      per_dev.push_back({"sat3_mv_" + s + "_" + d.dev, m3});
      b3 = std::fmin(b3, m3);
      neg3 += m3 < 0;
    }
    out.push_back({"sat_min_mv_" + s, bmin});
    out.push_back({"sat_lock_mv_" + s, block_lock});
    out.push_back({"sat_neg_" + s, static_cast<double>(neg)});
    out.push_back({"sat3_min_mv_" + s, b3});
    out.push_back({"sat3_neg_" + s, static_cast<double>(neg3)});
    all_min = std::fmin(all_min, bmin);
    all_lock = std::fmin(all_lock, block_lock);
    all_neg += neg;
    all3 = std::fmin(all3, b3);
    all_neg3 += neg3;
  }
  out.push_back({"sat_min_mv", all_min});
  out.push_back({"sat_lock_mv", all_lock});
  out.push_back({"sat_neg", static_cast<double>(all_neg)});
  out.push_back({"sat3_min_mv", all3});
  out.push_back({"sat3_neg", static_cast<double>(all_neg3)});
  out.push_back({"vtop_v", vtop / 1000});
  for (const auto& f : per_dev) out.push_back(f);
  out.push_back({"devices", static_cast<double>(order.size())});
  out.push_back({"points", static_cast<double>(points.size())});
  if (o.has("report")) {
    std::ofstream r(o.str("report", ""));
    if (!r) throw kc::MeasError("sat: cannot write the report '" + o.str("report", "") + "'");
    r << "| block | device | role | smallest Vds - Vdsat over the window (mV) | at (case, mV) | gm/gds there | "
         "smallest at the lock voltage (mV) | nfin | l (nm) | sigma (mV) | smallest up to vtop less 3 sigma (mV) | "
         "at (case, mV) |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    char b[512];
    for (const auto& k : order) {
      const Dev& d = devs[k];
      std::snprintf(b, sizeof b, "| %s | %s | %s | %+.1f | %s, %.1f | %.1f | %+.1f | %.0f | %g | %.2f | %+.1f | %s, %.1f |\n",
                    d.block.c_str(), d.dev.c_str(), d.role.c_str(), d.min, d.at_case.c_str(), d.at_mv, d.gmgds,
                    d.lock, d.nfin, d.lnm, d.sigma, d.min_top - 3 * d.sigma, d.top_case.c_str(), d.top_mv);
      r << b;
    }
  }
  return out;
}

const kc::Subcommand reg("sat",
                         "sat --table F --vlo V --vhi V --vlock V --up BLOCK.DEV --dn BLOCK.DEV [--vtop V] "
                         "[--case NAME] [--report OUT]",
                         run_sat);

}  // namespace
