// test_spe: known-answer tests of `kcmeas qlin` (meas/sub_spe.cpp), the pump mismatch bench's line fit. Usage: test_spe --kcmeas PATH/kcmeas. Last line "N passed, M failed".
#include <string>
#include <vector>

#include "testlib.h"

using namespace kct;

namespace {

void fails_with(const std::vector<std::string>& a, const std::string& text, const std::string& what) {
  const Run r = kcmeas(a);
  check(r.status != 0 && r.out.empty() && r.err.find(text) != std::string::npos,
        what + ": must fail saying '" + text + "' (status " + std::to_string(r.status) + ", stderr '" + r.err + "')");
}

void test_qlin() {
  // Q = 0.1 (dt - 4): offset +4 ps, gain 0.1 fC/ps, in either order of points
  for (bool rev : {false, true}) {
    std::string d = rev ? "20,5,0,-5,-20" : "-20,-5,0,5,20", q = rev ? "1.6,0.1,-0.4,-0.9,-2.4" : "-2.4,-0.9,-0.4,0.1,1.6";
    Run r = kcmeas({"qlin", "--dt", d, "--q", q, "--name", "pfd"});
    check(r.status == 0, "qlin: status 0 " + r.err);
    near(r.get("pfd_gain"), 0.1, 1e-9, std::string("qlin: gain") + (rev ? " (reversed)" : ""));
    near(r.get("pfd_offset"), 4.0, 1e-7, std::string("qlin: offset sign and size") + (rev ? " (reversed)" : ""));
    near(r.get("pfd_resid_max"), 0.0, 1e-9, "qlin: a line has no residual");
    near(r.get("pfd_centre_ratio"), 1.0, 1e-9, "qlin: a line's centre slope is its slope");
  }
  // a dead zone of +-5 ps: Q = 0 inside, 0.1 (dt -+ 5) outside; centre ratio well below 1
  Run z = kcmeas({"qlin", "--dt", "-20,-10,-5,5,10,20", "--q", "-1.5,-0.5,0,0,0.5,1.5"});
  near(z.get("q_gain_centre"), 0.0, 1e-12, "qlin: dead zone centre slope");
  check(z.get("q_centre_ratio") < 0.1, "qlin: a dead zone gives a centre ratio near 0");
  near(z.get("q_offset"), 0.0, 1e-9, "qlin: a symmetric dead zone has no offset");
  fails_with({"qlin", "--dt", "-5,0,5", "--q", "1,2"}, "3 phases but 2 charges", "qlin: unequal lists");
  fails_with({"qlin", "--dt", "1,2,3", "--q", "1,2,3"}, "no point on both sides", "qlin: one-sided");
  fails_with({"qlin", "--dt", "-5,0,5", "--q", "1,2,zz"}, "--q", "qlin: garbled charge");
  fails_with({"qlin", "--dt", "-5,5", "--q", "1,2"}, "at least 3 points", "qlin: two points");
}

}  // namespace

int main(int argc, char** argv) {
  return test_main(argc, argv, "test_spe", [] {
    test_qlin();
  });
}
