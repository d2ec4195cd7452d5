#!/bin/sh
# benches/pfdcp/run.sh CORNER [dc|gain|sweep|all]
# Runs the pump / PFD benches of kc_pfd, kc_cp and kc_bias at one corner (tt, ss, ff).
# Writes build/pump/CORNER/header.sp (scripts/header.sh's corner lines: models, .temp, vdd, rspread,
# cspread, as the sign-off command writes them; then wirescale) and
# .spiceinit (one thread, OSDI BSIM-CMG), runs each deck there one at a time, checks every log
# for "Error", "aborted" and "Timestep too small" (ASAP7 may abort with exit code 0), and
# collects the decks' "name = value" lines into build/pump/CORNER/results.txt.
#   dc    : pump_dc.sp    (Icp up/dn at 0.28/0.35/0.42 V, the control window, and 0.20/0.50 V, at
#           each csel; mismatch over the window and over all points; off-half leakage)
#   csel  : csel_inj.sp   (charge into lfa/lfb when csel changes, pump idle)
#   freq  : pfdcp_freq.sp (frequency detection: div at 200 and 300 MHz, sign of the net charge)
#   gain  : pfdcp_gain.sp (gain, static phase offset, reset pulse, skew, power)
#   sweep : pfdcp_q.sp at dt in {-300,-100,-30,-10,0,10,30,100,300} ps, each also read by
#           build/meas/kcmeas charge (cross-check of the ngspice integral)
#   ls    : the low-spur configuration (benches/pfdcp/ls.sh): kc_pfd's en shaped as kc_div's DAC pulse, ls = 1,
#           the charge a period against pe = 0 .. 7.5 VCO periods at 4.1 GHz for W = 4 and 2 VCO periods, and the
#           plain PFD (ls = 0) over the same phases: ls_gain_ratio*, ls_pe0_ps_w4/_w2, ls_resid_max_fc*
#   all   : dc csel freq gain sweep ls (default at tt); ss and ff default to dc csel gain ls
# Environment: WIRESCALE (default 1), KCMEAS (default ROOT/build/meas/kcmeas), PUMP_OUT (the run folder,
# default ROOT/build/pump/CORNER).
set -eu
CORNER=${1:?usage: run.sh tt|ss|ff [dc|gain|sweep|all]}
HERE=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$HERE/../.." && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
WIRESCALE=${WIRESCALE:-1}
KCMEAS=${KCMEAS:-$ROOT/build/meas/kcmeas}
export PDK_ROOT
case "$CORNER" in
  tt) DEFAULT="dc csel freq gain sweep ls" ;;
  ss|ff) DEFAULT="dc csel gain ls" ;;
  *) echo "run.sh: unknown corner $CORNER" >&2; exit 2 ;;
esac
WHAT=${2:-default}
[ "$WHAT" = default ] && WHAT=$DEFAULT
[ "$WHAT" = all ] && WHAT="dc csel freq gain sweep ls"
OUT=${PUMP_OUT:-$ROOT/build/pump/$CORNER}
mkdir -p "$OUT"
cd "$OUT"
cat > .spiceinit <<EOI
set num_threads=1
set ng_nomodcheck
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
EOI
{ bash "$ROOT/scripts/header.sh" "$CORNER"
  echo ".param wirescale=$WIRESCALE"; } > header.sp
: > results.txt
echo "corner = $CORNER" >> results.txt

check() { # log
  if grep -qiE "error|aborted|timestep too small" "$1"; then
    echo "run.sh: $1 reports a failure:" >&2
    grep -iE "error|aborted|timestep too small" "$1" | head -5 >&2
    exit 1
  fi
}
figs() { # log [prefix]
  grep -E '^[a-z][a-z0-9_.]* = [-+0-9.eE]+$' "$1" | sed "s/^/${2:-}/" >> results.txt
}
sim() { # deck log
  t0=$(date +%s)
  ngspice -b "$HERE/$1" > "$2" 2>&1 || { echo "run.sh: ngspice failed on $1" >&2; tail -5 "$2" >&2; exit 1; }
  t1=$(date +%s)
  echo "wall_s_${2%.log} = $((t1 - t0))" >> results.txt
  check "$2"
}

for w in $WHAT; do
  case "$w" in
    dc)   sim pump_dc.sp dc.log;     figs dc.log ;;
    csel) sim csel_inj.sp csel.log;   figs csel.log ;;
    freq) sim pfdcp_freq.sp freq.log; figs freq.log ;;
    gain) sim pfdcp_gain.sp gain.log; figs gain.log ;;
    sweep)
      for d in -300 -100 -30 -10 0 10 30 100 300; do
        tag=$(echo "$d" | sed 's/^-/m/; s/^\([0-9]\)/p\1/')
        echo ".param dt=${d}p" > dt.sp
        sim pfdcp_q.sp "q_$tag.log"
        figs "q_$tag.log" "dt_${tag}_"
        mv q.dat "q_$tag.dat"
        if [ -x "$KCMEAS" ]; then
          "$KCMEAS" charge --wave "q_$tag.dat" --current 'i(va)' --t0 12.5e-9 --period 4e-9 \
            --periods 1 > "kcmeas_$tag.txt"
          sed "s/^/dt_${tag}_kcmeas_/" "kcmeas_$tag.txt" >> results.txt
        else
          echo "run.sh: $KCMEAS not built; sweep figures from ngspice .meas only" >&2
        fi
      done ;;
    ls)
      # bash (ls.sh's functions), in this run folder: header.sp and .spiceinit as the other decks'
      bash -c '. "$1/ls.sh" && ls_run "$2" "$3"' ls "$HERE" "$ROOT" "$KCMEAS" > ls.fig || { echo "run.sh: the ls check failed" >&2; exit 1; }
      cat ls.fig >> results.txt ;;
    *) echo "run.sh: unknown bench $w" >&2; exit 2 ;;
  esac
done
cat results.txt
