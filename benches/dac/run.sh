#!/usr/bin/env bash
# DAC bench runner: benches/dac/run.sh CORNER [OUTDIR] [CASE...]
#   CORNER tt|ss|ff; OUTDIR default build/dac/CORNER; CASES default "a35 b35 a20 a50" at tt, "a35" else
#   case aNN / bNN: output into lfa (csel=1) / lfb (csel=0) with both filter sources at 0.NN V.
# Writes OUTDIR/<case>/{header.sp,top.sp,.spiceinit,log.txt} and OUTDIR/figures.txt (name = value lines,
# the lfa/0.35 V case unsuffixed, the others suffixed _<case>). Fails on any ngspice error or abort.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
corner=${1:?usage: run.sh tt|ss|ff [OUTDIR] [CASES]}
out=${2:-$root/build/dac/$corner}
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
case $corner in
  tt) m=TT; temp=25;  vdd=0.7;   sp=1.0; def="a35 b35 a20 a50";;
  ss) m=SS; temp=125; vdd=0.665; sp=1.2; def="a35";;
  ff) m=FF; temp=-40; vdd=0.735; sp=0.8; def="a35";;
  *) echo "run.sh: unknown corner $corner" >&2; exit 2;;
esac
cases="${*:3}"; [ -n "$cases" ] || cases=$def
mkdir -p "$out"; out=$(cd "$out" && pwd); : > "$out/figures.txt"
for c in $cases; do
  half=${c:0:1}; v=${c:1}
  [ "$half" = a ] && cs=1 || cs=0
  d="$out/$c"; mkdir -p "$d"
  "$root/scripts/spiceinit.sh" > "$d/.spiceinit"
  cat > "$d/header.sp" <<H
.include $PDK_ROOT/asap7/models/ngspice/7nm_$m.pm
.temp $temp
.param vdd=$vdd rspread=$sp cspread=$sp wirescale=${WIRESCALE:-1}
.param vlf=0.$v cselv=$cs
H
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
