#!/usr/bin/env bash
# scripts/dac-perturb-fit.sh [--sign-gain] FIT WEIGHTS SEED OUT: a copy of the model's fit FIT with its DAC code tables
# (dac_code_src_fc, dac_code_snk_fc: the charge a pulse of codes 0..63 at 0.35 V, trim 16, NOMINAL devices) moved by
# the random bit-weight errors of mismatch seed SEED, as benches/dac/bits.sh measured them (schematic, DC):
#   q'(c) = q(c) + L * sum_i d_i(c) 2^i (w_i,SEED - w_i,nominal)
# for each sign with its own weights (the "w SEED src|snk" and "w nominal src|snk" lines of WEIGHTS, the output of
# benches/dac/bit_weights.sh), d_i(c) bit i of code c, and L the table's own least-squares LSB over its six bits,
#   L = sum_i 2^i (q(2^i) - q(0)) / sum_i 4^i.
# So the nominal table's own INL and dynamic errors stay, and the seed's static weight errors (relative to its own
# least-squares LSB: a common gain error, which the calibration's trim takes out, is not in them) are added.
# --sign-gain (beyond the weights alone): each table is also scaled by its sign's LSB against the nominal run's,
# divided by the geometric mean of the two signs' (so that the common gain, which the trim takes out, stays):
#   r_src = (L_src,SEED / L_src,nominal) / rho,  r_snk = (L_snk,SEED / L_snk,nominal) / rho,
#   rho = sqrt((L_src,SEED / L_src,nominal) (L_snk,SEED / L_snk,nominal))      (L: the w lines' I_lsb)
# and q'' = r q' for each sign: the seed's source-to-sink gain mismatch, which the one trim of both arrays does not
# take out, added to the tables' own (nominal) sign mismatch.
# Every other line of FIT is copied byte for byte; the two table lines are rewritten in place (%.10g), and a
# comment line at the end names the seed and the weights file. Tests: tests/dac/test_bits.sh (make dac-bits-test).
# Fails (non-zero, a message) on a missing file, a seed with no w line of either sign or of the nominal run, a
# table missing, given twice, or not of 64 numbers, a garbled number, or OUT equal to FIT.
set -euo pipefail
fail() { echo "dac perturb fit: $*" >&2; exit 1; }
sgain=0; if [ "${1:-}" = --sign-gain ]; then sgain=1; shift; fi
[ $# = 4 ] || { echo "usage: dac-perturb-fit.sh [--sign-gain] FIT WEIGHTS SEED OUT" >&2; exit 2; }
fit=$1 wts=$2 seed=$3 out=$4
[ -f "$fit" ] || fail "no fit $fit"
[ -f "$wts" ] || fail "no weights file $wts"
[[ "$seed" =~ ^[0-9]+$ ]] || fail "the seed must be a whole number, not '$seed'"
[ "$(readlink -f "$fit")" != "$(readlink -f "$out" 2>/dev/null || echo "$out")" ] || fail "OUT is FIT"
dw=$(LC_ALL=C awk -v s="$seed" '
  $1 == "w" && ($2 == s || $2 == "nominal") && ($3 == "src" || $3 == "snk") {
    if (NF != 11) { print "a w line of " NF " fields: " $0 > "/dev/stderr"; exit 1 }
    if (!($4 > 0)) { print "a w line whose I_lsb is not positive: " $0 > "/dev/stderr"; exit 1 }
    for (k = 5; k <= 10; k++) W[$2, $3, k - 5] = $k; LS[$2, $3] = $4; got[$2, $3] = 1 }
  END {
    split("src snk", g, " ")
    for (j = 1; j <= 2; j++) {
      if (!((s SUBSEP g[j]) in got)) { print "no w line of seed " s " " g[j] > "/dev/stderr"; exit 1 }
      if (!(("nominal" SUBSEP g[j]) in got)) { print "no w line of the nominal run " g[j] > "/dev/stderr"; exit 1 }
    }
    rs = LS[s, "src"] / LS["nominal", "src"]; rk = LS[s, "snk"] / LS["nominal", "snk"]; rho = sqrt(rs * rk)
    for (j = 1; j <= 2; j++) {
      o = g[j]; for (b = 0; b < 6; b++) o = o " " sprintf("%.9g", W[s, g[j], b] - W["nominal", g[j], b])
      print o " " sprintf("%.12g", (g[j] == "src" ? rs : rk) / rho)
    } }' "$wts") || fail "weights $wts: no usable w lines for seed $seed and the nominal run"
src_dw=$(echo "$dw" | sed -n 's/^src //p'); snk_dw=$(echo "$dw" | sed -n 's/^snk //p')
LC_ALL=C awk -v sdw="$src_dw" -v kdw="$snk_dw" -v seed="$seed" -v wts="$wts" -v sgain="$sgain" '
  function die(m) { print "dac perturb fit: " FILENAME " line " FNR ": " m > "/dev/stderr"; bad = 1; exit 1 }
  function perturb(line, dws, key,   rhs, q, n, b, c, L, d, o, x, r) {
    rhs = line; sub(/^[^=]*=[ \t]*/, "", rhs); sub(/[ \t]*#.*$/, "", rhs)
    n = split(rhs, q, /[ \t]+/)
    if (n != 64) die(key " has " n " numbers, not 64")
    for (c = 1; c <= 64; c++) if (q[c] !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) die(key ": not a number: \"" q[c] "\"")
    split(dws, d, " "); r = sgain ? d[7] : 1
    L = 0; for (b = 0; b < 6; b++) L += 2^b * (q[2^b + 1] - q[1]); L /= 1365
    o = key " ="
    for (c = 0; c < 64; c++) {
      x = q[c + 1]
      for (b = 0; b < 6; b++) if (int(c / 2^b) % 2) x += L * 2^b * d[b + 1]
      o = o " " sprintf("%.10g", r * x)
    }
    return o
  }
  {
    k = $0; sub(/[ \t]*=.*$/, "", k); sub(/^[ \t]*/, "", k)
    if (k == "dac_code_src_fc" || k == "dac_code_snk_fc") {
      if (k in seen) die(k " given twice")
      seen[k] = 1
      print perturb($0, k == "dac_code_src_fc" ? sdw : kdw, k)
    } else print
  }
  END {
    if (bad) exit 1
    if (!("dac_code_src_fc" in seen) || !("dac_code_snk_fc" in seen)) { print "dac perturb fit: " ARGV[1] ": no dac_code_src_fc or dac_code_snk_fc" > "/dev/stderr"; exit 1 }
    printf "# dac_code_src_fc and dac_code_snk_fc moved by the bit-weight errors of mismatch seed %s (%s; scripts/dac-perturb-fit.sh%s): src dw %s, snk dw %s (the last number of each: the sign gain r, applied only with --sign-gain)\n", seed, wts, (sgain ? " --sign-gain" : ""), sdw, kdw
  }' "$fit" > "$out.part" || { rm -f "$out.part"; fail "could not perturb $fit"; }
mv "$out.part" "$out"
