#!/usr/bin/env bash
# benches/dac/mismatch.sh CORNER [SEED...]: the pump-to-DAC current ratio over mismatch draws, against the
# DAC's trim range (a by-hand bench: make dac-mismatch CORNER=...; not part of CI).
#
# The deck (DC operating points only): 10 uA into kc_bias's iref; kc_bias's ibcp feeds kc_cp's ibias, its ibdac
# feeds kc_dac's iref, its ibcmp a 0.35 V source (as in kc_analog: one kc_bias serves both, so the mismatch of
# its outputs enters the ratio). The pump's and the DAC's outputs go into their own 0.35 V sources (both filter
# halves at 0.35 V, csel = 1), KC_MM_V overrides the voltage. Two operating points a seed:
#   op 1: the pump's up leg on (up = 1, dn = 0), the DAC sourcing code 63 with en held high, trim 16
#   op 2: the pump's dn leg on, the DAC sinking code 63
# giving Iup, Idn, Isrc, Isnk (static currents). The figure of a seed is the DAC's gain against the pump's,
#   g = 2 (Isrc + Isnk) / (Iup + Idn)     (1 when the DAC's full scale is Icp/2, the design's ratio),
# and g_src = 2 Isrc / Iup, g_snk = 2 Isnk / Idn. The trim must bring g (1 + x) back to 1 for a preset
# mismatch x of -5..+5% (the model's --dac-mismatch) on a part at 3 sigma: it needs the trim ratios
#   need_lo = 1 / (g_hi * 1.05) and need_hi = 1 / (g_lo * 0.95), g_lo/hi = mean -/+ 3 sample sigma of g
# against the trim's range t_min = I(trim 0)/I(trim 16) and t_max = I(trim 31)/I(trim 16) of the nominal DAC
# (no mismatch; code 63 sourced; two more operating points). Printed: a line a seed, then mm_seeds, g_mean,
# g_sigma_pct, g_lo, g_hi, g_src_mean, g_src_sigma_pct, g_snk_mean, g_snk_sigma_pct, trim_min, trim_max,
# trim_step_pct, need_lo, need_hi, margin_lo_pct (100 (need_lo - t_min)), margin_hi_pct (100 (t_max - need_hi)),
# trim_covers (1 when both margins are positive), and the make-calfail ratio's distance: calfail_need =
# 1 / 1.40 (the logic bench's 40% preset) and calfail_outside (1 when calfail_need < t_min).
#
# Mismatch: the convention of the design note "Mismatch and noise: how the project applies the specification",
# section Mismatch, drawn exactly as benches/cmp/mismatch.sh draws it (its --apply: sigma_i = 15 mV *
# sqrt(20 nm / (nfin * m * L)), a normal draw keyed by the seed and the device's hierarchical name, written
# into the deck as numbers) on every transistor of the blocks in KC_MM_BLOCKS (default "kc_bias kc_cp kc_dac";
# their instance names here: xb, xcp, xdac). Default seeds 1..30. KC_JOBS parallel ngspice runs (default 2).
# Works in build/dac-mm/CORNER (or $KC_MM_DIR). KC_DAC_NETLIST, KC_BIAS_NETLIST, KC_CP_NETLIST: other netlists
# (a development aid). Any failed run, missing figure or unparsed line: non-zero exit, named.
set -euo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd); root=$(cd "$here/../.." && pwd)
fail() { echo "dac mismatch: $*" >&2; exit 1; }
first=${1:?usage: mismatch.sh CORNER [SEED...]}; corner=$first
shift
seeds="$*"; [ -n "$seeds" ] || seeds=$(seq 1 30 | tr '\n' ' ')
jobs=${KC_JOBS:-2}
blocks=${KC_MM_BLOCKS:-kc_bias kc_cp kc_dac}
v=${KC_MM_V:-0.35}
dir=${KC_MM_DIR:-$root/build/dac-mm/$corner}
draws=$root/scripts/mismatch-draws.sh
[ -f "$draws" ] || fail "no $draws (the project's mismatch draws)"
# fast_apply SUBCKT PREFIX NETLIST SEED OUT: the draws of the project's generator (scripts/mismatch-draws.sh,
# the comparator bench's benches/cmp/mismatch.sh --apply in one gawk process; tests/mismatch/test_draws.sh)
fast_apply() { bash "$draws" "$3" "$4" "$5" "$1:$2"; }
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
command -v ngspice > /dev/null || fail "ngspice is not on PATH"
mkdir -p "$dir"; dir=$(cd "$dir" && pwd); cd "$dir"
bash "$root/scripts/spiceinit.sh" > .spiceinit
export SPICE_USERINIT_DIR=$dir
bash "$root/scripts/header.sh" "$corner" > header.sp
src_bias=${KC_BIAS_NETLIST:-$root/circuits/kc_bias.sp}
src_cp=${KC_CP_NETLIST:-$root/circuits/kc_cp.sp}
src_dac=${KC_DAC_NETLIST:-$root/circuits/kc_dac.sp}
for f in "$src_bias" "$src_cp" "$src_dac"; do [ -f "$f" ] || fail "no netlist $f"; done
for b in $blocks; do case $b in kc_bias|kc_cp|kc_dac) ;; *) fail "KC_MM_BLOCKS: unknown block $b";; esac; done

deck() {  # deck OUT BIAS CP DAC OPS: OPS "main" (the ratio) or "trim" (trim 0, 16, 31, sourcing)
  {
    echo "* pump-to-DAC ratio, corner $corner (benches/dac/mismatch.sh)"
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
    echo "Vup up 0 {vdd}"
    echo "Vupb upb 0 0"
    echo "Vdn dn 0 0"
    echo "Vdnb dnb 0 {vdd}"
    echo "Vca cpa 0 $v"
    echo "Vcb cpb 0 $v"
    echo "xcp up upb dn dnb csel cselb cpa cpb ibcp vdd 0 kc_cp"
    echo "Vda dca 0 $v"
    echo "Vdb dcb 0 $v"
    echo "Vhi hi 0 {vdd}"
    echo "Vsgn sgn 0 0"
    for i in 0 1 2 3; do echo "Vt$i t$i 0 0"; done
    echo "Vt4 t4 0 {vdd}"
    echo "xdac hi hi hi hi hi hi sgn hi t0 t1 t2 t3 t4 csel cselb dca dcb ibdac vdd 0 kc_dac"
    echo ".control"
    if [ "$5" = main ]; then
      echo "op"
      echo "let a = i(vca)*1e6"; echo "let b = i(vda)*1e6"
      echo "echo \"iup_ua = \$&a\""; echo "echo \"isrc_ua = \$&b\""
      echo "alter vup dc = 0"; echo "alter vupb dc = @vvdd[dc]"; echo "alter vdn dc = @vvdd[dc]"; echo "alter vdnb dc = 0"
      echo "alter vsgn dc = @vvdd[dc]"
      echo "op"
      echo "let a = -i(vca)*1e6"; echo "let b = -i(vda)*1e6"
      echo "echo \"idn_ua = \$&a\""; echo "echo \"isnk_ua = \$&b\""
    else
      for t in 16 0 31; do
        for i in 0 1 2 3 4; do
          if (( (t >> i) & 1 )); then echo "alter vt$i dc = @vvdd[dc]"; else echo "alter vt$i dc = 0"; fi
        done
        echo "op"
        echo "let b = i(vda)*1e6"; echo "echo \"isrc_t${t}_ua = \$&b\""
      done
    fi
    echo ".endc"
    echo ".end"
  } > "$1"
}
bad='aborted|timestep too small|^error|error:|unable to find|unknown (model|subckt)|no such vector|could not find|no convergence'
runck() {  # runck DIR: ngspice on DIR/deck.sp; an operating point that fails under KLU runs once more with the
           # sparse solver and noopiter (the first log kept as log.klu.txt, the rerun named in DIR/retried);
           # a failure of both is fatal (into DIR/failed)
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
      kc_bias) fast_apply kc_bias xb "$src_bias" "$s" "$d/kc_bias.sp" || { echo "draws of kc_bias" > "$d/failed"; return 0; }; nb=$d/kc_bias.sp ;;
      kc_cp) fast_apply kc_cp xcp "$src_cp" "$s" "$d/kc_cp.sp" || { echo "draws of kc_cp" > "$d/failed"; return 0; }; nc=$d/kc_cp.sp ;;
      kc_dac) fast_apply kc_dac xdac "$src_dac" "$s" "$d/kc_dac.sp" || { echo "draws of kc_dac" > "$d/failed"; return 0; }; nd=$d/kc_dac.sp ;;
    esac
  done
  deck "$d/deck.sp" "$nb" "$nc" "$nd" main
  runck "$d"
}
n=0
for s in $seeds; do
  run_seed "$s" &
  n=$((n + 1)); if [ $n -ge "$jobs" ]; then wait -n || true; n=$((n - 1)); fi
done
mkdir -p nominal trim
deck nominal/deck.sp "$src_bias" "$src_cp" "$src_dac" main; runck nominal &
deck trim/deck.sp "$src_bias" "$src_cp" "$src_dac" trim; runck trim &
wait
fig() {  # fig FILE NAME
  local x; x=$(sed -n "s/^$2 = \([-+0-9.eE]*\)$/\1/p" "$1" | head -n 1)
  [ -n "$x" ] || fail "no $2 in $1"
  echo "$x"
}
for d in nominal trim; do [ ! -f "$d/failed" ] || fail "the $d run failed: $(cat "$d/failed") ($dir/$d/log.txt)"; done
: > seeds.txt
for s in $seeds; do
  d=seed_$s
  [ ! -f "$d/failed" ] || fail "seed $s failed: $(cat "$d/failed") ($dir/$d/log.txt)"
  [ ! -f "$d/retried" ] || echo "seed $s: $(cat "$d/retried")" >&2
  echo "seed $s iup $(fig $d/log.txt iup_ua) idn $(fig $d/log.txt idn_ua) isrc $(fig $d/log.txt isrc_ua) isnk $(fig $d/log.txt isnk_ua)" >> seeds.txt
done
t16=$(fig trim/log.txt isrc_t16_ua); t0=$(fig trim/log.txt isrc_t0_ua); t31=$(fig trim/log.txt isrc_t31_ua)
nom="$(fig nominal/log.txt iup_ua) $(fig nominal/log.txt idn_ua) $(fig nominal/log.txt isrc_ua) $(fig nominal/log.txt isnk_ua)"
echo "# corner $corner, V = $v, mismatch on: $blocks; seeds: $seeds"
awk '{ printf "%s g %.5f g_src %.5f g_snk %.5f\n", $0, 2 * ($8 + $10) / ($4 + $6), 2 * $8 / $4, 2 * $10 / $6 }' seeds.txt
awk -v t16=$t16 -v t0=$t0 -v t31=$t31 -v nom="$nom" '
  { if (NF != 10 || !($4 > 0) || !($6 > 0) || !($8 > 0) || !($10 > 0)) { print "unparsed or non-positive: " $0 > "/dev/stderr"; bad = 1; exit }
    g = 2 * ($8 + $10) / ($4 + $6); gs = 2 * $8 / $4; gk = 2 * $10 / $6
    n++; s += g; q += g * g; ss += gs; qs += gs * gs; sk += gk; qk += gk * gk }
  function sd(s, q) { return n > 1 ? sqrt((q - s * s / n) / (n - 1)) : 0 }
  END { if (bad) exit 1; if (n < 2) { print "fewer than 2 seeds" > "/dev/stderr"; exit 1 }
    if (!(t16 > 0) || !(t0 > 0) || !(t31 > 0)) { print "bad trim currents" > "/dev/stderr"; exit 1 }
    m = s / n; d = sd(s, q); lo = m - 3 * d; hi = m + 3 * d
    split(nom, u, " "); gn = 2 * (u[3] + u[4]) / (u[1] + u[2])
    tmin = t0 / t16; tmax = t31 / t16; nlo = 1 / (hi * 1.05); nhi = 1 / (lo * 0.95)
    printf "mm_seeds = %d\ng_nominal = %.5f\ng_mean = %.5f\ng_sigma_pct = %.4f\ng_lo = %.5f\ng_hi = %.5f\n", n, gn, m, 100 * d / m, lo, hi
    printf "g_src_mean = %.5f\ng_src_sigma_pct = %.4f\ng_snk_mean = %.5f\ng_snk_sigma_pct = %.4f\n", ss / n, 100 * sd(ss, qs) / (ss / n), sk / n, 100 * sd(sk, qk) / (sk / n)
    printf "trim_min = %.5f\ntrim_max = %.5f\ntrim_step_pct = %.4f\n", tmin, tmax, 100 * (tmax - tmin) / 31
    printf "need_lo = %.5f\nneed_hi = %.5f\nmargin_lo_pct = %.3f\nmargin_hi_pct = %.3f\ntrim_covers = %d\n", nlo, nhi, 100 * (nlo - tmin), 100 * (tmax - nhi), (nlo > tmin && nhi < tmax)
    printf "calfail_need = %.5f\ncalfail_outside = %d\n", 1 / 1.40, (1 / 1.40 < tmin) }' seeds.txt | tee mismatch.txt
