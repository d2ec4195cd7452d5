#!/bin/bash
# kc_div block bench runner.
#   run.sh CORNER OUTDIR seq  FIN_GHZ WAVE SEQFILE DLY   interval test on a sequence of m
#   run.sh CORNER OUTDIR fix  FIN_GHZ WAVE N             constant-N test (frequency search)
#   run.sh CORNER OUTDIR fmax N                          stepped search of the highest working fin
#   run.sh CORNER OUTDIR suite                           the standard set for that corner
# CORNER: tt | ss | ff. WAVE: sq (rail to rail, 20 ps edges) | sin (0.7 V pp). DLY: delay of the m
# change after each divo rising edge, an ngspice expression (1n, 4*tp+20p, 4*tp+300p).
# W4 (environment, 0 unless set): the divider's input w4, the DAC pulse's length: 0, en high 2 VCO periods
# (the MASH mode); 1, en = divo, 4 VCO periods (the segmented quantizer's mode). The checks follow it.
# Prints "name = value" lines; logs and decks stay under OUTDIR.
# The corner header is scripts/header.sh's (the lines the sign-off command writes), then wirescale and
# the run's own parameters. The divider's intervals are counted by kcmeas intervals (build/meas/kcmeas,
# `make meas`) on a wrdata file of ckp and divo: clock rising edges between successive divo rising edges,
# from the third divo edge on, compared with the expected m sequence. ngspice's .meas lines give the divo
# and en high times and en's position; every run's log is checked for errors and aborts.
set -u
BENCH=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$BENCH/../.." && pwd)
CORNER=$1; OUT=$2; MODE=$3; shift 3
mkdir -p "$OUT"; OUT=$(cd "$OUT" && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PDK=$PDK_ROOT
KCMEAS=${KCMEAS:-$ROOT/build/meas/kcmeas}
[ -x "$KCMEAS" ] || { echo "run.sh: no $KCMEAS (make meas)" >&2; exit 2; }
HEADER=$(bash "$ROOT/scripts/header.sh" "$CORNER") || exit 2
VDD=$(printf '%s\n' "$HEADER" | sed -n 's/^\.param vdd=\([0-9.]*\)$/\1/p')
[ -n "$VDD" ] || { echo "run.sh: the corner header sets no vdd" >&2; exit 2; }
N0=16   # startup modulus: every run starts with m = 16 for the first three edges
W4=${W4:-0}
# en's length in VCO periods for the run's W4 (read where the checks are written: a run sets W4 for itself)
enp() { case $W4 in 0) echo 2 ;; 1) echo 4 ;; *) echo "run.sh: W4 must be 0 or 1, got '$W4'" >&2; return 1 ;; esac; }
enp > /dev/null || exit 2

spiceinit() { cat > "$1/.spiceinit" <<EOT
set num_threads=1
set ng_nomodcheck
osdi $PDK/asap7/models/osdi/bsimcmg.osdi
EOT
}
header() { # dir fin_ghz tstop tmax tpw extra
  cat > "$1/header.sp" <<EOT
$HEADER
.param wirescale=1
$6
.param fin=${2}e9 tp={1/fin}
.param tstop=$3 tmax=$4 tpw=$5
EOT
}
deck() { # dir wave [wave]: with a third argument, the run also writes ckp and divo to iv.txt for kcmeas
  local ctl=""
  [ -n "${3:-}" ] && ctl=".control
set wr_singlescale
set wr_vecnames
run
wrdata iv.txt v(ckp) v(divo)
quit
.endc"
  cat > "$1/deck.sp" <<EOT
* kc_div bench, corner $CORNER
.include header.sp
.include $ROOT/circuits/kc_div.sp
.include $BENCH/clk_$2.sp
.include stim.sp
$ctl
.include $BENCH/div_tb.sp
EOT
}
bits() { # N -> "m0 m1 m2 m3 m4" as 0/1
  local n=$1; echo $((n&1)) $(((n>>1)&1)) $(((n>>2)&1)) $(((n>>3)&1)) $(((n>>4)&1)); }
runng() { # dir -> runs ngspice, checks log, returns 0 if clean
  # A deck's .control block (run, wrdata, quit) runs the .tran once: its quit ends ngspice before the
  # batch mode's own run of it.
  ( cd "$1" && ngspice -b deck.sp > log.txt 2>&1 )
  if grep -qE "Error|ERROR|aborted|imestep too small" "$1/log.txt"; then echo "sim_error = 1 ($1/log.txt)"; return 1; fi
  return 0; }
# checks over rises [first..first+L]: high times of divo and en (the intervals are kcmeas's)
meas_lines() { # first expected... ; if E0 is set (seq mode), en is measured at each expected edge
  local first=$1; shift; local j=0 his="0" ens="0" S=0 np; np=$(enp) || return 1
  for ((j=0;j<=$#;j++)); do echo ".meas tran r$((first+j)) when v(divo)={vdd/2} rise=$((first+j))"; done; j=0
  for n in "$@"; do
    local a=$((first+j)) b=$((first+j+1))
    echo ".meas tran hi$a trig v(divo) val={vdd/2} rise=$a targ v(divo) val={vdd/2} fall=$a"
    if [ -n "${E0:-}" ]; then
      # en pulse that starts within a quarter period before the expected divo edge j (e0 + S_j tp)
      echo ".meas tran enr$a when v(en)={vdd/2} rise=1 td={e0+$S*tp-tp/4}"
      echo ".meas tran eh$a trig v(en) val={vdd/2} rise=1 td={e0+$S*tp-tp/4} targ v(en) val={vdd/2} fall=1 td={e0+$S*tp-tp/4}"
      echo ".meas tran es$a param='abs(enr$a-r$a) > 0.25*tp ? 1 : 0'"
      ens="$ens+es$a"
    else
      echo ".meas tran eh$a trig v(en) val={vdd/2} rise=$a targ v(en) val={vdd/2} fall=$a"
    fi
    his="$his+(abs(hi$a/tp-4)>0.25?1:0)"; ens="$ens+(abs(eh$a/tp-$np)>0.25?1:0)"
    j=$((j+1)); S=$((S+n))
  done
  echo ".meas tran hi_errors param='$his'"
  echo ".meas tran en_errors param='$ens'"
  echo ".meas tran divo_high_periods param='hi$first/tp'"
  echo ".meas tran en_high_periods param='eh$first/tp'"
  [ -n "${E0:-}" ] && echo ".meas tran en_minus_divo_ps param='(enr$first-r$first)*1e12'"; true
}
figs() { grep -E "^(hi_errors|en_errors|divo_high_periods|en_high_periods|en_minus_divo_ps|power_mw|e0) " "$1/log.txt" | awk '{print $1" = "$3}'; }
# kcmeas intervals on the run's iv.txt: dir expected-list(comma) min-count -> prints errors and
# intervals_counted; returns 1 if kcmeas cannot measure or counts fewer intervals than min-count.
intervals() {
  local vth; vth=$(echo "$VDD/2" | bc -l)
  if ! "$KCMEAS" intervals --wave "$1/iv.txt" --clk 'v(ckp)' --div 'v(divo)' --vth "$vth" --skip 2 \
       --expect "$2" > "$1/intervals.txt" 2> "$1/intervals.err"; then
    echo "kcmeas_failed = 1 ($1/intervals.err: $(head -c 200 "$1/intervals.err"))"; return 1; fi
  local n; n=$(sed -n 's/^count = //p' "$1/intervals.txt")
  sed -n 's/^errors = /errors = /p; s/^count = /intervals_counted = /p' "$1/intervals.txt"
  [ "$n" -ge "$3" ] || { echo "too_few_intervals = 1 ($n counted, $3 needed)"; return 1; }
}
tp_ps() { echo "1000/$1" | bc -l; }
w4src() { echo "Vw4 w4 0 $( [ "$W4" = 1 ] && echo '{vdd}' || echo 0 )"; }

do_fix() { # fin wave N
  local fin=$1 wave=$2 n=$3; local d="$OUT/fix_${wave}_${fin}_N$3_w$W4"; mkdir -p "$d"; spiceinit "$d"
  local tstop; tstop=$(echo "(3*$N0 + 5*$n + 2) / $fin" | bc -l); tstop="${tstop}n"
  header "$d" "$fin" "$tstop" 2p "{(3*$N0+$n)*tp}" ""
  read b0 b1 b2 b3 b4 <<< "$(bits $n)"
  { for i in 0 1 2 3 4; do eval v=\$b$i; echo "Vm$i m$i 0 $( [ $v = 1 ] && echo '{vdd}' || echo 0 )"; done
    w4src; meas_lines 3 $n $n $n; } > "$d/stim.sp"
  deck "$d" "$wave" iv; local t0=$SECONDS
  runng "$d" || { echo "pass = 0"; return 1; }
  if grep -q "failed" "$d/log.txt"; then echo "meas_failed = 1"; echo "pass = 0"; return 1; fi
  figs "$d"; echo "w4 = $W4"; echo "wall_s = $((SECONDS-t0))"
  intervals "$d" "$n" 3 || { echo "pass = 0"; return 1; }
  local e; e=$( { grep -E "^(hi_errors|en_errors) " "$d/log.txt"; grep -E "^errors " "$d/intervals.txt"; } | awk '{s+=$3} END{print s+0}')
  [ "$e" = 0 ] && echo "pass = 1" || echo "pass = 0"
}

do_seq() { # fin wave seqfile dly
  local fin=$1 wave=$2 sf=$3 dly=$4; local tag; tag=$(basename "$sf" .txt)_${wave}_${fin}_$(echo "$dly" | tr -c 'a-z0-9\n' '_')_w$W4
  local seq; seq=($(cat "$sf")); local L=${#seq[@]}
  [ "${seq[0]}" = $N0 ] || { echo "sequence must start with $N0"; return 2; }
  # pass 1: find the third divo rising edge with m = N0 (same start-up as pass 2)
  local d1="$OUT/seq_${tag}_p1"; mkdir -p "$d1"; spiceinit "$d1"
  local t1; t1=$(echo "(5*$N0 + 2) / $fin" | bc -l)
  header "$d1" "$fin" "${t1}n" 1p 1n ""
  read b0 b1 b2 b3 b4 <<< "$(bits $N0)"
  { for i in 0 1 2 3 4; do eval v=\$b$i; echo "Vm$i m$i 0 $( [ $v = 1 ] && echo '{vdd}' || echo 0 )"; done
    w4src; echo ".meas tran e0 when v(divo)={vdd/2} rise=3"; } > "$d1/stim.sp"
  deck "$d1" "$wave"; local ts=$SECONDS
  runng "$d1" || { echo "pass = 0"; return 1; }
  local e0; e0=$(grep -E "^e0 " "$d1/log.txt" | awk '{print $3}')
  [ -n "$e0" ] || { echo "e0 failed"; echo "pass = 0"; return 1; }
  # pass 2: m steps ~dly after each rising edge; edge j at e0 + S_j*tp
  local d="$OUT/seq_${tag}"; mkdir -p "$d"; spiceinit "$d"
  local S=0 j; local tot=0; for n in "${seq[@]}"; do tot=$((tot+n)); done
  header "$d" "$fin" "{e0+($tot+2)*tp}" 1p "{e0}" ".param e0=$e0 dly=$dly"
  { for i in 0 1 2 3 4; do
      local line="Vm$i m$i 0 pwl(0 {$(( (N0>>i)&1 ))*vdd}"
      S=0; local prev=$(( (N0>>i)&1 ))
      for ((j=0;j<L-1;j++)); do
        local nx=$(( (${seq[j+1]}>>i)&1 ))
        line="$line {e0+$S*tp+dly} {$prev*vdd} {e0+$S*tp+dly+20p} {$nx*vdd}"
        prev=$nx; S=$((S+${seq[j]}))
      done
      echo "$line)"
    done
    w4src; E0=$e0 meas_lines 3 "${seq[@]}"; } > "$d/stim.sp"
  deck "$d" "$wave" iv
  runng "$d" || { echo "pass = 0"; return 1; }
  if grep -q "failed" "$d/log.txt"; then echo "meas_failed = 1"; grep failed "$d/log.txt" | head -3; echo "pass = 0"; return 1; fi
  figs "$d"; echo "w4 = $W4"; echo "intervals_checked = $L"; echo "wall_s = $((SECONDS-ts))"
  local list; list=$(IFS=,; echo "${seq[*]}")
  intervals "$d" "$list" "$L" || { echo "pass = 0"; return 1; }
  local e; e=$( { grep -E "^(hi_errors|en_errors) " "$d/log.txt"; grep -E "^errors " "$d/intervals.txt"; } | awk '{s+=$3} END{print s+0}')
  [ "$e" = 0 ] && echo "pass = 1" || echo "pass = 0"
}

do_fmax() { # N : step up from 4.8 GHz; fmax = last passing step
  local n=$1 best=0
  for f in 4.8 5.5 6.0 6.5 7.0 7.5 8.0 8.5 9.0 10.0; do
    if do_fix "$f" sq "$n" > "$OUT/fmax_N${n}_$f.txt"; grep -q "^pass = 1" "$OUT/fmax_N${n}_$f.txt"; then best=$f; else break; fi
  done
  echo "fmax_ghz_N$n = $best"
}

case $MODE in
  seq)  do_seq "$@" ;;
  fix)  do_fix "$@" ;;
  fmax) do_fmax "$@" ;;
  suite)
    # tt: 4.1 GHz (power at the nominal 16.4), ss and ff: 4.8 GHz (top of the range)
    case $CORNER in tt) F=4.1 ;; *) F=4.8 ;; esac
    echo "corner = $CORNER"; echo "fin_ghz = $F"
    do_seq $F sq "$BENCH/seq_cover.txt" 1n | tee "$OUT/s_cover.txt"
    do_seq $F sq "$BENCH/seq_mash.txt" 1n | tee "$OUT/s_mash.txt"
    do_seq $F sin "$BENCH/seq_mash.txt" 1n | tee "$OUT/s_mash_sin.txt"
    # contract ends: m changes right after divo falls, and 300 ps later
    do_seq $F sq "$BENCH/seq_mash.txt" '{4*tp+20p}' | tee "$OUT/s_early.txt"
    do_seq $F sq "$BENCH/seq_mash.txt" '{4*tp+300p}' | tee "$OUT/s_late.txt"
    # The segmented quantizer's range (m = NINT + y, y in -2..3) at the frequencies where its ends occur, in
    # its mode (w4 = 1: en = divo, 4 VCO periods), at both contract ends: 10..15 at 3.2 GHz (NINT = 12, word
    # 12.8; N = 10 occurs only at words below 13, at most 3.25 GHz) and 17..22 at 4.8 GHz (NINT = 19, word 19.2)
    W4=1 do_seq 3.2 sq "$BENCH/seq_sq_low.txt" '{4*tp+20p}' | tee "$OUT/s_sq_low_early.txt"
    W4=1 do_seq 3.2 sq "$BENCH/seq_sq_low.txt" '{4*tp+300p}' | tee "$OUT/s_sq_low_late.txt"
    W4=1 do_seq 4.8 sq "$BENCH/seq_sq_high.txt" '{4*tp+20p}' | tee "$OUT/s_sq_high_early.txt"
    W4=1 do_seq 4.8 sq "$BENCH/seq_sq_high.txt" '{4*tp+300p}' | tee "$OUT/s_sq_high_late.txt"
    ok=1; err=0
    for f in cover mash mash_sin early late sq_low_early sq_low_late sq_high_early sq_high_late; do
      grep -q "^pass = 1" "$OUT/s_$f.txt" || ok=0
      e=$(grep "^errors = " "$OUT/s_$f.txt" | awk '{print int($3)}'); err=$((err + ${e:-99}))
    done
    echo "errors = $err"
    # the cover sequence holds every N of 11..21, the segmented quantizer's sequences 10..15 and 17..22; the
    # range is reported as tested
    if grep -q "^pass = 1" "$OUT/s_cover.txt"; then
      grep -q "^pass = 1" "$OUT/s_sq_low_early.txt" && grep -q "^pass = 1" "$OUT/s_sq_low_late.txt" && echo "nmin = 10" || echo "nmin = 11"
      grep -q "^pass = 1" "$OUT/s_sq_high_early.txt" && grep -q "^pass = 1" "$OUT/s_sq_high_late.txt" && echo "nmax = 22" || echo "nmax = 21"
    fi
    # en with w4 = 1 against w4 = 0: its high time and its rise against divo's, at the contract's late end
    sed -n 's/^en_high_periods = /en_high_periods_w4_0 = /p; s/^en_minus_divo_ps = /en_minus_divo_ps_w4_0 = /p' "$OUT/s_late.txt"
    sed -n 's/^en_high_periods = /en_high_periods_w4_1 = /p; s/^en_minus_divo_ps = /en_minus_divo_ps_w4_1 = /p' "$OUT/s_sq_high_late.txt"
    grep "^power_mw" "$OUT/s_mash.txt" | sed "s/^power_mw/power_mw_at_${F}ghz/"
    # KC_DIV_FMAX=0 leaves the two stepped searches out (make wire2x: about an hour a corner otherwise)
    if [ $CORNER != ff ] && [ "${KC_DIV_FMAX:-1}" != 0 ]; then
      do_fmax 11 | tee "$OUT/s_fmax11.txt"; do_fmax 21 | tee "$OUT/s_fmax21.txt"
      a=$(awk '{print $3}' "$OUT/s_fmax11.txt"); b=$(awk '{print $3}' "$OUT/s_fmax21.txt")
      # fmax = the lower of the two stepped searches (a step that fails at either N ends the range)
      if [ "$(echo "$a < $b" | bc)" = 1 ]; then echo "fmax_ghz = $a"; else echo "fmax_ghz = $b"; fi
    fi
    echo "pass = $ok" ;;
  *) echo "unknown mode $MODE"; exit 2 ;;
esac
