// test_gate: known-answer tests of `kcmeas gate` (meas/sub_gate.cpp), the output gate's figures.
// Usage: test_gate --kcmeas PATH/kcmeas. Last line "N passed, M failed".
//
// The signals: a clock of period T = 200 ps on a grid (rises at off + n T, falls half a period later, 10 ps
// ramps) passed by a gate in whole pulses: pulse n passes when its rise lies in (R_k + 1.5 T, F_k + 1.5 T] for
// an enable pulse [R_k, F_k] (a synchroniser's latency, whole pulses only). The enable: 16 pulses, one every
// (12 + 1/16) T, each 6 T long, so that its edges fall at 16 evenly spread phases of the clock.
#include <cmath>
#include <string>
#include <vector>

#include "testlib.h"

using namespace kct;

namespace {

const double T = 200e-12, tr = 10e-12, vdd = 0.7, off = 37e-12;
const int npulse = 16;

struct Sig {
  std::vector<double> en_r, en_f;                      // enable edges (mid-swing)
  std::vector<std::pair<double, double>> out;          // out pulses (rise, fall), mid-swing
  double tend = 0;
};

// mid-swing crossings -> PWL with linear ramps of tr
Pwl pulses_pwl(const std::vector<std::pair<double, double>>& p) {
  Pwl w{{0.0, 0.0}};
  for (const auto& x : p) {
    w.push_back({x.first - tr / 2, 0.0});
    w.push_back({x.first + tr / 2, vdd});
    w.push_back({x.second - tr / 2, vdd});
    w.push_back({x.second + tr / 2, 0.0});
  }
  return w;
}

Sig make(double period_en = (12 + 1.0 / 16) * T, int n = npulse) {
  Sig s;
  const double r0 = 3.3 * T;
  for (int k = 0; k < n; ++k) {
    s.en_r.push_back(r0 + k * period_en);
    s.en_f.push_back(r0 + k * period_en + 6 * T);
  }
  s.tend = s.en_f.back() + 8 * T;
  for (int m = 0; off + m * T + T / 2 + T < s.tend; ++m) {
    const double r = off + m * T;
    for (int k = 0; k < n; ++k)
      if (r > s.en_r[k] + 1.5 * T && r <= s.en_f[k] + 1.5 * T) s.out.push_back({r, r + T / 2});
  }
  return s;
}

std::string write(const std::string& file, const Sig& s, bool swap_en = false) {
  std::vector<std::pair<double, double>> ep;
  for (size_t k = 0; k < s.en_r.size(); ++k) ep.push_back({s.en_r[k], s.en_f[k]});
  const Pwl e = pulses_pwl(ep), o = pulses_pwl(s.out);
  std::vector<double> c = corners_of(e);
  for (double x : corners_of(o)) c.push_back(x);
  return write_wave(file, s.tend, 50e-12, c,
                    {{"v(out)", [o](double x) { return pwl_at(o, x); }},
                     {"v(en)", [e, swap_en](double x) { return swap_en ? vdd - pwl_at(e, x) : pwl_at(e, x); }}});
}

Run gate(const std::string& path, std::vector<std::string> extra = {}) {
  std::vector<std::string> a{"gate", "--wave", path};
  for (auto& x : extra) a.push_back(x);
  return kcmeas(a);
}

// the expected latencies of a signal, from its own lists
void expect_latencies(const Sig& s, double& on_max, double& on_min, double& off_max) {
  on_max = -1e9, on_min = 1e9, off_max = -1e9;
  for (size_t k = 0; k < s.en_r.size(); ++k) {
    for (const auto& p : s.out)
      if (p.first > s.en_r[k]) {
        on_max = std::max(on_max, (p.first - s.en_r[k]) / T);
        on_min = std::min(on_min, (p.first - s.en_r[k]) / T);
        break;
      }
    double last = -1;
    const double wend = k + 1 < s.en_r.size() ? s.en_r[k + 1] : s.tend;
    for (const auto& p : s.out)
      if (p.second < wend) last = p.second;
    off_max = std::max(off_max, (last - s.en_f[k]) / T);
  }
}

void test_clean() {
  const Sig s = make();
  const Run r = gate(write("clean.txt", s));
  check(r.status == 0, "gate clean: status 0 " + r.err);
  near(r.get("period_ps"), 200, 1e-3, "gate clean: period");
  near(r.get("min_pulse_pct"), 50, 1e-3, "gate clean: min pulse 50 %");
  near(r.get("min_high_pct"), 50, 1e-3, "gate clean: min high 50 %");
  near(r.get("min_low_pct"), 50, 1e-3, "gate clean: min low 50 %");
  near(r.get("edges_while_off"), 0, 0, "gate clean: no edge while off");
  near(r.get("edges_before_on"), 0, 0, "gate clean: no edge before the first enable");
  near(r.get("stops_high"), 0, 0, "gate clean: stops low");
  near(r.get("en_rises"), npulse, 0, "gate clean: enable rises");
  near(r.get("en_falls"), npulse, 0, "gate clean: enable falls");
  double onx, onn, offx;
  expect_latencies(s, onx, onn, offx);
  near(r.get("on_latency_max_periods"), onx, 1e-4, "gate clean: on latency, worst");
  near(r.get("on_latency_min_periods"), onn, 1e-4, "gate clean: on latency, least");
  near(r.get("off_latency_max_periods"), offx, 1e-4, "gate clean: off latency, worst");
  check(onx > onn + 0.5, "gate clean: the test's latencies differ over the phases");
  // 16 phases one sixteenth apart: the largest gap 6.25 % (a factor of 2 or a phase counted twice would show)
  near(r.get("phase_gap_rise_pct"), 6.25, 1e-3, "gate clean: rise phases 1/16 apart");
  near(r.get("phase_gap_fall_pct"), 6.25, 1e-3, "gate clean: fall phases 1/16 apart");
  // an enable period of a whole number of clock periods: every edge at one phase, the gap the whole period
  const Sig z = make(12 * T);
  const Run rz = gate(write("nosweep.txt", z));
  check(rz.status == 0, "gate no sweep: status 0 " + rz.err);
  near(rz.get("phase_gap_rise_pct"), 100, 1e-3, "gate no sweep: rise phases all one (gap 100 %)");
  near(rz.get("phase_gap_fall_pct"), 100, 1e-3, "gate no sweep: fall phases all one");
  // half a period's offset between rises: 2 phases, gap 50 %
  const Sig h = make(12.5 * T, 4);
  const Run rh = gate(write("half.txt", h));
  near(rh.get("phase_gap_rise_pct"), 50, 1e-3, "gate two phases: gap 50 %");
}

void test_runts() {
  // a 20 % high runt: the fall of one passed pulse 0.2 T after its rise
  Sig s = make();
  s.out[10].second = s.out[10].first + 0.2 * T;
  Run r = gate(write("runt20.txt", s));
  check(r.status == 0, "gate runt: status 0 " + r.err);
  near(r.get("min_pulse_pct"), 20, 1e-3, "gate runt: min pulse 20 %");
  near(r.get("min_high_pct"), 20, 1e-3, "gate runt: min high 20 %");
  near(r.get("min_low_pct"), 50, 1e-3, "gate runt: min low 50 % (the low after the runt is 80 %)");
  near(r.get("period_ps"), 200, 1e-3, "gate runt: period unchanged (median)");
  // unequal runts in both orders: a 30 % high runt and a 20 % low runt (a rise 0.3 T early: the low before it
  // 20 %), the low one first and then last
  Sig a = make(), b = make();
  a.out[5].first -= 0.3 * T;                         // low runt: 0.5 T - 0.3 T = 20 %
  a.out[40].second = a.out[40].first + 0.3 * T;      // high runt 30 %
  b.out[5].second = b.out[5].first + 0.3 * T;        // high runt 30 % first
  b.out[40].first -= 0.3 * T;                        // low runt 20 % last
  const Run ra = gate(write("runt_a.txt", a)), rb = gate(write("runt_b.txt", b));
  near(ra.get("min_pulse_pct"), 20, 1e-3, "gate runts, low one first: min 20 %");
  near(ra.get("min_low_pct"), 20, 1e-3, "gate runts, low one first: min low 20 %");
  near(ra.get("min_high_pct"), 30, 1e-3, "gate runts, low one first: min high 30 %");
  near(rb.get("min_pulse_pct"), 20, 1e-3, "gate runts, low one last: min 20 %");
  near(rb.get("min_low_pct"), 20, 1e-3, "gate runts, low one last: min low 20 %");
  near(rb.get("min_high_pct"), 30, 1e-3, "gate runts, low one last: min high 30 %");
  // a runt of small swing: a pulse that rises only to 0.40 V (above vth 0.35, below vth + the default
  // hysteresis) for 0.1 T at 0.35 V, after a passed pulse's low half: a pulse of 10 %, not an error
  Sig g = make();
  const double tg = g.out[20].second + 0.2 * T;
  Pwl gp = pulses_pwl(g.out);
  std::vector<std::pair<double, double>> ep;
  for (size_t k = 0; k < g.en_r.size(); ++k) ep.push_back({g.en_r[k], g.en_f[k]});
  const Pwl e = pulses_pwl(ep);
  // the glitch: 0 -> 0.40 V over 0.1 T, back over 0.1 T: above 0.35 V for 0.025 T (12.5 % of its 0.2 T base)
  const Pwl gl{{tg, 0.0}, {tg + 0.1 * T, 0.40}, {tg + 0.2 * T, 0.0}};
  std::vector<double> cs = corners_of(e);
  for (double x : corners_of(gp)) cs.push_back(x);
  for (double x : corners_of(gl)) cs.push_back(x);
  const std::string gf = write_wave("runt_small.txt", g.tend, 50e-12, cs,
                                    {{"v(out)", [gp, gl](double x) { return pwl_at(gp, x) + pwl_at(gl, x); }},
                                     {"v(en)", [e](double x) { return pwl_at(e, x); }}});
  const Run rg = gate(gf);
  check(rg.status == 0, "gate small-swing runt: status 0, not an error " + rg.err);
  near(rg.get("min_high_pct"), 100 * 0.2 * (0.05 / 0.40) , 1e-3, "gate small-swing runt: above vth for 2.5 % of T");
  near(rg.get("min_pulse_pct"), 2.5, 1e-3, "gate small-swing runt: min pulse 2.5 %");
  // a 35 % high and a 25 % high runt in both orders: the smaller wins wherever it stands
  Sig c = make(), d = make();
  c.out[3].second = c.out[3].first + 0.35 * T;
  c.out[50].second = c.out[50].first + 0.25 * T;
  d.out[3].second = d.out[3].first + 0.25 * T;
  d.out[50].second = d.out[50].first + 0.35 * T;
  near(gate(write("runt_c.txt", c)).get("min_pulse_pct"), 25, 1e-3, "gate runts 35 then 25: 25 %");
  near(gate(write("runt_d.txt", d)).get("min_pulse_pct"), 25, 1e-3, "gate runts 25 then 35: 25 %");
}

void test_quiet() {
  // one edge while off: out rises in the middle of the last off window and stays high to the end
  Sig s = make();
  const double t1 = s.en_f.back() + 5 * T;
  s.out.push_back({t1, s.tend + 1e-9});
  Run r = gate(write("edge_off.txt", s));
  check(r.status == 0, "gate edge while off: status 0 " + r.err);
  near(r.get("edges_while_off"), 1, 0, "gate edge while off: 1");
  near(r.get("stops_high"), 1, 0, "gate edge while off: that window ends high");
  near(r.get("min_pulse_pct"), 50, 1e-3, "gate edge while off: no pulse shorter");
  // a pulse inside the bound (3.7 to 3.9 periods after a fall) is latency, not edges while off; the same pulse
  // 4.1 to 4.6 periods after the fall gives two
  Sig a = make(), b = make();
  a.out.push_back({a.en_f[7] + 3.7 * T, a.en_f[7] + 3.9 * T});
  b.out.push_back({b.en_f[7] + 4.1 * T, b.en_f[7] + 4.6 * T});
  std::sort(a.out.begin(), a.out.end());
  std::sort(b.out.begin(), b.out.end());
  const Run ra = gate(write("edge_bound_a.txt", a)), rb = gate(write("edge_bound_b.txt", b));
  near(ra.get("edges_while_off"), 0, 0, "gate: a pulse at 3.7..3.9 periods after a fall, inside the bound of 4: none while off");
  near(ra.get("off_latency_max_periods"), 3.9, 1e-4, "gate: that pulse's fall is the worst off latency, 3.9 periods");
  near(rb.get("edges_while_off"), 2, 0, "gate: a pulse at 4.1..4.6 periods: 2 edges while off");
  // a pulse before the first enable: 2 edges, both before it
  Sig c = make();
  c.out.insert(c.out.begin(), {off + T, off + 1.5 * T});
  const Run rc = gate(write("edge_before.txt", c));
  near(rc.get("edges_while_off"), 2, 0, "gate: a pulse before the first enable, 2 edges while off");
  near(rc.get("edges_before_on"), 2, 0, "gate: 2 edges before the first enable");
  // a shorter off bound counts the late stop of a passed pulse as an edge while off
  const Run rs = gate(write("clean2.txt", make()), {"--off-bound", "1"});
  check(rs.status == 0 && rs.get("edges_while_off") > 0, "gate: --off-bound 1 counts the passed pulses' late falls");
}

void test_bad() {
  const std::string clean = write("ok.txt", make());
  fails({"gate", "--wave", g_tmp + "/none.txt"}, "gate: missing file", 1, "cannot open");
  fails({"gate", "--wave", clean, "--out", "v(nope)"}, "gate: missing out column", 1, "v(nope)");
  fails({"gate", "--wave", clean, "--en", "v(nope)"}, "gate: missing en column", 1, "v(nope)");
  write_text(g_tmp + "/garbled.txt", " time v(out) v(en)\n 0 0 0\n 1e-12 0.1 abc\n 2e-12 0.2 0\n");
  fails({"gate", "--wave", g_tmp + "/garbled.txt"}, "gate: garbled file", 1, "garbled.txt");
  fails({"gate", "--wave", clean, "--off-bound", "0.5"}, "gate: off bound below 1", 2, "--off-bound");
  // a swapped enable polarity: it starts high
  fails({"gate", "--wave", write("swapped.txt", make(), true)}, "gate: swapped enable polarity", 1, "starts high");
  // the clock as the enable and the enable as the clock (swapped columns): no whole on window with 3 periods
  fails({"gate", "--wave", clean, "--out", "v(en)", "--en", "v(out)"}, "gate: swapped columns", 1, "fewer than 3 periods");
  // an output that never starts after one enable
  Sig s = make();
  std::vector<std::pair<double, double>> keep;
  for (const auto& p : s.out)
    if (!(p.first > s.en_r[9] && p.first < s.en_r[10])) keep.push_back(p);
  s.out = keep;
  fails({"gate", "--wave", write("nostart.txt", s)}, "gate: never starts", 1, "never starts");
  // an output that never stops: runs through the whole off window after one fall
  Sig n = make();
  for (int m = 0; off + m * T < n.en_r[5]; ++m) {
    const double r = off + m * T;
    if (r > n.en_f[4] + 1.5 * T) n.out.push_back({r, r + T / 2});
  }
  std::sort(n.out.begin(), n.out.end());
  fails({"gate", "--wave", write("nostop.txt", n)}, "gate: never stops", 1, "never stops");
  // an off window too short for the bound
  fails({"gate", "--wave", clean, "--off-bound", "6"}, "gate: off window shorter than the bound", 1, "shorter than");
  // no whole enable pulse (the enable never rises)
  Sig q = make();
  q.en_r.clear();
  q.en_f.clear();
  fails({"gate", "--wave", write("noen.txt", q)}, "gate: no enable pulse", 1, "no whole pulse");
  fails({"gate"}, "gate: no --wave", 2, "missing --wave");
}

void test_quiet_sub() {
  // kcmeas quiet: a flat low line, one pulse (2 edges), a glitch below vth (no edge, its height in max_v)
  const Pwl flat{{0.0, 0.0}, {1e-9, 0.0}};
  const Pwl one{{0.0, 0.0}, {0.3e-9, 0.0}, {0.31e-9, vdd}, {0.5e-9, vdd}, {0.51e-9, 0.0}, {1e-9, 0.0}};
  const Pwl glitch{{0.0, 0.0}, {0.3e-9, 0.0}, {0.32e-9, 0.3}, {0.34e-9, 0.0}, {1e-9, 0.0}};
  const std::string f = write_wave("q.txt", 1e-9, 20e-12, corners_of(one),
                                   {{"v(a)", [flat](double x) { return pwl_at(flat, x); }},
                                    {"v(b)", [one](double x) { return pwl_at(one, x); }},
                                    {"v(c)", [glitch](double x) { return pwl_at(glitch, x); }}});
  const Run a = kcmeas({"quiet", "--wave", f, "--sig", "v(a)"});
  check(a.status == 0, "quiet: status 0 " + a.err);
  near(a.get("edges"), 0, 0, "quiet: flat line, no edge");
  near(a.get("max_v"), 0, 1e-12, "quiet: flat line, max 0");
  near(kcmeas({"quiet", "--wave", f, "--sig", "v(b)"}).get("edges"), 2, 0, "quiet: one pulse, 2 edges");
  const Run c = kcmeas({"quiet", "--wave", f, "--sig", "v(c)"});
  near(c.get("edges"), 0, 0, "quiet: a glitch to 0.3 V is no edge at vth 0.35");
  near(c.get("max_v"), 0.3, 1e-9, "quiet: the glitch's height in max_v");
  near(kcmeas({"quiet", "--wave", f, "--sig", "v(c)", "--vth", "0.2", "--hyst", "0.05"}).get("edges"), 2, 0,
       "quiet: the same glitch at vth 0.2: 2 edges");
  fails({"quiet", "--wave", f, "--sig", "v(z)"}, "quiet: missing column", 1, "v(z)");
  fails({"quiet", "--wave", g_tmp + "/none.txt"}, "quiet: missing file", 1, "cannot open");
}

}  // namespace

int main(int argc, char** argv) {
  return test_main(argc, argv, "test_gate", [] {
    test_clean();
    test_runts();
    test_quiet();
    test_bad();
    test_quiet_sub();
  });
}
