#!/usr/bin/env bash
# benches/dac/bits_spurs_summary.sh DIR SEED...: the summary of benches/dac/bits_spurs.sh's runs (tests:
# tests/dac/test_bits_spurs.sh, make dac-bits-test).
#
# Reads the spur_case lines of DIR/run_nominal/part_*.txt and DIR/run_S/part_*.txt for each seed S, each
#   spur_case = WORD NINT FRAC MODE CANCEL PUMP KIND HZ LEVEL BOUND LINES PE0
# (kcsim --spur-set --spur-part; a case's figure is LEVEL: the line's level where KIND is line, else the bound).
# For each run, mode and pump case the worst (largest) figure over the words, and over both pump cases; that one
# must equal DIR/run_X/merge.txt's frac_spur_MODE_dbc (kcsim --spur-merge, printed to 0.01 dB) within 0.006 dB.
# Prints:
#   run RUN MODE PUMP DBC KIND WORD HZ        a line a run, mode and pump (PUMP all: over both cases)
# then for each mode and pump (nominal, 3sigma, all) name = value lines, P the pump:
#   bits_spur_MODE_P_nominal_dbc      the unperturbed fit's worst
#   bits_spur_MODE_P_median_dbc       the median over the seeds (the mean of the middle two for an even count)
#   bits_spur_MODE_P_worst_dbc        the largest over the seeds, and _worst_seed its seed (the first in the
#                                     order given at a tie), _worst_word, _worst_hz, _worst_kind
#   bits_spur_MODE_P_best_dbc         the smallest over the seeds
#   bits_spur_MODE_P_above50          the number of seeds above -50 dBc, and _above50_seeds (a comma list or none)
#   bits_spur_MODE_P_above_nominal    the number of seeds whose worst lies above the nominal run's
#   bits_spur_seeds                   the number of seeds
# Fails (non-zero, a message) on a run with no part file or no spur_case line, a spur_case line that does not parse
# (field count, mode, cancellation, pump, kind, a number), a run whose cases (mode, pump, word) are not the nominal
# run's set, a case given twice, a missing merge.txt or a merge figure that differs, fewer than two seeds.
set -euo pipefail
fail() { echo "dac bits spurs summary: $*" >&2; exit 1; }
[ $# -ge 3 ] || fail "usage: bits_spurs_summary.sh DIR SEED SEED..."
dir=$1; shift
[ -d "$dir" ] || fail "no folder $dir"
runs="nominal $*"
files=()
for r in $runs; do
  [ "$r" = nominal ] || [[ "$r" =~ ^[0-9]+$ ]] || fail "a seed is a whole number, not '$r'"
  d=$dir/run_$r
  compgen -G "$d/part_*.txt" > /dev/null || fail "run $r: no part file in $d"
  [ -f "$d/merge.txt" ] || fail "run $r: no merge.txt in $d"
  for f in "$d"/part_*.txt; do files+=("$r" "$f"); done
  files+=("$r" "$d/merge.txt")
done
printf '%s\n' "${files[@]}" | LC_ALL=C awk -v runs="$runs" '
  function die(m) { print "dac bits spurs summary: " m > "/dev/stderr"; bad = 1; exit 1 }
  function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
  NR % 2 == 1 { run = $0; next }
  {
    f = $0; ismerge = (f ~ /\/merge\.txt$/); n = 0
    while ((getline line < f) > 0) {
      if (ismerge) {
        if (line ~ /^frac_spur_[a-z]+_dbc = /) { split(line, a, " "); m = a[1]; sub(/^frac_spur_/, "", m); sub(/_dbc$/, "", m); MG[run, m] = a[3]; HM[run, m] = 1 }
        continue
      }
      if (line !~ /^spur_case = /) continue
      nf = split(line, a, " ")
      if (nf != 14) die(f ": a spur_case line of " nf " fields: " line)
      if (a[6] !~ /^(mash|sq|lin|sq-plain)$/) die(f ": unknown mode \"" a[6] "\": " line)
      if (a[7] != "on") die(f ": cancellation \"" a[7] "\", not on: " line)
      if (a[8] != "nominal" && a[8] != "3sigma") die(f ": unknown pump \"" a[8] "\": " line)
      if (a[9] != "line" && a[9] != "bound") die(f ": unknown kind \"" a[9] "\": " line)
      if (!num(a[10]) || !num(a[11]) || !num(a[12])) die(f ": not a number in: " line)
      k = a[6] SUBSEP a[8] SUBSEP a[3]
      if ((run SUBSEP k) in C) die(f ": run " run ": the case " a[3] " " a[6] " " a[8] " given twice")
      C[run SUBSEP k] = 1; NC[run]++; n++
      if (run == "nominal") { K[k] = 1; NK++; MODE[a[6]] = 1 }
      for (p = 1; p <= 2; p++) {
        pk = p == 1 ? a[8] : "all"; g = run SUBSEP a[6] SUBSEP pk
        if (!(g in W) || a[11] + 0 > W[g] + 0) { W[g] = a[11]; WW[g] = a[3]; WH[g] = a[10]; WK[g] = a[9] }
      }
    }
    close(f)
  }
  END {
    if (bad) exit 1
    nr = split(runs, R, " ")
    for (i = 1; i <= nr; i++) {
      if (!(R[i] in NC)) die("run " R[i] ": no spur_case line")
      if (NC[R[i]] != NK) die("run " R[i] ": " NC[R[i]] " cases, the nominal run has " NK)
      for (k in K) if (!((R[i] SUBSEP k) in C)) { split(k, q, SUBSEP); die("run " R[i] ": no case " q[3] " " q[1] " " q[2] " (the nominal run has it)") }
    }
    if (nr < 3) die("fewer than two seeds")
    nm = 0; for (m in MODE) ML[++nm] = m
    for (i = 1; i < nm; i++) for (j = i + 1; j <= nm; j++) if (ML[j] < ML[i]) { t = ML[i]; ML[i] = ML[j]; ML[j] = t }
    split("nominal 3sigma all", P, " ")
    for (i = 1; i <= nr; i++) for (j = 1; j <= nm; j++) {
      g = R[i] SUBSEP ML[j] SUBSEP "all"
      if (!((R[i] SUBSEP ML[j]) in HM)) die("run " R[i] ": no frac_spur_" ML[j] "_dbc in its merge.txt")
      d = W[g] - MG[R[i], ML[j]]; if (d < 0) d = -d
      if (d > 0.006) die("run " R[i] " " ML[j] ": the worst case " W[g] " dBc, kcsim --spur-merge " MG[R[i], ML[j]])
      for (p = 1; p <= 3; p++) { g = R[i] SUBSEP ML[j] SUBSEP P[p]; if (g in W) printf "run %s %s %s %.3f %s %s %s\n", R[i], ML[j], P[p], W[g], WK[g], WW[g], WH[g] }
    }
    printf "bits_spur_seeds = %d\n", nr - 1
    for (j = 1; j <= nm; j++) for (p = 1; p <= 3; p++) {
      m = ML[j]; pp = P[p]; if (!(("nominal" SUBSEP m SUBSEP pp) in W)) continue
      nv = 0; nom = W["nominal", m, pp]; wi = 0; above = 0; lst = ""; an = 0
      for (i = 2; i <= nr; i++) {
        x = W[R[i], m, pp] + 0; V[++nv] = x
        if (wi == 0 || x > W[R[wi], m, pp] + 0) wi = i
        if (x > -50) { above++; lst = lst (lst == "" ? "" : ",") R[i] }
        if (x > nom + 0) an++
      }
      for (a1 = 1; a1 < nv; a1++) for (a2 = a1 + 1; a2 <= nv; a2++) if (V[a2] < V[a1]) { t = V[a1]; V[a1] = V[a2]; V[a2] = t }
      med = nv % 2 ? V[(nv + 1) / 2] : (V[nv / 2] + V[nv / 2 + 1]) / 2
      b = "bits_spur_" m "_" pp
      printf "%s_nominal_dbc = %.3f\n%s_median_dbc = %.3f\n", b, nom, b, med
      printf "%s_worst_dbc = %.3f\n%s_worst_seed = %s\n%s_worst_word = %s\n%s_worst_hz = %s\n%s_worst_kind = %s\n", b, W[R[wi], m, pp], b, R[wi], b, WW[R[wi], m, pp], b, WH[R[wi], m, pp], b, WK[R[wi], m, pp]
      printf "%s_best_dbc = %.3f\n%s_above50 = %d\n%s_above50_seeds = %s\n%s_above_nominal = %d\n", b, V[1], b, above, b, (lst == "" ? "none" : lst), b, an
    }
  }'
