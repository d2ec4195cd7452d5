#!/bin/sh
# benches/osc/run.sh CORNER [MODE] [IC]
#   CORNER: tt | ss | ff
#   MODE:   full  (16 bands x 5 vc, then the 4.1/4.8 GHz points)      default at tt
#           quick (bands 0 and 15 at the extreme vc, the bands nearest 4.1 and 4.8 GHz)
#           point BAND VCA VCB  (one point, printed)
#   IC:     op (default: .ic on the op/on pair) | inner (on p1/n1) | none
# Writes build/osc/CORNER/{header.sp,.spiceinit,pts/,tuning.csv,results.txt}.
# Each point is one ngspice run; figures are printed by ngspice ("name = value").
set -e
CORNER=${1:-tt}
MODE=${2:-full}
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
OUT=$ROOT/build/osc/$CORNER
IC=${IC:-op}
mkdir -p "$OUT/pts"
case $CORNER in
  tt) MOD=TT; TEMP=25;  VDD=0.7;   SPR=1.0; SCALE=100 ;;
  ss) MOD=SS; TEMP=125; VDD=0.665; SPR=1.2; SCALE=55 ;;
  ff) MOD=FF; TEMP=-40; VDD=0.735; SPR=0.8; SCALE=125 ;;
  *) echo "unknown corner $CORNER" >&2; exit 2 ;;
esac
WIRESCALE=${WIRESCALE:-1}
cat > "$OUT/header.sp" <<EOH
* corner $CORNER (written by benches/osc/run.sh)
.include ${PDK_ROOT:-/opt/pdk}/asap7/models/ngspice/7nm_$MOD.pm
.temp $TEMP
.param vdd=$VDD rspread=$SPR cspread=$SPR wirescale=$WIRESCALE
EOH
cat > "$OUT/.spiceinit" <<EOH
set num_threads=1
set ng_nomodcheck
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
EOH
case $IC in
  op)    ICLINE=".ic v(op)={vdd} v(on)=0" ;;
  inner) ICLINE=".ic v(xr.p1)={vdd} v(xr.n1)=0" ;;
  none)  ICLINE="* no .ic" ;;
esac

# sim length: 19 cycles of a pessimistic (low) frequency guess for the band, in ps;
# a point whose measure fails is rerun once with 2.5x the length.
tstop_ps() { # band mult
  echo $(( (19000000 / ((2000 + 250 * $1) * SCALE / 100)) * $2 / 10 ))
}

# run_point NAME BAND VCA VCB -> prints the point's figures, leaves pts/NAME.log
run_point() {
  name=$1; b=$2; va=$3; vb=$4
  for mult in 10 25; do
    ts=$(tstop_ps "$b" $mult)p
    {
      echo "* osc point $name: corner $CORNER band $b vca $va vcb $vb"
      echo ".include header.sp"
      echo ".param vca_v=$va vcb_v=$vb bcode=$b"
      echo ".include $ROOT/circuits/kc_ring.sp"
      echo ".include $ROOT/circuits/kc_buf.sp"
      sed -e "s|@TSTOP@|$ts|g" -e "s|@IC@|$ICLINE|" "$ROOT/benches/osc/osc_body.sp"
    } > "$OUT/pts/$name.sp"
    ( cd "$OUT" && ngspice -b "pts/$name.sp" > "pts/$name.log" 2>&1 ) || true
    if grep -q -i -E "error|aborted|timestep too small" "$OUT/pts/$name.log"; then
      continue
    fi
    grep -E "^(f_ghz|p_ring_uw|p_buf_uw|duty_pct|vop_max|vop_min|vsr_avg) = [^ ]+$" "$OUT/pts/$name.log" \
      | sed "s/^/$name./"
    return 0
  done
  echo "$name.failed = 1   (see $OUT/pts/$name.log)"
  return 0
}

fval() { # name -> f_ghz of an already printed point
  sed -n "s/^$1\.f_ghz *= *//p" "$OUT/results.txt" | head -1
}
lt() { awk "BEGIN{exit !($1 < $2)}"; }   # numeric comparison only (picks points; computes no figure)

VCS="0.20 0.275 0.35 0.425 0.50"
case $MODE in
  point) run_point "p_b$3_a$4_b$5" "$3" "$4" "$5"; exit 0 ;;
esac
: > "$OUT/results.txt"
START=$(date +%s)
NPTS=0
if [ "$MODE" = full ]; then BANDS="0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15"; else BANDS=""; fi
for b in $BANDS; do
  for v in $VCS; do
    run_point "b${b}_v$v" $b $v $v >> "$OUT/results.txt"; NPTS=$((NPTS+1))
  done
done
if [ "$MODE" = quick ]; then
  for b in 0 15; do for v in 0.20 0.50; do
    run_point "b${b}_v$v" $b $v $v >> "$OUT/results.txt"; NPTS=$((NPTS+1))
  done; done
fi
# band nearest a target at vc = 0.35: bisection on the (monotonic) band code
nearest() { # target -> band
  lo=0; hi=15
  while [ $((hi - lo)) -gt 1 ]; do
    mid=$(( (lo + hi) / 2 ))
    f=$(fval "b${mid}_v0.35")
    if [ -z "$f" ]; then run_point "b${mid}_v0.35" $mid 0.35 0.35 >> "$OUT/results.txt"; NPTS=$((NPTS+1)); f=$(fval "b${mid}_v0.35"); fi
    if lt "$f" "$1"; then lo=$mid; else hi=$mid; fi
  done
  for e in $lo $hi; do
    if [ -z "$(fval "b${e}_v0.35")" ]; then run_point "b${e}_v0.35" $e 0.35 0.35 >> "$OUT/results.txt"; NPTS=$((NPTS+1)); fi
  done
  flo=$(fval "b${lo}_v0.35"); fhi=$(fval "b${hi}_v0.35")
  if awk "BEGIN{exit !(($1 - $flo) < ($fhi - $1))}"; then echo $lo; else echo $hi; fi
}
B41=$(nearest 4.1)
B48=$(nearest 4.8)
echo "band_4g1 = $B41" >> "$OUT/results.txt"
echo "band_4g8 = $B48" >> "$OUT/results.txt"
# split-input differential sensitivity at the 4.1 GHz band: (0.30, 0.40) against (0.35, 0.35)
run_point "split_b${B41}" $B41 0.30 0.40 >> "$OUT/results.txt"; NPTS=$((NPTS+1))
run_point "splitrev_b${B41}" $B41 0.40 0.30 >> "$OUT/results.txt"; NPTS=$((NPTS+1))
END=$(date +%s)
NPTS=$(grep -c "\.f_ghz = " "$OUT/results.txt" || true)
echo "points_run = $NPTS" >> "$OUT/results.txt"
echo "wall_s_per_point = $(( (END - START) / (NPTS > 0 ? NPTS : 1) ))" >> "$OUT/results.txt"
# compact table: band, vc, f_ghz (reformatting of printed values only)
echo "band,vc,f_ghz" > "$OUT/tuning.csv"
sed -n 's/^b\([0-9]*\)_v\([0-9.]*\)\.f_ghz *= *\(.*\)$/\1,\2,\3/p' "$OUT/results.txt" | sort -t, -k1,1n -k2,2n >> "$OUT/tuning.csv"
# band figures: kcmeas when built, else the interim ngspice summary deck
# (the ngspice summary deck also gives kvco per band, which kcmeas bands does not; its band
#  figures, prefixed "bands.", are a cross-check of kcmeas)
if [ -x "$ROOT/build/meas/kcmeas" ]; then
  "$ROOT/build/meas/kcmeas" bands --table "$OUT/tuning.csv" >> "$OUT/results.txt" 2>&1 || true
fi
sh "$ROOT/benches/osc/bands_summary.sh" "$OUT" >> "$OUT/results.txt"
cat "$OUT/results.txt"
