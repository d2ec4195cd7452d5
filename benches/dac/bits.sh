#!/usr/bin/env bash
# benches/dac/bits.sh CORNER [SEED...]: the DAC's binary bit weights over mismatch draws (schematic, DC operating
# points; a by-hand bench: make dac-bits CORNER=...; not part of CI). A sibling of benches/dac/mismatch.sh: its
# deck (10 uA into kc_bias's iref, kc_bias's ibdac into kc_dac's iref, ibcmp into a 0.35 V source, kc_cp on
# ibcp; both filter halves at 0.35 V, csel = 1, so the DAC's output goes into lfa's source; KC_MM_V overrides the
# voltage), its draws (scripts/mismatch-draws.sh on every transistor of kc_bias, kc_cp and kc_dac as xb, xcp and
# xdac: seed s here draws what seed s of mismatch.sh draws) and its solver fallback (KLU, then the sparse solver
# with noopiter). Here the pump is idle (up = dn = 0), en is held high, trim 16, and each seed's deck has sixteen
# operating points: the DAC sourcing (sgn = 0) codes 0, 1, 2, 4, 8, 16, 32 and 63, then sinking (sgn = 1) the same.
# The static current of bit i alone is I_i = I(2^i) - I(0) (code 0's current, the dumped array's leakage into the
# half, taken off), for each sign. benches/dac/bit_weights.sh turns the table into the weights
#   w_i = I_i / (2^i I_lsb),   I_lsb = sum_i 2^i I_i / sum_i 4^i   (the seed's own least-squares LSB over the six
# bits, so that a common gain error, which the calibration's trim takes out, is not in the weights)
# and prints a line a seed and sign, then the nominal deck's weights (no draws) and the sample sigma of w_i over
# the seeds per bit and sign (bit_weights.sh's header names every key).
#
# Writes build/dac-bits/CORNER (or $KC_MM_DIR): seed_S/ and nominal/ (deck.sp, log.txt, the drawn netlists),
# currents.txt (the table: RUN SIGN I(0) I(1) I(2) I(4) I(8) I(16) I(32) I(63) in uA, RUN a seed or "nominal")
# and weights.txt (bit_weights.sh's output, also printed). Default seeds 1..20; KC_JOBS parallel ngspice runs
# (default 2); KC_MM_BLOCKS as in mismatch.sh (default "kc_bias kc_cp kc_dac"). Any failed run, missing figure or
# unparsed line: non-zero exit, named.
set -euo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd); root=$(cd "$here/../.." && pwd)
fail() { echo "dac bits: $*" >&2; exit 1; }
corner=${1:?usage: bits.sh CORNER [SEED...]}
shift
case $corner in tt|ss|ff) ;; *) fail "unknown corner '$corner' (tt, ss or ff)";; esac
seeds="$*"; [ -n "$seeds" ] || seeds=$(seq 1 20 | tr '\n' ' ')
for s in $seeds; do [[ "$s" =~ ^[0-9]+$ ]] || fail "a seed is a whole number, not '$s'"; done
jobs=${KC_JOBS:-2}
blocks=${KC_MM_BLOCKS:-kc_bias kc_cp kc_dac}
v=${KC_MM_V:-0.35}
dir=${KC_MM_DIR:-$root/build/dac-bits/$corner}
draws=$root/scripts/mismatch-draws.sh
weights=$here/bit_weights.sh
[ -f "$draws" ] || fail "no $draws (the project's mismatch draws)"
[ -f "$weights" ] || fail "no $weights"
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
command -v ngspice > /dev/null || fail "ngspice is not on PATH"
mkdir -p "$dir"; dir=$(cd "$dir" && pwd); cd "$dir"
bash "$root/scripts/spiceinit.sh" > .spiceinit
export SPICE_USERINIT_DIR=$dir
bash "$root/scripts/header.sh" "$corner" > header.sp
src_bias=$root/circuits/kc_bias.sp src_cp=$root/circuits/kc_cp.sp src_dac=$root/circuits/kc_dac.sp
for f in "$src_bias" "$src_cp" "$src_dac"; do [ -f "$f" ] || fail "no netlist $f"; done
for b in $blocks; do case $b in kc_bias|kc_cp|kc_dac) ;; *) fail "KC_MM_BLOCKS: unknown block $b";; esac; done
codes="0 1 2 4 8 16 32 63"

deck() {  # deck OUT BIAS CP DAC
  {
    echo "* the DAC's bit weights, corner $corner (benches/dac/bits.sh)"
    echo ".include $dir/header.sp"
    echo ".param wirescale=${KC_WIRESCALE:-1}"
    echo ".include $2"; echo ".include $3"; echo ".include $4"
    echo ".options klu rshunt=1e9"
    echo "Vvdd vdd 0 {vdd}"
    echo "Vsoc vsoc 0 {vdd}"
    echo "Iref vsoc iref 10u"
    echo "xb iref ibcp ibdac ibcmp 0 vdd vmid vdd 0 kc_bias"
    echo "Vcmp ibcmp 0 0.35"
    echo "Vcs csel 0 {vdd}"
    echo "Vcsb cselb 0 0"
    echo "Vup up 0 0"
    echo "Vupb upb 0 {vdd}"
    echo "Vdn dn 0 0"
    echo "Vdnb dnb 0 {vdd}"
    echo "Vca cpa 0 $v"
    echo "Vcb cpb 0 $v"
    echo "xcp up upb dn dnb csel cselb cpa cpb ibcp vdd 0 kc_cp"
    echo "Vda dca 0 $v"
    echo "Vdb dcb 0 $v"
    echo "Ven en 0 {vdd}"
    echo "Vsgn sgn 0 0"
    for i in 0 1 2 3 4 5; do echo "Vd$i d$i 0 0"; done
    for i in 0 1 2 3; do echo "Vt$i t$i 0 0"; done
    echo "Vt4 t4 0 {vdd}"
    echo "xdac d0 d1 d2 d3 d4 d5 sgn en t0 t1 t2 t3 t4 csel cselb dca dcb ibdac vdd 0 kc_dac"
    echo ".control"
    for sg in src snk; do
      if [ $sg = snk ]; then echo "alter vsgn dc = @vvdd[dc]"; fi
      for c in $codes; do
        for i in 0 1 2 3 4 5; do
          if (( (c >> i) & 1 )); then echo "alter vd$i dc = @vvdd[dc]"; else echo "alter vd$i dc = 0"; fi
        done
        echo "op"
        if [ $sg = src ]; then echo "let b = i(vda)*1e6"; else echo "let b = -i(vda)*1e6"; fi
        echo "echo \"i_${sg}_c${c}_ua = \$&b\""
      done
    done
    echo ".endc"
    echo ".end"
  } > "$1"
}
bad='aborted|timestep too small|^error|error:|unable to find|unknown (model|subckt)|no such vector|could not find|no convergence'
runck() {  # as mismatch.sh's: KLU, then once with the sparse solver and noopiter; both failing goes into DIR/failed
  rm -f "$1/failed" "$1/retried"
  local rc=0
  ( cd "$1" && ngspice -b deck.sp > log.txt 2>&1 ) || rc=$?
  if [ $rc != 0 ] || grep -Eiq "$bad" "$1/log.txt"; then
    mv "$1/log.txt" "$1/log.klu.txt"
    sed -i -E 's/^\.options klu rshunt=1e9$/.options noopiter rshunt=1e9/' "$1/deck.sp"
    echo "failed under KLU ($(grep -Ei "$bad" "$1/log.klu.txt" | head -n 1)); rerun with the sparse solver and noopiter" > "$1/retried"
    rc=0; ( cd "$1" && ngspice -b deck.sp > log.txt 2>&1 ) || rc=$?
    [ $rc = 0 ] || { echo "ngspice exit status $rc" > "$1/failed"; return 0; }
    if grep -Eiq "$bad" "$1/log.txt"; then grep -Ei "$bad" "$1/log.txt" | head -n 1 > "$1/failed"; fi
  fi
  return 0
}
run_seed() {
  local s=$1 d=$dir/seed_$1 nb=$src_bias nc=$src_cp nd=$src_dac
  mkdir -p "$d"; rm -f "$d/failed"
  for b in $blocks; do
    case $b in
      kc_bias) bash "$draws" "$src_bias" "$s" "$d/kc_bias.sp" kc_bias:xb || { echo "draws of kc_bias" > "$d/failed"; return 0; }; nb=$d/kc_bias.sp ;;
      kc_cp) bash "$draws" "$src_cp" "$s" "$d/kc_cp.sp" kc_cp:xcp || { echo "draws of kc_cp" > "$d/failed"; return 0; }; nc=$d/kc_cp.sp ;;
      kc_dac) bash "$draws" "$src_dac" "$s" "$d/kc_dac.sp" kc_dac:xdac || { echo "draws of kc_dac" > "$d/failed"; return 0; }; nd=$d/kc_dac.sp ;;
    esac
  done
  deck "$d/deck.sp" "$nb" "$nc" "$nd"
  runck "$d"
}
n=0
for s in $seeds; do
  run_seed "$s" &
  n=$((n + 1)); if [ $n -ge "$jobs" ]; then wait -n || true; n=$((n - 1)); fi
done
mkdir -p nominal
deck nominal/deck.sp "$src_bias" "$src_cp" "$src_dac"; runck nominal &
wait
fig() {  # fig FILE NAME
  local x; x=$(sed -n "s/^$2 = \([-+0-9.eE]*\)$/\1/p" "$1" | head -n 1)
  [ -n "$x" ] || fail "no $2 in $1"
  echo "$x"
}
row() {  # row RUN DIR SIGN
  local line="$1 $3" c
  for c in $codes; do line="$line $(fig "$2/log.txt" "i_$3_c${c}_ua")"; done
  echo "$line"
}
[ ! -f nominal/failed ] || fail "the nominal run failed: $(cat nominal/failed) ($dir/nominal/log.txt)"
: > currents.txt
row nominal nominal src >> currents.txt; row nominal nominal snk >> currents.txt
for s in $seeds; do
  d=seed_$s
  [ ! -f "$d/failed" ] || fail "seed $s failed: $(cat "$d/failed") ($dir/$d/log.txt)"
  [ ! -f "$d/retried" ] || echo "seed $s: $(cat "$d/retried")" >&2
  row "$s" "$d" src >> currents.txt; row "$s" "$d" snk >> currents.txt
done
echo "# corner $corner, V = $v, trim 16, en high, mismatch on: $blocks; seeds: $seeds"
bash "$weights" currents.txt > weights.txt || fail "bit_weights.sh failed on $dir/currents.txt"
cat weights.txt
