// test_fit.cpp: known-answer tests of the model fit's kcmeas subcommands (meas/sub_fit.cpp): segfreq,
// windows, pfdcp, delay, threshold, noisefit. Every signal is piecewise linear with a sample at each corner,
// so crossings and integrals are exact; tolerances are far below a factor of 2 or a swapped sign.
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "testlib.h"

using namespace kct;

namespace {

// The error text of a run that must fail: non-zero exit, nothing on stdout, `text` in the message.
void fails_with(const std::vector<std::string>& args, const std::string& text, const std::string& what) {
  const Run r = kcmeas(args);
  check(r.status != 0 && r.out.empty() && r.err.find(text) != std::string::npos,
        what + " must fail with '" + text + "' (status " + std::to_string(r.status) + ", stderr '" + r.err +
            "', stdout '" + r.out + "')");
}

// Pulses of height `a` from on[k] to off[k] (mid-ramp times), linear ramps of width r.
Pwl pulses(const std::vector<double>& on, const std::vector<double>& off, double a, double r) {
  Pwl p{{0.0, 0.0}};
  for (size_t k = 0; k < on.size(); ++k) {
    p.push_back({on[k] - r / 2, 0.0});
    p.push_back({on[k] + r / 2, a});
    p.push_back({off[k] - r / 2, a});
    p.push_back({off[k] + r / 2, 0.0});
  }
  return p;
}

std::vector<double> cat(std::vector<double> a, const std::vector<double>& b) {
  a.insert(a.end(), b.begin(), b.end());
  return a;
}

// ---- segfreq: 2 GHz for 10 ns, then 3 GHz for 10 ns
void test_segfreq() {
  std::vector<double> rise;
  for (double t = 0.25e-9; t < 10e-9; t += 0.5e-9) rise.push_back(t);
  for (double t = 10e-9 + 1.0 / 3 * 1e-9 / 2; t < 20e-9; t += 1e-9 / 3) rise.push_back(t);
  Pwl clk{{0.0, 0.0}};
  for (double r : rise) {  // each edge 20 ps wide, high for 100 ps (shorter than either period)
    clk.push_back({r - 10e-12, 0.0});
    clk.push_back({r + 10e-12, 0.7});
    clk.push_back({r + 90e-12, 0.7});
    clk.push_back({r + 110e-12, 0.0});
  }
  const std::string w = write_wave("seg.txt", 20e-9, 5e-12, corners_of(clk), {{"v(op)", [&](double t) { return pwl_at(clk, t); }}});
  Run r = kcmeas({"segfreq", "--wave", w, "--sig", "v(op)", "--bounds", "0,10e-9,20e-9", "--skip", "1", "--cycles", "3"});
  check(r.status == 0, "segfreq runs: " + r.err);
  near(r.get("f_ghz_0"), 2.0, 1e-6, "segfreq window 0 (2 GHz)");
  near(r.get("f_ghz_1"), 3.0, 1e-6, "segfreq window 1 (3 GHz)");
  near(r.get("cycles_min"), 18, 0.5, "segfreq cycles_min (20 edges in window 0, 1 skipped: 18 periods)");
  // the windows in the other order give the frequencies in the other order
  r = kcmeas({"segfreq", "--wave", w, "--sig", "v(op)", "--bounds", "10e-9,20e-9"});
  near(r.get("f_ghz_0"), 3.0, 1e-6, "segfreq one window (3 GHz)");
  fails_with({"segfreq", "--wave", w, "--sig", "v(op)", "--bounds", "0,1e-9,20e-9", "--cycles", "3"}, "whole periods",
             "segfreq with a window of two edges");
  fails_with({"segfreq", "--wave", w, "--sig", "v(op)", "--bounds", "10e-9,5e-9"}, "times must increase",
             "segfreq with decreasing bounds");
  fails_with({"segfreq", "--wave", w, "--sig", "v(nope)", "--bounds", "0,10e-9"}, "no column", "segfreq, a missing column");
  fails_with({"segfreq", "--wave", w, "--sig", "v(op)", "--bounds", "0,30e-9"}, "leave the record",
             "segfreq past the record");
  fails_with({"segfreq", "--wave", w, "--sig", "v(op)", "--bounds", "0,1x"}, "not a finite number",
             "segfreq with a garbled bound");
}

// ---- windows: i(t) = a t (exact under the trapezoid rule)
void test_windows() {
  const double a = 1e6;  // A/s
  const std::string w = write_wave("win.txt", 10e-9, 0.1e-9, {}, {{"i(va)", [&](double t) { return a * t; }}});
  Run r = kcmeas({"windows", "--wave", w, "--col", "i(va)", "--bounds", "0,4e-9,10e-9", "--from", "1e-9", "--scale", "2"});
  check(r.status == 0, "windows runs: " + r.err);
  near(r.get("w_0"), 2 * a * (1e-9 + 4e-9) / 2, 1e-9 * a, "windows mean over [1, 4] ns");
  near(r.get("w_1"), 2 * a * (5e-9 + 10e-9) / 2, 1e-9 * a, "windows mean over [5, 10] ns");
  r = kcmeas({"windows", "--wave", w, "--col", "i(va)", "--bounds", "2e-9,6e-9,8e-9", "--to", "2e-9", "--mode",
              "integral", "--scale", "-1e15", "--name", "q"});
  near(r.get("q_0"), -1e15 * a / 2 * (16e-18 - 4e-18), 1e-6, "windows integral over [2, 4] ns, negated");
  near(r.get("q_1"), -1e15 * a / 2 * (64e-18 - 36e-18), 1e-6, "windows integral over [6, 8] ns, negated");
  fails_with({"windows", "--wave", w, "--col", "i(va)", "--bounds", "0,1e-9", "--to", "2e-9"}, "runs past the next bound",
             "windows with --to past the next bound");
  fails_with({"windows", "--wave", w, "--col", "i(va)", "--bounds", "0,1e-9", "--mode", "max"}, "--mode must be",
             "windows with an unknown mode");
  fails_with({"windows", "--wave", w, "--col", "i(va)", "--bounds", "5e-9,20e-9"}, "leaves the record",
             "windows past the record");
  fails_with({"windows", "--wave", w, "--col", "i(va)", "--bounds", "1e-9"}, "at least two times",
             "windows with one bound");
}

// ---- pfdcp: an ideal tri-state PFD; up rises at ref, dn at div, both fall `reset` after the later one.
// Current Iup while up, -Idn while dn, plus an extra charge q_extra a period (a known static offset).
struct PfdCase {
  std::vector<double> dts, resets;
  double iup = 100e-6, idn = 100e-6, qx = 0.05e-15;
};
std::string write_pfd(const std::string& file, const PfdCase& c) {
  std::vector<double> ref, div, uon, uoff, don, doff, xon, xoff;
  for (size_t k = 0; k < c.dts.size(); ++k) {
    const double tr = 2e-9 + 4e-9 * k, td = tr + c.dts[k], tf = std::max(tr, td) + c.resets[k];
    ref.push_back(tr), div.push_back(td), uon.push_back(tr), uoff.push_back(tf), don.push_back(td), doff.push_back(tf);
    xon.push_back(tr + 1e-9), xoff.push_back(tr + 1.5e-9);
  }
  const Pwl pr = clock_pwl(ref, 2e-9, 20e-12, 0.7), pd = clock_pwl(div, 1e-9, 20e-12, 0.7);
  const Pwl pu = pulses(uon, uoff, 0.7, 4e-12), pdn = pulses(don, doff, 0.7, 4e-12);
  const Pwl iu = pulses(uon, uoff, c.iup, 4e-12), idn = pulses(don, doff, c.idn, 4e-12);
  const Pwl ix = pulses(xon, xoff, c.qx / 0.5e-9, 4e-12);
  std::vector<double> cs = cat(cat(cat(corners_of(pr), corners_of(pd)), cat(corners_of(pu), corners_of(pdn))), corners_of(ix));
  return write_wave(file, 2e-9 + 4e-9 * c.dts.size() + 1e-9, 20e-12, cs,
                    {{"v(ref)", [=](double t) { return pwl_at(pr, t); }},
                     {"v(div)", [=](double t) { return pwl_at(pd, t); }},
                     {"v(up)", [=](double t) { return pwl_at(pu, t); }},
                     {"v(dn)", [=](double t) { return pwl_at(pdn, t); }},
                     {"i(va)", [=](double t) { return pwl_at(iu, t) - pwl_at(idn, t) + pwl_at(ix, t); }}});
}
void test_pfdcp() {
  PfdCase c;
  c.dts = {0, -40e-12, 0, 40e-12, -20e-12, 20e-12};
  c.resets = {90e-12, 90e-12, 80e-12, 95e-12, 90e-12, 90e-12};
  std::string w = write_pfd("pfd.txt", c);
  std::vector<std::string> args{"pfdcp", "--wave", w, "--ref", "v(ref)", "--div", "v(div)", "--current", "i(va)",
                                "--up", "v(up)", "--dn", "v(dn)", "--skip", "1"};
  Run r = kcmeas(args);
  check(r.status == 0, "pfdcp runs: " + r.err);
  near(r.get("gain_fc_per_ps"), 0.1, 1e-6, "pfdcp gain (100 uA: 0.1 fC/ps)");
  near(r.get("offset_ps"), -0.5, 1e-4, "pfdcp static offset (0.05 fC extra: -0.5 ps)");
  near(r.get("fit_rms_fc"), 0, 1e-6, "pfdcp residual of a linear PFD");
  near(r.get("cycles"), 5, 0.1, "pfdcp periods measured (6, the first skipped)");
  near(r.get("reset_ps"), (90 + 80 + 95 + 90 + 90) / 5.0, 1e-3, "pfdcp mean reset overlap");
  near(r.get("reset_min_ps"), 80, 1e-3, "pfdcp shortest overlap");
  near(r.get("reset_max_ps"), 95, 1e-3, "pfdcp longest overlap");
  // the same with the overlaps in the other order, and a sinking extra charge (offset of the other sign)
  c.resets = {90e-12, 90e-12, 95e-12, 80e-12, 90e-12, 90e-12};
  c.qx = -0.03e-15;
  w = write_pfd("pfd2.txt", c);
  args[2] = w;
  r = kcmeas(args);
  near(r.get("offset_ps"), 0.3, 1e-4, "pfdcp static offset (-0.03 fC extra: +0.3 ps)");
  near(r.get("reset_min_ps"), 80, 1e-3, "pfdcp shortest overlap, other order");
  near(r.get("reset_max_ps"), 95, 1e-3, "pfdcp longest overlap, other order");
  // --scale -1 (a current column of the other sign) turns the gain's sign, not the offset's
  std::vector<std::string> a2 = args;
  a2.push_back("--scale");
  a2.push_back("-1");
  r = kcmeas(a2);
  near(r.get("gain_fc_per_ps"), -0.1, 1e-6, "pfdcp gain of a negated current");
  near(r.get("offset_ps"), 0.3, 1e-4, "pfdcp offset of a negated current");
  // unequal up and dn currents: the fit goes through both sides
  c.iup = 102e-6;
  c.qx = 0;
  c.dts = {0, 10e-12, 0, 10e-12, 10e-12};
  c.resets = {90e-12, 90e-12, 90e-12, 90e-12, 90e-12};
  w = write_pfd("pfd3.txt", c);
  r = kcmeas({"pfdcp", "--wave", w, "--ref", "v(ref)", "--div", "v(div)", "--current", "i(va)"});
  // Q = Iup (dt + R) - Idn R: slope Iup, zero at dt = -R (Iup - Idn) / Iup
  near(r.get("gain_fc_per_ps"), 0.102, 1e-6, "pfdcp gain with up 102 uA");
  near(r.get("offset_ps"), -90 * 2.0 / 102, 1e-3, "pfdcp offset with up/dn mismatch");
  c.dts = {0, 0, 0, 0, 0};
  w = write_pfd("pfd4.txt", c);
  fails_with({"pfdcp", "--wave", w, "--ref", "v(ref)", "--div", "v(div)", "--current", "i(va)"}, "do not vary",
             "pfdcp with one phase difference only");
  fails_with({"pfdcp", "--wave", w, "--ref", "v(ref)", "--div", "v(div)", "--current", "i(va)", "--skip", "3"},
             "fewer than 3", "pfdcp with two periods left");
  fails_with({"pfdcp", "--wave", w, "--ref", "v(ref)", "--div", "v(div)", "--current", "i(va)", "--up", "v(up)"},
             "--up and --dn go together", "pfdcp with --up alone");
  c.dts = {0, 0, 3e-9, 0};  // a divider edge 3 ns late: none within half a period (2 ns) of its reference
  c.resets = {90e-12, 90e-12, 90e-12, 90e-12};
  w = write_pfd("pfd5.txt", c);
  fails_with({"pfdcp", "--wave", w, "--ref", "v(ref)", "--div", "v(div)", "--current", "i(va)"},
             "no divider edge", "pfdcp with a divider edge out of reach");
}

// ---- delay: trigger edges every 1 ns, target edges after d_k
void test_delay() {
  auto make = [](const std::string& file, const std::vector<double>& d) {
    std::vector<double> tr, tg;
    for (size_t k = 0; k < d.size(); ++k) tr.push_back(1e-9 + 1e-9 * k), tg.push_back(1e-9 + 1e-9 * k + d[k]);
    const Pwl a = clock_pwl(tr, 0.4e-9, 10e-12, 0.7), b = clock_pwl(tg, 0.3e-9, 10e-12, 0.7);
    return write_wave(file, 1e-9 * d.size() + 1.5e-9, 10e-12, cat(corners_of(a), corners_of(b)),
                      {{"v(ck)", [=](double t) { return pwl_at(a, t); }}, {"v(q)", [=](double t) { return pwl_at(b, t); }}});
  };
  std::string w = make("d1.txt", {30e-12, 50e-12, 40e-12});
  Run r = kcmeas({"delay", "--wave", w, "--trig", "v(ck)", "--targ", "v(q)"});
  check(r.status == 0, "delay runs: " + r.err);
  near(r.get("delay_ps"), 40, 1e-4, "delay mean");
  near(r.get("delay_min_ps"), 30, 1e-4, "delay min");
  near(r.get("delay_max_ps"), 50, 1e-4, "delay max");
  near(r.get("count"), 3, 0.1, "delay count");
  w = make("d2.txt", {50e-12, 30e-12, 40e-12});
  r = kcmeas({"delay", "--wave", w, "--trig", "v(ck)", "--targ", "v(q)"});
  near(r.get("delay_min_ps"), 30, 1e-4, "delay min, other order");
  near(r.get("delay_max_ps"), 50, 1e-4, "delay max, other order");
  r = kcmeas({"delay", "--wave", w, "--trig", "v(ck)", "--targ", "v(q)", "--skip", "1"});
  near(r.get("delay_ps"), 35, 1e-4, "delay with the first target edge skipped");
  r = kcmeas({"delay", "--wave", w, "--trig", "v(ck)", "--targ", "v(q)", "--to", "2.5e-9"});
  near(r.get("delay_ps"), 40, 1e-4, "delay of the target edges before 2.5 ns");
  near(r.get("count"), 2, 0.1, "delay count before 2.5 ns");
  // falling edges: the target falls 0.3 ns after it rose, the trigger 0.4 ns: each falling target edge's
  // latest falling trigger is the one of the period before (0.6 ns + d - 1 ns ... ): 1 ns - 0.1 ns + d
  r = kcmeas({"delay", "--wave", w, "--trig", "v(ck)", "--targ", "v(q)", "--trig-edge", "fall", "--targ-edge",
              "fall", "--skip", "1"});
  near(r.get("delay_ps"), (30 - 100 + 1000 + 40 - 100 + 1000) / 2.0, 1e-3, "delay falling to falling");
  fails_with({"delay", "--wave", w, "--trig", "v(q)", "--targ", "v(ck)"}, "no trigger edge before it",
             "delay with a target edge before every trigger");
  fails_with({"delay", "--wave", w, "--trig", "v(ck)", "--targ", "v(q)", "--max", "45e-12"}, "more than --max",
             "delay past --max");
  fails_with({"delay", "--wave", w, "--trig", "v(ck)", "--targ", "v(q)", "--targ-edge", "up"}, "edge must be",
             "delay with a bad edge name");
  fails_with({"delay", "--wave", w, "--trig", "v(ck)", "--targ", "v(q)", "--from", "9e-9"}, "no target edge",
             "delay with no target edge in its span");
}

// ---- threshold: decisions q = (vin > thr) (or its inverse) read 1.5 ns after each clock fall
struct Stair {
  std::vector<double> vin;  // mV, one a decision
  std::vector<double> thr;  // mV, one a window of `per` decisions
  size_t per;
  bool invert = false;
};
std::string write_stair(const std::string& file, const Stair& s) {
  Pwl clk{{0.0, 0.7}}, vin{{0.0, s.vin[0] * 1e-3}}, q{{0.0, 0.0}};
  for (size_t k = 0; k < s.vin.size(); ++k) {
    const double tc = 2e-9 + 4e-9 * k;  // the deciding fall
    clk.push_back({tc - 10e-12, 0.7});
    clk.push_back({tc + 10e-12, 0.0});
    clk.push_back({tc + 1.99e-9, 0.0});
    clk.push_back({tc + 2.01e-9, 0.7});
    vin.push_back({tc - 1.51e-9, k ? s.vin[k - 1] * 1e-3 : s.vin[0] * 1e-3});
    vin.push_back({tc - 1.49e-9, s.vin[k] * 1e-3});
    const bool d = (s.vin[k] > s.thr[k / s.per]) != s.invert;
    const double prev = q.back().second;
    q.push_back({tc + 40e-12, prev});
    q.push_back({tc + 60e-12, d ? 0.7 : 0.0});
  }
  return write_wave(file, 4e-9 * s.vin.size() + 1e-9, 50e-12, cat(cat(corners_of(clk), corners_of(vin)), corners_of(q)),
                    {{"v(clk)", [=](double t) { return pwl_at(clk, t); }},
                     {"vid", [=](double t) { return pwl_at(vin, t); }},
                     {"v(q)", [=](double t) { return pwl_at(q, t); }}});
}
void test_threshold() {
  Stair s;
  for (int i = -10; i <= 10; ++i) s.vin.push_back(0.1 * i);
  for (int i = -10; i <= 10; ++i) s.vin.push_back(0.1 * i);
  s.per = 21;
  s.thr = {0.37, -0.55};
  std::string w = write_stair("th1.txt", s);
  const double b1 = 2e-9 + 4e-9 * 21 - 0.5e-9, b2 = 2e-9 + 4e-9 * 42;
  char bounds_c[64];
  std::snprintf(bounds_c, sizeof bounds_c, "0,%.9e,%.9e", b1, b2);
  const std::string bounds = bounds_c;
  std::vector<std::string> args{"threshold", "--wave", w, "--clk", "v(clk)", "--q", "v(q)", "--vin", "vid",
                                "--sample", "1.5e-9", "--bounds", bounds};
  Run r = kcmeas(args);
  check(r.status == 0, "threshold runs: " + r.err);
  near(r.get("thr_0"), 0.35, 1e-6, "threshold window 0 (between 0.3 and 0.4 mV)");
  near(r.get("res_0"), 0.1, 1e-6, "threshold resolution window 0");
  near(r.get("thr_1"), -0.55, 1e-6, "threshold window 1 (between -0.6 and -0.5 mV)");
  near(r.get("polarity"), 1, 0.1, "threshold polarity, q = 1 above");
  s.thr = {-0.55, 0.37};
  s.invert = true;
  w = write_stair("th2.txt", s);
  args[2] = w;
  r = kcmeas(args);
  near(r.get("thr_0"), -0.55, 1e-6, "threshold window 0, other order, inverted");
  near(r.get("thr_1"), 0.35, 1e-6, "threshold window 1, other order, inverted");
  near(r.get("polarity"), -1, 0.1, "threshold polarity, q = 1 below");
  // a stray decision: one level above the threshold decided low
  Stair n = s;
  n.invert = false;
  n.vin = {-0.2, -0.1, 0.0, 0.1, 0.2, 0.3};
  n.thr = {0.05};
  n.per = 6;
  w = write_stair("th3.txt", n);
  r = kcmeas({"threshold", "--wave", w, "--clk", "v(clk)", "--q", "v(q)", "--vin", "vid", "--sample", "1.5e-9"});
  near(r.get("thr_0"), 0.05, 1e-6, "threshold in one window (whole record)");
  n.vin = {-0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.04};
  n.thr = {0.05};
  n.per = 7;
  Stair m = n;
  m.thr = {0.05};
  w = write_stair("th4.txt", m);
  // the last decision at 0.04 mV is low (below 0.05): consistent; make it inconsistent by a threshold change
  Stair bad = n;
  bad.vin = {0.2, -0.1, -0.3, 0.3};  // q = 0 at 0.2 and -0.3, q = 1 at -0.1 and 0.3
  bad.thr = {0.3, -0.2, -0.2, 0.2};
  bad.per = 1;
  w = write_stair("th5.txt", bad);
  fails_with({"threshold", "--wave", w, "--clk", "v(clk)", "--q", "v(q)", "--vin", "vid", "--sample", "1.5e-9"},
             "not separated by one input level", "threshold with crossed decisions");
  Stair flat = n;
  flat.vin = {0.1, 0.2, 0.3};
  flat.thr = {0.0};
  flat.per = 3;
  w = write_stair("th6.txt", flat);
  fails_with({"threshold", "--wave", w, "--clk", "v(clk)", "--q", "v(q)", "--vin", "vid", "--sample", "1.5e-9"},
             "no change of decision", "threshold with one decision only");
  fails_with({"threshold", "--wave", w, "--clk", "v(clk)", "--q", "v(q)", "--vin", "vid"}, "missing --sample",
             "threshold without --sample");
}

// ---- noisefit
std::string write_spectrum(const std::string& file, double white, double fc, double gain, const std::string& first) {
  const std::string path = g_tmp + "/" + file;
  std::FILE* f = std::fopen(path.c_str(), "w");
  std::fprintf(f, " %-15s %-15s %-15s\n", first.c_str(), "onoise_spectrum", "inoise_spectrum");
  for (int i = 0; i <= 60; ++i) {
    const double fr = 1e3 * std::pow(10.0, i / 10.0), s = std::sqrt(white * (1 + fc / fr));
    std::fprintf(f, " %.8e  %.8e  %.8e \n", fr, s, s / gain);
  }
  std::fclose(f);
  return path;
}
void test_noisefit() {
  std::string w = write_spectrum("n1.txt", 1e-22, 1e5, 10, "frequency");
  Run r = kcmeas({"noisefit", "--spectrum", w, "--col", "onoise_spectrum", "--white", "1e8:1e9"});
  check(r.status == 0, "noisefit runs: " + r.err);
  near(r.get("psd") / 1e-22, 1.0, 1e-3, "noisefit white level (1e-22 A^2/Hz)");
  near(r.get("flicker_corner_hz") / 1e5, 1.0, 0.03, "noisefit flicker corner (100 kHz)");
  r = kcmeas({"noisefit", "--spectrum", w, "--col", "onoise_spectrum", "--white", "1e8:1e9", "--scale", "2"});
  near(r.get("psd") / 4e-22, 1.0, 1e-3, "noisefit with --scale 2 (4x the power)");
  w = write_spectrum("n2.txt", 4e-18, 0, 5, "frequency");
  // no flicker: the corner cannot be found
  fails_with({"noisefit", "--spectrum", w, "--col", "onoise_spectrum", "--white", "1e8:1e9"}, "never reaches twice",
             "noisefit of a white spectrum");
  r = kcmeas({"noisefit", "--spectrum", w, "--col", "onoise_spectrum", "--white", "1e8:1e9", "--corner", "off"});
  check(r.status == 0 && std::isnan(r.get("flicker_corner_hz")), "noisefit --corner off: no corner printed, no failure");
  near(r.get("psd") / 4e-18, 1.0, 1e-6, "noisefit white level of a white spectrum");
  w = write_spectrum("n3.txt", 4e-18, 1e4, 5, "frequency");
  r = kcmeas({"noisefit", "--spectrum", w, "--col", "onoise_spectrum", "--white", "1e8:1e9", "--integrate", "1e7:1e9",
              "--gain-col", "inoise_spectrum"});
  // integral of 4e-18 (1 + 1e4/f) over 1e7..1e9: 4e-18 (0.99e9 + 1e4 ln 100)
  const double rms = std::sqrt(4e-18 * (0.99e9 + 1e4 * std::log(100.0)));
  near(r.get("rms") / rms, 1.0, 0.01, "noisefit integrated rms");
  near(r.get("gain0"), 5, 1e-6, "noisefit gain at the first point");
  near(r.get("rms_in") / (rms / 5), 1.0, 0.01, "noisefit input-referred rms");
  w = write_spectrum("n4.txt", 1e-22, 1e5, 10, "time");
  fails_with({"noisefit", "--spectrum", w, "--col", "onoise_spectrum", "--white", "1e8:1e9"}, "starting with 'frequency'",
             "noisefit of a file that is not a spectrum");
  w = write_spectrum("n5.txt", 1e-22, 1e5, 10, "frequency");
  fails_with({"noisefit", "--spectrum", w, "--col", "onoise_spectrum", "--white", "1e9:1e8"}, "need 0 < F1 < F2",
             "noisefit with a reversed white range");
  fails_with({"noisefit", "--spectrum", w, "--col", "onoise_spectrum", "--white", "1e9"}, "wants F1:F2",
             "noisefit with a malformed range");
  fails_with({"noisefit", "--spectrum", w, "--col", "onoise_spectrum", "--white", "1e8:1e9", "--integrate", "1e2:1e9"},
             "leaves the spectrum", "noisefit integrating outside the spectrum");
  write_text(g_tmp + "/n6.txt", "frequency onoise_spectrum\n1e3 1e-11\n1e4 abc\n");
  fails_with({"noisefit", "--spectrum", g_tmp + "/n6.txt", "--col", "onoise_spectrum", "--white", "1e3:1e4"},
             "not a", "noisefit of a garbled spectrum");
  fails_with({"noisefit", "--spectrum", g_tmp + "/none.txt", "--col", "onoise_spectrum", "--white", "1e3:1e4"},
             "cannot open", "noisefit of a missing file");
}

}  // namespace

int main(int argc, char** argv) {
  return test_main(argc, argv, "test_fit", [] {
    test_segfreq();
    test_windows();
    test_pfdcp();
    test_delay();
    test_threshold();
    test_noisefit();
  });
}
