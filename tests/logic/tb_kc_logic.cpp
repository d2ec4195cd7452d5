// Self-checking Verilator bench of kc_logic (kiloclock-fracn logic).
//
// Part 1, the modulator contract (cases in tests/cases/logic/cases.txt), in manual mode as the
// transistor loop bench uses it: the registers are written through cfg_clk while pll_en = 0
// (NINT, FRAC, CTRL with manual = 1, OVR with the case's band and trim), then pll_en rises. The
// bench models the divider by recording the outputs present at each rising edge of divo (sampled
// before the edge, checked unchanged after it and through the high phase) and checks with
// checker.h: m = nint and d = 0 at once when pll_en falls and at R0..R2 after it rises; band/trim
// equal to the registers; the m sequence equal to an independent C++ MASH 1-1 from zero state; on
// the cases marked rqcheck, the requantizer's statistics (edges beyond half an LSB, the mean).
// Part 2, tests of the registers, cfg_err, state codes, the case reader and the checker itself.
// Part 3, unit checks of the sequencer, band search, lock detector and calibration against the
// simple event-driven plant of dut.h (not the closed loop of the model: that is the logic bench
// around the model): the state codes of a cold start (0 2 3 4, 6 only while the offset trim still
// runs at lock, 7 8; 0 2 4 7 8 with the band and offset overrides), the calibration's result, its
// noise and dead band, cal_fail's timing after fail_n reach tests in a row at trim 0 (and its count
// cleared by a passed test), the reach test's margin, and the no-signal hold (state 9).
// Usage: tb_kc_logic CASES_FILE [MSEQ_OUT]   (MSEQ_OUT: first 20 edges of case frac26214)
// Prints one line per test and, last, exactly "N passed, M failed"; exits non-zero on failure.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "checker.h"
#include "dut.h"

using namespace kcl;

namespace {

int g_passed = 0, g_failed = 0;

void report(const std::string& name, const std::vector<std::string>& err, const std::string& info = "") {
    bool ok = err.empty();
    printf("test %s: %s%s%s\n", name.c_str(), info.c_str(), info.empty() ? "" : ": ", ok ? "PASS" : "FAIL");
    for (const auto& e : err) printf("    %s\n", e.c_str());
    (ok ? g_passed : g_failed)++;
}

struct Case {
    std::string name;
    int nint;
    uint32_t frac;
    int cancel_en, cycles, band, trim, reset_mid, rqcheck;
};

// Reads the case file: "#" comments and blank lines skipped; every other line must be exactly
// nine fields, a name and eight integers in range, or the reader throws with the file, the line
// number and what is wrong (a garbled line is never dropped).
std::vector<Case> read_cases(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw std::runtime_error(path + ": cannot open the case file");
    std::vector<Case> v;
    std::string line;
    int lineno = 0;
    while (std::getline(f, line)) {
        ++lineno;
        size_t p = line.find_first_not_of(" \t\r");
        if (p == std::string::npos || line[p] == '#') continue;
        std::istringstream s(line);
        std::vector<std::string> tok;
        std::string w;
        while (s >> w) tok.push_back(w);
        auto bad = [&](const std::string& why) {
            return std::runtime_error(path + ":" + std::to_string(lineno) + ": garbled case line (" + why +
                                      "): " + line);
        };
        if (tok.size() != 9) throw bad("expected 9 fields, got " + std::to_string(tok.size()));
        long val[8];
        for (int i = 0; i < 8; ++i) {
            const std::string& t = tok[i + 1];
            char* end = nullptr;
            val[i] = std::strtol(t.c_str(), &end, 10);
            if (t.empty() || *end != '\0') throw bad("field " + std::to_string(i + 2) + " '" + t + "' is not an integer");
        }
        Case c{tok[0], (int)val[0], (uint32_t)val[1], (int)val[2], (int)val[3], (int)val[4], (int)val[5], (int)val[6], (int)val[7]};
        if (val[0] < 0 || val[0] > 31 || val[1] < 0 || val[1] > 65535 || (val[2] != 0 && val[2] != 1) ||
            val[3] < 1 || val[4] < 0 || val[4] > 15 || val[5] < 0 || val[5] > 31 || val[6] < 0 ||
            (val[7] != 0 && val[7] != 1))
            throw bad("a field out of range");
        v.push_back(c);
    }
    return v;
}

bool same(const Rec& a, const Rec& b) {
    return a.m == b.m && a.d == b.d && a.sgn == b.sgn && a.csel == b.csel && a.cselb == b.cselb &&
           a.band == b.band && a.trim == b.trim;
}

Rec rec(const Out& o) { return Rec{o.m(), o.d(), o.sgn(), o.csel(), o.cselb(), o.band(), o.trim()}; }

struct Run {
    std::vector<std::string> err;
    std::vector<Rec> seg[2];
    std::vector<Rec> first20;
    std::vector<int> state_trace;
};

// One divo cycle with the reference in step: ref rises, the outputs are sampled (what the divider
// captures), divo rises (outputs checked unchanged), cmp_q toggles in the high phase (must not
// disturb anything), divo falls (outputs may change just after it), ref falls.
Rec cycle(Dut& b, std::vector<std::string>& err, const char* where) {
    b.set(I_REF, 1);
    Rec before = rec(b.out());
    b.set(I_DIVO, 1);
    Rec after = rec(b.out());
    if (!same(before, after) && err.size() < 20)
        err.push_back(std::string(where) + ": outputs changed across a rising edge");
    b.set(I_CMPQ, 1);
    b.set(I_CMPQ, 0);
    if (!same(before, rec(b.out())) && err.size() < 20)
        err.push_back(std::string(where) + ": outputs changed in the high phase");
    b.set(I_DIVO, 0);
    b.set(I_REF, 0);
    return before;
}

void setup_manual(Dut& b, int nint, uint32_t frac, int cancel_en, int band, int trim) {
    b.write(1, (uint32_t)nint);
    b.write(0, frac);
    b.write(2, C_MANUAL | (cancel_en ? C_CANCEL : 0) | C_CAL);
    b.write(3, ovr_word(band, trim, 0));
    b.enable();  // EN = 1 last: the configuration is closed, pll_en then starts the loop
}

Run run_case(VerilatedContext* ctx, const Case& c) {
    Run r;
    Dut b(ctx);
    setup_manual(b, c.nint, c.frac, c.cancel_en, c.band, c.trim);
    {
        Out o = b.out();
        if (o.band() != c.band || o.trim() != c.trim) r.err.push_back("band/trim not the registers' at once (pll_en = 0)");
        if (o.cfg_err()) r.err.push_back("cfg_err set for a good word");
    }
    b.set(I_PLLEN, 1);
    for (int seg = 0; seg < (c.reset_mid > 0 ? 2 : 1); ++seg) {
        // pll_en falls: asynchronously, in the high phase of divo for the mid-run one.
        if (seg == 1) b.set(I_DIVO, 1);
        b.set(I_PLLEN, 0);
        Out q = b.out();
        if (q.m() != c.nint || q.d() != 0) r.err.push_back("m != nint or d != 0 at once when pll_en falls");
        if (seg == 1) b.set(I_DIVO, 0);
        for (int i = 0; i < 3; ++i) {
            Rec z = cycle(b, r.err, "pll_en low");
            if (z.m != c.nint || z.d != 0) r.err.push_back("m != nint or d != 0 while pll_en = 0");
            if (b.out().state() != 0) r.err.push_back("state != 0 (IDLE) while pll_en = 0");
        }
        b.set(I_PLLEN, 1);  // rises in the low phase
        int total = 3 + (seg == 0 && c.reset_mid > 0 ? c.reset_mid : c.cycles);
        for (int k = 0; k < total; ++k) {
            Rec z = cycle(b, r.err, "running");
            if (seg == 0 && k < 20) r.first20.push_back(z);
            if (seg == 0 && k < 8) r.state_trace.push_back(b.out().state());
            if ((z.band != c.band || z.trim != c.trim) && r.err.size() < 20)
                r.err.push_back("band/trim differ from the registers");
            Out o = b.out();
            if ((o.hold() || o.eq() || !o.holdb() || !o.eqb()) && r.err.size() < 20)
                r.err.push_back("hold or eq raised in manual mode");
            if (k < 3) {
                if (z.m != c.nint || z.d != 0) r.err.push_back("m != nint or d != 0 in the synchroniser's latency");
                continue;
            }
            r.seg[seg].push_back(z);
        }
    }
    return r;
}

void modulator_cases(VerilatedContext* ctx, const std::vector<Case>& cases, const char* mseq_out,
                     std::vector<Rec>& garble_src, Case& garble_case) {
    for (const Case& c : cases) {
        Run r = run_case(ctx, c);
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
        // Requantizer statistics (rqcheck): a dither spreads the error beyond half an LSB on about a
        // quarter of the edges (0.15..0.35 accepted), a fixed half-LSB offset never; the mean over
        // the run within 0.02 LSB.
        double frac_over = st[0].n ? (double)st[0].over_half / st[0].n : 0;
        if (c.rqcheck) {
            if (frac_over < 0.15 || frac_over > 0.35) {
                char b[160];
                snprintf(b, sizeof b, "requantization error beyond 1/2 LSB on %.4f of the edges, outside 0.15..0.35", frac_over);
                err.push_back(b);
            }
            if (std::fabs(st[0].mean_rq_err) > 0.02) {
                char b[120];
                snprintf(b, sizeof b, "mean requantization error %.5f LSB outside +-0.02", st[0].mean_rq_err);
                err.push_back(b);
            }
        }
        printf("case %-10s nint=%d frac=%u cancel_en=%d edges=%zu+%zu: max|E| = %.5f, mean(N-nint) = %.6f "
               "(x = %.6f), y[-1,0,1,2] = %d %d %d %d, mean rq err = %.5f LSB, max|rq err| = %.4f LSB, "
               "beyond 1/2 LSB %.4f: %s\n",
               c.name.c_str(), c.nint, c.frac, c.cancel_en, r.seg[0].size(), r.seg[1].size(), st[0].max_abs_e,
               st[0].mean_n, c.frac / 65536.0, st[0].count_y[0], st[0].count_y[1], st[0].count_y[2],
               st[0].count_y[3], st[0].mean_rq_err, st[0].max_abs_rq_err, frac_over, err.empty() ? "PASS" : "FAIL");
        for (const auto& e : err) printf("    %s\n", e.c_str());
        (err.empty() ? g_passed : g_failed)++;
        if (c.name == "frac26214") {
            garble_src = r.seg[0];
            garble_case = c;
            // State codes in manual mode: 0 (IDLE) until the reference domain leaves reset, then 1.
            std::vector<std::string> se;
            std::string tr;
            for (int s : r.state_trace) tr += std::to_string(s) + " ";
            // ref falls once a cycle: the reference domain leaves reset at the second fall after
            // pll_en rises and the sequencer goes IDLE -> MANUAL at the third.
            const int want[8] = {0, 0, 1, 1, 1, 1, 1, 1};
            bool ok = r.state_trace.size() == 8;
            for (size_t i = 0; ok && i < 8; ++i) ok = r.state_trace[i] == want[i];
            if (!ok) se.push_back("state codes after pll_en rises: " + tr + "(expected 0 0 1 1 1 1 1 1)");
            report("state-manual", se, "codes " + tr);
            if (mseq_out) {
                FILE* f = fopen(mseq_out, "w");
                if (f) {
                    for (size_t k = 0; k < r.first20.size(); ++k)
                        fprintf(f, "edge %zu m = %d d = %d sgn = %d csel = %d\n", k, r.first20[k].m, r.first20[k].d,
                                r.first20[k].sgn, r.first20[k].csel);
                    fclose(f);
                }
            }
        }
    }
}

// The segmented quantizer's mode through kc_logic (CTRL bit 6, sq; manual mode as the loop bench's): w4 = 1;
// R0..R10 carry m = nint and d = 0 (the quantizer's pipeline, kc_segq.sv), R11 is modulated edge 0 with E = 0; from
// there y = m - nint in -2..+3, the running sum E = sum (y - x) (exact, 2^-16 VCO periods) below 2 VCO periods in
// magnitude, csel = (E >= 0), cselb = !csel, and the DAC code c the requantizer's of E/2: |63 E/2 - c| < 1 LSB
// (the bound of the dither's floor; E/2 rounded up by at most 2^-17 VCO period on its way, kc_segq.sv), sgn =
// (E > 0) where d != 0, the mean of c - 63 E/2 within 0.02 LSB and 0.15..0.35 of the edges beyond half an LSB on
// the long runs; |mean(y) - x| below 2 over the edges (|E| < 2); cancel_en = 0: d = 0. A garbled record (one m
// raised by one) must fail the same check. And the MASH mode's m at the same word differs (the mode is taken).
std::vector<std::string> check_sq_records(const std::vector<Rec>& r, int nint, uint32_t frac, int cancel_en,
                                          double& mean_rq, double& over_half, double& max_e, int ycount[6]) {
    std::vector<std::string> err;
    auto fail = [&](size_t k, const std::string& what) {
        if (err.size() < 12) err.push_back("edge " + std::to_string(k) + ": " + what);
    };
    int64_t e = 0;
    double sum_rq = 0;
    int64_t over = 0, n = 0;
    max_e = 0;
    for (int i = 0; i < 6; ++i) ycount[i] = 0;
    for (size_t k = 0; k < r.size(); ++k) {
        const Rec& q = r[k];
        const int y = q.m - nint;
        if (y < -2 || y > 3) fail(k, "y = m - nint outside -2..+3");
        else ycount[y + 2]++;
        if (std::llabs(e) >= 2 * 65536) fail(k, "|E| >= 2 VCO periods");
        max_e = std::fmax(max_e, std::fabs(e / 65536.0));
        if (q.csel != (e >= 0 ? 1 : 0)) fail(k, "csel != (E >= 0)");
        if (q.cselb != 1 - q.csel) fail(k, "cselb != !csel");
        if (cancel_en) {
            const int c = q.sgn ? q.d : -q.d;
            const double rq = c - 63.0 * (e / 2.0) / 65536.0;
            if (std::fabs(rq) >= 1.0 + 1e-3) fail(k, "|63 E/2 - code| >= 1 LSB");
            if (q.d != 0 && q.sgn != (e > 0 ? 1 : 0)) fail(k, "sgn != (E > 0) with d != 0");
            sum_rq += rq;
            if (std::fabs(rq) > 0.5) ++over;
        } else if (q.d != 0) {
            fail(k, "d != 0 with cancel_en = 0");
        }
        ++n;
        e += (int64_t)y * 65536 - (int64_t)frac;
    }
    mean_rq = n ? sum_rq / n : 0;
    over_half = n ? (double)over / n : 0;
    return err;
}

void test_sq_modulator(VerilatedContext* ctx) {
    struct SqCase { const char* name; int nint; uint32_t frac; int cancel_en, cycles, rqcheck; };
    const SqCase cases[] = {{"sq-frac26214", 16, 26214, 1, 20000, 1}, {"sq-nint12", 12, 52429, 1, 4000, 0},
                            {"sq-nint19", 19, 13107, 1, 4000, 0},     {"sq-16.002", 16, 131, 1, 4000, 0},
                            {"sq-frac0", 16, 0, 1, 4000, 0},          {"sq-nocancel", 16, 26214, 0, 4000, 0}};
    std::vector<Rec> keep;
    for (const SqCase& c : cases) {
        std::vector<std::string> err;
        Dut b(ctx);
        b.write(1, (uint32_t)c.nint);
        b.write(0, c.frac);
        b.write(2, C_MANUAL | (c.cancel_en ? C_CANCEL : 0) | C_CAL | C_SQ);
        b.write(3, ovr_word(5, 19, 0));
        b.enable();
        if (b.out().w4() != 1) err.push_back("w4 (dout[58]) is not 1 with sq = 1");
        b.set(I_PLLEN, 1);
        std::vector<Rec> recs;
        for (int k = 0; k < 11 + c.cycles; ++k) {
            Rec z = cycle(b, err, "sq running");
            if (k < 11) {
                if (z.m != c.nint || z.d != 0) err.push_back("R" + std::to_string(k) + ": m != nint or d != 0 before modulated edge 0 (R11)");
                continue;
            }
            recs.push_back(z);
        }
        double mean_rq = 0, over = 0, max_e = 0;
        int yc[6];
        auto e = check_sq_records(recs, c.nint, c.frac, c.cancel_en, mean_rq, over, max_e, yc);
        err.insert(err.end(), e.begin(), e.end());
        if (c.rqcheck) {
            if (over < 0.15 || over > 0.35) err.push_back("beyond 1/2 LSB on " + std::to_string(over) + " of the edges, outside 0.15..0.35");
            if (std::fabs(mean_rq) > 0.02) err.push_back("mean requantization error " + std::to_string(mean_rq) + " LSB outside +-0.02");
        }
        if (c.frac != 0 && yc[0] + yc[5] == 0) err.push_back("y never reached -2 or +3 (the SQ's range beyond the MASH's not exercised)");
        char info[200];
        snprintf(info, sizeof info, "%zu edges, max|E| %.4f, y[-2..3] %d %d %d %d %d %d, mean rq err %.4f LSB, beyond 1/2 LSB %.3f",
                 recs.size(), max_e, yc[0], yc[1], yc[2], yc[3], yc[4], yc[5], mean_rq, over);
        report(c.name, err, info);
        if (std::string(c.name) == "sq-frac26214") keep = recs;
    }
    // the check must fail a garbled record: one m raised by one (E then leaves the code's reach or the sum)
    {
        std::vector<std::string> err;
        std::vector<Rec> g = keep;
        if (g.size() > 100) g[100].m += 1;
        double a, o, m;
        int yc[6];
        // the raised m moves E by one VCO period from edge 101 on: the codes stop following 63 E/2
        if (g.size() <= 100 || check_sq_records(g, 16, 26214, 1, a, o, m, yc).empty())
            err.push_back("a record with one m raised by one passed the SQ check");
        report("sq-checker-garbled-must-fail", err, "one m raised by one");
    }
}

// ---------------- Part 2 ----------------

void test_checker_garbled(const std::vector<Rec>& src, const Case& c) {
    std::vector<std::string> err;
    std::string info = "no frac26214 record with d != 0 to garble";
    bool ok = false;
    for (size_t k = 0; k < src.size(); ++k) {
        if (src[k].d == 0) continue;
        std::vector<Rec> g = src;
        g[k].sgn ^= 1;
        CheckStats st;
        auto e = check_records(g, c.nint, c.frac, 1, st);
        for (const auto& m : e)
            if (m.find("sgn != (E > 0)") != std::string::npos) {
                ok = true;
                info = "checker rejected it: " + m;
            }
        if (!ok) info = e.empty() ? "checker accepted a swapped sign" : "checker rejected it for another reason: " + e[0];
        break;
    }
    if (!ok) err.push_back(info);
    report("garbled-sign", err, ok ? info : "");
}

void test_read_cases_garbled(const std::string& dir) {
    struct T {
        const char* name;
        const char* text;
        const char* want;  // substring of the error
    } ts[] = {
        {"extra-field", "# c\nok 16 26214 1 100 5 19 0 0\nbad 16 26214 1 100 5 19 0 0 7\n", ":3: garbled case line (expected 9 fields, got 10)"},
        {"not-integer", "ok 16 26214 1 100 5 19 0 0\n\nbad 16 26x14 1 100 5 19 0 0\n", ":3: garbled case line (field 3 '26x14' is not an integer)"},
        {"short", "bad 16 26214 1 100 5 19\n", ":1: garbled case line (expected 9 fields, got 7)"},
        {"range", "bad 16 70000 1 100 5 19 0 0\n", ":1: garbled case line (a field out of range)"},
    };
    for (const T& t : ts) {
        std::string p = dir + "/garbled_" + t.name + ".txt";
        {
            std::ofstream f(p);
            f << t.text;
        }
        std::vector<std::string> err;
        std::string got;
        try {
            read_cases(p);
            err.push_back("read_cases accepted a garbled line");
        } catch (const std::exception& e) {
            got = e.what();
            if (got.find(t.want) == std::string::npos) err.push_back("error text '" + got + "' lacks '" + t.want + "'");
        }
        report(std::string("read-cases-") + t.name, err, got);
    }
    std::vector<std::string> err;
    std::string got;
    try {
        read_cases(dir + "/no_such_case_file.txt");
        err.push_back("read_cases accepted a missing file");
    } catch (const std::exception& e) {
        got = e.what();
        if (got.find("cannot open the case file") == std::string::npos) err.push_back("error text '" + got + "'");
    }
    report("read-cases-missing", err, got);
}

void test_regs(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    Out o = b.out();
    char info[200];
    snprintf(info, sizeof info, "after reset m=%d band=%d trim=%d os=%d oss=%d d=%d csel=%d state=%d cfg_err=%d", o.m(),
             o.band(), o.trim(), o.os(), o.oss(), o.d(), o.csel(), o.state(), o.cfg_err());
    if (o.m() != 16 || o.band() != 8 || o.trim() != 16 || o.os() != 0 || o.oss() != 0 || o.d() != 0 ||
        o.csel() != 1 || o.cselb() != 0 || o.state() != 0 || o.cfg_err() || o.hold() || o.eq() || o.lock() ||
        o.lol() || o.cal_done() || o.cal_fail())
        err.push_back("reset values differ from the register map");
    report("regs-reset", err, info);

    err.clear();
    struct W {
        int band, trim, os, want_os, want_oss;
    } ws[] = {{11, 7, -5, 5, 0}, {3, 29, 9, 9, 1}, {0, 0, -32, 31, 0}, {15, 31, 31, 31, 1}, {6, 16, 0, 0, 0}};
    for (const W& w : ws) {
        b.write(3, ovr_word(w.band, w.trim, w.os));
        o = b.out();
        if (o.band() != w.band || o.trim() != w.trim || o.os() != w.want_os || o.oss() != w.want_oss) {
            snprintf(info, sizeof info, "OVR band %d trim %d os %d read back band %d trim %d os %d oss %d", w.band,
                     w.trim, w.os, o.band(), o.trim(), o.os(), o.oss());
            err.push_back(info);
        }
    }
    b.write(1, 13);
    b.write(0, 40000);
    if (b.out().m() != 13) err.push_back("NINT = 13 not on m at once");
    b.write(1, 18);
    if (b.out().m() != 18) err.push_back("NINT = 18 not on m at once");
    report("regs-readback", err, "OVR through band/trim/os/oss, NINT through m");

    // With EN = 1 a write to OVR is refused (werr), and a write to NINT commits {NINT, staged FRAC} (here
    // 14 + 40000/65536, in range) once pll_en is seen (en_s, two cfg_clk edges): after pll_en falls m shows
    // the committed NINT. pll_en low alone does not reopen the configuration: EN = 0 does.
    err.clear();
    b.write(3, ovr_word(4, 20, 3));
    b.enable();
    b.set(I_PLLEN, 1);
    b.cfg_idle(2);
    b.write(3, ovr_word(9, 9, 9));
    b.write(1, 14);
    b.set(I_PLLEN, 0);
    o = b.out();
    if (o.band() != 4 || o.trim() != 20 || o.os() != 3) err.push_back("a write to OVR while EN = 1 changed it");
    if (o.m() != 14) err.push_back("the NINT write while running did not commit (m = " + std::to_string(o.m()) + ")");
    b.cfg_idle(2);
    b.write(3, ovr_word(9, 9, 9));
    if (b.out().band() != 4) err.push_back("a write with EN = 1 and pll_en = 0 was taken");
    b.disable();
    b.write(3, ovr_word(9, 9, 9));
    if (b.out().band() != 9) err.push_back("a write after EN = 0 was not taken");
    report("regs-write-blocked-while-enabled", err, "OVR refused while EN = 1, NINT committed, taken again after EN = 0");
}

// ---------------- the word change while running (kc_regs staging and commit, the handshake) ----------------

// Two logics in lock step, both in manual mode at 16.4, pll_en = 1: a (the control) gets no write while
// running, b gets the writes under test. step() runs one divo/ref cycle on both (cycle() above: ref and
// divo at the same rate) with an idle cfg_clk cycle each, and records their m.
struct Pair {
    Dut a, b;
    std::vector<int> ma, mb;
    std::vector<std::string> err;
    explicit Pair(VerilatedContext* ctx) : a(ctx), b(ctx) {
        for (Dut* d : {&a, &b}) {
            setup_manual(*d, 16, 26214, 1, 8, 16);
            d->set(I_PLLEN, 1);
            d->cfg_idle(2);
        }
    }
    void step(int n) {
        for (int i = 0; i < n; ++i) {
            ma.push_back(cycle(a, err, "control").m);
            mb.push_back(cycle(b, err, "under test").m);
            a.cfg_idle();
            b.cfg_idle();
        }
    }
    // the first cycle index >= from where the two m sequences differ (-1: none)
    long first_diff(size_t from) const {
        for (size_t k = from; k < ma.size(); ++k)
            if (ma[k] != mb[k]) return (long)k;
        return -1;
    }
};

// max over from <= n < to of |sum_{k=from..n} (m_k - N)|: below 2 when the divider domain runs the MASH at N
// from edge `from` on (the MASH's running error E is within (-1, 1)); it grows by |N - N'| a cycle at a
// wrong word N'.
double drift(const std::vector<int>& m, size_t from, double n_word, size_t to = SIZE_MAX) {
    double s = 0, worst = 0;
    for (size_t k = from; k < m.size() && k < to; ++k) {
        s += m[k] - n_word;
        worst = std::max(worst, std::fabs(s));
    }
    return worst;
}

void test_word_change(VerilatedContext* ctx) {
    const double n164 = 16 + 26214 / 65536.0, n182 = 18 + 13107 / 65536.0, n172 = 17 + 13107 / 65536.0;
    // 1. a FRAC write while running is staged: nothing changes (m equal to the control's for 300 cycles)
    {
        Pair p(ctx);
        p.step(50);
        p.b.write(0, 13107);
        p.step(300);
        std::vector<std::string> err = p.err;
        long d = p.first_diff(0);
        if (d >= 0) err.push_back("m differs from the control's at cycle " + std::to_string(d) + " after a staged FRAC write");
        if (p.b.out().state() != 1 || p.b.out().cfg_err()) err.push_back("state or cfg_err changed");
        // nor across a restart: pll_en low for 3 cycles and high again, m as the control's (16.4 from zero state)
        const size_t k0 = p.ma.size();
        for (Dut* d : {&p.a, &p.b}) d->set(I_PLLEN, 0);
        if (p.b.out().m() != 16) err.push_back("NINT changed");
        p.step(3);
        for (Dut* d : {&p.a, &p.b}) d->set(I_PLLEN, 1);
        p.step(300);
        long d2 = p.first_diff(k0);
        if (d2 >= 0) err.push_back("after a restart m differs from the control's at cycle " + std::to_string(d2 - (long)k0));
        err.insert(err.end(), p.err.begin(), p.err.end());
        report("word-frac-staged-only", err, "FRAC 13107 written while running: m as the control's for 300 cycles, and after a restart");
    }
    // 2. the NINT write commits {NINT, staged FRAC}: m follows 18.2 from at most 4 cycles after the write
    {
        Pair p(ctx);
        p.step(50);
        p.b.write(0, 13107);
        p.step(20);
        const size_t kw = p.mb.size();
        p.b.write(1, 18);
        p.step(2000);
        std::vector<std::string> err = p.err;
        long d = p.first_diff(0);
        double before = drift(p.mb, 3, n164, kw), after = drift(p.mb, kw + 4, n182);
        if (d < (long)kw) err.push_back("m changed before the NINT write (cycle " + std::to_string(d) + ")");
        if (before >= 2) err.push_back("before the commit m does not follow 16.4");
        if (after >= 2) err.push_back("m does not follow 18.2 from 4 cycles after the commit (drift " + std::to_string(after) + ")");
        for (size_t k = kw + 4; k < p.mb.size(); ++k)
            if (p.mb[k] < 17 || p.mb[k] > 20) { err.push_back("m = " + std::to_string(p.mb[k]) + " outside 17..20"); break; }
        Out o = p.b.out();
        if (o.cfg_err() || o.state() != 1) err.push_back("cfg_err or state changed by the commit");
        p.b.set(I_PLLEN, 0);
        if (p.b.out().m() != 18) err.push_back("NINT not 18 after the commit");
        char info[200];
        snprintf(info, sizeof info, "first new m %ld cycles after the write; drift at 16.4 before %.3f, at 18.2 after %.3f",
                 d - (long)kw, before, after);
        report("word-commit-on-nint", err, info);
    }
    // 3. a commit outside 12.8..19.2 is refused: the running word stays, cfg_err stays 0
    {
        struct W { const char* what; uint32_t frac, nint; } ws[] = {{"20.0", 0, 20}, {"12.0", 0, 12}, {"19.21", 13763, 19}};
        for (const W& w : ws) {
            Pair p(ctx);
            p.step(30);
            p.b.write(0, w.frac);
            p.b.write(1, w.nint);
            std::vector<std::string> e1;
            if (p.b.out().cfg_err()) e1.push_back("cfg_err raised at once");
            p.step(400);
            std::vector<std::string> err = p.err;
            err.insert(err.end(), e1.begin(), e1.end());
            long d = p.first_diff(0);
            if (d >= 0) err.push_back("m differs from the control's at cycle " + std::to_string(d));
            Out o = p.b.out();
            if (o.cfg_err() || o.state() != 1) err.push_back("cfg_err or state changed");
            p.b.set(I_PLLEN, 0);
            if (p.b.out().m() != 16 || p.b.out().cfg_err()) err.push_back("NINT changed by a refused commit");
            report(std::string("word-refused-out-of-range-") + w.what, err, "the running word 16.4 stays, cfg_err 0");
        }
    }
    // 4. a commit while the previous one is in flight (no acknowledge yet) is refused; once the
    //    acknowledge is back a commit is taken again
    {
        Pair p(ctx);
        p.step(30);
        p.b.write(0, 13107);
        p.b.write(1, 18);  // commits 18.2
        p.b.write(1, 17);  // at the next cfg_clk edge: in flight, refused
        const size_t k1 = p.mb.size();
        p.step(1000);
        std::vector<std::string> err = p.err;
        double d182 = drift(p.mb, k1 + 4, n182);
        if (d182 >= 2) err.push_back("the first commit (18.2) is not the word in effect (drift " + std::to_string(d182) + ")");
        const size_t k2 = p.mb.size();
        p.b.write(1, 17);  // acknowledged long ago: commits 17.2 (the staged FRAC stays staged)
        p.step(1000);
        double d172 = drift(p.mb, k2 + 4, n172);
        if (d172 >= 2) err.push_back("a commit after the acknowledge not taken (drift at 17.2 " + std::to_string(d172) + ")");
        p.b.set(I_PLLEN, 0);
        if (p.b.out().m() != 17) err.push_back("NINT " + std::to_string(p.b.out().m()) + " after the third write, not 17");
        char info[160];
        snprintf(info, sizeof info, "drift at 18.2 after the refused second commit %.3f; at 17.2 after the acknowledged one %.3f",
                 d182, d172);
        report("word-refused-in-flight", err, info);
    }
}

void test_cfg_err(VerilatedContext* ctx) {
    struct W {
        const char* what;
        int nint;
        uint32_t frac;
        int want;
    } ws[] = {
        {"12.79", 12, 51773, 1}, {"19.21", 19, 13763, 1}, {"12.8 (52428)", 12, 52428, 0}, {"12.8 (52429)", 12, 52429, 0},
        {"19.2 (13107)", 19, 13107, 0}, {"19.2 (13108)", 19, 13108, 0}, {"12.0", 12, 0, 1}, {"20.0", 20, 0, 1},
        {"16.4", 16, 26214, 0}, {"31.0", 31, 0, 1}, {"5.5", 5, 32768, 1},
    };
    for (const W& w : ws) {
        std::vector<std::string> err;
        Dut b(ctx);
        b.write(1, (uint32_t)w.nint);
        b.write(0, w.frac);
        Out o = b.out();
        int clamp = w.nint < 12 ? 12 : (w.nint > 19 ? 19 : w.nint);
        if (o.cfg_err() != w.want) err.push_back("cfg_err = " + std::to_string(o.cfg_err()));
        if (o.m() != clamp) err.push_back("m = " + std::to_string(o.m()) + ", not clamp(NINT) = " + std::to_string(clamp));
        if (w.want) {
            // The sequencer refuses to start: IDLE, m constant, d = 0, hold = 0, eq = 0, for 300 cycles.
            b.enable();
            b.set(I_PLLEN, 1);
            std::vector<std::string> e2;
            for (int k = 0; k < 300; ++k) {
                Rec z = cycle(b, e2, "cfg_err");
                Out q = b.out();
                if ((z.m != clamp || z.d != 0 || q.state() != 0 || q.hold() || q.eq() || !q.csel()) && err.size() < 3)
                    err.push_back("with cfg_err and pll_en = 1 at cycle " + std::to_string(k) + ": m=" + std::to_string(z.m) +
                                  " d=" + std::to_string(z.d) + " state=" + std::to_string(q.state()));
            }
        }
        report(std::string("cfg-err-") + w.what, err, "cfg_err " + std::to_string(o.cfg_err()) + ", m " + std::to_string(o.m()));
    }
    // A bad tuning field: lol_bad = 0 in register 5.
    std::vector<std::string> err;
    Dut b(ctx);
    b.write(5, 0x4706 & ~0x00F0u);
    if (!b.out().cfg_err()) err.push_back("cfg_err not set by lol_bad = 0");
    b.write(5, 0x4746);
    if (b.out().cfg_err()) err.push_back("cfg_err stays with lol_bad = 4");
    report("cfg-err-lol-bad-zero", err);
}

// ---------------- Part 3: the plant ----------------

// Band table: f(b) = f0 * r^b GHz at the held voltage.
std::vector<double> table(double f0, double r) {
    std::vector<double> t(16);
    for (int b = 0; b < 16; ++b) t[b] = f0 * std::pow(r, b);
    return t;
}

int closest_band(const std::vector<double>& t, double f) {
    int best = 0;
    for (int b = 1; b < 16; ++b)
        if (std::fabs(t[b] - f) < std::fabs(t[best] - f)) best = b;
    return best;
}

struct ColdStart {
    std::vector<int> states;    // distinct codes in order
    std::vector<double> t_state; // time (us) each code was entered
    int band = -1;
    bool hold_bad = false, eq_bad = false;
    double t_lock = -1, t_done = -1;
    int64_t eq4_falls = 0;      // ref falls with eq = 1 in CLOSE (4): the offset trim runs there
    int64_t f_eq4 = -1;         // the first such fall (the offset trim's start)
    int64_t f_lock = -1;        // the first fall with lock = 1
};

// Cold start (manual = 0) with the plant; records the state codes and checks that hold = 1 only in
// SETTLE/SEARCH and eq = 1 only in CLOSE (4, the offset trim) and in the calibration's states
// (6..9).
ColdStart cold_start(Plant& p, double t_end_us, uint32_t ctrl = C_CANCEL | C_CAL) {
    ColdStart cs;
    p.u.write(1, (uint32_t)p.nint);
    p.u.write(0, p.frac);
    p.u.write(2, ctrl);
    p.pll_en(1);
    int last = -1;
    p.on_ref_fall = [&](Plant& q) {
        Out o = q.u.out();
        int s = o.state();
        if (s != last) {
            cs.states.push_back(s);
            cs.t_state.push_back(q.t * 1e-6);
            if (last == 3) cs.band = o.band();
            last = s;
        }
        if (o.hold() != (s == 2 || s == 3)) cs.hold_bad = true;
        if (o.eq() && !(s == 4 || (s >= 6 && s <= 9))) cs.eq_bad = true;
        if (o.eq() && s == 4) {
            if (cs.f_eq4 < 0) cs.f_eq4 = q.n_ref_fall;
            cs.eq4_falls++;
        }
        if (o.hold() == o.holdb() || o.eq() == o.eqb()) cs.hold_bad = true;
        if (o.lock() && cs.t_lock < 0) {
            cs.t_lock = q.t * 1e-6;
            cs.f_lock = q.n_ref_fall;
        }
        if (o.cal_done() && cs.t_done < 0) cs.t_done = q.t * 1e-6;
    };
    p.run_until(t_end_us * 1e6);
    p.on_ref_fall = nullptr;
    return cs;
}

std::string codes(const ColdStart& cs) {
    std::string s;
    for (size_t i = 0; i < cs.states.size() && i < 24; ++i) {
        char b[40];
        snprintf(b, sizeof b, "%d@%.2f ", cs.states[i], cs.t_state[i]);
        s += b;
    }
    return s;
}

// The state codes of a cold start with the calibration on (kc_seq's header): 0 2 3 4, then 6 (CAL_OS)
// only when the offset trim still runs at lock, then 7 (CAL_SEARCH) and 8 (CAL_TRACK), and nothing
// else: no 5 (LOCKED shows the calibration's phase), 6 only between 4 and 7. The offset trim
// starts at the first fall of CLOSE with eq = 1 and lasts 2^dump_lg + 2^oslen_lg + 2^(oslen_lg-1)
// periods (16 + 256 + 128 at reset, kc_gaincal): 6 is wanted when lock comes before its end, and
// either sequence is taken within 4 periods of it. With the offset trim skipped (os_ovr_en,
// band_ovr_en: overrides) the codes are exactly 0 2 4 7 8. After the first 8 the background re-trim
// (os_refresh, on from reset: the offset trim again every 16 tracking windows, kc_gaincal) shows as 6 and
// then 8 again, any number of times (a run may end inside one: a last 6): those pairs are taken off the end
// before the sequence is compared, and nothing else may follow the first 8. Returns "" or what is wrong.
ColdStart without_retrims(ColdStart cs) {
    auto& v = cs.states;
    auto first8 = std::find(v.begin(), v.end(), 8);
    if (first8 == v.end()) return cs;
    size_t k = static_cast<size_t>(first8 - v.begin()) + 1;
    size_t keep = k;
    while (k < v.size() && v[k] == 6 && (k + 1 == v.size() || v[k + 1] == 8)) k += 2;
    if (k >= v.size()) v.resize(keep);
    return cs;
}
std::string check_codes(const ColdStart& cs_in, bool os_trim, bool band_search) {
    const ColdStart cs = without_retrims(cs_in);
    std::vector<int> want = {0, 2};
    if (band_search) want.push_back(3);
    want.push_back(4);
    std::vector<int> with6 = want;
    with6.push_back(6);
    for (int c : {7, 8}) {
        want.push_back(c);
        with6.push_back(c);
    }
    auto str = [](const std::vector<int>& v) {
        std::string r;
        for (int c : v) r += std::to_string(c) + " ";
        return r;
    };
    if (!os_trim) {
        if (cs.states != want) return "state codes " + codes(cs_in) + "(want exactly " + str(want) + ")";
        return "";
    }
    if (cs.f_eq4 < 0) return "no eq = 1 in CLOSE (4): the offset trim did not start there; codes " + codes(cs_in);
    if (cs.f_lock < 0) return "no lock; codes " + codes(cs_in);
    const int64_t os_len = 16 + 256 + 128;
    int64_t os_end = cs.f_eq4 + os_len;
    bool ok6 = cs.states == with6, ok = cs.states == want;
    bool want6 = cs.f_lock < os_end, either = std::llabs(cs.f_lock - os_end) <= 4;
    if ((either && (ok6 || ok)) || (!either && want6 && ok6) || (!either && !want6 && ok)) return "";
    return "state codes " + codes(cs_in) + "(want exactly " + str(either ? want : (want6 ? with6 : want)) +
           (either ? "with or without 6" : "") + "; lock " + std::to_string(cs.f_lock - cs.f_eq4) +
           " periods after the offset trim's start, which lasts " + std::to_string(os_len) + ")";
}

void test_band_search(VerilatedContext* ctx) {
    struct T {
        const char* name;
        int nint;
        uint32_t frac;
        double f0, r;
        int want;  // -1: the closest of the table
    } ts[] = {
        {"16.4-6pct", 16, 26214, 2.9, 1.06, -1},
        {"12.8-7pct", 12, 52429, 2.6, 1.07, -1},
        {"19.2-5pct", 19, 13107, 3.3, 1.05, -1},
        {"17.2-below", 17, 13107, 3.0, 1.045, -1},
        {"all-fast", 16, 26214, 4.6, 1.03, 0},
        {"all-slow", 16, 26214, 2.0, 1.02, 15},
    };
    for (const T& t : ts) {
        std::vector<std::string> err;
        Dut b(ctx);
        Plant p(b);
        p.nint = t.nint;
        p.frac = t.frac;
        p.fband_ghz = table(t.f0, t.r);
        p.allow_close = false;  // the loop stays open: only the search is checked here
        ColdStart cs = cold_start(p, 6.0, C_CANCEL);
        double ft = p.word() * 0.25;
        int want = t.want >= 0 ? t.want : closest_band(p.fband_ghz, ft);
        // the second closest must be clearly farther (the test is meaningful)
        if (cs.band != want) err.push_back("band " + std::to_string(cs.band) + ", closest " + std::to_string(want));
        if (cs.states.size() < 4 || cs.states[0] != 0 || cs.states[1] != 2 || cs.states[2] != 3 || cs.states[3] != 4)
            err.push_back("state codes " + codes(cs) + "(want 0 2 3 4 ...)");
        if (cs.hold_bad) err.push_back("hold/holdb wrong for a state");
        char info[160];
        snprintf(info, sizeof info, "target %.4f GHz, band %d (%.4f GHz), codes %s", ft, cs.band,
                 cs.band >= 0 ? p.fband_ghz[cs.band] : 0.0, codes(cs).c_str());
        report(std::string("band-search-") + t.name, err, info);
    }
}

void test_cold_start_and_cal(VerilatedContext* ctx) {
    struct T {
        const char* name;
        double g16, offset_mv;
        int want_fail;
    } ts[] = {
        {"dac-5pct-low", 0.95, 2.0, 0}, {"dac-5pct-high", 1.05, -3.0, 0}, {"dac-10pct-low", 0.90, 0.5, 0},
        {"dac-10pct-high", 1.10, 1.0, 0}, {"calfail-dac-30pct-low", 0.70, 1.0, 1},
    };
    for (const T& t : ts) {
        std::vector<std::string> err;
        Dut b(ctx);
        Plant p(b);
        p.fband_ghz = table(2.9, 1.06);
        p.g16 = t.g16;
        p.offset_v = t.offset_mv * 1e-3;
        p.noise_v = 0.05e-3;
        double t_end = t.want_fail ? 90.0 : 40.0;
        ColdStart cs = cold_start(p, t_end);
        Out o = b.out();
        // ideal trim: g(t) = 1
        double t_ideal = 16 + (1.0 / t.g16 - 1.0) / p.tstep;
        double gerr = (p.g(o.trim()) - 1.0) * 100;
        int os_ideal = (int)std::lround(-p.offset_v / p.os_lsb_v);
        std::string ce = check_codes(cs, true, true);
        if (!ce.empty()) err.push_back(ce);
        if (cs.hold_bad) err.push_back("hold/holdb wrong for a state");
        if (cs.eq_bad) err.push_back("eq = 1 outside CLOSE (4) and the calibration (6..9)");
        if (!t.want_fail) {
            if (std::fabs(o.trim() - t_ideal) > 1.0) err.push_back("trim " + std::to_string(o.trim()) + " not within 1 of the ideal");
            if (!o.cal_done()) err.push_back("cal_done not set");
            if (o.cal_fail()) err.push_back("cal_fail set");
            if (std::abs(o.os_val() - os_ideal) > 1) err.push_back("offset code " + std::to_string(o.os_val()) + ", ideal " + std::to_string(os_ideal));
        } else {
            if (!o.cal_fail()) err.push_back("cal_fail not set with the trim out of range");
            if (o.trim() != 31) err.push_back("trim " + std::to_string(o.trim()) + ", not 31");
        }
        if (!o.lock() || o.lol()) err.push_back("lock " + std::to_string(o.lock()) + " lol " + std::to_string(o.lol()));
        char info[300];
        snprintf(info, sizeof info, "trim %d (ideal %.2f, gain error %+.2f%%), os %d (ideal %d), lock at %.2f us, cal_done at %.2f us, "
                 "cal_fail %d, eq = 1 in CLOSE %lld periods, codes %s", o.trim(), t_ideal, gerr, o.os_val(), os_ideal, cs.t_lock,
                 cs.t_done, o.cal_fail(), (long long)cs.eq4_falls, codes(cs).c_str());
        report(std::string("cal-") + t.name, err, info);
    }
}

// The decision's noise: comparator noise 0.38 mV rms (as measured on the tt comparator), offsets
// +0.5, -2 and +2 mV, mismatches -10..+10%, one seed each (15 runs). With the vote over the window's
// last quarter the trim at cal_done (the end of the binary search, before tracking can repair
// anything) must be within 1.5 steps of the ideal, and the offset code (the mean of the bang-bang
// codes) within 1 LSB of the ideal, in every run; the same runs with the vote off (majority of
// three) are printed for comparison, not judged.
void test_cal_noise(VerilatedContext* ctx) {
    const double mis[] = {0.90, 0.95, 1.00, 1.05, 1.10};
    for (int use_vote = 1; use_vote >= 0; --use_vote) {
        std::vector<std::string> err;
        int worst_i = 0;
        double worst = 0;
        for (int i = 0; i < 15; ++i) {
            Dut b(ctx);
            Plant p(b);
            p.rng.seed(1000 + i);
            p.fband_ghz = table(2.9, 1.06);
            p.g16 = mis[i % 5];
            const double offs[] = {0.5e-3, -2e-3, 2e-3};
            p.offset_v = offs[i / 5];
            p.noise_v = 0.38e-3;
            if (!use_vote) b.write(6, 0x24B7);  // vote = 0, maj3 = 1, the other fields as reset
            int trim_done = -1;
            p.on_ref_fall = [&](Plant& q) {
                if (trim_done < 0 && q.u.out().cal_done()) trim_done = q.u.out().trim();
            };
            b.write(2, C_CANCEL | C_CAL);
            p.pll_en(1);
            p.run_until(14e6);
            double t_ideal = 16 + (1.0 / p.g16 - 1.0) / p.tstep;
            double d = trim_done < 0 ? 99 : std::fabs(trim_done - t_ideal);
            if (d > worst) { worst = d; worst_i = i; }
            if (use_vote && d > 1.5)
                err.push_back("run " + std::to_string(i) + " (g16 " + std::to_string(p.g16) + "): trim at cal_done " +
                              std::to_string(trim_done) + ", ideal " + std::to_string(t_ideal));
            int os_ideal = (int)std::lround(-p.offset_v / p.os_lsb_v);
            if (use_vote && std::abs(b.out().os_val() - os_ideal) > 1)
                err.push_back("run " + std::to_string(i) + ": offset code " + std::to_string(b.out().os_val()) + ", ideal " +
                              std::to_string(os_ideal));
        }
        char info[160];
        snprintf(info, sizeof info, "%s: worst |trim - ideal| at cal_done %.2f steps (run %d) over 15 runs",
                 use_vote ? "vote over the last quarter" : "majority of three (printed, not judged)", worst, worst_i);
        if (use_vote) report("cal-noise-0.38mV-vote", err, info);
        else printf("info cal-noise-0.38mV-maj3: %s\n", info);
    }
}

// ---- The reach tests, cal_fail and the no-signal hold (kc_gaincal's header) ----
//
// The trim's range: g(t) = g16 (1 + tstep (t - 16)), so g(0) = g16 (1 - 16 tstep) = 0.8496 g16 with
// the plant's tstep. A reach test at trim 0 gates the DAC on one edge in 53 and asks whether
// g(0) (1 - 1/53) is still above 1: it fails for a residual g(0) - 1 above 1.92%.
double g16_for_g0(const Plant& p, double g0) { return g0 / (1.0 + p.tstep * (0 - 16)); }

// Register 6 (CAL, bit map in kc_regs' header): [3:0] win0_lg [7:4] wint_lg [11:8] fail_n
// [12] os_refresh [13] maj3 [14] vote. The reset word is 0x72B7 (win0_lg 7, wint_lg 11, fail_n 2,
// os_refresh 1, maj3 1, vote 1). The reach tests below write wint_lg = 8 so that a tracking window
// is at most 256 periods while a reach test is 2^(win0_lg+2) = 512, and the two are told apart by
// the length of their eq = 0 run: 0x6287 (fail_n 2, as reset) and 0x6387 (fail_n 3).
uint32_t cal_word(int fail_n, int wint_lg = 8) {
    return 7u | ((uint32_t)wint_lg << 4) | ((uint32_t)fail_n << 8) | (1u << 13) | (1u << 14);
}

// The gain windows as the plant sees them: each eq = 0 run (the integration, M periods: eq falls
// at the dump's last fall and rises at the decision's fall) with its length, the trim during it and
// the flags just after its decision.
struct Win {
    int64_t f_end;   // the ref fall of the decision (eq rises)
    double t_end;    // us
    int len, trim, cal_fail, cal_done;
};
struct WinLog {
    std::vector<Win> w;
    int run = 0, last_eq = 0, trim_in = -1;
    int64_t f_fail = -1;  // the fall at which cal_fail rose
    double t_fail = -1;
    int fail_drops = 0, prev_fail = 0;
    void step(const Plant& q, const Out& o) {
        if (!o.eq() && o.lock()) {
            if (run == 0) trim_in = o.trim();
            run++;
        } else if (o.eq() && !last_eq && run > 0) {
            w.push_back(Win{q.n_ref_fall, q.t * 1e-6, run, trim_in, o.cal_fail(), o.cal_done()});
            run = 0;
        } else {
            run = 0;
        }
        last_eq = o.eq();
        if (o.cal_fail() && !prev_fail && f_fail < 0) {
            f_fail = q.n_ref_fall;
            t_fail = q.t * 1e-6;
        }
        if (!o.cal_fail() && prev_fail) fail_drops++;
        prev_fail = o.cal_fail();
    }
    std::string lens(size_t from = 0, size_t n = 16) const {
        std::string r;
        for (size_t i = from; i < w.size() && i < from + n; ++i)
            r += std::to_string(w[i].len) + "@" + std::to_string(w[i].trim) + (w[i].cal_fail ? "F" : "") + " ";
        return r;
    }
};

// Starts the plant with the calibration on and the given register 6 (0: reset), runs to t_us with
// the hook (called after the log's step at each fall).
void cal_run(Plant& p, WinLog& wl, double t_us, uint32_t r6, std::function<void(Plant&, const Out&)> hook = nullptr,
             uint32_t ctrl = C_CANCEL | C_CAL) {
    p.u.write(1, (uint32_t)p.nint);
    p.u.write(0, p.frac);
    p.u.write(2, ctrl);
    if (r6) p.u.write(6, r6);
    p.pll_en(1);
    p.on_ref_fall = [&](Plant& q) {
        Out o = q.u.out();
        wl.step(q, o);
        if (hook) hook(q, o);
    };
    p.run_until(t_us * 1e6);
    p.on_ref_fall = nullptr;
}

// (i) cal_fail timing. A DAC far too strong (g(0) = 1.10, a residual of 10% at trim 0): the search
// and tracking take the trim to 0, tracking at 0 asks down, and reach tests of 512 periods follow
// one after another, each failing. cal_fail must rise exactly at the decision of the fail_n-th
// reach test (the fall at which its eq = 0 run of 512 ends), not at the one before nor the one
// after; for fail_n = 2 with register 6 at reset (all tracking votes are decisive here, so the
// tracking windows stay at 256 even with wint_lg = 11), fail_n = 2 with wint_lg = 8 (0x6287) and
// fail_n = 3 (0x6387).
void test_calfail_timing(VerilatedContext* ctx) {
    struct R {
        int fn;
        uint32_t r6;  // 0: not written (reset, 0x72B7)
        const char* name;
    } rs[] = {{2, 0, "fail_n-2-reset"}, {2, cal_word(2), "fail_n-2"}, {3, cal_word(3), "fail_n-3"}};
    for (const R& r : rs) {
        const int fn = r.fn;
        std::vector<std::string> err;
        Dut b(ctx);
        Plant p(b);
        p.fband_ghz = table(2.9, 1.06);
        p.g16 = g16_for_g0(p, 1.10);
        p.offset_v = 1e-3;
        p.noise_v = 0.05e-3;
        WinLog wl;
        cal_run(p, wl, 24.0, r.r6);
        std::vector<size_t> tests;  // indices of the reach tests (512-period windows)
        for (size_t i = 0; i < wl.w.size(); ++i) {
            const Win& x = wl.w[i];
            if (x.len == 512) {
                tests.push_back(i);
                if (x.trim != 0) err.push_back("a 512-period window at trim " + std::to_string(x.trim) + ", not 0");
            } else if (x.len != 128 && x.len != 256) {
                err.push_back("a window of " + std::to_string(x.len) + " periods (want 128, 256 or 512)");
            }
        }
        // the reach tests follow one another from the first (each fails: no tracking between)
        for (size_t k = 1; k < tests.size(); ++k)
            if (tests[k] != tests[k - 1] + 1) err.push_back("a window between reach tests " + std::to_string(k) + " and " + std::to_string(k + 1));
        int k_fail = -1;  // the reach test whose decision raised cal_fail (1-based)
        for (size_t k = 0; k < tests.size(); ++k)
            if (wl.w[tests[k]].f_end == wl.f_fail) k_fail = (int)k + 1;
        if ((int)tests.size() < fn + 1) err.push_back("only " + std::to_string(tests.size()) + " reach tests");
        if (wl.f_fail < 0) err.push_back("cal_fail never rose");
        else if (k_fail < 0) {
            // the nearest test end, in periods, to say which way it is off
            int64_t best = 0;
            int kb = -1;
            for (size_t k = 0; k < tests.size(); ++k) {
                int64_t dd = wl.f_fail - wl.w[tests[k]].f_end;
                if (kb < 0 || std::llabs(dd) < std::llabs(best)) { best = dd; kb = (int)k + 1; }
            }
            err.push_back("cal_fail rose " + std::to_string(best) + " periods after the end of reach test " + std::to_string(kb) +
                          ", not at a reach test's decision");
        } else if (k_fail != fn) {
            err.push_back("cal_fail rose at the end of reach test " + std::to_string(k_fail) + ", want " + std::to_string(fn));
        }
        for (size_t k = 0; k < tests.size() && (int)k < fn - 1; ++k)
            if (wl.w[tests[k]].cal_fail) err.push_back("cal_fail already 1 after reach test " + std::to_string(k + 1));
        if (wl.fail_drops) err.push_back("cal_fail fell (not sticky)");
        if (b.out().cal_done()) err.push_back("cal_done = 1 with cal_fail");
        if (b.out().trim() != 0) err.push_back("trim " + std::to_string(b.out().trim()) + ", not 0");
        char info[400];
        snprintf(info, sizeof info, "g(0) 1.10, register 6 = 0x%04X (fail_n %d, wint_lg %d): %zu reach tests, the first ending at %.2f us; "
                 "cal_fail at %.2f us = the end of reach test %d; windows %s", r.r6 ? r.r6 : 0x72B7u, fn, r.r6 ? 8 : 11, tests.size(),
                 tests.empty() ? -1.0 : wl.w[tests[0]].t_end, wl.t_fail, k_fail, wl.lens(tests.empty() ? 0 : (tests[0] > 3 ? tests[0] - 3 : 0), 8).c_str());
        report(std::string("calfail-timing-") + r.name, err, info);
    }
}

// (h) "In a row": fail_n = 3, the plant's gain switched at the end of each reach test for the next
// one, so that the tests go fail, fail, pass, fail, fail, pass, ... (strong: g(0) = 1.10; pass:
// g(0) = 1.005, which the gated test sees as 0.986). After a passed test, tracking at trim 0 with the
// strong gain asks down and starts the next tests without moving the trim, so only the passed test
// can clear the count: cal_fail must never rise. The companion run, fail, fail, pass, fail, fail,
// fail, must raise cal_fail exactly at the end of the sixth test (the third in a row), not before.
// The outcome of each test is read from the window after it (512: another test, it failed; 256:
// tracking resumed, it passed) and must be the pattern asked for.
void test_calfail_in_a_row(VerilatedContext* ctx) {
    for (int companion = 0; companion <= 1; ++companion) {
        std::vector<std::string> err;
        Dut b(ctx);
        Plant p(b);
        p.fband_ghz = table(2.9, 1.06);
        const double g_strong = g16_for_g0(p, 1.10), g_pass = g16_for_g0(p, 1.005);
        p.g16 = g_strong;
        p.offset_v = 1e-3;
        p.noise_v = 0.05e-3;
        auto wants_pass = [&](int j) { return companion ? j == 2 : j % 3 == 2; };  // test j, 0-based
        WinLog wl;
        int ntest = 0;
        cal_run(p, wl, companion ? 32.0 : 46.0, cal_word(3), [&](Plant& q, const Out&) {
            if (!wl.w.empty() && wl.w.back().f_end == q.n_ref_fall && wl.w.back().len == 512) {
                ntest++;
                q.g16 = wants_pass(ntest) ? g_pass : g_strong;  // the gain of the next test
            }
        });
        std::string pat;
        std::vector<size_t> tests;
        for (size_t i = 0; i < wl.w.size(); ++i)
            if (wl.w[i].len == 512) tests.push_back(i);
        for (size_t k = 0; k + 1 < tests.size(); ++k) {
            size_t i = tests[k];
            bool passed = i + 1 < wl.w.size() && wl.w[i + 1].len != 512;
            pat += passed ? "P" : "F";
            if (wl.w[i].trim != 0) err.push_back("reach test " + std::to_string(k + 1) + " at trim " + std::to_string(wl.w[i].trim));
            if (passed != wants_pass((int)k))
                err.push_back("reach test " + std::to_string(k + 1) + (passed ? " passed" : " failed") + ", the plan wants the opposite");
        }
        int k_fail = -1;
        for (size_t k = 0; k < tests.size(); ++k)
            if (wl.w[tests[k]].f_end == wl.f_fail) k_fail = (int)k + 1;
        if (!companion) {
            if (tests.size() < 13) err.push_back("only " + std::to_string(tests.size()) + " reach tests (want 13 or more)");
            if (wl.f_fail >= 0)
                err.push_back("cal_fail rose at " + std::to_string(wl.t_fail) + " us (reach test " + std::to_string(k_fail) +
                              ") with no three failed tests in a row");
        } else {
            if (tests.size() < 7) err.push_back("only " + std::to_string(tests.size()) + " reach tests (want 7 or more)");
            if (k_fail != 6)
                err.push_back(wl.f_fail < 0 ? std::string("cal_fail never rose")
                                            : "cal_fail rose at " + std::to_string(wl.t_fail) + " us, reach test " + std::to_string(k_fail) +
                                                  " (want the end of test 6)");
        }
        char info[300];
        snprintf(info, sizeof info, "fail_n 3, outcomes %s, cal_fail %s%.2f us", pat.c_str(), wl.f_fail < 0 ? "never (" : "at ",
                 wl.f_fail < 0 ? p.t * 1e-6 : wl.t_fail);
        std::string inf = info;
        if (wl.f_fail < 0) inf += " run)";
        report(companion ? "calfail-in-a-row-FFPFFF-rises" : "calfail-in-a-row-FFP-repeated-never", err, inf);
    }
}

// The reach test's margin, with the comparator noise of the tt comparator (0.38 mV): a DAC one trim
// step inside the strong end's reach (g(0) = 1.0075: the balance lies between trim -1 and 0, the
// residual at 0 is 0.75%, within the specification's 2%): cal_fail stays 0 throughout and
// cal_done = 1 by 20 us after pll_en; a DAC whose residual at trim 0 is 3.5%: cal_fail = 1 by 20 us.
void test_reach_margin(VerilatedContext* ctx) {
    struct T {
        const char* name;
        double g0;
        int want_fail;
    } ts[] = {{"inside-0.75pct", 1.0075, 0}, {"beyond-3.5pct", 1.035, 1}};
    for (const T& t : ts) {
        std::vector<std::string> err;
        Dut b(ctx);
        Plant p(b);
        p.fband_ghz = table(2.9, 1.06);
        p.g16 = g16_for_g0(p, t.g0);
        p.offset_v = 1e-3;
        p.noise_v = 0.38e-3;
        WinLog wl;
        double t_done = -1;
        cal_run(p, wl, 20.0, 0, [&](Plant& q, const Out& o) {
            if (o.cal_done() && t_done < 0) t_done = q.t * 1e-6;
        });
        Out o = b.out();
        int ntests = 0;
        for (const Win& x : wl.w) ntests += x.len == 512 && x.trim == 0;
        if (t.want_fail) {
            if (!o.cal_fail()) err.push_back("cal_fail = 0 at 20 us");
        } else {
            if (wl.f_fail >= 0) err.push_back("cal_fail rose at " + std::to_string(wl.t_fail) + " us");
            if (!o.cal_done()) err.push_back("cal_done = 0 at 20 us");
        }
        if (o.trim() != 0) err.push_back("trim " + std::to_string(o.trim()) + ", not 0");
        char info[200];
        snprintf(info, sizeof info, "g(0) %.4f, trim %d, reach tests %d, cal_done at %.2f us, cal_fail %d (at %.2f us)", t.g0, o.trim(),
                 ntests, t_done, o.cal_fail(), wl.t_fail);
        report(std::string("cal-reach-") + t.name, err, info);
    }
}

// No signal (kc_gaincal: a window with fewer than M/4 edges of |E| >= 1/8, or cancellation off,
// moves nothing and shows state 9): an integer word (N = 16.0, FRAC = 0: E = 0 on every edge) and
// cancellation off (CTRL cancel_en = 0, cal_en = 1) at 16.4, a DAC 5% low in both (a signal would
// move the trim). The trim stays at its start (16) throughout, cal_done and cal_fail stay 0, and
// the codes are 0 2 3 4, 6 only as in a cold start, 7, then 9 to the end (20 us).
void test_nosig(VerilatedContext* ctx) {
    struct T {
        const char* name;
        uint32_t frac, ctrl;
    } ts[] = {{"integer-word", 0, C_CANCEL | C_CAL}, {"cancel-off", 26214, C_CAL}};
    for (const T& t : ts) {
        std::vector<std::string> err;
        Dut b(ctx);
        Plant p(b);
        p.fband_ghz = table(2.9, 1.06);
        p.frac = t.frac;
        p.g16 = 0.95;
        p.offset_v = 1e-3;
        p.noise_v = 0.05e-3;
        WinLog wl;
        ColdStart cs;
        int last = -1, moved = 0, done = 0, fail = 0;
        cal_run(p, wl, 20.0, 0, [&](Plant& q, const Out& o) {
            int s = o.state();
            if (s != last) {
                cs.states.push_back(s);
                cs.t_state.push_back(q.t * 1e-6);
                last = s;
            }
            if (o.eq() && s == 4 && cs.f_eq4 < 0) cs.f_eq4 = q.n_ref_fall;
            if (o.lock() && cs.f_lock < 0) cs.f_lock = q.n_ref_fall;
            moved |= o.trim() != 16;
            done |= o.cal_done();
            fail |= o.cal_fail();
        }, t.ctrl);
        // the codes of a cold start with 9 in place of 8
        ColdStart c8 = cs;
        if (!c8.states.empty() && c8.states.back() == 9) c8.states.back() = 8;
        std::string ce = check_codes(c8, true, true);
        if (!ce.empty() || cs.states.back() != 9) err.push_back("state codes " + codes(cs) + "(want those of a cold start ending 7 9)");
        if (moved) err.push_back("the trim moved");
        if (done) err.push_back("cal_done rose");
        if (fail) err.push_back("cal_fail rose");
        if (wl.w.size() < 10) err.push_back("only " + std::to_string(wl.w.size()) + " windows");
        char info[300];
        snprintf(info, sizeof info, "trim %d, cal_done %d, cal_fail %d, %zu gain windows, codes %s", b.out().trim(), done, fail,
                 wl.w.size(), codes(cs).c_str());
        report(std::string("cal-nosig-") + t.name, err, info);
    }
}

// The dead band: the comparator noise of the cal-noise test (0.38 mV), the offsets of that test
// (+0.5, -2, +2 mV) and the balance within 0.3 steps of trim 16 (-0.3, -0.15, 0, +0.15, +0.3
// steps), the coin-flip case of the search's first window; 15 seeds. The trim at cal_done must be
// within 1 step of the ideal in every run, and cal_done reached by 20 us (a wrong first step, a
// vote inside the dead band taken as a decision, leaves the search a step or more off).
void test_cal_deadband(VerilatedContext* ctx) {
    std::vector<std::string> err;
    const double dbal[] = {-0.3, -0.15, 0.0, 0.15, 0.3};
    const double offs[] = {0.5e-3, -2e-3, 2e-3};
    double worst = 0;
    int worst_i = 0, moved_runs = 0;
    for (int i = 0; i < 15; ++i) {
        Dut b(ctx);
        Plant p(b);
        p.rng.seed(2000 + i);
        p.fband_ghz = table(2.9, 1.06);
        double t_ideal = 16 + dbal[i % 5];
        p.g16 = 1.0 / (1.0 + p.tstep * (t_ideal - 16));
        p.offset_v = offs[i / 5];
        p.noise_v = 0.38e-3;
        WinLog wl;
        int trim_done = -1, moved = 0;
        cal_run(p, wl, 20.0, 0, [&](Plant&, const Out& o) {
            if (trim_done < 0 && o.cal_done()) trim_done = o.trim();
            if (trim_done < 0 && o.trim() != 16) moved = 1;
        });
        moved_runs += moved;
        double d = trim_done < 0 ? 99 : std::fabs(trim_done - t_ideal);
        if (d > worst) { worst = d; worst_i = i; }
        if (d > 1.0) {
            char m[160];
            snprintf(m, sizeof m, "run %d (balance %.2f, offset %+.1f mV): trim at cal_done %d%s", i, t_ideal, p.offset_v * 1e3,
                     trim_done, trim_done < 0 ? " (no cal_done by 20 us)" : "");
            err.push_back(m);
        }
    }
    char info[200];
    snprintf(info, sizeof info, "worst |trim - ideal| at cal_done %.2f steps (run %d) over 15 runs; %d runs moved the trim before cal_done",
             worst, worst_i, moved_runs);
    report("cal-deadband-coinflip-0.38mV", err, info);
}

void test_loss_of_lock(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    Plant p(b);
    p.fband_ghz = table(2.9, 1.06);
    ColdStart cs = cold_start(p, 12.0);
    if (!b.out().lock()) err.push_back("no lock before the disturbance");
    // A 1% frequency error: the phase walks out of the window within about 50 periods.
    p.ferr = 0.01;
    int s_seen2 = 0, trim0 = b.out().trim(), frozen_bad = 0;
    double t_lol = -1, t_relock = -1;
    p.on_ref_fall = [&](Plant& q) {
        Out o = q.u.out();
        // frozen while not locked: eq = 0 and the trim held
        if ((o.state() == 2 || o.state() == 3 || o.state() == 4) && (o.eq() || o.trim() != trim0)) frozen_bad = 1;
        if (o.lol() && t_lol < 0) t_lol = q.t * 1e-6;
        if (o.state() == 2 && !s_seen2) {
            s_seen2 = 1;
            q.ferr = 0;  // the disturbance ends; the sequencer searches again
        }
        if (s_seen2 && o.lock() && t_relock < 0) t_relock = q.t * 1e-6;
    };
    double t0 = p.t * 1e-6;
    p.run_until(p.t + 15e6);
    Out o = b.out();
    if (t_lol < 0) err.push_back("lol never set");
    if (!s_seen2) err.push_back("the sequencer did not go back to SETTLE");
    if (t_relock < 0) err.push_back("no relock");
    if (!o.lol()) err.push_back("lol not sticky");
    if (!o.cal_done()) err.push_back("cal_done lost");
    if (frozen_bad) err.push_back("eq raised or trim moved while not locked");
    char info[200];
    snprintf(info, sizeof info, "disturbance at %.2f us, lol at %.2f us, relock at %.2f us, state %d", t0, t_lol, t_relock, o.state());
    report("loss-of-lock-and-recovery", err, info);
    (void)cs;
}

// The sequencer after a word change while locked and calibrating (the plant): back to SETTLE within a few
// periods with lol = 0, the calibration frozen (eq = 0, trim held) until relock, a new search that finds
// the new word's band, lock again, lol still 0, cal_done kept.
void test_seq_word_change(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    Plant p(b);
    p.fband_ghz = table(2.9, 1.06);
    p.g16 = 0.95;
    p.noise_v = 0.05e-3;
    cold_start(p, 16.0);
    Out o0 = b.out();
    if (!o0.lock() || !o0.cal_done() || o0.lol() || o0.state() != 8) err.push_back("not locked and tracking before the change");
    const int trim0 = o0.trim(), band0 = o0.band();
    b.cfg_idle(2);  // the plant gives cfg_clk no edges: en_s must see pll_en first
    p.track_word = true;
    b.write(0, 13107);
    b.write(1, 18);
    const double t_w = p.t;
    double t_settle = -1, t_relock = -1;
    int lol_seen = 0, frozen_bad = 0, band_search = -1, s_max_after = 0;
    p.on_ref_fall = [&](Plant& q) {
        Out o = q.u.out();
        q.u.cfg_idle();  // the register block's clock runs on (the acknowledge)
        lol_seen |= o.lol();
        if (o.state() == 2 && t_settle < 0) t_settle = q.t;
        if (t_settle >= 0 && t_relock < 0) {
            if ((o.state() == 2 || o.state() == 3 || o.state() == 4) && (o.eq() || o.trim() != trim0)) frozen_bad = 1;
            if (o.state() == 4 && band_search < 0) band_search = o.band();
            if (o.lock()) t_relock = q.t;
        }
        if (t_relock >= 0) s_max_after = std::max(s_max_after, o.state());
    };
    p.run_until(p.t + 20e6);
    Out o = b.out();
    const double periods = (t_settle - t_w) / 4000.0;
    const int want_band = closest_band(p.fband_ghz, 18.2 * 0.25);
    if (t_settle < 0) err.push_back("no SETTLE after the change");
    else if (periods > 8) err.push_back("SETTLE " + std::to_string(periods) + " periods after the write (more than 8)");
    if (lol_seen || o.lol()) err.push_back("lol raised by a requested change");
    if (frozen_bad) err.push_back("eq raised or trim moved between the change and relock");
    if (band_search != want_band) err.push_back("band " + std::to_string(band_search) + " after the search, closest " + std::to_string(want_band));
    if (t_relock < 0 || !o.lock()) err.push_back("no relock");
    if (p.nint != 18 || p.frac != 13107) err.push_back("the word register is not 18.2 after the change");
    if (!o.cal_done() || o.cal_fail()) err.push_back("cal_done lost or cal_fail set");
    if (s_max_after < 7) err.push_back("the calibration did not resume after relock (state at most " + std::to_string(s_max_after) + ")");
    char info[260];
    snprintf(info, sizeof info, "band %d -> %d (closest %d), SETTLE %.1f periods after the write, relock %.2f us after it, "
             "trim %d -> %d, lol %d, state %d", band0, band_search, want_band, periods, (t_relock - t_w) * 1e-6, trim0,
             o.trim(), o.lol(), o.state());
    report("seq-word-change-settle-no-lol", err, info);
}

// Lock detector in manual mode: ideal loop with a static phase offset; the window is
// [-4 Tvco, 2 ns - 4 Tvco): at 16.4 (Tvco 244 ps) about -0.98..+1.02 ns, the modulator adding +-0.24 ns.
void test_lockdet(VerilatedContext* ctx) {
    struct T {
        const char* name;
        double phoff_ps, ferr;
        int want_lock;
    } ts[] = {
        {"phase-0", 0, 0, 1}, {"phase+600ps", 600, 0, 1}, {"phase-600ps", -600, 0, 1},
        {"phase+1300ps", 1300, 0, 0}, {"phase-1300ps", -1300, 0, 0}, {"freq+0.5pct", 0, 0.005, 0},
        {"freq-0.5pct", 0, -0.005, 0},
    };
    for (const T& t : ts) {
        std::vector<std::string> err;
        Dut b(ctx);
        Plant p(b);
        setup_manual(b, 16, 26214, 1, 8, 16);
        p.phoff_ps = t.phoff_ps;
        p.ferr = t.ferr;
        p.pll_en(1);
        double t_lock = -1;
        int lock_drops = 0, last = 0;
        p.on_ref_fall = [&](Plant& q) {
            int l = q.u.out().lock();
            if (l && t_lock < 0) t_lock = q.t * 1e-6;
            if (last && !l) lock_drops++;
            last = l;
        };
        p.run_periods(2000);
        Out o = b.out();
        int locked = t_lock >= 0;
        if (locked != t.want_lock) err.push_back(std::string("lock ") + (locked ? "seen" : "never seen"));
        if (t.want_lock && (lock_drops || o.lol() || !o.lock())) err.push_back("lock dropped");
        // K = 256 good periods: lock no earlier than 256 periods (1.02 us) after pll_en.
        if (t.want_lock && t_lock < 1.02) err.push_back("lock earlier than 256 periods");
        char info[120];
        snprintf(info, sizeof info, "lock at %.3f us, drops %d, state %d", t_lock, lock_drops, o.state());
        report(std::string("lockdet-") + t.name, err, info);
    }
}

// The lock detector's "exactly one divider cycle" rule (logic/kc_lockdet.sv): a period is good only when the
// count moved by 1 AND the phase flag is met. Driven by hand in manual mode (no plant): each reference period
// is ref rising, the pattern's divo pulses all inside ref's high half (so ph_ok = 1 at every divo fall), ref
// falling. Patterns: one pulse a period (the control: must lock, after 256 periods); two pulses every period
// (count +2); two, none, two, none (count +2, +0); one a period for 100 periods (ph_ok set, no lock yet),
// then none (count +0, ph_ok held at 1). Each runs 1200 periods: with the phase window met throughout, the
// last three must never lock.
void test_lockdet_count(VerilatedContext* ctx) {
    struct T {
        const char* name;
        int want_lock;
        std::function<int(int)> pulses;  // divo pulses in period k
    } ts[] = {
        {"one-a-period", 1, [](int) { return 1; }},
        {"two-a-period", 0, [](int) { return 2; }},
        {"two-none", 0, [](int k) { return (k % 2) ? 0 : 2; }},
        {"none-after-100", 0, [](int k) { return k < 100 ? 1 : 0; }},
    };
    for (const T& t : ts) {
        std::vector<std::string> err;
        Dut b(ctx);
        setup_manual(b, 16, 26214, 1, 8, 16);
        b.set(I_PLLEN, 1);
        int k_lock = -1;
        for (int k = 0; k < 1200; ++k) {
            b.set(I_REF, 1);
            for (int i = 0; i < t.pulses(k); ++i) {  // inside the high half: ph_ok = 1 at each fall
                b.set(I_DIVO, 1);
                b.set(I_DIVO, 0);
            }
            b.set(I_REF, 0);
            if (b.out().lock() && k_lock < 0) k_lock = k;
        }
        Out o = b.out();
        if (o.state() != 1) err.push_back("state " + std::to_string(o.state()) + ", not 1 (manual)");
        if ((k_lock >= 0) != (t.want_lock != 0))
            err.push_back(std::string("lock ") + (k_lock >= 0 ? "seen at period " + std::to_string(k_lock) : "never seen"));
        if (t.want_lock && k_lock >= 0 && k_lock < 256) err.push_back("lock before 256 good periods");
        report(std::string("lockdet-count-") + t.name, err, "lock at period " + std::to_string(k_lock));
    }
}

// Manual mode: lock, then a 1% frequency error: lock falls, lol rises and stays, the state stays 1.
void test_manual_loss(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    Plant p(b);
    setup_manual(b, 16, 26214, 1, 8, 16);
    p.pll_en(1);
    p.run_periods(1000);
    if (!b.out().lock() || b.out().lol()) err.push_back("no clean lock before the disturbance");
    p.ferr = 0.01;
    p.run_periods(300);
    p.ferr = 0;
    p.run_periods(50);
    Out o = b.out();
    if (o.lock()) err.push_back("lock still 1 after a 1% frequency error");
    if (!o.lol()) err.push_back("lol not set");
    if (o.state() != 1 || o.hold() || o.eq()) err.push_back("manual mode left: state " + std::to_string(o.state()));
    b.set(I_PLLEN, 0);
    if (b.out().lol()) err.push_back("lol not cleared when pll_en falls");
    report("manual-loss-of-lock", err, "lock " + std::to_string(o.lock()) + " lol " + std::to_string(o.lol()));
}

// Overrides in cold start: band_ovr_en skips the search (no 3), os_ovr_en skips the offset trim
// (no 6, the offset code the register's): the codes are exactly 0 2 4 7 8.
void test_overrides(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    Plant p(b);
    p.fband_ghz = table(2.9, 1.06);
    b.write(3, ovr_word(6, 16, 5));
    ColdStart cs = cold_start(p, 25.0, C_CANCEL | C_CAL | C_BANDOVR | C_OSOVR);
    Out o = b.out();
    std::string ce = check_codes(cs, false, false);
    if (!ce.empty()) err.push_back(ce);
    if (cs.eq_bad) err.push_back("eq = 1 outside CLOSE (4) and the calibration (6..9)");
    // with the offset trim skipped nothing equalises the halves in CLOSE
    if (cs.eq4_falls != 0) err.push_back("eq = 1 in CLOSE for " + std::to_string(cs.eq4_falls) + " periods with os_ovr_en");
    if (o.band() != 6) err.push_back("band " + std::to_string(o.band()) + ", not the override 6");
    if (o.os_val() != 5) err.push_back("offset code " + std::to_string(o.os_val()) + ", not the override 5");
    if (!o.cal_done()) err.push_back("cal_done not set");
    report("overrides-band-os", err, "eq = 1 in CLOSE " + std::to_string(cs.eq4_falls) + " periods, codes " + codes(cs));
}

void test_cal_off(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    Plant p(b);
    p.fband_ghz = table(2.9, 1.06);
    b.write(3, ovr_word(8, 21, -4));
    int eq_seen = 0, trim_moved = 0;
    ColdStart cs = cold_start(p, 8.0, C_CANCEL);  // cal_en = 0
    (void)cs;
    p.on_ref_fall = [&](Plant& q) {
        Out o = q.u.out();
        eq_seen |= o.eq();
        trim_moved |= (o.trim() != 21 || o.os_val() != -4);
    };
    p.run_periods(3000);
    Out o = b.out();
    if (eq_seen) err.push_back("eq raised with cal_en = 0");
    if (trim_moved) err.push_back("trim or offset code moved with cal_en = 0");
    if (o.state() != 5) err.push_back("state " + std::to_string(o.state()) + ", not 5 (LOCKED, calibration off)");
    report("cal-off-locked-state-5", err, "state " + std::to_string(o.state()));
}

// ---------------- the register block (the issue "A clock for a real clock tree", repair 4; docs/registers.md) ----------------

// Every configuration field's stored bits (a read gives the written value masked by these) and a value of
// each with every field off its reset value.
struct RegW { int addr; uint32_t mask, val, rst; };
const RegW kRegs[] = {
    {R_FRAC, 0xFFFF, 40000, 26214}, {R_NINT, 0x1F, 13, 16}, {R_CTRL, 0xFF, 0xED, 3},
    {R_OVR, 0x7FFF, (uint32_t)(5 | (19 << 4) | (61 << 9)), (uint32_t)(8 | (16 << 4))},
    {R_SEQ, 0xFFFF, 0x7539, 0x8368}, {R_LD, 0xFFFF, 0x3A57, 0x4846}, {R_CAL, 0xFFFF, 0xB3A6, 0x62B7},
    {R_SEQ2, 0x0F7F, 0x0A2B, 0x043C},
};

std::string hex(uint32_t v) { char b[16]; snprintf(b, sizeof b, "0x%04X", v); return b; }

// Power-on reset values read back; then every register written with its value (all fields off reset) and
// read back; the reserved bits read 0 whatever was written; EN reads back; the read-only and reserved
// addresses (10..15) refuse a write and raise werr, cleared by writing one to STAT bit 1.
void test_reg_readback(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    for (const RegW& r : kRegs) {
        // CAL bit 12 (os_refresh): its reset value is the calibration's choice (kc_regs OSREF_RST, changed by the
        // repair of the offset drift); the read-back of that bit is checked below with every other field
        const uint32_t m = r.addr == R_CAL ? ~0x1000u : ~0u;
        int v = b.read(r.addr);
        if (((uint32_t)v & m) != (r.rst & m)) err.push_back("register " + std::to_string(r.addr) + " reset reads " + hex(v) + ", not " + hex(r.rst));
    }
    if (b.read(R_EN) != 0) err.push_back("EN reset reads 1");
    if (b.read(R_STAT) & 0x0FFF & ~(uint32_t)S_RUN) err.push_back("STAT after reset " + hex(b.read(R_STAT)) + ", flags not 0");
    if (b.read(R_FSTG) != 26214) err.push_back("staged FRAC after reset " + std::to_string(b.read(R_FSTG)));
    if ((uint32_t)b.read(R_ID) != ID_VALUE) err.push_back("ID (12) after reset " + hex(b.read(R_ID)) + ", not " + hex(ID_VALUE));
    // the whole words of docs/registers.md's reset table: STAT 0x0000, LOOP 0x0108 (OVR's band 8, trim 16, offset 0), 13..15 0
    if (b.read(R_STAT) != 0) err.push_back("STAT after reset " + hex(b.read(R_STAT)) + ", not 0x0000");
    if (b.read(R_LOOP) != 0x0108) err.push_back("LOOP after reset " + hex(b.read(R_LOOP)) + ", not 0x0108");
    for (int a = 13; a <= 15; ++a)
        if (b.read(a) != 0) err.push_back("reserved " + std::to_string(a) + " after reset " + hex(b.read(a)));
    if (b.out().w4() != 0) err.push_back("w4 (dout[58]) is 1 after reset (CTRL's sq resets to 0, the MASH 1-1)");
    if (b.out().ls() != 0) err.push_back("ls (dout[59]) is 1 after reset (CTRL's ls resets to 0, the plain loop)");
    report("regs-readback-reset", err, "registers 0..15 at their reset words (docs/registers.md)");

    err.clear();
    for (const RegW& r : kRegs) b.write(r.addr, 0xFFFF);  // every bit, reserved ones too
    for (const RegW& r : kRegs) {
        int v = b.read(r.addr);
        if ((uint32_t)v != r.mask) err.push_back("register " + std::to_string(r.addr) + " all ones reads " + hex(v) + ", not " + hex(r.mask));
    }
    for (const RegW& r : kRegs) b.write(r.addr, r.val);
    for (const RegW& r : kRegs) {
        int v = b.read(r.addr);
        if ((uint32_t)v != (r.val & r.mask)) err.push_back("register " + std::to_string(r.addr) + " reads " + hex(v) + ", written " + hex(r.val));
    }
    // in the reverse order too (a read that returns another register's value fails one of the two)
    for (int i = 7; i >= 0; --i) {
        int v = b.read(kRegs[i].addr);
        if ((uint32_t)v != (kRegs[i].val & kRegs[i].mask)) err.push_back("reverse order: register " + std::to_string(i) + " reads " + hex(v));
    }
    if (b.read(R_FSTG) != 40000) err.push_back("staged FRAC " + std::to_string(b.read(R_FSTG)) + ", not the last FRAC write 40000");
    if (b.out().w4() != 1) err.push_back("w4 (dout[58]) is not 1 with CTRL's sq (bit 6) written 1");
    if (b.out().ls() != 1) err.push_back("ls (dout[59]) is not 1 with CTRL's ls (bit 7) written 1");
    // LOOP while idle: the register values (band, trim, os code) as on the pins
    int lp = b.read(R_LOOP);
    Out o = b.out();
    int os_code = (lp >> 9) & 63;
    int os_pin = o.oss() ? o.os() : -o.os();
    int os_sm = (os_code & 32) ? ((os_code == 32) ? -31 : os_code - 64) : os_code;
    if ((lp & 15) != o.band() || ((lp >> 4) & 31) != o.trim() || os_sm != os_pin)
        err.push_back("LOOP " + hex(lp) + " against the pins band " + std::to_string(o.band()) + " trim " + std::to_string(o.trim()) +
                      " os " + std::to_string(os_pin));
    if (!(b.read(R_STAT) & S_CFGERR) != !o.cfg_err()) err.push_back("STAT cfg_err differs from the pin");
    b.enable();
    if (b.read(R_EN) != 1) err.push_back("EN = 1 does not read back");
    b.disable();
    if (b.read(R_EN) != 0) err.push_back("EN = 0 does not read back");
    report("regs-readback-every-field", err, "every field off its reset value, read back in both orders; LOOP and cfg_err as the pins");

    err.clear();
    for (int a = 10; a <= 15; ++a) {
        b.write(R_STAT, S_WERR);
        if (b.read(R_STAT) & S_WERR) err.push_back("werr not cleared by writing one to STAT bit 1");
        b.write(a, 0x1234);
        if (!(b.read(R_STAT) & S_WERR)) err.push_back("a write to read-only/reserved address " + std::to_string(a) + " not flagged");
        if (a == R_ID && (uint32_t)b.read(a) != ID_VALUE) err.push_back("ID (12) reads " + hex(b.read(a)) + " after a write, not " + hex(ID_VALUE));
        if (a >= 13 && b.read(a) != 0) err.push_back("reserved address " + std::to_string(a) + " reads non-zero");
    }
    for (const RegW& r : kRegs)
        if ((uint32_t)b.read(r.addr) != (r.val & r.mask)) err.push_back("a refused write changed register " + std::to_string(r.addr));
    b.write(R_STAT, 0);  // zero bits clear nothing
    if (!(b.read(R_STAT) & S_WERR)) err.push_back("writing zero to STAT cleared werr");
    b.write(R_STAT, S_WERR);
    if (b.read(R_STAT) & S_WERR) err.push_back("werr not cleared");
    report("regs-refused-readonly-flagged", err, "writes to 10..15 refused with werr (ID unchanged), W1C clears it, zero bits do not");
}

// The enable ordered with the writes: EN is written on cfg_clk, so the writes on the first cfg_clk edges after
// it (edges 1 and 2, where the old block's synchroniser of pll_en still took them) are refused and flagged,
// whether pll_en rose before EN, after it, or not at all; the domains stay in reset (state 0, m = NINT, d = 0)
// while EN = 0 even with pll_en = 1, and writes are then still taken; the state leaves 0 only after EN.
void test_enable_ordered(VerilatedContext* ctx) {
    for (int order = 0; order < 3; ++order) {  // 0: pll_en before EN, 1: EN before pll_en, 2: EN alone (pll_en low)
        const char* what[] = {"pll_en-then-EN", "EN-then-pll_en", "EN-pll_en-low"};
        std::vector<std::string> err;
        Dut b(ctx);
        b.write(R_CTRL, C_MANUAL | C_CANCEL);
        b.write(R_OVR, ovr_word(6, 12, 0));
        if (order == 0) {
            b.set(I_PLLEN, 1);
            for (int k = 0; k < 20; ++k) {
                Rec z = cycle(b, err, "EN = 0");
                if (b.out().state() != 0 || z.m != 16 || z.d != 0) { err.push_back("a domain left reset with EN = 0"); break; }
            }
            b.cfg_idle(3);
            b.write(R_OVR, ovr_word(7, 12, 0));  // pll_en = 1 but EN = 0: taken
            if (b.out().band() != 7) err.push_back("a write with pll_en = 1 and EN = 0 was refused");
            if (b.read(R_STAT) & S_WERR) err.push_back("werr raised by a write with EN = 0");
        }
        b.enable();
        b.write(R_SEQ, 0x7368);                // edge 1 after EN: lockk_lg 7
        b.write(R_OVR, ovr_word(9, 20, 5));    // edge 2
        if (order == 1) b.set(I_PLLEN, 1);
        b.write(R_LD, 0x4856);                 // after pll_en (or not), still refused
        const uint32_t st = b.read(R_STAT);
        if (!(st & S_WERR)) err.push_back("the refused writes did not raise werr");
        if (b.read(R_SEQ) != 0x8368 || b.read(R_LD) != 0x4846) err.push_back("a write after EN changed SEQ or LD");
        int want_band = order == 0 ? 7 : 6;
        if (b.out().band() != want_band || b.out().trim() != 12) err.push_back("a write after EN changed OVR (band " + std::to_string(b.out().band()) + ")");
        if (order < 2) {
            int k1 = -1;
            for (int k = 0; k < 10; ++k) {
                cycle(b, err, "running");
                if (b.out().state() == 1 && k1 < 0) k1 = k;
            }
            if (k1 < 0) err.push_back("the sequencer did not start (state " + std::to_string(b.out().state()) + ")");
        } else {
            for (int k = 0; k < 10; ++k) cycle(b, err, "pll_en low");
            if (b.out().state() != 0) err.push_back("started with pll_en = 0");
        }
        report(std::string("enable-ordered-") + what[order], err, "writes on the first cfg_clk edges after EN refused, werr " +
               std::to_string((st & S_WERR) ? 1 : 0));
    }
}

// Refused commits say so: while running, a NINT write outside 12.8..19.2, one while the previous change is in
// flight and one with EN = 1 but pll_en low raise cerr (W1C); a taken commit and a staged FRAC raise neither
// cerr nor werr; a write to CTRL while running raises werr, not cerr.
void test_refused_commit_flag(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Pair p(ctx);
    Dut& b = p.b;
    p.step(20);
    auto stat = [&]() { return (uint32_t)b.read(R_STAT); };
    b.write(R_FRAC, 13107);
    if (stat() & (S_CERR | S_WERR)) err.push_back("a staged FRAC raised a flag");
    b.write(R_NINT, 20);  // 20.2: out of range
    if (!(stat() & S_CERR)) err.push_back("an out-of-range commit did not raise cerr");
    if (stat() & S_WERR) err.push_back("an out-of-range commit raised werr");
    b.write(R_STAT, S_CERR);
    if (stat() & S_CERR) err.push_back("cerr not cleared by W1C");
    b.write(R_NINT, 18);  // taken
    uint32_t s1 = stat();
    if (s1 & S_CERR) err.push_back("a taken commit raised cerr");
    if (!(s1 & S_BUSY)) err.push_back("busy not shown while the change is in flight");
    b.write(R_NINT, 17);  // in flight: refused
    if (!(stat() & S_CERR)) err.push_back("a commit in flight did not raise cerr");
    p.step(50);
    if (stat() & S_BUSY) err.push_back("busy stays after the acknowledge");
    if (b.read(R_NINT) != 18 || b.read(R_FRAC) != 13107) err.push_back("NINT/FRAC do not read the committed 18.2");
    b.write(R_STAT, S_CERR);
    b.write(R_CTRL, C_CANCEL);
    uint32_t s2 = stat();
    if (!(s2 & S_WERR) || (s2 & S_CERR)) err.push_back("a CTRL write while running: werr " + std::to_string(!!(s2 & S_WERR)) + " cerr " + std::to_string(!!(s2 & S_CERR)));
    if (b.read(R_CTRL) != (int)(C_MANUAL | C_CANCEL | C_CAL)) err.push_back("the refused CTRL write changed CTRL");
    b.set(I_PLLEN, 0);
    b.cfg_idle(3);
    b.write(R_STAT, S_CERR | S_WERR);
    b.write(R_NINT, 16);  // EN = 1, pll_en low: not running, refused
    if (!(stat() & S_CERR)) err.push_back("a commit with pll_en low did not raise cerr");
    if (b.read(R_NINT) != 18) err.push_back("a commit with pll_en low changed NINT");
    report("regs-refused-commit-flagged", err, "out of range, in flight and not running raise cerr; CTRL while running raises werr");
}

// The status read back through the handshake equals the pins (state, lock, lol, cal_done, cal_fail, lock_fail,
// cfg_err, band, trim, os) wherever the pins have been steady for 8 reference periods: a cold start with the
// calibration (codes 2 3 7 8 read back at least; CLOSE is too short with its offset code moving to be steady
// for 8 periods), trim and offset moving, and cfg_clk at the reference's rate, read every 37th
// period. Then with pll_en low the status shows the domain's reset (state 0, lock 0) as the pins do.
void test_status_readback(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    Plant p(b);
    p.fband_ghz = table(2.9, 1.06);
    p.g16 = 0.95;
    p.noise_v = 0.05e-3;
    uint64_t last_raw = 0;
    int steady = 0, compared = 0, bad = 0, k = 0;
    std::vector<int> states_read;
    auto compare = [&](const Out& o, const char* where) {
        uint32_t st = b.read(R_STAT), lp = b.read(R_LOOP);
        ++compared;
        int os_code = (lp >> 9) & 63;
        int os_sm = (os_code & 32) ? ((os_code == 32) ? -31 : os_code - 64) : os_code;
        bool ok = (int)(st >> 12) == o.state() && !!(st & S_LOCK) == !!o.lock() && !!(st & S_LOL) == !!o.lol() &&
                  !!(st & S_CALDONE) == !!o.cal_done() && !!(st & S_CALFAIL) == !!o.cal_fail() &&
                  !!(st & S_CFGERR) == !!o.cfg_err() && !!(st & S_LOCKFAIL) == (o.state() == 10) &&
                  (int)(lp & 15) == o.band() && (int)((lp >> 4) & 31) == o.trim() && os_sm == o.os_val();
        if (states_read.empty() || states_read.back() != (int)(st >> 12)) states_read.push_back((int)(st >> 12));
        if (!ok && ++bad <= 3)
            err.push_back(std::string(where) + ": STAT " + hex(st) + " LOOP " + hex(lp) + " against state " + std::to_string(o.state()) +
                          " lock " + std::to_string(o.lock()) + " band " + std::to_string(o.band()) + " trim " + std::to_string(o.trim()) +
                          " os " + std::to_string(o.os_val()));
    };
    p.u.write(1, 16);
    p.u.write(0, 26214);
    p.u.write(2, C_CANCEL | C_CAL);
    p.pll_en(1);
    p.on_ref_fall = [&](Plant& q) {
        Out o = q.u.out();
        const uint64_t mask = ((1ull << 42) - 1) & ~((1ull << 14) - 1) & ~(0xFull << 23);  // band..state but eq/hold
        if ((o.raw & mask) == (last_raw & mask)) ++steady; else steady = 0;
        last_raw = o.raw;
        q.u.cfg_idle();
        if (++k % 37 == 0 && steady >= 8) compare(o, "running");
    };
    p.run_until(30e6);
    p.on_ref_fall = nullptr;
    Out o = b.out();
    if (!o.lock() || o.state() != 8) err.push_back("the cold start did not reach tracking (state " + std::to_string(o.state()) + ")");
    std::string seq;
    for (int s : states_read) seq += std::to_string(s) + " ";
    for (int want : {2, 3, 7, 8})
        if (std::find(states_read.begin(), states_read.end(), want) == states_read.end())
            err.push_back("state " + std::to_string(want) + " never read back (read: " + seq + ")");
    // disabled by pll_en: the pins go to reset at once, the status after the handshake (ref still runs)
    p.pll_en(0);
    p.on_ref_fall = [&](Plant& q) { q.u.cfg_idle(); };
    p.run_periods(20);
    p.on_ref_fall = nullptr;
    compare(b.out(), "pll_en low");
    if ((b.read(R_STAT) >> 12) != 0 || (b.read(R_STAT) & S_LOCK)) err.push_back("the status does not show the reset after pll_en fell");
    if (compared < 100) err.push_back("only " + std::to_string(compared) + " comparisons");
    char info[200];
    snprintf(info, sizeof info, "%d reads compared with the pins, %d differ; states read %s", compared, bad, seq.c_str());
    report("status-readback-matches-pins", err, info);
}

// Sticky lol with a clear: after a loss of lock (a 1% frequency error, then the loop relocks) STAT's lol_f is
// 1 and stays 1 after the relock; writing zero leaves it, writing one to bit 0 clears it (the pin lol, a loss
// since the enable, stays 1); a second loss sets it again; a clear written while no loss is pending leaves it 0.
void test_lol_sticky_clear(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    Plant p(b);
    p.fband_ghz = table(2.9, 1.06);
    auto tick = [&](Plant& q) { q.u.cfg_idle(); };
    p.u.write(2, C_CANCEL);
    p.pll_en(1);
    p.on_ref_fall = tick;
    p.run_until(8e6);
    if (!b.out().lock()) err.push_back("no lock before the first disturbance");
    if (b.read(R_STAT) & S_LOLF) err.push_back("lol_f set before any loss");
    int losses = 0;
    for (int round = 0; round < 2; ++round) {
        p.ferr = 0.01;
        p.on_ref_fall = [&](Plant& q) {
            q.u.cfg_idle();
            if (q.u.out().state() == 2) q.ferr = 0;
        };
        p.run_periods(400);
        p.on_ref_fall = tick;
        p.run_periods(1500);  // relock (settle, search, lock: about 800 periods)
        ++losses;
        Out o = b.out();
        uint32_t st = b.read(R_STAT);
        if (!o.lock()) err.push_back("round " + std::to_string(round) + ": no relock");
        if (!(st & S_LOLF)) err.push_back("round " + std::to_string(round) + ": lol_f not set after the loss");
        if (!o.lol() || !(st & S_LOL)) err.push_back("round " + std::to_string(round) + ": the pin lol or STAT lol not 1");
        b.write(R_STAT, 0);
        if (!(b.read(R_STAT) & S_LOLF)) err.push_back("writing zero cleared lol_f");
        b.write(R_STAT, S_LOLF);
        p.run_periods(100);
        st = b.read(R_STAT);
        if (st & S_LOLF) err.push_back("round " + std::to_string(round) + ": lol_f not cleared by writing one");
        if (!(st & S_LOL) || !b.out().lol()) err.push_back("the clear touched the pin lol (a loss since the enable)");
    }
    b.write(R_STAT, S_LOLF);  // nothing pending
    p.run_periods(200);
    if (b.read(R_STAT) & S_LOLF) err.push_back("lol_f set with no loss");
    report("lol-sticky-and-cleared", err, std::to_string(losses) + " losses, each set lol_f, each cleared by W1C");
}

// Lock failure: an open loop (the plant never closes, the VCO off by 3% in its band) cannot lock. With
// close_lg 8 (256 periods) and tries 3 the sequencer gives up at the third CLOSE window: state 10 (FAIL),
// lock_fail in STAT, hold = 1, eq = 0, lock = 0, and it stays there; the time is the counts' own: each
// attempt is SETTLE 256 + SEARCH 4 x (8 + 64) + 2 + CLOSE 256 periods. tries 0 keeps the old behaviour (no
// FAIL, searching for ever over the same time). Disable and enable: a new cold start (state 2), lock_fail 0.
void test_lock_fail(VerilatedContext* ctx) {
    for (int tries : {3, 0}) {
        std::vector<std::string> err;
        Dut b(ctx);
        Plant p(b);
        p.fband_ghz = table(2.9, 1.06);
        p.allow_close = false;
        p.u.write(2, C_CANCEL | C_CAL);
        p.u.write(R_SEQ2, (uint32_t)(8 | (3 << 4) | (tries << 8)));
        p.pll_en(1);
        int64_t f_fail = -1, f0 = p.n_ref_fall;
        int bad = 0, last = -1, nsettle = 0;
        p.on_ref_fall = [&](Plant& q) {
            q.u.cfg_idle();
            Out o = q.u.out();
            if (o.state() == 2 && last != 2) ++nsettle;
            last = o.state();
            if (o.state() == 10 && f_fail < 0) f_fail = q.n_ref_fall - f0;
            // eq may stay 1 for the first period (kc_gaincal freezes it at the fall after its enable falls;
            // hold = 1 then dominates, as in the SETTLE after a CLOSE window)
            const bool eq_bad = o.eq() && (q.n_ref_fall - f0) > f_fail;
            if (f_fail >= 0 && (o.state() != 10 || !o.hold() || eq_bad || o.lock()) && !bad)
                bad = 1 + (o.state() != 10) * 2 + (!o.hold()) * 4 + eq_bad * 8 + o.lock() * 16 + (int)((q.n_ref_fall - f0 - f_fail) << 5);
        };
        p.run_until(40e6);
        p.on_ref_fall = nullptr;
        uint32_t st = b.read(R_STAT);
        const int64_t att = 256 + 4 * (8 + 64) + 2 + 256;
        char info[200];
        if (tries) {
            if (f_fail < 0) err.push_back("no FAIL (state 10) after 3 attempts");
            else if (std::llabs(f_fail - 3 * att) > 12) err.push_back("FAIL at period " + std::to_string(f_fail) + ", the counts give about " + std::to_string(3 * att));
            if (bad) err.push_back("left FAIL, or hold = 0, eq = 1 or lock = 1 in it (code " + std::to_string(bad) + ")");
            if (!(st & S_LOCKFAIL) || (st >> 12) != 10) err.push_back("STAT " + hex(st) + ": lock_fail or state 10 not read back");
            if (nsettle != 3) err.push_back(std::to_string(nsettle) + " attempts (SETTLE entries), not 3");
            b.disable();
            if (b.out().state() != 0) err.push_back("disable did not reset the sequencer");
            b.enable();
            p.on_ref_fall = [&](Plant& q) { q.u.cfg_idle(); };
            p.run_periods(20);
            p.on_ref_fall = nullptr;
            st = b.read(R_STAT);
            if (b.out().state() != 2 || (st & S_LOCKFAIL)) err.push_back("after disable and enable: state " + std::to_string(b.out().state()) + ", STAT " + hex(st));
            snprintf(info, sizeof info, "FAIL at period %lld (3 attempts of %lld), lock_fail read back", (long long)f_fail, (long long)att);
        } else {
            if (f_fail >= 0 || (st & S_LOCKFAIL)) err.push_back("tries 0 gave up");
            if (nsettle < 10) err.push_back("only " + std::to_string(nsettle) + " attempts in 40 us with tries 0");
            snprintf(info, sizeof info, "tries 0: %d attempts in 40 us, no FAIL", nsettle);
        }
        report(std::string("lock-fail-tries-") + std::to_string(tries), err, info);
    }
}


// ---------------- The review of the issue "A sign-off that fits its time" (repairs 5 and 8) ----------------
// Each test below names the slip it guards against. The slips were planted one at a time in a scratch copy of
// logic/ (not committed; the runs are in the issue's report) and each test failed with its slip and passed
// without it.

// Repair 5: no commit while cfg_err = 1. With a bad configuration both other domains are held in reset, so a
// commit could never be acknowledged (busy stuck at 1: a driver waiting for busy = 0 hangs) and a good word
// would clear cfg_err and start the loop without EN being toggled (docs/registers.md: the configuration is
// changed only with EN = 0). Two bad configurations, each enabled with pll_en = 1: (a) lol_bad = 0 (a tuning
// field), then FRAC 13107 staged and NINT 18 written: the commit must be refused (cerr = 1), NINT and FRAC
// unchanged, busy 0, run 0, cfg_err 1 and state 0 over 500 cycles; (b) the word 20.4 (out of range), then the
// good word 16.4 committed: refused likewise, cfg_err stays 1, m stays clamp(20) = 19 and the state 0 (the
// loop not started). (c), the control: the same steps with a good configuration are taken (busy, then the
// acknowledge, NINT 18, state MANUAL). Guards: `commit` without cfg_err (the review's simulation).
void test_commit_cfg_err(VerilatedContext* ctx) {
    struct T {
        const char* name;
        int bad;            // 0: the control
        uint32_t ld, nint;  // register 5 and the starting NINT
        uint32_t frac_new, nint_new;
    } ts[] = {{"lol-bad-zero", 1, 0x4806, 16, 13107, 18}, {"word-20.4", 1, 0x4846, 20, 26214, 16}, {"control-good", 0, 0x4846, 16, 13107, 18}};
    for (const T& t : ts) {
        std::vector<std::string> err;
        Dut b(ctx);
        b.write(R_LD, t.ld);
        b.write(R_NINT, t.nint);
        b.write(R_FRAC, 26214);
        b.write(R_CTRL, C_MANUAL | C_CANCEL | C_CAL);
        if (b.out().cfg_err() != t.bad) err.push_back("cfg_err " + std::to_string(b.out().cfg_err()) + " before the enable");
        b.enable();
        b.set(I_PLLEN, 1);
        b.cfg_idle(3);
        for (int k = 0; k < 10; ++k) { cycle(b, err, "enabled"); b.cfg_idle(); }
        uint32_t st0 = (uint32_t)b.read(R_STAT);
        if (t.bad && (st0 & S_RUN)) err.push_back("STAT.run = 1 with cfg_err (the loop is held in reset)");
        if (!t.bad && !(st0 & S_RUN)) err.push_back("STAT.run = 0 with a good configuration");
        b.write(R_FRAC, t.frac_new);
        b.write(R_NINT, t.nint_new);
        uint32_t st = (uint32_t)b.read(R_STAT);
        int busy_seen = 0, state_max = 0, m_bad = 0;
        const int clamp = t.nint < 12 ? 12 : (t.nint > 19 ? 19 : (int)t.nint);
        for (int k = 0; k < 500; ++k) {
            Rec z = cycle(b, err, "after the commit");
            b.cfg_idle();
            state_max = std::max(state_max, b.out().state());
            if (t.bad && z.m != clamp) ++m_bad;
            if (k % 50 == 49) busy_seen += !!(b.read(R_STAT) & S_BUSY);
        }
        uint32_t st2 = (uint32_t)b.read(R_STAT);
        int nint_rd = b.read(R_NINT), frac_rd = b.read(R_FRAC);
        if (t.bad) {
            if (!(st & S_CERR)) err.push_back("the commit with cfg_err = 1 raised no cerr");
            if (st & S_BUSY) err.push_back("busy = 1 after the refused commit");
            if (busy_seen) err.push_back("busy read 1 in " + std::to_string(busy_seen) + " of 10 reads over 500 cycles");
            if (nint_rd != (int)t.nint || frac_rd != 26214)
                err.push_back("NINT/FRAC read " + std::to_string(nint_rd) + "/" + std::to_string(frac_rd) + ", changed by a refused commit");
            if (!(st2 & S_CFGERR) || !b.out().cfg_err()) err.push_back("cfg_err cleared by a commit while EN = 1");
            if (state_max != 0) err.push_back("the loop started (state " + std::to_string(state_max) + ") without EN being toggled");
            if (m_bad) err.push_back(std::to_string(m_bad) + " cycles with m != clamp(NINT) = " + std::to_string(clamp));
        } else {
            if (st & S_CERR) err.push_back("the control's commit was refused (cerr)");
            if (!(st & S_BUSY)) err.push_back("the control's commit shows no busy");
            if (st2 & S_BUSY) err.push_back("the control's busy did not fall");
            if (nint_rd != (int)t.nint_new || frac_rd != (int)t.frac_new) err.push_back("the control's commit did not land");
            if (state_max != 1) err.push_back("the control is not in MANUAL (state " + std::to_string(state_max) + ")");
        }
        char info[160];
        snprintf(info, sizeof info, "STAT after the commit 0x%04X, after 500 cycles 0x%04X, NINT %d, state max %d", st, st2, nint_rd, state_max);
        report(std::string("commit-cfg-err-") + t.name, err, info);
    }
}

// A word committed and acknowledged, in manual mode at 16.4 (the plant-free lock-step driver): returns the Dut
// with cfg_clk idle after the acknowledge is back (busy read 0). The commit is NINT 18 with FRAC 13107 staged.
void commit_18_2(Dut& b, std::vector<std::string>& err) {
    setup_manual(b, 16, 26214, 1, 8, 16);
    b.set(I_PLLEN, 1);
    b.cfg_idle(2);
    for (int k = 0; k < 20; ++k) { cycle(b, err, "before the commit"); b.cfg_idle(); }
    b.write(R_FRAC, 13107);
    b.write(R_NINT, 18);
}

// Slip 8b, the acknowledge synchroniser cut to one stage (kc_regs u_ack_sync): busy = wreq != ack_s must fall
// only after two cfg_clk edges have sampled the acknowledge. After a commit, cfg_clk stops while divo and ref
// run 40 cycles (the divider takes the word, the reference domain flips its acknowledge: the word in effect
// is 18.2). Then STAT is read at single cfg_clk edges: each read shows the state before its edge, so with
// two stages the first two reads show busy = 1 (the first edge fills the first flop, the second the second)
// and the third busy = 0; one stage shows 0 at the second read, three at the fourth.
void test_ack_sync_two_stages(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    commit_18_2(b, err);
    for (int k = 0; k < 40; ++k) cycle(b, err, "cfg_clk stopped");
    if (b.word_in_effect() != ((18u << 16) | 13107u)) err.push_back("the divider domain did not take the word 18.2");
    int r[4];
    for (int& x : r) x = !!(b.read(R_STAT) & S_BUSY);
    if (!(r[0] == 1 && r[1] == 1 && r[2] == 0 && r[3] == 0))
        err.push_back("busy at reads 1..4 " + std::to_string(r[0]) + std::to_string(r[1]) + std::to_string(r[2]) + std::to_string(r[3]) +
                      ", want 1100 (two synchroniser stages)");
    char info[120];
    snprintf(info, sizeof info, "busy at the reads after the acknowledge %d%d%d%d", r[0], r[1], r[2], r[3]);
    report("regs-ack-sync-two-stages", err, info);
}

// Slip 8e, wreq not cleared when run_s falls (kc_regs): after an acknowledged commit (wreq = 1, the other
// domains' toggles 1) the loop is stopped, by pll_en = 0 with EN = 1 and by EN = 0. The other domains' toggles
// clear with their reset, so wreq must clear too: busy must read 0 while stopped, and after the restart a new
// commit must be taken at once (a stale wreq would show as a change in flight: refused, cerr). With the slip
// busy reads 1 while stopped and the restart replays the old change.
void test_wreq_cleared_on_stop(VerilatedContext* ctx) {
    for (int by_en : {0, 1}) {
        std::vector<std::string> err;
        Dut b(ctx);
        commit_18_2(b, err);
        int busy_done = 1;
        for (int k = 0; k < 60 && busy_done; ++k) {
            cycle(b, err, "acknowledge");
            b.cfg_idle();
            if (k > 10) busy_done = !!(b.read(R_STAT) & S_BUSY);
        }
        if (busy_done) err.push_back("the acknowledge did not come back");
        if (by_en) b.disable(); else b.set(I_PLLEN, 0);
        for (int k = 0; k < 6; ++k) { cycle(b, err, "stopped"); b.cfg_idle(); }
        uint32_t st = (uint32_t)b.read(R_STAT);
        if (st & S_BUSY) err.push_back("busy = 1 while stopped (wreq not cleared when run_s fell)");
        if (st & S_RUN) err.push_back("run = 1 while stopped");
        if (by_en) b.enable(); else b.set(I_PLLEN, 1);
        b.cfg_idle(2);
        for (int k = 0; k < 2; ++k) { cycle(b, err, "restarted"); b.cfg_idle(); }
        b.write(R_STAT, S_CERR);
        b.write(R_FRAC, 26214);
        b.write(R_NINT, 17);
        uint32_t st2 = (uint32_t)b.read(R_STAT);
        if (st2 & S_CERR) err.push_back("a commit right after the restart was refused (a stale change in flight)");
        if (b.read(R_NINT) != 17) err.push_back("NINT " + std::to_string(b.read(R_NINT)) + " after the commit of 17.4 at the restart");
        char info[120];
        snprintf(info, sizeof info, "STAT while stopped 0x%04X, after the new commit 0x%04X", st, st2);
        report(std::string("regs-wreq-cleared-") + (by_en ? "EN-0" : "pll_en-0"), err, info);
    }
}

// Slip 8d, cfg_err's boundaries: each tuning field's last good value and first bad one (docs/registers.md's
// ranges): bwin_lg 14 good, 15 bad (the review planted the boundary at 14); step0_lg 4 / 5; oslen_lg 1 / 0
// (refused since this issue: kc_gaincal's bias vote lasts 2^(oslen_lg-1) periods); fail_n 1 / 0; lol_bad 1 / 0.
// A good value must also let the loop start (state leaves 0 with EN and pll_en).
void test_cfg_err_bounds(VerilatedContext* ctx) {
    struct F {
        const char* name;
        int addr;
        uint32_t word;
        int want;
    } fs[] = {
        {"bwin_lg-14", R_SEQ, 0x8308u | (14u << 4), 0}, {"bwin_lg-15", R_SEQ, 0x8308u | (15u << 4), 1},
        {"step0_lg-4", R_SEQ2, 12u | (4u << 4) | (4u << 8), 0}, {"step0_lg-5", R_SEQ2, 12u | (5u << 4) | (4u << 8), 1},
        {"oslen_lg-1", R_LD, 0x4046u | (1u << 8), 0}, {"oslen_lg-0", R_LD, 0x4046u, 1},
        {"fail_n-1", R_CAL, (0x72B7u & ~0x0F00u) | (1u << 8), 0}, {"fail_n-0", R_CAL, 0x72B7u & ~0x0F00u, 1},
        {"lol_bad-1", R_LD, 0x4816u, 0}, {"lol_bad-0", R_LD, 0x4806u, 1},
    };
    std::vector<std::string> err;
    std::string seen;
    for (const F& f : fs) {
        Dut b(ctx);
        b.write(f.addr, f.word);
        int ce = b.out().cfg_err(), ce_rd = !!(b.read(R_STAT) & S_CFGERR);
        b.enable();
        b.set(I_PLLEN, 1);
        int st = 0;
        for (int k = 0; k < 6; ++k) {
            cycle(b, err, f.name);
            st = std::max(st, b.out().state());
        }
        if (ce != f.want || ce_rd != f.want) err.push_back(std::string(f.name) + ": cfg_err pin " + std::to_string(ce) + ", STAT " + std::to_string(ce_rd) + ", want " + std::to_string(f.want));
        if ((st != 0) != (f.want == 0)) err.push_back(std::string(f.name) + ": state reached " + std::to_string(st));
        seen += std::string(f.name) + "=" + std::to_string(ce) + " ";
    }
    report("cfg-err-bounds", err, seen);
}

// Slip 8c, a write-one-to-clear beating a new event at the same edge (kc_regs' sticky lol_f: a loss at the edge
// of a clear must win). A loss of lock (a 1% frequency error, as in lol-sticky-and-cleared); cfg_clk stops
// until the loss has been counted in the reference domain, then moves one edge at a time with 10 reference
// periods between edges (so every crossing completes between two edges), each edge a read of STAT. The run is
// deterministic and is replayed three times: (ref) reads only: the edge k at which lol_f is set (its read
// shows it at edge k+1); (same) the W1C written at edge k instead of the read: lol_f must still be 1; (after)
// the W1C at edge k+1: lol_f must be 0 (the clear works once the event is in). A clear that wins at the same
// edge gives 0 in (same).
std::vector<int> lolf_replay(VerilatedContext* ctx, int clear_at, std::vector<std::string>& err) {
    Dut b(ctx);
    Plant p(b);
    p.fband_ghz = table(2.9, 1.06);
    p.u.write(2, C_CANCEL);
    p.pll_en(1);
    p.on_ref_fall = [&](Plant& q) { q.u.cfg_idle(); };
    p.run_until(8e6);
    if (!b.out().lock()) err.push_back("no lock before the disturbance");
    p.ferr = 0.01;
    bool lost = false;
    p.on_ref_fall = [&](Plant& q) {
        if (q.u.out().lol()) lost = true;
        if (q.u.out().state() == 2) q.ferr = 0;
    };
    p.run_periods(400);
    p.on_ref_fall = nullptr;
    if (!lost) err.push_back("no loss of lock");
    std::vector<int> lf;
    for (int e = 0; e < 16; ++e) {
        if (e == clear_at) {
            b.write(R_STAT, S_LOLF);
            lf.push_back(-1);
        } else {
            lf.push_back(!!(b.read(R_STAT) & S_LOLF));
        }
        p.run_periods(10);
    }
    return lf;
}

void test_w1c_same_edge(VerilatedContext* ctx) {
    std::vector<std::string> err;
    std::vector<int> ref = lolf_replay(ctx, -1, err);
    int k = -1;  // the edge that set lol_f: the first read showing it is at edge k + 1
    for (size_t e = 1; e < ref.size(); ++e)
        if (ref[e] && !ref[e - 1]) { k = (int)e - 1; break; }
    std::string trace;
    for (int x : ref) trace += std::to_string(x);
    if (k < 1 || k > 12 || ref[0]) err.push_back("the reference run's lol_f reads " + trace + ": no clean setting edge");
    std::vector<int> same, after;
    if (err.empty()) {
        same = lolf_replay(ctx, k, err);
        after = lolf_replay(ctx, k + 1, err);
        for (int e = 0; e < k; ++e)
            if (same[e] != ref[e] || after[e] != ref[e]) err.push_back("the replays differ from the reference before edge " + std::to_string(k));
        if (same[k + 1] != 1 || same.back() != 1) err.push_back("a W1C at the edge of the loss cleared lol_f (the clear beat the event)");
        if (after[k + 2] != 0 || after.back() != 0) err.push_back("a W1C at the edge after the loss did not clear lol_f");
    }
    std::string ts, ta;
    for (int x : same) ts += x < 0 ? "W" : std::to_string(x);
    for (int x : after) ta += x < 0 ? "W" : std::to_string(x);
    char info[200];
    snprintf(info, sizeof info, "lol_f set at edge %d; reads ref %s, W1C at it %s, W1C after it %s", k, trace.c_str(), ts.c_str(), ta.c_str());
    report("regs-w1c-loses-to-event", err, info);
}

// Slip 8a, the reach test's gate at both ends (kc_gaincal's gate must be 1 only in a reach test at trim 0: at
// trim 31 there is no stronger code, and a gated DAC there would weaken it further). Two runs with the reach
// tests told apart by their length (register 6 = cal_word(2): tracking windows of 256 at most, tests of 512):
// a DAC far too strong (g(0) = 1.10, tests at trim 0) and one far too weak (g(31) = 0.90, tests at 31). In the
// tests' integration, on the divider edges with |E| >= 1/8 (a code of 7 or more, never 0 ungated), the DAC's
// pulse must be dropped (d = 0) on one edge in 53 at trim 0 (within 20%) and on none at trim 31. The test-less
// gate would pass every other check: at trim 31 a test asking up fails whatever the gate.
void test_reach_gate_ends(VerilatedContext* ctx) {
    struct T {
        const char* name;
        double g_end;
        int trim_end;
    } ts[] = {{"trim-0-gated", 1.10, 0}, {"trim-31-not-gated", 0.90, 31}};
    for (const T& t : ts) {
        std::vector<std::string> err;
        Dut b(ctx);
        Plant p(b);
        p.fband_ghz = table(2.9, 1.06);
        p.g16 = t.g_end / (1.0 + p.tstep * (t.trim_end - 16));
        p.offset_v = 1e-3;
        p.noise_v = 0.05e-3;
        long cur_big = 0, cur_drop = 0, big = 0, drop = 0, ntests = 0, run = 0, last_eq = 0;
        p.on_div_rise = [&](Plant&, const Out& o, int64_t e, bool charged) {
            if (charged && o.trim() == t.trim_end && std::llabs(e) >= 8192) {
                ++cur_big;
                cur_drop += o.d() == 0;
            }
        };
        WinLog wl;
        cal_run(p, wl, 30.0, cal_word(2), [&](Plant&, const Out& o) {
            if (!o.eq() && o.lock()) ++run;
            else {
                if (o.eq() && !last_eq && run == 512) { big += cur_big; drop += cur_drop; ++ntests; }
                if (o.eq() && !last_eq) cur_big = cur_drop = 0;
                run = 0;
            }
            last_eq = o.eq();
        });
        const double frac = big ? (double)drop / big : 0;
        if (ntests < 3 || big < 2000) err.push_back("only " + std::to_string(ntests) + " reach tests, " + std::to_string(big) + " edges at trim " + std::to_string(t.trim_end));
        if (t.trim_end == 0 && (frac < 0.8 / 53 || frac > 1.2 / 53)) err.push_back("dropped share at trim 0 " + std::to_string(frac) + ", not 1/53");
        if (t.trim_end == 31 && drop != 0) err.push_back(std::to_string(drop) + " pulses dropped in reach tests at trim 31 (the gate is for trim 0 only)");
        char info[200];
        snprintf(info, sizeof info, "%ld reach tests at trim %d, %ld edges with |E| >= 1/8, %ld dropped (1/%.1f)", ntests, t.trim_end, big, drop,
                 drop ? (double)big / drop : 0.0);
        report(std::string("cal-reach-gate-") + t.name, err, info);
    }
}

// The bias vote's length (kc_gaincal, this issue's repair of item 8): every gain decision subtracts the offset's
// share bias x (M/4) / 2^(oslen_lg-1), so the bias vote must take exactly 2^(oslen_lg-1) evaluations (it took
// one less). A noise-free comparator left with a residual offset far above the gain signal (the plant's offset
// trim LSB 2 mV, the offset 0.9 mV: the kept code leaves 0.9 or -1.1 mV) answers the same way at every
// evaluation, in the bias vote and in every gain window alike, so the vote minus the offset's share is exactly 0
// and no window is decisive: the trim must stay at its start (16) through the search and tracking. With
// oslen_lg = 2 the bias vote has 2 evaluations: one short (1) scales to half the share, a margin of M/8 (16 of
// the dead band's 11 at M = 128): decisive windows, the trim runs to an end. Run at oslen_lg 2 and, as a
// control, at the reset (8), where one evaluation short is 1 in 128.
void test_bias_vote_exact(VerilatedContext* ctx) {
    for (int L : {2, 8}) {
        std::vector<std::string> err;
        Dut b(ctx);
        Plant p(b);
        p.fband_ghz = table(2.9, 1.06);
        p.g16 = 1.0;
        p.noise_v = 0;
        p.os_lsb_v = 2e-3;
        p.offset_v = 0.9e-3;
        p.u.write(R_LD, 0x4046u | ((uint32_t)L << 8));
        WinLog wl;
        int tmin = 16, tmax = 16, state_max = 0;
        cal_run(p, wl, 25.0, 0, [&](Plant&, const Out& o) {
            if (o.lock() && o.state() >= 7) { tmin = std::min(tmin, o.trim()); tmax = std::max(tmax, o.trim()); }
            state_max = std::max(state_max, o.state());
        });
        if (state_max < 8) err.push_back("the calibration did not reach tracking (state max " + std::to_string(state_max) + ")");
        if (wl.w.size() < 8) err.push_back("only " + std::to_string(wl.w.size()) + " gain windows");
        if (tmin != 16 || tmax != 16) err.push_back("the trim moved (" + std::to_string(tmin) + ".." + std::to_string(tmax) + ") on the offset alone");
        char info[160];
        snprintf(info, sizeof info, "oslen_lg %d: %zu gain windows, trim %d..%d, offset code %d", L, wl.w.size(), tmin, tmax, b.out().os_val());
        report("cal-bias-vote-exact-oslen-" + std::to_string(L), err, info);
    }
}

// ---------------- The output enable (the issue "A clock an SoC can plug in"): the pin oe = dout[60] ----------------
// kc_logic's oe: a reference-domain flop, 0 in the domain's reset; in auto (EN's oe_off = oe_on = 0) the sequencer's
// lock of the same period; EN's oe_off = 1 forces 0, oe_on = 1 (oe_off = 0) gives 1 while the domain runs. Each check
// below runs against the plant and looks at the pin after every falling edge of ref (the only edge it changes on, but
// for the domain's asynchronous reset, checked right after the write or the pin that causes it).
constexpr uint32_t EN_ON = 1, EN_OEOFF = 2, EN_OEON = 4;

// Tracks oe against lock at every fall: the falls with oe != lock, oe's first rise, lock's first rise, oe's falls.
struct OeTrack {
    int64_t diff = 0, f_oe = -1, f_lock = -1, oe_falls = 0, lock_falls = 0, f_oe_fall = -1, f_lock_fall = -1;
    int last_oe = 0, last_lock = 0;
    void fall(const Plant& q) {
        Out o = q.u.out();
        if (o.oe() != o.lock()) ++diff;
        if (o.oe() && f_oe < 0) f_oe = q.n_ref_fall;
        if (o.lock() && f_lock < 0) f_lock = q.n_ref_fall;
        if (last_oe && !o.oe()) { ++oe_falls; if (f_oe_fall < 0) f_oe_fall = q.n_ref_fall; }
        if (last_lock && !o.lock()) { ++lock_falls; if (f_lock_fall < 0) f_lock_fall = q.n_ref_fall; }
        last_oe = o.oe();
        last_lock = o.lock();
    }
};

void cold_config(Plant& p, uint32_t en_word) {
    p.u.write(R_NINT, (uint32_t)p.nint);
    p.u.write(R_FRAC, p.frac);
    p.u.write(R_CTRL, C_CANCEL | C_CAL);
    p.u.write(R_EN, en_word);  // EN last (the configuration closed), then pll_en (Plant::pll_en writes no second EN)
}

// Auto, cold start, then a loss of lock: oe is 0 from the enable until lock, rises at the same fall as lock (0 ref
// periods after it; the issue allows a stated number, here 0), equals lock at every fall, falls at the same fall as
// lock at the loss and comes back with the relock.
void test_oe_auto_cold_and_loss(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    Plant p(b);
    p.fband_ghz = table(2.9, 1.06);
    if (b.out().oe()) err.push_back("oe = 1 after power-on");
    cold_config(p, EN_ON);
    if (b.out().oe()) err.push_back("oe = 1 after EN = 1 with pll_en low");
    p.pll_en(1);
    const int64_t f0 = p.n_ref_fall;
    OeTrack tr;
    int oe_before_lock = 0;
    p.on_ref_fall = [&](Plant& q) {
        tr.fall(q);
        if (tr.f_lock < 0 && q.u.out().oe()) oe_before_lock++;
    };
    p.run_until(12e6);
    const int64_t f_oe_up = tr.f_oe, f_lock_up = tr.f_lock;
    if (tr.f_lock < 0) err.push_back("no lock in 12 us");
    if (oe_before_lock) err.push_back("oe = 1 at " + std::to_string(oe_before_lock) + " falls before lock");
    if (tr.f_oe != tr.f_lock) err.push_back("oe rose at fall " + std::to_string(tr.f_oe - f0) + ", lock at " + std::to_string(tr.f_lock - f0) +
                                            " (0 periods apart stated)");
    if (!b.out().oe()) err.push_back("oe = 0 at 12 us while locked");
    // the loss: a 1% frequency error until the sequencer is back in SETTLE
    p.ferr = 0.01;
    int s_seen2 = 0;
    p.on_ref_fall = [&](Plant& q) {
        tr.fall(q);
        if (q.u.out().state() == 2 && !s_seen2) { s_seen2 = 1; q.ferr = 0; }
    };
    p.run_until(p.t + 15e6);
    if (!s_seen2) err.push_back("no loss of lock (the sequencer never went back to SETTLE)");
    if (tr.lock_falls != 1 || tr.oe_falls != 1) err.push_back("lock fell " + std::to_string(tr.lock_falls) + " times, oe " +
                                                              std::to_string(tr.oe_falls) + " times (1 each expected)");
    if (tr.f_oe_fall != tr.f_lock_fall) err.push_back("oe fell at fall " + std::to_string(tr.f_oe_fall) + ", lock at " + std::to_string(tr.f_lock_fall));
    if (tr.diff) err.push_back("oe != lock at " + std::to_string(tr.diff) + " falls");
    if (!b.out().oe() || !b.out().lock()) err.push_back("no oe after the relock");
    char info[200];
    snprintf(info, sizeof info, "lock and oe rose at ref fall %lld and %lld after pll_en; loss: both fell at fall %lld; oe != lock at %lld falls",
             (long long)(f_lock_up - f0), (long long)(f_oe_up - f0), (long long)tr.f_lock_fall, (long long)tr.diff);
    report("oe-auto-cold-start-and-loss", err, info);
}

// Auto, a word change while locked (16.0 -> 18.2): oe falls with lock when the sequencer goes back to SETTLE
// (within 8 ref periods of the NINT write), stays 0 through the band search (the ring at other bands' frequencies)
// and comes back with the relock; oe = lock at every fall.
void test_oe_word_change(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    Plant p(b);
    p.fband_ghz = table(2.9, 1.06);
    p.nint = 16; p.frac = 0;
    cold_config(p, EN_ON);
    p.pll_en(1);
    OeTrack tr;
    p.on_ref_fall = [&](Plant& q) { tr.fall(q); };
    p.run_until(12e6);
    if (!b.out().oe() || !b.out().lock()) err.push_back("not locked with oe before the change");
    b.cfg_idle(2);
    p.track_word = true;
    b.write(R_FRAC, 13107);
    b.write(R_NINT, 18);
    const int64_t fw = p.n_ref_fall;
    int oe_in_search = 0;
    p.on_ref_fall = [&](Plant& q) {
        q.u.cfg_idle();
        tr.fall(q);
        const int s = q.u.out().state();
        if ((s == 2 || s == 3 || s == 4) && q.u.out().oe()) oe_in_search++;
    };
    p.run_until(p.t + 20e6);
    if (tr.oe_falls != 1) err.push_back("oe fell " + std::to_string(tr.oe_falls) + " times at the change (1 expected)");
    else if (tr.f_oe_fall - fw > 8) err.push_back("oe fell " + std::to_string(tr.f_oe_fall - fw) + " periods after the write (more than 8)");
    if (oe_in_search) err.push_back("oe = 1 at " + std::to_string(oe_in_search) + " falls in SETTLE, SEARCH or CLOSE");
    if (tr.diff) err.push_back("oe != lock at " + std::to_string(tr.diff) + " falls");
    if (!b.out().oe() || !b.out().lock()) err.push_back("no oe after the relock at 18.2");
    if (p.nint != 18) err.push_back("the word did not change");
    report("oe-auto-word-change", err, "oe fell " + std::to_string(tr.f_oe_fall - fw) + " ref periods after the NINT write, back with the relock");
}

// Disable and its siblings: with oe = 1 (locked, auto; and forced on), EN = 0, pll_en = 0 and rst_n = 0 each put oe to
// 0 at once (the domain's asynchronous reset: no ref edge between the write or the pin and the check).
void test_oe_disable(VerilatedContext* ctx) {
    std::vector<std::string> err;
    const char* how[] = {"EN=0", "pll_en=0", "rst_n=0"};
    for (int forced = 0; forced < 2; ++forced)
        for (int k = 0; k < 3; ++k) {
            Dut b(ctx);
            Plant p(b);
            p.fband_ghz = table(2.9, 1.06);
            cold_config(p, forced ? (EN_ON | EN_OEON) : EN_ON);
            p.pll_en(1);
            p.run_until(12e6);
            const std::string w = std::string(how[k]) + (forced ? " (oe_on)" : " (auto)");
            if (!b.out().oe()) { err.push_back(w + ": oe = 0 before the disable"); continue; }
            if (k == 0) b.write(R_EN, forced ? EN_OEON : 0);
            else if (k == 1) b.set(I_PLLEN, 0);
            else b.set(I_RSTN, 0);
            if (b.out().oe()) err.push_back(w + ": oe still 1 right after it");
            p.on_ref_fall = [&](Plant& q) { if (q.u.out().oe()) err.push_back(w + ": oe = 1 at a fall after it"); };
            p.run_periods(50);
            p.on_ref_fall = nullptr;
        }
    report("oe-disable-clears-at-once", err, "EN = 0, pll_en = 0 and rst_n = 0, in auto and with oe_on: oe 0 before any ref edge, for 50 periods");
}

// Forced off while locked: EN = 0x0003 puts oe to 0 within 5 ref falls (the synchroniser, the agreement of two
// samples: the fourth fall, the fifth when the write races one) while lock stays 1; EN = 0x0001 (auto) gives it back
// within 5; EN = 0x0007 (both) is off again (oe_off wins). EN's read-back follows each write.
void test_oe_forced_off(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    Plant p(b);
    p.fband_ghz = table(2.9, 1.06);
    cold_config(p, EN_ON);
    p.pll_en(1);
    p.run_until(12e6);
    if (!b.out().oe() || !b.out().lock()) err.push_back("not locked with oe");
    struct St { uint32_t en; int want; } st[] = {{EN_ON | EN_OEOFF, 0}, {EN_ON, 1}, {EN_ON | EN_OEOFF | EN_OEON, 0}, {EN_ON | EN_OEON, 1}};
    std::string info;
    for (const St& s : st) {
        b.write(R_EN, s.en);
        if ((uint32_t)b.read(R_EN) != s.en) err.push_back("EN reads " + hex(b.read(R_EN)) + " after writing " + hex(s.en));
        int64_t f_at = -1, falls = 0, lock_lost = 0, wrong_after = 0;
        p.on_ref_fall = [&](Plant& q) {
            ++falls;
            Out o = q.u.out();
            if (!o.lock()) lock_lost++;
            if (f_at < 0 && o.oe() == s.want) f_at = falls;
            else if (f_at >= 0 && o.oe() != s.want) wrong_after++;
        };
        p.run_periods(40);
        p.on_ref_fall = nullptr;
        if (f_at < 0 || f_at > 5) err.push_back("EN " + hex(s.en) + ": oe = " + std::to_string(s.want) + " at fall " + std::to_string(f_at) + " (within 5)");
        if (f_at >= 0 && f_at < 4) err.push_back("EN " + hex(s.en) + ": oe moved at fall " + std::to_string(f_at) + ", before the crossing's 4");
        if (wrong_after) err.push_back("EN " + hex(s.en) + ": oe left " + std::to_string(s.want) + " afterwards");
        if (lock_lost) err.push_back("EN " + hex(s.en) + ": lock lost");
        info += hex(s.en) + " -> oe " + std::to_string(s.want) + " at fall " + std::to_string(f_at) + "; ";
    }
    report("oe-forced-off-while-locked", err, info);
}

// Forced on: EN = 0x0005, ref running for 6 periods, then pll_en: oe = 1 from the first fall after the domain leaves
// reset (the third after pll_en, its synchroniser's two and one; the mode crossed while the domain was in reset), at every fall through SETTLE, SEARCH and CLOSE (before lock); and with a
// loop that never closes (allow_close = false) through repeated searches for 20 us. Then auto (0x0001) while locked:
// oe stays 1 (lock = 1). With a bad configuration (cfg_err: lol_bad = 0), oe_on gives 0 (the domain in reset).
void test_oe_forced_on(VerilatedContext* ctx) {
    std::vector<std::string> err;
    std::string info;
    for (int close = 1; close >= 0; --close) {
        Dut b(ctx);
        Plant p(b);
        p.fband_ghz = table(2.9, 1.06);
        p.allow_close = close;
        cold_config(p, EN_ON | EN_OEON);
        p.run_periods(6);  // ref runs before pll_en (rst_n's status-side synchroniser, the mode's crossing)
        if (b.out().oe()) err.push_back("oe = 1 with pll_en low");
        p.pll_en(1);
        int64_t falls = 0, f_first = -1, zero_after = 0, states = 0, f_lock = -1;
        p.on_ref_fall = [&](Plant& q) {
            ++falls;
            Out o = q.u.out();
            if (o.state() != 0) states |= 1 << o.state();
            if (o.lock() && f_lock < 0) f_lock = falls;
            if (o.oe() && f_first < 0) f_first = falls;
            else if (f_first >= 0 && !o.oe()) zero_after++;
        };
        p.run_until(close ? 12e6 : 20e6);
        p.on_ref_fall = nullptr;
        const std::string w = close ? "locking" : "never closed";
        if (f_first != 3) err.push_back(w + ": oe's first 1 at fall " + std::to_string(f_first) + " after pll_en, not 3");
        if (zero_after) err.push_back(w + ": oe = 0 at " + std::to_string(zero_after) + " falls after its first 1");
        if ((states & 0x1C) != 0x1C) err.push_back(w + ": SETTLE, SEARCH and CLOSE not all seen");
        if (close && f_lock < 0) err.push_back("no lock");
        if (!close && f_lock >= 0) err.push_back("locked with the loop open");
        if (close) {
            b.write(R_EN, EN_ON);
            p.on_ref_fall = [&](Plant& q) { if (!q.u.out().oe()) zero_after++; };
            p.run_periods(20);
            p.on_ref_fall = nullptr;
            if (zero_after) err.push_back("oe_on -> auto while locked: oe dropped at " + std::to_string(zero_after) + " falls");
        }
        info += w + ": oe from fall " + std::to_string(f_first) + (close ? ", lock at fall " + std::to_string(f_lock) : "") + "; ";
    }
    {
        Dut b(ctx);
        Plant p(b);
        p.fband_ghz = table(2.9, 1.06);
        b.write(R_LD, 0x4806);  // lol_bad = 0: cfg_err
        cold_config(p, EN_ON | EN_OEON);
        p.pll_en(1);
        int ones = 0;
        p.on_ref_fall = [&](Plant& q) { ones += q.u.out().oe(); };
        p.run_periods(200);
        if (!b.out().cfg_err()) err.push_back("cfg_err not set by lol_bad = 0");
        if (ones) err.push_back("oe_on with cfg_err: oe = 1 at " + std::to_string(ones) + " falls");
    }
    report("oe-forced-on-before-lock", err, info + "cfg_err: oe 0");
}

// The crossing: 11 -> 00 while unlocked must never show oe = 1. (a) 0x0007 -> 0x0001 at one cfg_clk edge, the write
// placed after a ref fall and at 1/4, 1/2, 3/4 of the period; (b) the race's effect on the synchronised pair,
// reproduced exactly: 10 present at one sampling fall only (EN 0x0005 written after fall k, 0x0001 after fall k+1: the
// synchronisers' first stage takes 10 at fall k+1 and 00 at fall k+2, as a bit that resolved a period late would
// give), which a crossing without the agreement filter passes as oe = 1 for one period; (c) the control: 10 held for
// 3 periods gives oe = 1 (the test can see a 1). The loop never closes (allow_close = false): unlocked throughout.
void test_oe_crossing_11_00(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    Plant p(b);
    p.fband_ghz = table(2.9, 1.06);
    p.allow_close = false;
    cold_config(p, EN_ON | EN_OEOFF | EN_OEON);
    p.pll_en(1);
    int ones = 0;
    p.on_ref_fall = [&](Plant& q) { ones += q.u.out().oe(); };
    p.run_periods(300);
    auto step = [&](double frac_of_period) { p.run_until(p.tref_f + 4000.0 * frac_of_period); };  // after the next fall
    int n_a = 0, n_b = 0;
    for (double ph : {0.01, 0.25, 0.5, 0.75}) {
        step(ph);
        b.write(R_EN, EN_ON | EN_OEOFF | EN_OEON);
        p.run_periods(10);
        b.write(R_EN, EN_ON);
        p.run_periods(10);
        ++n_a;
    }
    if (ones) err.push_back("(a) 11 -> 00 at one edge: oe = 1 at " + std::to_string(ones) + " falls while unlocked");
    ones = 0;
    for (int rep = 0; rep < 4; ++rep) {
        b.write(R_EN, EN_ON | EN_OEOFF | EN_OEON);
        p.run_periods(10);
        // right after a fall (the hook's place): 10, then after the next fall 00
        int k = 0;
        p.on_ref_fall = [&](Plant& q) {
            ones += q.u.out().oe();
            if (k == 0) q.u.write(R_EN, EN_ON | EN_OEON);
            else if (k == 1) q.u.write(R_EN, EN_ON);
            ++k;
        };
        p.run_periods(2);
        p.on_ref_fall = [&](Plant& q) { ones += q.u.out().oe(); };
        p.run_periods(10);
        ++n_b;
    }
    if (ones) err.push_back("(b) 10 for one sample between 11 and 00: oe = 1 at " + std::to_string(ones) + " falls while unlocked");
    ones = 0;
    b.write(R_EN, EN_ON | EN_OEOFF | EN_OEON);
    p.run_periods(10);
    b.write(R_EN, EN_ON | EN_OEON);
    p.run_periods(3);
    b.write(R_EN, EN_ON);
    p.run_periods(10);
    p.on_ref_fall = nullptr;
    if (ones < 1) err.push_back("(c) control: 10 held for 3 periods never gave oe = 1 (the check cannot see a 1)");
    if (b.out().lock()) err.push_back("locked: the checks need the loop unlocked");
    report("oe-crossing-11-00-unlocked", err, std::to_string(n_a) + " writes 11 -> 00 and " + std::to_string(n_b) +
           " single-sample 10s: oe 0 throughout; control 10 for 3 periods: oe 1 at " + std::to_string(ones) + " falls");
}

// MANUAL (the transistor loop bench's mode), auto: oe = the lock detector's flag as kc_seq gives it, at every fall,
// through a lock and a loss (a 1% frequency error).
void test_oe_manual(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    Plant p(b);
    setup_manual(b, 16, 26214, 1, 8, 16);
    p.pll_en(1);
    OeTrack tr;
    p.on_ref_fall = [&](Plant& q) { tr.fall(q); };
    p.run_periods(1000);
    if (!b.out().lock() || !b.out().oe()) err.push_back("no lock with oe in MANUAL");
    p.ferr = 0.01;
    p.run_periods(300);
    p.ferr = 0;
    p.run_periods(50);
    if (b.out().oe()) err.push_back("oe still 1 after the loss in MANUAL");
    if (tr.oe_falls < 1) err.push_back("oe never fell");
    if (tr.diff) err.push_back("oe != lock at " + std::to_string(tr.diff) + " falls in MANUAL");
    if (b.out().state() != 1) err.push_back("not MANUAL");
    report("oe-manual-follows-lock", err, "lock at fall " + std::to_string(tr.f_lock) + ", oe at " + std::to_string(tr.f_oe) +
           ", oe fell " + std::to_string(tr.oe_falls) + " times");
}

// EN's read-back with the new bits: reset 0; each of 0x0002, 0x0004, 0x0006, 0x0007 reads back; 0xFFFF reads 0x0007
// (bits 15:3 read 0); written while running (EN = 1, pll_en = 1): taken with no werr; the ID is 0x4B1B.
void test_en_oe_readback(VerilatedContext* ctx) {
    std::vector<std::string> err;
    Dut b(ctx);
    if (b.read(R_EN) != 0) err.push_back("EN after reset " + hex(b.read(R_EN)));
    for (uint32_t v : {0x0002u, 0x0004u, 0x0006u, 0x0007u, 0x0003u, 0x0005u, 0x0000u}) {
        b.write(R_EN, v);
        if ((uint32_t)b.read(R_EN) != v) err.push_back("EN written " + hex(v) + " reads " + hex(b.read(R_EN)));
    }
    b.write(R_EN, 0xFFFF);
    if (b.read(R_EN) != 0x0007) err.push_back("EN written 0xFFFF reads " + hex(b.read(R_EN)) + ", not 0x0007");
    b.write(R_EN, 0);
    b.write(R_EN, 1);
    b.set(I_PLLEN, 1);
    b.cfg_idle(3);
    for (uint32_t v : {0x0003u, 0x0005u, 0x0007u, 0x0001u}) {
        b.write(R_EN, v);
        if ((uint32_t)b.read(R_EN) != v) err.push_back("running: EN written " + hex(v) + " reads " + hex(b.read(R_EN)));
    }
    if (b.read(R_STAT) & S_WERR) err.push_back("a write of EN's oe bits while running raised werr");
    if ((uint32_t)b.read(R_ID) != 0x4B1Bu) err.push_back("ID " + hex(b.read(R_ID)) + ", not 0x4B1B");
    report("regs-en-oe-readback", err, "EN's bits 0..2 read back (reset 0, 15:3 read 0), written while running; ID 0x4B1B");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        fprintf(stderr, "usage: %s CASES_FILE [MSEQ_OUT]\n", argv[0]);
        return 2;
    }
    auto ctx = std::make_unique<VerilatedContext>();
    std::string dir = argv[0];
    dir = dir.find('/') == std::string::npos ? "." : dir.substr(0, dir.rfind('/'));
    std::vector<Case> cases;
    try {
        cases = read_cases(argv[1]);
    } catch (const std::exception& e) {
        printf("test read-cases: %s: FAIL\n", e.what());
        g_failed++;
    }
    if (cases.empty() && g_failed == 0) {
        printf("test read-cases: no cases read from %s: FAIL\n", argv[1]);
        g_failed++;
    }
    std::vector<Rec> garble_src;
    Case garble_case{};
    modulator_cases(ctx.get(), cases, argc > 2 ? argv[2] : nullptr, garble_src, garble_case);
    test_checker_garbled(garble_src, garble_case);
    test_read_cases_garbled(dir);
    test_regs(ctx.get());
    test_cfg_err(ctx.get());
    test_word_change(ctx.get());
    test_lockdet(ctx.get());
    test_lockdet_count(ctx.get());
    test_band_search(ctx.get());
    test_cold_start_and_cal(ctx.get());
    test_cal_off(ctx.get());
    test_manual_loss(ctx.get());
    test_overrides(ctx.get());
    test_loss_of_lock(ctx.get());
    test_seq_word_change(ctx.get());
    test_cal_noise(ctx.get());
    test_calfail_timing(ctx.get());
    test_calfail_in_a_row(ctx.get());
    test_reach_margin(ctx.get());
    test_nosig(ctx.get());
    test_cal_deadband(ctx.get());
    test_reg_readback(ctx.get());
    test_sq_modulator(ctx.get());
    test_enable_ordered(ctx.get());
    test_refused_commit_flag(ctx.get());
    test_status_readback(ctx.get());
    test_lol_sticky_clear(ctx.get());
    test_lock_fail(ctx.get());
    test_commit_cfg_err(ctx.get());
    test_ack_sync_two_stages(ctx.get());
    test_wreq_cleared_on_stop(ctx.get());
    test_cfg_err_bounds(ctx.get());
    test_w1c_same_edge(ctx.get());
    test_reach_gate_ends(ctx.get());
    test_bias_vote_exact(ctx.get());
    test_en_oe_readback(ctx.get());
    test_oe_auto_cold_and_loss(ctx.get());
    test_oe_word_change(ctx.get());
    test_oe_disable(ctx.get());
    test_oe_forced_off(ctx.get());
    test_oe_forced_on(ctx.get());
    test_oe_crossing_11_00(ctx.get());
    test_oe_manual(ctx.get());
    printf("%d passed, %d failed\n", g_passed, g_failed);
    return g_failed ? 1 : 0;
}
