// model/filter.cpp: exact modal solution of the split filter between events (filter.h).
#include "filter.h"

#include <cmath>

namespace kc {

namespace {

using Mat = std::array<std::array<double, SplitFilter::N>, SplitFilter::N>;

// Cyclic Jacobi: A symmetric -> A = V diag(w) V^T.
void jacobi(Mat a, std::array<double, SplitFilter::N>& w, Mat& v) {
    const int n = SplitFilter::N;
    for (int i = 0; i < n; ++i)
        for (int j = 0; j < n; ++j) v[i][j] = (i == j);
    for (int sweep = 0; sweep < 100; ++sweep) {
        double off = 0, diag = 0;
        for (int i = 0; i < n; ++i) {
            diag += a[i][i] * a[i][i];
            for (int j = i + 1; j < n; ++j) off += a[i][j] * a[i][j];
        }
        if (off <= 1e-30 * diag) break;
        for (int p = 0; p < n; ++p)
            for (int q = p + 1; q < n; ++q) {
                if (a[p][q] == 0) continue;
                double th = (a[q][q] - a[p][p]) / (2 * a[p][q]);
                double t = (th >= 0 ? 1 : -1) / (std::fabs(th) + std::sqrt(th * th + 1));
                double c = 1 / std::sqrt(t * t + 1), s = t * c;
                for (int k = 0; k < n; ++k) {  // A <- A J (columns p, q)
                    double akp = a[k][p], akq = a[k][q];
                    a[k][p] = c * akp - s * akq;
                    a[k][q] = s * akp + c * akq;
                }
                for (int k = 0; k < n; ++k) {  // A <- J^T A (rows p, q)
                    double apk = a[p][k], aqk = a[q][k];
                    a[p][k] = c * apk - s * aqk;
                    a[q][k] = s * apk + c * aqk;
                }
                for (int k = 0; k < n; ++k) {
                    double vkp = v[k][p], vkq = v[k][q];
                    v[k][p] = c * vkp - s * vkq;
                    v[k][q] = s * vkp + c * vkq;
                }
            }
    }
    for (int i = 0; i < n; ++i) w[i] = a[i][i];
}

double phi1(double u) {  // (1 - e^-u)/u
    if (u < 1e-8) return 1 - 0.5 * u;
    return -std::expm1(-u) / u;
}
double phi2(double u) {  // (u - 1 + e^-u)/u^2
    if (u < 1e-4) return 0.5 - u / 6 + u * u / 24;
    return (u + std::expm1(-u)) / (u * u);
}

}  // namespace

SplitFilter::SplitFilter(const Fit& f)
    : SplitFilter(f.lf_rz_ohm, f.lf_c1_pf * 1e-12, f.lf_c2_pf * 1e-12, f.lf_rc_ohm, f.lf_cc_pf * 1e-12, f.lf_eq_ohm,
                  f.lf_hold_ohm, f.vmid_v) {}

SplitFilter::SplitFilter(double rz, double c1, double c2, double rc, double cc, double req, double rh, double vmid)
    : rz_(rz), c1_(c1), c2_(c2), rc_(rc), cc_(cc), req_(req), rh_(rh), vmid_(vmid) {
    c_ = {c2, c1, cc, c2, c1, cc};
    build();
}

void SplitFilter::build() {
    for (int m = 0; m < 4; ++m) {
        bool eq = m & 1, hold = m & 2;
        Mat g{};
        auto res = [&](int a, int b, double r) {
            g[a][a] += 1 / r; g[b][b] += 1 / r; g[a][b] -= 1 / r; g[b][a] -= 1 / r;
        };
        for (int h = 0; h < 2; ++h) {
            int o = 3 * h;
            res(o + LFA, o + ZA, rz_);   // Rz
            res(o + ZA, o + CALA, rc_);  // Rc
            if (hold) { g[o + LFA][o + LFA] += 1 / rh_; g[o + ZA][o + ZA] += 1 / rh_; }
        }
        if (eq) { res(LFA, LFB, req_); res(ZA, ZB, req_); res(CALA, CALB, req_); }
        Mat s{};
        for (int i = 0; i < N; ++i)
            for (int j = 0; j < N; ++j) s[i][j] = g[i][j] / std::sqrt(c_[i] * c_[j]);
        Mode& md = modes_[m];
        jacobi(s, md.lam, md.V);
        for (int i = 0; i < N; ++i) {
            if (md.lam[i] < 0) md.lam[i] = 0;  // rounding of the conserved mode
            // vr = (x_lfa + x_lfb)/2, x = C^(-1/2) V z
            md.u[i] = 0.5 * (md.V[LFA][i] / std::sqrt(c_[LFA]) + md.V[LFB][i] / std::sqrt(c_[LFB]));
        }
    }
    mi_ = (eq_ ? 1 : 0) | (hold_ ? 2 : 0);
}

void SplitFilter::set_mode(bool eq, bool hold) {
    eq_ = eq;
    hold_ = hold;
    mi_ = (eq ? 1 : 0) | (hold ? 2 : 0);
}

double SplitFilter::charge() const {
    double q = 0;
    for (int i = 0; i < N; ++i) q += c_[i] * x_[i];
    return q;
}

void SplitFilter::begin(double ia, double ib) {
    const Mode& md = modes_[mi_];
    std::array<double, N> src{};  // s
    src[LFA] = ia;
    src[LFB] = ib;
    if (hold_) {
        double ih = vmid_ / rh_;
        src[LFA] += ih; src[ZA] += ih; src[LFB] += ih; src[ZB] += ih;
    }
    for (int i = 0; i < N; ++i) {
        double z = 0, b = 0;
        for (int k = 0; k < N; ++k) {
            z += md.V[k][i] * std::sqrt(c_[k]) * x_[k];  // z = V^T C^(1/2) x
            b += md.V[k][i] * src[k] / std::sqrt(c_[k]);  // b = V^T C^(-1/2) s
        }
        z0_[i] = z;
        b_[i] = b;
    }
}

double SplitFilter::vr_at(double tau) const {
    const Mode& md = modes_[mi_];
    double v = 0;
    for (int i = 0; i < N; ++i) {
        double u = md.lam[i] * tau;
        v += md.u[i] * (std::exp(-u) * z0_[i] + b_[i] * tau * phi1(u));
    }
    return v;
}

double SplitFilter::ivr_at(double tau) const {
    const Mode& md = modes_[mi_];
    double v = 0;
    for (int i = 0; i < N; ++i) {
        double u = md.lam[i] * tau;
        v += md.u[i] * (z0_[i] * tau * phi1(u) + b_[i] * tau * tau * phi2(u));
    }
    return v;
}

void SplitFilter::commit(double tau) {
    const Mode& md = modes_[mi_];
    std::array<double, N> z;
    for (int i = 0; i < N; ++i) {
        double u = md.lam[i] * tau;
        z[i] = std::exp(-u) * z0_[i] + b_[i] * tau * phi1(u);
    }
    for (int k = 0; k < N; ++k) {
        double y = 0;
        for (int i = 0; i < N; ++i) y += md.V[k][i] * z[i];
        x_[k] = y / std::sqrt(c_[k]);  // x = C^(-1/2) V z
    }
}

}  // namespace kc
