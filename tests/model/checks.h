// tests/model/checks.h: the counting checks the model's known-answer tests share (tests/model/test_noise.cpp,
// tests/model/test_spur.cpp): check counts a pass or prints "FAIL: what"; near and near_rel compare with an
// absolute or a relative tolerance (a non-finite value fails); throws wants an exception whose text contains
// `text`. Each test program prints "N passed, M failed" from g_pass and g_fail at its end.
#pragma once
#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <sstream>
#include <string>

namespace kc_test {
inline int g_pass = 0, g_fail = 0;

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
inline void near_rel(double got, double want, double rel, const std::string& what) {
  near(got, want, std::fabs(want) * rel, what);
}
// f() must throw an exception whose text contains `text`
inline void throws(const std::function<void()>& f, const std::string& text, const std::string& what) {
  try {
    f();
    check(false, what + ": did not throw");
  } catch (const std::exception& e) {
    const std::string m = e.what();
    check(m.find(text) != std::string::npos, what + ": message \"" + m + "\" lacks \"" + text + "\"");
  }
}
}  // namespace kc_test
