// model/fit.h: the model's fit file (block figures at one corner), read and checked.
//
// Format (model/README.md, "Fit keys used"): "name = value" lines, arrays as
// space-separated numbers, '#' starts a comment; the corner as a comment line "# corner tt". Every key the
// model uses must be present exactly once and numeric; arrays must have their stated lengths. Any other
// key (the noise figures, tags) is kept and can be read by name (Fit::has, Fit::scalar, Fit::array).
#pragma once
#include <istream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace kc {

struct FitError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Fit {
    std::string path;    // where it was read from (for messages)
    std::string corner;  // from "# corner NAME" ("" if absent)
    std::map<std::string, std::vector<double>> values;  // every key of the file

    double vdd_v = 0, rspread = 0, cspread = 0;
    // ring: frequency at each control voltage (vca = vcb = vc), per band (16 bands)
    std::vector<double> ring_vc_v;
    std::vector<std::vector<double>> ring_f_ghz;  // [band][i]
    // pump: up/down current at each filter voltage
    std::vector<double> cp_vc_v, cp_iup_ua, cp_idn_ua;
    double pfd_reset_ps = 0, pfd_offset_ps = 0;
    // optional: the PFD's static offset at each filter voltage pfd_vc_v (pfd_offset_ps then holds one value a
    // point, kept here in pfd_offset_ps_v, and pfd_offset_ps is its value at 0.35 V); absent: one value
    std::vector<double> pfd_vc_v, pfd_offset_ps_v;
    // DAC: LSB charge per pulse (trim 16) by filter voltage; charge per pulse by code (0.35 V, trim 16);
    // trim ratio (charge at trim t over trim 16); the bench's pulse length
    std::vector<double> dac_vc_v, dac_lsb_src_fc, dac_lsb_snk_fc;
    std::vector<double> dac_code_src_fc, dac_code_snk_fc;  // 64 values each
    std::vector<double> dac_trim_ratio;                    // 32 values
    double dac_pulse_ps = 0;  // optional key: the DAC bench's en pulse (2 VCO periods); default 487.8 ps
    bool dac_pulse_given = false;
    // comparator
    double cmp_offset_mv = 0, cmp_polarity = 1, cmp_os_lsb_mv = 0, cmp_delay_ps = 0, cmp_noise_mv = 0;
    // filter, one half (spread included), switches
    double lf_rz_ohm = 0, lf_c1_pf = 0, lf_c2_pf = 0, lf_rc_ohm = 0, lf_cc_pf = 0;
    double lf_eq_ohm = 0, lf_hold_ohm = 0, vmid_v = 0;
    double div_delay_ps = 0;

    bool has(const std::string& key) const { return values.count(key) != 0; }
    double scalar(const std::string& key) const;                    // throws FitError if absent or an array
    const std::vector<double>& array(const std::string& key) const;  // throws FitError if absent
};

// Parse a fit from a stream; `name` is used in every error message. Throws FitError.
Fit parse_fit(std::istream& in, const std::string& name);
// Read a fit file. Throws FitError ("fit PATH: cannot open" and the parse errors).
Fit read_fit(const std::string& path);

}  // namespace kc
