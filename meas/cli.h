// cli.h: the command line of kcmeas's subcommands: options, usage errors and the subcommand registry.
// A subcommand lives in a source file of its own (meas/sub_NAME.cpp, or kcmeas.cpp for the first ones) and
// registers itself with a static kc::Subcommand object; kcmeas dispatches by name and prints the usage
// lines of every registered subcommand.
#pragma once
#include <cmath>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "figures.h"
#include "wave.h"

namespace kc {

struct Usage : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Options of one subcommand: each known option once, except those in `multi`.
struct Opts {
  std::map<std::string, std::string> one;
  std::map<std::string, std::vector<std::string>> many;
  bool has(const std::string& k) const { return one.count(k) != 0; }
  std::string str(const std::string& k, const std::string& def, bool required = false) const {
    auto it = one.find(k);
    if (it != one.end()) return it->second;
    if (required) throw Usage("missing --" + k);
    return def;
  }
  double num(const std::string& k, double def, bool required = false) const {
    if (!has(k)) {
      if (required) throw Usage("missing --" + k);
      return def;
    }
    return kc::parse_number(one.at(k), "--" + k);
  }
  int integer(const std::string& k, int def, bool required = false) const {
    const double x = num(k, def, required);
    if (x != static_cast<double>(static_cast<int>(x))) throw Usage("--" + k + " must be an integer");
    return static_cast<int>(x);
  }
};

inline Opts parse_opts(int argc, char** argv, const std::vector<std::string>& known,
                const std::vector<std::string>& multi) {
  Opts o;
  for (int i = 2; i < argc; i += 2) {
    const std::string a = argv[i];
    if (a.rfind("--", 0) != 0) throw Usage("unexpected argument '" + a + "'");
    const std::string k = a.substr(2);
    bool ok = false, rep = false;
    for (const auto& n : known) ok = ok || n == k;
    for (const auto& n : multi) rep = rep || n == k;
    if (!ok && !rep) throw Usage("unknown option --" + k);
    if (i + 1 >= argc) throw Usage("--" + k + " needs a value");
    if (rep)
      o.many[k].push_back(argv[i + 1]);
    else if (!o.one.emplace(k, argv[i + 1]).second)
      throw Usage("--" + k + " given twice");
  }
  return o;
}


// The registry: name, usage lines (without the leading "kcmeas "), and the function that parses the
// subcommand's own options (argv[2] on) and returns its figures.
using RunFn = Figures (*)(int argc, char** argv);
struct SubcommandInfo {
  std::string usage;
  RunFn run;
};
inline std::map<std::string, SubcommandInfo>& subcommands() {
  static std::map<std::string, SubcommandInfo> m;
  return m;
}
struct Subcommand {
  Subcommand(const std::string& name, const std::string& usage, RunFn run) {
    subcommands()[name] = SubcommandInfo{usage, run};
  }
};

}  // namespace kc
