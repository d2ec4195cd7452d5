// model/fit.cpp: reading and checking the model's fit file (see fit.h).
#include "fit.h"
#include "table.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace kc {

namespace {

std::string trim(const std::string& s) {
    size_t a = s.find_first_not_of(" \t\r");
    if (a == std::string::npos) return "";
    size_t b = s.find_last_not_of(" \t\r");
    return s.substr(a, b - a + 1);
}

bool valid_key(const std::string& k) {
    if (k.empty()) return false;
    for (char c : k)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
    return true;
}

}  // namespace

double Fit::scalar(const std::string& key) const {
    auto it = values.find(key);
    if (it == values.end()) throw FitError("fit " + path + ": missing key '" + key + "'");
    if (it->second.size() != 1)
        throw FitError("fit " + path + ": key '" + key + "' has " + std::to_string(it->second.size()) +
                       " values, expected 1");
    return it->second[0];
}

const std::vector<double>& Fit::array(const std::string& key) const {
    auto it = values.find(key);
    if (it == values.end()) throw FitError("fit " + path + ": missing key '" + key + "'");
    return it->second;
}

Fit parse_fit(std::istream& in, const std::string& name) {
    Fit f;
    f.path = name;
    bool step_subset = false, spur_subset = false;
    std::string line;
    int lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        std::string s = trim(line);
        if (s.empty()) continue;
        if (s[0] == '#') {
            std::istringstream cs(s.substr(1));
            std::string w, c;
            if ((cs >> w >> c) && w == "corner") f.corner = c;
            // "# subset step": the fit bench's step subset (benches/model/fit.sh DIR CORNER step), measured
            // for step mode only: its comparator and trim-table keys may be absent (below)
            if (w == "subset" && c == "step") step_subset = true;
            // "# subset spur": the spurs bench's subset (benches/model/fit.sh DIR CORNER spur): every key the model
            // parses here, but no ring noise and no pump or DAC .noise keys; kcsim serves it for --spur-set only
            if (w == "subset" && c == "spur") spur_subset = true;
            continue;
        }
        size_t hash = s.find('#');
        if (hash != std::string::npos) s = trim(s.substr(0, hash));
        size_t eq = s.find('=');
        const std::string where = "fit " + name + " line " + std::to_string(lineno);
        if (eq == std::string::npos) throw FitError(where + ": expected 'name = value', got '" + s + "'");
        std::string key = trim(s.substr(0, eq));
        std::string rhs = trim(s.substr(eq + 1));
        if (!valid_key(key)) throw FitError(where + ": bad key '" + key + "'");
        if (rhs.empty()) throw FitError(where + ": key '" + key + "' has no value");
        if (f.values.count(key)) throw FitError(where + ": key '" + key + "' given twice");
        std::istringstream vs(rhs);
        std::string tok;
        std::vector<double> v;
        while (vs >> tok) {
            char* end = nullptr;
            double x = std::strtod(tok.c_str(), &end);
            if (end == tok.c_str() || *end != '\0' || !std::isfinite(x))
                throw FitError(where + ": key '" + key + "': '" + tok + "' is not a number");
            v.push_back(x);
        }
        f.values[key] = v;
    }

    auto sc = [&](const char* k) { return f.scalar(k); };
    auto ar = [&](const char* k, size_t n) {
        const auto& v = f.array(k);
        if (n && v.size() != n)
            throw FitError("fit " + name + ": key '" + k + "' has " + std::to_string(v.size()) +
                           " values, expected " + std::to_string(n));
        return v;
    };
    auto increasing = [&](const char* k, const std::vector<double>& v) {
        if (v.size() < 2) throw FitError("fit " + name + ": key '" + k + "' needs at least 2 values");
        for (size_t i = 1; i < v.size(); ++i)
            if (!(v[i] > v[i - 1])) throw FitError("fit " + name + ": key '" + k + "' is not increasing");
    };
    auto positive = [&](const char* k, double x) {
        if (!(x > 0)) throw FitError("fit " + name + ": key '" + k + "' must be positive");
        return x;
    };

    f.vdd_v = positive("vdd_v", sc("vdd_v"));
    f.rspread = positive("rspread", sc("rspread"));
    f.cspread = positive("cspread", sc("cspread"));

    f.ring_vc_v = ar("ring_vc_v", 0);
    increasing("ring_vc_v", f.ring_vc_v);
    for (int b = 0; b < 16; ++b) {
        std::string k = "ring_f_ghz_b" + std::to_string(b);
        auto v = ar(k.c_str(), f.ring_vc_v.size());
        for (double x : v)
            if (!(x > 0)) throw FitError("fit " + name + ": key '" + k + "' must be positive");
        // a band must tune: its frequency rises with the control voltage at every step of ring_vc_v (a flat
        // or falling step has no Kvco of the loop's sign there; the band search and the lock assume it)
        for (size_t i = 1; i < v.size(); ++i)
            if (!(v[i] > v[i - 1])) {
                char msg[256];
                std::snprintf(msg, sizeof msg,
                              ": band %d cannot tune: key '%s' does not rise from %.6g GHz at %.6g V to %.6g GHz "
                              "at %.6g V (the frequency must increase with the control voltage)",
                              b, k.c_str(), v[i - 1], f.ring_vc_v[i - 1], v[i], f.ring_vc_v[i]);
                throw FitError("fit " + name + msg);
            }
        f.ring_f_ghz.push_back(v);
    }

    f.cp_vc_v = ar("cp_vc_v", 0);
    increasing("cp_vc_v", f.cp_vc_v);
    f.cp_iup_ua = ar("cp_iup_ua", f.cp_vc_v.size());
    f.cp_idn_ua = ar("cp_idn_ua", f.cp_vc_v.size());
    f.pfd_reset_ps = sc("pfd_reset_ps");
    if (f.pfd_reset_ps < 0) throw FitError("fit " + name + ": key 'pfd_reset_ps' must not be negative");
    if (f.has("pfd_vc_v")) {  // the offset by filter voltage (benches/model/fit.sh, bench pfd)
        f.pfd_vc_v = ar("pfd_vc_v", 0);
        increasing("pfd_vc_v", f.pfd_vc_v);
        f.pfd_offset_ps_v = ar("pfd_offset_ps", f.pfd_vc_v.size());
        f.pfd_offset_ps = Table(f.pfd_vc_v, f.pfd_offset_ps_v).at(0.35);
    } else {
        f.pfd_offset_ps = sc("pfd_offset_ps");
    }

    f.dac_vc_v = ar("dac_vc_v", 0);
    increasing("dac_vc_v", f.dac_vc_v);
    f.dac_lsb_src_fc = ar("dac_lsb_src_fc", f.dac_vc_v.size());
    f.dac_lsb_snk_fc = ar("dac_lsb_snk_fc", f.dac_vc_v.size());
    f.dac_code_src_fc = ar("dac_code_src_fc", 64);
    f.dac_code_snk_fc = ar("dac_code_snk_fc", 64);
    // A step subset without the trim table: trim 16 only (its ratio is 1 by definition), NaN elsewhere;
    // kcsim refuses such a fit for anything but --step --trim 16 (the key fit_subset_step below)
    const double nan = std::nan("");
    if (step_subset && !f.has("dac_trim_ratio")) {
        f.dac_trim_ratio.assign(32, nan);
        f.dac_trim_ratio[16] = 1.0;
    } else {
        f.dac_trim_ratio = ar("dac_trim_ratio", 32);
    }
    if (f.has("dac_pulse_ps")) {
        f.dac_pulse_ps = positive("dac_pulse_ps", sc("dac_pulse_ps"));
        f.dac_pulse_given = true;
    } else {
        f.dac_pulse_ps = 2.0 / 4.1e9 * 1e12;  // 2 VCO periods at 4.1 GHz, the DAC bench's pulse
    }

    // A step subset may leave the comparator out (no calibration in step mode): an absent key is then NaN
    // (the offset trim's step) or 0 / +1, so its q stays 0
    auto opt = [&](const char* k, double absent) { return (step_subset && !f.has(k)) ? absent : sc(k); };
    f.cmp_offset_mv = opt("cmp_offset_mv", 0);
    f.cmp_polarity = opt("cmp_polarity", 1);
    if (f.cmp_polarity != 1 && f.cmp_polarity != -1)
        throw FitError("fit " + name + ": key 'cmp_polarity' must be +1 or -1");
    f.cmp_os_lsb_mv = opt("cmp_os_lsb_mv", nan);  // signed: a trim that acts the wrong way is a measured fact
    if (f.cmp_os_lsb_mv == 0) throw FitError("fit " + name + ": key 'cmp_os_lsb_mv' must not be 0");
    f.cmp_delay_ps = opt("cmp_delay_ps", 0);
    f.cmp_noise_mv = opt("cmp_noise_mv", 0);
    if (f.cmp_delay_ps < 0 || f.cmp_noise_mv < 0)
        throw FitError("fit " + name + ": cmp_delay_ps and cmp_noise_mv must not be negative");
    if (step_subset) f.values["fit_subset_step"] = {1.0};
    if (spur_subset) f.values["fit_subset_spur"] = {1.0};

    f.lf_rz_ohm = positive("lf_rz_ohm", sc("lf_rz_ohm"));
    f.lf_c1_pf = positive("lf_c1_pf", sc("lf_c1_pf"));
    f.lf_c2_pf = positive("lf_c2_pf", sc("lf_c2_pf"));
    f.lf_rc_ohm = positive("lf_rc_ohm", sc("lf_rc_ohm"));
    f.lf_cc_pf = positive("lf_cc_pf", sc("lf_cc_pf"));
    f.lf_eq_ohm = positive("lf_eq_ohm", sc("lf_eq_ohm"));
    f.lf_hold_ohm = positive("lf_hold_ohm", sc("lf_hold_ohm"));
    f.vmid_v = positive("vmid_v", sc("vmid_v"));
    f.div_delay_ps = sc("div_delay_ps");
    if (f.div_delay_ps < 0) throw FitError("fit " + name + ": key 'div_delay_ps' must not be negative");
    return f;
}

Fit read_fit(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw FitError("fit " + path + ": cannot open");
    return parse_fit(in, path);
}

}  // namespace kc
