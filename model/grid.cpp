// model/grid.cpp: the start-up grid's statistics and its flags' parsers (grid.h).
#include "grid.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace kc {

GridStats grid_stats(const std::vector<GridRun>& runs, double over_us) {
    if (runs.empty()) throw GridError("grid: no runs");
    GridStats s;
    s.runs = runs.size();
    std::vector<double> lt;
    lt.reserve(runs.size());
    for (size_t i = 0; i < runs.size(); ++i) {
        const GridRun& r = runs[i];
        if (!std::isfinite(r.lock_time_us) || !std::isfinite(r.cal_error_pct) || !std::isfinite(r.mismatch))
            throw GridError("grid: run " + std::to_string(i) + " (seed " + std::to_string(r.seed) +
                            ") has a value that is not finite");
        lt.push_back(r.lock_time_us);
        // strictly larger: a tie keeps the first run
        if (i == 0 || r.lock_time_us > s.lock_worst_us) {
            s.lock_worst_us = r.lock_time_us;
            s.lock_worst_seed = r.seed;
            s.lock_worst_mismatch = r.mismatch;
        }
        if (i == 0 || r.cal_error_pct > s.cal_worst_pct) {
            s.cal_worst_pct = r.cal_error_pct;
            s.cal_worst_seed = r.seed;
            s.cal_worst_mismatch = r.mismatch;
        }
        if (r.lock_time_us > over_us) ++s.lock_over;
        if (!r.cal_done) ++s.cal_done_missing;
        if (r.cal_fail) ++s.cal_fail_count;
    }
    std::sort(lt.begin(), lt.end());
    const size_t n = lt.size();
    s.lock_median_us = (n % 2) ? lt[n / 2] : 0.5 * (lt[n / 2 - 1] + lt[n / 2]);
    return s;
}

namespace {
bool whole(const std::string& t, long& v) {
    if (t.empty()) return false;
    for (char c : t) if (c < '0' || c > '9') return false;
    errno = 0;
    v = std::strtol(t.c_str(), nullptr, 10);
    return errno == 0;
}
}  // namespace

std::vector<uint64_t> parse_seed_range(const std::string& text) {
    const size_t dash = text.find('-');
    long a = 0, b = 0;
    if (dash == std::string::npos || !whole(text.substr(0, dash), a) || !whole(text.substr(dash + 1), b) || a < 1 ||
        b < a || b > 100000)
        throw GridError("grid: seeds '" + text + "': expected A-B with 1 <= A <= B <= 100000");
    std::vector<uint64_t> v;
    for (long s = a; s <= b; ++s) v.push_back(static_cast<uint64_t>(s));
    return v;
}

std::vector<double> parse_mismatch_list(const std::string& text) {
    std::vector<double> v;
    size_t p = 0;
    while (true) {
        const size_t c = text.find(',', p);
        const std::string t = text.substr(p, c == std::string::npos ? std::string::npos : c - p);
        char* end = nullptr;
        const double x = std::strtod(t.c_str(), &end);
        if (t.empty() || end != t.c_str() + t.size() || !std::isfinite(x) || x <= -1 || x >= 1)
            throw GridError("grid: mismatch list '" + text + "': '" + t + "' is not a fraction in (-1, 1)");
        v.push_back(x);
        if (c == std::string::npos) break;
        p = c + 1;
    }
    return v;
}

}  // namespace kc
