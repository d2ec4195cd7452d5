// model/grid.h: the start-up grid of the calibration (the issue "The calibration at every start-up"): one
// cold start for each seed of the comparator's noise and each preset DAC gain mismatch, and the statistics
// the model bench signs off: the worst lock time and calibration error over the grid, never one run.
#pragma once
#include <cstddef>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace kc {

struct GridRun {
    uint64_t seed = 0;
    double mismatch = 0;       // the preset DAC gain mismatch, a fraction
    double lock_time_us = 0;   // kcsim's lock_time_us (1e9: never settled)
    double cal_error_pct = 0;  // kcsim's cal_error_pct
    bool cal_done = false, cal_fail = false;
};

struct GridStats {
    size_t runs = 0;
    double lock_worst_us = 0, lock_median_us = 0;
    uint64_t lock_worst_seed = 0;
    double lock_worst_mismatch = 0;
    size_t lock_over = 0;      // runs with lock_time_us > the limit given
    double cal_worst_pct = 0;
    uint64_t cal_worst_seed = 0;
    double cal_worst_mismatch = 0;
    size_t cal_done_missing = 0, cal_fail_count = 0;
};

struct GridError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The statistics over the runs in their given order. worst: the largest value; on a tie the first run in
// that order. median: the middle value, or the mean of the two middle values for an even count. lock_over:
// the count of lock times above over_us. Throws GridError on no runs or a value that is not finite (a run
// that never settled has lock_time_us = 1e9, finite).
GridStats grid_stats(const std::vector<GridRun>& runs, double over_us);

// Parses "A-B" (seeds A..B, 1 <= A <= B <= 100000) and "x,y,..." (mismatches in (-1, 1), at least one);
// throws GridError naming the text.
std::vector<uint64_t> parse_seed_range(const std::string& text);
std::vector<double> parse_mismatch_list(const std::string& text);

}  // namespace kc
