// model/kcsim.cpp: build/kcsim, the command line of the model (model/README.md).
//   build/kcsim [--fit F] --fcw 16.4 --dac-mismatch 0.05 --cal on|off [--cancel on|off] [--modulator mash|sq]
//               [--lowspur on|off] [--time-us T]
//               [--seed N] [--cmp-offset-mv X] [--cmp-noise-mv X] [--v-start V] [--reg A=V]... [--series F.csv]
//               [--kick-us T --kick-mv X] (every filter node steps by X mV at T us after pll_en: loss of lock)
//               [--word-at-us T --word X] (at T us after pll_en, 0 < T < --time-us, the model writes FRAC then NINT
//               of the word X, 12.8..19.2, while pll_en = 1: a word change while running; both or neither; not with
//               --step or --noise; adds word_change_us, word_new, relock_us, relock_lock_us, band_before_change,
//               band_after_change, word_in_effect_nint, word_in_effect_frac to the figures)
//               [--oe auto|on|off] [--readback] [--late-write A=V]... [--write-at-us T:A=V]... (the register block: docs/registers.md;
//               model/README.md "The register block's checks"; adds rb_bad, st_bad, lol_flag, werr, cerr, lock_fail,
//               lock_fail_us, rd_* to the figures)
//   build/kcsim --fit F --step --fcw 16.39999 --band B --trim 16 --cycles N [--step-ps 20] [--dva-mv X]
//               [--v0 V] --series out.csv
//   noise (model/noise_run.h, model/README.md "Noise and jitter (estimates)"): add --noise to a cold start
//               [--pn-csv F.csv] [--noise-keys F] [--power-mw X] [--noise-periods N]: two more runs (cancellation
//               on and off), the jitter, cancellation and spur figures, the phase noise by source in F.csv
//   build/kcsim --fit F --fcw 16.4 --grid-seeds 1-20 --grid-mismatch -0.1,-0.05,0,0.05,0.1 [--time-us 40]
//               [--grid-csv F.csv] [--jobs N]: the start-up grid (model/grid.h): one cold start a seed and mismatch
//               (mismatch outer, seed inner), the worst lock time and calibration error over it; --jobs N runs
//               them in N child processes (model/forkpool.h), the figures and csv the serial run's
//   build/kcsim --help (or -h): the flags, one line each, on stdout; exit 0
// Figures on stdout as "name = number"; errors on stderr, exit 2, no figures; a run whose logic raised
// cfg_err: a message naming it on stderr, exit 3, no figures.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <algorithm>

#include <iostream>
#include <sstream>

#include "fit.h"
#include "forkpool.h"
#include "grid.h"
#include "loop.h"
#include "noise_run.h"
#include "openloop.h"

namespace {

[[noreturn]] void die(const std::string& msg, int status = 2) {
    std::fprintf(stderr, "kcsim: %s\n", msg.c_str());
    std::exit(status);
}

// --help: every flag the parser below takes, with its meaning (keep the two in step; model/README.md lists
// the same).
const char* const kHelp[][2] = {
    {"--fit F", "the fit file of one corner (default build/model/fit.txt)"},
    {"--fcw X", "the word N, 12.8..19.2 (required); the model writes FRAC and NINT from it"},
    {"--dac-mismatch X", "the DAC's preset gain mismatch, a fraction in (-1, 1) (default 0)"},
    {"--cal on|off", "the gain calibration after lock (register 2 bit 1; default on)"},
    {"--cancel on|off", "the DAC's cancellation of the modulator's error (register 2 bit 0; default on)"},
    {"--modulator mash|sq", "the modulator: the MASH 1-1 or the segmented quantizer (register 2 bit 6; default mash)"},
    {"--lowspur on|off", "the low-spur configuration: the pump's dn held on for the DAC's en (register 2 bit 7; default off)"},
    {"--time-us T", "the run's length after pll_en, in (0, 10000] us (default 40)"},
    {"--seed N", "the seed of the comparator's noise (default 1)"},
    {"--cmp-offset-mv X", "the comparator's offset in mV in place of the fit's cmp_offset_mv"},
    {"--cmp-noise-mv X", "the comparator's rms noise in mV in place of the fit's cmp_noise_mv (>= 0)"},
    {"--v-start V", "every filter node's voltage at the cold start (default 0 V)"},
    {"--reg A=V", "a register write (address 0..7, value 0..65535) after the model's own, in order; repeatable; "
                  "FRAC (0) and NINT (1) must agree with --fcw"},
    {"--series F.csv", "the run's per-period series to F.csv"},
    {"--kick-us T", "the time after pll_en at which every filter node steps by --kick-mv"},
    {"--kick-mv X", "the step of every filter node in mV at --kick-us (loss of lock)"},
    {"--cmp-drift-us T", "the comparator's offset moves by --cmp-drift-mv at T us after pll_en, in (0, --time-us) (both or neither)"},
    {"--cmp-drift-mv X", "the move of the comparator's offset in mV at --cmp-drift-us (a drift of the trimmed offset)"},
    {"--word-at-us T", "a word change while running: the time after pll_en, in (0, --time-us), of the write (needs --word)"},
    {"--word X", "the new word, 12.8..19.2, written as FRAC then NINT at --word-at-us (needs --word-at-us; not with --step "
                 "or --noise); adds relock_us and relock_lock_us to the figures"},
    {"--oe auto|on|off", "register EN's output enable bits written with the enable (cold start): auto (EN = 1, the "
                         "default: oe = lock), on (EN = 5, oe_on) or off (EN = 3, oe_off); figures oe_us, oe_falls, "
                         "oe_lock_diff, oe"},
    {"--readback", "the register block's checks: cfg_clk at 50 MHz from pll_en, every register and the status read "
                   "back 100 ns before the end (figures rb_bad, st_bad, lol_flag, werr, cerr, lock_fail, rd_*)"},
    {"--late-write A=V", "a write (address 0..15) on the cfg_clk edge after the enable, one an edge, in order; "
                         "repeatable; the block must refuse it; implies --readback"},
    {"--write-at-us T:A=V", "a write (address 0..15) at T us after pll_en, 0 < T < --time-us - 0.2, while running; "
                            "repeatable; implies --readback"},
    {"--step", "step mode, the transistor loop bench's start (needs --band)"},
    {"--band B", "step mode: the band, 0..15"},
    {"--trim T", "step mode: the trim, 0..31 (default 16)"},
    {"--cycles N", "step mode: reference cycles to run, 4..100000 (default 40)"},
    {"--step-ps X", "step mode: the phase step at R3 in ps (default 20)"},
    {"--dva-mv X", "step mode: half a starts X mV below V0 (default: the loop bench's formula)"},
    {"--v0 V", "step mode: V0 in place of the fit's vc for the word in the band"},
    {"--quiet", "no progress lines on stderr"},
    {"--noise", "the noise estimate: two more cold starts (cancellation on and off) and the noise figures"},
    {"--pn-csv F.csv", "the phase noise by source to F.csv (implies --noise)"},
    {"--noise-keys F", "a file of noise keys merged over the fit's (implies --noise)"},
    {"--ring-noise-db X", "the ring's phase noise (1/f^2 and 1/f^3 parts) raised by X dB in the noise estimate (default 0)"},
    {"--power-mw X", "the power for the noise figure of merit (0: no FoM)"},
    {"--noise-periods N", "periods after lock used by the noise estimate, 32768..4194304"},
    {"--spur-set F", "fractional spurs as lines over the word list F (model/openloop.h): a cold start a word, mode and "
                     "cancellation, then the logic on open loop; a spur_case line a case and the worst (frac_spur_dbc ...)"},
    {"--spur-periods N", "open-loop periods a record, 65536..16777216 (default 2097152)"},
    {"--spur-segment N", "Welch segment of the spur spectra, a power of two 4096..4194304 (default 1048576)"},
    {"--spur-pump L", "pump cases, a comma list of nominal, 3sigma (default nominal)"},
    {"--spur-3sigma-ps X", "the 3sigma case: the static phase offset's shift in ps that its up/down mismatch makes"},
    {"--spur-modes L", "modes of the set, a comma list of mash (MASH 1-1, plain), sq (the quantizer in the low-spur "
                       "configuration, as the register map sets it), lin (MASH 1-1 in ls), sq-plain (default mash)"},
    {"--spur-ls-start M", "a development aid: plain runs the ls modes' cold starts with ls = 0 and the record in ls "
                          "(default ls: the cold start in ls); never the sign-off's figure"},
    {"--spur-cancel L", "cancellation of the set, a comma list of on, off (default on)"},
    {"--spur-part I/N", "only the words with index % N = I (0 <= I < N); prints the cases, not the worst"},
    {"--spur-csv F.csv", "each case's spectrum (L in dBc/Hz on log cells), lines and bound to F.csv"},
    {"--spur-merge L", "the worst over the spur_case lines of the files in the comma list L (no run)"},
    {"--spur-long L", "with --spur-merge or --spur-select: the spur_case lines of long records (files, a comma list), "
                      "each replacing the short case of its word, mode, cancellation and pump"},
    {"--spur-select F", "the words of list F to run long next (benches/spurs/run.sh): those within --spur-margin-db of "
                        "the worst of a group, over --spur-short's cases and --spur-long's (no run; one --spur-modes)"},
    {"--spur-short L", "with --spur-select: the spur_case lines of the short records (files, a comma list)"},
    {"--spur-margin-db X", "with --spur-select: the margin below the worst, dB > 0 (default 1)"},
    {"--grid-seeds A-B", "the start-up grid: cold starts at seeds A..B (with --grid-mismatch)"},
    {"--grid-mismatch L", "the start-up grid: DAC mismatches, a comma list of fractions in (-1, 1)"},
    {"--grid-csv F.csv", "the start-up grid: one line a run to F.csv"},
    {"--jobs N", "the start-up grid: its runs in N child processes, 1..64 (default 1); the same figures and csv"},
    {"-h, --help", "this list; exit 0"},
};

void help() {
    std::printf("build/kcsim: the model of kiloclock-fracn's loop around the Verilated logic (model/README.md)\n"
                "usage: build/kcsim [--fit F] --fcw X [flags]; figures on stdout as 'name = number'\n"
                "exit status: 0 figures printed; 2 an error (no figures); 3 the logic raised cfg_err (no figures)\n");
    for (const auto& h : kHelp) std::printf("  %-20s %s\n", h[0], h[1]);
}

double number(const std::string& flag, const char* s) {
    char* end = nullptr;
    double v = std::strtod(s, &end);
    if (end == s || *end != '\0' || !std::isfinite(v)) die("flag " + flag + ": '" + s + "' is not a number");
    return v;
}

long integer(const std::string& flag, const char* s) {
    char* end = nullptr;
    long v = std::strtol(s, &end, 0);
    if (end == s || *end != '\0') die("flag " + flag + ": '" + s + "' is not an integer");
    return v;
}

bool onoff(const std::string& flag, const char* s) {
    if (!std::strcmp(s, "on")) return true;
    if (!std::strcmp(s, "off")) return false;
    die("flag " + flag + ": expected on or off, got '" + std::string(s) + "'");
}

}  // namespace

int main(int argc, char** argv) {
    std::string fit_path = "build/model/fit.txt", series;
    kc::RunConfig cfg;
    cfg.progress = true;
    bool fcw_given = false;
    std::string fcw_text, cmp_noise_text;  // as given, for messages
    bool word_at_given = false, word_given = false;
    std::string word_text;
    bool noise = false;  // the noise estimate (noise_run.h)
    std::string pn_csv;
    kc::noise::NoiseRunConfig ncfg;
    std::string grid_seeds, grid_mm, grid_csv;  // the start-up grid (grid.h)
    kc::spur::SetConfig spur;                   // fractional spurs as lines (openloop.h)
    std::string spur_set, spur_merge;
    std::string spur_select, spur_short, spur_long;  // the sign-off's set (--spur-select, --spur-long)
    double spur_margin_db = 1.0;
    bool spur_margin_given = false, spur_modes_given = false;
    bool spur_flag = false;
    int grid_jobs = 1;                          // its child processes (--jobs, forkpool.h)
    bool jobs_given = false;
    bool mm_given = false, seed_given = false;
    bool drift_us_given = false, drift_mv_given = false;  // the comparator's offset drift (both or neither)
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        auto val = [&]() -> const char* {
            if (i + 1 >= argc) die("flag " + a + " needs a value");
            return argv[++i];
        };
        if (a == "--help" || a == "-h") { help(); return 0; }
        else if (a == "--fit") fit_path = val();
        else if (a == "--fcw") { fcw_text = val(); cfg.fcw = number(a, fcw_text.c_str()); fcw_given = true; }
        else if (a == "--dac-mismatch") { cfg.dac_mismatch = number(a, val()); mm_given = true; }
        else if (a == "--cal") cfg.cal = onoff(a, val());
        else if (a == "--cancel") cfg.cancel = onoff(a, val());
        else if (a == "--modulator") {
            const std::string m = val();
            if (m == "mash") cfg.sq = false;
            else if (m == "sq") cfg.sq = true;
            else die("--modulator takes mash or sq, not '" + m + "'");
        }
        else if (a == "--lowspur") cfg.ls = onoff(a, val());
        else if (a == "--time-us") cfg.time_us = number(a, val());
        else if (a == "--seed") { cfg.seed = static_cast<uint64_t>(integer(a, val())); seed_given = true; }
        else if (a == "--grid-seeds") grid_seeds = val();
        else if (a == "--grid-mismatch") grid_mm = val();
        else if (a == "--grid-csv") grid_csv = val();
        else if (a == "--jobs") {
            const long j = integer(a, val());
            if (j < 1 || j > 64) die("--jobs must be 1..64");
            grid_jobs = static_cast<int>(j);
            jobs_given = true;
        }
        else if (a == "--cmp-offset-mv") { cfg.cmp_offset_mv = number(a, val()); cfg.cmp_offset_given = true; }
        else if (a == "--cmp-noise-mv") {
            cmp_noise_text = val();
            cfg.cmp_noise_mv = number(a, cmp_noise_text.c_str());
            cfg.cmp_noise_given = true;
        }
        else if (a == "--v-start") cfg.v_start = number(a, val());
        else if (a == "--reg") {
            std::string w = val();
            size_t eq = w.find('=');
            if (eq == std::string::npos) die("flag --reg: expected ADDR=VALUE, got '" + w + "'");
            long ad = integer(a, w.substr(0, eq).c_str()), v = integer(a, w.substr(eq + 1).c_str());
            if (ad < 0 || ad > 7 || v < 0 || v > 65535) die("flag --reg: address 0..7, value 0..65535: '" + w + "'");
            cfg.regs.emplace_back(static_cast<int>(ad), static_cast<int>(v));
        }
        else if (a == "--readback") cfg.readback = true;
        else if (a == "--oe") {
            const std::string m = val();
            if (m == "auto") cfg.oe_mode = 0;
            else if (m == "on") cfg.oe_mode = 1;
            else if (m == "off") cfg.oe_mode = 2;
            else die("flag --oe: auto, on or off, not '" + m + "'");
        }
        else if (a == "--late-write" || a == "--write-at-us") {
            std::string w = val();
            double t = 0;
            if (a == "--write-at-us") {
                size_t c = w.find(':');
                if (c == std::string::npos) die("flag --write-at-us: expected T:ADDR=VALUE, got '" + w + "'");
                t = number(a, w.substr(0, c).c_str());
                w = w.substr(c + 1);
            }
            size_t eq = w.find('=');
            if (eq == std::string::npos) die("flag " + a + ": expected ADDR=VALUE, got '" + w + "'");
            long ad = integer(a, w.substr(0, eq).c_str()), v = integer(a, w.substr(eq + 1).c_str());
            if (ad < 0 || ad > 15 || v < 0 || v > 65535) die("flag " + a + ": address 0..15, value 0..65535: '" + w + "'");
            if (a == "--late-write") cfg.late_writes.emplace_back(static_cast<int>(ad), static_cast<int>(v));
            else cfg.writes_at.push_back({t, static_cast<int>(ad), static_cast<int>(v)});
            cfg.readback = true;
        }
        else if (a == "--series") series = val();
        else if (a == "--kick-us") cfg.kick_us = number(a, val());
        else if (a == "--kick-mv") cfg.kick_v = number(a, val()) * 1e-3;
        else if (a == "--cmp-drift-us") { cfg.cmp_drift_us = number(a, val()); drift_us_given = true; }
        else if (a == "--cmp-drift-mv") { cfg.cmp_drift_mv = number(a, val()); drift_mv_given = true; }
        else if (a == "--ring-noise-db") ncfg.ring_noise_db = number(a, val());
        else if (a == "--word-at-us") { cfg.word_at_us = number(a, val()); word_at_given = true; }
        else if (a == "--word") { word_text = val(); cfg.word_fcw = number(a, word_text.c_str()); word_given = true; }
        else if (a == "--step") cfg.step = true;
        else if (a == "--band") cfg.band = static_cast<int>(integer(a, val()));
        else if (a == "--trim") cfg.trim = static_cast<int>(integer(a, val()));
        else if (a == "--cycles") cfg.cycles = static_cast<int>(integer(a, val()));
        else if (a == "--step-ps") cfg.step_ps = number(a, val());
        else if (a == "--dva-mv") { cfg.dva_v = number(a, val()) * 1e-3; cfg.dva_given = true; }
        else if (a == "--v0") { cfg.v0_v = number(a, val()); cfg.v0_given = true; }
        else if (a == "--quiet") cfg.progress = false;
        else if (a == "--noise") noise = true;
        else if (a == "--pn-csv") { pn_csv = val(); noise = true; }
        else if (a == "--noise-keys") { ncfg.noise_keys = val(); noise = true; }
        else if (a == "--power-mw") ncfg.power_mw = number(a, val());
        else if (a == "--noise-periods") {
            long np = integer(a, val());
            if (np < 32768 || np > 4194304) die("--noise-periods must be 32768..4194304");
            ncfg.periods = static_cast<size_t>(np);
        }
        else if (a == "--spur-set") { spur_set = val(); spur_flag = true; }
        else if (a == "--spur-periods") {
            long np = integer(a, val());
            if (np < 65536 || np > 16777216) die("--spur-periods must be 65536..16777216");
            spur.periods = static_cast<size_t>(np); spur_flag = true;
        }
        else if (a == "--spur-segment") {
            long ns = integer(a, val());
            if (ns < 4096 || ns > 4194304 || (ns & (ns - 1))) die("--spur-segment must be a power of two 4096..4194304");
            spur.spectrum.nseg = static_cast<size_t>(ns); spur_flag = true;
        }
        else if (a == "--spur-pump" || a == "--spur-modes" || a == "--spur-cancel") {
            std::vector<std::string> l;
            const std::string lv = val();
            if (lv.empty() || lv.front() == ',' || lv.back() == ',' || lv.find(",,") != std::string::npos)
                die("flag " + a + ": an empty item in the list '" + lv + "'");
            std::stringstream ss(lv);
            std::string it;
            while (std::getline(ss, it, ',')) {
                if (it.empty()) die("flag " + a + ": an empty item in the list");
                l.push_back(it);
            }
            if (l.empty()) die("flag " + a + " needs a list");
            for (const auto& x : l) {
                const bool ok = a == "--spur-pump" ? (x == "nominal" || x == "3sigma")
                              : a == "--spur-modes" ? kc::spur::is_mode(x) : (x == "on" || x == "off");
                if (!ok) die("flag " + a + ": unknown item '" + x + "'");
            }
            (a == "--spur-pump" ? spur.pumps : a == "--spur-modes" ? spur.modes : spur.cancels) = l;
            if (a == "--spur-modes") spur_modes_given = true;  // (--spur-select takes it: not a run's flag there)
            else spur_flag = true;
        }
        else if (a == "--spur-3sigma-ps") { spur.shift_3sigma_s = number(a, val()) * 1e-12; spur.shift_given = true; spur_flag = true; }
        else if (a == "--spur-part") {
            std::string w = val();
            size_t sl = w.find('/');
            if (sl == std::string::npos) die("flag --spur-part: expected I/N, got '" + w + "'");
            spur.part = static_cast<int>(integer(a, w.substr(0, sl).c_str()));
            spur.parts = static_cast<int>(integer(a, w.substr(sl + 1).c_str()));
            if (spur.parts < 1 || spur.part < 0 || spur.part >= spur.parts) die("flag --spur-part: need 0 <= I < N");
            spur_flag = true;
        }
        else if (a == "--spur-csv") { spur.spectrum_csv = val(); spur_flag = true; }
        else if (a == "--spur-ls-start") {
            const std::string m = val();
            if (m == "plain") spur.ls_plain_start = true;
            else if (m == "ls") spur.ls_plain_start = false;
            else die("--spur-ls-start takes ls or plain, not '" + m + "'");
            spur_flag = true;
        }
        else if (a == "--spur-merge") spur_merge = val();
        else if (a == "--spur-long") spur_long = val();
        else if (a == "--spur-select") spur_select = val();
        else if (a == "--spur-short") spur_short = val();
        else if (a == "--spur-margin-db") { spur_margin_db = number(a, val()); spur_margin_given = true; }
        else die("unknown flag '" + a + "'");
    }
    // the spur_case lines of the files in a comma list (FLAG names it in messages); an empty name is refused
    auto read_case_files = [&](const std::string& list, const char* flag) {
        std::vector<kc::spur::CaseLine> all;
        if (list.empty() || list.front() == ',' || list.back() == ',' || list.find(",,") != std::string::npos)
            die(std::string(flag) + ": an empty file name in the list");
        std::stringstream ss(list);
        std::string f;
        while (std::getline(ss, f, ',')) {
            const auto c = kc::spur::read_cases(f);
            all.insert(all.end(), c.begin(), c.end());
        }
        return all;
    };
    if (!spur_short.empty() && spur_select.empty()) die("--spur-short needs --spur-select");
    if (spur_margin_given && spur_select.empty()) die("--spur-margin-db needs --spur-select");
    if (!spur_long.empty() && spur_merge.empty() && spur_select.empty()) die("--spur-long needs --spur-merge or --spur-select");
    if (!spur_select.empty()) {  // the words to run long next: no run
        if (!spur_merge.empty()) die("--spur-select takes no --spur-merge");
        if (!spur_set.empty() || spur_flag) die("--spur-select takes no run's --spur flag but --spur-modes");
        if (!spur_modes_given || spur.modes.size() != 1) die("--spur-select needs one mode (--spur-modes mash, sq, lin or sq-plain)");
        if (spur_short.empty()) die("--spur-select needs --spur-short (the short records' case lines)");
        try {
            const auto words = kc::spur::read_word_set_text(spur_select);
            const auto shorts = read_case_files(spur_short, "--spur-short");
            const auto longs = spur_long.empty() ? std::vector<kc::spur::CaseLine>{} : read_case_files(spur_long, "--spur-long");
            // every short case's word must be in the list (the list is the set they were run on)
            for (const auto& c : shorts) {
                bool in = false;
                for (const auto& w : words) {
                    int n = 0, fr = 0;
                    kc::fcw_words(w.second, n, fr);
                    if (n == c.nint && fr == c.frac) in = true;
                }
                if (!in) {
                    char m[160];
                    std::snprintf(m, sizeof m, "--spur-select: a short case of word %.9g (NINT %d, FRAC %d) is not in the list ",
                                  c.word, c.nint, c.frac);
                    die(m + spur_select);
                }
            }
            const auto pick = kc::spur::select_long(shorts, longs, spur.modes[0], spur_margin_db);
            std::printf("# the words of %s to run long next (kcsim --spur-select, mode %s, margin %g dB): %zu\n",
                        spur_select.c_str(), spur.modes[0].c_str(), spur_margin_db, pick.size());
            for (const auto& w : words) {
                int n = 0, fr = 0;
                kc::fcw_words(w.second, n, fr);
                if (std::find(pick.begin(), pick.end(), std::make_pair(n, fr)) != pick.end()) std::printf("%s\n", w.first.c_str());
            }
        } catch (const std::exception& e) {
            die(e.what());
        }
        return 0;
    }
    if (!spur_merge.empty()) {  // the worst over earlier parts' case lines: no run
        if (spur_flag || spur_modes_given) die("--spur-merge takes no other --spur flag");
        try {
            auto all = read_case_files(spur_merge, "--spur-merge");
            if (!spur_long.empty()) all = kc::spur::replace_cases(all, read_case_files(spur_long, "--spur-long"));
            kc::spur::print_worst(stdout, all);
        } catch (const std::exception& e) {
            die(e.what());
        }
        return 0;
    }
    if ((spur_flag || spur_modes_given) && spur_set.empty()) die("the --spur-* flags need --spur-set F");
    if (!spur_set.empty()) {  // the word comes from the list: --fcw not needed
        if (fcw_given || cfg.step || noise || !grid_seeds.empty() || cfg.readback || cfg.kick_us >= 0 || word_at_given ||
            drift_us_given || !series.empty())
            die("--spur-set runs its own cold starts: no --fcw, --step, --noise, --grid-*, --readback, --kick-us, --word, "
                "--cmp-drift-us or --series with it");
        if (cfg.time_us <= 0 || cfg.time_us > 10000) die("--time-us must be in (0, 10000]");
        if (cfg.dac_mismatch <= -1 || cfg.dac_mismatch >= 1) die("--dac-mismatch must be in (-1, 1)");
        if (spur.periods < spur.spectrum.nseg) die("--spur-periods is shorter than one --spur-segment");
        kc::Fit sfit;
        try {
            sfit = kc::read_fit(fit_path);
            spur.words = kc::spur::read_word_set(spur_set);
        } catch (const std::exception& e) {
            die(e.what());
        }
        if (sfit.has("fit_subset_step")) die("fit " + fit_path + " is the step subset: no spur set on it");
        // the spur subset ("# subset spur", benches/model/fit.sh DIR CORNER spur: no ring noise bench, no pump or DAC
        // .noise) serves the spur set, which reads none of those keys (its spectra are the modulator path's alone)
        try {
            const auto cases = kc::spur::run_set(sfit, cfg, spur, stdout);
            if (spur.parts == 1) kc::spur::print_worst(stdout, cases);
        } catch (const std::exception& e) {
            die(e.what());
        }
        return 0;
    }
    if (!fcw_given) die("--fcw is required");
    int nint, frac;
    if (!kc::fcw_words(cfg.fcw, nint, frac))
        die("fractional word " + std::to_string(cfg.fcw) + " is outside 12.8..19.2 (the logic's cfg_err would flag it)");
    if (cfg.time_us <= 0 || cfg.time_us > 10000) die("--time-us must be in (0, 10000]");
    if (cfg.step) {
        if (cfg.band < 0 || cfg.band > 15) die("--step needs --band 0..15");
        if (cfg.trim < 0 || cfg.trim > 31) die("--trim must be 0..31");
        if (cfg.cycles < 4 || cfg.cycles > 100000) die("--cycles must be 4..100000");
    }
    if (cfg.dac_mismatch <= -1 || cfg.dac_mismatch >= 1) die("--dac-mismatch must be in (-1, 1)");
    if (cfg.cmp_noise_given && cfg.cmp_noise_mv < 0)
        die("--cmp-noise-mv must not be negative (an rms noise): got " + cmp_noise_text);
    // the word is --fcw's: a register write of FRAC (address 0) or NINT (address 1, bits 4:0) that gives
    // another word is refused (the model writes both from --fcw before the --reg writes)
    for (const auto& w : cfg.regs) {
        const std::string what = "--reg " + std::to_string(w.first) + "=" + std::to_string(w.second);
        if (w.first == 0 && w.second != frac)
            die(what + " writes FRAC = " + std::to_string(w.second) + ", but --fcw " + fcw_text +
                " gives FRAC = " + std::to_string(frac) + ": give the word by --fcw alone");
        if (w.first == 1 && (w.second & 31) != nint)
            die(what + " writes NINT = " + std::to_string(w.second & 31) + ", but --fcw " + fcw_text +
                " gives NINT = " + std::to_string(nint) + ": give the word by --fcw alone");
    }
    if (noise && cfg.step) die("--noise needs a cold start, not --step");
    if (cfg.readback && (cfg.step || noise)) die("--readback, --late-write and --write-at-us need a cold start (not --step or --noise)");
    for (const auto& w : cfg.writes_at)
        if (!(w.t_us > 0 && w.t_us < cfg.time_us - 0.2))
            die("--write-at-us " + std::to_string(w.t_us) + ": the time must lie in (0, --time-us - 0.2)");
    if (drift_us_given != drift_mv_given)
        die(drift_us_given ? "--cmp-drift-us needs --cmp-drift-mv" : "--cmp-drift-mv needs --cmp-drift-us");
    if (drift_us_given) {
        if (cfg.step) die("--cmp-drift-us needs a cold start, not --step");
        if (!(cfg.cmp_drift_us > 0 && cfg.cmp_drift_us < cfg.time_us))
            die("--cmp-drift-us must lie in (0, --time-us) = (0, " + std::to_string(cfg.time_us) + ")");
    }
    // the word change while running: both flags or neither, the time inside the run, the word in range
    if (word_at_given != word_given)
        die(word_given ? "--word needs --word-at-us (the time of the change)" : "--word-at-us needs --word (the new word)");
    if (word_given) {
        if (cfg.step) die("--word needs a cold start, not --step");
        if (noise) die("--word is not taken with --noise (the noise estimate assumes one word)");
        int wn, wf;
        if (!kc::fcw_words(cfg.word_fcw, wn, wf))
            die("--word " + word_text + " is outside 12.8..19.2 (the logic would refuse the commit)");
        if (!(cfg.word_at_us > 0 && cfg.word_at_us < cfg.time_us))
            die("--word-at-us must lie in (0, --time-us) = (0, " + std::to_string(cfg.time_us) + ")");
    } else {
        cfg.word_at_us = -1;
    }
    kc::Fit fit;
    try {
        fit = kc::read_fit(fit_path);
    } catch (const kc::FitError& e) {
        die(e.what());
    }
    // a step-subset fit ("# subset step": no comparator, trim table or noise keys) serves --step --trim 16, and the
    // band search of the loop bench (benches/loop/deck.sh, deck_band): a cold start with the calibration off, no DAC
    // mismatch and nothing else, in which the trim stays 16 and nothing reads the comparator (on the model bench's
    // full fit at tt the band search printed the same figures with the comparator's offset, noise and delay moved
    // to 7.5 mV, 3 mV and 80 ps, and the same as on that fit less its comparator, trim-table and noise keys)
    const bool band_run = !cfg.step && !cfg.cal && cfg.dac_mismatch == 0 && !noise && grid_seeds.empty() &&
                          grid_mm.empty() && !cfg.readback && cfg.kick_us < 0 && !word_at_given && !drift_us_given &&
                          !cfg.cmp_offset_given && !cfg.cmp_noise_given && cfg.regs.empty();
    if (fit.has("fit_subset_spur"))
        die("fit " + fit_path + " is the spur subset (no ring noise, pump or DAC noise keys): it serves --spur-set only");
    if (fit.has("fit_subset_step") && !((cfg.step && cfg.trim == 16) || band_run) )
        die("fit " + fit_path + " is the step subset (no comparator, trim table or noise keys): it serves --step --trim 16 "
            "and a cold start with --cal off and no DAC mismatch only");
    // the noise estimate's keys are checked before any run, so that a missing one fails with no figure
    if (noise) {
        try {
            kc::noise::check_noise_inputs(fit, ncfg);
        } catch (const std::exception& e) {
            die(std::string(e.what()) + (ncfg.noise_keys.empty() ? " (in the fit " + fit_path + "; --noise-keys F adds them)"
                                                                 : " (in the fit " + fit_path + " with --noise-keys " + ncfg.noise_keys + ")"));
        }
    }
    if (jobs_given && grid_seeds.empty() && grid_mm.empty())
        die("--jobs serves the start-up grid only (--grid-seeds and --grid-mismatch)");
    if (!grid_seeds.empty() || !grid_mm.empty() || !grid_csv.empty()) {
        if (grid_seeds.empty() || grid_mm.empty()) die("the start-up grid needs both --grid-seeds and --grid-mismatch");
        if (cfg.step || noise || mm_given || seed_given || !series.empty() || cfg.kick_us >= 0)
            die("the start-up grid takes its seeds and mismatches from --grid-seeds and --grid-mismatch: no --step, "
                "--noise, --dac-mismatch, --seed, --series or --kick-us with it");
        std::vector<uint64_t> seeds;
        std::vector<double> mms;
        try {
            seeds = kc::parse_seed_range(grid_seeds);
            mms = kc::parse_mismatch_list(grid_mm);
        } catch (const kc::GridError& e) {
            die(e.what());
        }
        FILE* csv = nullptr;
        if (!grid_csv.empty()) {
            csv = std::fopen(grid_csv.c_str(), "w");
            if (!csv) die("cannot write " + grid_csv);
            std::fprintf(csv, "mismatch,seed,lock_time_us,cal_error_pct,cal_done,cal_fail,trim,state\n");
        }
        // one cold start a mismatch and seed (mismatch outer, seed inner), in --jobs child processes
        // (model/forkpool.h): the results come back in this order, so every figure below is the serial run's
        std::vector<std::pair<double, uint64_t>> cases;
        for (double m : mms)
            for (uint64_t sd : seeds) cases.emplace_back(m, sd);
        auto one = [&](size_t i) -> std::string {
            kc::RunConfig c = cfg;
            c.dac_mismatch = cases[i].first;
            c.seed = cases[i].second;
            c.progress = false;
            kc::Result rr = kc::run_case(fit, c);
            if (!rr.ok)
                throw kc::PoolError(2, "grid run (mismatch " + std::to_string(c.dac_mismatch) + ", seed " +
                                           std::to_string(c.seed) + "): " + rr.error);
            if (rr.fig.cfg_err) throw kc::PoolError(3, "grid run: the logic raised cfg_err");
            // exact: doubles in C99 hexadecimal (%a), read back by strtod
            char b[512];
            std::snprintf(b, sizeof b, "%a %a %d %d %d %d %a", rr.fig.lock_time_us, rr.fig.cal_error_pct,
                          rr.fig.cal_done ? 1 : 0, rr.fig.cal_fail ? 1 : 0, rr.fig.trim, rr.fig.state, rr.fig.wall_s);
            return b;
        };
        std::vector<std::string> res;
        try {
            res = kc::fork_map(cases.size(), grid_jobs, one);
        } catch (const kc::PoolError& e) {
            if (csv) std::fclose(csv);
            die(e.what(), e.status == 3 ? 3 : 2);
        }
        std::vector<kc::GridRun> runs;
        double wall = 0;
        for (size_t i = 0; i < cases.size(); ++i) {
            kc::GridRun g;
            g.mismatch = cases[i].first;
            g.seed = cases[i].second;
            int done = 0, cfail = 0, trim = 0, state = 0, used = 0;
            double w = 0;
            if (std::sscanf(res[i].c_str(), "%la %la %d %d %d %d %la%n", &g.lock_time_us, &g.cal_error_pct, &done,
                            &cfail, &trim, &state, &w, &used) != 7 ||
                used != static_cast<int>(res[i].size()))
                die("grid run " + std::to_string(i) + ": a garbled result '" + res[i] + "'");
            g.cal_done = done != 0;
            g.cal_fail = cfail != 0;
            runs.push_back(g);
            wall += w;
            if (csv)
                std::fprintf(csv, "%.6g,%llu,%.6g,%.6g,%d,%d,%d,%d\n", g.mismatch, static_cast<unsigned long long>(g.seed),
                             g.lock_time_us, g.cal_error_pct, g.cal_done ? 1 : 0, g.cal_fail ? 1 : 0, trim, state);
        }
        if (csv) std::fclose(csv);
        kc::GridStats st;
        try {
            st = kc::grid_stats(runs, 20.0);
        } catch (const kc::GridError& e) {
            die(e.what());
        }
        std::printf("grid_runs = %zu\n", st.runs);
        std::printf("lock_time_us = %.6g\n", st.lock_worst_us);
        std::printf("lock_time_median_us = %.6g\n", st.lock_median_us);
        std::printf("lock_time_over_20us = %zu\n", st.lock_over);
        std::printf("lock_time_worst_seed = %llu\n", static_cast<unsigned long long>(st.lock_worst_seed));
        std::printf("lock_time_worst_mismatch = %.6g\n", st.lock_worst_mismatch);
        std::printf("cal_error_pct = %.6g\n", st.cal_worst_pct);
        std::printf("cal_error_worst_seed = %llu\n", static_cast<unsigned long long>(st.cal_worst_seed));
        std::printf("cal_error_worst_mismatch = %.6g\n", st.cal_worst_mismatch);
        std::printf("cal_done_missing = %zu\n", st.cal_done_missing);
        std::printf("cal_fail_count = %zu\n", st.cal_fail_count);
        // the same statistics for each mismatch of the list, in its order (K from 0): the grid's table by cell
        for (size_t k = 0; k < mms.size(); ++k) {
            std::vector<kc::GridRun> sub;
            for (const kc::GridRun& g : runs)
                if (g.mismatch == mms[k]) sub.push_back(g);
            const kc::GridStats sk = kc::grid_stats(sub, 20.0);
            std::printf("grid_mm%zu = %.6g\n", k, mms[k]);
            std::printf("grid_mm%zu_lock_worst_us = %.6g\n", k, sk.lock_worst_us);
            std::printf("grid_mm%zu_lock_median_us = %.6g\n", k, sk.lock_median_us);
            std::printf("grid_mm%zu_lock_over_20us = %zu\n", k, sk.lock_over);
            std::printf("grid_mm%zu_cal_worst_pct = %.6g\n", k, sk.cal_worst_pct);
        }
        std::fprintf(stderr, "kcsim: grid of %zu runs, %.3f s wall (the runs' sum; %d jobs), fit %s (corner %s)\n",
                     st.runs, wall, grid_jobs, fit_path.c_str(), fit.corner.empty() ? "?" : fit.corner.c_str());
        return 0;
    }
    kc::Result r = kc::run_case(fit, cfg);
    if (!r.ok) die(r.error);
    if (r.fig.cfg_err)
        die("the logic raised cfg_err (it refuses its registers: the word outside 12.8..19.2, lol_bad = 0, fail_n = 0, "
            "bwin_lg > 14 or step0_lg > 4, logic/README.md) and stayed idle (state " + std::to_string(r.fig.state) +
            ", lock " + std::to_string(r.fig.lock ? 1 : 0) + "): no figures", 3);
    if (!series.empty() && !kc::write_series(r.s, cfg.step, series)) die("cannot write " + series);
    // with --noise every figure waits for the noise runs: a failure there prints none
    std::string noise_figs;
    if (noise) {
        try {
            kc::noise::NoiseRunResult nr = kc::noise::noise_from_runs(fit, cfg, ncfg);
            std::ostringstream os;
            kc::noise::print_figures(os, nr.budget);
            kc::noise::print_ideal_figures(os, nr.budget_ideal);
            kc::noise::print_ring_margin(os, nr.budget);
            noise_figs = os.str();
            if (!pn_csv.empty()) kc::noise::write_pn_csv(pn_csv, nr.budget, nr.label);
            std::fprintf(stderr, "kcsim: noise runs %.3f s + %.3f s wall: %s\n", nr.on.wall_s, nr.off.wall_s,
                         nr.label.c_str());
        } catch (const std::exception& e) {
            die(e.what());
        }
    }
    kc::print_figures(r.fig, cfg.step, stdout);
    std::fputs(noise_figs.c_str(), stdout);
    std::fprintf(stderr, "kcsim: %.3f s wall, %ld events, fit %s (corner %s)\n", r.fig.wall_s, r.fig.events,
                 fit_path.c_str(), fit.corner.empty() ? "?" : fit.corner.c_str());
    return 0;
}
