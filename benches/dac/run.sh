#!/usr/bin/env bash
# DAC bench runner: benches/dac/run.sh CORNER [OUTDIR] [CASE...]
#   CORNER tt|ss|ff; OUTDIR default build/dac/CORNER; CASES default "a35 b35 a20 a50" at tt, "a35" else
#   case aNN / bNN: output into lfa (csel=1) / lfb (csel=0) with both filter sources at 0.NN V.
# Writes OUTDIR/<case>/{header.sp,top.sp,.spiceinit,log.txt} and OUTDIR/figures.txt (name = value lines,
# the lfa/0.35 V case unsuffixed, the others suffixed _<case>). Fails on any ngspice error or abort.
# header.sp: the corner's lines from scripts/header.sh (those the sign-off command writes), then
# wirescale (WIRESCALE, default 1) and the case's vlf and cselv.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
corner=${1:?usage: run.sh tt|ss|ff [OUTDIR] [CASES]}
out=${2:-$root/build/dac/$corner}
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
case $corner in
  tt) def="a35 b35 a20 a50";;
  ss|ff) def="a35";;
  *) echo "run.sh: unknown corner $corner" >&2; exit 2;;
esac
cases="${*:3}"; [ -n "$cases" ] || cases=$def
mkdir -p "$out"; out=$(cd "$out" && pwd); : > "$out/figures.txt"
for c in $cases; do
  half=${c:0:1}; v=${c:1}
  [ "$half" = a ] && cs=1 || cs=0
  d="$out/$c"; mkdir -p "$d"
  "$root/scripts/spiceinit.sh" > "$d/.spiceinit"
  { bash "$root/scripts/header.sh" "$corner"
    echo ".param wirescale=${WIRESCALE:-1}"
    echo ".param vlf=0.$v cselv=$cs"; } > "$d/header.sp"
  cat > "$d/top.sp" <<T
* kc_dac charge-per-pulse bench, corner $corner, case $c
.include $d/header.sp
.include $root/circuits/kc_dac.sp
.include $here/dac_tb.sp
.end
T
  t0=$(date +%s)
  (cd "$d" && ngspice -b top.sp > log.txt 2>&1) || { echo "run.sh: ngspice failed ($d/log.txt)" >&2; exit 1; }
  t1=$(date +%s)
  if grep -Eiq "error|aborted|timestep too small|failed" "$d/log.txt"; then
    echo "run.sh: $corner $c: error in $d/log.txt" >&2; grep -Ei "error|aborted|timestep too small|failed" "$d/log.txt" | head >&2; exit 1; fi
  sfx=""; [ "$c" = a35 ] || sfx="_$c"
  grep -E "^[a-z_0-9]+ += " "$d/log.txt" | grep -v "from=" | sed -E "s/^([a-z_0-9]+) += +/\1$sfx = /" >> "$out/figures.txt"
  echo "wall_s$sfx = $((t1-t0))" >> "$out/figures.txt"
done
cat "$out/figures.txt"
