// test_meas: known-answer tests of kcmeas's first subcommands (loop, freq, edge, bands, intervals,
// charge) and its library; helpers in testlib.h. Tolerances are tight (0.1 ps, 1e-6 mW, ...) and catch a
// factor of 2, a swapped edge or a swapped sign.
// Usage: test_meas --kcmeas PATH/kcmeas
// Last line: "N passed, M failed"; exit status 1 if M > 0.
#include "figures.h"
#include "testlib.h"
#include "wave.h"

using namespace kct;

namespace {

// ---- the loop cases ----------------------------------------------------------
const double kTref = 4e-9;  // 250 MHz

// ref edges at 1 ns + k Tref; div edges at 1 ns + k Tdiv + delay; supplies.
std::string loop_wave(const std::string& file, int n, double delay, double tdiv) {
  std::vector<double> re, de;
  for (int k = 0; k < n; ++k) {
    re.push_back(1e-9 + k * kTref);
    de.push_back(1e-9 + k * tdiv + delay);
  }
  const double tend = 1e-9 + n * kTref;
  const Pwl ref = clock_pwl(re, 2e-9, 20e-12, 0.7);
  const Pwl div = clock_pwl(de, 0.98e-9, 20e-12, 0.7);  // 4 VCO periods high at 4.1 GHz
  auto c = corners_of(ref);
  auto d = corners_of(div);
  c.insert(c.end(), d.begin(), d.end());
  return write_wave(file, tend, 13e-12, c,
                    {{"v(ref)", [ref](double t) { return pwl_at(ref, t); }},
                     {"v(divo)", [div](double t) { return pwl_at(div, t); }},
                     {"i(vdd_ring)", [](double) { return -1e-3; }},
                     // ramp: -(0.5 + 0.5 t / tend) mA
                     {"i(vdd_div)", [tend](double t) { return -(0.5e-3 + 0.5e-3 * t / tend); }}});
}

void test_loop() {
  const std::string late = loop_wave("late.txt", 40, 20e-12, kTref);
  Run r = kcmeas({"loop", "--wave", late, "--ref", "v(ref)", "--div", "v(divo)", "--vth", "0.35",
                  "--fref", "250e6", "--nfrac", "16.4", "--window", "20", "--supply",
                  "ring=i(vdd_ring)", "--supply", "divider=i(vdd_div)", "--vdd", "0.7", "--series",
                  g_tmp + "/series.csv"});
  check(r.status == 0, "loop late: status 0 (" + r.err + ")");
  near(r.get("phase_mean_ps"), 20.0, 0.1, "loop late: phase_mean_ps");
  near(r.get("spe_mean_ps"), 20.0, 0.1, "loop late: spe_mean_ps");
  near(r.get("phase_final_ps"), 20.0, 0.1, "loop late: phase_final_ps");
  near(r.get("pe_rms_ps"), 20.0, 0.1, "loop late: pe_rms_ps");
  near(r.get("pe_max_ps"), 20.0, 0.1, "loop late: pe_max_ps");
  near(r.get("drift_ps"), 0.0, 0.01, "loop late: drift_ps");
  near(r.get("fdiv_err_ppm"), 0.0, 1.0, "loop late: fdiv_err_ppm");
  near(r.get("fout_ghz"), 4.1, 1e-5, "loop late: fout_ghz = 16.4 x 250 MHz");
  near(r.get("locked"), 1, 0, "loop late: locked");
  near(r.get("cycles"), 40, 0, "loop late: cycles");
  near(r.get("ring_mw"), 0.7, 1e-6, "loop: -1 mA at 0.7 V is +0.7 mW");
  // window = last 20 ref edges: t from 1 + 20*4 = 81 ns to 1 + 39*4 = 157 ns of 161 ns.
  const double tend = 161e-9, ta = 81e-9, tb = 157e-9;
  const double div_mw = (0.5 + 0.5 * (ta + tb) / 2 / tend) * 0.7;
  near(r.get("divider_mw"), div_mw, 1e-6, "loop: ramp current averaged over the window only");
  near(r.get("power_mw"), 0.7 + div_mw, 1e-6, "loop: power_mw is the sum");
  {
    std::istringstream s(slurp(g_tmp + "/series.csv"));
    std::string line;
    std::vector<std::string> lines;
    while (std::getline(s, line)) lines.push_back(line);
    check(lines.size() == 41 && lines[0] == "k,t_ref_ns,pe_ps", "loop: series has header + 40 rows");
    if (lines.size() > 1) {
      double k, t, pe;
      check(std::sscanf(lines[1].c_str(), "%lf,%lf,%lf", &k, &t, &pe) == 3 && k == 0 &&
                std::fabs(t - 1.0) < 1e-6 && std::fabs(pe - 20.0) < 0.1,
            "loop: series row 0 is 0,1,20");
    }
  }

  const std::string early = loop_wave("early.txt", 40, -20e-12, kTref);
  r = kcmeas({"loop", "--wave", early, "--window", "20"});
  near(r.get("phase_mean_ps"), -20.0, 0.1, "loop early: phase_mean_ps (sign)");
  near(r.get("spe_mean_ps"), 20.0, 0.1, "loop early: spe_mean_ps");
  near(r.get("locked"), 1, 0, "loop early: locked");
  check(r.fig.count("power_mw") == 0, "loop: no power_mw without --supply");

  // Swapping the columns must swap the sign.
  r = kcmeas({"loop", "--wave", late, "--ref", "v(divo)", "--div", "v(ref)", "--window", "20"});
  near(r.get("phase_mean_ps"), -20.0, 0.1, "loop swapped columns: sign flips");

  // Divider 1000 ppm slow: period 4.004 ns, pe grows 4 ps a cycle.
  const std::string drift = loop_wave("drift.txt", 40, 0.0, kTref * 1.001);
  r = kcmeas({"loop", "--wave", drift, "--window", "20"});
  check(r.status == 0, "loop drift: status 0");
  near(r.get("fdiv_err_ppm"), 1000.0, 1.0, "loop drift: fdiv_err_ppm");
  near(r.get("drift_ps"), 40.0, 0.05, "loop drift: drift_ps = 10 cycles x 4 ps");
  near(r.get("phase_final_ps"), 4.0 * 37, 0.1, "loop drift: phase_final_ps = mean pe of cycles 35..39");
  near(r.get("pe_max_ps"), 4.0 * 39, 0.1, "loop drift: pe_max_ps");
  near(r.get("fout_ghz"), 4.1 / 1.001, 1e-5, "loop drift: fout_ghz");
  near(r.get("locked"), 0, 0, "loop drift: locked = 0");
  // Each lock condition alone: drift and ppm within limits but pe_max over slip.
  r = kcmeas({"loop", "--wave", late, "--window", "20", "--slip-ps", "10"});
  near(r.get("locked"), 0, 0, "loop: pe_max over --slip-ps unlocks");
  r = kcmeas({"loop", "--wave", drift, "--window", "20", "--settle-ps", "50", "--ppm", "2000"});
  near(r.get("locked"), 1, 0, "loop drift with loose limits: locked");
  r = kcmeas({"loop", "--wave", drift, "--window", "20", "--settle-ps", "50", "--ppm", "900"});
  near(r.get("locked"), 0, 0, "loop drift: fdiv over --ppm unlocks");

  // Fractional mode: the divider edges carry the modulator's zero-mean pattern E[k] * Tvco (period 5 at
  // x = 0.4: E = 0, -0.4, 0.2, -0.2, 0.4 VCO periods) on top of a 20 ps delay, at exactly the reference's
  // mean frequency. The window's whole periods drop the pattern out of the mean period and the drift.
  {
    const double tvco = kTref / 16.4, pat[5] = {0.0, -0.4, 0.2, -0.2, 0.4};
    std::vector<double> re, de;
    for (int k = 0; k < 40; ++k) {
      re.push_back(1e-9 + k * kTref);
      de.push_back(1e-9 + k * kTref + 20e-12 + pat[k % 5] * tvco);
    }
    const Pwl ref = clock_pwl(re, 2e-9, 20e-12, 0.7), div = clock_pwl(de, 0.98e-9, 20e-12, 0.7);
    auto c = corners_of(ref);
    auto d = corners_of(div);
    c.insert(c.end(), d.begin(), d.end());
    const std::string frac = write_wave("frac.txt", 1e-9 + 40 * kTref, 13e-12, c,
                                        {{"v(ref)", [ref](double t) { return pwl_at(ref, t); }},
                                         {"v(divo)", [div](double t) { return pwl_at(div, t); }}});
    r = kcmeas({"loop", "--wave", frac, "--window", "20"});
    check(r.status == 0, "loop fractional: status 0 (" + r.err + ")");
    near(r.get("phase_mean_ps"), 20.0, 0.1, "loop fractional: the pattern's mean is 0, phase_mean_ps = 20");
    near(r.get("fdiv_err_ppm"), 0.0, 1.0, "loop fractional: no frequency error from the pattern");
    near(r.get("drift_ps"), 0.0, 0.05, "loop fractional: no drift from the pattern");
    near(r.get("pe_max_ps"), 20.0 + 0.4 * tvco * 1e12, 0.1, "loop fractional: pe_max_ps = 20 ps + 0.4 Tvco");
    near(r.get("locked"), 1, 0, "loop fractional: locked");
  }
  // A random pattern (the segmented quantizer's: E in (-2, 2) VCO periods, no period that divides the window) on
  // a 20 ps delay at the reference's mean frequency: as measured it does not drop out (locked = 0); with
  // --pattern the loop's own phase is the 20 ps, locked. The pattern's sign turned over, it doubles instead.
  {
    const double tvco = kTref / 16.4;
    std::vector<double> re, de, e;
    for (int k = 0; k < 40; ++k) {
      e.push_back(1.9 * std::sin(0.7 * k + 0.3 * k * k));
      re.push_back(1e-9 + k * kTref);
      de.push_back(1e-9 + k * kTref + 20e-12 + e.back() * tvco);
    }
    const Pwl ref = clock_pwl(re, 2e-9, 20e-12, 0.7), div = clock_pwl(de, 0.98e-9, 20e-12, 0.7);
    auto c = corners_of(ref);
    auto d = corners_of(div);
    c.insert(c.end(), d.begin(), d.end());
    const std::string rnd = write_wave("rnd.txt", 1e-9 + 40 * kTref, 13e-12, c,
                                       {{"v(ref)", [ref](double t) { return pwl_at(ref, t); }},
                                        {"v(divo)", [div](double t) { return pwl_at(div, t); }}});
    auto pattern = [&](const std::string& name, double sign, int rows, double shift_ns, const std::string& head) {
      std::ostringstream t;
      t << head << "\n";
      for (int k = 0; k < rows; ++k) t << k << "," << 1 + 4 * k + shift_ns << "," << sign * e[k] << ",7\n";
      write_text(g_tmp + "/" + name, t.str());
      return g_tmp + "/" + name;
    };
    const std::string pat = pattern("pat.csv", 1, 40, 0, "k,t_ref_ns,E,m");
    r = kcmeas({"loop", "--wave", rnd, "--window", "20"});
    check(r.status == 0, "loop random pattern: status 0 (" + r.err + ")");
    near(r.get("locked"), 0, 0, "loop random pattern as measured: not locked (the pattern stays in the means)");
    r = kcmeas({"loop", "--wave", rnd, "--window", "20", "--pattern", pat});
    check(r.status == 0, "loop --pattern: status 0 (" + r.err + ")");
    near(r.get("phase_mean_ps"), 20.0, 0.1, "loop --pattern: phase_mean_ps = 20 (the pattern removed)");
    near(r.get("pe_max_ps"), 20.0, 0.1, "loop --pattern: pe_max_ps = 20");
    near(r.get("drift_ps"), 0.0, 0.05, "loop --pattern: drift_ps = 0");
    near(r.get("fdiv_err_ppm"), 0.0, 1.0, "loop --pattern: fdiv_err_ppm = 0 (E at both ends removed)");
    near(r.get("locked"), 1, 0, "loop --pattern: locked");
    r = kcmeas({"loop", "--wave", rnd, "--window", "20", "--pattern", pattern("neg.csv", -1, 40, 0, "k,t_ref_ns,E,m")});
    double want = 0;
    for (int k = 20; k < 40; ++k) want = std::max(want, std::fabs(20.0 + 2e12 * e[k] * tvco));
    near(r.get("pe_max_ps"), want, 0.1, "loop --pattern, sign turned: pe_max_ps = max |20 ps + 2 E Tvco|");
    near(r.get("locked"), 0, 0, "loop --pattern, sign turned: not locked");
    fails({"loop", "--wave", rnd, "--pattern", pattern("short.csv", 1, 39, 0, "k,t_ref_ns,E,m")},
          "loop --pattern: a row short", 1, "the pattern has 39 rows, the file 40 paired cycles");
    fails({"loop", "--wave", rnd, "--pattern", pattern("shift.csv", 1, 40, 0.01, "k,t_ref_ns,E,m")},
          "loop --pattern: rows 10 ps off the reference edges", 1, "the pattern's row 0 is at");
    fails({"loop", "--wave", rnd, "--pattern", pattern("noe.csv", 1, 40, 0, "k,t_ref_ns,X,m")},
          "loop --pattern: no E column", 1, "must name k, t_ref_ns and E");
    fails({"loop", "--wave", rnd, "--pattern", g_tmp + "/none.csv"}, "loop --pattern: a missing file", 1,
          "cannot open the pattern file");
    write_text(g_tmp + "/garbled.csv", "k,t_ref_ns,E\n0,1,0.5x\n");
    fails({"loop", "--wave", rnd, "--pattern", g_tmp + "/garbled.csv"}, "loop --pattern: a garbled number", 1,
          "garbled.csv' line 2");
    write_text(g_tmp + "/skipk.csv", "k,t_ref_ns,E\n0,1,0.5\n2,5,0.5\n");
    fails({"loop", "--wave", rnd, "--pattern", g_tmp + "/skipk.csv"}, "loop --pattern: k skips a row", 1,
          "k is 2, not 1");
  }
  // A word whose MASH pattern period does not divide the 20-period window: 19.199 (NINT 19, FRAC 13042, the
  // bench's make loop WORD=19.199), the divide values of a MASH 1-1-1 of three 16-bit accumulators (c1 + (1 - z^-1)
  // c2 + (1 - z^-1)^2 c3), E(k + 1) = E(k) + m(k) - N with E(0) = 0 (benches/loop/deck.sh's phase_e), the divider
  // edges at the reference's + 20 ps + E Tvco. As measured the window's whole periods carry E(39) - E(19) = -0.98
  // VCO periods: fdiv_err_ppm = -0.98 / (20 N) = -2552 ppm, locked = 0 (the review's word-19.199 run: 2662 ppm).
  // With --pattern (the loop bench's criterion in both modes since the issue "A sign-off that fits its time")
  // the loop's own phase is the 20 ps, locked. The same series with every VCO period 300 ppm long: fdiv_err_ppm
  // +300 on the phase less the pattern, drift 10 x 1.2 ps, locked = 0; with --settle-ps 50 the frequency test
  // alone unlocks it, with --ppm 400 as well it locks.
  {
    const int nint = 19, frac = 13042;
    const double nfr = nint + frac / 65536.0, tvco = kTref / nfr;
    std::vector<double> e(1, 0.0);
    {
      long a1 = 0, a2 = 0, a3 = 0, c2p = 0, c3p = 0, c3pp = 0;
      for (int k = 0; k < 40; ++k) {
        a1 += frac; const long c1 = a1 >> 16; a1 &= 65535;
        a2 += a1;   const long c2 = a2 >> 16; a2 &= 65535;
        a3 += a2;   const long c3 = a3 >> 16; a3 &= 65535;
        const long y = c1 + (c2 - c2p) + (c3 - 2 * c3p + c3pp);
        c2p = c2; c3pp = c3p; c3p = c3;
        e.push_back(e.back() + nint + y - nfr);
      }
    }
    auto series = [&](const std::string& name, double slow) {
      std::vector<double> re, de;
      for (int k = 0; k < 40; ++k) {
        re.push_back(1e-9 + k * kTref);
        de.push_back(1e-9 + 20e-12 + (k * nfr + e[k]) * tvco * (1 + slow));
      }
      const Pwl ref = clock_pwl(re, 2e-9, 20e-12, 0.7), div = clock_pwl(de, 0.98e-9, 20e-12, 0.7);
      auto c = corners_of(ref);
      auto d = corners_of(div);
      c.insert(c.end(), d.begin(), d.end());
      return write_wave(name, 1e-9 + 40 * kTref, 13e-12, c,
                        {{"v(ref)", [ref](double t) { return pwl_at(ref, t); }},
                         {"v(divo)", [div](double t) { return pwl_at(div, t); }}});
    };
    std::ostringstream t;
    t << "k,t_ref_ns,pe_ps,E,m\n";
    for (int k = 0; k < 40; ++k) t << k << "," << 1 + 4 * k << ",0," << e[k] << "," << nint << "\n";
    write_text(g_tmp + "/mash19.csv", t.str());
    const std::string pat = g_tmp + "/mash19.csv", w19 = series("mash19.txt", 0), w19s = series("mash19s.txt", 300e-6);
    const double raw_ppm = (e[39] - e[19]) / (20 * nfr) * 1e6;
    check(raw_ppm < -2000, "loop MASH 19.199: the series' own E(39) - E(19) is about -0.98 VCO periods");
    r = kcmeas({"loop", "--wave", w19, "--window", "20", "--nfrac", std::to_string(nfr)});
    check(r.status == 0, "loop MASH 19.199 as measured: status 0 (" + r.err + ")");
    near(r.get("fdiv_err_ppm"), raw_ppm, 1.0, "loop MASH 19.199 as measured: fdiv_err_ppm = (E(39) - E(19)) / (20 N)");
    near(r.get("locked"), 0, 0, "loop MASH 19.199 as measured: locked = 0 (the pattern's residue, not the loop)");
    r = kcmeas({"loop", "--wave", w19, "--window", "20", "--nfrac", std::to_string(nfr), "--pattern", pat});
    check(r.status == 0, "loop MASH 19.199 --pattern: status 0 (" + r.err + ")");
    near(r.get("phase_mean_ps"), 20.0, 0.1, "loop MASH 19.199 --pattern: phase_mean_ps = 20");
    near(r.get("pe_max_ps"), 20.0, 0.1, "loop MASH 19.199 --pattern: pe_max_ps = 20");
    near(r.get("drift_ps"), 0.0, 0.05, "loop MASH 19.199 --pattern: drift_ps = 0");
    near(r.get("fdiv_err_ppm"), 0.0, 1.0, "loop MASH 19.199 --pattern: fdiv_err_ppm = 0");
    near(r.get("locked"), 1, 0, "loop MASH 19.199 --pattern: locked = 1");
    r = kcmeas({"loop", "--wave", w19s, "--window", "20", "--nfrac", std::to_string(nfr), "--pattern", pat});
    check(r.status == 0, "loop MASH 19.199 300 ppm slow --pattern: status 0 (" + r.err + ")");
    near(r.get("fdiv_err_ppm"), 300.0, 1.0, "loop MASH 19.199 300 ppm slow --pattern: fdiv_err_ppm = +300");
    near(r.get("drift_ps"), 10 * kTref * 300e-6 * 1e12, 0.05, "loop MASH 19.199 300 ppm slow --pattern: drift 12 ps");
    near(r.get("locked"), 0, 0, "loop MASH 19.199 300 ppm slow --pattern: locked = 0");
    r = kcmeas({"loop", "--wave", w19s, "--window", "20", "--nfrac", std::to_string(nfr), "--pattern", pat,
                "--settle-ps", "50"});
    near(r.get("locked"), 0, 0, "loop MASH 19.199 300 ppm slow --pattern, drift let through: the frequency test unlocks");
    r = kcmeas({"loop", "--wave", w19s, "--window", "20", "--nfrac", std::to_string(nfr), "--pattern", pat,
                "--settle-ps", "50", "--ppm", "400"});
    near(r.get("locked"), 1, 0, "loop MASH 19.199 300 ppm slow --pattern, --ppm 400: locked");
    write_text(g_tmp + "/mash19_cut.csv", "k,t_ref_ns,pe_ps,E,m\n0,1,0,0,19\n1,5,0\n");
    fails({"loop", "--wave", w19, "--nfrac", std::to_string(nfr), "--pattern", g_tmp + "/mash19_cut.csv"},
          "loop MASH 19.199 --pattern: a row cut short", 1, "mash19_cut.csv' line 3: 3 fields, the header has 5");
    fails({"loop", "--wave", w19, "--nfrac", std::to_string(nfr), "--pattern", g_tmp + "/mash19_none.csv"},
          "loop MASH 19.199 --pattern: a missing file", 1, "cannot open the pattern file");
  }
  fails({"loop", "--wave", late, "--window", "40"}, "loop: no divider edge before a window of every cycle", 1,
        "loop: needs a divider edge before the window");
  fails({"loop", "--wave", late, "--window", "41"}, "loop: window longer than the run", 1,
        "loop: only 40 paired reference cycles, window needs 41");
  fails({"loop", "--wave", late, "--window", "20", "--supply", "ring=i(vdd_nope)"},
        "loop: missing supply column", 1, "no column 'i(vdd_nope)' in the wave file");
  fails({"loop", "--wave", late, "--window", "20", "--supply", "ring"}, "loop: bad --supply", 2,
        "--supply wants NAME=COLUMN, got 'ring'");
  fails({"loop", "--wave", late, "--window", "20", "--bogus", "1"}, "loop: unknown option", 2, "unknown option --bogus");
  fails({"loop", "--wave", late, "--window", "1"}, "loop: window 1", 1, "loop: --window must be at least 2");
  fails({"loop", "--wave", late, "--fref", "0"}, "loop: fref 0", 1, "loop: --fref must be positive");
  fails({"loop", "--wave", late, "--window", "20", "--series", g_tmp + "/no/such/folder/s.csv"},
        "loop: series file that cannot be written", 1, "cannot write series file");
  fails({"loop", "--wave", late, "--window", "20", "--window", "10"}, "loop: option given twice", 2,
        "--window given twice");
  fails({"loop", "--wave", late, "--window"}, "loop: option without its value", 2, "--window needs a value");
  fails({"loop", "--wave", late, "20"}, "loop: stray argument", 2, "unexpected argument '20'");
  fails({"loop", "--window", "20"}, "loop: no --wave", 2, "missing --wave");
  fails({"loop", "--wave", late, "--window", "2x"}, "loop: garbled option value", 1,
        "--window: not a finite number: '2x'");
}

// A loop wave from explicit edge lists: ref pulses `ref_high` wide, div pulses 0.98 ns wide (4 VCO periods
// at 4.1 GHz), every crossing of 0.35 V exactly at the listed time.
std::string edges_wave(const std::string& file, const std::vector<double>& re, double ref_high,
                       const std::vector<double>& de) {
  const Pwl ref = clock_pwl(re, ref_high, 20e-12, 0.7), div = clock_pwl(de, 0.98e-9, 20e-12, 0.7);
  auto c = corners_of(ref);
  auto d = corners_of(div);
  c.insert(c.end(), d.begin(), d.end());
  const double tend = std::max(re.back() + 2 * ref_high, de.back() + 1.2e-9);
  return write_wave(file, tend, 13e-12, c,
                    {{"v(ref)", [ref](double t) { return pwl_at(ref, t); }},
                     {"v(divo)", [div](double t) { return pwl_at(div, t); }}});
}

// Rows "k,t_ref_ns,pe_ps" of a --series file (header dropped).
std::vector<std::vector<double>> series_rows(const std::string& path) {
  std::istringstream s(slurp(path));
  std::string line;
  std::vector<std::vector<double>> rows;
  std::getline(s, line);
  while (std::getline(s, line)) {
    double k, t, pe;
    if (std::sscanf(line.c_str(), "%lf,%lf,%lf", &k, &t, &pe) == 3) rows.push_back({k, t, pe});
  }
  return rows;
}

// Each lock condition alone, in both signs, and pe_rms against the mean of |pe|.
void test_loop_lock() {
  // A phase step of +-10 ps at cycle 30 of 40: the window (cycles 20..39) has pe = 20 ps in its first half
  // and 20 +- 10 ps in its second, so drift_ps = +-10 (over 5 ps) while the divider's mean period over the
  // window's 20 whole periods is off by only 10 ps / 20 = 0.5 ps, 125 ppm (under 200), and no |pe| nears
  // 500 ps: the drift alone unlocks, whatever its sign.
  for (double step : {10e-12, -10e-12}) {
    std::vector<double> re, de;
    for (int k = 0; k < 40; ++k) {
      re.push_back(1e-9 + k * kTref);
      de.push_back(1e-9 + k * kTref + 20e-12 + (k >= 30 ? step : 0.0));
    }
    const std::string tag = step > 0 ? "loop step +10 ps: " : "loop step -10 ps: ";
    const std::string w = edges_wave(step > 0 ? "stepp.txt" : "stepn.txt", re, 2e-9, de);
    Run r = kcmeas({"loop", "--wave", w, "--window", "20"});
    check(r.status == 0, tag + "status 0 (" + r.err + ")");
    near(r.get("drift_ps"), step * 1e12, 0.01, tag + "drift_ps (sign)");
    near(r.get("fdiv_err_ppm"), step / 20 / kTref * 1e6, 1.0, tag + "fdiv_err_ppm = step / 20 periods");
    near(r.get("phase_final_ps"), 20 + step * 1e12, 0.01, tag + "phase_final_ps");
    near(r.get("phase_mean_ps"), 20 + step * 1e12 / 2, 0.01, tag + "phase_mean_ps");
    // pe = 20 ps and 20 +- 10 ps, ten each: rms sqrt((400 + (20 +- 10)^2) / 2), not the mean of |pe|.
    const double hi = 20 + step * 1e12;
    near(r.get("pe_rms_ps"), std::sqrt((400 + hi * hi) / 2), 0.01, tag + "pe_rms_ps is the rms");
    near(r.get("locked"), 0, 0, tag + "drift over --settle-ps alone unlocks");
    r = kcmeas({"loop", "--wave", w, "--window", "20", "--settle-ps", "10.5"});
    near(r.get("locked"), 1, 0, tag + "locked with --settle-ps 10.5 (the drift was the only cause)");
    r = kcmeas({"loop", "--wave", w, "--window", "20", "--settle-ps", "10.5", "--ppm", "120"});
    near(r.get("locked"), 0, 0, tag + "125 ppm over --ppm 120 unlocks (sign of the frequency error)");
  }
  // A step to the other side of zero: pe = +15 ps then -15 ps. |pe| is 15 everywhere, so a mean of |pe|
  // reads 15 and the rms 15 too; the rms of a pattern with a mean: pe = 10 and 30 ps alternating gives
  // rms sqrt(500) = 22.36, mean |pe| 20.
  {
    std::vector<double> re, de;
    for (int k = 0; k < 40; ++k) {
      re.push_back(1e-9 + k * kTref);
      de.push_back(1e-9 + k * kTref + (k % 2 ? 30e-12 : 10e-12));
    }
    Run r = kcmeas({"loop", "--wave", edges_wave("alt.txt", re, 2e-9, de), "--window", "20"});
    near(r.get("pe_rms_ps"), std::sqrt(500.0), 0.01, "loop 10/30 ps alternating: pe_rms_ps = sqrt(500)");
    near(r.get("phase_mean_ps"), 20, 0.01, "loop 10/30 ps alternating: phase_mean_ps");
    near(r.get("pe_max_ps"), 30, 0.01, "loop 10/30 ps alternating: pe_max_ps");
    near(r.get("drift_ps"), 0, 0.01, "loop 10/30 ps alternating: drift_ps (5 of each in each half)");
  }
  // The divider 1000 ppm fast: fdiv_err_ppm = -1000 and drift_ps = -40, both negative.
  const std::string fast = loop_wave("fast.txt", 40, 200e-12, kTref * 0.999);
  Run r = kcmeas({"loop", "--wave", fast, "--window", "20"});
  near(r.get("fdiv_err_ppm"), -1000.0, 1.0, "loop fast divider: fdiv_err_ppm");
  near(r.get("drift_ps"), -40.0, 0.05, "loop fast divider: drift_ps");
  near(r.get("locked"), 0, 0, "loop fast divider: locked = 0");
  r = kcmeas({"loop", "--wave", fast, "--window", "20", "--settle-ps", "50", "--ppm", "900"});
  near(r.get("locked"), 0, 0, "loop fast divider: -1000 ppm over --ppm 900 unlocks (|fdiv_err|)");
  r = kcmeas({"loop", "--wave", fast, "--window", "20", "--settle-ps", "39", "--ppm", "2000"});
  near(r.get("locked"), 0, 0, "loop fast divider: drift -40 ps over --settle-ps 39 unlocks (|drift|)");
  r = kcmeas({"loop", "--wave", fast, "--window", "20", "--settle-ps", "41", "--ppm", "2000"});
  near(r.get("locked"), 1, 0, "loop fast divider with loose limits: locked");
  // A divider 20 ps early (negative pe) over --slip-ps 10 unlocks: the slip limit is on |pe|.
  r = kcmeas({"loop", "--wave", loop_wave("early2.txt", 40, -20e-12, kTref), "--window", "20", "--slip-ps",
              "10"});
  near(r.get("locked"), 0, 0, "loop early: |pe| over --slip-ps unlocks");
}

// Pairing: only a div edge within Tref/2 of a ref edge pairs with it, and a div edge nearest to two ref
// edges stays with the closer one.
void test_loop_pairing() {
  // Div edges 20 ps after each ref edge, except edge 10, moved 0.45 Tref later (1.8 ns: paired, pe 1820
  // ps), edge 25 moved 0.7 Tref earlier (2.8 ns: too far, unpaired) and edge 30 moved 0.7 Tref later
  // (unpaired). 38 of 40 ref edges pair; the last 20 pairs (ref edges 18..39 but 25 and 30) have pe = 20.
  {
    std::vector<double> re, de;
    for (int k = 0; k < 40; ++k) {
      re.push_back(1e-9 + k * kTref);
      const double move = k == 10 ? 0.45 : k == 25 ? -0.7 : k == 30 ? 0.7 : 0.0;
      de.push_back(1e-9 + (k + move) * kTref + 20e-12);
    }
    const std::string w = edges_wave("far.txt", re, 2e-9, de);
    Run r = kcmeas({"loop", "--wave", w, "--window", "20", "--series", g_tmp + "/far.csv"});
    check(r.status == 0, "loop far edges: status 0 (" + r.err + ")");
    near(r.get("cycles"), 38, 0, "loop far edges: 0.7 Tref away does not pair, 0.45 Tref does");
    near(r.get("pe_max_ps"), 20, 0.01, "loop far edges: no unpaired edge in the window");
    near(r.get("phase_mean_ps"), 20, 0.01, "loop far edges: phase_mean_ps");
    near(r.get("fdiv_err_ppm"), 0, 1.0, "loop far edges: whole periods counted in div edges");
    const auto rows = series_rows(g_tmp + "/far.csv");
    check(rows.size() == 38, "loop far edges: 38 series rows (" + std::to_string(rows.size()) + ")");
    if (rows.size() == 38) {
      near(rows[10][1], 41.0, 1e-6, "loop far edges: series row 10 is ref edge 10 (41 ns)");
      near(rows[10][2], 0.45 * 4000 + 20, 0.01, "loop far edges: pe of the edge 0.45 Tref late");
      near(rows[25][1], 105.0, 1e-6, "loop far edges: series row 25 is ref edge 26 (25 unpaired)");
      near(rows[29][1], 125.0, 1e-6, "loop far edges: series row 29 is ref edge 31 (30 unpaired)");
    }
  }
  // Two ref edges nearest to one div edge: an extra ref pulse 0.3 Tref before ref edge 26 (1.22 ns from div
  // edge 26, which stays with ref edge 26: 20 ps, the later and closer one) and one 0.3 Tref after ref edge 30
  // (1.18 ns from div edge 30, which stays with ref edge 30: the earlier and closer one). Ref pulses 0.5 ns
  // wide so that the extra ones are separate pulses.
  {
    std::vector<double> re, de;
    for (int k = 0; k < 40; ++k) {
      if (k == 26) re.push_back(1e-9 + 25.7 * kTref);
      re.push_back(1e-9 + k * kTref);
      if (k == 30) re.push_back(1e-9 + 30.3 * kTref);
      de.push_back(1e-9 + k * kTref + 20e-12);
    }
    const std::string w = edges_wave("tworef.txt", re, 0.5e-9, de);
    Run r = kcmeas({"loop", "--wave", w, "--window", "20", "--series", g_tmp + "/tworef.csv"});
    check(r.status == 0, "loop two ref edges: status 0 (" + r.err + ")");
    near(r.get("cycles"), 40, 0, "loop two ref edges: one pair a div edge");
    near(r.get("pe_max_ps"), 20, 0.01, "loop two ref edges: each div edge keeps its closer ref edge");
    near(r.get("pe_rms_ps"), 20, 0.01, "loop two ref edges: pe_rms_ps");
    near(r.get("locked"), 1, 0, "loop two ref edges: locked");
    const auto rows = series_rows(g_tmp + "/tworef.csv");
    bool all20 = rows.size() == 40;
    for (const auto& x : rows) all20 = all20 && std::fabs(x[2] - 20) < 0.01;
    check(all20, "loop two ref edges: 40 series rows, each pe 20 ps");
  }
}

// ---- freq ---------------------------------------------------------------------
void test_freq() {
  const double T = 1.0 / 4.1e9;
  std::vector<double> re;
  for (int k = 0; k < 30; ++k) re.push_back(50e-12 + k * T);
  const Pwl clk = clock_pwl(re, 0.4 * T, 15e-12, 0.7);
  const std::string f = write_wave("f41.txt", 50e-12 + 30 * T, 1e-12, corners_of(clk),
                                   {{"v(op)", [clk](double t) { return pwl_at(clk, t); }}});
  Run r = kcmeas({"freq", "--wave", f, "--sig", "v(op)", "--vth", "0.35", "--skip", "5", "--cycles", "10"});
  check(r.status == 0, "freq: status 0 (" + r.err + ")");
  near(r.get("freq_ghz"), 4.1, 1e-4, "freq: 4.1 GHz");
  near(r.get("period_ps"), T * 1e12, 0.01, "freq: period_ps");
  near(r.get("duty_pct"), 40.0, 0.05, "freq: duty 40% (not 60%)");
  // A chirp: period k is 200 + 4 k ps, so the mean period over `cycles` periods after `skip` edges is
  // 200 + 4 (skip + (cycles - 1) / 2) ps: skip 3, cycles 4 gives 218 ps (skip 0 would give 206, the default
  // skip 5 226); high 80 ps each, duty 80 / 218.
  {
    std::vector<double> ce{30e-12};
    for (int k = 0; k < 20; ++k) ce.push_back(ce.back() + 200e-12 + 4e-12 * k);
    const Pwl ch = clock_pwl(ce, 80e-12, 10e-12, 0.7);
    const std::string cw = write_wave("chirp.txt", ce.back() + 150e-12, 1e-12, corners_of(ch),
                                      {{"v(op)", [ch](double t) { return pwl_at(ch, t); }}});
    Run c = kcmeas({"freq", "--wave", cw, "--sig", "v(op)", "--skip", "3", "--cycles", "4"});
    check(c.status == 0, "freq chirp: status 0 (" + c.err + ")");
    near(c.get("period_ps"), 218.0, 0.01, "freq chirp: --skip 3 --cycles 4: mean period 218 ps");
    near(c.get("freq_ghz"), 1e3 / 218.0, 1e-6, "freq chirp: freq_ghz");
    near(c.get("duty_pct"), 80.0 / 218.0 * 100, 0.01, "freq chirp: duty_pct");
    c = kcmeas({"freq", "--wave", cw, "--sig", "v(op)", "--cycles", "4"});
    near(c.get("period_ps"), 226.0, 0.01, "freq chirp: default skip 5: mean period 226 ps");
    c = kcmeas({"freq", "--wave", cw, "--sig", "v(op)", "--skip", "0", "--cycles", "2"});
    near(c.get("period_ps"), 202.0, 0.01, "freq chirp: --skip 0 --cycles 2: mean period 202 ps");
    fails({"freq", "--wave", cw, "--sig", "v(op)", "--skip", "17", "--cycles", "4"},
          "freq chirp: 21 edges cannot give skip 17 + 4 cycles", 1, "freq: 21 rising edges, need 22");
    fails({"freq", "--wave", cw, "--sig", "v(op)", "--skip", "-1"}, "freq: negative --skip", 1,
          "freq: need --cycles >= 1 and --skip >= 0");
    fails({"freq", "--wave", cw, "--sig", "v(op)", "--cycles", "0"}, "freq: --cycles 0", 1,
          "freq: need --cycles >= 1 and --skip >= 0");
    fails({"freq", "--wave", cw, "--sig", "v(op)", "--skip", "1.5"}, "freq: non-integer --skip", 2,
          "--skip must be an integer");
  }
  fails({"freq", "--wave", f, "--sig", "v(op)", "--skip", "5", "--cycles", "40"}, "freq: too few cycles", 1,
        "freq: 30 rising edges, need 46");
  fails({"freq", "--wave", f, "--sig", "v(on)"}, "freq: missing column", 1, "no column 'v(on)'");

  // Ringing: each rising edge overshoots, dips to 0.32 V (above vth - 0.07 V)
  // and rises again; it must count once.
  Pwl ring{{0, 0}};
  const double Tr = 1e-9 / 3.3;
  for (int k = 0; k < 20; ++k) {
    const double t0 = 20e-12 + k * Tr;
    ring.push_back({t0, 0});
    ring.push_back({t0 + 5e-12, 0.40});
    ring.push_back({t0 + 8e-12, 0.32});
    ring.push_back({t0 + 14e-12, 0.7});
    ring.push_back({t0 + Tr / 2, 0.7});
    ring.push_back({t0 + Tr / 2 + 10e-12, 0});
  }
  const std::string rw = write_wave("ring.txt", 20e-12 + 20 * Tr, 2e-12, corners_of(ring),
                                    {{"v(op)", [ring](double t) { return pwl_at(ring, t); }}});
  r = kcmeas({"freq", "--wave", rw, "--sig", "v(op)", "--skip", "2", "--cycles", "15"});
  near(r.get("freq_ghz"), 3.3, 1e-4, "freq: ringing edge counted once (hysteresis)");
}

// ---- edge ---------------------------------------------------------------------
// Rising edges at 1 ns + k * 4 ns (mid-swing); the 4th is at 13 ns, not the 3rd or 5th.
void test_edge() {
  std::vector<double> re;
  for (int k = 0; k < 5; ++k) re.push_back(1e-9 + k * 4e-9);
  const Pwl clk = clock_pwl(re, 1e-9, 20e-12, 0.7);
  const std::string f = write_wave("edge.txt", 21e-9, 5e-12, corners_of(clk),
                                   {{"v(divo)", [clk](double t) { return pwl_at(clk, t); }}});
  Run r = kcmeas({"edge", "--wave", f, "--sig", "v(divo)", "--vth", "0.35", "--nth", "4"});
  check(r.status == 0, "edge: status 0 (" + r.err + ")");
  near(r.get("edge_s") * 1e9, 13.0, 1e-3, "edge: 4th rising edge at 13 ns");
  near(r.get("edges"), 5, 0, "edge: 5 rising edges counted");
  r = kcmeas({"edge", "--wave", f, "--sig", "v(divo)", "--nth", "1"});
  near(r.get("edge_s") * 1e9, 1.0, 1e-3, "edge: 1st rising edge at 1 ns (a rising, not falling, edge)");
  r = kcmeas({"edge", "--wave", f, "--sig", "v(divo)", "--nth", "2", "--after", "6e-9"});
  near(r.get("edge_s") * 1e9, 13.0, 1e-3, "edge: 2nd rising edge after 6 ns at 13 ns");
  near(r.get("edges"), 3, 0, "edge: 3 rising edges after 6 ns");
  fails({"edge", "--wave", f, "--sig", "v(divo)", "--nth", "4", "--after", "6e-9"}, "edge: fewer edges after the time than asked", 1,
        "edge: 3 rising edges, need 4");
  fails({"edge", "--wave", f, "--sig", "v(divo)", "--nth", "6"}, "edge: fewer edges than asked", 1,
        "edge: 5 rising edges, need 6");
  fails({"edge", "--wave", f, "--sig", "v(divo)", "--nth", "0"}, "edge: nth 0", 1, "edge: need --nth >= 1");
  fails({"edge", "--wave", f, "--sig", "v(ref)", "--nth", "1"}, "edge: missing column", 1, "no column 'v(ref)'");
  fails({"edge", "--wave", f, "--sig", "v(divo)"}, "edge: no --nth", 2, "missing --nth");
}

// ---- bands --------------------------------------------------------------------
// 16 bands: fmin(k) = 2.5 * 1.05^k, fmax = 1.12 fmin, so adjacent overlap is
// 1.12/1.05 - 1 = 6.67%; bands above `k1` and `k2` are shifted up so that
// pairs (k1,k1+1) and (k2,k2+1) overlap by exactly ov1 and ov2 percent.
// Rows at vc = 0.2, 0.35, 0.5 (f linear in vc) and an out-of-range vc = 0.6.
std::vector<std::string> band_rows(int k1, double ov1, int k2, double ov2, double* fmax15) {
  std::vector<std::string> rows;
  double g = 1.0;
  for (int k = 0; k < 16; ++k) {
    if (k == k1 + 1) g *= 1.12 / (1.05 * (1 + ov1 / 100));
    if (k == k2 + 1) g *= 1.12 / (1.05 * (1 + ov2 / 100));
    const double lo = 2.5 * std::pow(1.05, k) * g, hi = 1.12 * lo;
    const double vc[4] = {0.2, 0.35, 0.5, 0.6};
    for (double v : vc) {
      const double fr = v > 0.55 ? 5.0 * hi : lo + (hi - lo) * (v - 0.2) / 0.3;
      char b[80];
      std::snprintf(b, sizeof b, "%d,%.3f,%.12g", k, v, fr);
      rows.push_back(b);
    }
    if (k == 15 && fmax15) *fmax15 = hi;
  }
  return rows;
}

std::string band_table(const std::string& file, std::vector<std::string> rows, bool reverse) {
  if (reverse) std::reverse(rows.begin(), rows.end());
  std::string text = "band,vc,f_ghz\n";
  for (const auto& r : rows) text += r + "\n";
  const std::string path = g_tmp + "/" + file;
  write_text(path, text);
  return path;
}

void test_bands() {
  double fmax15 = 0;
  // Pair 3 overlaps by +1%, pair 11 has a 2% gap: worst is 11.
  const auto rows = band_rows(3, 1.0, 11, -2.0, &fmax15);
  for (bool rev : {false, true}) {
    const std::string tag = rev ? " (rows reversed)" : " (rows in order)";
    const std::string t = band_table(rev ? "b1r.csv" : "b1.csv", rows, rev);
    Run r = kcmeas({"bands", "--table", t, "--vlo", "0.2", "--vhi", "0.5"});
    check(r.status == 0, "bands: status 0" + tag + " " + r.err);
    near(r.get("overlap_min_pct"), -2.0, 1e-6, "bands: gap gives -2%" + tag);
    near(r.get("worst_pair"), 11, 0, "bands: worst pair 11" + tag);
    near(r.get("fmin_ghz"), 2.5, 1e-9, "bands: fmin_ghz" + tag);
    near(r.get("fmax_ghz"), fmax15, 1e-6, "bands: fmax_ghz" + tag);
    near(r.get("monotonic"), 1, 0, "bands: monotonic" + tag);
    near(r.get("bands"), 16, 0, "bands: 16 bands" + tag);
  }
  // Two gaps of unequal size, in both band orders: (-3%, -2%) -> pair 3,
  // (-2%, -3%) -> pair 11; a "first gap found" or "last gap found" bug fails one.
  struct Gaps {
    double ov3, ov11, worst;
    int pair;
  };
  for (const Gaps& gp : {Gaps{-3.0, -2.0, -3.0, 3}, Gaps{-2.0, -3.0, -3.0, 11}}) {
    const auto rows2 = band_rows(3, gp.ov3, 11, gp.ov11, nullptr);
    for (bool rev : {false, true}) {
      const std::string tag = " (gaps " + std::to_string(gp.ov3) + "," + std::to_string(gp.ov11) +
                              (rev ? ", rows reversed)" : ", rows in order)");
      Run r = kcmeas({"bands", "--table", band_table("b2.csv", rows2, rev), "--vlo", "0.2", "--vhi", "0.5"});
      near(r.get("overlap_min_pct"), gp.worst, 1e-6, "bands: worst overlap" + tag);
      near(r.get("worst_pair"), gp.pair, 0, "bands: worst pair" + tag);
    }
  }
  // Without --vhi the vc = 0.6 rows (5x fmax) count.
  Run r = kcmeas({"bands", "--table", band_table("b3.csv", rows, false)});
  near(r.get("fmax_ghz"), 5 * fmax15, 1e-5, "bands: rows outside [vlo,vhi] count without the limits");
  // Non-monotonic: band 7's rows raised above band 8.
  {
    auto bad = rows;
    for (auto& s : bad)
      if (s.rfind("7,", 0) == 0) {
        char b[80];
        double v, fr;
        std::sscanf(s.c_str() + 2, "%lf,%lf", &v, &fr);
        std::snprintf(b, sizeof b, "7,%.3f,%.12g", v, fr * 1.2);
        s = b;
      }
    r = kcmeas({"bands", "--table", band_table("b4.csv", bad, false), "--vlo", "0.2", "--vhi", "0.5"});
    near(r.get("monotonic"), 0, 0, "bands: band 7 above band 8 is not monotonic");
  }
  // Missing band, single vc, malformed rows.
  {
    std::vector<std::string> miss, one;
    for (const auto& s : rows) {
      if (s.rfind("6,", 0) != 0) miss.push_back(s);
      if (s.rfind("9,", 0) != 0 || s.find(",0.200,") != std::string::npos) one.push_back(s);
    }
    fails({"bands", "--table", band_table("m.csv", miss, false)}, "bands: band 6 missing", 1, "bands: band 6 missing");
    fails({"bands", "--table", band_table("o.csv", one, false)}, "bands: band 9 with one vc", 1,
          "bands: band 9 has fewer than 2 vc values");
    auto g1 = rows;
    g1[17] = "4,0.35,4.1GHz";
    fails({"bands", "--table", band_table("g1.csv", g1, false)}, "bands: garbled frequency", 1,
          "line 19: not a finite number: '4.1GHz'");
    auto g2 = rows;
    g2[5] = "1,0.35";
    fails({"bands", "--table", band_table("g2.csv", g2, false)}, "bands: short row", 1, "line 7: 2 fields, need 3");
    auto g3 = rows;
    g3[9] = "2.5,0.35,3.0";
    fails({"bands", "--table", band_table("g3.csv", g3, false)}, "bands: non-integer band", 1,
          "line 11: not an integer: '2.5'");
    write_text(g_tmp + "/nohead.csv", "0,0.2,3.0\n0,0.5,3.3\n1,0.2,3.2\n1,0.5,3.5\n");
    fails({"bands", "--table", g_tmp + "/nohead.csv"}, "bands: no header", 1,
          "line 1: header must be 'band,vc,f_ghz'");
    fails({"bands", "--table", band_table("b5.csv", rows, false), "--vlo", "0.5", "--vhi", "0.2"},
          "bands: vlo above vhi", 1, "bands: --vlo must not exceed --vhi");
    fails({"bands", "--table", band_table("b6.csv", rows, false), "--vlo", "0.7"}, "bands: no row in the window",
          1, "bands: no row with vc inside [vlo, vhi]");
    write_text(g_tmp + "/oneband.csv", "band,vc,f_ghz\n3,0.2,3.0\n3,0.5,3.3\n");
    fails({"bands", "--table", g_tmp + "/oneband.csv"}, "bands: a single band", 1, "bands: only one band in the table");
    write_text(g_tmp + "/negband.csv", "band,vc,f_ghz\n0,0.2,3.0\n-1,0.5,3.3\n");
    fails({"bands", "--table", g_tmp + "/negband.csv"}, "bands: negative band", 1, "line 3: negative band");
    write_text(g_tmp + "/zerof.csv", "band,vc,f_ghz\n0,0.2,3.0\n0,0.5,0\n");
    fails({"bands", "--table", g_tmp + "/zerof.csv"}, "bands: zero frequency", 1, "line 3: frequency must be positive");
    fails({"bands", "--table", g_tmp + "/no-such.csv"}, "bands: missing table", 1, "cannot open table");
    write_text(g_tmp + "/empty.csv", "");
    fails({"bands", "--table", g_tmp + "/empty.csv"}, "bands: empty table", 1, "empty.csv: empty table");
  }
}

// ---- intervals ------------------------------------------------------------------
void test_intervals() {
  const double T = 1.0 / 4.1e9;
  const std::vector<int> seq = {16, 17, 15, 16, 18, 14};
  std::vector<double> ce, de;
  for (int k = 0; k < 230; ++k) ce.push_back(100e-12 + k * T);
  int at = 3;
  for (int i = 0; i < 12; ++i) {  // div rises 15 ps after clock edge `at`
    de.push_back(ce[at] + 15e-12);
    at += seq[i % seq.size()];
  }
  const Pwl clk = clock_pwl(ce, T / 2, 12e-12, 0.7);
  const Pwl div = clock_pwl(de, 4 * T, 12e-12, 0.7);
  auto c = corners_of(clk);
  auto d = corners_of(div);
  c.insert(c.end(), d.begin(), d.end());
  const std::string w =
      write_wave("iv.txt", ce.back() + T / 4, 3e-12, c,
                 {{"v(ckp)", [clk](double t) { return pwl_at(clk, t); }},
                  {"v(divo)", [div](double t) { return pwl_at(div, t); }}});
  Run r = kcmeas({"intervals", "--wave", w, "--clk", "v(ckp)", "--div", "v(divo)", "--vth", "0.35",
                  "--expect", "16,17,15,16,18,14"});
  check(r.status == 0, "intervals: status 0 " + r.err);
  near(r.get("count"), 11, 0, "intervals: 11 intervals between 12 div edges");
  near(r.get("errors"), 0, 0, "intervals: matching sequence");
  near(r.get("first_error"), -1, 0, "intervals: no first error");
  near(r.get("high_periods_min"), 4.0, 0, "intervals: div high 4 periods (min)");
  near(r.get("high_periods_max"), 4.0, 0, "intervals: div high 4 periods (max)");
  near(r.get("clk_period_ps"), T * 1e12, 0.01, "intervals: clock period");
  r = kcmeas({"intervals", "--wave", w, "--expect", "16,17,15,16,18,15"});
  near(r.get("errors"), 1, 0, "intervals: one wrong entry (index 5 only)");
  near(r.get("first_error"), 5, 0, "intervals: first error at 5");
  r = kcmeas({"intervals", "--wave", w, "--expect", "17,15,16,18,14,16"});
  near(r.get("errors"), 11, 0, "intervals: sequence shifted by one: every interval wrong");
  r = kcmeas({"intervals", "--wave", w, "--expect", "17,15,16,18,14,16", "--skip", "1"});
  near(r.get("errors"), 0, 0, "intervals: --skip 1 realigns");
  fails({"intervals", "--wave", w, "--expect", "16,x,15"}, "intervals: garbled --expect", 1,
        "--expect: not a finite number: 'x'");
  fails({"intervals", "--wave", w}, "intervals: no --expect", 2, "missing --expect");
  fails({"intervals", "--wave", w, "--expect", "16,0,15"}, "intervals: a zero count", 1,
        "--expect: counts must be positive");
  fails({"intervals", "--wave", w, "--expect", "16", "--skip", "-1"}, "intervals: negative --skip", 1,
        "intervals: --skip must be >= 0");
  fails({"intervals", "--wave", w, "--expect", "16", "--skip", "11"}, "intervals: skip leaves one div edge", 1,
        "intervals: fewer than 2 div edges after skipping 11");
  fails({"intervals", "--wave", w, "--expect", "16", "--clk", "v(ck)"}, "intervals: missing clock column", 1,
        "no column 'v(ck)'");
}

// ---- charge --------------------------------------------------------------------
void test_charge() {
  // Triangle pulses of 100 ps base at 10.5 ns + p*4 ns: peak -90..-110 uA,
  // area = 0.5 * 100 ps * peak = -5 fC at 100 uA.
  const double peaks[5] = {100e-6, 90e-6, 110e-6, 100e-6, 100e-6};
  Pwl p{{0, 0}};
  for (int k = 0; k < 5; ++k) {
    const double t0 = 10.5e-9 + k * 4e-9;
    p.push_back({t0, 0});
    p.push_back({t0 + 50e-12, -peaks[k]});
    p.push_back({t0 + 100e-12, 0});
  }
  const std::string w = write_wave("q.txt", 32e-9, 7e-12, corners_of(p),
                                   {{"i(vout)", [p](double t) { return pwl_at(p, t); }}});
  Run r = kcmeas({"charge", "--wave", w, "--current", "i(vout)", "--t0", "10e-9", "--period", "4e-9",
                  "--periods", "5"});
  check(r.status == 0, "charge: status 0 " + r.err);
  near(r.get("charge_fc"), -5.0, 1e-6, "charge: -5 fC per period (sign, factor)");
  near(r.get("charge_spread_fc"), 1.0, 1e-6, "charge: spread 5.5 - 4.5 fC");
  fails({"charge", "--wave", w, "--current", "i(vout)", "--t0", "10e-9", "--period", "4e-9",
         "--periods", "6"},
        "charge: periods past the end of the record", 1,
        "charge: span [t0, t0 + periods*period] is outside the record");
  fails({"charge", "--wave", w, "--current", "i(vx)", "--t0", "10e-9", "--period", "4e-9",
         "--periods", "5"},
        "charge: missing column", 1, "no column 'i(vx)'");
  fails({"charge", "--wave", w, "--current", "i(vout)", "--t0", "10e-9", "--period", "0", "--periods", "5"},
        "charge: period 0", 1, "charge: need --period > 0 and --periods >= 1");
  fails({"charge", "--wave", w, "--current", "i(vout)", "--t0", "5e-9", "--period", "4e-9", "--periods", "0"},
        "charge: no period", 1, "charge: need --period > 0 and --periods >= 1");
  fails({"charge", "--wave", w, "--current", "i(vout)", "--period", "4e-9", "--periods", "5"}, "charge: no --t0",
        2, "missing --t0");
  fails({"charge", "--wave", w, "--current", "i(vout)", "--t0", "-1e-9", "--period", "4e-9", "--periods", "1"},
        "charge: span before the record", 1, "charge: span [t0, t0 + periods*period] is outside the record");
}

// ---- malformed wave files and library primitives ---------------------------------
void test_inputs() {
  const std::string good =
      " time            v(op)          \n"
      " 0.00000000e+00  0.00000000e+00 \n"
      " 1.00000000e-10  7.00000000e-01 \n"
      " 1.00000000e-10  7.00000000e-01 \n"  // repeated time point: accepted
      " 2.00000000e-10  0.00000000e+00 \n"
      " 3.00000000e-10  7.00000000e-01 \n"
      " 4.00000000e-10  0.00000000e+00 \n"
      " 5.00000000e-10  7.00000000e-01 \n";
  write_text(g_tmp + "/good.txt", good);
  Run r = kcmeas({"freq", "--wave", g_tmp + "/good.txt", "--sig", "V(OP)", "--skip", "0", "--cycles", "2"});
  near(r.get("freq_ghz"), 5.0, 1e-6, "input: repeated time point accepted, names case-blind");
  near(r.get("duty_pct"), 50.0, 1e-6, "input: triangle duty 50%");

  struct Bad {
    std::string name, text, expect;  // expect: the message after the file's name
  };
  const std::vector<Bad> bad = {
      {"empty file", "", ": empty file"},
      {"blank file", "\n  \n", ": empty file"},
      {"no header", " 0.00000000e+00  0.00000000e+00 \n 1.00000000e-10  7.00000000e-01 \n",
       ": no header line starting with 'time'"},
      {"header only", " time v(op)\n", ": fewer than 2 data rows"},
      {"garbled number", " time v(op)\n 0.0e+00 0.0e+00\n 1.0e-10 7.0e-0x\n 2.0e-10 0.0\n",
       " line 3: not a finite number: '7.0e-0x'"},
      {"nan", " time v(op)\n 0.0e+00 0.0e+00\n 1.0e-10 nan\n 2.0e-10 0.0\n", " line 3: not a finite number: 'nan'"},
      {"truncated row", " time v(op)\n 0.0e+00 0.0e+00\n 1.0e-10 7.0e-01\n 2.0e-10\n",
       " line 4: 1 fields, header has 2"},
      {"extra field", " time v(op)\n 0.0e+00 0.0e+00 1\n 1.0e-10 7.0e-01\n", " line 2: 3 fields, header has 2"},
      {"decreasing time", " time v(op)\n 0.0e+00 0.0\n 2.0e-10 0.7\n 1.0e-10 0.0\n 3.0e-10 0.7\n",
       " line 4: time decreases"},
  };
  for (const auto& b : bad) {
    write_text(g_tmp + "/bad.txt", b.text);
    fails({"freq", "--wave", g_tmp + "/bad.txt", "--sig", "v(op)", "--skip", "0", "--cycles", "1"},
          "input: " + b.name, 1, "kcmeas: error: " + g_tmp + "/bad.txt" + b.expect);
    throws([&] { kc::parse_wave(b.text, b.name); }, "library: parse_wave on " + b.name, b.name + b.expect);
  }
  fails({"freq", "--wave", g_tmp + "/does-not-exist.txt", "--sig", "v(op)"}, "input: missing file", 1,
        "cannot open wave file '" + g_tmp + "/does-not-exist.txt'");
  fails({"nosuch"}, "cli: unknown subcommand", 2, "unknown subcommand 'nosuch'");
  fails({}, "cli: no subcommand", 2, "kcmeas: no subcommand\nusage:");

  // Trapezoid over non-uniform steps, partial end steps interpolated.
  const std::vector<double> t = {0, 1, 1, 3, 6}, v = {0, 2, 2, 2, 8};
  near(kc::integrate(t, v, 0, 6), 1 + 4 + 15, 1e-12, "integrate: whole record");
  near(kc::integrate(t, v, 0.5, 4.5), 0.5 * (1 + 2) / 2 + 4 + 1.5 * (2 + 5) / 2, 1e-12,
       "integrate: partial steps");
  // Hysteresis arming: a signal starting above vth - hyst has no first edge.
  const std::vector<double> tt = {0, 1, 2, 3, 4}, vv = {0.3, 0.7, 0.0, 0.7, 0.0};
  const auto e = kc::rising_edges(tt, vv, 0.35, 0.07);
  check(e.size() == 1 && std::fabs(e[0] - 2.5) < 1e-12, "edges: not armed at 0.3 V, one edge at 2.5");
  const auto fe = kc::falling_edges(tt, vv, 0.35, 0.07);
  check(fe.size() == 2 && std::fabs(fe[0] - 1.5) < 1e-12 && std::fabs(fe[1] - 3.5) < 1e-12,
        "edges: falling at 1.5 and 3.5");
}

}  // namespace

int main(int argc, char** argv) {
  return test_main(argc, argv, "test_meas", [] {
    test_inputs();
    test_loop();
    test_loop_lock();
    test_loop_pairing();
    test_freq();
    test_edge();
    test_bands();
    test_intervals();
    test_charge();
  });
}
