#!/usr/bin/env bash
# scripts/plots.sh [RUN_FOLDER [LABEL]]: draws docs/plots/lock_transient_tt.png from a loop run folder
# (build/loop/tt unless given; LABEL, a line naming the run, goes under the title): the phase error at each reference edge and the two filter halves' voltages
# against reference cycles. Needs gnuplot (Debian's gnuplot-nox). The PNG is generated: this script and the
# run folder named in its title are its sources.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${1:-$root/build/loop/tt}
label=${2:-make loop CORNER=tt}
out=$root/docs/plots
command -v gnuplot >/dev/null || { echo "plots: gnuplot is not installed (apt-get install gnuplot-nox)" >&2; exit 1; }
for f in phase.csv loop.txt figures.txt; do
  [ -s "$run/$f" ] || { echo "plots: no $run/$f (run make loop first)" >&2; exit 1; }
done
mkdir -p "$out"
t0=$(sed -n '2p' "$run/phase.csv" | cut -d, -f2)   # first paired reference edge, ns
locked=$(sed -n 's/^locked = //p' "$run/figures.txt")
spe=$(sed -n 's/^spe_mean_ps = //p' "$run/figures.txt" | awk '{ printf "%.1f", $1 }')
corner=$(basename "$run")
# the filter voltages, thinned to one point in 20 (the wrdata file holds every time point)
awk -v t0="$t0" 'NR > 1 && NR % 20 == 0 { printf "%.6f %.6f %.6f\n", ($1 * 1e9 - t0) / 4.0, $4, $5 }' "$run/loop.txt" > "$run/filter.dat"
gnuplot <<END
set terminal pngcairo size 900,600 font ",10" noenhanced
set output "$out/lock_transient_$corner.png"
set multiplot layout 2,1 title "kiloclock-fracn whole loop on transistors (schematic, noiseless ngspice), corner $corner, word 16.4\nlocked = $locked, |mean phase error less the pattern E Tvco| over the last 20 cycles = $spe ps\n$label"
set grid
set datafile separator ","
set xrange [-1:*]
set ylabel "phase error t(div) - t(ref) (ps)"
set xlabel "reference cycle"
plot "$run/phase.csv" using 1:3 every ::1 with linespoints pt 7 ps 0.6 title "at each reference edge (includes the modulator's pattern, cancelled in charge by the DAC)"
set datafile separator whitespace
set ylabel "filter halves (V)"
plot "$run/filter.dat" using 1:2 with lines title "v(lfa) = vca", "" using 1:3 with lines title "v(lfb) = vcb"
unset multiplot
END
echo "plots: wrote $out/lock_transient_$corner.png"
