// test_margins: known-answer tests of `kcmeas margins` (meas/sub_margins.cpp): a small limits file with a row
// with a minimum, one with a maximum, one on one corner only and a stretch row, figures at two scales with
// known margins, and bad inputs that must fail.
// Usage: test_margins --kcmeas PATH/kcmeas. Last line "N passed, M failed".
#include <sys/stat.h>

#include <string>
#include <vector>

#include "testlib.h"

using namespace kct;

namespace {

const char* kLimits =
    "# test limits\n"
    "kind = \"models\"\n"
    "[models]\nno_liberty = \"a note = with an equals sign\"\n"
    "[[corner]]\nname = \"tt\"\nparams = {rspread = 1.0, cspread = 1.0}\n"
    "[[corner]]\nname = \"ss\"\n"
    "[[spec]]\nname = \"range_high\"\nfigure = \"osc.fmax_ghz\"\nmin = 4.8\nunit = \"GHz\"\n"
    "[[spec]]\nname = \"spe\"\nfigure = \"pump.spe_ps\"\nmax = 25   # a comment\nunit = \"ps\"\n"
    "[[spec]]\nname = \"only_ss\"\nfigure = \"model.j\"\nmax = 16\ncorners = [\"ss\"]\n"
    "[[spec]]\nname = \"st\"\nfigure = \"loop.ring_mw\"\nmax = 2.0\ncorners = [\"tt\"]\nstretch = true\n"
    "[[goal]]\nfigure = \"sum\"\nvalue = \"'spec.spe' + 'spec.x'\"\nmax = 25\n";

void mk(const std::string& d) { ::mkdir(d.c_str(), 0755); }

// Two scales: fmax 5.0 -> 4.7 at ss (margin +0.2 -> -0.1, move -0.3), 5.5 -> 5.4 at tt; spe 10 -> 30 at tt
// (margin +15 -> -5), 20 -> 20 at ss; j only at ss 12 -> 14; ring 2.5 -> 2.6 at tt (stretch, missed).
void write_case(const std::string& base, bool drop_pump_ss_x2) {
  for (const char* s : {"x1", "x2"}) {
    mk(base + "/" + s);
    for (const char* c : {"tt", "ss"}) mk(base + "/" + s + "/" + c);
  }
  write_text(base + "/x1/tt/osc.txt", "# osc\nfmax_ghz = 5.5\nfmin_ghz = 3.0\n\n");
  write_text(base + "/x2/tt/osc.txt", "fmax_ghz = 5.4\n");
  write_text(base + "/x1/ss/osc.txt", "fmax_ghz = 5.0\n");
  write_text(base + "/x2/ss/osc.txt", "fmax_ghz = 4.7\n");
  write_text(base + "/x1/tt/pump.txt", "spe_ps = 10\n");
  write_text(base + "/x2/tt/pump.txt", "spe_ps = 30\n");
  write_text(base + "/x1/ss/pump.txt", "spe_ps = 20\n");
  if (!drop_pump_ss_x2) write_text(base + "/x2/ss/pump.txt", "spe_ps = 20\n");
  write_text(base + "/x1/ss/model.txt", "j = 12\n");
  write_text(base + "/x2/ss/model.txt", "other = 1\n");  // the figure j is missing at 2x
  write_text(base + "/x1/tt/loop.txt", "ring_mw = 2.5\n");
  write_text(base + "/x2/tt/loop.txt", "ring_mw = 2.6\n");
}

// The table's line for a row and corner, split into its cells.
std::vector<std::string> cells(const std::string& table, const std::string& row, const std::string& corner) {
  std::istringstream s(table);
  std::string line;
  while (std::getline(s, line)) {
    std::vector<std::string> c;
    std::istringstream ls(line);
    std::string cell;
    while (std::getline(ls, cell, '|')) {
      const auto a = cell.find_first_not_of(' '), b = cell.find_last_not_of(' ');
      c.push_back(a == std::string::npos ? "" : cell.substr(a, b - a + 1));
    }
    if (c.size() >= 10 && c[1] == row && c[2] == corner) return {c.begin() + 1, c.begin() + 10};
  }
  return {};
}

void test_known() {
  const std::string base = g_tmp + "/k";
  mk(base);
  write_case(base, false);
  write_text(base + "/limits.toml", kLimits);
  const Run r = kcmeas({"margins", "--limits", base + "/limits.toml", "--x1", base + "/x1", "--x2", base + "/x2",
                        "--table", base + "/t.md"});
  check(r.status == 0, "margins: status 0 (" + r.err + ")");
  near(r.get("rows"), 6, 0, "margins: 2 + 2 + 1 + 1 row-corner pairs");
  near(r.get("rows_compared"), 5, 0, "margins: only_ss has no figure at 2x");
  near(r.get("rows_missing"), 1, 0, "margins: one missing");
  near(r.get("rows_missed_x1"), 0, 0, "margins: nothing binding missed at 1x (the stretch row is not counted)");
  near(r.get("rows_missed_x2"), 2, 0, "margins: range_high at ss and spe at tt missed at 2x");
  const std::string t = slurp(base + "/t.md");
  auto rh = cells(t, "range_high", "ss");
  check(rh.size() == 9 && rh[2] == ">= 4.8 GHz" && rh[3] == "5" && rh[4] == "4.7", "margins: range_high ss values");
  check(rh.size() == 9 && rh[5] == "0.2" && rh[6] == "-0.1" && rh[7] == "-0.3" && rh[8] == "MISSED",
        "margins: a minimum's margin is value - min, and its move (got '" + t + "')");
  auto sp = cells(t, "spe", "tt");
  check(sp.size() == 9 && sp[2] == "<= 25 ps" && sp[5] == "15" && sp[6] == "-5" && sp[7] == "-20" &&
            sp[8] == "MISSED",
        "margins: a maximum's margin is max - value (a sign swap gives -15)");
  auto ss = cells(t, "spe", "ss");
  check(ss.size() == 9 && ss[7] == "+0" && ss[8] == "met", "margins: an unchanged row met, move +0");
  auto rt = cells(t, "range_high", "tt");
  check(rt.size() == 9 && rt[7] == "-0.1" && rt[8] == "met", "margins: range_high at tt moves -0.1, met");
  auto os = cells(t, "only_ss", "ss");
  check(os.size() == 9 && os[3] == "12" && os[4] == "no figure" && os[8] == "no figure",
        "margins: a file without the figure is 'no figure'");
  check(cells(t, "only_ss", "tt").empty(), "margins: a row limited to ss has no tt line");
  auto st = cells(t, "st", "tt");
  check(st.size() == 9 && st[8] == "missed (stretch)", "margins: a stretch row is marked, not counted");

  // a bench that did not run at 2x: "not run"
  const std::string b2 = g_tmp + "/k2";
  mk(b2);
  write_case(b2, true);
  const Run r2 = kcmeas({"margins", "--limits", base + "/limits.toml", "--x1", b2 + "/x1", "--x2", b2 + "/x2",
                         "--table", b2 + "/t.md"});
  auto nr = cells(slurp(b2 + "/t.md"), "spe", "ss");
  check(r2.status == 0 && nr.size() == 9 && nr[4] == "not run" && nr[8] == "not run",
        "margins: no file at 2x is 'not run'");
  near(r2.get("rows_missing"), 2, 0, "margins: two missing with the pump file gone");
}

void test_bad() {
  const std::string base = g_tmp + "/b";
  mk(base);
  write_case(base, false);
  const std::string lim = base + "/limits.toml";
  write_text(lim, kLimits);
  auto args = [&](const std::string& l) {
    return std::vector<std::string>{"margins", "--limits", l, "--x1", base + "/x1", "--x2", base + "/x2",
                                    "--table", base + "/t.md"};
  };
  fails(args(base + "/none.toml"), "margins: no limits file", 1, "cannot read limits file");
  fails({"margins", "--limits", lim, "--x1", base + "/x1", "--table", base + "/t.md"}, "margins: no --x2", 2,
        "missing --x2");
  write_text(base + "/both.toml", "[[corner]]\nname = \"tt\"\n[[spec]]\nname = \"a\"\nfigure = \"o.f\"\nmin = 1\nmax = 2\n");
  fails(args(base + "/both.toml"), "margins: min and max", 1, "exactly one of min and max");
  write_text(base + "/nofig.toml", "[[corner]]\nname = \"tt\"\n[[spec]]\nname = \"a\"\nfigure = \"of\"\nmin = 1\n");
  fails(args(base + "/nofig.toml"), "margins: figure without a bench", 1, "has no figure BENCH.NAME");
  write_text(base + "/nocorner.toml", "[[spec]]\nname = \"a\"\nfigure = \"o.f\"\nmin = 1\n");
  fails(args(base + "/nocorner.toml"), "margins: no corners", 1, "no [[corner]]");
  write_text(base + "/badnum.toml", "[[corner]]\nname = \"tt\"\n[[spec]]\nname = \"a\"\nfigure = \"o.f\"\nmin = x1\n");
  fails(args(base + "/badnum.toml"), "margins: garbled limit", 1, "badnum.toml:6");
  write_text(base + "/x2/tt/osc.txt", "fmax_ghz = 5.4\nthis line is garbled\n");
  fails(args(lim), "margins: a garbled figures line", 1, "osc.txt:2");
  write_text(base + "/x2/tt/osc.txt", "fmax_ghz = 5.4\nfmax_ghz = 5.3\n");
  fails(args(lim), "margins: a figure given twice", 1, "given twice");
  write_text(base + "/x2/tt/osc.txt", "fmax_ghz = five\n");
  fails(args(lim), "margins: a garbled number", 1, "osc.txt:1");
}

}  // namespace

int main(int argc, char** argv) {
  return test_main(argc, argv, "test_margins", [] {
    test_known();
    test_bad();
  });
}
