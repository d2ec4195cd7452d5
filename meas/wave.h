// wave.h: reading ngspice wrdata files and the edge/integral primitives the
// kiloclock-fracn measurements are built from.
//
// Input: a file written by ngspice `wrdata` with `set wr_singlescale` and
// `set wr_vecnames`: one header line of names (the first is "time"), then
// rows of as many numbers. Time may repeat (ngspice writes a repeated point at
// breakpoints) but never decrease. Every malformed input throws MeasError.
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

namespace kc {

// Any input or measurement that cannot give a trustworthy figure.
struct MeasError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One waveform file: column names and the columns, time first.
struct Wave {
  std::vector<std::string> names;           // as in the header, lower-cased
  std::vector<std::vector<double>> cols;    // cols[0] is time
  const std::vector<double>& time() const { return cols[0]; }
  // The column named `name` (case-insensitive); throws if absent.
  const std::vector<double>& col(const std::string& name) const;
};

// Parses a wrdata file; throws MeasError on an empty file, a missing "time"
// header, a row with the wrong field count, a non-number (nan/inf included),
// fewer than 2 rows, or decreasing time.
Wave read_wave(const std::string& path);
// Same, from text already in memory (`what` names it in error messages).
Wave parse_wave(const std::string& text, const std::string& what);

// Strict number parsing for command-line values and CSV fields.
double parse_number(const std::string& s, const std::string& what);

// Edge detection with hysteresis: a rising edge is the time the signal crosses
// vth upward (linear interpolation between the two samples around it), and it
// counts only if the signal has been below vth - hyst since the last rising
// edge (armed at the start only if the first sample is below vth - hyst).
// Falling edges are the mirror image (re-armed above vth + hyst).
std::vector<double> rising_edges(const std::vector<double>& t,
                                 const std::vector<double>& v, double vth,
                                 double hyst);
std::vector<double> falling_edges(const std::vector<double>& t,
                                  const std::vector<double>& v, double vth,
                                  double hyst);

// Default hysteresis: 20% of the threshold (70 mV at vth = 0.35 V), above
// ringing on a 0.7 V logic edge, far below the swing.
inline double default_hyst(double vth) { return 0.2 * vth; }

// Linear interpolation of v at time x (t must be non-decreasing, x inside).
double value_at(const std::vector<double>& t, const std::vector<double>& v,
                double x);

// Trapezoid integral of v dt from a to b (a <= b, both inside the record),
// over the file's own non-uniform steps, with interpolated end points.
double integrate(const std::vector<double>& t, const std::vector<double>& v,
                 double a, double b);

}  // namespace kc
