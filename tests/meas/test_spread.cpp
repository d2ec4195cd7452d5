// test_spread: known-answer tests of `kcmeas spread` (meas/sub_spread.cpp), the statistics over mismatch seeds.
// Usage: test_spread --kcmeas PATH/kcmeas. Last line "N passed, M failed".
#include <string>

#include "testlib.h"

using namespace kct;

namespace {

void test_known() {
  // 2, 4, 4, 4, 5, 5, 7, 9: mean 5, sum of squares about the mean 32, sample sigma sqrt(32/7) = 2.13809
  // (the population sigma, 2, would be a wrong denominator: the check is tight enough to tell them apart)
  const std::string rows = "seed,duty_pct,freq_ghz\n1,2,4.8\n2,4,4.8\n3,4,4.8\n4,4,4.8\n5,5,4.8\n6,5,4.8\n7,7,4.8\n8,9,4.8\n";
  write_text(g_tmp + "/a.csv", rows);
  Run r = kcmeas({"spread", "--table", g_tmp + "/a.csv", "--column", "duty_pct"});
  check(r.status == 0, "spread: status 0 " + r.err);
  const double sd = 2.1380899352993950;
  near(r.get("count"), 8, 0, "spread: count");
  near(r.get("mean"), 5, 1e-12, "spread: mean");
  near(r.get("sigma"), sd, 1e-7, "spread: sample sigma (n - 1)");
  near(r.get("low"), 5 - 3 * sd, 1e-7, "spread: low = mean - 3 sigma (default k)");
  near(r.get("high"), 5 + 3 * sd, 1e-7, "spread: high = mean + 3 sigma");
  near(r.get("min"), 2, 0, "spread: min");
  near(r.get("max"), 9, 0, "spread: max");
  near(r.get("seed_min"), 1, 0, "spread: seed of the min");
  near(r.get("seed_max"), 8, 0, "spread: seed of the max");
  // the other column, a scale of 10 and k = 2: a factor of 2 in sigma or a swapped low/high would show
  write_text(g_tmp + "/b.csv", "seed,x,duty_pct\n11,0,90\n12,0,20\n13,0,40\n14,0,50\n15,0,50\n16,0,40\n17,0,70\n18,0,40\n");
  Run b = kcmeas({"spread", "--table", g_tmp + "/b.csv", "--column", "duty_pct", "--k", "2"});
  near(b.get("mean"), 50, 1e-7, "spread: mean, second column, rows reordered");
  near(b.get("sigma"), 10 * sd, 1e-6, "spread: sigma scales with the data");
  near(b.get("low"), 50 - 20 * sd, 1e-6, "spread: low with k = 2");
  near(b.get("high"), 50 + 20 * sd, 1e-6, "spread: high with k = 2");
  near(b.get("seed_min"), 12, 0, "spread: seed of the min, min not first");
  near(b.get("seed_max"), 11, 0, "spread: seed of the max, max first");
  // equal values: sigma 0, low = high = mean
  write_text(g_tmp + "/c.csv", "seed,duty_pct\n1,48.5\n2,48.5\n3,48.5\n");
  Run c = kcmeas({"spread", "--table", g_tmp + "/c.csv", "--column", "duty_pct"});
  near(c.get("sigma"), 0, 1e-12, "spread: equal values give sigma 0");
  near(c.get("low"), 48.5, 1e-12, "spread: equal values, low = mean");
}

void test_tie() {
  // a tie for the min (1.5 at seeds 9 and 4) and for the max (6.25 at seeds 2 and 8), with unequal neighbours
  // between and around them: the first seed in file order is reported, in both orders of the tied rows
  write_text(g_tmp + "/tie1.csv", "seed,x\n5,3\n9,1.5\n2,6.25\n7,2\n4,1.5\n8,6.25\n1,4\n");
  Run a = kcmeas({"spread", "--table", g_tmp + "/tie1.csv", "--column", "x"});
  check(a.status == 0, "spread tie: status 0 " + a.err);
  near(a.get("min"), 1.5, 0, "spread tie: min");
  near(a.get("max"), 6.25, 0, "spread tie: max");
  near(a.get("seed_min"), 9, 0, "spread tie: seed_min the first of 9, 4");
  near(a.get("seed_max"), 2, 0, "spread tie: seed_max the first of 2, 8");
  write_text(g_tmp + "/tie2.csv", "seed,x\n5,3\n4,1.5\n8,6.25\n7,2\n9,1.5\n2,6.25\n1,4\n");
  Run b = kcmeas({"spread", "--table", g_tmp + "/tie2.csv", "--column", "x"});
  near(b.get("seed_min"), 4, 0, "spread tie: seed_min the first of 4, 9 (rows swapped)");
  near(b.get("seed_max"), 8, 0, "spread tie: seed_max the first of 8, 2 (rows swapped)");
}

void test_bench_table() {
  // the duty bench's seeds.csv (benches/duty/run.sh): the rows' load and the 100 fF margin side by side; each
  // column gives its own figures (50 fF: 49, 50, 51 -> mean 50, sigma 1; 100 fF: 47, 50, 56 -> mean 51, sigma
  // sqrt(21)), and a name that is only the start of a column's is refused
  write_text(g_tmp + "/bench.csv", "seed,duty_pct,freq_ghz,duty_100f_pct,freq_100f_ghz\n"
                                   "1,49,4.8,56,4.81\n2,50,4.8,47,4.81\n3,51,4.8,50,4.81\n");
  Run a = kcmeas({"spread", "--table", g_tmp + "/bench.csv", "--column", "duty_pct"});
  check(a.status == 0, "spread bench table: status 0 " + a.err);
  near(a.get("mean"), 50, 1e-12, "spread bench table: duty_pct mean");
  near(a.get("low"), 47, 1e-9, "spread bench table: duty_pct low");
  Run b = kcmeas({"spread", "--table", g_tmp + "/bench.csv", "--column", "duty_100f_pct"});
  check(b.status == 0, "spread bench table: 100 fF status 0 " + b.err);
  near(b.get("mean"), 51, 1e-12, "spread bench table: duty_100f_pct mean, not the 50 fF column's");
  near(b.get("sigma"), 4.58257569495584, 1e-9, "spread bench table: duty_100f_pct sigma");
  near(b.get("high"), 51 + 3 * 4.58257569495584, 1e-8, "spread bench table: duty_100f_pct high");
  near(b.get("seed_min"), 2, 0, "spread bench table: duty_100f_pct seed of the min");
  fails({"spread", "--table", g_tmp + "/bench.csv", "--column", "duty_100f"}, "spread bench table: a partial name", 1,
        "no column 'duty_100f'");
}

void test_bad() {
  write_text(g_tmp + "/ok.csv", "seed,duty_pct\n1,48\n2,49\n");
  fails({"spread", "--table", g_tmp + "/none.csv", "--column", "duty_pct"}, "spread: no file", 1, "cannot open");
  fails({"spread", "--table", g_tmp + "/ok.csv", "--column", "duty"}, "spread: no such column", 1,
        "no column 'duty'");
  fails({"spread", "--table", g_tmp + "/ok.csv"}, "spread: no --column", 2, "missing --column");
  fails({"spread", "--table", g_tmp + "/ok.csv", "--column", "duty_pct", "--k", "0"}, "spread: k = 0", 2,
        "--k must be positive");
  write_text(g_tmp + "/one.csv", "seed,duty_pct\n1,48\n");
  fails({"spread", "--table", g_tmp + "/one.csv", "--column", "duty_pct"}, "spread: one row", 1, "need at least 2");
  write_text(g_tmp + "/empty.csv", "");
  fails({"spread", "--table", g_tmp + "/empty.csv", "--column", "duty_pct"}, "spread: empty file", 1, "is empty");
  write_text(g_tmp + "/head.csv", "n,duty_pct\n1,48\n2,49\n");
  fails({"spread", "--table", g_tmp + "/head.csv", "--column", "duty_pct"}, "spread: header without seed", 1,
        "must start with 'seed'");
  write_text(g_tmp + "/garbled.csv", "seed,duty_pct\n1,48\n2,4x9\n");
  fails({"spread", "--table", g_tmp + "/garbled.csv", "--column", "duty_pct"}, "spread: garbled number", 1,
        "garbled.csv line 3");
  write_text(g_tmp + "/nan.csv", "seed,duty_pct\n1,48\n2,nan\n");
  fails({"spread", "--table", g_tmp + "/nan.csv", "--column", "duty_pct"}, "spread: nan", 1, "nan.csv line 3");
  write_text(g_tmp + "/short.csv", "seed,duty_pct,freq_ghz\n1,48,4.8\n2,49\n");
  fails({"spread", "--table", g_tmp + "/short.csv", "--column", "duty_pct"}, "spread: short row", 1,
        "2 fields, the header has 3");
  write_text(g_tmp + "/dup.csv", "seed,duty_pct\n1,48\n1,49\n");
  fails({"spread", "--table", g_tmp + "/dup.csv", "--column", "duty_pct"}, "spread: repeated seed", 1, "repeats");
  write_text(g_tmp + "/frac.csv", "seed,duty_pct\n1,48\n2.5,49\n");
  fails({"spread", "--table", g_tmp + "/frac.csv", "--column", "duty_pct"}, "spread: fractional seed", 1,
        "not an integer");
}

}  // namespace

int main(int argc, char** argv) {
  return test_main(argc, argv, "test_spread", [] {
    test_known();
    test_tie();
    test_bench_table();
    test_bad();
  });
}
