#!/usr/bin/env bash
# scripts/spurs.sh [CORNER]: `make spurs` (CORNER=tt by default): fractional spurs as lines over the word set
# (tests/cases/model/spur_words.txt) in both modulator modes (MASH 1-1, the segmented quantizer), cancellation on and
# off, both pump cases (nominal, 3sigma: benches/model/spur_shift.sh), by kcsim's open-loop records (model/openloop.h,
# model/README.md "Spurs as lines"); every figure is an ESTIMATE of the model. Writes in build/spurs/CORNER:
#   MODE_CANCEL_I.txt    kcsim's output of part I (a spur_case line a case, with its comment)
#   cases.csv            every case: word,nint,frac,mode,cancel,pump,kind,f_hz,dbc,bound_dbc,lines,pe0_ps
#   worst.txt            the worst per mode and cancellation (kcsim --spur-merge): frac_spur_dbc, frac_spur_sq_dbc,
#                        frac_spur_off_dbc, frac_spur_sq_off_dbc with their word, frequency, pump case, line or bound
#   table.md             the figures by word: one table a mode, a column a cancellation and pump case
#   pn_WORD.csv          the modulator path's spectrum at the word of the segmented quantizer's worst (both modes,
#                        cancellation on, both pump cases; kcsim --spur-csv), for the phase-noise plot
#   cpu.txt              the CPU of the set (user + system of the runs) and its wall time
# and draws docs/plots/spurs.png (the worst spur against the word, both modes, cancellation on, each pump case; a
# filled point a line, an open one a bound) and docs/plots/spurs_pn.png (the phase noise of the modulator path at
# that word with its lines marked). The fit: SPUR_FIT (default tests/cases/model/fit_CORNER.txt, the committed fit,
# so that it runs from a clean clone). KC_SPUR_JOBS processes at once (default 2). Records: 2^21 periods in 2^20-period
# segments, both modes (as the model bench; KC_SPUR_PERIODS and KC_SPUR_SEGMENT another length). Any failed run: exit
# non-zero.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
corner=${1:-tt}
fail() { echo "spurs ($corner): $*" >&2; exit 1; }
kcsim=${KCSIM:-$root/build/kcsim}
[ -x "$kcsim" ] || fail "no $kcsim: run 'make build' first"
fit=${SPUR_FIT:-$root/tests/cases/model/fit_$corner.txt}
[ -s "$fit" ] || fail "no fit $fit"
words=$root/tests/cases/model/spur_words.txt
jobs=${KC_SPUR_JOBS:-2}
[[ "$jobs" =~ ^[1-9][0-9]*$ ]] || fail "KC_SPUR_JOBS must be a whole number of at least 1"
source "$root/benches/model/spur_shift.sh"
shift_ps=$(spur_shift_ps "$corner") || fail "no 3-sigma pump shift for corner $corner"
command -v gnuplot >/dev/null || fail "gnuplot is not installed (apt-get install gnuplot-nox)"
dir=$root/build/spurs/$corner
mkdir -p "$dir"
# KC_SPUR_PLOT_ONLY=1 (by hand): the plots again from the files of an earlier run in build/spurs/CORNER
if [ "${KC_SPUR_PLOT_ONLY:-}" != 1 ]; then
rm -f "$dir"/*.txt "$dir"/*.err "$dir"/cases.csv "$dir"/table.md "$dir"/pn_*.csv
periods() { echo "--spur-periods ${KC_SPUR_PERIODS:-2097152} --spur-segment ${KC_SPUR_SEGMENT:-1048576}"; }
common=(--fit "$fit" --dac-mismatch 0.05 --cal on --time-us 40 --spur-pump nominal,3sigma --spur-3sigma-ps "$shift_ps")

# children_cpu (scripts/bench-cpu.sh): CC = the CPU seconds of every child waited for so far
source "$root/scripts/bench-cpu.sh"
children_cpu || fail "could not read bash's times"; cpu0=$CC
# the runs: a part a job, at most KC_SPUR_JOBS at once (the longest, the segmented quantizer's, first)
t0=$(date +%s)
pids=() outs=()
run_part() {  # MODE CANCEL I
  local out=$dir/$1_$2_$3.txt
  # shellcheck disable=SC2046
  "$kcsim" "${common[@]}" --spur-set "$words" --spur-modes "$1" --spur-cancel "$2" $(periods "$1") \
    --spur-part "$3/$jobs" > "$out" 2> "$out.err"
}
for m in sq mash; do
  for c in on off; do
    for ((i = 0; i < jobs; i++)); do
      while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
      run_part "$m" "$c" "$i" &
      pids+=("$!"); outs+=("$dir/${m}_${c}_$i.txt")
    done
  done
done
bad=""
for k in "${!pids[@]}"; do wait "${pids[$k]}" || bad="$bad ${outs[$k]}"; done
[ -z "$bad" ] || fail "kcsim failed for:$bad ($(for b in $bad; do tail -n 1 "$b.err"; done))"
"$kcsim" --spur-merge "$(IFS=,; echo "${outs[*]}")" > "$dir/worst.txt" || fail "kcsim --spur-merge failed"
wall=$(( $(date +%s) - t0 ))
children_cpu || fail "could not read bash's times"; cpu=$(awk -v a="$cpu0" -v b="$CC" 'BEGIN { printf "%.1f", b - a }')

# every case as CSV, in the set's order (mode, cancellation, then the parts' words)
{
  echo "word,nint,frac,mode,cancel,pump,kind,f_hz,dbc,bound_dbc,lines,pe0_ps"
  cat "${outs[@]}" | sed -n 's/^spur_case = //p' | tr ' ' ','
} > "$dir/cases.csv"
n=$(($(wc -l < "$dir/cases.csv") - 1))
want=$(( $(grep -cv '^\s*\(#\|$\)' "$words") * 2 * 2 * 2 ))
[ "$n" -eq "$want" ] || fail "$n cases in $dir/cases.csv, $want expected"

# the table: one a mode; a cell "level kind frequency"
{
  echo "Fractional spurs by word ($corner, fit $(basename "$fit"); make spurs, $(date -u +%Y-%m-%d\ %H:%M) UTC at commit $(git -C "$root" rev-parse --short HEAD)$(git -C "$root" diff --quiet HEAD -- model benches tests scripts || echo ' with uncommitted changes')). Each cell: the largest line in dBc and its frequency (L), or the bound below which no line stands (B, where it is set). 3sigma: the pump's up/down mismatch of benches/model/spur_shift.sh ($shift_ps ps)."
  for m in mash sq; do
    echo
    echo "| $m: word | FRAC | on, nominal | on, 3sigma | off, nominal | off, 3sigma |"
    echo "|---|---|---|---|---|---|"
    awk -F, -v m="$m" 'NR > 1 && $4 == m {
        k = $1 SUBSEP $3; if (!(k in seen)) { seen[k] = 1; order[++n] = k; w[k] = $1; fr[k] = $3 }
        f = $8 >= 1e6 ? sprintf("%.4g MHz", $8 / 1e6) : sprintf("%.4g kHz", $8 / 1e3)
        cell[k, $5, $6] = sprintf("%.1f %s %s", $9, $7 == "line" ? "L" : "B", f) }
      END { for (i = 1; i <= n; i++) { k = order[i]
        printf "| %s | %s | %s | %s | %s | %s |\n", w[k], fr[k], cell[k, "on", "nominal"], cell[k, "on", "3sigma"],
          cell[k, "off", "nominal"], cell[k, "off", "3sigma"] } }' "$dir/cases.csv"
  done
  echo
  echo "The worst per mode and cancellation (kcsim --spur-merge):"
  echo
  grep -v '^#' "$dir/worst.txt" | sed 's/^/    /'
} > "$dir/table.md"

# the phase-noise plot's word: the segmented quantizer's worst (cancellation on)
pw=$(sed -n 's/^frac_spur_sq_worst_word = //p' "$dir/worst.txt")
[ -n "$pw" ] || fail "no frac_spur_sq_worst_word in $dir/worst.txt"
echo "$pw" > "$dir/pn_word.txt"
for m in mash sq; do
  # shellcheck disable=SC2046
  "$kcsim" "${common[@]}" --spur-set "$dir/pn_word.txt" --spur-modes "$m" --spur-cancel on $(periods "$m") \
    --spur-csv "$dir/pn_$m.csv" > "$dir/pn_$m.txt" 2> "$dir/pn_$m.err" || fail "kcsim --spur-csv failed ($dir/pn_$m.err)"
done
children_cpu || fail "could not read bash's times"; cpu_all=$(awk -v a="$cpu0" -v b="$CC" 'BEGIN { printf "%.1f", b - a }')
echo "spurs ($corner): the set's CPU $cpu s (user + system, $jobs processes, $wall s wall); with the plot's runs $cpu_all s" | tee "$dir/cpu.txt" >&2
fi
for f in cases.csv worst.txt table.md pn_word.txt pn_mash.csv pn_sq.csv; do [ -s "$dir/$f" ] || fail "no $dir/$f"; done
pw=$(cat "$dir/pn_word.txt")

# the plots (gnuplot, small PNGs)
out=$root/docs/plots
mkdir -p "$out"
for m in mash sq; do
  for p in nominal 3sigma; do
    awk -F, -v m="$m" -v p="$p" 'NR > 1 && $4 == m && $5 == "on" && $6 == p { print $1, $9, ($7 == "line") ? 1 : 0 }' \
      "$dir/cases.csv" | sort -g > "$dir/plot_${m}_$p.dat"
  done
done
label="make spurs CORNER=$corner (fit $(basename "$fit"), commit $(git -C "$root" rev-parse --short HEAD)); open-loop records, cancellation on"
gnuplot <<END
set terminal pngcairo size 900,520 font ",10" noenhanced
set output "$out/spurs.png"
set title "Largest fractional spur by word (a filled point: a line; open: the bound below which none stands)\n$label"
set xlabel "word N (NINT + FRAC/65536)"
set ylabel "dBc"
set grid
set key outside right top
set xrange [12.7:19.3]
plot "$dir/plot_mash_3sigma.dat" using 1:(\$3 == 1 ? \$2 : 1/0) with points pt 7 ps 0.8 lc rgb "#c00000" title "MASH 1-1, 3sigma", \
     "" using 1:(\$3 == 0 ? \$2 : 1/0) with points pt 6 ps 0.8 lc rgb "#c00000" notitle, \
     "$dir/plot_mash_nominal.dat" using 1:(\$3 == 1 ? \$2 : 1/0) with points pt 5 ps 0.6 lc rgb "#ff9090" title "MASH 1-1, nominal", \
     "" using 1:(\$3 == 0 ? \$2 : 1/0) with points pt 4 ps 0.6 lc rgb "#ff9090" notitle, \
     "$dir/plot_sq_3sigma.dat" using 1:(\$3 == 1 ? \$2 : 1/0) with points pt 7 ps 0.8 lc rgb "#0040c0" title "segmented quantizer, 3sigma", \
     "" using 1:(\$3 == 0 ? \$2 : 1/0) with points pt 6 ps 0.8 lc rgb "#0040c0" notitle, \
     "$dir/plot_sq_nominal.dat" using 1:(\$3 == 1 ? \$2 : 1/0) with points pt 5 ps 0.6 lc rgb "#80b0ff" title "segmented quantizer, nominal", \
     "" using 1:(\$3 == 0 ? \$2 : 1/0) with points pt 4 ps 0.6 lc rgb "#80b0ff" notitle, \
     -60 with lines dt 2 lc rgb "#606060" title "-60 dBc", -50 with lines dt 3 lc rgb "#606060" title "-50 dBc"
END
for m in mash sq; do
  for p in nominal 3sigma; do
    awk -F, -v p="$p" '$1 == "spec" && $5 == p { print $6, $7 }' "$dir/pn_$m.csv" > "$dir/pn_${m}_$p.dat"
    awk -F, -v p="$p" '$1 == "line" && $5 == p { print $6, $7 }' "$dir/pn_$m.csv" | sort -k2 -g -r | head -n 8 > "$dir/ln_${m}_$p.dat"
  done
done
gnuplot <<END
set terminal pngcairo size 900,560 font ",10" noenhanced
set output "$out/spurs_pn.png"
set title "Modulator path's phase noise L(f) at word $pw (lines: dBc, their 8 largest a case marked)\n$label"
set logscale x
set format x "%.0s%c"
set xlabel "offset (Hz)"
set ylabel "L(f) dBc/Hz (curves), line level dBc (points)"
set grid
set key outside right top
set xrange [1e4:1.25e8]
set yrange [-170:-20]
plot "$dir/pn_mash_3sigma.dat" using 1:2 with lines lc rgb "#c00000" title "MASH 1-1, 3sigma", \
     "$dir/pn_mash_nominal.dat" using 1:2 with lines lc rgb "#ff9090" title "MASH 1-1, nominal", \
     "$dir/pn_sq_3sigma.dat" using 1:2 with lines lc rgb "#0040c0" title "segmented quantizer, 3sigma", \
     "$dir/pn_sq_nominal.dat" using 1:2 with lines lc rgb "#80b0ff" title "segmented quantizer, nominal", \
     "$dir/ln_mash_3sigma.dat" using 1:(-170):(0):(\$2 + 170) with vectors nohead lw 2 lc rgb "#c00000" notitle, \
     "$dir/ln_mash_3sigma.dat" using 1:2 with points pt 7 lc rgb "#c00000" title "lines, MASH 1-1, 3sigma", \
     "$dir/ln_sq_3sigma.dat" using 1:(-170):(0):(\$2 + 170) with vectors nohead lw 2 lc rgb "#0040c0" notitle, \
     "$dir/ln_sq_3sigma.dat" using 1:2 with points pt 7 lc rgb "#0040c0" title "lines, segmented quantizer, 3sigma", \
     "$dir/ln_sq_nominal.dat" using 1:2 with points pt 6 lc rgb "#80b0ff" title "lines, segmented quantizer, nominal"
END
echo "spurs ($corner): wrote $dir/table.md, $dir/worst.txt, $out/spurs.png, $out/spurs_pn.png" >&2
cat "$dir/worst.txt"
