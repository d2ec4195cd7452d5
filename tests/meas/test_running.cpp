// test_running: known-answer tests of `kcmeas running` (meas/sub_running.cpp), whether a ring runs at the end of
// a record. Usage: test_running --kcmeas PATH/kcmeas. Last line "N passed, M failed".
//
// The signals: p = vcm + a sin(2 pi f (t - ts)) and n = vcm - a sin(...) (a differential ring running at f from
// ts, its outputs in antiphase), sampled every 2 ps over 6 ns; before ts (and after a stop) both sit at the
// latched level vcm, so d = p - n = 0 there. The window is the last 2 ns.
#include <cmath>
#include <string>
#include <vector>

#include "testlib.h"

using namespace kct;

namespace {

const double tend = 6e-9, dt = 2e-12, vcm = 0.302, pi = 3.141592653589793;

// a ring at f (Hz) and amplitude a (V) from ts to te (both in s), latched at vcm outside
std::string ring(const std::string& file, double f, double a, double ts, double te = 1e9, bool swap = false) {
  auto d = [=](double t) { return (t < ts || t > te) ? 0.0 : a * std::sin(2 * pi * f * (t - ts)); };
  const double s = swap ? -1 : 1;
  return write_wave(file, tend, dt, {},
                    {{"v(op)", [=](double t) { return vcm + s * d(t); }},
                     {"v(on)", [=](double t) { return vcm - s * d(t); }}});
}

Run running(const std::string& path, std::vector<std::string> extra = {}) {
  std::vector<std::string> a{"running", "--wave", path, "--p", "v(op)", "--n", "v(on)", "--window", "2e-9"};
  for (auto& x : extra) a.push_back(x);
  return kcmeas(a);
}

// the rising zero crossings of sin(2 pi f (t - ts)) inside [lo, hi]: t = ts + k / f, k >= 1 (the first, at k = 0,
// is not armed: d starts at 0, not below -hyst)
int crossings(double f, double ts, double lo, double hi) {
  int c = 0;
  for (int k = 1; ts + k / f <= hi; ++k)
    if (ts + k / f >= lo) ++c;
  return c;
}

void known_answers() {
  // a ring at 3.4 GHz from 0.5 ns: running, its frequency, the window's edges, the swing 2 a x 2 (p - n)
  {
    const double f = 3.4e9, ts = 0.5e-9;
    const Run r = running(ring("r34.txt", f, 0.3, ts));
    check(r.status == 0, "running: 3.4 GHz ring runs (status " + std::to_string(r.status) + ", " + r.err + ")");
    near(r.get("running"), 1, 0, "running: 3.4 GHz ring is running");
    near(r.get("freq_ghz"), 3.4, 0.005, "running: 3.4 GHz ring's frequency");
    near(r.get("edges_window"), crossings(f, ts, tend - 2e-9, tend), 0, "running: 3.4 GHz ring's edges in the window");
    near(r.get("swing_v"), 1.2, 0.005, "running: swing of d = p - n, 4 a");
    near(r.get("start_ns"), (ts + 1 / f) * 1e9, 0.003, "running: start, the first armed edge after 0.5 ns");
    near(r.get("edges_total"), crossings(f, ts, 0, tend), 0, "running: edges over the whole record");
    near(r.get("p_end_v") + r.get("n_end_v"), 2 * vcm, 1e-6, "running: p_end + n_end = 2 vcm");
  }
  // half the frequency (a factor of 2 caught), started later: start_ns follows
  {
    const double f = 1.7e9, ts = 1.3e-9;
    const Run r = running(ring("r17.txt", f, 0.3, ts));
    near(r.get("running"), 1, 0, "running: 1.7 GHz ring is running");
    near(r.get("freq_ghz"), 1.7, 0.003, "running: 1.7 GHz ring's frequency (not 3.4)");
    near(r.get("edges_window"), crossings(f, ts, tend - 2e-9, tend), 0, "running: 1.7 GHz ring's edges in the window");
    near(r.get("start_ns"), (ts + 1 / f) * 1e9, 0.003, "running: 1.7 GHz ring's start");
  }
  // p and n swapped: still running at the same frequency, its edges half a period later
  {
    const double f = 3.4e9, ts = 0.5e-9;
    const Run r = running(ring("r34s.txt", f, 0.3, ts, 1e9, true));
    near(r.get("running"), 1, 0, "running: swapped outputs still running");
    near(r.get("freq_ghz"), 3.4, 0.005, "running: swapped outputs' frequency");
    near(r.get("start_ns"), (ts + 0.5 / f) * 1e9, 0.003, "running: swapped outputs' start, half a period earlier");
  }
  // latched: p = n = vcm throughout
  {
    const Run r = running(ring("latched.txt", 3.4e9, 0.0, 0));
    check(r.status == 0, "running: latched record measures (status " + std::to_string(r.status) + ", " + r.err + ")");
    near(r.get("running"), 0, 0, "running: latched ring is not running");
    near(r.get("edges_window"), 0, 0, "running: latched ring, no edges in the window");
    near(r.get("edges_total"), 0, 0, "running: latched ring, no edges at all");
    near(r.get("freq_ghz"), 0, 0, "running: latched ring, frequency 0");
    near(r.get("start_ns"), -1, 0, "running: latched ring, no start");
    near(r.get("swing_v"), 0, 1e-9, "running: latched ring, no swing");
    near(r.get("p_end_v"), vcm, 1e-6, "running: latched p at vcm");
    near(r.get("n_end_v"), vcm, 1e-6, "running: latched n at vcm");
  }
  // ran from 0.5 ns, then stopped (latched) at 3 ns, before the window: not running, its edges counted in the total
  {
    const double f = 3.4e9, ts = 0.5e-9, te = 3e-9;
    const Run r = running(ring("stopped.txt", f, 0.3, ts, te));
    near(r.get("running"), 0, 0, "running: a ring that stopped before the window is not running");
    near(r.get("edges_window"), 0, 0, "running: stopped ring, no edges in the window");
    near(r.get("edges_total"), crossings(f, ts, 0, te), 0, "running: stopped ring's edges before it stopped");
  }
  // a wobble below the hysteresis (40 mV on each output: d = 80 mV < 2 x 0.1): not running
  {
    const Run r = running(ring("wobble.txt", 3.4e9, 0.04, 0.5e-9));
    near(r.get("running"), 0, 0, "running: a wobble inside the hysteresis is not running");
    near(r.get("edges_total"), 0, 0, "running: a wobble inside the hysteresis gives no edges");
  }
  // started late in the window: 2 edges there, below min_edges 3 (and running with --min-edges 2)
  {
    const double f = 1.0e9, ts = tend - 2.5e-9;  // edges at tend - 1.5 ns and tend - 0.5 ns
    const Run r = running(ring("late.txt", f, 0.3, ts));
    near(r.get("edges_window"), 2, 0, "running: late start, 2 edges in the window");
    near(r.get("running"), 0, 0, "running: late start, below --min-edges 3");
    const Run r2 = running(g_tmp + "/late.txt", {"--min-edges", "2"});
    near(r2.get("running"), 1, 0, "running: late start, running with --min-edges 2");
  }
  // the start seen from the end: a burst at 0.5..1.5 ns, latched, then running again from 2.2 ns: start_ns is the
  // second train's first edge, not the burst's
  {
    const double f = 3.4e9;
    auto d = [=](double t) {
      if (t >= 0.5e-9 && t <= 1.5e-9) return 0.3 * std::sin(2 * pi * f * (t - 0.5e-9));
      if (t >= 2.2e-9) return 0.3 * std::sin(2 * pi * f * (t - 2.2e-9));
      return 0.0;
    };
    const std::string path = write_wave("restart.txt", tend, dt, {},
                                        {{"v(op)", [=](double t) { return vcm + d(t); }},
                                         {"v(on)", [=](double t) { return vcm - d(t); }}});
    const Run r = running(path);
    near(r.get("running"), 1, 0, "running: restarted ring is running");
    near(r.get("start_ns"), (2.2e-9 + 1 / f) * 1e9, 0.003, "running: restarted ring's start is the last train's");
  }
}

void bad_inputs() {
  const std::string clean = ring("clean.txt", 3.4e9, 0.3, 0.5e-9);
  fails({"running", "--wave", g_tmp + "/none.txt", "--p", "v(op)", "--n", "v(on)", "--window", "2e-9"},
        "running: missing file", 1, "cannot open");
  fails({"running", "--wave", clean, "--p", "v(nope)", "--n", "v(on)", "--window", "2e-9"}, "running: missing p column", 1,
        "v(nope)");
  fails({"running", "--wave", clean, "--p", "v(op)", "--n", "v(nope)", "--window", "2e-9"}, "running: missing n column", 1,
        "v(nope)");
  write_text(g_tmp + "/garbled.txt", " time v(op) v(on)\n 0 0 0\n 1e-12 0.1 abc\n 2e-12 0.2 0\n");
  fails({"running", "--wave", g_tmp + "/garbled.txt", "--p", "v(op)", "--n", "v(on)", "--window", "1e-12"},
        "running: garbled file", 1, "garbled.txt");
  write_text(g_tmp + "/short.txt", " time v(op) v(on)\n 0 0 0\n 1e-12 0.1 0\n 2e-12 0.2 0\n");
  fails({"running", "--wave", g_tmp + "/short.txt", "--p", "v(op)", "--n", "v(on)"}, "running: no --window", 2,
        "missing --window");
  fails({"running", "--wave", clean, "--p", "v(op)", "--n", "v(on)", "--window", "7e-9"}, "running: window past the record",
        1, "longer than the record");
  fails({"running", "--wave", clean, "--p", "v(op)", "--n", "v(on)", "--window", "0"}, "running: zero window", 2,
        "--window must be positive");
  fails({"running", "--wave", clean, "--p", "v(op)", "--n", "v(on)", "--window", "2e-9", "--hyst", "0"},
        "running: zero hysteresis", 2, "--hyst must be positive");
  fails({"running", "--wave", clean, "--p", "v(op)", "--n", "v(on)", "--window", "2e-9", "--min-edges", "1"},
        "running: min-edges 1", 2, "--min-edges must be at least 2");
  fails({"running", "--wave", clean, "--n", "v(on)", "--window", "2e-9"}, "running: no --p", 2, "missing --p");
}

}  // namespace

int main(int argc, char** argv) {
  return test_main(argc, argv, "test_running", [] {
    known_answers();
    bad_inputs();
  });
}
