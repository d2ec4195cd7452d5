// Self-checking Verilator bench of kc_segq alone (the segmented quantizer, kiloclock-fracn logic).
//
// The quantizer is clocked on divo's falling edge; every signal is read before each fall (its state and
// outputs, the LFSR, the carries) and the block states after it. Block d sits in pipeline stage g = d / 2,
// which works on sample n at fall n + g (falls counted from 1 after the reset's release); y_q shows sample n
// before fall n + 8. For each case (a word, a seed written into the LFSR after the reset, N samples) the
// bench rebuilds every sample from the block states alone, independently of the RTL's arithmetic:
//   s_d = t_d[n] - t_d[n-1] (equation 62), x_0 = FRAC, o_d = x_d mod 2, x_d + s_d even (Property 1),
//   x_{d+1} = (x_d + s_d) / 2, y = x_16;
// and checks, exactly: the output y equal to it and in -2..+3; the s_d that the datapath applied (from its
// carries, s_d = 2 c_{d+1} - c_d - x_0[d]) equal to t_d[n] - t_d[n-1]; t_d = 0 before and at the first
// sample (Property 3) and y = 0, E = 0 until the first valid output; the running sum E = sum (y - FRAC/2^16)
// (in 2^-16 VCO periods, t = sum 2^d t_d as well) with |E| < 2, e = floor(t/2) and e_int - e_res/65536 =
// ceil(t/2)/65536; |mean(y) - FRAC/65536| < 2/N (|E| < 2 bounds the sum); the draws r_d of the 16 blocks, as
// this bench reads them from the LFSR (bits d + 16 i, its own copy of the RTL's wiring), pairwise different
// sequences (at lags 0..16) and each uniform. That reader shares the RTL's assumption: a random bit shared by
// two blocks in both the RTL and the reader passed it (the review of the issue "A sign-off that fits its
// time", item 8), so the independence of the blocks' draws is checked from the RTL's block states alone
// (segq-blocks-independent, below), without the reader. Pooled over all cases, per block and
// parity, the transition counts (t_d[n-1] -> t_d[n]) against the rows of A_o / A_e (equation 115) and the
// counts of s_d against S_o / S_e (equation 117), s_d taken from the datapath's carries (the s that built y),
// not from the states: every cell of probability 0 must be empty and every other
// count k of a row of n samples within 5 sigma, |k - n p| <= 5 sqrt(n p (1 - p)) + 1; a row of at least
// 1600 samples (n p >= 100 for p = 1/16) is then tight enough that a probability off by a factor of 2 or a
// swapped row fails (the bench's garbled cases: the checker run against a wrong matrix must fail).
// What the S check adds: S_o / S_e are A_o / A_e relabelled (s = t[n] - t[n-1] given the row t[n-1]: the bench
// checks that the two printed matrices agree so, segq-matrix-S-is-A-shifted), and the exact per-sample check
// above already holds the carries' s equal to the states' difference, so the S counts are the A counts
// relabelled: segq-matrix-S is a check of the datapath's s against equation 117 and of the printed matrices'
// consistency, not a second statistical test of the draws.
// The blocks' independence (segq-blocks-independent): over the pooled streams, for every pair of blocks (a, b)
// at the same fall (lag 0) and with b one fall later (lag 1; a != b: a block's own next state is its next row, so
// its consecutive choices are not testable this way), the
// joint counts of their choices (the next state of each, within the rows t_d[n-1] and parities of both), a
// chi-square test of independence per pair summed over the row pairs (each row pair's table with every
// expected count >= 5; df = sum (k_a - 1)(k_b - 1)); z = (chi2 - df) / sqrt(2 df) must stay within 6 for all
// 480 pair-lags, over the 23 pooled streams and one long stream of 400000 samples of its own (word 16 + 1/3). The checker's own power: two simulated blocks with the RTL's thresholds, drawing 4-bit
// numbers that share one bit (the least significant, the weakest), over the same number of samples, must fail,
// and independent ones must pass (segq-independence-checker).
// A word change while running: E stays exact with the word that rode along with each sample.
// Prints one line a test and, last, exactly "N passed, M failed"; exits non-zero on a failure.
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <string>
#include <vector>

#include "Vkc_segq.h"
#include "Vkc_segq___024root.h"
#include "verilated.h"

namespace {

int g_passed = 0, g_failed = 0;

void report(const std::string& name, const std::vector<std::string>& err, const std::string& info = "") {
    const bool ok = err.empty();
    printf("test %s: %s%s%s\n", name.c_str(), info.c_str(), info.empty() ? "" : ": ", ok ? "PASS" : "FAIL");
    for (size_t i = 0; i < err.size() && i < 12; ++i) printf("    %s\n", err[i].c_str());
    if (err.size() > 12) printf("    ... %zu more\n", err.size() - 12);
    (ok ? g_passed : g_failed)++;
}

// snprintf of doubles only (every argument converted), so a format of %f fields cannot read a wrong type
template <typename... A>
std::string fmt(const char* f, A... a) {
    char buf[320];
    snprintf(buf, sizeof buf, f, static_cast<double>(a)...);
    return buf;
}

constexpr int K = 16, B = 2, NS = K / B;  // kc_segq's blocks, blocks a stage, stages

// the matrices of equation 115, in sixteenths; row = t[n-1] + 2, column = t[n] + 2
using Mat = int[5][5];
const Mat kAo = {{0, 12, 0, 4, 0}, {3, 0, 12, 0, 1}, {0, 8, 0, 8, 0}, {1, 0, 12, 0, 3}, {0, 4, 0, 12, 0}};
const Mat kAe = {{4, 0, 12, 0, 0}, {0, 10, 0, 6, 0}, {2, 0, 12, 0, 2}, {0, 6, 0, 10, 0}, {0, 0, 12, 0, 4}};
// equation 117 as printed: row = t[n-1] + 2, column = s + 4 (s = -4..4), in sixteenths
using SMat = int[5][9];
const SMat kSo = {{0, 0, 0, 0, 0, 12, 0, 4, 0}, {0, 0, 0, 3, 0, 12, 0, 1, 0}, {0, 0, 0, 8, 0, 8, 0, 0, 0},
                  {0, 1, 0, 12, 0, 3, 0, 0, 0}, {0, 4, 0, 12, 0, 0, 0, 0, 0}};
const SMat kSe = {{0, 0, 0, 0, 4, 0, 12, 0, 0}, {0, 0, 0, 0, 10, 0, 6, 0, 0}, {0, 0, 2, 0, 12, 0, 2, 0, 0},
                  {0, 0, 6, 0, 10, 0, 0, 0, 0}, {0, 0, 12, 0, 4, 0, 0, 0, 0}};

constexpr int64_t kRowMin = 1600;
double g_zmax = 0, g_z2 = 0;  // the largest |z| and the sum of z^2 over the cells of the last check_rows calls
int g_ncell = 0;  // n p >= 100 at p = 1/16: a factor of 2 is beyond 5 sigma

// Checks counts[row][col] against probabilities p16[row][col] / 16 (ncol columns); returns the failures.
// rows_tight counts the rows with at least kRowMin samples.
template <int NC>
std::vector<std::string> check_rows(const int64_t (*cnt)[NC], const int (*p16)[NC], const std::string& what,
                                    int& rows_tight, int& rows_seen) {
    std::vector<std::string> err;
    for (int r = 0; r < 5; ++r) {
        int64_t n = 0;
        for (int c = 0; c < NC; ++c) n += cnt[r][c];
        if (n == 0) continue;
        ++rows_seen;
        if (n >= kRowMin) ++rows_tight;
        for (int c = 0; c < NC; ++c) {
            const double p = p16[r][c] / 16.0;
            if (p16[r][c] == 0) {
                if (cnt[r][c] != 0)
                    err.push_back(what + fmt(" row t=%+.0f: %.0f samples in a cell of probability 0 (column %.0f)",
                                             r - 2, cnt[r][c], c));
                continue;
            }
            const double mu = n * p, sd = std::sqrt(n * p * (1 - p)), tol = 5 * sd + 1;
            const double z = (cnt[r][c] - mu) / sd;
            g_zmax = std::max(g_zmax, std::fabs(z));
            g_z2 += z * z;
            ++g_ncell;
            if (std::fabs(cnt[r][c] - mu) > tol)
                err.push_back(what + fmt(" row t=%+.0f column %.0f: %.0f of %.0f, expected %.1f +- %.1f", r - 2, c,
                                         cnt[r][c], n, mu, tol));
        }
    }
    return err;
}

struct Pool {
    int64_t a[K][2][5][5] = {};  // block, parity, t[n-1]+2, t[n]+2
    int64_t s[K][2][5][9] = {};  // block, parity, t[n-1]+2, s+4
    int map[K][2][5][16];        // the next state seen for (block, parity, t[n-1], r): -9 none yet
    int64_t map_bad = 0;         // a second, different next state for the same (block, parity, t[n-1], r)
    // joint choices of block a at fall f and block b at fall f + lag (lag 0, 1): [a][b][lag][row_a][row_b][next_a][next_b],
    // row = parity * 5 + t[n-1] + 2, next = t[n] + 2
    std::vector<int64_t> joint = std::vector<int64_t>(static_cast<size_t>(K) * K * 2 * 10 * 10 * 5 * 5, 0);
    static size_t ji(int a, int b, int lag, int ra, int rb, int na, int nb) {
        return ((((((static_cast<size_t>(a) * K + b) * 2 + lag) * 10 + ra) * 10 + rb) * 5 + na) * 5) + nb;
    }
    Pool() { for (auto& a : map) for (auto& b : a) for (auto& c : b) for (auto& v : c) v = -9; }
};

struct Case {
    std::string name;
    int nint;
    int frac;
    uint64_t seed_lo;  // 0: the RTL's own seed (SEED)
    int n;
    int nint2 = -1, frac2 = -1, change_at = -1;  // a word change: the input word from sample change_at on
};

inline int sx3(int v) { return (v & 4) ? (v | ~7) : (v & 7); }  // 3-bit two's complement

struct Run {
    // per fall f (1..F): pre-state (before the fall) and post-state block states
    std::vector<uint64_t> tpre, tpost;     // 48-bit packed states
    std::vector<std::vector<int>> cin;     // carry into each block, as the datapath has it before the fall
    std::vector<std::vector<int>> cout;    // carry out of each block
    std::vector<std::vector<int>> r;       // each block's 4-bit draw before the fall
    std::vector<int> y, e, eint, eres, wordo, word_in;  // outputs and the input word before each fall
};

Run simulate(const Case& cs, int falls) {
    VerilatedContext ctx;
    Vkc_segq top{&ctx};
    Run run;
    auto word_of = [&](int f) {  // the input word at fall f: sample f enters stage 0 at fall f
        const bool second = cs.change_at > 0 && f >= cs.change_at;
        return ((second ? cs.nint2 : cs.nint) << 16) | (second ? cs.frac2 : cs.frac);
    };
    top.clk = 1;
    top.rst_n = 0;
    int word_now = word_of(1);
    top.word = word_of(1);
    top.eval();
    for (int i = 0; i < 3; ++i) {  // three falls in reset: the word flops load the word
        top.clk = 0; top.eval();
        top.clk = 1; top.eval();
    }
    top.rst_n = 1;
    top.eval();
    auto* rp = top.rootp;
    if (cs.seed_lo) {  // a seed of the bench's own: 127 bits from a 64-bit number by a fixed mix
        uint64_t z = cs.seed_lo, v[2];
        for (int w = 0; w < 2; ++w) {
            z += 0x9E3779B97F4A7C15ull;
            uint64_t u = z;
            u = (u ^ (u >> 30)) * 0xBF58476D1CE4E5B9ull;
            u = (u ^ (u >> 27)) * 0x94D049BB133111EBull;
            v[w] = u ^ (u >> 31);
        }
        rp->kc_segq__DOT__lfsr[0] = static_cast<uint32_t>(v[0]);  // LFSR bits 126:0 (bit 126 set: nonzero)
        rp->kc_segq__DOT__lfsr[1] = static_cast<uint32_t>(v[0] >> 32);
        rp->kc_segq__DOT__lfsr[2] = static_cast<uint32_t>(v[1]);
        rp->kc_segq__DOT__lfsr[3] = static_cast<uint32_t>((v[1] >> 32) & 0x7FFFFFFF) | 0x40000000u;
        top.eval();
    }
    for (int f = 1; f <= falls; ++f) {
        if (word_of(f) != word_now) {
            word_now = word_of(f);
            top.word = word_now;
            top.eval();
        }
        // pre-state
        const uint64_t tq = rp->kc_segq__DOT__t_q;
        run.tpre.push_back(tq);
        std::vector<int> ci(K), co(K), rr(K);
        for (int d = 0; d < K; ++d) {
            co[d] = static_cast<int>((rp->kc_segq__DOT__cc >> (3 * d)) & 7);  // cc[d+1], packed [K:1]
            if (d == 0) ci[d] = 0;
            else if (d % B == 0) ci[d] = static_cast<int>((rp->kc_segq__DOT__cst >> (3 * (d / B - 1))) & 7);
            else ci[d] = co[d - 1];
            int v = 0;
            for (int i = 0; i < 4; ++i) {
                const int bit = d + 16 * i;
                v |= ((rp->kc_segq__DOT__lfsr[bit / 32] >> (bit % 32)) & 1) << i;
            }
            rr[d] = v;
        }
        run.cin.push_back(ci);
        run.cout.push_back(co);
        run.r.push_back(rr);
        run.y.push_back(sx3(top.y));
        run.e.push_back((top.e & 0x10000) ? static_cast<int>(top.e) - 0x20000 : static_cast<int>(top.e));
        run.eint.push_back(top.e_int);
        run.eres.push_back(top.e_res);
        run.wordo.push_back(static_cast<int>(rp->kc_segq__DOT__word_o));
        run.word_in.push_back(word_of(f));
        top.clk = 0;
        top.eval();
        run.tpost.push_back(rp->kc_segq__DOT__t_q);
        top.clk = 1;
        top.eval();
    }
    top.final();
    return run;
}

inline int tget(uint64_t packed, int d) { return sx3(static_cast<int>((packed >> (3 * d)) & 7)); }

// Chi-square test of independence summed over the row pairs: tab(ra, rb, na, nb) gives the joint counts of two
// blocks' next states (na, nb: 0..4) within the row pair (ra, rb: 0..9). Each row pair's table enters with the
// categories of nonzero margin, when every expected count (row margin x column margin / n) is >= 5; returns
// z = (chi2 - df) / sqrt(2 df), df = sum (k_a - 1)(k_b - 1); 0 with df = 0 (nothing testable); df out.
template <typename Tab>
double indep_z(Tab tab, int& df_out) {
    double chi2 = 0;
    int df = 0;
    for (int ra = 0; ra < 10; ++ra)
        for (int rb = 0; rb < 10; ++rb) {
            double ma[5] = {}, mb[5] = {}, n = 0;
            for (int i = 0; i < 5; ++i)
                for (int j = 0; j < 5; ++j) {
                    const double c = static_cast<double>(tab(ra, rb, i, j));
                    ma[i] += c; mb[j] += c; n += c;
                }
            if (n == 0) continue;
            int ka = 0, kb = 0;
            double emin = 1e300;
            for (int i = 0; i < 5; ++i) if (ma[i] > 0) ++ka;
            for (int j = 0; j < 5; ++j) if (mb[j] > 0) ++kb;
            if (ka < 2 || kb < 2) continue;
            for (int i = 0; i < 5; ++i)
                for (int j = 0; j < 5; ++j)
                    if (ma[i] > 0 && mb[j] > 0) emin = std::min(emin, ma[i] * mb[j] / n);
            if (emin < 5) continue;
            for (int i = 0; i < 5; ++i)
                for (int j = 0; j < 5; ++j) {
                    if (ma[i] == 0 || mb[j] == 0) continue;
                    const double e = ma[i] * mb[j] / n, dd = static_cast<double>(tab(ra, rb, i, j)) - e;
                    chi2 += dd * dd / e;
                }
            df += (ka - 1) * (kb - 1);
        }
    df_out = df;
    return df ? (chi2 - df) / std::sqrt(2.0 * df) : 0.0;
}

// The RTL's draw-to-state thresholds (kc_segq nxt_e / nxt_o, as cumulative sixteenths of A_e / A_o in the
// column order -2..+2): the next state for row t (-2..2), parity o, draw r (0..15).
int next_by_threshold(int o, int t, int r) {
    const Mat& A = o ? kAo : kAe;
    int acc = 0;
    for (int c = 0; c < 5; ++c) {
        acc += A[t + 2][c];
        if (r < acc) return c - 2;
    }
    return 2;
}

// one case: the exact checks; the pooled counts go into pool
void run_case(const Case& cs, Pool& pool) {
    const int N = cs.n, F = N + NS + 1;
    const Run run = simulate(cs, F);
    std::vector<std::string> err;
    // the samples rebuilt from the block states (sample n = 1..N at fall n + g in stage g)
    std::vector<int> ys(N + 1, 0);
    std::vector<int64_t> tsum(N + 1, 0);  // t = sum 2^d t_d after sample n
    int bad_parity = 0, bad_s = 0, bad_state0 = 0, bad_hold = 0;
    // each block's choice at each fall (index f - 1): row = parity * 5 + t[n-1] + 2, next = t[n] + 2; -1: none
    std::vector<std::array<int8_t, K>> crow(F), cnext(F);
    for (auto& v : crow) v.fill(-1);
    for (auto& v : cnext) v.fill(-1);
    for (int n = 1; n <= N; ++n) {
        const int w = run.word_in[n - 1];  // sample n entered stage 0 at fall n
        const int frac = w & 0xFFFF;
        int64_t x = frac;
        int64_t t = 0;
        for (int d = 0; d < K; ++d) {
            const int g = d / B, f = n + g;  // fall f, index f - 1
            const int told = tget(run.tpre[f - 1], d), tnew = tget(run.tpost[f - 1], d);
            if (n == 1 && told != 0) ++bad_state0;
            const int s = tnew - told;
            const int o = static_cast<int>(x & 1);
            if (((x + s) & 1) != 0) ++bad_parity;
            // the s the datapath applied: 2 c_{d+1} - c_d - x_0[d]
            const int sdp = 2 * sx3(run.cout[f - 1][d]) - sx3(run.cin[f - 1][d]) - ((frac >> d) & 1);
            if (sdp != s) ++bad_s;
            x = (x + s) / 2;
            t += static_cast<int64_t>(tnew) << d;
            if (told >= -2 && told <= 2 && tnew >= -2 && tnew <= 2) {
                pool.a[d][o][told + 2][tnew + 2]++;
                crow[f - 1][d] = static_cast<int8_t>(o * 5 + told + 2);
                cnext[f - 1][d] = static_cast<int8_t>(tnew + 2);
                int& mp = pool.map[d][o][told + 2][run.r[f - 1][d]];
                if (mp == -9) mp = tnew;
                else if (mp != tnew) ++pool.map_bad;
                if (sdp >= -4 && sdp <= 4) pool.s[d][o][told + 2][sdp + 4]++;  // the datapath's s (carries)
            } else {
                err.push_back(fmt("sample %.0f block %.0f: state %.0f -> %.0f outside -2..2", n, d, told, tnew));
            }
        }
        ys[n] = static_cast<int>(x);
        tsum[n] = t;
    }
    // the joint choices for the independence test (block states only; no LFSR reader)
    for (int f = 0; f < F; ++f)
        for (int lag = 0; lag < 2 && f + lag < F; ++lag)
            for (int a = 0; a < K; ++a) {
                if (crow[f][a] < 0) continue;
                for (int b = 0; b < K; ++b) {
                    if (lag == 0 && a == b) continue;
                    if (crow[f + lag][b] < 0) continue;
                    pool.joint[Pool::ji(a, b, lag, crow[f][a], crow[f + lag][b], cnext[f][a], cnext[f + lag][b])]++;
                }
            }
    // Property 3: every block's state 0 until its stage's first sample
    for (int d = 0; d < K; ++d)
        for (int f = 1; f <= d / B; ++f)
            if (tget(run.tpre[f - 1], d) != 0 || tget(run.tpost[f - 1], d) != 0) ++bad_hold;
    if (bad_parity) err.push_back(fmt("%.0f samples with x_d + s_d odd (Property 1)", bad_parity));
    if (bad_s) err.push_back(fmt("%.0f block steps whose datapath s_d differs from t_d[n] - t_d[n-1]", bad_s));
    if (bad_state0) err.push_back(fmt("%.0f blocks not at t_d = 0 at the first sample (Property 3)", bad_state0));
    if (bad_hold) err.push_back(fmt("%.0f block states not held at 0 before their stage's first sample", bad_hold));
    // the outputs: y of sample n before fall n + NS; E before it = sum over samples < n
    int bad_y = 0, bad_range = 0, bad_e = 0, bad_pre = 0, bad_word = 0;
    int64_t esum = 0;  // sum (2^16 y - FRAC) over the samples before, with each sample's own word
    double emax = 0;
    for (int f = 1; f <= NS; ++f)
        if (run.y[f - 1] != 0 || run.e[f - 1] != 0 || run.eint[f - 1] != 0 || run.eres[f - 1] != 0) ++bad_pre;
    for (int n = 1; n <= N; ++n) {
        const int f = n + NS;
        const int y = run.y[f - 1];
        const int w = run.word_in[n - 1];
        if (run.wordo[f - 1] != w) ++bad_word;
        if (y != ys[n]) ++bad_y;
        if (y < -2 || y > 3) ++bad_range;
        // E before sample n: esum (the output sum) and tsum[n-1] (the states) must agree
        const int64_t t = tsum[n - 1];
        if (esum != t) ++bad_e;
        emax = std::max(emax, std::fabs(static_cast<double>(esum)) / 65536.0);
        const int64_t fl = (t >= 0) ? t / 2 : -((-t + 1) / 2);  // floor(t/2)
        const int64_t ce = (t >= 0) ? (t + 1) / 2 : -((-t) / 2);  // ceil(t/2)
        if (run.e[f - 1] != fl) ++bad_e;
        if (static_cast<int64_t>(run.eint[f - 1]) * 65536 - run.eres[f - 1] != ce) ++bad_e;
        if (run.eint[f - 1] == 1 && run.eres[f - 1] == 0) ++bad_e;
        esum += 65536LL * y - (w & 0xFFFF);
    }
    if (bad_pre) err.push_back(fmt("%.0f falls before the first valid output with y or E not 0", bad_pre));
    if (bad_word) err.push_back(fmt("%.0f outputs whose word is not their sample's", bad_word));
    if (bad_y) err.push_back(fmt("%.0f outputs y different from the rebuilt x_16", bad_y));
    if (bad_range) err.push_back(fmt("%.0f outputs y outside -2..+3", bad_range));
    if (bad_e) err.push_back(fmt("%.0f mismatches of E (sum, states, e, e_int/e_res)", bad_e));
    if (!(emax < 2.0)) err.push_back(fmt("|E| reached %.5f VCO periods (must stay below 2)", emax));
    // the mean against the word (constant-word cases)
    double mean_err = 0;
    if (cs.change_at < 0) {
        double sy = 0;
        for (int n = 1; n <= N; ++n) sy += ys[n];
        mean_err = sy / N - cs.frac / 65536.0;
        if (!(std::fabs(mean_err) < 2.0 / N))
            err.push_back(fmt("|mean(y) - FRAC/65536| = %.3g, not below 2/N = %.3g", std::fabs(mean_err), 2.0 / N));
    }
    // the draws: pairwise different at lags 0..16, each value of each block within 5 sigma of N/16
    int same = 0, nonuni = 0;
    for (int a = 0; a < K; ++a) {
        int64_t hist[16] = {};
        for (int f = 0; f < F; ++f) hist[run.r[f][a]]++;
        const double mu = F / 16.0, tol = 5 * std::sqrt(F * (1.0 / 16) * (15.0 / 16)) + 1;
        for (int v = 0; v < 16; ++v) if (std::fabs(hist[v] - mu) > tol) ++nonuni;
        for (int b = 0; b < K; ++b) {
            for (int lag = 0; lag <= 16; ++lag) {
                if (a == b && lag == 0) continue;
                bool eq = true;
                for (int f = 0; f + lag < F && eq; ++f) eq = run.r[f][a] == run.r[f + lag][b];
                if (eq) ++same;
            }
        }
    }
    if (same) err.push_back(fmt("%.0f pairs of blocks (or lags) with identical draw sequences", same));
    if (nonuni) err.push_back(fmt("%.0f draw values off uniform by more than 5 sigma", nonuni));
    report("segq-" + cs.name, err,
           fmt("N=%.0f, max|E| %.4f, mean(y)-x %.2e", N, emax, mean_err));
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    auto fr = [](double w) { return static_cast<int>(std::lround((w - std::floor(w)) * 65536.0)); };
    auto ni = [](double w) { return static_cast<int>(std::floor(w)); };
    const double words[] = {16.002, 16.998, 13.001, 19.199, 16.5, 16.25, 16.0 + 1.0 / 3.0, 12.8, 19.2, 16.4, 16.0};
    const char* names[] = {"16.002", "16.998", "13.001", "19.199", "16.5", "16.25", "16+1/3", "12.8", "19.2", "16.4", "16"};
    // Seeds: the RTL's own SEED at every word (each start-up begins there), and two seeds of the bench's own a
    // word (127-bit states from a fixed mix of the case's number, far apart in the LFSR's period). Only cases
    // with streams of their own are pooled for the matrices' statistics: the RTL's seed at eleven words is one
    // stream eleven times, and counts over it are not independent (pooled, they spread about twice as wide as
    // binomial counts), so of those only the word 16.4 is pooled.
    Pool pool, unpooled;
    std::vector<Case> cases;
    std::vector<char> pooled;
    for (size_t i = 0; i < sizeof words / sizeof words[0]; ++i)
        for (size_t s = 0; s < 3; ++s) {
            cases.push_back({std::string(names[i]) + (s ? "-seed" + std::to_string(s) : "-rtlseed"), ni(words[i]),
                             fr(words[i]), s ? 0x5EED0000ull + 16 * i + s : 0, 10000});
            pooled.push_back(s != 0 || std::string(names[i]) == "16.4");
        }
    // a long run for the blocks' independence (pooled: a stream of its own)
    // (16 + 1/3: FRAC 21845 is odd, so block 0 runs on A_o, whose odd thresholds use every bit of its draw)
    cases.push_back({"long-16+1/3-seed", 16, fr(16.0 + 1.0 / 3.0), 0x5EED2000ull, 400000});
    pooled.push_back(1);
    Case chg{"word-change-16.4-to-13.001", 16, fr(16.4), 0, 10000};
    chg.nint2 = 13; chg.frac2 = fr(13.001); chg.change_at = 5001;
    chg.seed_lo = 0x5EED1000ull;
    cases.push_back(chg);
    pooled.push_back(1);
    for (size_t i = 0; i < cases.size(); ++i) run_case(cases[i], pooled[i] ? pool : unpooled);
    if (unpooled.map_bad) pool.map_bad += unpooled.map_bad;  // the exact map holds for every case

    // the matrices, pooled over the cases, per block and parity
    {
        std::vector<std::string> err;
        int tight = 0, seen = 0;
        for (int d = 0; d < K; ++d)
            for (int o = 0; o < 2; ++o) {
                auto e1 = check_rows<5>(pool.a[d][o], o ? kAo : kAe, fmt("block %.0f A_", d) + (o ? "o" : "e"), tight, seen);
                err.insert(err.end(), e1.begin(), e1.end());
            }
        // every row a block can reach must be tight: all but block 0's A_e rows t = +-1 (block 0's parity is
        // FRAC's bit 0, constant in a case, and under A_e alone an even state stays even)
        if (tight < seen) err.push_back(fmt("%.0f of %.0f rows with fewer than 1600 samples", seen - tight, seen));
        if (seen != K * 2 * 5 - 2) err.push_back(fmt("%.0f rows seen, %.0f expected", seen, K * 2 * 5 - 2));
        report("segq-matrix-A", err, fmt("%.0f block/parity/state rows, %.0f with >= 1600 samples; %.0f cells, max |z| %.2f, mean z^2 %.3f",
                                         seen, tight, g_ncell, g_zmax, g_z2 / std::max(1, g_ncell)));
    }
    {
        std::vector<std::string> err;
        int tight = 0, seen = 0;
        for (int d = 0; d < K; ++d)
            for (int o = 0; o < 2; ++o) {
                auto e1 = check_rows<9>(pool.s[d][o], o ? kSo : kSe, fmt("block %.0f S_", d) + (o ? "o" : "e"), tight, seen);
                err.insert(err.end(), e1.begin(), e1.end());
            }
        if (seen != K * 2 * 5 - 2) err.push_back(fmt("%.0f rows seen, %.0f expected", seen, K * 2 * 5 - 2));
        report("segq-matrix-S", err, fmt("%.0f rows (s from the datapath's carries)", seen));
    }
    // equation 117 as printed against 115: every S row is the A row of the same state shifted by it
    {
        std::vector<std::string> err;
        for (int o = 0; o < 2; ++o)
            for (int r = 0; r < 5; ++r)
                for (int c = 0; c < 9; ++c) {
                    const int tn = c - 4 + (r - 2);  // s = t[n] - t[n-1]
                    const int want = (tn >= -2 && tn <= 2) ? (o ? kAo : kAe)[r][tn + 2] : 0;
                    if ((o ? kSo : kSe)[r][c] != want) err.push_back(fmt("S row t=%+.0f s=%+.0f (parity %.0f) differs from A's", r - 2, c - 4, o));
                }
        report("segq-matrix-S-is-A-shifted", err, "the printed S_o / S_e are A_o / A_e relabelled by s = t[n] - t[n-1]");
    }
    // the blocks' independence from the block states alone (header)
    int64_t joint_n = 0;
    {
        std::vector<std::string> err;
        double zmax = 0, zsum = 0;
        int tests = 0, dfmin = 1 << 30, worst_a = -1, worst_b = -1, worst_l = -1;
        for (int lag = 0; lag < 2; ++lag)
            for (int a = 0; a < K; ++a)
                for (int b = 0; b < K; ++b) {
                    if (a == b) continue;  // a block with itself: its next state is its next row (not testable so)
                    int df = 0;
                    const double z = indep_z([&](int ra, int rb, int i, int j) { return pool.joint[Pool::ji(a, b, lag, ra, rb, i, j)]; }, df);
                    if (a == 0 && b == 1 && lag == 0)
                        for (int ra = 0; ra < 10; ++ra) for (int rb = 0; rb < 10; ++rb) for (int i = 0; i < 5; ++i) for (int j = 0; j < 5; ++j)
                            joint_n += pool.joint[Pool::ji(a, b, lag, ra, rb, i, j)];
                    ++tests;
                    zsum += z;
                    dfmin = std::min(dfmin, df);
                    if (std::fabs(z) > zmax) { zmax = std::fabs(z); worst_a = a; worst_b = b; worst_l = lag; }
                    if (df < 20) err.push_back(fmt("blocks %.0f, %.0f lag %.0f: only %.0f degrees of freedom testable", a, b, lag, df));
                    if (std::fabs(z) > 6) err.push_back(fmt("blocks %.0f, %.0f lag %.0f: z = %.1f (df %.0f): their choices are not independent", a, b, lag, z, df));
                }
        if (tests != 2 * K * (K - 1)) err.push_back(fmt("%.0f pair-lags tested, not %.0f", tests, 2 * K * (K - 1)));
        report("segq-blocks-independent", err, fmt("%.0f pair-lags, %.0f samples a pair, min df %.0f, max |z| %.2f (blocks %.0f, ", tests, joint_n, dfmin, zmax, worst_a) +
                                                   fmt("%.0f, lag %.0f), mean z %.2f", worst_b, worst_l, zsum / std::max(1, tests)));
    }
    // the independence checker's power: two simulated blocks with the RTL's thresholds, rows and parities drawn
    // as the quantizer visits them (each block's next state becomes its row), over joint_n samples; their 4-bit
    // draws independent (must pass) or sharing bit 0 (must fail) or bit 3 (must fail)
    {
        std::vector<std::string> err;
        std::string info;
        for (int share = -1; share < 4; share += (share < 0 ? 1 : 3)) {
            std::vector<int64_t> tab(10 * 10 * 5 * 5, 0);
            uint64_t z = 0xC0FFEEull + static_cast<uint64_t>(share + 1);
            auto rnd = [&]() { z ^= z << 13; z ^= z >> 7; z ^= z << 17; return z; };
            int ta = 0, tb = 0;
            for (int64_t k = 0; k < joint_n; ++k) {
                const uint64_t u = rnd();
                const int oa = static_cast<int>(u & 1), ob = static_cast<int>((u >> 1) & 1);
                int ra = static_cast<int>((u >> 8) & 15), rb = static_cast<int>((u >> 12) & 15);
                if (share >= 0) rb = (rb & ~(1 << share)) | (ra & (1 << share));
                const int na = next_by_threshold(oa, ta, ra), nb = next_by_threshold(ob, tb, rb);
                tab[((static_cast<size_t>(oa * 5 + ta + 2) * 10 + (ob * 5 + tb + 2)) * 5 + (na + 2)) * 5 + (nb + 2)]++;
                ta = na; tb = nb;
            }
            int df = 0;
            const double zz = indep_z([&](int ra_, int rb_, int i, int j) { return tab[((static_cast<size_t>(ra_) * 10 + rb_) * 5 + i) * 5 + j]; }, df);
            info += (share < 0 ? std::string("independent") : "bit " + std::to_string(share) + " shared") + fmt(" z %.1f (df %.0f); ", zz, df);
            if (share < 0 && std::fabs(zz) > 6) err.push_back(fmt("independent draws failed: z %.1f", zz));
            if (share >= 0 && std::fabs(zz) <= 6) err.push_back("a shared bit " + std::to_string(share) + fmt(" went unnoticed: z %.1f", zz));
        }
        report("segq-independence-checker", err, info);
    }
    // the draw-to-state map itself: for every (block, parity, state) row seen, the next state must be a
    // function of the 4-bit draw r, defined for all 16 values, and each next state must take exactly 16 p of
    // them (the row's probabilities exactly, for uniform r)
    {
        std::vector<std::string> err;
        if (pool.map_bad) err.push_back(fmt("%.0f steps whose next state differs from an earlier one with the same block, parity, state and draw", pool.map_bad));
        int rows = 0;
        for (int d = 0; d < K; ++d)
            for (int o = 0; o < 2; ++o)
                for (int r = 0; r < 5; ++r) {
                    int nseen = 0, pre[5] = {0, 0, 0, 0, 0};
                    for (int v = 0; v < 16; ++v) {
                        const int tn = pool.map[d][o][r][v];
                        if (tn == -9) continue;
                        ++nseen;
                        pre[tn + 2]++;
                    }
                    if (nseen == 0) continue;
                    ++rows;
                    if (nseen != 16) { err.push_back(fmt("block %.0f parity %.0f state %+.0f: only %.0f of 16 draws seen", d, o, r - 2, nseen)); continue; }
                    for (int c = 0; c < 5; ++c)
                        if (pre[c] != (o ? kAo : kAe)[r][c])
                            err.push_back(fmt("block %.0f parity %.0f state %+.0f -> %+.0f: %.0f draws of 16, the matrix has ", d, o, r - 2, c - 2, pre[c]) +
                                          fmt("%.0f", (o ? kAo : kAe)[r][c]));
                }
        if (rows != K * 2 * 5 - 2) err.push_back(fmt("%.0f rows seen, %.0f expected", rows, K * 2 * 5 - 2));
        report("segq-draw-map-exact", err, fmt("%.0f rows, every draw", rows));
    }
    // the checker against wrong matrices must fail (garbled expectations)
    {
        std::vector<std::string> err;
        int tight = 0, seen = 0;
        Mat swapped;  // A_o with the rows t = -1 and t = +1 swapped
        for (int r = 0; r < 5; ++r) for (int c = 0; c < 5; ++c) swapped[r][c] = kAo[r == 1 ? 3 : (r == 3 ? 1 : r)][c];
        Mat halved;   // A_e with row t = 0's +-2 probabilities halved (1/16 each, 0 at 14/16)
        for (int r = 0; r < 5; ++r) for (int c = 0; c < 5; ++c) halved[r][c] = kAe[r][c];
        halved[2][0] = 1; halved[2][4] = 1; halved[2][2] = 14;
        int blocks_swapped = 0, blocks_halved = 0;
        for (int d = 0; d < K; ++d) {
            if (!check_rows<5>(pool.a[d][1], swapped, "x", tight, seen).empty()) ++blocks_swapped;
            if (!check_rows<5>(pool.a[d][0], halved, "x", tight, seen).empty()) ++blocks_halved;
        }
        if (blocks_swapped != K) err.push_back(fmt("a swapped A_o row went unnoticed in %.0f blocks", K - blocks_swapped));
        if (blocks_halved != K) err.push_back(fmt("a halved A_e probability went unnoticed in %.0f blocks", K - blocks_halved));
        // and a garbled observation: one transition moved into a cell of probability 0
        int64_t moved[5][5];
        for (int r = 0; r < 5; ++r) for (int c = 0; c < 5; ++c) moved[r][c] = pool.a[5][1][r][c];
        moved[2][2] += 1;
        if (check_rows<5>(moved, kAo, "x", tight, seen).empty()) err.push_back("a transition into a zero cell went unnoticed");
        report("segq-checker-garbled-must-fail", err, "swapped row, halved probability, zero cell");
    }
    printf("%d passed, %d failed\n", g_passed, g_failed);
    return g_failed ? 1 : 0;
}
