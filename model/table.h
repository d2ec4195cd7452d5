// model/table.h: a measured curve y(x) at increasing points, read between them.
//
// Between points: cubic Hermite with the three-point (non-uniform central difference) slope at each inner
// point, y'(x_i) = (y_{i+1} - y_{i-1}) / (x_{i+1} - x_{i-1}), and the one-sided difference at the ends. So
// the curve passes through every measured point, its slope is continuous, and the slope at an inner point
// is the central difference that the block benches quote (e.g. the ring's Kvco at 0.35 V from 0.275 and
// 0.425 V). Outside the points: the straight line with the end's slope (an extrapolation, flagged by
// Table::outside).
#pragma once
#include <cstddef>
#include <vector>

namespace kc {

class Table {
public:
    Table() = default;
    Table(std::vector<double> x, std::vector<double> y);  // x increasing, same length, at least 2
    double at(double x) const;
    double slope(double x) const;
    bool outside(double x) const { return x < x_.front() || x > x_.back(); }
    const std::vector<double>& xs() const { return x_; }
    const std::vector<double>& ys() const { return y_; }
    bool empty() const { return x_.empty(); }

private:
    std::vector<double> x_, y_, d_;  // d_: slope at each point
    size_t seg(double x) const;
};

}  // namespace kc
