#!/usr/bin/env bash
# tests/cmp/test_ls_figures.sh: tests of the cmp bench's deciding-edge check (benches/cmp/ls.sh: cmpls_figures,
# cmpls_edges, cmpls_dk, cmpls_deck; make cmp-ls-test). Synthetic waves (time, v(clk), v(q); clk as the decks': 20 ps
# ramps, rising at 1 + 4k ns, falling at 3 + 4k ns) whose q follows the bench's trials with known delays from the
# deciding edge, and the levels log the decks' meas lines would give, through the project's kcmeas delay: the worst
# and earliest edge in both orders, a factor of 2, q moving at the other clock edge (a swapped edge, for either ls),
# an extra or a missing edge, an edge under 20 ps, a level against the decision, and missing or garbled inputs,
# which must fail. Then the deck writer: the inputs' change 1.5 ns before each deciding edge and the levels' times.
# Last line "N passed, M failed".
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
source "$root/benches/cmp/ls.sh"
kcmeas=$root/build/meas/kcmeas
pass=0 failn=0
ok() { if [ "$1" = 0 ]; then pass=$((pass + 1)); else failn=$((failn + 1)); echo "FAIL: $2"; fi; }
[ -x "$kcmeas" ]; ok $? "kcmeas is built ($kcmeas)"
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
fig() { sed -n "s/^$1 = //p" <<< "$2" | head -n 1; }
near() { awk -v a="$1" -v b="$2" -v e="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(a != "" && d <= e) }'; }
vdd=0.7

# wave NAME LS DRISE_PS DFALL_PS [AT(own|other) [EXTRA_K]]: NAME.txt and NAME.log. q takes trial k's decision
# DRISE (q rising) or DFALL (q falling) after trial k's deciding edge (AT=own) or after the other clock edge 2 ns
# later (AT=other); EXTRA_K > 0 adds a 20 ps glitch of q 1 ns after trial EXTRA_K's change. The log holds q's
# levels at the decks' times, read from this q.
wave() {
  awk -v l="$2" -v dr="$3" -v df="$4" -v at="${5:-own}" -v xk="${6:-0}" -v vdd=$vdd -v tr="$cmpls_trials" \
      -v wf="$t/$1.txt" -v lf="$t/$1.log" 'function ramp(t, t0, w) { return t <= t0 ? 0 : (t >= t0 + w ? 1 : (t - t0) / w) }
    function clk(x,   k, v) { v = 0; for (k = 0; k < 11; k++) v += ramp(x, 1e-9 + 4e-9 * k, 20e-12) - ramp(x, 3e-9 + 4e-9 * k, 20e-12); return v * vdd }
    function q(x,   k, v) { v = dec[0]
      for (k = 1; k < n; k++) { if (dec[k] != dec[k - 1]) { if (dec[k]) v += ramp(x, tc[k] - 5e-12, 10e-12); else v -= ramp(x, tc[k] - 5e-12, 10e-12) }
        if (k == xk) v += (dec[k] ? -1 : 1) * (ramp(x, tc[k] + 1e-9, 10e-12) - ramp(x, tc[k] + 1.01e-9, 10e-12)) }
      return v * vdd }
    BEGIN { n = split(tr, a, " ")
      for (k = 0; k < n; k++) { dec[k] = a[k + 1] > 0; d = ((l == 1 ? 1 : 3) + 4 * k + 0.01) * 1e-9; dk[k] = d
        tc[k] = d + (at == "other" ? 2e-9 : 0) + (a[k + 1] > 0 ? dr : df) * 1e-12 }
      print " time v(clk) v(q)" > wf
      for (i = 0; i <= 40000; i++) { x = i * 1e-12; printf "%.6e %.6e %.6e\n", x, clk(x), q(x) > wf }
      for (k = 1; k < n; k++) { printf "qa%d = %.6e\nqb%d = %.6e\nqc%d = %.6e\n", k, q(dk[k] + 0.5e-9), k, q(dk[k] + 2.5e-9), k, q(dk[k] + 3.95e-9) > lf } }'
}
run() { cmpls_figures "$kcmeas" "$t/$1.txt" "$t/$1.log" "$2" "$vdd" "${3:-}"; }
fails_with() {  # fails_with TEXT WHAT NAME LS [VDD]
  local text=$1 what=$2 err
  if err=$(cmpls_figures "$kcmeas" "$t/$3.txt" "$t/$3.log" "$4" "${5:-$vdd}" "" 2>&1 >/dev/null); then ok 1 "$what: accepted"; return; fi
  [[ "$err" == *"$text"* ]]; ok $? "$what: the message must hold '$text' (got '$err')"
}

# known answers
[ "$(cmpls_edges "$cmpls_trials")" = 6 ]; ok $? "the bench's trials make 6 edges ($(cmpls_edges "$cmpls_trials"))"
[ "$(cmpls_edges "10 1 -1 -1")" = 1 ]; ok $? "10 1 -1 -1 makes 1 edge after the warm-up ($(cmpls_edges "10 1 -1 -1"))"
[ "$(cmpls_dk 1 2)" = 9.010 ] && [ "$(cmpls_dk 0 2)" = 11.010 ]; ok $? "the deciding edges: ls 1 at 9.010 ns, ls 0 at 11.010 ns for k = 2"
wave a 1 40 60
out=$(run a 1 _ls1); ok $? "ls = 1, q 40 ps (rising) and 60 ps (falling) after the rise: runs"
near "$(fig cmp_edge_delay_ps_ls1 "$out")" 60 0.05; ok $? "the worst edge 60 ps ($(fig cmp_edge_delay_ps_ls1 "$out"))"
near "$(fig cmp_edge_delay_min_ps_ls1 "$out")" 40 0.05; ok $? "the earliest 40 ps ($(fig cmp_edge_delay_min_ps_ls1 "$out"))"
[ "$(fig cmp_edge_count_ls1 "$out")" = 6 ] && [ "$(fig cmp_edge_levels_ok_ls1 "$out")" = 1 ]; ok $? "6 edges, levels as decided"
wave b 1 60 40
out=$(run b 1); ok $? "the other order: runs"
near "$(fig cmp_edge_delay_ps "$out")" 60 0.05 && near "$(fig cmp_edge_delay_min_ps "$out")" 40 0.05; ok $? "the other order: worst 60, earliest 40 ps ($(fig cmp_edge_delay_ps "$out") / $(fig cmp_edge_delay_min_ps "$out"))"
wave c 1 80 120
out=$(run c 1); near "$(fig cmp_edge_delay_ps "$out")" 120 0.05; ok $? "a factor of 2: worst 120 ps ($(fig cmp_edge_delay_ps "$out"))"
wave d 0 50 55
out=$(run d 0 _ls0); near "$(fig cmp_edge_delay_ps_ls0 "$out")" 55 0.05; ok $? "ls = 0 from the fall: worst 55 ps ($(fig cmp_edge_delay_ps_ls0 "$out"))"
# swapped edges
wave e 1 50 50 other
fails_with "more than --max" "ls = 1, q moving 50 ps after clk's fall" e 1
fails_with "more than --max" "an ls = 0 wave read as ls = 1 (its edges after the fall)" d 1
fails_with "more than --max" "an ls = 1 wave read as ls = 0 (its edges after the rise)" a 0
# the wave of a swapped edge with the log's levels as decided: kcmeas alone must refuse it
wave e 1 50 50 other; cp "$t/a.log" "$t/e.log"
fails_with "more than --max" "q at the other edge, the levels as decided" e 1
wave f 1 50 50 own 3
fails_with "more than --max" "an extra pair of q edges 1 ns after a decision" f 1
wave g 1 250 50
fails_with "more than --max" "a q edge 250 ps after the rise" g 1
wave h 1 10 50
fails_with "under 20 ps" "a q edge 10 ps after the rise" h 1
# levels against the decision: q low 0.5 ns after trial 4's deciding edge (+1 mV), q high after the fall of trial 3 (-1 mV)
sed 's/^qa4 = .*/qa4 = 0.0/' "$t/a.log" > "$t/i.log"; cp "$t/a.txt" "$t/i.txt"
fails_with "against the decision of trial 4" "a level against its trial's decision (qa4)" i 1
sed 's/^qb3 = .*/qb3 = 6.9e-01/' "$t/a.log" > "$t/j.log"; cp "$t/a.txt" "$t/j.txt"
fails_with "against the decision of trial 3" "q changing at the fall after trial 3 (qb3)" j 1
grep -v '^qc5 ' "$t/a.log" > "$t/k.log"; cp "$t/a.txt" "$t/k.txt"
fails_with "no level qc5" "a missing level" k 1
sed 's/^qa2 = .*/qa2 = nan/' "$t/a.log" > "$t/m.log"; cp "$t/a.txt" "$t/m.txt"
fails_with "no level qa2" "a garbled level" m 1
# q missing edges in the wave: held high from 20 ns (where it is high), so trials 6 and 8's edges are not there
wave n 1 40 60; awk 'NR == 1 || $1 + 0 < 2.0e-8 { print; next } { printf "%s %s %s\n", $1, $2, 0.7 }' "$t/n.txt" > "$t/n2.txt"; mv "$t/n2.txt" "$t/n.txt"
fails_with "q edges after the warm-up, the trials make 6" "a wave whose q stops at 20 ns" n 1
# missing and garbled inputs
fails_with "no log" "a missing log" none 1
cp "$t/a.log" "$t/p.log"; : > "$t/p.txt"
fails_with "q's edges" "an empty wave" p 1
cp "$t/a.log" "$t/r.log"; sed 1d "$t/a.txt" > "$t/r.txt"
fails_with "q's edges" "a wave without its header" r 1
cp "$t/a.log" "$t/s.log"; sed 's/v(q)/v(x)/' "$t/a.txt" > "$t/s.txt"
fails_with "q's edges" "a wave without v(q)" s 1
# polarity -1: q inverted (wave and levels) is as decided with -1 and against it with +1
awk 'NR == 1 { print; next } { printf "%s %s %.6e\n", $1, $2, 0.7 - $3 }' "$t/a.txt" > "$t/v.txt"
awk '{ printf "%s = %.6e\n", $1, 0.7 - $3 }' "$t/a.log" > "$t/v.log"
out=$(cmpls_figures "$kcmeas" "$t/v.txt" "$t/v.log" 1 $vdd "" -1); ok $? "polarity -1, q inverted: runs"
near "$(fig cmp_edge_delay_ps "$out")" 60 0.05 && near "$(fig cmp_edge_delay_min_ps "$out")" 40 0.05; ok $? "polarity -1: worst 60, earliest 40 ps (q's falling edges now 40 ps)"
err=$(cmpls_figures "$kcmeas" "$t/v.txt" "$t/v.log" 1 $vdd "" 1 2>&1 >/dev/null); [ $? != 0 ] && [[ "$err" == *"against the decision"* ]]; ok $? "q inverted read with polarity +1 must fail ($err)"
err=$(cmpls_figures "$kcmeas" "$t/a.txt" "$t/a.log" 1 $vdd "" -1 2>&1 >/dev/null); [ $? != 0 ] && [[ "$err" == *"against the decision"* ]]; ok $? "q as drawn read with polarity -1 must fail ($err)"
err=$(cmpls_figures "$kcmeas" "$t/a.txt" "$t/a.log" 1 $vdd "" 0 2>&1 >/dev/null); [ $? != 0 ] && [[ "$err" == *"polarity must be 1 or -1"* ]]; ok $? "polarity 0 must fail ($err)"
fails_with "ls must be 0 or 1" "ls = 2" a 2
fails_with "not a number of volts" "a garbled vdd" a 1 0.7x

# the deck writer: the inputs change 1.5 ns before each deciding edge, the levels at +0.5, +2.5, +3.95 ns
for l in 1 0; do
  (cd "$t" && cmpls_deck dk$l $l 0.35 h.sp n.sp); ok $? "the deck for ls = $l is written"
  d1=$(cmpls_dk $l 1)
  awk -v d=$d1 '/^Vsp / { s = $0; sub(/.*PWL\(/, "", s); n = split(s, a, " ")
      for (i = 1; i <= n; i += 2) { x = a[i]; sub(/n$/, "", x); if (x + 0 > 0) { print x; exit } } }' "$t/dk$l.sp" > "$t/c$l"
  near "$(cat "$t/c$l")" "$(awk -v d=$d1 'BEGIN { print d - 1.5 - 0.01 }')" 1e-6; ok $? "ls = $l: trial 1's inputs change 1.5 ns before its deciding edge ($(cat "$t/c$l") ns, edge $d1 ns)"
  grep -q "^meas tran qa1 find v(q) at=$(awk -v d=$d1 'BEGIN { printf "%.3f", d + 0.5 }')n$" "$t/dk$l.sp" \
    && grep -q "^meas tran qb1 find v(q) at=$(awk -v d=$d1 'BEGIN { printf "%.3f", d + 2.5 }')n$" "$t/dk$l.sp"; ok $? "ls = $l: the levels of trial 1 at +0.5 and +2.5 ns"
done
grep -q '^Vls ls 0 {vdd}$' "$t/dk1.sp" && grep -q '^Vls ls 0 0$' "$t/dk0.sp"; ok $? "ls at vdd in the ls = 1 deck, at 0 in the other"
grep -q '^Xcmp clk inp inn q ib os0 os1 os2 os3 os4 oss ls vdd 0 kc_cmp$' "$t/dk1.sp"; ok $? "the deck's kc_cmp has the port ls before vdd"
echo "$pass passed, $failn failed"
[ "$failn" = 0 ]
