#!/usr/bin/env bash
# model/plot_coldstart.sh [FIT] [OUT.png] [KCSIM FLAGS...]: a cold start of the model, drawn: band, the ring's
# control voltage, the DAC trim and the comparator's offset code, and the loop's own phase error
# (t(div) - t(ref) minus the modulator's pattern E Tvco), against time from pll_en, with the sequencer's
# state. Runs build/kcsim (default: word 16.4, 5% DAC mismatch, calibration on, 40 us) on FIT (default
# build/model/fit.txt) and writes OUT (default build/model/coldstart.png) and its series beside it.
# Needs gnuplot. The PNG is generated: this script, the fit and the flags in its title are its sources.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
fit=${1:-$root/build/model/fit.txt}
png=${2:-$root/build/model/coldstart.png}
shift 2 2>/dev/null || shift $#
flags=${*:---fcw 16.4 --dac-mismatch 0.05 --cal on --time-us 40}
command -v gnuplot >/dev/null || { echo "plot_coldstart: gnuplot is not installed" >&2; exit 1; }
[ -x "$root/build/kcsim" ] || { echo "plot_coldstart: no build/kcsim (make model-build)" >&2; exit 1; }
csv=${png%.png}.csv
# shellcheck disable=SC2086
"$root/build/kcsim" --fit "$fit" $flags --series "$csv" --quiet > "${png%.png}.txt"
corner=$(sed -n 's/^# corner \(.*\)/\1/p' "$fit" | head -n 1)
fig() { sed -n "s/^$1 = //p" "${png%.png}.txt"; }
fcw=$(echo "$flags" | sed -n 's/.*--fcw \([^ ]*\).*/\1/p')
tvco=$(awk -v n="$fcw" 'BEGIN { printf "%.6g", 1e12 / (n * 250e6) }')   # ps
dat=${png%.png}.dat
# columns: t_us vc band trim os state phase_ps (the phase only where a divider edge was paired)
awk -F, -v tv="$tvco" 'NR > 1 { t = ($2 - 100) / 1000; p = ($3 == "nan" || $4 == "nan") ? "NaN" : $3 - $4 * tv
  if ((NR % 4) == 0 || $14 != ls) printf "%.4f %s %s %s %s %s %s\n", t, $8, $11, $12, $13, $14, p; ls = $14 }' "$csv" > "$dat"
gnuplot <<END
set terminal pngcairo size 900,800 font ",10" noenhanced
set output "$png"
set multiplot layout 4,1 title "kiloclock-fracn model (kcsim), cold start, corner ${corner:-?}: $flags\nlock_time_us = $(fig lock_time_us), cal_error_pct = $(printf '%.2f' "$(fig cal_error_pct)"), band $(fig band), trim $(fig trim), os $(fig os) (fit $(basename "$fit"))"
set grid
set xrange [0:*]
set lmargin 10
set ylabel "vc (V)"
plot "$dat" using 1:2 with lines title "ring control (v(lfa) + v(lfb))/2"
set ylabel "code"
plot "$dat" using 1:3 with steps lw 2 title "band", "$dat" using 1:4 with steps lw 2 title "DAC trim", "$dat" using 1:5 with steps title "offset code (signed)", "$dat" using 1:6 with steps dt 2 title "state"
set ylabel "phase (ps)"
set yrange [-100:100]
plot "$dat" using 1:7 with dots title "t(div) - t(ref) - E Tvco (loop's own phase)"
set yrange [*:*]
set xlabel "time from pll_en (us)"
set ylabel "|g - 1| (%)"
set logscale y
set datafile separator ","
plot "$csv" using ((\$2 - 100) / 1000):(abs(\$10 - 1) * 100 + 0.01) every 4 with lines title "true DAC gain error |g - 1| (model/README.md)" 
END
echo "plot_coldstart: $png"
