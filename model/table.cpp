// model/table.cpp: cubic Hermite reading of a measured curve (table.h).
#include "table.h"

#include <stdexcept>

namespace kc {

Table::Table(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
    const size_t n = x_.size();
    if (n < 2 || y_.size() != n) throw std::invalid_argument("table: need at least 2 points of x and y");
    d_.resize(n);
    // three-point slope inside, one-sided at the ends
    d_[0] = (y_[1] - y_[0]) / (x_[1] - x_[0]);
    d_[n - 1] = (y_[n - 1] - y_[n - 2]) / (x_[n - 1] - x_[n - 2]);
    for (size_t i = 1; i + 1 < n; ++i) d_[i] = (y_[i + 1] - y_[i - 1]) / (x_[i + 1] - x_[i - 1]);
}

size_t Table::seg(double x) const {
    size_t i = 0;
    while (i + 2 < x_.size() && x > x_[i + 1]) ++i;
    return i;
}

double Table::at(double x) const {
    if (x <= x_.front()) return y_.front() + d_.front() * (x - x_.front());  // straight line out
    if (x >= x_.back()) return y_.back() + d_.back() * (x - x_.back());
    size_t i = seg(x);
    double h = x_[i + 1] - x_[i], s = (x - x_[i]) / h;
    // Hermite basis: h00 = 2s^3 - 3s^2 + 1, h10 = s^3 - 2s^2 + s, h01 = -2s^3 + 3s^2, h11 = s^3 - s^2
    double s2 = s * s, s3 = s2 * s;
    return (2 * s3 - 3 * s2 + 1) * y_[i] + (s3 - 2 * s2 + s) * h * d_[i] + (-2 * s3 + 3 * s2) * y_[i + 1] +
           (s3 - s2) * h * d_[i + 1];
}

double Table::slope(double x) const {
    if (x <= x_.front()) return d_.front();
    if (x >= x_.back()) return d_.back();
    size_t i = seg(x);
    double h = x_[i + 1] - x_[i], s = (x - x_[i]) / h;
    double s2 = s * s;
    return ((6 * s2 - 6 * s) * y_[i] + (3 * s2 - 4 * s + 1) * h * d_[i] + (-6 * s2 + 6 * s) * y_[i + 1] +
            (3 * s2 - 2 * s) * h * d_[i + 1]) / h;
}

}  // namespace kc
