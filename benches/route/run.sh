#!/usr/bin/env bash
# benches/route/run.sh [CORNER]: the drive table of kiloclock-fracn, the output's load as the SoC integrator meets
# it. The ring (kc_ring) with its real loads and kc_buf, exactly as the duty bench builds its deck, at 4.8 GHz;
# kc_buf's out into L um of wire as 10 pi segments with the 50 fF (a clock-tree root buffer's input) at the far
# end; L over a grid, then a bisection for the longest route at which the far end keeps the duty rows and a
# rail-to-rail swing; then, at that length, the duty over mismatch seeds as the duty rows count it.
# By hand only (make drive-table CORNER=tt|ss|ff, or CORNERS="tt ss ff"), not a sign-off bench; benches/route/README.md.
#
# Steps, all counted, none timed:
#  1. The operating point for 4.8 GHz, found at every run by the duty bench's own search: benches/duty/run.sh with
#     KC_DUTY_OP_ONLY=1 in the sub-folder op/ (the same header, netlist, deck and search; it stops after the
#     search and leaves op.txt, op_ic.txt and its last search deck). Nothing is copied from another run.
#  2. For each wire (WIRES, default "m6 clk": the stock flow's asap7 platform, $FLOW_HOME/platforms/asap7/setRC.tcl,
#     its M6 layer row and its `set_wire_rc -clock` row, read at every run) and each L of LENGTHS (default
#     0 25 50 100 150 200 um): the duty bench's last search deck rewritten (its title, .ic, stop time, wrdata and
#     its one load line `Cload out 0 {50f+...}`, each of which must match once; every other line, the ring,
#     kc_buf and the divider's stage among them, as the duty bench wrote it): out keeps its local wire load
#     (0.15 fF x wirescale x cspread), the route is 10 pi segments of R = r L / 10 x rspread and C = c L / 10
#     x cspread (half at each end of a segment), the 50 fF at the far end (fixed, as the duty bench's 50 fF).
#     RUN_PERIODS (12) periods from the search's last state; kcmeas drive on v(far) and v(out) over periods
#     SKIP+1 .. SKIP+CYCLES (6, 4): swing, 20-80% edges, duty, and the currents of vs_buf, vs_ring and vs_div
#     (the bench's ideal sources: average and peak). Settling: the same figures over periods 7-8 and 9-10 must
#     agree (duty within 0.3 points, vmin and vmax within 10 mV), else the row says settled = 0 and does not hold.
#  3. The criterion at each row: 46 <= duty_pct <= 54 (the duty rows' limits, read from
#     signoff/kiloclock.limits.toml) and a rail-to-rail swing: vmin_v <= 5% of vdd and vmax_v >= 95% of vdd,
#     and settled. For each wire, between the longest grid length that holds (all shorter ones holding too) and
#     the next, a bisection to BISECT_UM (5 um): longest_<wire>_um. A row whose far end never crosses vdd / 2
#     is written "no clock" and does not hold.
#  4. At longest_m6_um: SEEDS (20) mismatch seeds, the duty bench's draws (scripts/mismatch-draws.sh on kc_ring
#     and kc_buf of the same netlist) in the same deck: kcmeas spread, mean -/+ 3 sigma (the duty rows' figures)
#     at the far end. SEEDS=0 leaves it out (said in the output).
#  5. Every supply's average and peak current (vdd_ring, vdd_div, vdd_buf, vdd_cp, vdd_pfd, each an ideal source)
#     in a short open-loop run of the whole kc_analog at this run's band and vctrl: benches/route/supplies.sh
#     (its header says what the deck holds); figures sup_*. SUPPLIES=0 leaves it out.
# Output (RUNDIR, default build/route/CORNER): table.csv (one row a wire and length), table.md, figures.txt and on
# stdout `name = number` lines: freq_ghz, band, vctrl, at_target, vdd, longest_m6_um, longest_clk_um (for each
# wire in WIRES), seeds_duty_low_pct, seeds_duty_high_pct, seeds_duty_mean_pct, seeds_duty_sigma_pct, the
# supplies' sup_NAME_avg_ma and sup_NAME_peak_ma, and the
# ngspice CPU (user + sys, every run of this bench and of the search) on stderr and in cpu.txt.
# Any failed ngspice run or measurement other than a far end with no clock stops it with a non-zero exit status.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
corner=${1:-tt}
kcmeas=$root/build/meas/kcmeas
fail() { echo "route bench: $*" >&2; exit 1; }
[ -z "${SIGNOFF_DIR:-}" ] || fail "this bench is not a sign-off bench (by hand: make drive-table)"

lengths=${LENGTHS:-0 25 50 100 150 200}
wires=${WIRES:-m6 clk}
skip=${SKIP:-6} cycles=${CYCLES:-4} periods=${RUN_PERIODS:-12}
bisect_um=${BISECT_UM:-5}
nseeds=${SEEDS:-20}
cfar=50f                                    # the load at the far end: the duty bench's 50 fF
setrc=${KC_SETRC:-${FLOW_HOME:-/opt/orfs/flow}/platforms/asap7/setRC.tcl}
limits=$root/signoff/kiloclock.limits.toml

[ -x "$kcmeas" ] || fail "no $kcmeas: run 'make meas' first"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
[ -f "$setrc" ] || fail "no $setrc (the stock flow's asap7 platform)"
[ $((skip + cycles + 2)) -le "$periods" ] || fail "SKIP + CYCLES + 2 must not exceed RUN_PERIODS"
[ "$skip" -ge 4 ] && [ "$cycles" -ge 4 ] || fail "SKIP and CYCLES must be at least 4 (the settling check compares periods skip+1..skip+2 and skip+3..skip+4)"
export SPICE_USERINIT_DIR=$root/build/spice
[ -s "$SPICE_USERINIT_DIR/.spiceinit" ] || fail "no (or an empty) $SPICE_USERINIT_DIR/.spiceinit: run 'make spiceinit'"

# ---- the wire's R (ohm/um) and C (fF/um) from setRC.tcl: OpenROAD takes the liberty's units, which are kohm and
# fF on asap7 (its NLDM libraries: pulling_resistance_unit "1kohm", capacitive_load_unit (1,ff)), per um
wire_rc() {  # wire_rc m6|clk -> "r_ohm_per_um c_ff_per_um"
  local line
  case $1 in
    m6)  line=$(grep -E '^set_layer_rc +-layer +M6 +-resistance' "$setrc") ;;
    clk) line=$(grep -E '^set_wire_rc +-clock +-resistance' "$setrc") ;;
    *) fail "unknown wire '$1' (m6 or clk)" ;;
  esac
  [ "$(printf '%s\n' "$line" | grep -c .)" = 1 ] || fail "$setrc holds not exactly one row for $1"
  awk '{ for (i = 1; i < NF; i++) { if ($i == "-resistance") r = $(i + 1); if ($i == "-capacitance") c = $(i + 1) } }
    END { if (r == "" || c == "" || r + 0 <= 0 || c + 0 <= 0) exit 1; printf "%.6g %.6g\n", r * 1000, c }' <<< "$line" \
    || fail "cannot read -resistance and -capacitance for $1 in $setrc"
}
lim() {  # lim NAME KEY: the number of KEY in the [[spec]] named NAME
  awk -v n="$1" -v k="$2" '/^\[\[/ { s = 0 } $0 ~ "^name *= *\"" n "\"" { s = 1 }
    s && $1 == k { sub(/^[^=]*= */, ""); print; exit }' "$limits"
}
dlo=$(lim duty_low min) dhi=$(lim duty_high max)
[ -n "$dlo" ] && [ -n "$dhi" ] || fail "no duty_low min or duty_high max in $limits"

dir=${KC_RUNDIR:-$root/build/route/$corner}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
cd "$dir"
rm -rf op seeds supplies w_* table.csv table.md figures.txt cpu.txt rows.txt supplies.fig seeds.csv seeds*.fig
: > cpu.txt

# ---- step 1: the duty bench's search (its own folder)
KC_DUTY_OP_ONLY=1 KC_RUNDIR=$dir/op bash "$root/benches/duty/run.sh" "$corner" > op.log 2>&1 \
  || { tail -n 5 op.log >&2; fail "the duty bench's search failed (see $dir/op.log)"; }
opf() { sed -n "s/^$1 = //p" op/op.txt | head -n 1; }
band=$(opf band) vctrl=$(opf vctrl) fest=$(opf freq_ghz) at_target=$(opf at_target) opdeck=$(opf deck)
[ -n "$band" ] && [ -n "$vctrl" ] && [ -n "$fest" ] && [ -f "$opdeck" ] && [ -s op/op_ic.txt ] \
  || fail "the duty bench's search left no operating point in $dir/op"
cat op/cpu.txt >> cpu.txt
vdd=$(sed -n 's/^\.param vdd *= *\([0-9.]*\).*/\1/p' op/header.sp | tail -n 1)
[ -n "$vdd" ] || fail "the search's header op/header.sp sets no vdd"
ic=$(cat op/op_ic.txt)
tstop=$(awk -v f="$fest" -v n="$periods" 'BEGIN { printf "%.4f", n / f }')

# ---- step 2: one deck a wire and length
# deck WIRE L NAME [NETLIST]: the duty bench's last search deck with the route on out (stdout)
deck() {
  local wire=$1 L=$2 name=$3 net=${4:-} r c
  read -r r c <<< "$(wire_rc "$wire")"
  local pat
  for pat in '^\* kiloclock-fracn duty bench: ' '^Cload out 0 \{50f\+0\.15f\*wirescale\*cspread\}$' '^\.ic ' \
             '^tran 1p [0-9.]+n 0 [0-9.]+p$' '^wrdata [^ ]+ all$' '^\.include [^ ]+/leaves\.sp$'; do
    [ "$(grep -cE "$pat" "$opdeck")" = 1 ] || fail "the duty bench's deck $opdeck has not exactly one line /$pat/"
  done
  awk -v wire="$wire" -v L="$L" -v r="$r" -v c="$c" -v name="$name" -v dir="$dir" -v ic="$ic" -v tstop="$tstop" \
      -v corner="$corner" -v cfar="$cfar" -v net="$net" '
    /^\* kiloclock-fracn duty bench: / {
      printf "* kiloclock-fracn drive table: %s, corner %s, %s um of %s wire (%s ohm/um, %s fF/um) into %s (benches/route/run.sh,\n", name, corner, L, wire, r, c, cfar
      print "* on the duty bench'"'"'s search deck: benches/duty/run.sh)"; next }
    /^\.include [^ ]+\/leaves\.sp$/ && net != "" { print ".include " net; next }
    /^Cload out 0 / {
      print "* out: its local wire load; then the route, 10 pi segments, times rspread and cspread; the 50 fF at its far end"
      print "Cw_out out 0 {0.15f*wirescale*cspread}"
      if (L + 0 == 0) print "Vw_far far out 0"
      else for (k = 1; k <= 10; k++) {
        a = (k == 1) ? "out" : "w" (k - 1); b = (k == 10) ? "far" : "w" k
        printf "Cw%da %s 0 {%.6gf*cspread}\n", k, a, c * L / 20
        printf "Rw%d %s %s {%.6g*rspread}\n", k, a, b, r * L / 10
        printf "Cw%db %s 0 {%.6gf*cspread}\n", k, b, c * L / 20
      }
      print "Cload far 0 " cfar; next }
    /^\.ic / { print ".ic " ic; next }
    /^tran 1p [0-9.]+n 0 / { $3 = tstop "n"; print; next }
    /^wrdata [^ ]+ all$/ { print "wrdata " dir "/" name ".txt v(out) v(far) i(vs_buf) i(vs_ring) i(vs_div)"; next }
    { print }' "$opdeck"
}
# ngrun NAME: ngspice on NAME.sp; fails on a non-zero exit, an error or abort in the log (ASAP7 aborts with exit
# code 0) or no data; the CPU (user + sys) into cpu.txt
ngrun() {
  local n=$1 t
  t=$( { TIMEFORMAT='%U %S'; time ngspice -b "$n.sp" > "$n.log" 2>&1; } 2>&1 ) || { echo "$n $t" >> cpu.txt; fail "ngspice failed on $dir/$n.sp"; }
  echo "$n $t" >> cpu.txt
  ! grep -Eiq 'aborted|timestep too small|^error|no convergence|unknown model|unable to find|could not find' "$n.log" \
    || fail "ngspice reported an error on $dir/$n.sp (see $n.log)"
  grep -q 'No. of Data Rows' "$n.log" && [ -s "$n.txt" ] || fail "no data from $dir/$n.sp"
}
fig() { sed -n "s/^$1 = //p" "$2" | head -n 1; }
drive() {  # drive WAVE SIG SKIP CYCLES OUT [supplies]: kcmeas drive; 0 on success, 3 for "no clock", else fails
  local w=$1 s=$2 k=$3 n=$4 out=$5
  shift 5
  if "$kcmeas" drive --wave "$w" --sig "$s" --vdd "$vdd" --skip "$k" --cycles "$n" "$@" > "$out" 2> "$out.err"; then
    return 0
  fi
  grep -q 'rising edges, need' "$out.err" && return 3
  cat "$out.err" >&2
  fail "kcmeas drive failed on $w ($s)"
}
echo "wire,l_um,r_ohm_um,c_ff_um,vmin_v,vmax_v,rise_ps,fall_ps,duty_pct,freq_ghz,near_rise_ps,near_fall_ps,near_duty_pct,buf_avg_ma,buf_peak_ma,ring_avg_ma,ring_peak_ma,div_avg_ma,div_peak_ma,settled,holds" > table.csv
# row WIRE L: run and measure one length; appends to table.csv; sets holds (1/0)
declare -A held
row() {
  local wire=$1 L=$2 name r c st
  name=$(printf 'w_%s_%05.1f' "$wire" "$L")
  read -r r c <<< "$(wire_rc "$wire")"
  deck "$wire" "$L" "$name" > "$name.sp"
  ngrun "$name"
  drive "$name.txt" "v(out)" "$skip" "$cycles" "$name.near" || fail "no clock at out (the buffer's own pin) in $dir/$name.txt"
  st=0
  drive "$name.txt" "v(far)" "$skip" "$cycles" "$name.far" --supply buf='i(vs_buf)' --supply ring='i(vs_ring)' \
    --supply div='i(vs_div)' || st=$?
  if [ "$st" = 3 ]; then
    # no clock at the far end: the swing from the samples of the same window of periods
    awk -v f="$fest" -v k="$skip" -v n="$cycles" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(far)") c = i; next }
      { t = $1; if (t >= k / f * 1e-9 && t <= (k + n) / f * 1e-9) { v = $c; if (lo == "" || v < lo) lo = v; if (hi == "" || v > hi) hi = v } }
      END { printf "vmin_v = %s\nvmax_v = %s\n", lo, hi }' "$name.txt" > "$name.far"
    echo "$wire,$L,$r,$c,$(fig vmin_v "$name.far"),$(fig vmax_v "$name.far"),no clock,,,,$(fig rise_ps "$name.near"),$(fig fall_ps "$name.near"),$(fig duty_pct "$name.near"),,,,,,,0,0" >> table.csv
    held[$wire:$L]=0 holds=0
    return 0
  fi
  # settling: periods skip+1..skip+2 against skip+3..skip+4
  local s1=1 a b
  drive "$name.txt" "v(far)" "$skip" 2 "$name.far1" || s1=0
  drive "$name.txt" "v(far)" $((skip + 2)) 2 "$name.far2" || s1=0
  if [ $s1 = 1 ]; then
    awk -v d1="$(fig duty_pct "$name.far1")" -v d2="$(fig duty_pct "$name.far2")" -v l1="$(fig vmin_v "$name.far1")" \
        -v l2="$(fig vmin_v "$name.far2")" -v h1="$(fig vmax_v "$name.far1")" -v h2="$(fig vmax_v "$name.far2")" \
      'function ab(x) { return x < 0 ? -x : x } BEGIN { exit !(ab(d1 - d2) < 0.3 && ab(l1 - l2) < 0.010 && ab(h1 - h2) < 0.010) }' || s1=0
  fi
  holds=$(awk -v d="$(fig duty_pct "$name.far")" -v lo="$(fig vmin_v "$name.far")" -v hi="$(fig vmax_v "$name.far")" \
    -v v="$vdd" -v dlo="$dlo" -v dhi="$dhi" -v s="$s1" \
    'BEGIN { print (s == 1 && d >= dlo && d <= dhi && lo <= 0.05 * v && hi >= 0.95 * v) ? 1 : 0 }')
  a=$name.far b=$name.near
  echo "$wire,$L,$r,$c,$(fig vmin_v $a),$(fig vmax_v $a),$(fig rise_ps $a),$(fig fall_ps $a),$(fig duty_pct $a),$(fig freq_ghz $a),$(fig rise_ps $b),$(fig fall_ps $b),$(fig duty_pct $b),$(fig buf_avg_ma $a),$(fig buf_peak_ma $a),$(fig ring_avg_ma $a),$(fig ring_peak_ma $a),$(fig div_avg_ma $a),$(fig div_peak_ma $a),$s1,$holds" >> table.csv
  held[$wire:$L]=$holds
}

declare -A longest
for wire in $wires; do
  wire_rc "$wire" > /dev/null
  last_ok="" first_bad=""
  for L in $lengths; do
    row "$wire" "$L"
    if [ -z "$first_bad" ]; then
      if [ "$holds" = 1 ]; then last_ok=$L; else first_bad=$L; fi
    fi
  done
  if [ -z "$last_ok" ]; then
    longest[$wire]=none
  elif [ -z "$first_bad" ]; then
    longest[$wire]=">=$last_ok"
  else
    lo=$last_ok hi=$first_bad
    while awk -v a="$lo" -v b="$hi" -v s="$bisect_um" 'BEGIN { exit !(b - a > s) }'; do
      mid=$(awk -v a="$lo" -v b="$hi" 'BEGIN { printf "%.1f", (a + b) / 2 }')
      row "$wire" "$mid"
      if [ "$holds" = 1 ]; then lo=$mid; else hi=$mid; fi
    done
    longest[$wire]=$lo
  fi
done

# ---- step 4: the seeds at the longest m6 route
sl="" sh="" sm="" ss=""
Lm=${longest[m6]:-}
Lm=${Lm#>=}
if [ "$nseeds" -gt 0 ] && [ -n "$Lm" ] && [ "$Lm" != none ]; then
  mkdir -p seeds
  echo "seed,duty_pct,vmin_v,vmax_v" > seeds.csv
  for s in $(seq 1 "$nseeds"); do
    bash "$root/scripts/mismatch-draws.sh" "$dir/op/leaves.sp" "$s" "seeds/netlist_$s.sp" kc_ring:xring kc_buf:xbuf \
      || fail "the draws of seed $s failed"
    n=seeds/seed_$s
    deck m6 "$Lm" "$n" "$dir/seeds/netlist_$s.sp" > "$n.sp"
    ngrun "$n"
    drive "$n.txt" "v(far)" "$skip" "$cycles" "$n.far" || fail "no clock at the far end for seed $s at $Lm um"
    echo "$s,$(fig duty_pct $n.far),$(fig vmin_v $n.far),$(fig vmax_v $n.far)" >> seeds.csv
  done
  "$kcmeas" spread --table seeds.csv --column duty_pct --k 3 > seeds.fig || fail "kcmeas spread failed on $dir/seeds.csv"
  sl=$(fig low seeds.fig) sh=$(fig high seeds.fig) sm=$(fig mean seeds.fig) ss=$(fig sigma seeds.fig)
  "$kcmeas" spread --table seeds.csv --column vmin_v --k 3 > seeds_vmin.fig || fail "kcmeas spread failed (vmin)"
  "$kcmeas" spread --table seeds.csv --column vmax_v --k 3 > seeds_vmax.fig || fail "kcmeas spread failed (vmax)"
fi

# ---- step 5: every supply's current in a short open-loop run of kc_analog at this search's band and vctrl
if [ "${SUPPLIES:-1}" = 1 ]; then
  bash "$root/benches/route/supplies.sh" "$corner" "$band" "$vctrl" "$dir/supplies" > supplies.fig \
    || fail "the supplies run failed (see $dir/supplies)"
  cat supplies/cpu.txt >> cpu.txt
fi

# ---- output
{
  echo "corner = $corner"
  echo "freq_ghz = $fest"
  echo "band = $band"
  echo "vctrl = $vctrl"
  echo "at_target = $at_target"
  echo "vdd = $vdd"
  for wire in $wires; do echo "longest_${wire}_um = ${longest[$wire]}"; done
  if [ -n "$sl" ]; then
    echo "seeds = $nseeds"
    echo "seeds_l_um = $Lm"
    echo "seeds_duty_mean_pct = $sm"
    echo "seeds_duty_sigma_pct = $ss"
    echo "seeds_duty_low_pct = $sl"
    echo "seeds_duty_high_pct = $sh"
    echo "seeds_vmin_max_v = $(fig max seeds_vmin.fig)"
    echo "seeds_vmax_min_v = $(fig min seeds_vmax.fig)"
  else
    echo "# no seeds run (SEEDS=$nseeds, longest m6 route: ${longest[m6]:-not run})"
  fi
  if [ -s supplies.fig ]; then cat supplies.fig; else echo "# no supplies run (SUPPLIES=0)"; fi
} > figures.txt
sort -t, -k1,1 -k2,2g table.csv > rows.txt
{
  echo "| wire | L (um) | far vmin / vmax (V) | far rise / fall 20-80% (ps) | far duty (%) | near rise / fall (ps) | vdd_buf avg / peak (mA) | holds |"
  echo "|---|---|---|---|---|---|---|---|"
  tail -n +2 table.csv | sort -t, -k1,1r -k2,2g | awk -F, '{
    far = ($7 == "no clock") ? "no edge at vdd/2 +- 70 mV" : sprintf("%.1f / %.1f", $7, $8)
    duty = ($7 == "no clock") ? "-" : sprintf("%.2f", $9)
    cur = ($14 == "") ? "-" : sprintf("%.3f / %.2f", $14, $15)
    printf "| %s | %g | %.3f / %.3f | %s | %s | %.1f / %.1f | %s | %s%s |\n", $1, $2, $5, $6, far, duty, $11, $12, cur, ($21 == 1) ? "yes" : "no", ($20 == 1 || $7 == "no clock") ? "" : " (unsettled)" }'
} > table.md
rm -f rows.txt
cat figures.txt
awk '{ u += $(NF - 1); s += $NF } END { printf "route bench (%s): ngspice CPU %.1f s user + %.1f s system (%d runs, the search included)\n", c, u, s, NR }' \
  c="$corner" cpu.txt >&2
