#!/usr/bin/env bash
# scripts/wire2x.sh [BENCH...]: make wire2x. Every bench of the project run twice at every corner, with the
# estimated wire loads as drawn (wirescale = 1) and doubled (wirescale = 2), and the specification's rows
# compared at both: how each margin to its limit moves (kcmeas margins, meas/sub_margins.cpp).
#
# Wire loads: every local net of every block carries {cw} = 0.15 fF * wirescale * cspread (the circuits'
# headers), and the benches' own parent-level nets the same; the benches take wirescale from KC_WIRESCALE
# (the block benches benches/dac and benches/pfdcp from WIRESCALE): both are set here.
#
# Benches (default all; a list on the command line or WIRE2X_BENCHES picks some):
#   command benches, run as the sign-off command runs them (SIGNOFF_CORNER and SIGNOFF_DIR set, the header and
#   the netlist made by the bench itself from scripts/header.sh and circuits/, as by hand):
#     osc duty pump loop model spurs (the loop bench measures the blocks, runs the transistor loop and compares
#                                    the model with it: step_error_pct)
#   block benches, by hand: cmp (benches/cmp/run.sh), dac (benches/dac/run.sh), div (benches/div/run.sh
#     suite with KC_DIV_FMAX=0: the interval tests at 4.1 GHz (tt) or 4.8 GHz (ss, ff), without the stepped
#     searches of the highest input frequency, which take about an hour a corner), lf (benches/lf/run.sh), pfdcp (benches/pfdcp/run.sh, its default decks at the corner)
# Corners: WIRE2X_CORNERS (default "tt ss ff"). Jobs: WIRE2X_JOBS at once (default nproc - 1; the model's fit
# runs up to three ngspice runs and the oscillator bench two inside one job), longest first.
#
# Writes, under WIRE2X_OUT (default build/wire2x):
#   run/xS/CORNER/BENCH/    each run's folder, with stdout.txt, stderr.txt and status (the exit status)
#   figs/xS/CORNER/BENCH.txt  the run's "name = number" lines (only when it exited 0)
#   margins.md              the specification's rows at 1x and 2x (kcmeas margins), then every run's status
#   blocks.md               every figure of every run at 1x and 2x with its change (figures with no row)
# WIRE2X_REUSE=1 keeps every run of WIRE2X_OUT that exited 0 before (its folder, figures and status) and runs
# only the others (a failed or missing run, after a fix); the tables name each run's commit.
# Exit status: 0 when every run exited 0 and no binding row misses at 2x; 1 otherwise (the tables are
# written first, failures too).
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${WIRE2X_OUT:-$root/build/wire2x}
corners=${WIRE2X_CORNERS:-tt ss ff}
benches=${*:-${WIRE2X_BENCHES:-loop model spurs osc duty pump cmp dac div lf pfdcp}}
nj=$(nproc); jobs=${WIRE2X_JOBS:-$(( nj > 1 ? nj - 1 : 1 ))}
kcmeas=$root/build/meas/kcmeas
limits=$root/signoff/kiloclock.limits.toml
fail() { echo "wire2x: $*" >&2; exit 1; }
[ -x "$kcmeas" ] || fail "no $kcmeas: run 'make build' first"
[ -s "$root/build/spice/.spiceinit" ] || fail "no (or an empty) build/spice/.spiceinit: run 'make spiceinit' first"
[ -f "$limits" ] || fail "no $limits"
for b in $benches; do
  case $b in osc|duty|pump|loop|model|spurs|cmp|dac|div|lf|pfdcp) ;; *) fail "unknown bench '$b'" ;; esac
done

# one BENCH CORNER SCALE: one run in its own folder; its figures filed when it exits 0
one() {
  local b=$1 c=$2 s=$3
  local d=$out/run/x$s/$c/$b
  if [ "${WIRE2X_REUSE:-0}" = 1 ] && [ "$(cat "$d/status" 2>/dev/null)" = 0 ]; then
    echo "wire2x: $b $c x$s kept (exit 0 at commit $(cat "$d/commit" 2>/dev/null || echo '?'))" >&2; return 0
  fi
  rm -rf "$d"; mkdir -p "$d" "$out/figs/x$s/$c"
  echo "$commit" > "$d/commit"
  export KC_WIRESCALE=$s WIRESCALE=$s SPICE_USERINIT_DIR=$root/build/spice
  local rc
  # each bench in a subshell whose children's CPU (bash's times) goes to DIR/cpu
  case $b in
    osc|duty|pump|loop|model|spurs|cmp|lf)
      ( cd "$d" && SIGNOFF_CORNER=$c SIGNOFF_DIR=$d bash "$root/benches/$b/run.sh"; r=$?; times > "$d/times"; exit $r ) ;;
    dac)   ( bash "$root/benches/dac/run.sh" "$c" "$d" && cat "$d/figures.txt"; r=$?; times > "$d/times"; exit $r ) ;;
    div)   ( KC_DIV_FMAX=0 bash "$root/benches/div/run.sh" "$c" "$d" suite; r=$?; times > "$d/times"; exit $r ) ;;
    pfdcp) ( PUMP_OUT=$d sh "$root/benches/pfdcp/run.sh" "$c" && cat "$d/results.txt"; r=$?; times > "$d/times"; exit $r ) ;;
  esac > "$d/stdout.txt" 2> "$d/stderr.txt"
  rc=$?
  echo "$rc" > "$d/status"
  # CPU of the bench's children in minutes (user + system), from the second line of times
  sed -n 2p "$d/times" 2>/dev/null | sed 's/m/ /g; s/s//g' | awk '{ printf "%.2f\n", ($1 * 60 + $2 + $3 * 60 + $4) / 60 }' > "$d/cpu_min"
  if [ "$rc" -eq 0 ]; then
    grep -E '^[A-Za-z_][A-Za-z0-9_.]* = [-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$' "$d/stdout.txt" \
      > "$out/figs/x$s/$c/$b.txt" || true
  else
    rm -f "$out/figs/x$s/$c/$b.txt"
  fi
  echo "wire2x: $b $c x$s exit $rc" >&2
}
export -f one
# the commit the runs are made at (with a note when the tree has uncommitted changes)
commit="$(git -C "$root" rev-parse --short HEAD 2>/dev/null || echo 'no git')$(git -C "$root" diff --quiet HEAD 2>/dev/null || echo ' (with uncommitted changes)')"
export root out commit

mkdir -p "$out"
# longest first: the loop, then the model, then the rest
for b in $benches; do
  for c in $corners; do for s in 1 2; do echo "$b $c $s"; done; done
done | awk '{ k = ($1 == "loop") ? 0 : ($1 == "model" ? 1 : 2); print k, $0 }' \
     | sort -s -n -k1,1 | cut -d' ' -f2- \
     | xargs -P "$jobs" -L 1 bash -c 'one "$@"' _

# the rows, 1x against 2x
"$kcmeas" margins --limits "$limits" --x1 "$out/figs/x1" --x2 "$out/figs/x2" --table "$out/rows.md" \
  > "$out/margins.txt" || fail "kcmeas margins failed"
cat "$out/margins.txt"
{
  echo "# make wire2x: the specification's rows with wire loads as estimated (1x) and doubled (2x)"
  echo
  echo "Tables written $(date -u '+%Y-%m-%d %H:%M UTC'); benches: $benches; corners: $corners (each run's commit in the list below). Margin: value - min, or max - value (positive when met); move: margin at 2x - margin at 1x."
  echo
  cat "$out/rows.md"
  echo
  echo "Runs (exit status; a failed run files no figures):"
  echo
  for s in 1 2; do for c in $corners; do for b in $benches; do
    echo "- x$s $c $b: exit $(cat "$out/run/x$s/$c/$b/status" 2>/dev/null || echo 'none (not started)'), CPU $(cat "$out/run/x$s/$c/$b/cpu_min" 2>/dev/null || echo '?') min, commit $(cat "$out/run/x$s/$c/$b/commit" 2>/dev/null || echo '?')"
  done; done; done
} > "$out/margins.md"
# every figure of every run, 1x against 2x
{
  echo "| bench | corner | figure | at 1x | at 2x | change |"
  echo "|---|---|---|---|---|---|"
  for b in $benches; do for c in $corners; do
    f1=$out/figs/x1/$c/$b.txt f2=$out/figs/x2/$c/$b.txt
    [ -f "$f1" ] || [ -f "$f2" ] || continue
    [ -f "$f1" ] || f1=/dev/null
    [ -f "$f2" ] || f2=/dev/null
    awk -v b="$b" -v c="$c" -v F1="$f1" -F' = ' '
      FILENAME == F1 { a[$1] = $2; if (!seen[$1]++) order[++n] = $1; next }
      { z[$1] = $2; if (!seen[$1]++) order[++n] = $1 }
      END { for (i = 1; i <= n; i++) { k = order[i]
              x = (k in a) ? a[k] : "-"; y = (k in z) ? z[k] : "-"
              d = ((k in a) && (k in z)) ? sprintf("%+.4g", z[k] - a[k]) : ""
              printf "| %s | %s | %s | %s | %s | %s |\n", b, c, k, x, y, d } }' "$f1" "$f2"
  done; done
} > "$out/blocks.md"
echo "wire2x: tables in $out/margins.md and $out/blocks.md" >&2
st=0
for s in 1 2; do for c in $corners; do for b in $benches; do
  [ "$(cat "$out/run/x$s/$c/$b/status" 2>/dev/null)" = 0 ] || st=1
done; done; done
missed=$(sed -n 's/^rows_missed_x2 = //p' "$out/margins.txt")
[ "${missed:-1}" = 0 ] || st=1
exit $st
