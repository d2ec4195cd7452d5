// Self-checking Verilator bench of kc_logic (kiloclock-fracn modulator path).
//
// Drives din the way the divider and the SoC do, models the divider by recording the outputs
// present at each rising edge of divo (sampled before the edge, checked unchanged after it and
// through the high phase), and checks each case of tests/cases/logic/cases.txt with checker.h. Also:
//   - m = nint and d = 0 at once when rst_n falls (before any clock edge), and at every edge in
//     reset and in the synchroniser's latency (R0..R2 after rst_n rises);
//   - band/trim equal to the presets;
//   - the m sequence equal to an independent C++ MASH 1-1 from zero state;
//   - the checker itself fails on a garbled record (one sign swapped).
// Usage: tb_kc_logic CASES_FILE [MSEQ_OUT]   (MSEQ_OUT: first 20 edges of case frac26214)
// Prints one line per test and, last, exactly "N passed, M failed"; exits non-zero on failure.
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vkc_logic.h"
#include "checker.h"
#include "verilated.h"

namespace {

struct Case {
    std::string name;
    int nint;
    uint32_t frac;
    int cancel_en, cycles, band, trim, reset_mid;
};

class Bench {
public:
    explicit Bench(VerilatedContext* ctx) : top_(new Vkc_logic{ctx}) {}
    void set(int lo, int width, uint64_t v) {
        uint64_t mask = ((width == 64) ? ~0ull : ((1ull << width) - 1)) << lo;
        din_ = (din_ & ~mask) | ((v << lo) & mask);
        top_->din = din_;
        top_->eval();
    }
    Rec out() const {
        uint32_t o = top_->dout;
        return Rec{(int)(o & 31), (int)((o >> 5) & 63), (int)((o >> 11) & 1), (int)((o >> 12) & 1),
                   (int)((o >> 13) & 1), (int)((o >> 14) & 15), (int)((o >> 18) & 31)};
    }
    uint32_t raw() const { return top_->dout; }

private:
    std::unique_ptr<Vkc_logic> top_;
    uint64_t din_ = 0;
};

bool same(const Rec& a, const Rec& b) {
    return a.m == b.m && a.d == b.d && a.sgn == b.sgn && a.csel == b.csel && a.cselb == b.cselb &&
           a.band == b.band && a.trim == b.trim;
}

struct Run {
    std::vector<std::string> err;
    std::vector<Rec> seg[2];   // modulated records, before and after a mid-run reset
    std::vector<Rec> first20;  // the first 20 edges after rst_n rises (incl. latency edges)
};

// One divo cycle: low phase (outputs sampled = what the divider captures), rising edge
// (checked unchanged), high phase, falling edge (outputs may change just after it).
Rec cycle(Bench& b, std::vector<std::string>& err, const char* where) {
    Rec before = b.out();
    b.set(0, 1, 1);  // rising edge
    Rec after = b.out();
    if (!same(before, after) && err.size() < 20)
        err.push_back(std::string(where) + ": outputs changed across a rising edge");
    b.set(2, 1, 1);  // cmp_q toggles in the high phase: must not disturb anything
    b.set(2, 1, 0);
    if (!same(before, b.out()) && err.size() < 20)
        err.push_back(std::string(where) + ": outputs changed in the high phase");
    b.set(0, 1, 0);  // falling edge
    return before;
}

Run run_case(VerilatedContext* ctx, const Case& c) {
    Run r;
    Bench b(ctx);
    b.set(0, 1, 0);
    b.set(1, 1, 1);
    b.set(3, 4, c.band);
    b.set(7, 5, c.trim);
    b.set(12, 5, c.nint);
    b.set(17, 16, c.frac);
    b.set(33, 1, c.cancel_en);
    for (int seg = 0; seg < (c.reset_mid > 0 ? 2 : 1); ++seg) {
        // Asynchronous reset, in the high phase of divo for the mid-run one.
        if (seg == 1) b.set(0, 1, 1);
        b.set(1, 1, 0);
        Rec q = b.out();
        if (q.m != c.nint || q.d != 0) r.err.push_back("m != nint or d != 0 at once when rst_n falls");
        if (seg == 1) b.set(0, 1, 0);
        for (int i = 0; i < 3; ++i) {
            q = cycle(b, r.err, "in reset");
            if (q.m != c.nint || q.d != 0) r.err.push_back("m != nint or d != 0 in reset");
        }
        b.set(1, 1, 1);  // release in the low phase
        int total = 3 + (seg == 0 && c.reset_mid > 0 ? c.reset_mid : c.cycles);
        for (int k = 0; k < total; ++k) {
            q = cycle(b, r.err, "running");
            if (seg == 0 && k < 20) r.first20.push_back(q);
            if (q.band != c.band || q.trim != c.trim) {
                if (r.err.size() < 20) r.err.push_back("band/trim differ from the presets");
            }
            if (k < 3) {
                if (q.m != c.nint || q.d != 0) r.err.push_back("m != nint or d != 0 in reset latency");
                continue;
            }
            r.seg[seg].push_back(q);
        }
    }
    return r;
}

std::vector<Case> read_cases(const char* path) {
    std::vector<Case> v;
    std::ifstream f(path);
    std::string line;
    while (std::getline(f, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream s(line);
        Case c;
        if (s >> c.name >> c.nint >> c.frac >> c.cancel_en >> c.cycles >> c.band >> c.trim >> c.reset_mid)
            v.push_back(c);
    }
    return v;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        fprintf(stderr, "usage: %s CASES_FILE [MSEQ_OUT]\n", argv[0]);
        return 2;
    }
    auto ctx = std::make_unique<VerilatedContext>();
    std::vector<Case> cases = read_cases(argv[1]);
    int passed = 0, failed = 0;
    std::vector<Rec> garble_src;
    Case garble_case{};
    if (cases.empty()) {
        printf("no cases read from %s\n", argv[1]);
        failed++;
    }
    for (const Case& c : cases) {
        Run r = run_case(ctx.get(), c);
        std::vector<std::string> err = r.err;
        CheckStats st[2];
        for (int s = 0; s < 2; ++s) {
            if (r.seg[s].empty()) continue;
            auto e = check_records(r.seg[s], c.nint, c.frac, c.cancel_en, st[s]);
            err.insert(err.end(), e.begin(), e.end());
            std::vector<int> ref = ref_mash11(c.frac, r.seg[s].size());
            for (size_t k = 0; k < ref.size(); ++k)
                if (r.seg[s][k].m != c.nint + ref[k]) {
                    err.push_back("m differs from the reference MASH 1-1 at edge " + std::to_string(k));
                    break;
                }
        }
        printf("case %-10s nint=%d frac=%u cancel_en=%d edges=%zu+%zu: max|E| = %.5f, mean(N-nint) = %.6f "
               "(x = %.6f), y[-1,0,1,2] = %d %d %d %d, mean rq err = %.5f LSB, max|rq err| = %.4f LSB: %s\n",
               c.name.c_str(), c.nint, c.frac, c.cancel_en, r.seg[0].size(), r.seg[1].size(),
               st[0].max_abs_e, st[0].mean_n, c.frac / 65536.0, st[0].count_y[0], st[0].count_y[1],
               st[0].count_y[2], st[0].count_y[3], st[0].mean_rq_err, st[0].max_abs_rq_err,
               err.empty() ? "PASS" : "FAIL");
        for (const auto& e : err) printf("    %s\n", e.c_str());
        (err.empty() ? passed : failed)++;
        if (c.name == "frac26214") {
            garble_src = r.seg[0];
            garble_case = c;
            if (argc > 2) {
                FILE* f = fopen(argv[2], "w");
                if (f) {
                    for (size_t k = 0; k < r.first20.size(); ++k)
                        fprintf(f, "edge %zu m = %d d = %d sgn = %d csel = %d\n", k, r.first20[k].m,
                                r.first20[k].d, r.first20[k].sgn, r.first20[k].csel);
                    fclose(f);
                }
            }
        }
    }
    // The checker must fail on a garbled record: swap the sign of the first edge with d != 0.
    {
        bool ok = false;
        std::string why = "no frac26214 record with d != 0 to garble";
        for (size_t k = 0; k < garble_src.size(); ++k) {
            if (garble_src[k].d == 0) continue;
            std::vector<Rec> g = garble_src;
            g[k].sgn ^= 1;
            CheckStats st;
            auto e = check_records(g, garble_case.nint, garble_case.frac, 1, st);
            ok = !e.empty();
            why = ok ? "checker rejected it: " + e[0] : "checker accepted a swapped sign";
            break;
        }
        printf("test garbled-sign: %s: %s\n", why.c_str(), ok ? "PASS" : "FAIL");
        (ok ? passed : failed)++;
    }
    printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
