// kcmeas: the kiloclock-fracn measurement tool. Reads ngspice wrdata files
// (set wr_singlescale, set wr_vecnames) or a band table, prints figures as
// "name = number" lines on stdout. Any bad input or a figure that cannot be
// measured in full: a message on stderr, no figure on stdout, exit status 1
// (2 for a usage error).
//
//   kcmeas loop --wave F [--ref v(ref)] [--div v(divo)] [--vth 0.35] [--hyst V]
//               [--fref 250e6] [--nfrac 16.4] [--window 20]
//               [--supply NAME=COLUMN ...] [--vdd 0.7] [--series out.csv]
//               [--settle-ps 5] [--ppm 200] [--slip-ps 500] [--pattern E.csv]
//   kcmeas freq --wave F --sig v(op) [--vth 0.35] [--hyst V] [--skip 5] [--cycles 10]
//   kcmeas edge --wave F --sig v(divo) --nth 4 [--after S] [--vth 0.35] [--hyst V]
//   kcmeas bands --table F.csv [--vlo 0.2] [--vhi 0.5]   (only rows with vlo <= vc <= vhi)
//   kcmeas intervals --wave F --expect 16,17,15 [--clk v(ckp)] [--div v(divo)]
//               [--vth 0.35] [--hyst V] [--skip 0]
//   kcmeas charge --wave F --current i(vout) --t0 S --period S --periods N
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "cli.h"
#include "figures.h"
#include "wave.h"

namespace {

using kc::Opts;
using kc::Usage;
using kc::parse_opts;

const char* kUsage =
    "usage:\n"
    "  kcmeas loop --wave F [--ref v(ref)] [--div v(divo)] [--vth 0.35] [--hyst V]\n"
    "              [--fref 250e6] [--nfrac 16.4] [--window 20] [--supply NAME=COLUMN ...]\n"
    "              [--vdd 0.7] [--series out.csv] [--settle-ps 5] [--ppm 200] [--slip-ps 500]\n"
    "              [--pattern E.csv]\n"
    "  kcmeas freq --wave F --sig COLUMN [--vth 0.35] [--hyst V] [--skip 5] [--cycles 10]\n"
    "  kcmeas edge --wave F --sig COLUMN --nth N [--after S] [--vth 0.35] [--hyst V]\n"
    "  kcmeas bands --table F.csv [--vlo V] [--vhi V]\n"
    "  kcmeas intervals --wave F --expect 16,17,15,... [--clk v(ckp)] [--div v(divo)]\n"
    "              [--vth 0.35] [--hyst V] [--skip 0]\n"
    "  kcmeas charge --wave F --current COLUMN --t0 S --period S --periods N\n";

void print(const kc::Figures& f) {
  for (const auto& x : f) std::printf("%s = %.10g\n", x.name.c_str(), x.value);
}

kc::Figures run_loop(int argc, char** argv) {
  const Opts o = parse_opts(argc, argv,
                            {"wave", "ref", "div", "vth", "hyst", "fref", "nfrac", "window", "vdd",
                             "series", "settle-ps", "ppm", "slip-ps", "pattern"},
                            {"supply"});
  kc::LoopArgs a;
  a.ref = o.str("ref", a.ref);
  a.div = o.str("div", a.div);
  a.vth = o.num("vth", a.vth);
  a.hyst = o.num("hyst", a.hyst);
  a.fref = o.num("fref", a.fref);
  a.nfrac = o.num("nfrac", a.nfrac);
  a.window = o.integer("window", a.window);
  a.vdd = o.num("vdd", a.vdd);
  a.settle_ps = o.num("settle-ps", a.settle_ps);
  a.ppm = o.num("ppm", a.ppm);
  a.slip_ps = o.num("slip-ps", a.slip_ps);
  if (o.many.count("supply"))
    for (const auto& s : o.many.at("supply")) {
      const auto eq = s.find('=');
      if (eq == std::string::npos || eq == 0 || eq + 1 == s.size())
        throw Usage("--supply wants NAME=COLUMN, got '" + s + "'");
      a.supplies.emplace_back(s.substr(0, eq), s.substr(eq + 1));
    }
  if (o.has("pattern")) a.pattern = kc::read_pattern(o.str("pattern", ""));
  const kc::Wave w = kc::read_wave(o.str("wave", "", true));
  std::vector<kc::PairedCycle> series;
  kc::Figures f = kc::loop_figures(w, a, &series);
  if (o.has("series")) {
    const std::string path = o.str("series", "");
    std::FILE* out = std::fopen(path.c_str(), "w");
    if (!out) throw kc::MeasError("cannot write series file '" + path + "'");
    std::fprintf(out, "k,t_ref_ns,pe_ps\n");
    for (size_t k = 0; k < series.size(); ++k)
      std::fprintf(out, "%zu,%.10g,%.10g\n", k, series[k].t_ref * 1e9, series[k].pe * 1e12);
    if (std::fclose(out) != 0) throw kc::MeasError("error writing series file '" + path + "'");
  }
  return f;
}

kc::Figures run_freq(int argc, char** argv) {
  const Opts o = parse_opts(argc, argv, {"wave", "sig", "vth", "hyst", "skip", "cycles"}, {});
  kc::FreqArgs a;
  a.sig = o.str("sig", "", true);
  a.vth = o.num("vth", a.vth);
  a.hyst = o.num("hyst", a.hyst);
  a.skip = o.integer("skip", a.skip);
  a.cycles = o.integer("cycles", a.cycles);
  return kc::freq_figures(kc::read_wave(o.str("wave", "", true)), a);
}

kc::Figures run_edge(int argc, char** argv) {
  const Opts o = parse_opts(argc, argv, {"wave", "sig", "vth", "hyst", "nth", "after"}, {});
  kc::EdgeArgs a;
  a.sig = o.str("sig", "", true);
  a.vth = o.num("vth", a.vth);
  a.hyst = o.num("hyst", a.hyst);
  a.nth = o.integer("nth", a.nth, true);
  a.after = o.num("after", a.after);
  return kc::edge_figures(kc::read_wave(o.str("wave", "", true)), a);
}

kc::Figures run_bands(int argc, char** argv) {
  // --vlo/--vhi: the control-voltage range the loop may use; rows outside it
  // are left out of every band's fmin/fmax.
  const Opts o = parse_opts(argc, argv, {"table", "vlo", "vhi"}, {});
  return kc::bands_figures(kc::read_bands_csv(o.str("table", "", true)),
                           o.num("vlo", -INFINITY), o.num("vhi", INFINITY));
}

kc::Figures run_intervals(int argc, char** argv) {
  const Opts o =
      parse_opts(argc, argv, {"wave", "clk", "div", "vth", "hyst", "expect", "skip"}, {});
  kc::IntervalArgs a;
  a.clk = o.str("clk", a.clk);
  a.div = o.str("div", a.div);
  a.vth = o.num("vth", a.vth);
  a.hyst = o.num("hyst", a.hyst);
  a.skip = o.integer("skip", a.skip);
  a.expect = kc::parse_int_list(o.str("expect", "", true), "--expect");
  return kc::interval_figures(kc::read_wave(o.str("wave", "", true)), a);
}

kc::Figures run_charge(int argc, char** argv) {
  const Opts o = parse_opts(argc, argv, {"wave", "current", "t0", "period", "periods"}, {});
  kc::ChargeArgs a;
  a.current = o.str("current", "", true);
  a.t0 = o.num("t0", 0, true);
  a.period = o.num("period", 0, true);
  a.periods = o.integer("periods", 0, true);
  return kc::charge_figures(kc::read_wave(o.str("wave", "", true)), a);
}

}  // namespace

// The usage text: the first subcommands' lines, then each registered subcommand's.
std::string usage_text() {
  std::string u = kUsage;
  for (const auto& s : kc::subcommands()) u += "  kcmeas " + s.second.usage + "\n";
  return u;
}

int main(int argc, char** argv) {
  try {
    if (argc < 2) throw Usage("no subcommand");
    const std::string cmd = argv[1];
    kc::Figures f;
    if (cmd == "loop")
      f = run_loop(argc, argv);
    else if (cmd == "freq")
      f = run_freq(argc, argv);
    else if (cmd == "edge")
      f = run_edge(argc, argv);
    else if (cmd == "bands")
      f = run_bands(argc, argv);
    else if (cmd == "intervals")
      f = run_intervals(argc, argv);
    else if (cmd == "charge")
      f = run_charge(argc, argv);
    else if (kc::subcommands().count(cmd))
      f = kc::subcommands().at(cmd).run(argc, argv);
    else if (cmd == "-h" || cmd == "--help" || cmd == "help") {
      std::fputs(usage_text().c_str(), stdout);
      return 0;
    } else
      throw Usage("unknown subcommand '" + cmd + "'");
    print(f);
    return 0;
  } catch (const Usage& e) {
    std::fprintf(stderr, "kcmeas: %s\n%s", e.what(), usage_text().c_str());
    return 2;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "kcmeas: error: %s\n", e.what());
    return 1;
  }
}
