#!/usr/bin/env bash
# scripts/datasheet.sh [RUN_FOLDER] [OUT]: writes docs/datasheet.md (or OUT) from the bench outputs of one run of
# the sign-off command, `signoff run signoff/kiloclock.toml` (RUN_FOLDER: build/signoff/kiloclock unless given).
#
# It collects, it judges nothing: every figure is copied as its bench printed it ("name = number" lines of
# RUN_FOLDER/spec/BENCH/CORNER/command.log, the bench's own standard output; a bench with no corner has its
# command.log in RUN_FOLDER/spec/BENCH or in one corner's folder), and every row's limit is read from the
# specification's locked limits (signoff/kiloclock.limits.toml). The margin of a row is the distance of its worst
# corner from the limit, in the row's unit, positive inside: it is printed for the reader, and the sign-off
# command's own verdict stands apart (its report, not this page, says what passed).
#
# Each figure is tagged with where it comes from (the bench's kind, written once below in tag_of) and names its
# run (bench and corner). A row of the limits whose bench output is missing or holds no line of its figure stops
# the script with a message and exit status 1: the datasheet is never written with a hole in it, but for a row
# that signoff/pending lists as not built or not met (KC_PENDING: another pending file), under the sign-off
# command's key NAME:spec:ROW, or, for a stretch row (which the command does not let stand under its key), under
# the key ROW with its underscores written as hyphens: such a row with no figure is printed as pending, with the
# pending file's reason.
# The project's own rows (the [[spec]] tables of the configuration, signoff/kiloclock.toml, or KC_CONFIG) follow in
# a table of their own, read the same way. The power-up section quotes the integration guide's supply ramp with the
# ramp the bench powerup printed in this run (ramp_ns, the same at every corner, or the script stops), and says so
# when a corner of the run counted stopped runs there.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${1:-$root/build/signoff/kiloclock}
out=${2:-$root/docs/datasheet.md}
limits=${KC_LIMITS:-$root/signoff/kiloclock.limits.toml}
config=${KC_CONFIG:-$root/signoff/kiloclock.toml}   # the project's own rows (its [[spec]] tables), beside the locked ones
pending=${KC_PENDING:-$root/signoff/pending}
plots=${KC_PLOTS:-$root/docs/plots}   # where the committed PNGs are checked for (the page links docs/plots)
corners="tt ss ff"

die() { echo "datasheet: $*" >&2; exit 1; }
[ -f "$limits" ] || die "no limits file $limits"
[ -f "$config" ] || die "no configuration $config"
[ -d "$run/spec" ] || die "no $run/spec: run the sign-off command first (make signoff, or CI)"

# ---- where a bench's figures come from (the project's benches, signoff/kiloclock.toml): tag_of BENCH [FIGURE];
# the loop bench's comparison of the model with its transistor run (step_error_pct and the figures beside it)
# is both
tag_of() {
  case $1:${2:-} in
    loop:step_error_pct|loop:step_max_err_ps|loop:linear_step_*|loop:model_*) echo "model and schematic" ;;
    loop:)              echo "schematic; step_error_pct and the model's figures beside it: model and schematic" ;;
    loop:*|loop_sq:*)   echo "schematic" ;;
    osc:*|duty:*|pump:*|gate:*|powerup:*) echo "schematic" ;;
    model:*|spurs:*)    echo "model" ;;
    logic:*)            echo "model (Verilated logic around kcsim)" ;;
    flow:*)             echo "extracted layout (the logic routed by the stock OpenROAD flow, its OpenRCX SPEF)" ;;
    *)                  die "bench '$1' has no source tag in scripts/datasheet.sh" ;;
  esac
}

# ---- every figure of the run: TSV bench, corner, name, value ('-' for a bench with no corner)
figs=$(mktemp)
trap 'rm -f "$figs" "$figs.rows" "$figs.own" "$out.tmp"' EXIT
found=0
for bdir in "$run"/spec/*/; do
  bench=$(basename "$bdir")
  if [ -f "$bdir/command.log" ]; then
    set -- "-:$bdir/command.log"
  else
    set --
    for c in $corners; do [ -f "$bdir/$c/command.log" ] && set -- "$@" "$c:$bdir/$c/command.log"; done
  fi
  for pair in "$@"; do
    c=${pair%%:*} f=${pair#*:}
    # The benches' own CPU and wall times (cpu_s, flow_cpu_min, cpu_core_min, wall_min) are the host's, not
    # the IP's: left out, so that two runs of the same tree give the same page.
    awk -v b="$bench" -v c="$c" '
      /^[a-z][a-z0-9_.]* = [-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ {
        if ($1 ~ /^(cpu_s|flow_cpu_min|cpu_core_min|wall_min)$/) next
        print b "\t" c "\t" $1 "\t" $3 }
    ' "$f" >> "$figs"
    found=1
  done
done
[ "$found" = 1 ] || die "no bench output (command.log) under $run/spec"
for bench in $(cut -f1 "$figs" | sort -u); do tag_of "$bench" >/dev/null || exit 1; done

# ---- the rows of a TOML file: name, figure, min, max, unit, corners, stretch, about (its [[spec]] tables), one a
# line, split by the ASCII unit separator (\037): rows_of FILE. The locked limits' rows, then the project's own
# (the configuration's)
rows_of() {
  awk '
  function flush() { if (inrow) printf "%s\037%s\037%s\037%s\037%s\037%s\037%s\037%s\n", n, f, mn, mx, u, cs, st, ab; inrow = 0 }
  function val(s) { sub(/^[^=]*=[ \t]*/, "", s); gsub(/^"|"$/, "", s); return s }
  /^\[\[spec\]\]/ { flush(); inrow = 1; n = f = u = ab = ""; mn = mx = "-"; cs = "tt ss ff"; st = "no"; next }
  /^\[/ { flush(); next }
  inrow && /^name[ \t]*=/   { n = val($0) }
  inrow && /^figure[ \t]*=/ { f = val($0) }
  inrow && /^min[ \t]*=/    { mn = val($0) }
  inrow && /^max[ \t]*=/    { mx = val($0) }
  inrow && /^unit[ \t]*=/   { u = val($0) }
  inrow && /^about[ \t]*=/  { ab = val($0) }
  inrow && /^stretch[ \t]*=[ \t]*true/ { st = "yes" }
  inrow && /^corners[ \t]*=/ { s = $0; sub(/^[^[]*\[/, "", s); sub(/\].*/, "", s); gsub(/[" ]/, "", s); gsub(/,/, " ", s); cs = s }
  END { flush() }
' "$1"
}
rows_of "$limits" > "$figs.rows"
[ -s "$figs.rows" ] || die "no [[spec]] row in $limits"
rows_of "$config" > "$figs.own"

# value BENCH CORNER NAME: the figure, from the corner's output or the bench's only one
value() {
  awk -F'\t' -v b="$1" -v c="$2" -v n="$3" '
    $1 == b && $3 == n && ($2 == c || $2 == "-" || c == "-") { v = $4; hit = 1 }
    END { if (hit) print v; else exit 1 }' "$figs"
}
fmt() { awk -v x="$1" 'BEGIN { printf "%.4g", x }'; }   # four significant digits
# pending_reason ROW STRETCH: the pending file's reason for ROW (its key NAME:spec:ROW, or for a stretch row
# ROW with hyphens), exit status 1 when it lists none
pending_reason() {
  [ -f "$pending" ] || return 1
  awk -v r="$1" -v st="$2" 'BEGIN { h = r; gsub(/_/, "-", h) }
    /^[ \t]*(#|$)/ { next }
    { k = $1; n = split(k, p, ":")
      if ((n == 3 && p[2] == "spec" && p[3] == r) || (st == "yes" && n == 1 && k == h)) {
        sub(/^[^ \t]+[ \t]+/, ""); print; found = 1; exit } }
    END { exit !found }' "$pending"
}

# row_table ROWS: the table of the rows of ROWS (rows_of's lines), one a line with its figure at each corner it names,
# the worst corner's margin and its source; a row with no figure that signoff/pending lists is printed as pending
row_table() {
  echo "| row | what | limit | tt | ss | ff | margin | source (run: bench at corner) |"
  echo "|---|---|---|---|---|---|---|---|"
  # fields split on the unit separator (a tab is white space to read, which would merge an empty unit away)
  while IFS=$'\037' read -r name figure mn mx unit rcorners stretch about; do
    bench=${figure%%.*} fname=${figure#*.}
    limit=""
    [ "$mn" != "-" ] && limit=">= $mn"
    [ "$mx" != "-" ] && limit="${limit:+$limit, }<= $mx"
    limit="$limit${unit:+ $unit}"
    [ "$stretch" = yes ] && limit="$limit (stretch)"
    if ! awk -F'\t' -v b="$bench" -v n="$fname" '$1 == b && $3 == n { hit = 1 } END { exit !hit }' "$figs" \
      && why=$(pending_reason "$name" "$stretch"); then
      echo "| $name | $about | $limit | - | - | - | - | pending, not measured (signoff/pending: ${why//|//}) |"
      continue
    fi
    tag=$(tag_of "$bench" "$fname")
    cells="" worst=""
    for c in $corners; do
      if [[ " $rcorners " == *" $c "* ]]; then
        v=$(value "$bench" "$c" "$fname") || die "row $name: no '$fname = ...' in bench $bench's output at $c"
        cells="$cells | $(fmt "$v")"
        worst=$(awk -v w="$worst" -v v="$v" -v mn="$mn" -v mx="$mx" 'BEGIN {
          m = ""; if (mn != "-") m = v - mn; if (mx != "-") { k = mx - v; if (m == "" || k < m) m = k }
          if (w == "" || m < w) print m; else print w }')
      else
        cells="$cells | -"
      fi
    done
    echo "| $name | $about | $limit$cells | $(fmt "$worst")${unit:+ $unit} | $tag: $bench at ${rcorners// /, } |"
  done < "$1"
}

{
  echo "# kiloclock-fracn datasheet"
  echo
  echo "Generated by scripts/datasheet.sh (\`make datasheet\`) from the bench outputs of one run of"
  echo "\`signoff run signoff/kiloclock.toml\`; do not edit by hand. Every figure is the one its bench printed, at"
  echo "the corner named; its source is the bench's kind: **schematic** (ngspice on the transistor netlists,"
  echo "pre-layout, with estimated wire loads), **model** (kcsim, the C++ event-driven model on block fits made at"
  echo "the same corner; jitter, phase noise and spurs are estimates from .noise and the impulse sensitivity"
  echo "function, never from a noiseless transient) or **extracted layout** (the logic only: routed by the kit's stock"
  echo "OpenROAD flow, timed on its extracted SPEF). Limits are the specification's (its locked limits). The margin is the worst corner's distance"
  echo "from the limit in the row's unit, positive inside; it is a reading aid, and the sign-off command's own"
  echo "verdict (its last line, quoted in the README) is what is signed off."
  echo
  echo "A 3.2 to 4.8 GHz delta-sigma fractional-N clock generator on the ASAP7 FinFET models, 0.665 to 0.735 V,"
  echo "-40 to 125 C: 250 MHz reference, 5 MHz loop bandwidth, a MASH 1-1 modulator, and a feed-forward current"
  echo "DAC that cancels the modulator's accumulated quantization error every reference period, its gain"
  echo "calibrated in the background through a split loop filter (docs/blocks.md, docs/loop.md, docs/calibration.md)."
  echo
  echo "## Corners"
  echo
  echo "| corner | process | vdd (V) | temperature (C) | R and C spread |"
  echo "|---|---|---|---|---|"
  awk '
    function val(s) { sub(/^[^=]*=[ \t]*/, "", s); gsub(/"/, "", s); return s }
    /^\[\[corner\]\]/ { if (n != "") print "| " n " | " p " | " v " | " t " | " r " |"; n = p = v = t = r = ""; inc = 1; next }
    /^\[/ { if (n != "") print "| " n " | " p " | " v " | " t " | " r " |"; n = ""; inc = 0; next }
    inc && /^name/ { n = val($0) }  inc && /^process/ { p = val($0) }  inc && /^vdd/ { v = val($0) }
    inc && /^temp/ { t = val($0) }
    inc && /^params/ { s = $0; sub(/.*rspread *= */, "", s); sub(/[,}].*/, "", s); r = s }
    END { if (n != "") print "| " n " | " p " | " v " | " t " | " r " |" }' "$limits"
  echo
  echo "## The specification's rows"
  echo
  row_table "$figs.rows"
  if [ -s "$figs.own" ]; then
    echo
    echo "## The project's own rows"
    echo
    echo "Rows of the project's configuration (signoff/kiloclock.toml), not of the locked limits; the sign-off command"
    echo "judges them as it judges the specification's."
    echo
    row_table "$figs.own"
  fi
  echo
  echo "## Goals"
  echo
  echo "| goal | formula | tt | ss | ff | bound |"
  echo "|---|---|---|---|---|---|"
  # static phase error: the loop's mean plus the pump's 3 sigma at each corner (schematic)
  cells=""
  for c in $corners; do
    a=$(value loop "$c" spe_mean_ps) || die "goal static_phase_error_ps: no loop spe_mean_ps at $c"
    b=$(value pump "$c" spe_3sigma_ps) || die "goal static_phase_error_ps: no pump spe_3sigma_ps at $c"
    cells="$cells | $(fmt "$(awk -v a="$a" -v b="$b" 'BEGIN { print a + b }')")"
  done
  echo "| static_phase_error_ps | spe_loop + spe_pump (schematic) $cells | <= 25 ps |"
  a=$(value loop ff power_mw) || die "goal power_total_mw: no loop power_mw at ff"
  b=$(value flow - power_mw) || die "goal power_total_mw: no flow power_mw"
  echo "| power_total_mw | power_analog at ff (schematic) + power_logic (extracted layout) | - | - | $(fmt "$(awk -v a="$a" -v b="$b" 'BEGIN { print a + b }')") | <= 8 mW |"
  echo
  # the low-spur configuration (CTRL bit 7, ls; docs/registers.md "CTRL.ls"): its intended static phase offset and
  # what it costs and buys, beside the plain loop's figures (model: kcsim on the corner's fit)
  echo "## The low-spur configuration (CTRL.ls)"
  echo
  echo "With CTRL bit 7 (ls) set, kc_pfd holds its dn output on for the DAC's en pulse (2 VCO periods with the"
  echo "MASH 1-1, 4 with the segmented quantizer), so the loop settles with the divider's edge after the reference's"
  echo "by about that pulse less the PFD's reset overlap, an **intended static phase offset**, and the phase error"
  echo "stays on one side of zero at every edge, off the pump's up/down kink (docs/spurs.md). The segmented"
  echo "quantizer's mode is specified with ls = 1 (its rows above); the reset default (ls = 0) is the plain loop,"
  echo "where every other row is measured."
  echo
  echo "| figure | what | tt | ss | ff | source |"
  echo "|---|---|---|---|---|---|"
  lsrow() {  # lsrow BENCH FIGURE TEXT: a row of the figure at each corner, '-' where the bench printed none
    local b=$1 n=$2 t=$3 c cells="" v
    for c in $corners; do v=$(value "$b" "$c" "$n") && cells="$cells | $(fmt "$v")" || cells="$cells | -"; done
    echo "| $n | $t$cells | $(tag_of "$b"): $b |"
  }
  lsrow model pe0_ps_sq "static phase offset with ls, the quantizer at 16.4 (ps; the mean phase error at lock)"
  lsrow model pe0_ps_lin "static phase offset with ls, the MASH 1-1 at 16.4 (ps)"
  lsrow spurs frac_spur_sq_dbc "largest fractional spur, the quantizer with ls (dBc, 3-sigma pump)"
  lsrow spurs frac_spur_lin_dbc "largest fractional spur, the MASH 1-1 with ls (dBc, 3-sigma pump)"
  lsrow spurs frac_spur_dbc "largest fractional spur, the MASH 1-1 plain (dBc, 3-sigma pump)"
  lsrow model jitter_sq_ps "jitter, the quantizer with ls (ps rms, 16.4)"
  lsrow model jitter_sq_plain_ps "jitter, the quantizer plain (ps rms, 16.4)"
  lsrow model jitter_lin_ps "jitter, the MASH 1-1 with ls (ps rms, 16.4)"
  lsrow model jitter_ps "jitter, the MASH 1-1 plain (ps rms, 16.4)"
  lsrow model ref_spur_sq_dbc "reference spur, the quantizer with ls (dBc)"
  lsrow model ref_spur_sq_plain_dbc "reference spur, the quantizer plain (dBc)"
  lsrow model ref_spur_lin_dbc "reference spur, the MASH 1-1 with ls (dBc)"
  lsrow model ref_spur_dbc "reference spur, the MASH 1-1 plain (dBc)"
  lsrow model cal_error_lin_pct "calibration error, the MASH 1-1 with ls (%, the worst over the start-up grid at 16.4)"
  lsrow model lock_time_lin_us "lock time, the MASH 1-1 with ls (us, the worst over the start-up grid at 16.4)"
  echo
  # the output gate (kc_buf's enable; docs/registers.md "The output enable") and what the integrator meets at the pin
  echo "## The output gate and the output's load"
  echo
  echo "The output stays low until the logic's pin oe rises (register EN bits 2:1 = 00, auto: on while the sequencer"
  echo "reports lock; bit 1 forces it off, bit 2 on), and kc_buf synchronises oe to the ring's own clock in two flops,"
  echo "so it starts and stops on whole pulses. The gate bench sweeps oe's rise and fall over 16 phases of the period"
  echo "at 4.8 and 3.2 GHz, and counts the output's edges while off, at power-up, through the band search's runs"
  echo "and at band 15's top frequency. The output's far end behind a route (wire and 50 fF, every corner, the"
  echo "longest route that keeps the duty rows and a rail-to-rail swing) is the integration guide's table"
  echo "(\"Integrating kiloclock-fracn into a system-on-chip\", section \"The output's drive table\"; schematic,"
  echo "\`make drive-table\`, not a bench of this run)."
  echo
  echo "| figure | what | tt | ss | ff | source |"
  echo "|---|---|---|---|---|---|"
  lsrow gate min_pulse_pct "shortest output pulse over enable and disable at 16 phases, 4.8 GHz (% of the period)"
  lsrow gate min_pulse_pct_3g2 "the same at 3.2 GHz (%)"
  lsrow gate edges_while_off "output edges while off (sweeps, power-up, band search, band 15's top)"
  lsrow gate on_latency_max_periods "oe's rise to the first output edge, the worst (ring periods, 4.8 GHz)"
  lsrow gate off_latency_max_periods "oe's fall to the output's last edge, the worst (ring periods, 4.8 GHz)"
  lsrow gate top_freq_ghz "band 15's top frequency, where the gated output was checked quiet (GHz)"
  lsrow gate buf_power_mw "the buffer's supply power with the gate on, 4.8 GHz, 50 fF (mW)"
  echo
  echo "The logic's power in each modulator mode (the row power_logic reads the worse; extracted layout):"
  echo
  echo "| figure | what | value | source |"
  echo "|---|---|---|---|"
  for n in power_logic_mash_mw power_logic_sq_mw; do
    v=$(value flow - "$n") && v=$(fmt "$v") || v="-"
    case $n in *mash*) t="the MASH 1-1's mode, a locked run's activity at 16.4 (mW)" ;;
               *) t="the segmented quantizer's mode (CTRL 0x00C3, CAL 0x72B9), a locked run's activity at 16.4 (mW)" ;; esac
    echo "| $n | $t | $v | $(tag_of flow): flow |"
  done
  echo
  # the power-up (the bench powerup): the integration guide's supply ramp, with this run's figure for it
  echo "## Power-up"
  echo
  ramp=$(value powerup tt ramp_ns) || die "power-up: no powerup ramp_ns at tt"
  for c in $corners; do
    [ "$(value powerup "$c" ramp_ns)" = "$ramp" ] || die "power-up: the powerup bench's ramp_ns differs between corners"
  done
  echo "Each analog supply, vdd_ring above all, must rise from 0 to its vdd in no less than $ramp ns. After a faster"
  echo "ramp the ring can latch stopped, each stage's two outputs equal, and nothing in the IP restarts it."
  echo "(Schematic: the bench powerup of this run at tt, ss and ff, the whole analog macro from 0 V with no kick,"
  echo "every supply, iref and the logic's reset-value outputs ramped together in $ramp ns, nominal devices and"
  echo "mismatch seeds, at ss and ff at both ends of -40..125 C; \"Integrating kiloclock-fracn into a system-on-chip\","
  echo "section \"Supplies and decoupling\", gives the sweep over ramps that sets the figure.)"
  bad=0
  for c in $corners; do
    v=$(value powerup "$c" stopped_runs) || die "power-up: no powerup stopped_runs at $c"
    [ "$v" = 0 ] || bad=1
  done
  if [ $bad = 1 ]; then
    echo
    echo "**In this run the ring did not start in every run at $ramp ns (stopped_runs below): the ramp above is not"
    echo "shown by this run.**"
  fi
  echo
  echo "| figure | what | tt | ss | ff | source |"
  echo "|---|---|---|---|---|---|"
  lsrow powerup stopped_runs "runs at the ramp above whose ring does not oscillate at the end"
  lsrow powerup runs "runs at the ramp above (conditions x draws)"
  lsrow powerup start_ns_max "the latest start of the ring over those runs, from the ramp's start (ns)"
  lsrow powerup listed_misses "runs at the fast ramp whose ring latched stopped (a listed miss)"
  lsrow powerup fast_runs "runs at the fast ramp"
  lsrow powerup fast_ramp_ns "the fast ramp (ns)"
  echo
  echo "## Every figure of the run, by bench and corner"
  echo
  echo "Copied as printed (rounded to four significant digits at most); the benches' READMEs and docs/loop.md say"
  echo "what each one is."
  for bench in $(cut -f1 "$figs" | awk '!s[$0]++'); do
    echo
    echo "### $bench ($(tag_of "$bench"))"
    echo
    if awk -F'\t' -v b="$bench" '$1 == b && $2 == "-" { hit = 1 } END { exit !hit }' "$figs"; then
      echo "| figure | value |"
      echo "|---|---|"
      awk -F'\t' -v b="$bench" '$1 == b { print $3 "\t" $4 }' "$figs" | while IFS=$'\t' read -r n v; do
        echo "| $n | $(fmt "$v") |"
      done
    else
      echo "| figure | tt | ss | ff |"
      echo "|---|---|---|---|"
      for n in $(awk -F'\t' -v b="$bench" '$1 == b && !s[$3]++ { print $3 }' "$figs"); do
        line="| $n"
        for c in $corners; do
          if v=$(value "$bench" "$c" "$n"); then line="$line | $(fmt "$v")"; else line="$line | -"; fi
        done
        echo "$line |"
      done
    fi
  done
  echo
  echo "## Plots"
  echo
  echo "Committed PNGs, each drawn by its script from a run named in its title (\`make plots\`, \`make plot-tuning\`,"
  echo "scripts/plot_noise.sh, \`make plot-flow\`): they are not redrawn by this script."
  echo
  for p in tuning_tt tuning_ss tuning_ff lock_transient_tt phase_noise_tt phase_noise_ss cold_start_tt cold_start_ss logic_routed; do
    [ -f "$plots/$p.png" ] || die "no $plots/$p.png"
    case $p in
      tuning_*)         what="tuning curves, every band (schematic, oscillator bench), corner ${p#tuning_}" ;;
      lock_transient_*) what="lock transient of the whole loop on transistors (schematic), corner ${p#lock_transient_}" ;;
      phase_noise_*)    what="phase noise by source (model estimate), corner ${p#phase_noise_}" ;;
      cold_start_*)     what="cold start: band search, lock and calibration (model), corner ${p#cold_start_}" ;;
      logic_routed)     what="the routed logic (OpenROAD flow, asap7)" ;;
    esac
    echo "- $what: ![$p](plots/$p.png)"
  done
} > "$out.tmp"
mv "$out.tmp" "$out"
echo "datasheet: wrote $out"
