#!/usr/bin/env bash
# benches/spurs/run.sh [CORNER]: the command bench `spurs` of kiloclock-fracn (every block in cell): the
# fractional-spur set of the sign-off (the issue "A sign-off that fits its time", parts 1 and 2; docs/spurs.md
# "The sign-off's set").
#
# Under the sign-off command it runs once a corner: it measures the blocks it reads itself through $SIGNOFF_HEADER
# and $SIGNOFF_NETLIST (benches/model/fit.sh DIR CORNER spur, in $SIGNOFF_DIR: the fit less the ring's noise bench
# and the pump's and DAC's .noise decks, which the spur set does not read; kcsim serves that subset for --spur-set
# only), then runs the set with kcsim on that fit and prints, as "name = number":
#   frac_spur_dbc      the MASH 1-1's largest fractional spur over the word set (cancellation on, both pump cases),
#                      the plain loop (mode mash)
#   frac_spur_sq_dbc   the same for the segmented quantizer as the register map sets it: in the low-spur
#                      configuration (CTRL sq and ls, mode sq; docs/registers.md "CTRL.ls")
#   frac_spur_lin_dbc  the MASH 1-1 in the low-spur configuration (CTRL ls, mode lin)
# each with _worst_word, _worst_frac, _worst_hz, _worst_pump (0 nominal, 1 3-sigma), _is_line (1 a line, 0 a bound),
# _words, and a comment line saying what it is; and for the record spurs_long_words_MODE (the words run long in each
# mode), spurs_rounds (the selection's rounds). By hand only, KC_SPUR_MODES (a space list of kcsim's --spur-modes
# names, default "mash sq lin"; sq-plain, the quantizer in the plain loop, prints frac_spur_sq_plain_*) and
# KC_SPUR_LS_START=plain (kcsim --spur-ls-start plain: the ls modes' cold starts with ls = 0 and the records in ls, a
# development route, the only one while the logic of 1997eb8 could not lock with ls at every word,
# docs/failures/ls-lock-count-race.md; kept for comparison) are refused under the sign-off command.
# By hand (benches/spurs/run.sh tt) it works in build/spurs-bench/CORNER (or KC_SPUR_DIR) with scripts/header.sh
# and circuits/;
# KC_FIT_DONE=1 (by hand only, never under the sign-off command) takes the fit already in DIR/fit.txt (a full fit
# or the spur subset), so that the set can be run on the same fit as `make spurs` (docs/spurs.md).
#
# The set (every case a cold start: 5% DAC gain mismatch, calibration on, cancellation on, 40 us; then the logic on
# open loop; model/openloop.h): the 64 words of tests/cases/model/spur_words.txt in each mode and both pump cases
# (nominal; 3sigma, benches/model/spur_shift.sh), first as SHORT records of 2^19 periods (2^18-period segments),
# then LONG records of 2^21 periods (2^20-period segments, the full set's, `make spurs`) for the words that
# `kcsim --spur-select` picks: in each group (mode, pump case) every word whose short figure lies within 3.5 dB
# (KC_SPUR_MARGIN_DB, by hand only) of the group's worst (the worst of its long records, once there are any), until
# no word is left to pick (at most 4 rounds). The figures are the worst over the cases, each long record's case in
# place of its word's short one (kcsim --spur-merge --spur-long). A line moves by about 0.1 dB from 2^21 to 2^19
# periods and a bound rises by about 6.5 dB (docs/spurs.md), so the worst of each group is one of its long records:
# the full set's figure. (If a word's short figure lies at most E below its long one, a word missed can hold a worst
# at most 2 E - 3.5 dB above the figure: none for E up to 1.75 dB, 0.5 dB for E = 2 dB; the largest E measured at
# any word, mode, pump case and corner, 1.88 dB, is in docs/spurs.md "The sign-off's set".) A figure that is a bound above -70 dBc fails the bench (records too short to place it).
# The runs go side by side, at most KC_SPUR_JOBS processes (default 3 by hand, 8 under the sign-off command), a
# part of the words (--spur-part I/N) a process; which part runs where changes no figure.
# Any failure of the fit or of kcsim, or a figure kcsim does not print: exit non-zero, naming it.
# The CPU of the whole bench (fit and kcsim, children included) goes to stderr and DIR/bench_cpu.txt
# (scripts/bench-cpu.sh), its split (the fit, the short records, the long records) to DIR/bench_cpu_parts.txt.
set -euo pipefail
# Under the sign-off command this bench yields the CPU to the transistor loop benches (nice 19: scripts/bench-nice.sh).
source "$(dirname "${BASH_SOURCE[0]}")/../../scripts/bench-nice.sh"
bench_nice 19
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
corner=${SIGNOFF_CORNER:-${1:-tt}}
kcsim=${KCSIM:-$root/build/kcsim}
fail() { echo "spurs bench ($corner): $*" >&2; exit 1; }
[ -x "$kcsim" ] || fail "no $kcsim: run 'make build' first"
# KC_SPUR_DIR (by hand only): another run folder than build/spurs-bench/CORNER
[ -z "${SIGNOFF_DIR:-}" ] || [ -z "${KC_SPUR_DIR:-}" ] || fail "KC_SPUR_DIR is for runs by hand, refused under the sign-off command"
dir=${SIGNOFF_DIR:-${KC_SPUR_DIR:-$root/build/spurs-bench/$corner}}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
words=$root/tests/cases/model/spur_words.txt
[ -s "$words" ] || fail "no word set $words"

source "$root/scripts/bench-cpu.sh"
children_cpu || fail "could not read bash's times"; cpu_at_start=$CC

jobs=${KC_SPUR_JOBS:-${SIGNOFF_DIR:+8}}
jobs=${jobs:-3}
[[ "$jobs" =~ ^[1-9][0-9]*$ ]] || fail "KC_SPUR_JOBS must be a whole number of at least 1, got '$jobs'"
margin=${KC_SPUR_MARGIN_DB:-3.5}
[ -z "${SIGNOFF_DIR:-}" ] || [ "$margin" = 3.5 ] || fail "KC_SPUR_MARGIN_DB is a development aid, refused under the sign-off command"
[ -z "${SIGNOFF_DIR:-}" ] || [ -z "${KC_SPUR_MODES:-}" ] || fail "KC_SPUR_MODES is for runs by hand, refused under the sign-off command"
[ -z "${SIGNOFF_DIR:-}" ] || [ -z "${KC_SPUR_LS_START:-}" ] || fail "KC_SPUR_LS_START is a development aid, refused under the sign-off command"
read -r -a modes <<< "${KC_SPUR_MODES:-mash sq lin}"
[ "${#modes[@]}" -ge 1 ] || fail "KC_SPUR_MODES names no mode"
for m in "${modes[@]}"; do
  case $m in mash|sq|lin|sq-plain) ;; *) fail "KC_SPUR_MODES: unknown mode '$m' (mash, sq, lin or sq-plain)" ;; esac
done
lsstart=()
case ${KC_SPUR_LS_START:-} in
  '') ;;
  plain) lsstart=(--spur-ls-start plain) ;;
  *) fail "KC_SPUR_LS_START must be plain (or unset), got '${KC_SPUR_LS_START}'" ;;
esac

# ---- the fit: its own, every time (benches share no results and write no cache)
fitmade=here
if [ "${KC_FIT_DONE:-}" = 1 ] && [ -z "${SIGNOFF_DIR:-}" ]; then
  echo "spurs bench ($corner): the fit already in $dir (KC_FIT_DONE=1)" >&2
  fitmade="already in $dir (KC_FIT_DONE=1, by hand)"
else
  KC_FIT_JOBS=${KC_FIT_JOBS:-$jobs} bash "$root/benches/model/fit.sh" "$dir" "$corner" spur >&2 \
    || fail "the block benches of the fit failed (benches/model/fit.sh ... spur)"
fi
fit=$dir/fit.txt
[ -s "$fit" ] || fail "the fit wrote no $fit"
children_cpu || fail "could not read bash's times"; cpu_at_fit=$CC

source "$root/benches/model/spur_shift.sh"
shift_ps=$(spur_shift_ps "$corner") || fail "no 3-sigma pump shift for corner $corner"
common=(--fit "$fit" --quiet --dac-mismatch 0.05 --cal on --time-us 40 --spur-cancel on --spur-pump nominal,3sigma
  --spur-3sigma-ps "$shift_ps" "${lsstart[@]}")
short=(--spur-periods 524288 --spur-segment 262144)
long=(--spur-periods 2097152 --spur-segment 1048576)

# run_parts TAG MODE LIST PERIODS...: the words of LIST in MODE, in min(jobs, words) parts side by side, each part's
# cases in DIR/TAG_MODE_I.txt; PARTS = those files; fatal on any failure
run_parts() {
  local tag=$1 m=$2 list=$3; shift 3
  local n p i pids=() bad=""
  n=$(grep -cv '^[[:space:]]*\(#\|$\)' "$list" || true)
  [ "$n" -ge 1 ] || fail "run_parts: no words in $list"
  p=$(( n < jobs ? n : jobs ))
  PARTS=()
  for ((i = 0; i < p; i++)); do
    "$kcsim" "${common[@]}" --spur-set "$list" --spur-modes "$m" "$@" --spur-part "$i/$p" \
      > "$dir/${tag}_${m}_$i.txt" 2> "$dir/${tag}_${m}_$i.txt.err" &
    pids+=("$!"); PARTS+=("$dir/${tag}_${m}_$i.txt")
  done
  for i in "${!pids[@]}"; do wait "${pids[$i]}" || bad="$bad ${PARTS[$i]}"; done
  [ -z "$bad" ] || fail "kcsim --spur-set failed for:$bad ($(for b in $bad; do tail -n 1 "$b.err"; done | head -n 3))"
}
csv() { local IFS=,; echo "$*"; }

rm -f "$dir"/short_*.txt* "$dir"/long[0-9]*_*.txt* "$dir"/select_*.txt* "$dir"/spur.txt*
# ---- the short records: every word, the modes one after the other, each over the pool's processes (a part a process)
short_files=()
for m in "${modes[@]}"; do run_parts short "$m" "$words" "${short[@]}"; short_files+=("${PARTS[@]}"); done
children_cpu || fail "could not read bash's times"; cpu_at_short=$CC

# ---- the long records where the worst may stand: kcsim --spur-select a mode at a time, until none is left
declare -A long_files=() nlong=()
for m in "${modes[@]}"; do long_files[$m]=""; nlong[$m]=0; done
rounds=0
while :; do
  todo=0
  for m in "${modes[@]}"; do
    sel=$dir/select_${m}_$rounds.txt
    mshort=$(csv $(printf '%s\n' "${short_files[@]}" | grep "/short_${m}_"))
    largs=(); [ -z "${long_files[$m]}" ] || largs=(--spur-long "${long_files[$m]}")
    "$kcsim" --spur-select "$words" --spur-modes "$m" --spur-short "$mshort" "${largs[@]}" --spur-margin-db "$margin" \
      > "$sel" 2> "$sel.err" || fail "kcsim --spur-select failed ($m, round $rounds): $(tail -n 1 "$sel.err")"
    k=$(grep -cv '^[[:space:]]*\(#\|$\)' "$sel" || true)
    [ "$k" -ge 1 ] || continue
    todo=1
    run_parts "long$rounds" "$m" "$sel" "${long[@]}"
    long_files[$m]=${long_files[$m]:+${long_files[$m]},}$(csv "${PARTS[@]}")
    nlong[$m]=$(( nlong[$m] + k ))
  done
  [ "$todo" = 1 ] || break
  rounds=$((rounds + 1))
  [ "$rounds" -le 4 ] || fail "the selection still picks words after 4 rounds of long records (see $dir/select_*.txt)"
done
children_cpu || fail "could not read bash's times"; cpu_at_long=$CC

# ---- the worst: the short cases with the long ones in their place
all_long=$(for m in "${modes[@]}"; do echo ${long_files[$m]//,/ }; done | xargs)
all_long=$(csv $all_long)
largs=(); [ -z "$all_long" ] || largs=(--spur-long "$all_long")
"$kcsim" --spur-merge "$(csv "${short_files[@]}")" "${largs[@]}" > "$dir/spur.txt" 2> "$dir/spur.txt.err" \
  || fail "kcsim --spur-merge failed: $(tail -n 1 "$dir/spur.txt.err")"

missing=""
row() {  # row NAME: the figure NAME of spur.txt
  local v
  v=$(sed -n "s/^$1 = //p" "$dir/spur.txt" | head -n 1)
  if [ -n "$v" ]; then echo "$1 = $v"; else missing="$missing $1"; fi
}
grep '^# frac_spur' "$dir/spur.txt" | grep -v '_off' || true
bad70=""
prefixes=()
for m in "${modes[@]}"; do
  case $m in mash) prefixes+=(frac_spur) ;; sq) prefixes+=(frac_spur_sq) ;; lin) prefixes+=(frac_spur_lin) ;; sq-plain) prefixes+=(frac_spur_sq_plain) ;; esac
done
for p in "${prefixes[@]}"; do
  for r in dbc worst_word worst_frac worst_hz worst_pump is_line words; do row "${p}_$r"; done
  v=$(sed -n "s/^${p}_dbc = //p" "$dir/spur.txt" | head -n 1); l=$(sed -n "s/^${p}_is_line = //p" "$dir/spur.txt" | head -n 1)
  if [ -n "$v" ] && [ "$l" = 0 ] && awk -v v="$v" 'BEGIN { exit !(v > -70) }'; then bad70="$bad70 ${p}_dbc=$v"; fi
done
echo "# the sign-off's set: 64 words at 2^19 periods, then at 2^21 the words within $margin dB of a group's worst ($rounds rounds)"
for m in "${modes[@]}"; do echo "spurs_long_words_${m//-/_} = ${nlong[$m]}"; done
echo "spurs_rounds = $rounds"
[ "${#lsstart[@]}" = 0 ] || echo "# DEVELOPMENT ROUTE (KC_SPUR_LS_START=plain, by hand): the ls modes' cold starts with ls = 0, their records in ls"
echo "# the fit: made $fitmade ($(sed -n 's/^# subset /subset /p' "$fit" | head -n 1 | grep . || echo full))"
awk -v c="spurs bench ($corner)" -v a="$cpu_at_start" -v f="$cpu_at_fit" -v s="$cpu_at_short" -v l="$cpu_at_long" -v j="$jobs" \
  'BEGIN { printf "%s: CPU of the fit %.1f s, of the short records %.1f s, of the long records %.1f s (KC_SPUR_JOBS %d)\n", c, f - a, s - f, l - s, j }' \
  | tee "$dir/bench_cpu_parts.txt" >&2
bench_cpu "spurs bench ($corner)" "$dir"
[ -z "$missing" ] || fail "kcsim printed no figure for:$missing (see $dir/spur.txt)"
[ -z "$bad70" ] || fail "a figure is a bound above -70 dBc:$bad70 (no line found; records too short to place it: see $dir/spur.txt)"
