// Checker of the kc_logic timing contract (kiloclock-fracn), independent of the RTL.
//
// A record is what the divider, pump and DAC see at one rising edge of divo (sampled just
// before the edge, and checked unchanged just after it). For modulated edges k = 0, 1, ...
// (edge 0 = the first edge whose m came from the modulator, E[0] = 0) the checker rebuilds
//   E[k] = sum over j < k of (N_j - nint - x),  N_j = m_j,  x = frac / 65536
// exactly, in units of 2^-16 VCO period, and checks:
//   N_k in nint-1 .. nint+2;  |E[k]| < 1;  d <= 63;
//   cancel_en = 1: signed code c = (sgn ? +d : -d) with |63 E - c| <= 1 LSB, sgn = 1 only when
//                  E > 0 and 0 when E < 0 (for d != 0), mean of (c - 63 E) within 0.05 LSB;
//   cancel_en = 0: d = 0;
//   csel = (E >= 0), cselb = !csel.
// It also counts the edges whose requantization error |c - 63 E| exceeds half an LSB
// (over_half): a dithered requantizer has such edges (about a quarter of them for a uniform
// dither and E spread over many values), a rounding one (a fixed half-LSB offset) never does. The
// bench holds the fraction and the mean to stated bounds on the long cases (tb_kc_logic.cpp).
#pragma once
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <string>
#include <vector>

struct Rec {
    int m, d, sgn, csel, cselb, band, trim;
};

struct CheckStats {
    int64_t n = 0;
    double max_abs_e = 0;        // VCO periods
    double mean_rq_err = 0;      // LSB
    double max_abs_rq_err = 0;   // LSB
    int64_t over_half = 0;       // edges with |c - 63 E| > 1/2 LSB (exactly)
    int count_y[4] = {0, 0, 0, 0};  // y = -1, 0, +1, +2
    double mean_n = 0;           // mean of N - nint
};

inline std::vector<std::string> check_records(const std::vector<Rec>& r, int nint,
                                              uint32_t frac, int cancel_en, CheckStats& st) {
    std::vector<std::string> err;
    auto fail = [&](size_t k, const char* what, int64_t e) {
        if (err.size() < 20) {
            char b[200];
            snprintf(b, sizeof b, "edge %zu: %s (m=%d d=%d sgn=%d csel=%d cselb=%d E=%.6f)", k,
                     what, r[k].m, r[k].d, r[k].sgn, r[k].csel, r[k].cselb, e / 65536.0);
            err.push_back(b);
        } else if (err.size() == 20) {
            err.push_back("... (more)");
        }
    };
    int64_t e = 0;  // E[k] in 2^-16 VCO periods
    double sum_rq = 0, sum_y = 0;
    st = CheckStats{};
    for (size_t k = 0; k < r.size(); ++k) {
        const Rec& q = r[k];
        int y = q.m - nint;
        if (y < -1 || y > 2) fail(k, "N outside nint-1..nint+2", e);
        else st.count_y[y + 1]++;
        sum_y += y;
        if (std::llabs(e) >= 65536) fail(k, "|E| >= 1 VCO period", e);
        st.max_abs_e = std::fmax(st.max_abs_e, std::fabs(e / 65536.0));
        if (q.d < 0 || q.d > 63) fail(k, "d outside 0..63", e);
        if (q.csel != (e >= 0 ? 1 : 0)) fail(k, "csel != (E >= 0)", e);
        if (q.cselb != 1 - q.csel) fail(k, "cselb != !csel", e);
        if (cancel_en) {
            int64_t c = q.sgn ? q.d : -q.d;
            // |63 E - c| <= 1 LSB, exactly: |63 e - c 65536| <= 65536
            int64_t diff = 63 * e - c * 65536;
            if (std::llabs(diff) > 65536) fail(k, "|63 E - code| > 1 LSB", e);
            if (q.d != 0 && q.sgn != (e > 0 ? 1 : 0)) fail(k, "sgn != (E > 0) with d != 0", e);
            if (2 * std::llabs(diff) > 65536) st.over_half++;
            double rq = c - 63.0 * e / 65536.0;
            sum_rq += rq;
            st.max_abs_rq_err = std::fmax(st.max_abs_rq_err, std::fabs(rq));
        } else {
            if (q.d != 0) fail(k, "d != 0 with cancel_en = 0", e);
        }
        e += (int64_t)y * 65536 - (int64_t)frac;
    }
    st.n = (int64_t)r.size();
    if (st.n > 0) {
        st.mean_n = sum_y / st.n;
        st.mean_rq_err = sum_rq / st.n;
    }
    if (cancel_en && st.n > 0 && std::fabs(st.mean_rq_err) > 0.05) {
        char b[120];
        snprintf(b, sizeof b, "mean requantization error %.4f LSB outside +-0.05", st.mean_rq_err);
        err.push_back(b);
    }
    return err;
}

// Independent reference of the MASH 1-1 (y = c1 + c2 - c2[n-1]) from zero state.
inline std::vector<int> ref_mash11(uint32_t frac, size_t n) {
    std::vector<int> y(n);
    uint32_t a1 = 0, a2 = 0;
    int c2d = 0;
    for (size_t i = 0; i < n; ++i) {
        uint32_t s1 = a1 + frac;
        int c1 = s1 >> 16;
        a1 = s1 & 0xFFFF;
        uint32_t s2 = a2 + a1;
        int c2 = s2 >> 16;
        a2 = s2 & 0xFFFF;
        y[i] = c1 + c2 - c2d;
        c2d = c2;
    }
    return y;
}
