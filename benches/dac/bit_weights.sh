#!/usr/bin/env bash
# benches/dac/bit_weights.sh CURRENTS: the DAC's bit weights from benches/dac/bits.sh's table (tests:
# tests/dac/test_bits.sh, make dac-bits-test).
#
# CURRENTS: one line a run and sign, "RUN SIGN I0 I1 I2 I4 I8 I16 I32 I63": RUN a seed (a whole number) or
# "nominal" (the deck without draws), SIGN src or snk, then the static currents (uA) of codes 0, 1, 2, 4, 8, 16,
# 32 and 63 of that sign; '#' lines and blank lines are skipped. For each line, with I_i = I(2^i) - I(0) (bit i
# alone, code 0's current taken off):
#   I_lsb = sum_i 2^i I_i / sum_i 4^i   (the least-squares LSB over the six bits; sum 4^i = 1365)
#   w_i   = I_i / (2^i I_lsb)
#   sup63 = 100 ((I63 - I0) / sum_i I_i - 1)   (code 63 against the sum of its bits alone, %)
# Prints "w RUN SIGN I_lsb w0 w1 w2 w3 w4 w5 sup63" a line in the input's order, then name = value lines:
#   bits_seeds                 the number of seeds
#   lsb_SIGN_nom_ua            the nominal deck's I_lsb; lsb_SIGN_mean_ua, lsb_SIGN_sigma_pct over the seeds
#   w_SIGN_nom_I               the nominal deck's w_I (I = 0..5)
#   w_SIGN_mean_I              the mean of w_I over the seeds
#   w_SIGN_sigma_pct_I         the sample sigma of w_I over the seeds, in % (100 x the sigma of the ratio)
#   w_SIGN_maxdev_pct_I        the largest |w_I - w_SIGN_nom_I| over the seeds, in %, and _seed_I its seed (the
#                              first seed in the input's order at a tie)
#   sup63_SIGN_nom_pct, sup63_SIGN_mean_pct
#   inl_SIGN_median_lsb, inl_SIGN_max_lsb, inl_SIGN_max_seed   over the seeds, the random part's INL: for each seed
#                              the largest over codes c of |sum_i d_i(c) 2^i (w_i - w_i,nominal)| (in LSB; d_i(c)
#                              bit i of c: what scripts/dac-perturb-fit.sh adds to a fit's table), its median, the
#                              largest and its seed (the first in the input's order at a tie); also a line
#                              "inl SEED SIGN MAX_LSB CODE" a seed and sign after the w lines
# Fails (non-zero, a message naming the line) on a line that does not parse (field count, RUN, SIGN, a number),
# a bit current (I(2^i) - I(0)) that is not positive, a run and sign given twice, a run with one sign only, no
# nominal run, fewer than two seeds, a missing or empty file.
set -euo pipefail
f=${1:?usage: bit_weights.sh CURRENTS}
[ -f "$f" ] || { echo "bit weights: no file $f" >&2; exit 1; }
LC_ALL=C awk '
  function die(m) { print "bit weights: " FILENAME " line " FNR ": " m > "/dev/stderr"; bad = 1; exit 1 }
  /^[ \t]*(#|$)/ { next }
  {
    if (NF != 10) die("expected RUN SIGN and 8 currents, got " NF " fields: " $0)
    if ($1 != "nominal" && $1 !~ /^[0-9]+$/) die("RUN must be a seed or nominal, not \"" $1 "\"")
    if ($2 != "src" && $2 != "snk") die("SIGN must be src or snk, not \"" $2 "\"")
    for (k = 3; k <= 10; k++) if ($k !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) die("not a number: \"" $k "\"")
    key = $1 SUBSEP $2
    if (key in seen) die("run " $1 " sign " $2 " given twice")
    seen[key] = 1
    i0 = $3 + 0; num = 0; tot = 0
    for (b = 0; b < 6; b++) {
      I[b] = $(4 + b) - i0
      if (!(I[b] > 0)) die("bit " b " current I(" 2^b ") - I(0) = " I[b] " uA is not positive")
      num += 2^b * I[b]; tot += I[b]
    }
    lsb = num / 1365
    out = sprintf("w %s %s %.6f", $1, $2, lsb)
    for (b = 0; b < 6; b++) { W[key, b] = I[b] / (2^b * lsb); out = out sprintf(" %.6f", W[key, b]) }
    sup = 100 * (($10 - i0) / tot - 1)
    out = out sprintf(" %.4f", sup)
    print out
    L[key] = lsb; S[key] = sup
    if (!($1 in isrun)) { isrun[$1] = 1; if ($1 != "nominal") { ns++; seedlist[ns] = $1 } }
  }
  END {
    if (bad) exit 1
    if (NR == 0 || !("nominal" in isrun) && ns == 0) { print "bit weights: no runs in " ARGV[1] > "/dev/stderr"; exit 1 }
    for (r in isrun) for (g = 1; g <= 2; g++) {
      sg = g == 1 ? "src" : "snk"; other = g == 1 ? "snk" : "src"
      if ((r SUBSEP sg) in seen && !((r SUBSEP other) in seen)) { print "bit weights: run " r " has " sg " but no " other > "/dev/stderr"; exit 1 }
    }
    if (!("nominal" in isrun)) { print "bit weights: no nominal run" > "/dev/stderr"; exit 1 }
    if (ns < 2) { print "bit weights: fewer than two seeds (" ns ")" > "/dev/stderr"; exit 1 }
    for (g = 1; g <= 2; g++) {
      sg = g == 1 ? "src" : "snk"; nk = "nominal" SUBSEP sg
      for (j = 1; j <= ns; j++) {
        r = seedlist[j]; best = -1
        for (c = 1; c < 64; c++) {
          e = 0; for (b = 0; b < 6; b++) if (int(c / 2^b) % 2) e += 2^b * (W[r SUBSEP sg, b] - W[nk, b])
          if (e < 0) e = -e
          if (e > best + 1e-12) { best = e; bc = c }
        }
        IM[sg, j] = best; printf "inl %s %s %.4f %d\n", r, sg, best, bc
      }
    }
    printf "bits_seeds = %d\n", ns
    for (g = 1; g <= 2; g++) {
      sg = g == 1 ? "src" : "snk"; nk = "nominal" SUBSEP sg
      s = 0; q = 0; su = 0
      for (j = 1; j <= ns; j++) { x = L[seedlist[j] SUBSEP sg]; s += x; q += x * x; su += S[seedlist[j] SUBSEP sg] }
      m = s / ns
      printf "lsb_%s_nom_ua = %.6f\nlsb_%s_mean_ua = %.6f\nlsb_%s_sigma_pct = %.4f\n", sg, L[nk], sg, m, sg, 100 * sqrt((q - s * s / ns) / (ns - 1)) / m
      printf "sup63_%s_nom_pct = %.4f\nsup63_%s_mean_pct = %.4f\n", sg, S[nk], sg, su / ns
      mx = -1; for (j = 1; j <= ns; j++) { V[j] = IM[sg, j]; if (IM[sg, j] > mx) { mx = IM[sg, j]; mxs = seedlist[j] } }
      for (a1 = 1; a1 < ns; a1++) for (a2 = a1 + 1; a2 <= ns; a2++) if (V[a2] < V[a1]) { tv = V[a1]; V[a1] = V[a2]; V[a2] = tv }
      med = ns % 2 ? V[(ns + 1) / 2] : (V[ns / 2] + V[ns / 2 + 1]) / 2
      printf "inl_%s_median_lsb = %.4f\ninl_%s_max_lsb = %.4f\ninl_%s_max_seed = %s\n", sg, med, sg, mx, sg, mxs
      for (b = 0; b < 6; b++) {
        s = 0; q = 0; md = -1
        for (j = 1; j <= ns; j++) {
          x = W[seedlist[j] SUBSEP sg, b]; s += x; q += x * x
          d = x - W[nk, b]; if (d < 0) d = -d
          if (d > md) { md = d; mds = seedlist[j] }
        }
        v = (q - s * s / ns) / (ns - 1); if (v < 0) v = 0
        printf "w_%s_nom_%d = %.6f\nw_%s_mean_%d = %.6f\nw_%s_sigma_pct_%d = %.4f\n", sg, b, W[nk, b], sg, b, s / ns, sg, b, 100 * sqrt(v)
        printf "w_%s_maxdev_pct_%d = %.4f\nw_%s_maxdev_seed_%d = %s\n", sg, b, 100 * md, sg, b, mds
      }
    }
  }' "$f"
