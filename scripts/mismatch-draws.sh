#!/usr/bin/env bash
# scripts/mismatch-draws.sh NETLIST SEED OUT SUBCKT:PREFIX [SUBCKT:PREFIX ...]
#
# Writes OUT, NETLIST with the mismatch draws of SEED on every transistor of each SUBCKT named (delvtrand=<mV>m
# appended to each device line inside it; nothing else changes), and OUT.draws, "key sigma_mv delvtrand_mv" a
# line, key = PREFIX.<device> (the device's hierarchical name in the bench, lower case).
#
# The comparator bench's generator (benches/cmp/mismatch.sh --apply, the project's mismatch convention: the
# design note "Mismatch and noise: how the project applies the specification", section Mismatch), done in one
# gawk process instead of a few processes a device: sigma_i = 15 mV * sqrt(20 nm / (nfin * m * L)); z from
# u = (h + 0.5) / 2^32, h the 32-bit FNV-1a hash of "<seed>|<key>|1" (and "|2") finished by MurmurHash3's
# fmix32, z = sqrt(-2 ln u1) cos(2 pi u2), rounded to 6 decimals as there; the value s * z in mV to 6
# decimals. The output netlist is byte for byte the one that mismatch.sh --apply gives, applied once for each
# SUBCKT:PREFIX in turn (KC_MM_SUBCKT, KC_MM_PREFIX): tests/mismatch/test_draws.sh checks it, with the pinned draw
# of the comparator's selftest. Fails (non-zero, a message) on a device without nfin or l, a device that
# already has a delvtrand, a SUBCKT with no device, a missing netlist or gawk.
set -euo pipefail
fail() { echo "mismatch draws: $*" >&2; exit 1; }
[ $# -ge 4 ] || { echo "usage: mismatch-draws.sh NETLIST SEED OUT SUBCKT:PREFIX [SUBCKT:PREFIX ...]" >&2; exit 2; }
net=$1 seed=$2 out=$3
shift 3
[ -f "$net" ] || fail "no netlist $net"
[[ "$seed" =~ ^[0-9]+$ ]] || fail "the seed must be a whole number, not '$seed'"
command -v gawk >/dev/null || fail "gawk is not on PATH"
specs="$*"
for s in $specs; do [[ "$s" =~ ^[A-Za-z0-9_]+:[A-Za-z0-9_.]+$ ]] || fail "a spec is SUBCKT:PREFIX, not '$s'"; done
LC_ALL=C gawk -v seed="$seed" -v specs="$specs" -v draws="$out.draws" '
  function mul32(a, b) { return and(a * and(b, 65535) + lshift(and(a * rshift(b, 16), 65535), 16), 4294967295) }
  function hash32(s,   h, i) {
    h = 2166136261
    for (i = 1; i <= length(s); i++) h = mul32(xor(h, ord[substr(s, i, 1)]), 16777619)
    h = xor(h, rshift(h, 16)); h = mul32(h, 2246822507)
    h = xor(h, rshift(h, 13)); h = mul32(h, 3266489909)
    return xor(h, rshift(h, 16))
  }
  function gauss(key,   a, b, u1, u2) {
    a = hash32(seed "|" key "|1"); b = hash32(seed "|" key "|2")
    u1 = (a + 0.5) / 4294967296; u2 = (b + 0.5) / 4294967296
    return sprintf("%.6f", sqrt(-2 * log(u1)) * cos(6.283185307179586 * u2)) + 0
  }
  function num(x,   v) { v = x + 0; if (x ~ /[nN]$/) v *= 1e-9; else if (x ~ /[uU]$/) v *= 1e-6; return v }
  BEGIN {
    for (i = 1; i < 128; i++) ord[sprintf("%c", i)] = i
    n = split(specs, sp, " ")
    for (i = 1; i <= n; i++) { split(sp[i], kv, ":"); pre[tolower(kv[1])] = kv[2]; count[tolower(kv[1])] = 0 }
    printf "" > draws
  }
  tolower($1) == ".subckt" && (tolower($2) in pre) { cur = tolower($2); print; next }
  cur != "" && tolower($1) == ".ends" { cur = "" }
  cur != "" && $1 ~ /^[nN]/ {
    nf = ""; l = ""; m = 1
    for (i = 2; i <= NF; i++) {
      if (tolower($i) ~ /^nfin=/) nf = substr($i, 6)
      if (tolower($i) ~ /^l=/) l = substr($i, 3)
      if (tolower($i) ~ /^m=/) m = substr($i, 3)
      if (tolower($i) ~ /^delvtrand=/) { print "duty draws: " $1 " already has a delvtrand" > "/dev/stderr"; bad = 1 }
    }
    if (nf == "" || l == "") { print "duty draws: device " $1 " has no nfin or no l" > "/dev/stderr"; bad = 1; print; next }
    key = pre[cur] "." tolower($1)
    lv = sprintf("%.6e", num(l)) + 0
    z = gauss(key)
    s = 15e-3 * sqrt(20e-9 / (nf * m * lv))
    dv = sprintf("%.6f", s * z * 1e3)
    printf "%s %.6f %s\n", key, s * 1e3, dv > draws
    count[cur]++
    printf "%s delvtrand=%.6fm\n", $0, dv + 0
    next
  }
  { print }
  END {
    for (c in count) if (count[c] == 0) { print "duty draws: no devices of " c " in the netlist" > "/dev/stderr"; bad = 1 }
    exit bad
  }' "$net" > "$out" || { rm -f "$out"; fail "the draws of seed $seed failed on $net"; }
