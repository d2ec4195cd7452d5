// testlib.h: the shared known-answer test helpers of kcmeas's test programs (tests/meas/test_*.cpp).
// Every signal is written by the test program to a temporary folder, in the exact layout ngspice's wrdata
// uses with wr_singlescale and wr_vecnames (a header of names, then " %.8e" columns). Waveforms are
// piecewise linear with a sample at every corner, so linear interpolation gives exact crossing times and
// exact trapezoid integrals. Each program: `test_X --kcmeas PATH/kcmeas`, last line "N passed, M failed".
#pragma once
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace kct {

inline int g_pass = 0, g_fail = 0;
inline std::string g_kcmeas, g_tmp;


inline void check(bool ok, const std::string& what) {
  if (ok) {
    ++g_pass;
  } else {
    ++g_fail;
    std::printf("FAIL: %s\n", what.c_str());
  }
}

inline void near(double got, double want, double tol, const std::string& what) {
  std::ostringstream s;
  s << what << ": got " << got << ", want " << want << " +- " << tol;
  check(std::isfinite(got) && std::fabs(got - want) <= tol, s.str());
}

// ---- piecewise-linear signals ------------------------------------------------
using Pwl = std::vector<std::pair<double, double>>;  // (t, v) corners, t non-decreasing

// Value of a PWL signal at t (held flat outside its corners).
inline double pwl_at(const Pwl& p, double t) {
  if (t <= p.front().first) return p.front().second;
  if (t >= p.back().first) return p.back().second;
  auto it = std::upper_bound(p.begin(), p.end(), t,
                             [](double x, const std::pair<double, double>& c) { return x < c.first; });
  const auto& b = *it;
  const auto& a = *(it - 1);
  if (b.first == a.first) return b.second;
  return a.second + (b.second - a.second) * (t - a.first) / (b.first - a.first);
}

// A logic clock 0..vdd: rising edges start at each rise[k] (10%..90% is not
// modelled: the ramp is linear over tr), high for `high` measured at mid-swing.
inline Pwl clock_pwl(const std::vector<double>& rise, double high, double tr, double vdd) {
  Pwl p{{0.0, 0.0}};
  for (double r : rise) {
    const double t0 = r - tr / 2;  // mid-swing crossing exactly at r
    p.push_back({t0, 0.0});
    p.push_back({t0 + tr, vdd});
    p.push_back({t0 + high, vdd});
    p.push_back({t0 + high + tr, 0.0});
  }
  return p;
}

struct Col {
  std::string name;
  std::function<double(double)> f;
};

// Samples columns on the union of `corners` and a uniform grid of step dt
// over [0, tend], and writes them like ngspice wrdata.
inline std::string write_wave(const std::string& file, double tend, double dt,
                       std::vector<double> corners, const std::vector<Col>& cols) {
  for (double t = 0; t <= tend; t += dt) corners.push_back(t);
  corners.push_back(tend);
  std::sort(corners.begin(), corners.end());
  std::vector<double> ts;
  for (double t : corners)
    if (t >= 0 && t <= tend && (ts.empty() || t - ts.back() > 1e-16)) ts.push_back(t);
  const std::string path = g_tmp + "/" + file;
  std::FILE* f = std::fopen(path.c_str(), "w");
  std::fprintf(f, " %-15s", "time");
  for (const auto& c : cols) std::fprintf(f, " %-15s", c.name.c_str());
  std::fprintf(f, "\n");
  for (double t : ts) {
    std::fprintf(f, " %.8e ", t);
    for (const auto& c : cols) std::fprintf(f, " %.8e ", c.f(t));
    std::fprintf(f, "\n");
  }
  std::fclose(f);
  return path;
}

inline std::vector<double> corners_of(const Pwl& p) {
  std::vector<double> t;
  for (const auto& c : p) t.push_back(c.first);
  return t;
}

inline void write_text(const std::string& path, const std::string& text) {
  std::ofstream(path) << text;
}

// ---- running the tool ------------------------------------------------------
struct Run {
  int status = -1;
  std::string out, err;
  std::map<std::string, double> fig;
  double get(const std::string& k) const {
    auto it = fig.find(k);
    return it == fig.end() ? NAN : it->second;
  }
};

inline std::string quote(const std::string& s) {
  std::string q = "'";
  for (char c : s) q += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return q + "'";
}

inline std::string slurp(const std::string& path) {
  std::ifstream f(path);
  std::ostringstream s;
  s << f.rdbuf();
  return s.str();
}

inline Run kcmeas(const std::vector<std::string>& args) {
  std::string cmd = quote(g_kcmeas);
  for (const auto& a : args) cmd += " " + quote(a);
  const std::string o = g_tmp + "/stdout.txt", e = g_tmp + "/stderr.txt";
  cmd += " >" + quote(o) + " 2>" + quote(e);
  Run r;
  const int st = std::system(cmd.c_str());
  r.status = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
  r.out = slurp(o);
  r.err = slurp(e);
  std::istringstream is(r.out);
  std::string name, eq, val;
  while (is >> name >> eq >> val)
    if (eq == "=") r.fig[name] = std::strtod(val.c_str(), nullptr);
  return r;
}

// A failure with its message checked: exit status `status` (1: bad input or a figure that cannot be
// measured, 2: a usage error), no figure on stdout, and `expect` (a part of the message, not empty) on
// stderr. A test that only sees "some failure" passes for the wrong reason too (a typo in the option, a
// missing file), so every bad-input case names the message it expects.
inline void fails(const std::vector<std::string>& args, const std::string& what, int status,
                  const std::string& expect) {
  const Run r = kcmeas(args);
  check(!expect.empty() && r.status == status && r.out.empty() && r.err.find(expect) != std::string::npos,
        what + " must fail with status " + std::to_string(status) + " and '" + expect + "' on stderr (status " +
            std::to_string(r.status) + ", stdout '" + r.out + "', stderr '" + r.err + "')");
}

// The same for a library call: `f` must throw a std::exception whose what() holds `expect`.
inline void throws(const std::function<void()>& f, const std::string& what, const std::string& expect) {
  std::string msg = "(nothing thrown)";
  bool ok = false;
  try {
    f();
  } catch (const std::exception& e) {
    msg = e.what();
    ok = !expect.empty() && msg.find(expect) != std::string::npos;
  }
  check(ok, what + " must throw '" + expect + "' (got '" + msg + "')");
}

// The old form checks only that it failed, not why: give the status and the expected message instead.
[[deprecated("give the exit status and the expected error text: fails(args, what, status, expect)")]]
inline void fails(const std::vector<std::string>& args, const std::string& what) {
  const Run r = kcmeas(args);
  check(r.status != 0 && r.out.empty() && !r.err.empty(),
        what + " must fail (status " + std::to_string(r.status) + ", stdout '" + r.out + "')");
}

// main() of a test program: parses --kcmeas, makes the temporary folder, runs `body`, removes the
// folder and prints the closing line. A missing --kcmeas or folder is a failure, never a pass.
inline int test_main(int argc, char** argv, const char* prog, const std::function<void()>& body) {
  for (int i = 1; i + 1 < argc; i += 2) {
    const std::string a = argv[i];
    if (a == "--kcmeas") g_kcmeas = argv[i + 1];
  }
  if (g_kcmeas.empty()) {
    std::printf("usage: %s --kcmeas PATH\n0 passed, 1 failed\n", prog);
    return 1;
  }
  const char* base = std::getenv("TMPDIR");
  std::string tmpl = std::string(base && *base ? base : "/tmp") + "/kcmeas_test.XXXXXX";
  std::vector<char> buf(tmpl.begin(), tmpl.end());
  buf.push_back('\0');
  if (!mkdtemp(buf.data())) {
    std::printf("cannot make a temporary folder\n0 passed, 1 failed\n");
    return 1;
  }
  g_tmp = buf.data();
  body();
  std::system(("rm -rf " + quote(g_tmp)).c_str());
  std::printf("%d passed, %d failed\n", g_pass, g_fail);
  return g_fail > 0 ? 1 : 0;
}

}  // namespace kct
