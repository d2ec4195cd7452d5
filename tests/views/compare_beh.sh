#!/usr/bin/env bash
# tests/views/compare_beh.sh: the behavioural model's bench output (tests/views/tb_beh.sv) against kcsim's at
# the same words and corner (tests/views/test_beh.sh runs both, then this; views/README.md "Tolerances").
#
#   tests/views/compare_beh.sh BEH KCSIM_COLD KCSIM_WORD KCSIM_REGS NINT FRAC NINT2 FRAC2
#
# BEH: the bench's stdout. KCSIM_COLD: kcsim's cold start at NINT + FRAC/65536 (--time-us 20); KCSIM_WORD: the
# same with --time-us 40 --word-at-us 16 --word (NINT2 + FRAC2/65536); KCSIM_REGS: the cold start with
# --write-at-us 14:2=3 (a refused CTRL write) --write-at-us 19:8=0 (the disable), its read-back. Each check
# prints "check NAME: PASS|FAIL (figures)"; the last line is "N passed, M failed"; exit 0 only when M = 0.
# A file missing or empty, a figure missing, given twice or not a number, a bench that did not reach its end
# (no beh_end_us), an event line that does not parse: each fails the checks that need it (never a skip).
#
# Tolerances (views/README.md says why):
#   lock, cal_done, relock, cal_done after the relock, oe's rise: |beh - kcsim| <= 0.05 us (12.5 reference periods)
#   the output frequency: |beh / kcsim - 1| <= 10 ppm (kcsim prints fout_ghz to 6 digits: up to 2.2 ppm),
#                         |beh / (N x 250 MHz) - 1| <= 1 ppm (N from NINT and FRAC as the test wrote them)
#   the output's pulses: none shorter than 0.999 of the half period at the higher of the two words
set -uo pipefail
if [ $# -ne 8 ]; then echo "usage: compare_beh.sh BEH KCSIM_COLD KCSIM_WORD KCSIM_REGS NINT FRAC NINT2 FRAC2" >&2; exit 2; fi
beh=$1 kc=$2 kw=$3 kr=$4 nint=$5 frac=$6 nint2=$7 frac2=$8
pass=0 fail=0
ok()  { echo "check $1: PASS ($2)"; pass=$((pass + 1)); }
bad() { echo "check $1: FAIL ($2)"; fail=$((fail + 1)); }

# fig FILE NAME: the number of the one line "NAME = number"; "" (and a reason on stderr) otherwise
fig() {
    local f=$1 k=$2
    if [ ! -s "$f" ]; then echo "compare_beh: $f missing or empty" >&2; return 1; fi
    awk -v k="$k" -v f="$f" '
        $1 == k && $2 == "=" { n++; v = $3; if (NF != 3) garbled = 1 }
        END {
            if (n != 1) { printf "compare_beh: %s: %d lines of %s\n", f, n, k > "/dev/stderr"; exit 1 }
            if (garbled || v !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) {
                printf "compare_beh: %s: %s = %s is not a number\n", f, k, v > "/dev/stderr"; exit 1 }
            print v
        }' "$f"
}
# within A B TOL: |A - B| <= TOL; ppm A B TOL: |A / B - 1| <= TOL x 1e-6 (B > 0)
within() { awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= t) }'; }
ppm()    { awk -v a="$1" -v b="$2" 'BEGIN { if (b <= 0) { print "nan"; exit } printf "%.3f", (a / b - 1) * 1e6 }'; }
ppm_ok() { awk -v p="$1" -v t="$2" 'BEGIN { if (p == "nan") exit 1; if (p < 0) p = -p; exit !(p <= t) }'; }
# ev NAME VALUE: the time (us after pll_en) of the first event line "event T NAME VALUE" after rst_n (T >= 0)
ev() {
    awk -v n="$1" -v v="$2" '
        $1 == "event" { if (NF != 4 || $2 !~ /^-?[0-9]+\.[0-9]+$/) { bad = 1; exit }
                        if ($3 == n && $4 == v && $2 + 0 >= 0 && t == "") t = $2 }
        END { if (bad) { print "compare_beh: an event line that does not parse" > "/dev/stderr"; exit 1 }
              if (t == "") exit 1; print t }' "$beh"
}
cmp_time() {  # NAME BEHKEY BEHFILE KCKEY KCFILE TOL
    local b k
    b=$(fig "$3" "$2") && k=$(fig "$5" "$4") || { bad "$1" "a figure missing or garbled"; return; }
    if within "$b" "$k" "$6"; then ok "$1" "model $b us, kcsim $k us, tolerance $6 us"
    else bad "$1" "model $b us, kcsim $k us, tolerance $6 us"; fi
}

# the bench reached its end
if end=$(fig "$beh" beh_end_us); then ok bench-complete "the bench ended at $end us"; else bad bench-complete "no beh_end_us: the bench did not finish"; fi

# times
cmp_time lock-time       beh_lock_us        "$beh" lock_us        "$kc" 0.05
cmp_time cal-done-time   beh_cal_done_us    "$beh" cal_done_us    "$kc" 0.05
cmp_time relock-time     beh_relock_lock_us "$beh" relock_lock_us "$kw" 0.05
cmp_time cal-done-relock beh_cal_done2_us   "$beh" cal_done_us    "$kw" 0.05
cmp_time oe-at-lock      beh_oe_us          "$beh" lock_us        "$kc" 0.05

# frequencies: against kcsim's locked frequency and against ref / N
freq() {  # NAME BEHKEY KCFILE NINT FRAC
    local b k p q n
    b=$(fig "$beh" "$2") && k=$(fig "$3" fout_ghz) ||
        { bad "$1-vs-kcsim" "a figure missing or garbled"; bad "$1-vs-ref-over-n" "a figure missing or garbled"; return; }
    n=$(awk -v i="$4" -v f="$5" 'BEGIN { printf "%.12f", 0.25 * (i + f / 65536) }')
    p=$(ppm "$b" "$k"); q=$(ppm "$b" "$n")
    if ppm_ok "$p" 10; then ok "$1-vs-kcsim" "model $b GHz, kcsim $k GHz: $p ppm, tolerance 10 ppm"
    else bad "$1-vs-kcsim" "model $b GHz, kcsim $k GHz: $p ppm, tolerance 10 ppm"; fi
    if ppm_ok "$q" 1; then ok "$1-vs-ref-over-n" "model $b GHz, N x 250 MHz $n GHz: $q ppm, tolerance 1 ppm"
    else bad "$1-vs-ref-over-n" "model $b GHz, N x 250 MHz $n GHz: $q ppm, tolerance 1 ppm"; fi
}
freq fout  beh_fout_ghz  "$kc" "$nint" "$frac"
freq fout2 beh_fout2_ghz "$kw" "$nint2" "$frac2"

# the status order
if c1=$(fig "$beh" beh_cfg_err_ever) && c2=$(fig "$kc" cfg_err) && c3=$(fig "$kw" cfg_err); then
    if [ "$c1" = 0 ] && [ "$c2" = 0 ] && [ "$c3" = 0 ]; then ok order-cfg-err-never "model $c1, kcsim $c2 and $c3"
    else bad order-cfg-err-never "model $c1, kcsim $c2 and $c3"; fi
else bad order-cfg-err-never "a figure missing or garbled"; fi
if tl=$(ev lock 1) && tc=$(ev cal_done 1) && kl=$(fig "$kc" lock_us) && kd=$(fig "$kc" cal_done_us); then
    if awk -v a="$tl" -v b="$tc" -v c="$kl" -v d="$kd" 'BEGIN { exit !(a < b && c < d && d < 1e8) }'; then
        ok order-lock-then-cal-done "model lock $tl, cal_done $tc us; kcsim $kl, $kd us"
    else bad order-lock-then-cal-done "model lock $tl, cal_done $tc us; kcsim $kl, $kd us"; fi
else bad order-lock-then-cal-done "an event or figure missing"; fi
if tl=$(ev lock 1) && to=$(ev oe 1) && fe=$(fig "$beh" beh_first_edge_us); then
    if awk -v l="$tl" -v o="$to" -v e="$fe" 'BEGIN { exit !(o >= l && e >= o) }'; then
        ok order-oe-after-lock "lock $tl, oe $to, first output edge $fe us"
    else bad order-oe-after-lock "lock $tl, oe $to, first output edge $fe us"; fi
else bad order-oe-after-lock "an event or figure missing"; fi
if w=$(fig "$beh" beh_werr) && wc=$(fig "$beh" beh_werr_cleared) && kw1=$(fig "$kr" werr); then
    if [ "$w" = 1 ] && [ "$wc" = 1 ] && [ "$kw1" = 1 ]; then ok order-werr-on-refused-write "model werr $w (cleared $wc), kcsim werr $kw1"
    else bad order-werr-on-refused-write "model werr $w (cleared $wc), kcsim werr $kw1"; fi
else bad order-werr-on-refused-write "a figure missing or garbled"; fi
if s1=$(fig "$beh" beh_rd_state_after_disable) && s2=$(fig "$beh" beh_state_pin_after_disable) &&
   l1=$(fig "$beh" beh_rd_lock_after_disable) && ks=$(fig "$kr" rd_state) && kl=$(fig "$kr" lock); then
    if [ "$s1" = 0 ] && [ "$s2" = 0 ] && [ "$l1" = 0 ] && [ "$ks" = 0 ] && [ "$kl" = 0 ]; then
        ok order-state-0-after-disable "model STAT.state $s1, pin $s2, STAT.lock $l1; kcsim rd_state $ks, lock $kl"
    else bad order-state-0-after-disable "model STAT.state $s1, pin $s2, STAT.lock $l1; kcsim rd_state $ks, lock $kl"; fi
else bad order-state-0-after-disable "a figure missing or garbled"; fi
if lb=$(fig "$beh" beh_lol_ever) && lk=$(fig "$kw" lol); then
    if [ "$lb" = 0 ] && [ "$lk" = 0 ]; then ok order-no-lol-at-word-change "model $lb, kcsim $lk"
    else bad order-no-lol-at-word-change "model $lb, kcsim $lk"; fi
else bad order-no-lol-at-word-change "a figure missing or garbled"; fi
# the word change: lock and oe fall, then lock and oe rise again, with cal_done's fall after the relock
# (events at one time in the order lock, oe, cal_done: the simulator's order of same-time prints is its own)
if ord=$(awk '$1 == "event" && $2 + 0 >= 15.5 && $2 + 0 < 23.9 && ($3 == "lock" || $3 == "oe" || $3 == "cal_done") { print $2, ($3 == "lock" ? 0 : $3 == "oe" ? 1 : 2), $3 $4 }' "$beh" |
         sort -k1,1n -k2,2n | awk '{ printf "%s ", $3 }') &&
   [ "$ord" = "lock0 oe0 lock1 oe1 cal_done0 cal_done1 " ]; then
    ok order-word-change "$ord"
else bad order-word-change "events from 15.5 to 23.9 us: '${ord:-none}', not 'lock0 oe0 lock1 oe1 cal_done0 cal_done1'"; fi

# the gate
gate() {  # NAME KEY OP VALUE
    local v
    v=$(fig "$beh" "$2") || { bad "$1" "a figure missing or garbled"; return; }
    if awk -v v="$v" -v op="$3" -v r="$4" 'BEGIN { exit !((op == "==" && v == r) || (op == ">" && v > r)) }'; then ok "$1" "$2 = $v ($3 $4)"
    else bad "$1" "$2 = $v, not $3 $4"; fi
}
gate gate-oe-off-no-edges    beh_edges_oe_off        "==" 0
gate gate-auto-again-edges   beh_edges_oe_auto       ">"  100
gate gate-no-edge-while-off  beh_bad_edges           "==" 0
gate gate-oe-on-kept         beh_oe_on_drops         "==" 0
gate gate-oe-on-relock-edges beh_edges_oe_on_relock  ">"  100
gate gate-disable-no-edges   beh_edges_after_disable "==" 0
gate gate-disable-oe-0       beh_oe_after_disable    "==" 0
if hi=$(fig "$beh" beh_min_high_ps) && lo=$(fig "$beh" beh_min_low_ps); then
    half=$(awk -v a="$nint" -v b="$frac" -v c="$nint2" -v d="$frac2" 'BEGIN { n = a + b / 65536; m = c + d / 65536; if (m > n) n = m; printf "%.4f", 2000 / n }')
    if awk -v h="$hi" -v l="$lo" -v t="$half" 'BEGIN { exit !(h >= 0.999 * t && l >= 0.999 * t) }'; then
        ok gate-whole-periods "shortest high $hi ps, low $lo ps; the half period $half ps"
    else bad gate-whole-periods "shortest high $hi ps, low $lo ps; the half period $half ps"; fi
else bad gate-whole-periods "a figure missing or garbled"; fi

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
