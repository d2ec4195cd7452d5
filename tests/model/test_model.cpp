// tests/model/test_model.cpp: known-answer tests of the model's block equations, its fit reader, its
// command line, whole-loop runs and a word change while running. Last line "N passed, M failed".
//   build/model/test_model --cases tests/cases/model --kcsim build/kcsim
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <array>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "benchfig.h"
#include "comparator.h"
#include "dac.h"
#include "divider.h"
#include "filter.h"
#include "fit.h"
#include "forkpool.h"
#include "grid.h"
#include "linear.h"
#include "loop.h"
#include "pfd.h"
#include "pump.h"
#include "ring.h"

namespace {

int passed = 0, failed = 0;
std::string cases = "tests/cases/model", kcsim = "build/kcsim";

void check(bool ok, const std::string& what) {
    if (ok) ++passed; else { ++failed; std::printf("FAIL: %s\n", what.c_str()); }
}
bool near(double a, double b, double tol) { return std::fabs(a - b) <= tol; }
void check_near(double got, double want, double tol, const std::string& what) {
    bool ok = near(got, want, tol);
    if (!ok) std::printf("  %s: got %.9g, want %.9g (tol %.3g)\n", what.c_str(), got, want, tol);
    check(ok, what);
}

std::string slurp(const std::string& p) {
    std::ifstream in(p);
    std::stringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

kc::Fit example() { return kc::read_fit(cases + "/fit_example.txt"); }

// the fixture with one line changed (key's line replaced by `repl`, or removed if repl is empty)
std::string edited(const std::string& key, const std::string& repl) {
    std::istringstream in(slurp(cases + "/fit_example.txt"));
    std::string line, out;
    while (std::getline(in, line)) {
        if (line.rfind(key + " =", 0) == 0) { if (!repl.empty()) out += repl + "\n"; continue; }
        out += line + "\n";
    }
    return out;
}

std::string fit_error(const std::string& text) {
    std::istringstream in(text);
    try { kc::parse_fit(in, "T"); } catch (const kc::FitError& e) { return e.what(); }
    return "";
}

void test_fit_reader() {
    kc::Fit f = example();
    check(f.corner == "tt", "fit: corner from '# corner tt'");
    check(f.ring_f_ghz.size() == 16 && f.ring_f_ghz[11][2] == 4.1, "fit: ring table band 11 at 0.35 V is 4.1 GHz");
    check(f.dac_code_snk_fc.size() == 64 && f.dac_trim_ratio.size() == 32, "fit: DAC arrays 64 and 32 long");
    check(f.has("cp_in_a2_hz") && near(f.scalar("cp_in_a2_hz"), 1.6e-23, 1e-30), "fit: noise keys kept by name");
    auto err = fit_error(edited("lf_c1_pf", ""));
    check(err == "fit T: missing key 'lf_c1_pf'", "fit: missing key names it (" + err + ")");
    err = fit_error(edited("lf_c1_pf", "lf_c1_pf = 8x5"));
    check(err.find("key 'lf_c1_pf': '8x5' is not a number") != std::string::npos, "fit: garbled number (" + err + ")");
    err = fit_error(edited("lf_c1_pf", "lf_c1_pf 85"));
    check(err.find("expected 'name = value'") != std::string::npos, "fit: line without '=' (" + err + ")");
    err = fit_error(edited("dac_trim_ratio", "dac_trim_ratio = 1 2 3"));
    check(err == "fit T: key 'dac_trim_ratio' has 3 values, expected 32", "fit: short array (" + err + ")");
    err = fit_error(edited("ring_f_ghz_b3", "ring_f_ghz_b3 = 1 2 3 4"));
    check(err == "fit T: key 'ring_f_ghz_b3' has 4 values, expected 5", "fit: ring row against ring_vc_v (" + err + ")");
    err = fit_error(slurp(cases + "/fit_example.txt") + "vmid_v = 0.3\n");
    check(err.find("key 'vmid_v' given twice") != std::string::npos, "fit: duplicate key (" + err + ")");
    err = fit_error(edited("lf_rz_ohm", "lf_rz_ohm ="));
    check(err.find("key 'lf_rz_ohm' has no value") != std::string::npos, "fit: empty value (" + err + ")");
    err = fit_error(edited("cmp_os_lsb_mv", "cmp_os_lsb_mv = 0"));
    check(err == "fit T: key 'cmp_os_lsb_mv' must not be 0", "fit: zero offset LSB refused (" + err + ")");
    err = fit_error(edited("cmp_polarity", "cmp_polarity = 0"));
    check(err == "fit T: key 'cmp_polarity' must be +1 or -1", "fit: polarity checked (" + err + ")");
    // a band that cannot tune: a flat step (equal points) and a falling one are both refused, naming the band
    {
        std::string t = fit_error(edited("ring_f_ghz_b3", "ring_f_ghz_b3 = 2.5 2.6 2.6 2.8 2.9"));
        check(t.find("band 3 cannot tune") != std::string::npos && t.find("'ring_f_ghz_b3'") != std::string::npos,
              "fit: a flat step in a band is refused, naming the band (" + t + ")");
        t = fit_error(edited("ring_f_ghz_b12", "ring_f_ghz_b12 = 5.0 5.2 5.1 5.4 5.5"));
        check(t.find("band 12 cannot tune") != std::string::npos && t.find("5.2 GHz at 0.275 V to 5.1 GHz at 0.35 V") != std::string::npos,
              "fit: a falling step in a band is refused, naming the band and the step (" + t + ")");
        t = fit_error(edited("ring_f_ghz_b3", "ring_f_ghz_b3 = 2.5 2.6 2.7 2.8 2.9"));
        check(t.empty(), "fit: a rising band is kept (" + t + ")");
    }
    try { kc::read_fit(cases + "/no_such_fit.txt"); check(false, "fit: missing file throws"); }
    catch (const kc::FitError& e) {
        check(std::string(e.what()) == "fit " + cases + "/no_such_fit.txt: cannot open", "fit: missing file text");
    }
}

void test_table_ring() {
    kc::Fit f = example();
    kc::Ring r(f);
    check_near(r.freq_hz(11, 0.35), 4.1e9, 1, "ring: f(11, 0.35 V) = 4.1 GHz (a table point)");
    // Kvco at a table point is the central difference: (5.135 - 3.0650) GHz... at 0.275/0.425: (4.6175-3.5825)/0.15
    check_near(r.kvco_hz_per_v(11, 0.35), (4.6175e9 - 3.5825e9) / 0.15, 1e3, "ring: Kvco at 0.35 V = central difference");
    double vc = 0;
    check(r.vc_for(11, 4.1e9, vc) && near(vc, 0.35, 1e-9), "ring: vc_for(11, 4.1 GHz) = 0.35 V");
    check(r.freq_hz(12, 0.35) > r.freq_hz(11, 0.35), "ring: higher band, higher frequency");
    check(r.freq_hz(0, -5.0) > 0, "ring: frequency held at its floor far below the table");
    // a constant-frequency ring: filter still at 0.35 V, no current: phase = f t
    kc::SplitFilter filt(f);
    filt.set_all(0.35);
    filt.begin(0, 0);
    kc::RingPhase ph(r, 11, filt, 0.0);
    check_near(ph.at(1e-9), 4.1, 1e-9, "ring phase: 4.1 cycles in 1 ns at 4.1 GHz");
    check_near(ph.reach(16.0, 5e-9), 16.0 / 4.1e9, 1e-16, "ring phase: 16 cycles at 3.902 ns");
    // a current into half a: vr = va/2 rises as I t / (2 C2h) at first: extra phase K I tau^2 / (4 C2h)
    const double i = 100e-6, tau = 0.1e-9, c2 = f.lf_c2_pf * 1e-12;
    filt.begin(i, 0);
    kc::RingPhase ph2(r, 11, filt, 0.0);
    double extra = ph2.at(tau) - 4.1e9 * tau, want = r.kvco_hz_per_v(11, 0.35) * i * tau * tau / (4 * c2);
    check_near(extra / want, 1.0, 0.02, "ring phase: the ring reads the mean of the halves (K I tau^2 / 4 C2h)");
}

void test_filter() {
    kc::Fit f = example();
    kc::SplitFilter filt(f);
    filt.set_all(0.3);
    filt.set(kc::SplitFilter::LFB, 0.4);
    double q0 = filt.charge();
    filt.advance(3e-9, 100e-6, -40e-6);
    check_near((filt.charge() - q0) / 1e-15, (100e-6 - 40e-6) * 3e-9 / 1e-15, 1e-6, "filter: charge conserved (fC in = fC stored)");
    filt.set_mode(true, false);  // eq: charge still conserved
    q0 = filt.charge();
    filt.advance(5e-9, 30e-6, 0);
    check_near((filt.charge() - q0) / 1e-15, 30e-6 * 5e-9 / 1e-15, 1e-6, "filter: charge conserved with eq on");
    // eq for long: the halves meet, common mode kept
    filt.set_all(0.3);
    filt.set(kc::SplitFilter::ZA, 0.31);
    double cm = filt.charge();
    filt.advance(5e-6, 0, 0);
    check_near(filt.v(kc::SplitFilter::ZA) - filt.v(kc::SplitFilter::ZB), 0.0, 1e-9, "filter: eq equalises za and zb");
    check_near(filt.charge(), cm, 1e-20, "filter: eq keeps the common charge");
    // hold: every node to vmid
    filt.set_mode(false, true);
    filt.advance(50e-6, 0, 0);
    check_near(filt.v(kc::SplitFilter::CALB), f.vmid_v, 1e-9, "filter: hold ties the halves to vmid");
    // RC time constant: tap decoupled (Rc huge), lf at 1 V, z at 0: v(lf) - v(z) decays with Rz C1 C2/(C1+C2)
    const double rz = 1500, c1 = 85e-12, c2 = 5.3e-12;
    kc::SplitFilter rc(rz, c1, c2, 1e15, 1e-15, 1e3, 1e3, 0.35);
    rc.set_all(0);
    rc.set(kc::SplitFilter::LFA, 1.0);
    double tc = rz * c1 * c2 / (c1 + c2);
    rc.advance(tc, 0, 0);
    check_near(rc.v(kc::SplitFilter::LFA) - rc.v(kc::SplitFilter::ZA), std::exp(-1.0), 1e-6, "filter: Rz C1h C2h/(C1h + C2h) time constant");
    check_near(rc.v(kc::SplitFilter::LFB), 0.0, 1e-12, "filter: halves apart without eq");
    // vr and its integral against the committed state
    kc::SplitFilter a(f), b(f);
    a.set_all(0.35); b.set_all(0.35);
    a.begin(50e-6, 0);
    double v_mid = a.vr_at(2e-9);
    b.advance(2e-9, 50e-6, 0);
    check_near(v_mid, b.vr(), 1e-12, "filter: vr_at(tau) = vr after commit(tau)");
    // integral: trapezoid of many small steps
    double integ = 0, prev = a.vr_at(0);
    for (int k = 1; k <= 2000; ++k) { double v = a.vr_at(k * 1e-12); integ += 0.5 * (prev + v) * 1e-12; prev = v; }
    check_near(a.ivr_at(2e-9), integ, 1e-18, "filter: ivr_at = integral of vr_at");
}

void test_divider() {
    kc::Divider d(35e-12);
    d.start(16);
    check(d.next_phase() == 16, "divider: first edge at its start count");
    check(d.at_phase(17) == kc::Divider::EDGE, "divider: EDGE at the count");
    check(d.next_phase() == 18, "divider: en ends 2 VCO periods after the edge");
    check(d.at_phase(0) == kc::Divider::EN_OFF, "divider: EN_OFF");
    check(d.next_phase() == 20, "divider: divo falls 4 VCO periods after the edge");
    check(d.at_phase(0) == kc::Divider::FALL, "divider: FALL");
    check(d.next_phase() == 33, "divider: next edge m = 17 periods after the last (captured at the edge)");
    // w4 (the segmented quantizer's mode): en lasts 4 VCO periods, to divo's fall (EN_OFF first at the tie)
    check(d.at_phase(22, true) == kc::Divider::EDGE, "divider w4: EDGE at the count (m = 22, the SQ's largest)");
    check(d.next_phase() == 37, "divider w4: en ends 4 VCO periods after the edge, not 2");
    check(d.at_phase(0) == kc::Divider::EN_OFF, "divider w4: EN_OFF before FALL at the same count");
    check(d.next_phase() == 37 && d.at_phase(0) == kc::Divider::FALL, "divider w4: FALL at the same count");
    check(d.next_phase() == 55 && d.at_phase(10) == kc::Divider::EDGE && d.last_m() == 10,
          "divider: m = 22 then m = 10 (the SQ's range) taken unclamped");
    // a constant-frequency ring: edge times are k m / f
    const double f = 4.1e9;
    kc::Divider e(0);
    e.start(0);
    double t_last = 0;
    int edges = 0;
    for (int i = 0; i < 30; ++i) {
        double phi = e.next_phase();
        if (e.at_phase(16) == kc::Divider::EDGE) { t_last = phi / f; ++edges; }
    }
    check(edges == 10 && near(t_last, 9 * 16 / f, 1e-18), "divider: 10 edges 16 VCO periods apart");
}

void test_pfd() {
    kc::Pfd p(91e-12, 0);
    // divider 30 ps late: up from the ref edge, dn from the divider's, both reset 91 ps after the later
    p.ref_edge(0);
    check(p.up() && !p.dn(), "pfd: ref edge sets up");
    check(p.div_edge(30e-12), "pfd: both on schedules the reset");
    check_near(p.reset_time(), 121e-12, 1e-18, "pfd: up width = pe + t_rst = 121 ps");
    check_near(p.reset_time() - 30e-12, 91e-12, 1e-18, "pfd: dn width = t_rst = 91 ps");
    check(!p.ref_edge(100e-12) && p.up() && p.dn(), "pfd: an edge during the reset is lost");
    p.reset();
    check(!p.up() && !p.dn(), "pfd: reset clears both");
    // divider 50 ps early: dn first
    p.div_edge(1e-9);
    check(p.dn() && !p.up(), "pfd: divider edge first sets dn");
    p.ref_edge(1.05e-9);
    check_near(p.reset_time() - 1e-9, 141e-12, 1e-18, "pfd: dn width = |pe| + t_rst = 141 ps");
    // the skew from the fit: offset minus the pump's own mismatch over the overlap
    kc::Fit f = example();
    kc::Pump pump(f);
    kc::Pfd q(f, pump);
    check_near(q.skew(), (-0.33 - 91 * (100.4 - 100.2) / 100.2) * 1e-12, 1e-16, "pfd: skew = offset - t_rst (Idn - Iup)/Iup");
    check_near(q.skew(0.2), q.skew(), 1e-18, "pfd: one offset (no pfd_vc_v): one skew at every voltage");
    // the offset by filter voltage (pfd_vc_v): t_s(v) = offset(v) - t_rst (Idn(v) - Iup(v))/Iup(v), held at the ends
    {
        std::istringstream in(edited("pfd_offset_ps", "pfd_vc_v = 0.20 0.35 0.50\npfd_offset_ps = -3 -0.33 2"));
        kc::Fit g = kc::parse_fit(in, "T");
        check(g.pfd_vc_v.size() == 3 && near(g.pfd_offset_ps, -0.33, 1e-12), "fit: pfd_offset_ps by pfd_vc_v, 0.35 V's value kept");
        kc::Pump pg(g);
        kc::Pfd r(g, pg);
        check_near(r.skew(0.35), q.skew(), 1e-18, "pfd: skew at 0.35 V as with one offset");
        check_near(r.skew(0.20), (-3 - 91 * (98.9 - 101.5) / 101.5) * 1e-12, 1e-16, "pfd: skew at a table point (0.20 V)");
        check_near(r.skew(0.10), (-3 - 91 * (98.9 - 101.5) / 101.5) * 1e-12, 1e-16, "pfd: skew held below the points");
        check_near(r.skew(0.60), (2 - 91 * (101.3 - 97.8) / 97.8) * 1e-12, 1e-16, "pfd: skew held above the points");
        check(r.skew(0.30) < r.skew(0.35) && r.skew(0.30) > r.skew(0.20), "pfd: skew between the points");
        auto err = fit_error(edited("pfd_offset_ps", "pfd_vc_v = 0.20 0.35 0.50\npfd_offset_ps = -3 2"));
        check(err == "fit T: key 'pfd_offset_ps' has 2 values, expected 3", "fit: pfd_offset_ps against pfd_vc_v (" + err + ")");
    }
    check_near(pump.i_up(0.35), 100.2e-6, 1e-12, "pump: I_up at 0.35 V");
    check_near(pump.current(true, true, 0.35), (100.2 - 100.4) * 1e-6, 1e-12, "pump: both on: I_up - I_dn");
    check(pump.current(false, true, 0.35) < 0, "pump: dn sinks");
}

void test_dac() {
    kc::Fit f = example();
    const double tb = f.dac_pulse_ps * 1e-12, tvco = tb / 2;  // the bench's own pulse: its charges come back
    kc::Dac d(f, 0.0);
    check_near(d.charge(63, false, 16, 0.35, tvco) / 1e-15, 24.1, 1e-9, "dac: code 63 sources 24.1 fC at trim 16");
    check_near(d.charge(63, true, 16, 0.35, tvco) / 1e-15, 24.6, 1e-9, "dac: code 63 sinks 24.6 fC at trim 16");
    check_near(d.charge(63, false, 0, 0.35, tvco) / 1e-15, 24.1 * 0.851, 1e-9, "dac: trim 0 is 85.1%");
    check_near(d.charge(63, false, 31, 0.35, tvco) / 1e-15, 24.1 * 1.138, 1e-9, "dac: trim 31 is 113.8%");
    check_near(d.charge(63, false, 16, 0.35, 2 * tvco) / 1e-15, 48.2, 1e-9, "dac: charge scales with the VCO period");
    check_near(d.charge(0, false, 16, 0.35, tvco), 0.0, 1e-30, "dac: code 0 gives nothing");
    check_near(d.charge(63, false, 16, 0.5, tvco) / d.charge(63, false, 16, 0.35, tvco), 0.375 / 0.382, 1e-9,
               "dac: LSB against filter voltage");
    kc::Dac m(f, 0.05);
    check_near(m.charge(63, true, 16, 0.35, tvco) / 1e-15, 24.6 * 1.05, 1e-9, "dac: --dac-mismatch 0.05 multiplies by 1.05");
    check(m.current_into(10, true, 16, 0.35) < 0 && m.current_into(10, false, 16, 0.35) > 0, "dac: sgn = 1 sinks");
}

void test_gain_ratio() {
    // an ideal DAC: Q(c) = c Icp T_b / (2 x 63) exactly, pump 100 uA flat: g = 1 at trim 16 for any codes
    kc::Fit f = example();
    const double icp = 100e-6, tb = f.dac_pulse_ps * 1e-12;
    for (int c = 0; c < 64; ++c) f.dac_code_src_fc[c] = f.dac_code_snk_fc[c] = c * icp * tb / (2 * 63) / 1e-15;
    for (auto& x : f.cp_iup_ua) x = 100;
    for (auto& x : f.cp_idn_ua) x = 100;
    for (auto& x : f.dac_lsb_src_fc) x = 0.4;
    for (auto& x : f.dac_lsb_snk_fc) x = 0.4;
    kc::Pump p(f);
    kc::Dac d(f, 0.0), m(f, 0.05);
    std::array<long, 64> none{}, snk{}, src{};
    snk[20] = 7; src[45] = 3;
    check_near(kc::gain_ratio(d, p, none, none, 16, 0.35), 1.0, 1e-12, "g: ideal DAC, all codes: 1");
    check_near(kc::gain_ratio(d, p, snk, src, 16, 0.35), 1.0, 1e-12, "g: ideal DAC, the run's codes: 1");
    check_near(kc::gain_ratio(m, p, snk, src, 16, 0.35), 1.05, 1e-12, "g: 5% mismatch gives 1.05");
    check_near(kc::gain_ratio(d, p, snk, src, 31, 0.35), f.dac_trim_ratio[31], 1e-12, "g: trim 31 scales by its ratio");
    for (int c = 0; c < 64; ++c) f.dac_code_src_fc[c] *= 2;  // sourcing twice as strong: only src codes see it
    kc::Dac d2(f, 0.0);
    check_near(kc::gain_ratio(d2, p, none, src, 16, 0.35), 2.0, 1e-12, "g: sourcing codes alone see the source table");
    check_near(kc::gain_ratio(d2, p, snk, none, 16, 0.35), 1.0, 1e-12, "g: sinking codes alone see the sink table");
    // the low-spur configuration: the modulator's charge is the up current's at either sign. A pump of I_up 100,
    // I_dn 50 uA: plain, the sourcing codes' g is against I_dn (the ideal DAC's charge is 100 uA's: g = 2); with
    // ls against I_up (g = 1); the sinking codes' against I_up either way
    for (int c = 0; c < 64; ++c) f.dac_code_src_fc[c] /= 2;  // the ideal DAC again (d reads f's tables)
    for (auto& x : f.cp_idn_ua) x = 50;
    kc::Pump p2(f);
    check_near(kc::gain_ratio(d, p2, none, src, 16, 0.35), 2.0, 1e-12, "g: plain, sourcing codes against I_dn");
    check_near(kc::gain_ratio(d, p2, none, src, 16, 0.35, true), 1.0, 1e-12, "g: ls, sourcing codes against I_up");
    check_near(kc::gain_ratio(d, p2, snk, none, 16, 0.35, true), 1.0, 1e-12, "g: ls, sinking codes against I_up");
}

void test_comparator() {
    kc::Fit f = example();
    kc::Comparator c(f, 1);
    c.set_noise_mv(0);
    c.set_offset_mv(0);
    check(c.decide(1e-3, 0, false) && !c.decide(-1e-3, 0, false), "cmp: q = 1 when cala > calb");
    c.set_offset_mv(2);
    check(c.decide(-1e-3, 0, false) && !c.decide(-3e-3, 0, false), "cmp: +2 mV offset acts as added input");
    c.set_offset_mv(0);
    check_near(c.trim_v(10, true), 1.5e-3, 1e-12, "cmp: os 10, oss 1: +1.5 mV");
    check(c.decide(-1e-3, 10, true) && !c.decide(1e-3, 10, false), "cmp: trim sign by oss");
    kc::Fit g = f;
    g.cmp_polarity = -1;
    kc::Comparator n(g, 1);
    n.set_noise_mv(0);
    check(!n.decide(1e-3, 0, false) && n.decide(-1e-3, 0, false), "cmp: polarity -1 inverts");
    // noise: 0.3 mV rms at 0.3 mV input: P(q = 1) = Phi(1) = 0.841
    kc::Comparator z(f, 7);
    int ones = 0;
    for (int i = 0; i < 20000; ++i) ones += z.decide(0.3e-3, 0, false);
    check_near(ones / 20000.0, 0.8413, 0.01, "cmp: gaussian noise of cmp_noise_mv rms");
}

void test_linear() {
    kc::Fit f = example();
    // the docs' numbers: Icp 100 uA, Kvco 6.9 GHz/V, N 16.4: fc = Icp R Kvco / (2 pi N) with R = Rz/2 = 750 Ohm, 5.0 MHz
    kc::LinearLoop l(f, 100e-6, 6.9e9, 16.4, 250e6);
    double fc = l.bandwidth_hz();
    check_near(std::abs(l.open_loop(fc)), 1.0, 1e-6, "linear: |L| = 1 at the bandwidth");
    check_near(fc / 1e6, 100e-6 * 750 * 6.9e9 / (2 * M_PI * 16.4) / 1e6, 0.6, "linear: bandwidth near Icp R Kvco / (2 pi N) (5 MHz)");
    // the tap removed (Cc tiny): phase margin = atan(fc/fz) - atan(fc/fp) - 360 fc Td
    kc::LinearLoop t = l;
    t.cc = 1e-30;
    double fc2 = t.bandwidth_hz(), r = 750, c1 = 170e-12, c2 = 10.6e-12, cs = c1 * c2 / (c1 + c2);
    double pm = (std::atan(2 * M_PI * fc2 * r * c1) - std::atan(2 * M_PI * fc2 * r * cs)) * 180 / M_PI - 360 * fc2 * 2e-9;
    check_near(t.phase_margin_deg(), pm, 1e-6, "linear: phase margin = zero - pole - sampling delay");
    kc::LinearLoop h = t;
    h.kvco *= 2;
    check(h.bandwidth_hz() > 1.5 * fc2, "linear: twice Kvco, higher bandwidth");
}

int run_kcsim(const std::string& args, std::string& out, std::string& err) {
    // kcsim's stdout and stderr go to two scratch files made by mktemp (in $TMPDIR, /tmp when unset); a failed
    // mktemp exits 125 before kcsim runs, so the calling check fails
    std::string cmd = "o=$(mktemp) && e=$(mktemp) || exit 125; " + kcsim + " " + args +
                      " > \"$o\" 2> \"$e\"; rc=$?; cat \"$o\"; echo '@@'; cat \"$e\"; rm -f \"$o\" \"$e\"; exit $rc";
    FILE* p = popen(cmd.c_str(), "r");
    if (!p) return -1;
    std::string all;
    char buf[4096];
    size_t n;
    while ((n = fread(buf, 1, sizeof buf, p)) > 0) all.append(buf, n);
    int st = pclose(p);
    size_t at = all.find("@@\n");
    out = all.substr(0, at);
    err = at == std::string::npos ? "" : all.substr(at + 3);
    return WIFEXITED(st) ? WEXITSTATUS(st) : -1;
}

// the command line's help and refusals (model/README.md "Flags"): each refusal exits non-zero with nothing on
// stdout and names what it refused; the controls beside them (the same flags with a good value) run
void test_cli_refusals() {
    std::string out, err, tt = "--fit " + cases + "/fit_tt.txt";
    // --help and -h: every flag with a meaning, exit 0, the same text
    int rc = run_kcsim("--help", out, err);
    check(rc == 0 && err.empty(), "cli: --help exits 0, nothing on stderr (exit " + std::to_string(rc) + ", " + err + ")");
    {
        const char* flags[] = {"--fit", "--fcw", "--dac-mismatch", "--cal", "--cancel", "--modulator", "--time-us", "--seed",
                               "--cmp-offset-mv", "--cmp-noise-mv", "--v-start", "--reg", "--series", "--kick-us",
                               "--kick-mv", "--cmp-drift-us", "--cmp-drift-mv", "--ring-noise-db", "--word-at-us", "--word", "--step", "--band", "--trim", "--cycles", "--step-ps", "--dva-mv", "--v0",
                               "--quiet", "--noise", "--pn-csv", "--noise-keys", "--power-mw", "--noise-periods",
                               "--grid-seeds", "--grid-mismatch", "--grid-csv", "--help"};
        std::string missing;
        for (const char* f : flags) {
            // a flag's line: two spaces, the flag (then its value or a comma), then its meaning on the same line
            std::istringstream in(out);
            std::string line;
            bool found = false;
            while (std::getline(in, line)) {
                size_t at = line.find(std::string(f) + " ");
                if (line.rfind("  -", 0) == 0 && at != std::string::npos && at < 8 &&
                    line.find_first_not_of(' ', 22) != std::string::npos)
                    found = true;
            }
            if (!found) missing += std::string(" ") + f;
        }
        check(missing.empty(), "cli: --help lists every flag with a meaning (missing:" + missing + ")");
    }
    std::string help = out;
    rc = run_kcsim("-h", out, err);
    check(rc == 0 && out == help && !help.empty(), "cli: -h prints the same list as --help");
    rc = run_kcsim("--fcw 16.4 --hlep", out, err);
    check(rc == 2 && out.empty() && err.find("unknown flag '--hlep'") != std::string::npos, "cli: a misspelt --help is still an unknown flag");

    // --modulator: mash or sq, anything else refused; sq runs
    rc = run_kcsim(tt + " --fcw 16.4 --modulator sigma --time-us 2 --quiet", out, err);
    check(rc == 2 && out.empty() && err.find("--modulator takes mash or sq, not 'sigma'") != std::string::npos,
          "cli: --modulator sigma refused (" + err + ")");
    rc = run_kcsim(tt + " --fcw 16.4 --modulator sq --time-us 2 --quiet", out, err);
    check(rc == 0 && out.find("cfg_err = 0") != std::string::npos, "cli: --modulator sq runs");

    // --cmp-noise-mv below 0 refused; 0 runs
    rc = run_kcsim(tt + " --fcw 16.4 --cmp-noise-mv -0.5 --time-us 2 --quiet", out, err);
    check(rc == 2 && out.empty() && err.find("--cmp-noise-mv must not be negative") != std::string::npos,
          "cli: --cmp-noise-mv -0.5 refused (" + err + ")");
    rc = run_kcsim(tt + " --fcw 16.4 --cmp-noise-mv 0 --time-us 2 --quiet", out, err);
    check(rc == 0 && out.find("cfg_err = 0") != std::string::npos, "cli: --cmp-noise-mv 0 runs");

    // --reg against --fcw: 16.4 is NINT 16, FRAC 26214
    rc = run_kcsim(tt + " --fcw 16.4 --reg 1=25 --time-us 2 --quiet", out, err);
    check(rc == 2 && out.empty() && err.find("writes NINT = 25, but --fcw 16.4 gives NINT = 16") != std::string::npos,
          "cli: --reg 1=25 against --fcw 16.4 refused (" + err + ")");
    rc = run_kcsim(tt + " --fcw 16.4 --reg 0=26215 --time-us 2 --quiet", out, err);
    check(rc == 2 && out.empty() && err.find("writes FRAC = 26215, but --fcw 16.4 gives FRAC = 26214") != std::string::npos,
          "cli: --reg 0=26215 (one LSB off) against --fcw 16.4 refused (" + err + ")");
    rc = run_kcsim(tt + " --fcw 16.4 --reg 0=26214 --reg 1=16 --time-us 2 --quiet", out, err);
    check(rc == 0 && out.find("cfg_err = 0") != std::string::npos, "cli: --reg writes that agree with --fcw run (" + err + ")");

    // cfg_err from the logic (lol_bad = 0 in register 5: lolwin_lg 6, lol_bad 0, oslen_lg 8, dump_lg 4):
    // exit 3, no figures, the message names cfg_err; the control with lol_bad 4 (the reset value) runs
    rc = run_kcsim(tt + " --fcw 16.4 --reg 5=" + std::to_string(6 | 0 << 4 | 8 << 8 | 4 << 12) + " --time-us 5 --quiet", out, err);
    check(rc == 3 && out.empty() && err.find("the logic raised cfg_err") != std::string::npos,
          "cli: a run whose logic raises cfg_err exits 3 with no figures (exit " + std::to_string(rc) + ", " + err + ")");
    rc = run_kcsim(tt + " --fcw 16.4 --reg 5=" + std::to_string(6 | 4 << 4 | 8 << 8 | 4 << 12) + " --time-us 5 --quiet", out, err);
    check(rc == 0 && out.find("cfg_err = 0") != std::string::npos, "cli: the same register with lol_bad 4 runs (exit " + std::to_string(rc) + ")");

    // a step-subset fit (benches/model/fit.sh's "step": no comparator, trim-table or noise keys) serves --step --trim 16
    // and the loop bench's band search (a cold start with --cal off, no DAC mismatch): the band search prints the
    // same figures as on the whole fit; a cold start with the calibration on, with a DAC mismatch, or with --noise
    // on it is refused before any run
    {
        const char* drop[] = {"dac_trim_ratio", "cmp_offset_mv", "cmp_polarity", "cmp_delay_ps", "cmp_os_lsb_mv",
                              "cp_in_a2_hz", "cp_flicker_corner_hz", "dac_in_a2_hz", "dac_flicker_corner_hz", "cmp_noise_mv",
                              "ring_pn_dbc_hz_1mhz", "ring_flicker_corner_hz", "ring_f_noise_ghz", "ring_isf_rms", "ring_isf_dc"};
        std::ifstream in(cases + "/fit_tt.txt");
        std::string sub_path = "build/model/test_fit_tt_step.txt", line, text;  // beside the other tests' scratch files
        int dropped = 0;
        while (std::getline(in, line)) {
            bool keep = true;
            for (const char* k : drop)
                if (line.rfind(std::string(k) + " = ", 0) == 0) { keep = false; ++dropped; }
            if (keep) text += line + "\n";
            if (line.rfind("# corner ", 0) == 0) text += "# subset step\n";
        }
        check(dropped == 15, "cli: the step subset's test fit drops the 15 comparator, trim-table and noise keys (" +
                                 std::to_string(dropped) + ")");
        std::ofstream(sub_path) << text;
        std::string band = " --fcw 16.4 --cal off --time-us 20 --quiet", full_out, sub_out;
        rc = run_kcsim(tt + band, full_out, err);
        int rc2 = run_kcsim("--fit " + sub_path + band, sub_out, err);
        // the whole fit's figures less the three that read the trim table (trim_best, g_best, trim_err), which a
        // step subset does not print
        std::istringstream fin(full_out);
        std::string want;
        int left_out = 0;
        while (std::getline(fin, line)) {
            if (line.rfind("trim_best = ", 0) == 0 || line.rfind("g_best = ", 0) == 0 || line.rfind("trim_err = ", 0) == 0) {
                ++left_out; continue;
            }
            want += line + "\n";
        }
        check(rc == 0 && rc2 == 0 && left_out == 3 && sub_out == want && want.find("band = ") != std::string::npos &&
                  want.find("vc_lock_v = ") != std::string::npos,
              "cli: the band search on the step subset prints the whole fit's figures but the trim table's three (exit " +
                  std::to_string(rc2) + ", " + err + ")");
        const char* refused[] = {" --fcw 16.4 --cal on --time-us 2 --quiet", " --fcw 16.4 --cal off --dac-mismatch 0.05 --time-us 2 --quiet",
                                 " --fcw 16.4 --cal off --noise --time-us 2 --quiet", " --fcw 16.4 --cal off --cmp-offset-mv 1 --time-us 2 --quiet"};
        for (const char* a : refused) {
            rc = run_kcsim("--fit " + sub_path + a, out, err);
            check(rc == 2 && out.empty() && err.find("is the step subset") != std::string::npos,
                  std::string("cli: the step subset refused for") + a + " (exit " + std::to_string(rc) + ", " + err + ")");
        }
        std::remove(sub_path.c_str());
    }

    // a fit whose band cannot tune (band 7, where 16.4 locks at tt) is refused before any run, naming the band
    rc = run_kcsim("--fit " + cases + "/fit_tt_flat_b7.txt --fcw 16.4 --time-us 2 --quiet", out, err);
    check(rc == 2 && out.empty() && err.find("band 7 cannot tune") != std::string::npos,
          "cli: a fit with a flat band is refused, naming it (" + err + ")");

    // --noise: the noise keys are checked before any run and any figure. A fit without cp_in_a2_hz, a
    // noise-key file with a sign swapped, a missing and a garbled noise-key file: each exits 2 with nothing on
    // stdout, and within 2 s (the runs take several)
    auto quick_refusal = [&](const std::string& args, const std::string& want, const std::string& what) {
        auto t0 = std::chrono::steady_clock::now();
        int r = run_kcsim(args, out, err);
        double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
        check(r == 2 && out.empty() && err.find(want) != std::string::npos && s < 2.0,
              "cli: " + what + " (exit " + std::to_string(r) + ", " + std::to_string(out.size()) + " bytes out, " +
                  std::to_string(s) + " s, " + err + ")");
    };
    quick_refusal("--fit " + cases + "/fit_tt_no_cp_noise.txt --fcw 16.4 --noise --quiet", "missing key 'cp_in_a2_hz'",
                  "--noise on a fit without a noise key fails first, printing nothing");
    quick_refusal(tt + " --fcw 16.4 --noise-keys " + cases + "/noise_bad_sign.txt --quiet", "'ring_pn_dbc_hz_1mhz' must be negative",
                  "--noise-keys with a swapped sign fails first, printing nothing");
    quick_refusal(tt + " --fcw 16.4 --noise-keys " + cases + "/no_such_noise.txt --quiet", "cannot read",
                  "--noise-keys naming a missing file fails first, printing nothing");
    quick_refusal(tt + " --fcw 16.4 --noise-keys " + cases + "/noise_garbled.txt --quiet", "no '='",
                  "--noise-keys naming a garbled file fails first, printing nothing");
    quick_refusal(tt + " --step --fcw 16.39999 --band 7 --cycles 31 --noise --quiet", "--noise needs a cold start",
                  "--noise with --step fails first, printing nothing");

    // a word change while running (--word-at-us T --word X): both or neither, T inside the run, X in 12.8..19.2,
    // a cold start without --noise; each refusal exits 2 before any run, printing nothing
    quick_refusal(tt + " --fcw 16.4 --word-at-us 20 --time-us 60 --quiet", "--word-at-us needs --word",
                  "--word-at-us without --word refused");
    quick_refusal(tt + " --fcw 16.4 --word 18.2 --time-us 60 --quiet", "--word needs --word-at-us",
                  "--word without --word-at-us refused");
    quick_refusal(tt + " --fcw 16.4 --word-at-us 0 --word 18.2 --time-us 60 --quiet", "--word-at-us must lie in (0, --time-us)",
                  "--word-at-us 0 refused");
    quick_refusal(tt + " --fcw 16.4 --word-at-us 60 --word 18.2 --time-us 60 --quiet", "--word-at-us must lie in (0, --time-us)",
                  "--word-at-us at the run's end refused");
    quick_refusal(tt + " --fcw 16.4 --word-at-us 45 --word 18.2 --time-us 40 --quiet", "--word-at-us must lie in (0, --time-us)",
                  "--word-at-us beyond the run refused");
    quick_refusal(tt + " --fcw 16.4 --word-at-us -3 --word 18.2 --time-us 60 --quiet", "--word-at-us must lie in (0, --time-us)",
                  "--word-at-us below 0 refused");
    quick_refusal(tt + " --fcw 16.4 --word-at-us 20 --word 19.5 --time-us 60 --quiet", "--word 19.5 is outside 12.8..19.2",
                  "--word 19.5 (out of range) refused");
    quick_refusal(tt + " --fcw 16.4 --word-at-us 20 --word 12.7 --time-us 60 --quiet", "--word 12.7 is outside 12.8..19.2",
                  "--word 12.7 (out of range) refused");
    quick_refusal(tt + " --step --fcw 16.39999 --band 7 --cycles 31 --word-at-us 0.05 --word 18.2 --quiet",
                  "--word needs a cold start, not --step", "--word with --step refused");
    quick_refusal(tt + " --fcw 16.4 --word-at-us 20 --word 18.2 --time-us 60 --noise --quiet", "--word is not taken with --noise",
                  "--word with --noise refused");
}

// one figure "name = value" from kcsim's stdout (NaN when missing)
double figure(const std::string& out, const std::string& name) {
    std::istringstream in(out);
    std::string line;
    while (std::getline(in, line))
        if (line.rfind(name + " = ", 0) == 0) return std::strtod(line.c_str() + name.size() + 3, nullptr);
    return std::nan("");
}

// A word change while running: 16.4 -> 18.2 at 20 us on the tt fit relocks (lock = 1 at the end, lol = 0, the
// band printed and moved up, relock_us finite and below 40 us, the divider domain's word 18.2); the model's E
// follows the word the divider uses: the DAC code stays within 1.5 LSB of 63 E while locked in the last quarter
// (with E tracked at the old word it would drift by 1.8 VCO periods a period)
void test_word_change_run() {
    std::string out, err, csv = "build/model/test_word.csv";
    int rc = run_kcsim("--fit " + cases + "/fit_tt.txt --fcw 16.4 --word-at-us 20 --word 18.2 --time-us 60 --quiet --series " + csv,
                       out, err);
    check(rc == 0, "word: --fcw 16.4 --word-at-us 20 --word 18.2 --time-us 60 runs (exit " + std::to_string(rc) + ", " + err + ")");
    const double relock = figure(out, "relock_us"), relock_lock = figure(out, "relock_lock_us");
    const double bb = figure(out, "band_before_change"), ba = figure(out, "band_after_change");
    check(figure(out, "lock") == 1 && figure(out, "lol") == 0 && figure(out, "cfg_err") == 0,
          "word: locked at the end, lol 0, cfg_err 0 after 16.4 -> 18.2");
    check(figure(out, "word_change_us") == 20 && near(figure(out, "word_new"), 18.2, 1e-4), "word: word_change_us 20, word_new 18.2");
    check(std::isfinite(relock) && relock > 0 && relock < 40, "word: relock_us finite and below 40 (" + std::to_string(relock) + ")");
    check(std::isfinite(relock_lock) && relock_lock > 0 && relock_lock <= relock + 1e-9,
          "word: relock_lock_us finite, not after relock_us (" + std::to_string(relock_lock) + ")");
    check(std::isfinite(ba) && std::isfinite(bb) && ba > bb && figure(out, "band") == ba,
          "word: the band printed after the change, above the one before (" + std::to_string(bb) + " -> " + std::to_string(ba) + ")");
    check(figure(out, "word_in_effect_nint") == 18 && figure(out, "word_in_effect_frac") == 13107,
          "word: the divider domain's word register holds 18.2 at the end");
    check(figure(out, "lock_time_us") > 20, "word: lock_time_us still from pll_en (after the change)");
    std::istringstream in(slurp(csv));
    std::string line;
    std::getline(in, line);
    std::vector<std::array<double, 3>> rows;  // E, code, lock
    while (std::getline(in, line)) {
        std::vector<std::string> c;
        std::stringstream ls(line);
        std::string cell;
        while (std::getline(ls, cell, ',')) c.push_back(cell);
        if (c.size() < 15) continue;
        rows.push_back({std::strtod(c[3].c_str(), nullptr), std::strtod(c[4].c_str(), nullptr), std::strtod(c[14].c_str(), nullptr)});
    }
    double worst = 0;
    size_t used = 0;
    for (size_t k = rows.size() * 3 / 4; k < rows.size(); ++k)
        if (rows[k][2] == 1 && std::isfinite(rows[k][0])) { worst = std::max(worst, std::fabs(rows[k][1] - 63 * rows[k][0])); ++used; }
    check(used > 1000 && worst <= 1.5, "word: the DAC code within 1.5 LSB of 63 E after the change (worst " + std::to_string(worst) +
                                           " over " + std::to_string(used) + " periods)");
}

// the comparator's offset moved while running (--cmp-drift-us/--cmp-drift-mv, docs/calibration.md "The offset trim
// over temperature"): with the background re-trim (os_refresh, on from reset) the offset code follows the move by
// about move / step codes against it; with os_refresh off (register 6 without bit 12) it stays where it was
void test_osdrift_run() {
    std::string out, err, ss = "--fit " + cases + "/fit_ss.txt --fcw 16.4 --dac-mismatch 0.05 --quiet --cmp-offset-mv 4";
    int rc = run_kcsim(ss + " --time-us 40 --cmp-drift-us 20", out, err);
    check(rc == 2 && out.empty() && err.find("--cmp-drift-us needs --cmp-drift-mv") != std::string::npos,
          "osdrift: --cmp-drift-us alone is refused (" + err + ")");
    rc = run_kcsim(ss + " --time-us 40 --cmp-drift-mv 1", out, err);
    check(rc == 2 && out.empty() && err.find("--cmp-drift-mv needs --cmp-drift-us") != std::string::npos,
          "osdrift: --cmp-drift-mv alone is refused (" + err + ")");
    rc = run_kcsim(ss + " --time-us 40 --cmp-drift-us 50 --cmp-drift-mv 1", out, err);
    check(rc == 2 && out.empty() && err.find("must lie in (0, --time-us)") != std::string::npos,
          "osdrift: a drift after the run's end is refused (" + err + ")");
    // the step at ss (the fit's cmp_os_lsb_mv 0.316 mV): 2 mV is 6.3 codes; a factor of 2 or a sign would show.
    // Within 2 codes: each end code is a re-trim's rounded mean under the comparator's noise (+-1 code each); run
    // here over seeds 1..8 (2026-12-21) the difference was -8 -6 -7 -7 -7 -6 -7 -6 codes with the bias vote of the
    // issue "A sign-off that fits its time" and -7 -6 -6 -7 -7 -6 -7 -6 before it (the tolerance was 1.5, which
    // seed 1's -8 missed after the vote's one more period moved the noise sequence); 2 still fails a factor of 2
    // either way (-12.7, -3.2) and a sign
    const double lsb = 0.316129;
    rc = run_kcsim(ss + " --time-us 300", out, err);
    check(rc == 0, "osdrift: control run (" + err + ")");
    const double os0 = figure(out, "os");
    rc = run_kcsim(ss + " --time-us 300 --cmp-drift-us 20 --cmp-drift-mv 2", out, err);
    check(rc == 0, "osdrift: +2 mV at 20 us runs (" + err + ")");
    const double os1 = figure(out, "os");
    check(std::fabs((os1 - os0) - (-2 / lsb)) <= 2.0, "osdrift: the re-trim moves the code by -2 mV / step = " +
                                                         std::to_string(-2 / lsb) + " (got " + std::to_string(os1 - os0) + ")");
    check(figure(out, "lock") == 1 && figure(out, "cal_done") == 1 && figure(out, "cal_error_pct") < 2,
          "osdrift: locked, calibrated and within 2% at the end after the move");
    // os_refresh off: register 6 at its reset word less bit 12 (0x62B7)
    rc = run_kcsim(ss + " --time-us 300 --reg 6=25271", out, err);
    const double off0 = figure(out, "os");
    rc = run_kcsim(ss + " --time-us 300 --cmp-drift-us 20 --cmp-drift-mv 2 --reg 6=25271", out, err);
    check(rc == 0 && figure(out, "os") == off0, "osdrift: with os_refresh off the code stays (" + std::to_string(figure(out, "os")) +
                                                   " against " + std::to_string(off0) + " with no move)");
}

// the ring's noise raised (--ring-noise-db) in the whole estimate gives what the plain run's margin figures say from
// its budget (jitter_ring3db_ps, cancel_ring3db_db: noise.h ring_scaled): the two routes agree to the digits printed
void test_ring_noise_db() {
    std::string out0, out3, err;
    const std::string a = "--fit " + cases + "/fit_ss.txt --fcw 16.4 --dac-mismatch 0.05 --cal on --time-us 40 --noise --quiet";
    int rc = run_kcsim(a, out0, err);
    check(rc == 0, "ring noise db: the plain noise run (" + err + ")");
    rc = run_kcsim(a + " --ring-noise-db 3", out3, err);
    check(rc == 0, "ring noise db: the run with the ring raised by 3 dB (" + err + ")");
    check(std::fabs(figure(out3, "jitter_ps") - figure(out0, "jitter_ring3db_ps")) <= 1e-4 &&
              std::fabs(figure(out3, "cancel_gain_db") - figure(out0, "cancel_ring3db_db")) <= 1e-3,
          "ring noise db: --ring-noise-db 3 gives jitter_ring3db_ps and cancel_ring3db_db");
    check(std::fabs(figure(out3, "jitter_ring_ps") / figure(out0, "jitter_ring_ps") - std::sqrt(std::pow(10.0, 0.3))) <= 2e-3,
          "ring noise db: the ring's own jitter rises by sqrt(10^0.3)");
    const double m = figure(out0, "ring_noise_margin_6db_db");
    check(std::isfinite(m) && m > 3, "ring noise db: a 6 dB margin beyond +3 dB at ss on the committed fit (" + std::to_string(m) + ")");
}

void test_cli() {
    std::string out, err, fit = "--fit " + cases + "/fit_example.txt";
    int rc = run_kcsim("--fit " + cases + "/no_such_fit.txt --fcw 16.4", out, err);
    check(rc == 2 && out.empty() && err.find("cannot open") != std::string::npos, "cli: missing fit fails plainly (" + err + ")");
    rc = run_kcsim(fit + " --fcw 19.5", out, err);
    check(rc == 2 && out.empty() && err.find("outside 12.8..19.2") != std::string::npos, "cli: word outside 12.8..19.2 (" + err + ")");
    rc = run_kcsim(fit + " --fcw 16.4 --frob 1", out, err);
    check(rc == 2 && out.empty() && err.find("unknown flag '--frob'") != std::string::npos, "cli: unknown flag (" + err + ")");
    rc = run_kcsim(fit + " --fcw 16.4 --dac-mismatch 0.0x5", out, err);
    check(rc == 2 && out.empty() && err.find("'0.0x5' is not a number") != std::string::npos, "cli: malformed number (" + err + ")");
    rc = run_kcsim(fit + " --fcw 16.4 --cal maybe", out, err);
    check(rc == 2 && out.empty() && err.find("expected on or off") != std::string::npos, "cli: on/off flag (" + err + ")");
    std::ofstream("build/model/garbled_fit.txt") << edited("lf_c2_pf", "lf_c2_pf = five");
    rc = run_kcsim("--fit build/model/garbled_fit.txt --fcw 16.4", out, err);
    check(rc == 2 && out.empty() && err.find("'five' is not a number") != std::string::npos, "cli: garbled fit (" + err + ")");
    test_cli_refusals();
    rc = run_kcsim(fit + " --step --fcw 16.39999 --band 11 --cycles 31 --quiet --series build/model/test_step.csv", out, err);
    check(rc == 0 && out.find("bandwidth_mhz = ") != std::string::npos, "cli: step mode runs and prints figures");
    {
        std::istringstream in(slurp("build/model/test_step.csv"));
        std::string line, head;
        std::getline(in, head);
        int rows = 0;
        std::string row3;
        while (std::getline(in, line)) { if (rows == 3) row3 = line; ++rows; }
        check(head == "k,t_ref_ns,pe_ps,E,vc_v" && rows == 31, "cli: step series header and --cycles rows (" + head + ", " + std::to_string(rows) + ")");
        check(row3.rfind("3,", 0) == 0 && row3.find(",0.00000000,") != std::string::npos, "cli: step series row 3 is R3 with E = 0");
    }
}

void test_loop() {
    kc::Fit f = example();
    // step mode, as the transistor loop bench: the reference meets R0..R2 (no phase error), R3 20 ps late,
    // then locked: after 200 cycles the phase follows the modulator's pattern E Tvco within a few ps
    kc::RunConfig c;
    c.step = true; c.band = 11; c.fcw = 16.39999; c.cycles = 200;
    kc::Result r = kc::run_case(f, c);
    check(r.ok && r.s.size() == 200, "loop: step mode gives 200 reference cycles");
    if (!r.ok) return;
    const double tvco = 1 / (16.39999 * 250e6);
    check(near(r.s.E[3], 0.0, 1e-12) && near(r.s.E[0], 3 * 26214 / 65536.0, 1e-12), "loop: E anchored at R3 = 0, R0 = 3x");
    check(std::fabs(r.s.pe[0]) < 0.5e-12 && std::fabs(r.s.pe[2]) < 0.5e-12, "loop: the reference meets R0 and R2");
    check(std::fabs(r.s.pe[3] - 20e-12) < 0.5e-12, "loop: R3 20 ps late (the step)");
    double worst = 0;
    for (size_t k = 150; k < 200; ++k) worst = std::max(worst, std::fabs(r.s.pe[k] - r.s.E[k] * tvco - r.fig.pe_mean_ps * 1e-12));
    check(worst < 5e-12, "loop: settled phase = modulator pattern + static offset (within 5 ps)");
    double qp = 0, qe = 0;
    for (size_t k = 150; k < 200; ++k) { qp += std::fabs(r.s.q_pump[k]); qe += std::fabs(r.s.q_pump[k] + r.s.q_dac[k]); }
    check(qe < 0.1 * qp, "loop: the DAC cancels over 90% of the pump's charge");
    c.cancel = false;
    kc::Result o = kc::run_case(f, c);
    double qo = 0;
    for (size_t k = 150; k < 200; ++k) qo += std::fabs(o.s.q_pump[k] + o.s.q_dac[k]);
    check(o.ok && qo > 5 * qe, "loop: cancellation off leaves the pump's charge");
    // cold start at 16.4: band 11 of the fixture, locked
    kc::RunConfig cs;
    cs.fcw = 16.4; cs.time_us = 20;
    kc::Result s = kc::run_case(f, cs);
    check(s.ok && s.fig.band == 11 && s.fig.lock, "loop: cold start at 16.4 locks in band 11");
    check(s.ok && near(s.fig.vc_lock_v, 0.35, 0.01), "loop: lock voltage near 0.35 V");
    // calibration from +5% mismatch: the trim comes down from 16 to within a step of the model's best
    kc::RunConfig cm;
    cm.fcw = 16.4; cm.time_us = 40; cm.dac_mismatch = 0.05;
    kc::Result g = kc::run_case(f, cm);
    check(g.ok && g.fig.cal_done && g.fig.trim < 16 && std::abs(g.fig.trim - g.fig.trim_best) <= 1,
          "loop: calibration from +5% brings the trim down to within one step of the best");
    check(g.ok && g.fig.cal_error_pct < 2 && g.fig.lock_time_us < 40, "loop: within 2%, lock_time inside the run");
    cm.dac_mismatch = -0.05;
    kc::Result h = kc::run_case(f, cm);
    check(h.ok && h.fig.trim > 16 && std::abs(h.fig.trim - h.fig.trim_best) <= 1, "loop: calibration from -5% raises the trim");
    // cal_fail: 40% beyond the trim's reach
    cm.dac_mismatch = 0.40; cm.time_us = 80;
    kc::Result cf = kc::run_case(f, cm);
    check(cf.ok && cf.fig.cal_fail && cf.fig.trim == 0 && cf.fig.lock_time_us == 1e9, "loop: --dac-mismatch 0.40 raises cal_fail");
    // the bit map: a word out of range written through the registers sets cfg_err (dout[36]), no lock
    kc::RunConfig ce;
    ce.fcw = 16.4; ce.time_us = 5; ce.regs = {{1, 25}};
    kc::Result e = kc::run_case(f, ce);
    check(e.ok && e.fig.cfg_err && !e.fig.lock && e.fig.state == 0, "loop: NINT = 25 by register: cfg_err, idle");
    // loss of lock and recovery: a 100 mV step on the filter at 25 us
    kc::RunConfig k;
    k.fcw = 16.4; k.time_us = 40; k.kick_us = 25; k.kick_v = 0.1;
    kc::Result kr = kc::run_case(f, k);
    check(kr.ok && kr.fig.lol && kr.fig.lock && kr.fig.band == 11, "loop: a 100 mV kick loses lock (lol) and relocks");
}

// The low-spur configuration (CTRL bit 7, RunConfig::ls): the pump's dn current on while the PFD's dn is set OR
// while the DAC's en is high. A cold start at 16.4 on the fixture (MASH 1-1, calibration off so that the trim stays
// at 16) locks with the phase error's mean near W I_dn / I_up - tr + t_s (W = en's 2 VCO periods, tr the PFD's reset
// overlap, t_s its timing skew; the pump's currents at the lock voltage): about +440 ps on this fixture, where the
// plain loop's is its static offset of a few ps. A stretch of the wrong leg (up held for en) would settle near
// -(W - tr), a stretch of 4 VCO periods near +930 ps: the tolerance (10 ps) tells each.
void test_lowspur_loop() {
    kc::Fit f = example();
    kc::Pump pump(f);
    kc::Pfd pfd(f, pump);
    kc::RunConfig c;
    c.fcw = 16.4; c.time_us = 20; c.cal = false;
    kc::Result off = kc::run_case(f, c);
    c.ls = true;
    kc::Result on = kc::run_case(f, c);
    check(off.ok && on.ok && off.fig.lock && on.fig.lock, "lowspur: the cold start locks with ls off and on");
    if (!(off.ok && on.ok)) return;
    check(!off.fig.ls && on.fig.ls, "lowspur: the logic's ls (dout[59]) follows CTRL bit 7");
    const double tvco = 1 / (16.4 * 250e6), v = on.fig.vc_lock_v;
    const double want = 2 * tvco * pump.i_dn(v) / pump.i_up(v) - pfd.t_rst() + pfd.skew(v);
    check_near(on.fig.pe_mean_ps * 1e-12, want, 10e-12, "lowspur: the mean phase error W I_dn/I_up - tr + t_s");
    check(on.fig.pe_mean_ps > 300, "lowspur: the phase error positive (the dn leg stretched, not up)");
    check_near(off.fig.pe_mean_ps * 1e-12, f.pfd_offset_ps * 1e-12, 5e-12, "lowspur: ls off keeps the plain static offset");
    // with ls every edge's phase error is positive: no edge crosses the pump's kink
    size_t n = on.s.size(), neg = 0, cnt = 0;
    for (size_t k = n - n / 4; k < n; ++k) if (!std::isnan(on.s.pe[k])) { ++cnt; if (on.s.pe[k] <= 0) ++neg; }
    check(cnt > 1000 && neg == 0, "lowspur: no locked edge at pe <= 0 (" + std::to_string(neg) + " of " + std::to_string(cnt) + ")");
    // the pump's charge a period: the dn leg's W I_dn every period, so the mean |q_pump| is near I_dn W against
    // the plain loop's few fC
    double qon = 0;
    for (size_t k = n - n / 4; k < n; ++k) qon += on.s.q_pump[k];
    check(std::fabs(qon) < 0.05 * (n / 4) * pump.i_dn(v) * 2 * tvco, "lowspur: the pump's mean charge still near zero (the loop holds it)");
    // each period's pump charge is its own up and held dn pulses: I_up (pe - t_s + tr) - I_dn W within 2 fC, in the
    // MASH (W = 2 Tvco) and the quantizer (W = 4 Tvco: its pulses end up to 2.4 ns after the reference edge at 16.4,
    // past ref's fall; the series' period then ends 3.5 ns after it: a period cut at the fall would be off by tens of fC)
    c.sq = true;
    kc::Result sq = kc::run_case(f, c);
    check(sq.ok && sq.fig.lock && sq.fig.ls && sq.fig.w4, "lowspur: the quantizer in ls locks at 16.4");
    for (const kc::Result* r : {&on, &sq}) {
        if (!r->ok) continue;
        const double w = (r == &sq ? 4 : 2) * tvco;
        size_t m = r->s.size(), bad = 0, cnt2 = 0;
        double worst = 0;
        for (size_t k = m - m / 4; k < m; ++k) {
            const double pe = r->s.pe[k];
            if (std::isnan(pe)) continue;
            const double vk = r->s.vc[k];
            const double want_q = pump.i_up(vk) * (pe - pfd.skew(vk) + pfd.t_rst()) - pump.i_dn(vk) * w;
            const double d = std::fabs(r->s.q_pump[k] - want_q);
            worst = std::max(worst, d);
            ++cnt2;
            if (d > 2e-15) ++bad;
        }
        check(cnt2 > 1000 && bad == 0, std::string("lowspur: each period's pump charge I_up (pe - t_s + tr) - I_dn W (") +
              (r == &sq ? "quantizer" : "MASH") + "; worst " + std::to_string(worst * 1e15) + " fC, " + std::to_string(bad) + " over 2 fC)");
    }
}

// With ls the gain ratio g is the run's own (model/loop.cpp, where g is made; docs/failures/ls-g-truth-at-vc.md): over
// the locked periods of the last quarter, minus the slope of q_dac on E over the slope of q_pump on E. Computed here
// again from the run's series, independently: the mean g there must be that ratio (a sign slip gives about -1, a
// ratio upside down 1/g); and after the calibration from a 5% preset it must be within 2% of 1.
void test_lowspur_gain_truth() {
    kc::Fit f = example();
    kc::RunConfig c;
    c.fcw = 16.4; c.time_us = 40; c.cal = true; c.dac_mismatch = 0.05; c.ls = true;
    kc::Result r = kc::run_case(f, c);
    check(r.ok && r.fig.lock && r.fig.cal_done, "lowspur g: the cold start locks and calibrates");
    if (!r.ok) return;
    const auto& s = r.s;
    const size_t n = s.t_ref.size(), q0 = n - std::max<size_t>(1, n / 4);
    double se = 0, see = 0, sp = 0, sep = 0, sd = 0, sed = 0, sg = 0;
    long m = 0;
    for (size_t k = q0; k < n; ++k)
        if (s.lock[k] && std::isfinite(s.E[k]) && k < s.q_pump.size()) {
            const double e = s.E[k];
            se += e; see += e * e; sp += s.q_pump[k]; sep += e * s.q_pump[k]; sd += s.q_dac[k]; sed += e * s.q_dac[k];
            sg += s.g[k]; ++m;
        }
    check(m > 1000, "lowspur g: locked periods in the last quarter");
    if (m <= 1000) return;
    const double var = see - se * se / m, ratio = -((sed - se * sd / m) / var) / ((sep - se * sp / m) / var);
    check_near(sg / m, ratio, 1e-9, "lowspur g: the mean g is the run's own DAC/pump charge ratio for E");
    check_near(sg / m, 1.0, 0.02, "lowspur g: calibrated within 2%");
}

// The logic bench's independent figures (model/benchfig.h), on hand-made inputs with known answers
void test_benchfig() {
    namespace bf = kc::benchfig;
    // frequency from phase: 41000 cycles in 10 us is 4.1 GHz; no time, no figure
    check_near(bf::mean_freq_hz(1e-6, 100, 11e-6, 41100), 4.1e9, 1e-3, "benchfig: 41000 cycles in 10 us = 4.1 GHz");
    check(std::isnan(bf::mean_freq_hz(2e-6, 0, 2e-6, 5)), "benchfig: mean_freq_hz of no time is NaN");
    // the lock detector's rule: rises every 4 ns, falls 2 ns later; period k is (4k - 2, 4k + 2] ns
    const double T = 4e-9;
    std::vector<double> rise;
    for (int k = 0; k < 8; ++k) rise.push_back(k * T);
    // period 0: one fall at 1.0 ns (high half); 1: one at 3.0 ns (low half: before rise 1 at 4 ns); 2: two,
    // at 8.5 and 9.5; 3: none; 4: one at 16.0 (on the rise: high); 5: one at 21.0 (high); 6: one at 24.5
    // (high); 7: one at 27.0 (period 7 is 26..30, its high half 28..30: low)
    std::vector<double> fall = {1.0e-9, 3.0e-9, 8.5e-9, 9.5e-9, 16.0e-9, 21.0e-9, 24.5e-9, 27.0e-9};
    std::vector<char> g0 = bf::good_periods(rise, fall, T, 0);
    std::vector<char> want0 = {1, 0, 0, 0, 1, 1, 1, 0};
    check(g0 == want0, "benchfig: good periods (one fall, in the high half; ph_lag 0)");
    // ph_lag 1: the flag of the fall before the period's last: period 4's is 9.5 (high) -> good; 5's is 16.0
    // (high) -> good; 1 and 7 have their own fall low but the one before high: the lagged flag decides -> good
    std::vector<char> g1 = bf::good_periods(rise, fall, T, 1);
    std::vector<char> want1 = {0, 1, 0, 0, 1, 1, 1, 1};
    check(g1 == want1, "benchfig: good periods with kc_divmon's one-edge lag of the phase flag");
    // with ls: period k is (4k - 4, 4k] ns and the flag is ref's level at the divo RISE of the flagged cycle.
    // Rises (divo) 4 VCO periods (1 ns here) before each fall: period 1 (0, 4]: falls 1.0, 3.0 -> two: bad;
    // 2 (4, 8]: none: bad; 3 (8, 12]: 8.5, 9.5: bad; 4 (12, 16]: 16.0 (its rise 15.0: ref low, 14..16) -> ph_lag 0
    // bad; 5 (16, 20]: none; 6 (20, 24]: 21.0 (rise 20.0: high) good; 7 (24, 28]: 24.5 (rise 23.5: low), 27.0 two:
    // bad. ph_lag 0: {0, 0, 0, 0, 0, 0, 1, 0}. The plain rule on the same edges marks 4 and 5 good, not 6's.
    std::vector<double> drise;
    for (double tf : fall) drise.push_back(tf - 1e-9);
    std::vector<char> gl = bf::good_periods_ls(rise, fall, drise, T, 0);
    std::vector<char> wantl = {0, 0, 0, 0, 0, 0, 1, 0};
    check(gl == wantl, "benchfig: good periods with ls (windows between rises, the flag at divo's rise)");
    // the fall in the reference's low half (6..8 ns) in both: period 2 of a second set, fall 6.5; its rise at 6.2
    // (low) -> bad with ls; at 4.5 instead (high, 4..6) -> good: the flag is the rise's, not the fall's
    std::vector<double> f2 = {6.5e-9}, r2a = {6.2e-9}, r2b = {4.5e-9};
    check(bf::good_periods_ls(rise, f2, r2a, T, 0)[2] == 0 && bf::good_periods_ls(rise, f2, r2b, T, 0)[2] == 1,
          "benchfig: with ls the flag is ref's level at divo's rise");
    check(bf::run_ending(g0, 6, 0) == 3 && bf::run_ending(g0, 6, 5) == 2 && bf::run_ending(g0, 7, 0) == 0 &&
          bf::run_ending(g0, 9, 0) == 0 && bf::run_ending(g0, -1, 0) == 0, "benchfig: run_ending (from k_first, bad end, out of range)");
    // requantizer: errors +0.25, -0.75, +0.5 -> bias 0, max 0.75; a +0.3 offset -> +0.3 (its sign), an edge
    // not used (err 5) left out; -0.4 each -> -0.4 (a floor without dither)
    std::vector<double> e = {10 / 63.0, 20 / 63.0, -5 / 63.0};
    std::vector<int> code = {10, 20, -5};
    std::vector<double> off = {0.25, -0.75, 0.5};
    for (int i = 0; i < 3; ++i) e[i] -= off[i] / 63.0;
    kc::benchfig::RqStat r = bf::requant_stat(code, e, {1, 1, 1});
    check_near(r.bias_lsb, 0.0, 1e-12, "benchfig: requant bias of +0.25, -0.75, +0.5 is 0");
    check_near(r.err_max_lsb, 0.75, 1e-12, "benchfig: requant max |err| 0.75");
    std::vector<double> e2 = {(12 - 0.3) / 63.0, (-7 - 0.3) / 63.0, 0.0};
    r = bf::requant_stat({12, -7, 5}, e2, {1, 1, 0});
    check(r.n == 2 && near(r.bias_lsb, 0.3, 1e-12) && near(r.err_max_lsb, 0.3, 1e-12), "benchfig: requant bias +0.3, the unused edge left out");
    r = bf::requant_stat({3, -2}, {3.4 / 63, -1.6 / 63}, {1, 1});
    check_near(r.bias_lsb, -0.4, 1e-12, "benchfig: requant bias -0.4 (floor without dither)");
    // band rule: f_b = F0 + b (units), target 64, window 64, so that band b's count is F0 + b exactly
    auto bands = [](double f0) { std::vector<double> f; for (int b = 0; b < 16; ++b) f.push_back(f0 + b); return f; };
    kc::benchfig::BandFit b1 = bf::band_rule(bands(56.4), 64, 64);  // 7: 63.4 (0.6 below), 8: 64.4 (0.4 above)
    check(b1.band == 8 && near(b1.margin, 0.2, 1e-9), "benchfig: band rule takes the closer neighbour above (8), margin 0.2");
    kc::benchfig::BandFit b2 = bf::band_rule(bands(56.6), 64, 64);  // 7: 63.6 (0.4 below), 8: 64.6 (0.6 above)
    check(b2.band == 7 && near(b2.margin, 0.2, 1e-9), "benchfig: band rule takes the closer neighbour below (7)");
    check(bf::band_rule(bands(56.5), 64, 64).band == 7, "benchfig: band rule, a tie goes to the lower band");
    check(bf::band_rule(bands(61.2), 64, 64).band == 3 && bf::band_rule(bands(61.6), 64, 64).band == 2,
          "benchfig: band rule's binary search below 8 (2 and 3)");
    check(bf::band_rule(bands(64), 64, 64).band == 0 && bf::band_rule(bands(64.5), 64, 64).band == 0,
          "benchfig: band 0 at the count (passes, the closer), and when no trial passes");
    check(bf::band_rule(bands(30), 64, 64).band == 15, "benchfig: band 15 when every trial passes");
    // the same rule with a non-uniform table and a 128-period window: the counts scale with the window
    std::vector<double> f3 = {3.0, 3.1, 3.2, 3.3, 3.4, 3.5, 3.6, 3.7, 3.8, 3.9, 4.0, 4.1, 4.2, 4.3, 4.4, 4.5};
    check(bf::band_rule(f3, 4.11, 128).band == 11 && bf::band_rule(f3, 4.19, 128).band == 12,
          "benchfig: band rule at 4.11 and 4.19 GHz on a 0.1 GHz a band table (11, 12)");
}

// The bench figures of a whole cold start (the fixture at 16.4, band 11): the known answers are the design's
void test_loop_bench_figures() {
    kc::Fit f = example();
    kc::RunConfig c;
    c.fcw = 16.4; c.time_us = 40; c.dac_mismatch = 0.05;
    kc::Result r = kc::run_case(f, c);
    check(r.ok, "loop bench figures: the run");
    if (!r.ok) return;
    check(std::fabs(r.fig.fout_err_ppm) < 1 && near(r.fig.fout_ghz, 4.1, 1e-5), "loop bench figures: fout 4.1 GHz within 1 ppm");
    check(r.fig.lock_run == 256, "loop bench figures: lock after 256 good periods (" + std::to_string(r.fig.lock_run) + ")");
    check(r.fig.lock_us >= 3.2 && r.fig.lock_us <= 3.5, "loop bench figures: lock_us in 3.2..3.5 (" + std::to_string(r.fig.lock_us) + ")");
    check(r.fig.band_fit == 11 && r.fig.band_err == 0, "loop bench figures: band_fit 11, the band");
    check(std::fabs(r.fig.rq_bias_lsb) < 0.1 && r.fig.rq_err_max_lsb < 1 && r.fig.rq_edges > 5000,
          "loop bench figures: requantizer unbiased, |code - 63 E| < 1 over the locked edges");
    check(std::fabs(r.fig.kvco_err_pct) < 0.1 && r.fig.kvco_fit_ghz_v > 0, "loop bench figures: Kvco against the fit's own slope");
    check_near(r.fig.dac_mis_applied, 0.05, 1e-9, "loop bench figures: the DAC's mismatch applied, +5%");
    check(std::abs(r.fig.trim_err) <= 1, "loop bench figures: trim_err within one");
    c.dac_mismatch = -0.05;
    kc::Result m = kc::run_case(f, c);
    check(m.ok && near(m.fig.dac_mis_applied, -0.05, 1e-9), "loop bench figures: the DAC's mismatch applied, -5% (its sign)");
    // lockk_lg 7 through register 4 (settle 8, bwin 6, bwait 3 as reset): 128 periods, 0.51 us earlier
    c.dac_mismatch = 0.05;
    c.regs = {{4, 8 | 6 << 4 | 3 << 8 | 7 << 12}};
    kc::Result k = kc::run_case(f, c);
    check(k.ok && k.fig.lock_run == 128 && near(k.fig.lock_us, r.fig.lock_us - 0.512, 0.03),
          "loop bench figures: lockk_lg 7 locks after 128 good periods, 0.51 us earlier");
    // a word changes the frequency: 12.8 locks at 3.2 GHz
    kc::RunConfig d;
    d.fcw = 12.8; d.time_us = 20;
    kc::Result w = kc::run_case(f, d);
    check(w.ok && std::fabs(w.fig.fout_err_ppm) < 1 && near(w.fig.fout_ghz, 3.2, 1e-5), "loop bench figures: 12.8 at 3.2 GHz");
}

}  // namespace

// The start-up grid's statistics (model/grid.h): known answers, ties in both orders, a garbled input fails.
void test_grid() {
    auto run = [](uint64_t seed, double mm, double lt, double ce) {
        kc::GridRun g;
        g.seed = seed; g.mismatch = mm; g.lock_time_us = lt; g.cal_error_pct = ce; g.cal_done = true;
        return g;
    };
    // five runs: lock 5, 9, 7, 25, 6 (median 7, worst 25 at seed 4, one over 20); cal 0.5, 1.2, 0.9, 0.4, 0.6
    std::vector<kc::GridRun> v = {run(1, -0.1, 5, 0.5), run(2, -0.05, 9, 1.2), run(3, 0, 7, 0.9),
                                  run(4, 0.05, 25, 0.4), run(5, 0.1, 6, 0.6)};
    kc::GridStats s = kc::grid_stats(v, 20.0);
    check(s.runs == 5 && s.lock_worst_us == 25 && s.lock_worst_seed == 4 && s.lock_worst_mismatch == 0.05,
          "grid: worst lock time and its seed and mismatch");
    check(s.lock_median_us == 7, "grid: median of an odd count (7 of 5 6 7 9 25)");
    check(s.lock_over == 1, "grid: one run over 20 us");
    check(s.cal_worst_pct == 1.2 && s.cal_worst_seed == 2 && s.cal_worst_mismatch == -0.05,
          "grid: worst calibration error and its seed (not the worst lock time's)");
    // even count: the mean of the two middle values; never settled (1e9) is a lock time like any other
    v.push_back(run(6, 0.1, 1e9, 0.3));
    s = kc::grid_stats(v, 20.0);
    check(s.lock_median_us == 8 && s.lock_worst_us == 1e9 && s.lock_worst_seed == 6 && s.lock_over == 2,
          "grid: even count median (7 + 9) / 2, a run never settled is the worst and over 20");
    // ties: the first run in the given order, in both orders of two tied runs with unequal neighbours
    std::vector<kc::GridRun> t1 = {run(11, 0, 3, 0.1), run(12, 0, 8, 0.7), run(13, 0, 8, 0.7), run(14, 0, 2, 0.2)};
    std::vector<kc::GridRun> t2 = {run(14, 0, 2, 0.2), run(13, 0, 8, 0.7), run(12, 0, 8, 0.7), run(11, 0, 3, 0.1)};
    check(kc::grid_stats(t1, 20).lock_worst_seed == 12 && kc::grid_stats(t1, 20).cal_worst_seed == 12,
          "grid: a tie goes to the first run (12 before 13)");
    check(kc::grid_stats(t2, 20).lock_worst_seed == 13 && kc::grid_stats(t2, 20).cal_worst_seed == 13,
          "grid: a tie goes to the first run (13 before 12)");
    // unequal values in both orders: the larger wins wherever it stands
    std::vector<kc::GridRun> u1 = {run(1, 0, 4, 0.1), run(2, 0, 4.5, 0.1)}, u2 = {run(2, 0, 4.5, 0.1), run(1, 0, 4, 0.1)};
    check(kc::grid_stats(u1, 20).lock_worst_seed == 2 && kc::grid_stats(u2, 20).lock_worst_seed == 2,
          "grid: the larger lock time wins in either order");
    // cal_done and cal_fail counted
    v[1].cal_done = false; v[2].cal_fail = true;
    s = kc::grid_stats(v, 20.0);
    check(s.cal_done_missing == 1 && s.cal_fail_count == 1, "grid: runs without cal_done and with cal_fail counted");
    // garbled: no runs, a NaN, an infinity
    auto throws = [](const std::vector<kc::GridRun>& g) {
        try { kc::grid_stats(g, 20); } catch (const kc::GridError&) { return true; }
        return false;
    };
    check(throws({}), "grid: no runs fails");
    check(throws({run(1, 0, std::nan(""), 0.5)}), "grid: a NaN lock time fails");
    check(throws({run(1, 0, 5, INFINITY)}), "grid: an infinite calibration error fails");
    // the flags' parsers
    check(kc::parse_seed_range("1-20").size() == 20 && kc::parse_seed_range("3-3").front() == 3, "grid: seed ranges");
    auto bad_seeds = [](const char* t) {
        try { kc::parse_seed_range(t); } catch (const kc::GridError&) { return true; }
        return false;
    };
    check(bad_seeds("20-1") && bad_seeds("0-5") && bad_seeds("1-") && bad_seeds("1-2x") && bad_seeds("5") && bad_seeds(""),
          "grid: bad seed ranges fail");
    std::vector<double> mm = kc::parse_mismatch_list("-0.1,-0.05,0,0.05,0.1");
    check(mm.size() == 5 && mm[0] == -0.1 && mm[4] == 0.1, "grid: mismatch list in order");
    auto bad_mm = [](const char* t) {
        try { kc::parse_mismatch_list(t); } catch (const kc::GridError&) { return true; }
        return false;
    };
    check(bad_mm("0.1,,0.2") && bad_mm("1.0") && bad_mm("0.1,x") && bad_mm("") && bad_mm("-1"), "grid: bad mismatch lists fail");
    // the command line: both flags needed, no --seed or --dac-mismatch with them; a small grid runs
    std::string out, err, tt = "--fit " + cases + "/fit_tt.txt --fcw 16.4 --time-us 20";
    int rc = run_kcsim(tt + " --grid-seeds 1-2", out, err);
    check(rc == 2 && out.empty() && err.find("needs both") != std::string::npos, "grid cli: --grid-seeds alone refused");
    rc = run_kcsim(tt + " --grid-seeds 1-2 --grid-mismatch 0 --seed 3", out, err);
    check(rc == 2 && out.empty(), "grid cli: --seed with the grid refused");
    rc = run_kcsim(tt + " --grid-seeds 2-1 --grid-mismatch 0", out, err);
    check(rc == 2 && out.empty() && err.find("seeds '2-1'") != std::string::npos, "grid cli: a bad range named");
    rc = run_kcsim(tt + " --grid-seeds 1-2 --grid-mismatch 0.05,-0.05 --grid-csv build/model/grid_test.csv", out, err);
    std::string csv = slurp("build/model/grid_test.csv");
    size_t lines = 0;
    for (char c : csv) lines += c == '\n';
    check(rc == 0 && out.find("grid_runs = 4\n") != std::string::npos && lines == 5 &&
              csv.find("\n0.05,1,") != std::string::npos && csv.find("\n-0.05,2,") != std::string::npos,
          "grid cli: 2 x 2 runs, mismatch outer and seed inner in the CSV (" + err + ")");
    check(out.find("grid_mm0 = 0.05\n") != std::string::npos && out.find("grid_mm1 = -0.05\n") != std::string::npos &&
              out.find("grid_mm1_lock_over_20us = ") != std::string::npos,
          "grid cli: the statistics by mismatch, in the list's order");
}

// The pool of child processes (model/forkpool.h): the results in index order whatever the order the children
// finish in; the lowest failing index's failure, in either order of the indices; a child that dies or exits
// early, and a result with a newline, fail; kcsim's grid with --jobs prints the serial grid's figures and csv.
void test_fork_map() {
    const size_t n = 7;
    // later indices finish first (the first ones sleep longest), each child's own pid in no result
    auto sq = [&](size_t i) {
        ::usleep(static_cast<useconds_t>((n - i) * 3000));
        return std::to_string(i * i) + " x" + std::to_string(i);
    };
    std::vector<std::string> want;
    for (size_t i = 0; i < n; ++i) want.push_back(std::to_string(i * i) + " x" + std::to_string(i));
    check(kc::fork_map(n, 1, sq) == want, "pool: one job, in this process, in order");
    check(kc::fork_map(n, 3, sq) == want, "pool: 3 children, results in index order");
    check(kc::fork_map(n, 16, sq) == want, "pool: more jobs than runs");
    check(kc::fork_map(0, 4, sq).empty(), "pool: no runs, no results");
    auto failure = [](size_t n_, int jobs, const std::function<std::string(size_t)>& f, int& st) {
        try {
            kc::fork_map(n_, jobs, f);
        } catch (const kc::PoolError& e) {
            st = e.status;
            return std::string(e.what());
        }
        st = -1;
        return std::string();
    };
    int st = 0;
    // two failing indices in two children: the lower one's status and message, in both orders
    auto two = [](size_t lo, int slo, size_t hi, int shi) {
        return [=](size_t i) -> std::string {
            if (i == lo) { ::usleep(20000); throw kc::PoolError(slo, "run " + std::to_string(i) + " failed"); }
            if (i == hi) throw kc::PoolError(shi, "run " + std::to_string(i) + " failed");
            return "ok";
        };
    };
    std::string m = failure(8, 3, two(2, 3, 4, 5), st);
    check(st == 3 && m == "run 2 failed", "pool: the lowest failing index (2 before 4), its status 3 (" + m + ")");
    m = failure(8, 3, two(1, 4, 5, 7), st);
    check(st == 4 && m == "run 1 failed", "pool: the lowest failing index (1 before 5), its status 4 (" + m + ")");
    m = failure(8, 1, two(1, 4, 5, 7), st);
    check(st == 4 && m == "run 1 failed", "pool: one job: the first failure stops it, status 4 (" + m + ")");
    m = failure(8, 3, [](size_t i) -> std::string {
        if (i == 6) throw std::runtime_error("a plain exception");
        return "ok";
    }, st);
    check(st == 2 && m == "a plain exception", "pool: another exception, status 2 (" + m + ")");
    // a child killed, or exiting without its results: its first missing index fails, status 2
    m = failure(8, 3, [](size_t i) -> std::string {
        if (i == 5) ::raise(SIGKILL);
        return "ok";
    }, st);
    check(st == 2 && m.find("signal 9") != std::string::npos && m.find("run 5") != std::string::npos,
          "pool: a child killed by a signal fails at its run (" + m + ")");
    m = failure(8, 3, [](size_t i) -> std::string {
        if (i == 4) ::_exit(0);
        return "ok";
    }, st);
    check(st == 2 && m.find("exited with status 0 before the result of run 4") != std::string::npos,
          "pool: a child that exits early fails (" + m + ")");
    m = failure(4, 2, [](size_t i) -> std::string { return i == 3 ? "a\nb" : "ok"; }, st);
    check(st == 2 && m.find("newline") != std::string::npos, "pool: a result with a newline fails (" + m + ")");

    // kcsim's grid: --jobs 3 against the serial run, the figures and the csv to the byte
    std::string o1, o3, err, tt = "--fit " + cases + "/fit_tt.txt --fcw 16.4 --time-us 20 --quiet --grid-seeds 1-3 "
                                  "--grid-mismatch 0.05,-0.05";
    int rc1 = run_kcsim(tt + " --grid-csv build/model/grid_j1.csv", o1, err);
    int rc3 = run_kcsim(tt + " --grid-csv build/model/grid_j3.csv --jobs 3", o3, err);
    const std::string c1 = slurp("build/model/grid_j1.csv"), c3 = slurp("build/model/grid_j3.csv");
    check(rc1 == 0 && rc3 == 0 && o1.find("grid_runs = 6\n") != std::string::npos && o1 == o3 && c1 == c3 &&
              std::count(c1.begin(), c1.end(), '\n') == 7,
          "pool: kcsim --jobs 3, the serial grid's figures and csv (" + err + ")");
    int rc = run_kcsim(tt + " --jobs 0", o3, err);
    check(rc == 2 && o3.empty() && err.find("--jobs must be 1..64") != std::string::npos, "pool: --jobs 0 refused");
    rc = run_kcsim("--fit " + cases + "/fit_tt.txt --fcw 16.4 --time-us 2 --jobs 2", o3, err);
    check(rc == 2 && o3.empty() && err.find("start-up grid only") != std::string::npos, "pool: --jobs without the grid refused");
    rc = run_kcsim("--help", o3, err);
    check(rc == 0 && o3.find("\n  --jobs N ") != std::string::npos, "pool: --help lists --jobs");
}

int main(int argc, char** argv) {
    for (int i = 1; i + 1 < argc; i += 2) {
        std::string a = argv[i];
        if (a == "--cases") cases = argv[i + 1];
        else if (a == "--kcsim") kcsim = argv[i + 1];
    }
    std::function<void()> suites[] = {test_fit_reader, test_table_ring, test_filter, test_divider, test_pfd,
                                      test_dac, test_gain_ratio, test_comparator, test_linear, test_cli, test_loop, test_lowspur_loop, test_lowspur_gain_truth,
                                      test_benchfig, test_loop_bench_figures, test_grid,
                                      test_word_change_run, test_osdrift_run, test_ring_noise_db, test_fork_map};
    for (auto& s : suites) {
        try { s(); } catch (const std::exception& e) { ++failed; std::printf("FAIL: exception %s\n", e.what()); }
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
