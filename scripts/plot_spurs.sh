#!/usr/bin/env bash
# scripts/plot_spurs.sh RUN_FOLDER [LABEL]: draws docs/plots/spurs_CORNER.png, the worst fractional line against the
# word, from one run of the bench spurs (benches/spurs/run.sh: its folder holds the spur_case lines of the short
# records, short_MODE_I.txt, and of the long ones, longR_MODE_I.txt). For each mode (mash: the MASH 1-1 plain; lin:
# the MASH 1-1 in the low-spur configuration; sq: the segmented quantizer in it) and word it plots the larger of the
# two pump cases' levels (a line's level, or the bound where no line stands), a long record's case in place of the
# short one of the same word, mode and pump, as the bench's own merge takes them (kcsim --spur-long), with the
# specification's -50 dBc and the stretch -60 dBc. It collects, it judges nothing. Needs gnuplot. The PNG is
# generated: this script and the run folder named in its title are its sources. Every level is an ESTIMATE of the
# model (kcsim's open-loop records on the bench's own fit).
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${1:?usage: plot_spurs.sh RUN_FOLDER [LABEL]}
[ -d "$run" ] || { echo "plot_spurs: no folder $run" >&2; exit 1; }
run=$(cd "$run" && pwd)
label=${2:-}
label=${label//\"/\'}
command -v gnuplot >/dev/null || { echo "plot_spurs: gnuplot is not installed (apt-get install gnuplot-nox)" >&2; exit 1; }
corner=$(basename "$run")
case $corner in tt|ss|ff) ;; *) echo "plot_spurs: $run is not a corner's folder of the bench spurs (tt, ss, ff)" >&2; exit 1 ;; esac
shopt -s nullglob
shorts=("$run"/short_*_[0-9]*.txt)
[ ${#shorts[@]} -gt 0 ] || { echo "plot_spurs: no short_MODE_I.txt in $run" >&2; exit 1; }
longs=("$run"/long[0-9]*_*_[0-9]*.txt)
data=$(mktemp); trap 'rm -f "$data"' EXIT
# spur_case = WORD NINT FRAC MODE CANCEL PUMP KIND F_HZ DBC BOUND_DBC LINES PE0_PS: the short cases first, then the
# long ones (later rounds last), each (word, mode, pump) keeping its last; then the worse pump a (word, mode)
{ for f in "${shorts[@]}"; do sed -n 's/^spur_case = /S /p' "$f"; done
  for f in "${longs[@]}"; do sed -n 's/^spur_case = /L /p' "$f"; done; } | awk '
  NF != 13 { print "plot_spurs: garbled spur_case line: " $0 > "/dev/stderr"; bad = 1; exit 1 }
  $6 != "on" { next }
  { k = $2 " " $5 " " $7; lvl[k] = $10 + 0; w[k] = $2; m[k] = $5 }
  END { if (bad) exit 1
        for (k in lvl) { km = w[k] " " m[k]; if (!(km in best) || lvl[k] > best[km]) best[km] = lvl[k] }
        for (km in best) { split(km, a, " "); print a[2], a[1], best[km] } }' | sort -k1,1 -k2,2g > "$data"
[ -s "$data" ] || { echo "plot_spurs: no case with cancellation on in $run" >&2; exit 1; }
for m in mash lin sq; do
  grep -q "^$m " "$data" || { echo "plot_spurs: no $m case in $run" >&2; exit 1; }
done
out=$root/docs/plots
mkdir -p "$out"
gnuplot <<G
set terminal pngcairo size 900,600 font "sans,10" noenhanced
set output "$out/spurs_$corner.png"
set title "kiloclock-fracn: worst fractional line against the word, corner $corner (model: kcsim's open-loop records,\nthe bench spurs' set, 3-sigma pump and nominal, the worse of the two; a bound where no line stands)\n$label"
set xlabel "word N + x"
set ylabel "worst line (dBc)"
set grid
set key outside below horizontal
set yrange [-90:-20]
plot "< grep '^mash ' $data" using 2:3 with points pt 7 ps 0.7 title "MASH 1-1, plain (frac_spur)", \
     "< grep '^lin ' $data" using 2:3 with points pt 5 ps 0.7 title "MASH 1-1, low-spur (frac_spur_lin)", \
     "< grep '^sq ' $data" using 2:3 with points pt 9 ps 0.9 title "segmented quantizer, low-spur (frac_spur_sq)", \
     -50 with lines lw 2 dt 2 lc rgb "black" title "specification -50 dBc", \
     -60 with lines lw 1 dt 3 lc rgb "gray40" title "stretch -60 dBc"
G
echo "plot_spurs: wrote $out/spurs_$corner.png from $run"
