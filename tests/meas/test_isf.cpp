// test_isf: known-answer tests of `kcmeas cycle`, `kcmeas isf` and `kcmeas ringpn` (meas/sub_isf.cpp).
// Usage: test_isf --kcmeas PATH/kcmeas. Last line "N passed, M failed".
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include "testlib.h"

using namespace kct;

namespace {

const double kPi = 3.14159265358979323846;
const double kT = 250e-12;   // ring period
const double kQmax = 10.0;   // fC
const double kQ = 0.1;       // fC, 1% of qmax

void fails_with(const std::vector<std::string>& a, const std::string& text, const std::string& what) {
  const Run r = kcmeas(a);
  check(r.status != 0 && r.out.empty() && r.err.find(text) != std::string::npos,
        what + ": must fail saying '" + text + "' (status " + std::to_string(r.status) + ", stderr '" +
            r.err + "')");
}

// ---- cycle ----------------------------------------------------------------------------------------------
void test_cycle() {
  // ref: clock of period 250 ps from 100 ps; col a: a ramp 0.1 V/ns (exact under linear interpolation)
  std::vector<double> e;
  for (int k = 0; k < 30; ++k) e.push_back(100e-12 + k * kT);
  const Pwl clk = clock_pwl(e, 125e-12, 20e-12, 0.7);
  const std::string w = write_wave("cyc.txt", 8e-9, 2e-12, corners_of(clk),
                                   {{"v(p1)", [clk](double t) { return pwl_at(clk, t); }},
                                    {"v(a)", [](double t) { return 0.1e9 * t; }}});
  const std::string out = g_tmp + "/bias.csv";
  Run r = kcmeas({"cycle", "--wave", w, "--ref", "v(p1)", "--skip", "16", "--points", "4", "--cols",
                  "v(a),v(p1)", "--out", out, "--vth", "0.35"});
  check(r.status == 0, "cycle: status 0 (" + r.err + ")");
  near(r.get("period_ps"), 250, 1e-6, "cycle: period_ps");
  near(r.get("freq_ghz"), 4, 1e-9, "cycle: freq_ghz");
  near(r.get("ref_vmin"), 0, 1e-9, "cycle: ref_vmin");
  near(r.get("ref_vmax"), 0.7, 1e-9, "cycle: ref_vmax");
  // t0 = edge 17 = 100 + 16 * 250 ps = 4.1 ns: a = 0.41 V, then + 25 mV a quarter period
  const std::string b = slurp(out);
  check(b.rfind("k,phase,v(a),v(p1)\n0,0.000000,0.41,0.35\n1,0.250000,0.41625,", 0) == 0,
        "cycle: rows start at the 17th edge, in column order: '" + b.substr(0, 70) + "'");
  fails_with({"cycle", "--wave", w, "--ref", "v(p1)", "--skip", "40", "--points", "4", "--cols", "v(a)", "--out",
              out},
             "need 42", "cycle: too few edges");
  fails_with({"cycle", "--wave", w, "--ref", "v(p1)", "--skip", "1", "--points", "4", "--cols", "v(zz)", "--out",
              out},
             "no column 'v(zz)'", "cycle: missing column");
}

// ---- isf ------------------------------------------------------------------------------------------------
// Gamma(phi) = a + b sin(2 pi phi) + c cos(4 pi phi) for node p1; a constant g2 for node vsr.
double gamma_p1(double ph) { return 0.05 + 0.6 * std::sin(2 * kPi * ph) + 0.2 * std::cos(4 * kPi * ph); }
const double kGvsr = -0.3;

struct KickSet {
  std::vector<double> t, q;
  std::vector<std::string> node;
};

// Unkicked: edges at t0 + k T. Kicked: each kick (at phase ph after the kicked run's last edge) moves every later edge earlier by
// dt = Gamma q / qmax T / (2 pi), from the second edge after the kick on (the first one half-way: settling).
void write_runs(const KickSet& ks, int nedges, const std::string& ku, const std::string& kk, const std::string& csv,
                bool swap = false) {
  const double t0 = 200e-12;
  std::vector<double> eu, ek;
  for (int k = 0; k < nedges; ++k) eu.push_back(t0 + k * kT);
  ek = eu;
  for (size_t j = 0; j < ks.t.size(); ++j) {
    // the phase as kcmeas isf reads it: after the kicked run's last edge before the kick
    double last = ek[0];
    for (int k = 0; k < nedges; ++k)
      if (ek[k] <= ks.t[j]) last = ek[k];
    const double ph = (ks.t[j] - last) / kT;
    const double g = ks.node[j] == "p1" ? gamma_p1(ph) : kGvsr;
    const double dt = g * ks.q[j] / kQmax * kT / (2 * kPi);
    int seen = 0;
    for (int k = 0; k < nedges; ++k)
      if (eu[k] > ks.t[j]) ek[k] -= (++seen == 1) ? dt / 2 : dt;
  }
  const Pwl pu = clock_pwl(eu, 125e-12, 20e-12, 0.7), pk = clock_pwl(ek, 125e-12, 20e-12, 0.7);
  const double tend = t0 + nedges * kT;
  write_wave(swap ? kk : ku, tend, 5e-12, corners_of(pu), {{"v(p1)", [pu](double t) { return pwl_at(pu, t); }}});
  write_wave(swap ? ku : kk, tend, 5e-12, corners_of(pk), {{"v(p1)", [pk](double t) { return pwl_at(pk, t); }}});
  std::string text = "t_s,node,q_fc\n";
  char buf[96];
  for (size_t j = 0; j < ks.t.size(); ++j) {
    std::snprintf(buf, sizeof buf, "%.12e,%s,%.6g\n", ks.t[j], ks.node[j].c_str(), ks.q[j]);
    text += buf;
  }
  write_text(g_tmp + "/" + csv, text);
}

KickSet kicks(int n, int apart, bool with_vsr) {
  KickSet ks;
  const double t0 = 200e-12;
  int c = 4;
  for (int j = 0; j < n; ++j, c += apart) {
    ks.t.push_back(t0 + (c + (j + 0.5) / n) * kT);
    ks.q.push_back(kQ);
    ks.node.push_back("p1");
  }
  if (with_vsr)
    for (int j = 0; j < 8; ++j, c += apart) {
      ks.t.push_back(t0 + (c + (j + 0.5) / 8) * kT);
      ks.q.push_back(2 * kQ);  // twice the charge: Gamma is per charge
      ks.node.push_back("vsr");
    }
  return ks;
}

std::vector<std::string> isf_args(const std::string& csv, const std::string& out = "") {
  std::vector<std::string> a{"isf",      "--kicked",  g_tmp + "/k.txt", "--unkicked", g_tmp + "/u.txt",
                             "--sig",    "v(p1)",     "--kicks",        g_tmp + "/" + csv,
                             "--qmax-fc", "10",       "--settle",       "2",
                             "--vth",    "0.35"};
  if (!out.empty()) a.insert(a.end(), {"--out", out});
  return a;
}

void test_isf() {
  const KickSet ks = kicks(20, 4, true);
  const int nedges = 4 + 28 * 4 + 4;
  write_runs(ks, nedges, "u.txt", "k.txt", "kicks.csv");
  const std::string out = g_tmp + "/isf.csv";
  Run r = kcmeas(isf_args("kicks.csv", out));
  check(r.status == 0, "isf: status 0 (" + r.err + ")");
  near(r.get("period_ps"), 250, 1e-3, "isf: period");
  // 20 nearly uniform phases (the kicked ring's accumulated shift moves them by under 0.01 of a cycle): the
  // trapezoid rule is close to exact for these harmonics
  near(r.get("isf_dc_p1"), 0.05, 1e-3, "isf: dc of p1");
  near(r.get("isf_rms_p1"), std::sqrt(0.05 * 0.05 + 0.6 * 0.6 / 2 + 0.2 * 0.2 / 2), 1e-3, "isf: rms of p1");
  near(r.get("kicks_p1"), 20, 0, "isf: 20 kicks on p1");
  near(r.get("isf_dc_vsr"), kGvsr, 1e-4, "isf: vsr's dc, negative, charge twice as large");
  near(r.get("isf_rms_vsr"), 0.3, 1e-4, "isf: vsr's rms");
  near(r.get("kicks_vsr"), 8, 0, "isf: 8 kicks on vsr");
  near(r.get("settle_ps_max"), 0, 1e-4, "isf: settled when read");
  const std::string b = slurp(out);
  const std::string head = "node,phase,gamma,dt_ps\np1,0.025000,";
  check(b.rfind(head, 0) == 0, "isf: first row: '" + b.substr(0, 60) + "'");
  if (b.rfind(head, 0) == 0) {
    const double g0 = std::strtod(b.c_str() + head.size(), nullptr);
    near(g0, gamma_p1(0.025), 1e-5, "isf: first kick's gamma (the first kick's phase is exact)");
    const size_t c = b.find(',', head.size());
    near(std::strtod(b.c_str() + c + 1, nullptr), gamma_p1(0.025) * kQ / kQmax * 250 / (2 * kPi), 1e-6,
         "isf: first kick's dt_ps");
  }

  // runs swapped: every shift changes sign
  write_runs(ks, nedges, "u.txt", "k.txt", "kicks.csv", true);
  Run s = kcmeas(isf_args("kicks.csv"));
  near(s.get("isf_dc_p1"), -0.05, 0.01, "isf swapped runs: dc changes sign");
  near(s.get("isf_dc_vsr"), 0.3, 1e-4, "isf swapped runs: vsr changes sign");

  // kicks one period apart leave too few edges to settle
  const KickSet close = kicks(6, 1, false);
  write_runs(close, 40, "u.txt", "k.txt", "close.csv");
  fails_with(isf_args("close.csv"), "need 3", "isf: kicks too close");
  // bad kick files
  write_runs(ks, nedges, "u.txt", "k.txt", "kicks.csv");
  write_text(g_tmp + "/g1.csv", "t_s,node,q_fc\n1e-9,p1,0.1\n2e-9,p1,abc\n");
  fails_with(isf_args("g1.csv"), "g1.csv kick 2", "isf: garbled charge");
  write_text(g_tmp + "/g2.csv", "t_s,node\n1e-9,p1\n");
  fails_with(isf_args("g2.csv"), "header must be 't_s,node,q_fc'", "isf: wrong header");
  write_text(g_tmp + "/g3.csv", "t_s,node,q_fc\n3e-9,p1,0.1\n2e-9,p1,0.1\n");
  fails_with(isf_args("g3.csv"), "times must increase", "isf: kicks out of order");
  write_text(g_tmp + "/g4.csv", "t_s,node,q_fc\n3e-9,p1,0\n");
  fails_with(isf_args("g4.csv"), "zero charge", "isf: zero charge");
}

// ---- ringpn ---------------------------------------------------------------------------------------------
void test_ringpn() {
  // ISF: p1 = 0.5 + 0.3 cos(2 pi phi) at 8 phases, vsr = 0.1 (constant)
  std::string isf = "node,phase,gamma,dt_ps\n";
  char buf[128];
  for (int k = 0; k < 8; ++k) {
    std::snprintf(buf, sizeof buf, "p1,%.4f,%.9f,0\n", k / 8.0, 0.5 + 0.3 * std::cos(2 * kPi * k / 8.0));
    isf += buf;
  }
  for (int k = 0; k < 4; ++k) {
    std::snprintf(buf, sizeof buf, "vsr,%.4f,0.1,0\n", k / 4.0);
    isf += buf;
  }
  write_text(g_tmp + "/isf_in.csv", isf);
  // devices: a (p1 to a rail, mult 8): white 1e-23, flicker 1e-18 at every phase;
  //          b (p1 to vsr, mult 8): white 2e-23 at phase 0 and 0.5 only... (given at 0, 0.25, 0.5, 0.75: 2e-23, 0,
  //          2e-23, 0), no flicker;
  //          f (vsr to a rail, mult 1): white 1e-22, flicker 4e-18.
  std::string nz = "device,dnode,snode,mult,phase,white_a2_hz,flicker_a2\n";
  for (int k = 0; k < 8; ++k) {
    std::snprintf(buf, sizeof buf, "a,p1,-,8,%.4f,1e-23,1e-18\n", k / 8.0);
    nz += buf;
  }
  nz += "b,p1,vsr,8,0,2e-23,0\nb,p1,vsr,8,0.25,0,0\nb,p1,vsr,8,0.5,2e-23,0\nb,p1,vsr,8,0.75,0,0\n";
  nz += "f,vsr,-,1,0,1e-22,4e-18\nf,vsr,-,1,0.5,1e-22,4e-18\n";
  write_text(g_tmp + "/noise_in.csv", nz);
  // a: mean(G^2) over 8 phases = 0.25 + 0.09 / 2 = 0.295 -> 8 * 0.295e-23; flicker mean(G) = 0.5 -> 8 * 0.25e-18
  // b: G_eff = G_p1 - 0.1 at 0, .25, .5, .75 = 0.7, 0.4, 0.1, 0.4; G^2 W = 0.49*2e-23, 0, 0.01*2e-23, 0:
  //    trapezoid over the 4 points (periodic): mean = (0.98e-23 + 0.02e-23) / 4 = 0.25e-23 -> 8 * 0.25e-23
  // f: G = 0.1: 0.01 * 1e-22 = 1e-24; flicker (0.1 * 2e-9)^2 = 4e-20
  const double A = 8 * 0.295e-23 + 8 * 0.25e-23 + 1e-24;
  const double B = 8 * 0.25e-18 + 4e-20;
  const double qmax = 10e-15, w = 2 * kPi * 1e6;
  Run r = kcmeas({"ringpn", "--isf", g_tmp + "/isf_in.csv", "--noise", g_tmp + "/noise_in.csv", "--qmax-fc", "10"});
  check(r.status == 0, "ringpn: status 0 (" + r.err + ")");
  near(r.get("white_a2_hz_eff"), A, A * 1e-6, "ringpn: white sum");
  near(r.get("flicker_a2_eff"), B, B * 1e-6, "ringpn: flicker sum");
  near(r.get("ring_pn_dbc_hz_1mhz"), 10 * std::log10(A / (2 * qmax * qmax * w * w)), 1e-6, "ringpn: L(1 MHz)");
  near(r.get("ring_flicker_corner_hz"), B / A, B / A * 1e-6, "ringpn: corner");
  near(r.get("share_pct_vsr"), 100 * 1e-24 / A, 1e-6, "ringpn: vsr's share");
  // qmax doubled with the same ISF table: L falls by 20 log10(2)
  Run q = kcmeas({"ringpn", "--isf", g_tmp + "/isf_in.csv", "--noise", g_tmp + "/noise_in.csv", "--qmax-fc", "20"});
  near(q.get("ring_pn_dbc_hz_1mhz"), r.get("ring_pn_dbc_hz_1mhz") - 20 * std::log10(2), 1e-6, "ringpn: qmax x2");
  Run d = kcmeas({"ringpn", "--isf", g_tmp + "/isf_in.csv", "--noise", g_tmp + "/noise_in.csv", "--qmax-fc", "10",
                  "--df", "1e5"});
  near(d.get("ring_pn_dbc_hz"), r.get("ring_pn_dbc_hz_1mhz") + 20, 1e-6, "ringpn: 20 dB a decade closer in");

  // interpolation across the cycle's end: phase 0.9375 lies half-way between p1's samples at 0.875 and 1 (= 0)
  write_text(g_tmp + "/nw.csv", "device,dnode,snode,mult,phase,white_a2_hz,flicker_a2\nw,p1,-,1,0.9375,1e-22,0\n");
  Run iw = kcmeas({"ringpn", "--isf", g_tmp + "/isf_in.csv", "--noise", g_tmp + "/nw.csv", "--qmax-fc", "10"});
  const double gw = ((0.5 + 0.3 * std::cos(2 * kPi * 0.875)) + 0.8) / 2;
  near(iw.get("white_a2_hz_eff"), gw * gw * 1e-22, 1e-28, "ringpn: ISF interpolated across the cycle's end");
  write_text(g_tmp + "/n2.csv", "device,dnode,snode,mult,phase,white_a2_hz,flicker_a2\na,p9,-,8,0,1e-23,0\n");
  fails_with({"ringpn", "--isf", g_tmp + "/isf_in.csv", "--noise", g_tmp + "/n2.csv", "--qmax-fc", "10"},
             "node 'p9' has no ISF", "ringpn: unknown node");
  write_text(g_tmp + "/n3.csv", "device,dnode,snode,mult,phase,white_a2_hz,flicker_a2\na,p1,-,8,0,-1e-23,0\n");
  fails_with({"ringpn", "--isf", g_tmp + "/isf_in.csv", "--noise", g_tmp + "/n3.csv", "--qmax-fc", "10"},
             "negative noise density", "ringpn: negative density");
  write_text(g_tmp + "/n4.csv", "device,dnode,snode,mult,phase,white_a2_hz\na,p1,-,8,0,1e-23\n");
  fails_with({"ringpn", "--isf", g_tmp + "/isf_in.csv", "--noise", g_tmp + "/n4.csv", "--qmax-fc", "10"},
             "header must be", "ringpn: wrong header");
  write_text(g_tmp + "/n5.csv",
             "device,dnode,snode,mult,phase,white_a2_hz,flicker_a2\na,p1,-,8,0,1e-23,0\na,p1,-,1,0.5,1e-23,0\n");
  fails_with({"ringpn", "--isf", g_tmp + "/isf_in.csv", "--noise", g_tmp + "/n5.csv", "--qmax-fc", "10"},
             "differ between its rows", "ringpn: inconsistent device");
}

}  // namespace

int main(int argc, char** argv) {
  return test_main(argc, argv, "test_isf", [] {
    test_cycle();
    test_isf();
    test_ringpn();
  });
}
