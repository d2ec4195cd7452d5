// sub_margins.cpp: kcmeas margins, the specification's rows at two wire-load scales and how each margin moves.
//
//   kcmeas margins --limits F.toml --x1 DIR --x2 DIR --table OUT.md
//
// F.toml: the locked limits (signoff/kiloclock.limits.toml). Read from it: the [[corner]] names, and for each
// [[spec]] its name, figure ("BENCH.NAME"), min or max, unit, corners (all corners when absent) and stretch.
// Every other table and key is passed over. A [[spec]] with no name, no figure, a figure without a dot, or
// neither min nor max (or both) is an error.
// DIR/CORNER/BENCH.txt: one bench's figures at one corner, "name = number" lines as the benches print them
// (blank lines and lines starting with '#' are passed over; any other line that is not "name = number" is an
// error, and so is a name given twice). A missing file means that bench did not run at that corner.
// For each row and corner: the figure at x1 and at x2, the margin to the limit at each (value - min for a
// row with a minimum, max - value for a row with a maximum: positive when met), and the move (margin at x2
// minus margin at x1). The table (markdown) is written to OUT.md; a row whose figure is missing at either
// scale is listed as "not run" (no file) or "no figure" (a file without that figure).
// Prints rows (row and corner pairs), rows_compared (figure at both scales), rows_missing, rows_missed_x1,
// rows_missed_x2 (binding rows only; stretch rows are listed but not counted as missed).
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include "cli.h"
#include "figures.h"

namespace {

struct Row {
  std::string name, figure, unit;
  std::optional<double> min, max;
  std::vector<std::string> corners;
  bool stretch = false;
  std::string where;  // PATH:LINE of its [[spec]]
};

std::string trim(const std::string& s) {
  const auto a = s.find_first_not_of(" \t\r");
  if (a == std::string::npos) return "";
  const auto b = s.find_last_not_of(" \t\r");
  return s.substr(a, b - a + 1);
}

// The value of `key = "text"` (the text between the first pair of double quotes).
std::string quoted(const std::string& v, const std::string& where) {
  const auto a = v.find('"');
  const auto b = a == std::string::npos ? a : v.find('"', a + 1);
  if (b == std::string::npos) throw kc::MeasError("margins: " + where + ": expected a quoted string");
  return v.substr(a + 1, b - a - 1);
}

// A value with a trailing comment removed (only for numbers, booleans and arrays of plain names).
std::string uncommented(const std::string& v) { return trim(v.substr(0, v.find('#'))); }

// Calls f(t, where) for each line of the open stream that is neither blank nor a '#' comment: t the line
// trimmed, where "PATH:LINE" for messages.
template <class F>
void each_line(std::istream& in, const std::string& path, F f) {
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    const std::string t = trim(line);
    if (t.empty() || t[0] == '#') continue;
    f(t, path + ":" + std::to_string(n));
  }
}

struct Limits {
  std::vector<std::string> corners;
  std::vector<Row> rows;
};

Limits read_limits(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw kc::MeasError("margins: cannot read limits file '" + path + "'");
  Limits L;
  enum { kOther, kCorner, kSpec } sec = kOther;
  each_line(in, path, [&](const std::string& t, const std::string& where) {
    if (t[0] == '[') {
      if (t == "[[corner]]") sec = kCorner;
      else if (t == "[[spec]]") { sec = kSpec; L.rows.push_back(Row{}); L.rows.back().where = where; }
      else sec = kOther;
      return;
    }
    const auto eq = t.find('=');
    if (eq == std::string::npos) return;  // continuation lines of other tables' values
    const std::string key = trim(t.substr(0, eq)), val = trim(t.substr(eq + 1));
    if (sec == kCorner && key == "name") L.corners.push_back(quoted(val, where));
    if (sec != kSpec) return;
    Row& r = L.rows.back();
    if (key == "name") r.name = quoted(val, where);
    else if (key == "figure") r.figure = quoted(val, where);
    else if (key == "unit") r.unit = quoted(val, where);
    else if (key == "min") r.min = kc::parse_number(uncommented(val), where + " min");
    else if (key == "max") r.max = kc::parse_number(uncommented(val), where + " max");
    else if (key == "stretch") r.stretch = uncommented(val) == "true";
    else if (key == "corners") {
      const std::string a = uncommented(val);
      if (a.size() < 2 || a.front() != '[' || a.back() != ']')
        throw kc::MeasError("margins: " + where + ": corners must be a one-line array");
      std::stringstream s(a.substr(1, a.size() - 2));
      std::string item;
      while (std::getline(s, item, ','))
        if (!trim(item).empty()) r.corners.push_back(quoted(item, where));
    }
  });
  if (L.corners.empty()) throw kc::MeasError("margins: no [[corner]] in '" + path + "'");
  if (L.rows.empty()) throw kc::MeasError("margins: no [[spec]] in '" + path + "'");
  for (auto& r : L.rows) {
    const std::string& where = r.where;
    if (r.name.empty()) throw kc::MeasError("margins: " + where + ": [[spec]] without a name");
    if (r.figure.find('.') == std::string::npos || r.figure.front() == '.' || r.figure.back() == '.')
      throw kc::MeasError("margins: " + where + ": row " + r.name + " has no figure BENCH.NAME");
    if (r.min.has_value() == r.max.has_value())
      throw kc::MeasError("margins: " + where + ": row " + r.name + " needs exactly one of min and max");
    if (r.corners.empty()) r.corners = L.corners;
  }
  return L;
}

// DIR/CORNER/BENCH.txt, parsed once; absent files are remembered as absent.
struct FigureFiles {
  std::string dir;
  std::map<std::string, std::optional<std::map<std::string, double>>> cache;
  const std::optional<std::map<std::string, double>>& get(const std::string& corner,
                                                          const std::string& bench) {
    const std::string path = dir + "/" + corner + "/" + bench + ".txt";
    auto it = cache.find(path);
    if (it != cache.end()) return it->second;
    std::ifstream in(path);
    std::optional<std::map<std::string, double>> got;
    if (in) {
      got.emplace();
      each_line(in, path, [&](const std::string& t, const std::string& where) {
        const auto eq = t.find(" = ");
        if (eq == std::string::npos || eq == 0)
          throw kc::MeasError("margins: " + where + ": not a 'name = number' line: '" + t + "'");
        const std::string name = trim(t.substr(0, eq));
        const double v = kc::parse_number(trim(t.substr(eq + 3)), where);
        if (!got->emplace(name, v).second)
          throw kc::MeasError("margins: " + where + ": figure '" + name + "' given twice");
      });
    }
    return cache.emplace(path, std::move(got)).first->second;
  }
};

std::string num(double x) {
  char b[32];
  std::snprintf(b, sizeof b, "%.4g", x);
  return b;
}

kc::Figures run_margins(int argc, char** argv) {
  const kc::Opts o = kc::parse_opts(argc, argv, {"limits", "x1", "x2", "table"}, {});
  const Limits L = read_limits(o.str("limits", "", true));
  FigureFiles f1{o.str("x1", "", true), {}}, f2{o.str("x2", "", true), {}};
  const std::string out = o.str("table", "", true);
  std::ostringstream t;
  t << "| row | corner | limit | at 1x | at 2x | margin at 1x | margin at 2x | move | at 2x |\n"
       "|---|---|---|---|---|---|---|---|---|\n";
  int rows = 0, compared = 0, missing = 0, missed1 = 0, missed2 = 0;
  for (const auto& r : L.rows) {
    const auto dot = r.figure.find('.');
    const std::string bench = r.figure.substr(0, dot), fig = r.figure.substr(dot + 1);
    const double lim = r.min ? *r.min : *r.max;
    const std::string limtxt = (r.min ? ">= " : "<= ") + num(lim) + (r.unit.empty() ? "" : " " + r.unit);
    for (const auto& c : r.corners) {
      ++rows;
      std::optional<double> v[2];
      std::string why[2];
      FigureFiles* ff[2] = {&f1, &f2};
      for (int k = 0; k < 2; ++k) {
        const auto& file = ff[k]->get(c, bench);
        if (!file) why[k] = "not run";
        else if (!file->count(fig)) why[k] = "no figure";
        else v[k] = file->at(fig);
      }
      auto margin = [&](double x) { return r.min ? x - lim : lim - x; };
      std::string cells[6];
      for (int k = 0; k < 2; ++k) {
        cells[k] = v[k] ? num(*v[k]) : why[k];
        cells[2 + k] = v[k] ? num(margin(*v[k])) : "";
      }
      if (v[0] && v[1]) {
        ++compared;
        cells[4] = (margin(*v[1]) - margin(*v[0]) >= 0 ? "+" : "") + num(margin(*v[1]) - margin(*v[0]));
      } else {
        ++missing;
      }
      if (v[0] && margin(*v[0]) < 0 && !r.stretch) ++missed1;
      if (v[1] && margin(*v[1]) < 0 && !r.stretch) ++missed2;
      cells[5] = !v[1] ? why[1] : margin(*v[1]) >= 0 ? "met" : r.stretch ? "missed (stretch)" : "MISSED";
      t << "| " << r.name << " | " << c << " | " << limtxt;
      for (const auto& s : cells) t << " | " << s;
      t << " |\n";
    }
  }
  std::ofstream w(out);
  if (!(w << t.str())) throw kc::MeasError("margins: cannot write table '" + out + "'");
  return {{"rows", double(rows)},           {"rows_compared", double(compared)},
          {"rows_missing", double(missing)}, {"rows_missed_x1", double(missed1)},
          {"rows_missed_x2", double(missed2)}};
}

const kc::Subcommand reg("margins", "margins --limits F.toml --x1 DIR --x2 DIR --table OUT.md", run_margins);

}  // namespace
