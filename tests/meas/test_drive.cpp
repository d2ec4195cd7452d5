// test_drive: known-answer tests of `kcmeas drive` (meas/sub_drive.cpp): swing, 20-80% edges, duty and supply
// currents over counted periods, the drive-table bench's figures (benches/route).
// Usage: test_drive --kcmeas PATH/kcmeas. Last line "N passed, M failed".
#include <string>
#include <vector>

#include "testlib.h"

using namespace kct;

namespace {

const double T = 200e-12;  // period

// A clock from lo to hi, period T, its k-th rise starting at k T with a linear ramp of tr[k], its fall starting
// at k T + H with a ramp of tf[k]. Mid-swing crossings: rise at k T + tr/2, fall at k T + H + tf/2.
Pwl clock(double lo, double hi, double H, const std::vector<double>& tr, const std::vector<double>& tf) {
  Pwl p{{0.0, lo}};
  for (size_t k = 0; k < tr.size(); ++k) {
    const double a = static_cast<double>(k) * T + 20e-12;
    p.push_back({a, lo});
    p.push_back({a + tr[k], hi});
    p.push_back({a + H, hi});
    p.push_back({a + H + tf[k], lo});
  }
  return p;
}

// the supply current: -1 mA, with a triangular spike to -4 mA (width 20 ps) centred at tc
double isup(double t, double tc) {
  const double d = std::fabs(t - tc);
  return -1e-3 - (d < 10e-12 ? 3e-3 * (1 - d / 10e-12) : 0.0);
}

std::string wave(const std::string& name, const Pwl& p, double tc) {
  std::vector<double> c = corners_of(p);
  c.push_back(tc - 10e-12);
  c.push_back(tc);
  c.push_back(tc + 10e-12);
  return write_wave(name, 6 * T, 1e-12, c,
                    {{"v(far)", [p](double t) { return pwl_at(p, t); }},
                     {"i(vs_buf)", [tc](double t) { return isup(t, tc); }}});
}

void test_known() {
  // swing 0.1 .. 0.6 V (vth = vdd / 2 = 0.35 V, its middle), rises of 20 ps, falls of 40 ps: 20-80% of the
  // swing 12 and 24 ps (a swapped edge would show); 70 ps from the start of a rise to that of the fall, so the
  // mid crossings are 10 ps and 70 + 20 ps after the rise's start: duty (70 + 20 - 10) / 200 = 40%
  const Pwl p = clock(0.1, 0.6, 70e-12, {20e-12, 20e-12, 20e-12, 20e-12, 20e-12, 20e-12},
                      {40e-12, 40e-12, 40e-12, 40e-12, 40e-12, 40e-12});
  const std::string w = wave("a.txt", p, 20e-12 + 1.5 * T);  // the spike inside the window (edges 1..3)
  Run r = kcmeas({"drive", "--wave", w, "--sig", "v(far)", "--vdd", "0.7", "--supply", "buf=i(vs_buf)"});
  check(r.status == 0, "drive: status 0 " + r.err);
  near(r.get("period_ps"), 200, 1e-6, "drive: period");
  near(r.get("freq_ghz"), 5, 1e-6, "drive: frequency");
  near(r.get("duty_pct"), (70 + 20 - 10) / 200.0 * 100, 1e-6, "drive: duty at vdd/2");
  near(r.get("vmin_v"), 0.1, 1e-9, "drive: vmin");
  near(r.get("vmax_v"), 0.6, 1e-9, "drive: vmax");
  near(r.get("swing_v"), 0.5, 1e-9, "drive: swing");
  near(r.get("rise_ps"), 12, 1e-3, "drive: 20-80% rise, 0.6 of the ramp");
  near(r.get("fall_ps"), 24, 1e-3, "drive: 20-80% fall, 0.6 of the ramp");
  near(r.get("rise_max_ps"), 12, 1e-3, "drive: rise max");
  near(r.get("fall_max_ps"), 24, 1e-3, "drive: fall max");
  // window 400 ps: 1 mA, plus the spike's 3 mA x 20 ps / 2 = 30 fC over 400 ps = 0.075 mA; peak 4 mA
  near(r.get("buf_avg_ma"), 1.075, 1e-6, "drive: average supply current (positive while the source delivers)");
  near(r.get("buf_peak_ma"), 4, 1e-6, "drive: peak supply current");
  // every ramp doubled: the edges double (a factor of 2 in the code would show in either wave)
  const Pwl q = clock(0.1, 0.6, 70e-12, {40e-12, 40e-12, 40e-12, 40e-12, 40e-12, 40e-12},
                      {80e-12, 80e-12, 80e-12, 80e-12, 80e-12, 80e-12});
  Run s = kcmeas({"drive", "--wave", wave("b.txt", q, 20e-12 + 1.5 * T), "--sig", "v(far)", "--vdd", "0.7"});
  check(s.status == 0, "drive doubled: status 0 " + s.err);
  near(s.get("rise_ps"), 24, 1e-3, "drive doubled: rise");
  near(s.get("fall_ps"), 48, 1e-3, "drive doubled: fall");
  near(s.get("duty_pct"), (70 + 40 - 20) / 200.0 * 100, 1e-6, "drive doubled: duty");
  check(s.fig.count("buf_avg_ma") == 0, "drive: no supply figures without --supply");
  // the spike outside the window (before rising edge 1): the average is 1 mA, the peak 1 mA
  Run u = kcmeas({"drive", "--wave", wave("c.txt", p, 20e-12 + 0.5 * T), "--sig", "v(far)", "--vdd", "0.7",
                  "--supply", "buf=i(vs_buf)"});
  near(u.get("buf_avg_ma"), 1, 1e-6, "drive: a spike outside the window does not count (average)");
  near(u.get("buf_peak_ma"), 1, 1e-6, "drive: a spike outside the window does not count (peak)");
}

void test_unequal() {
  // unequal edges in the counted periods (edges 1 and 2 of skip 1, cycles 2), in both orders: mean 25 x 0.6 =
  // 15 ps, max 30 x 0.6 = 18 ps; the falls likewise, 30 and 50 ps: mean 24, max 30; the edges outside the
  // window (a 60 ps rise at edge 0, a 90 ps fall at edge 3) must not count
  const Pwl a = clock(0, 0.7, 80e-12, {60e-12, 20e-12, 30e-12, 20e-12, 20e-12, 20e-12},
                      {40e-12, 30e-12, 50e-12, 90e-12, 40e-12, 40e-12});
  const Pwl b = clock(0, 0.7, 80e-12, {60e-12, 30e-12, 20e-12, 20e-12, 20e-12, 20e-12},
                      {40e-12, 50e-12, 30e-12, 90e-12, 40e-12, 40e-12});
  for (const auto& [name, p] : {std::pair<std::string, Pwl>{"u1.txt", a}, {"u2.txt", b}}) {
    Run r = kcmeas({"drive", "--wave", wave(name, p, 0.5 * T), "--sig", "v(far)", "--vdd", "0.7"});
    check(r.status == 0, "drive unequal " + name + ": status 0 " + r.err);
    near(r.get("rise_ps"), 15, 1e-3, "drive unequal " + name + ": rise mean");
    near(r.get("rise_max_ps"), 18, 1e-3, "drive unequal " + name + ": rise max");
    near(r.get("fall_ps"), 24, 1e-3, "drive unequal " + name + ": fall mean");
    near(r.get("fall_max_ps"), 30, 1e-3, "drive unequal " + name + ": fall max");
    near(r.get("vmin_v"), 0, 1e-9, "drive unequal " + name + ": vmin (rail)");
    near(r.get("vmax_v"), 0.7, 1e-9, "drive unequal " + name + ": vmax (rail)");
  }
  // --skip 2 --cycles 1: the window is edge 2 alone
  Run r = kcmeas({"drive", "--wave", wave("u3.txt", a, 0.5 * T), "--sig", "v(far)", "--vdd", "0.7", "--skip", "2",
                  "--cycles", "1"});
  near(r.get("rise_ps"), 18, 1e-3, "drive skip 2: the rise of edge 2");
  near(r.get("fall_ps"), 30, 1e-3, "drive skip 2: the fall of edge 2");
}

void test_bad() {
  const Pwl p = clock(0.1, 0.6, 70e-12, {20e-12, 20e-12, 20e-12, 20e-12, 20e-12, 20e-12},
                      {40e-12, 40e-12, 40e-12, 40e-12, 40e-12, 40e-12});
  const std::string w = wave("ok.txt", p, 0.5 * T);
  fails({"drive", "--wave", g_tmp + "/none.txt", "--sig", "v(far)", "--vdd", "0.7"}, "drive: no file", 1,
        "cannot open");
  fails({"drive", "--wave", w, "--sig", "v(near)", "--vdd", "0.7"}, "drive: no such column", 1, "no column 'v(near)'");
  fails({"drive", "--wave", w, "--sig", "v(far)", "--vdd", "0.7", "--supply", "buf=i(vs_ring)"},
        "drive: no such current column", 1, "no column 'i(vs_ring)'");
  fails({"drive", "--wave", w, "--sig", "v(far)"}, "drive: no --vdd", 2, "missing --vdd");
  fails({"drive", "--wave", w, "--sig", "v(far)", "--vdd", "0"}, "drive: vdd 0", 2, "--vdd must be positive");
  fails({"drive", "--wave", w, "--sig", "v(far)", "--vdd", "0.7", "--cycles", "0"}, "drive: cycles 0", 2,
        "--cycles must be at least 1");
  fails({"drive", "--wave", w, "--sig", "v(far)", "--vdd", "0.7", "--supply", "buf"}, "drive: supply without =", 2,
        "NAME=COLUMN");
  fails({"drive", "--wave", w, "--sig", "v(far)", "--vdd", "0.7", "--supply", "a=i(vs_buf)", "--supply",
         "a=i(vs_buf)"},
        "drive: supply name twice", 2, "given twice");
  // too few periods for the window: 6 rising edges, skip 4 + cycles 2 needs 7
  fails({"drive", "--wave", w, "--sig", "v(far)", "--vdd", "0.7", "--skip", "4"}, "drive: too few edges", 1,
        "rising edges, need");
  // a swing that never crosses vdd / 2 (0.1 .. 0.3 V): no edge at all, never a zero
  const Pwl low = clock(0.1, 0.3, 70e-12, {20e-12, 20e-12, 20e-12, 20e-12, 20e-12, 20e-12},
                        {40e-12, 40e-12, 40e-12, 40e-12, 40e-12, 40e-12});
  fails({"drive", "--wave", wave("low.txt", low, 0.5 * T), "--sig", "v(far)", "--vdd", "0.7"},
        "drive: a swing below the threshold", 1, "rising edges, need");
  // a garbled number and a short row
  std::string text = slurp(w);
  std::string g = text;
  g.replace(g.find('\n', g.find('\n', g.find('\n') + 1) + 1) + 3, 1, "x");
  write_text(g_tmp + "/garbled.txt", g);
  fails({"drive", "--wave", g_tmp + "/garbled.txt", "--sig", "v(far)", "--vdd", "0.7"}, "drive: garbled number", 1,
        "garbled.txt line");
  write_text(g_tmp + "/short.txt", " time v(far)\n 0 0.1\n 1e-12\n");
  fails({"drive", "--wave", g_tmp + "/short.txt", "--sig", "v(far)", "--vdd", "0.7"}, "drive: short row", 1,
        "short.txt line");
  write_text(g_tmp + "/empty.txt", "");
  fails({"drive", "--wave", g_tmp + "/empty.txt", "--sig", "v(far)", "--vdd", "0.7"}, "drive: empty file", 1,
        "empty file");
}

}  // namespace

int main(int argc, char** argv) {
  return test_main(argc, argv, "test_drive", [] {
    test_known();
    test_unequal();
    test_bad();
  });
}
