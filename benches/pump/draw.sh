#!/usr/bin/env bash
# benches/pump/draw.sh: the pump bench's copy of the project's mismatch draw (the comparator bench's
# benches/cmp/mismatch.sh generator, the same numbers, in one gawk pass instead of one bash hash a device).
#   draw.sh --apply NETLIST SEED OUT SUBCKT=PREFIX...   writes OUT, NETLIST with delvtrand=<mV>m on every
#       transistor of each SUBCKT (keyed PREFIX.<instance>), and OUT.draws ("key sigma_mv delvtrand_mv")
#   draw.sh --selftest    known answers (no simulation)
# Convention (the design note "Mismatch and noise: how the project applies the specification", section
# Mismatch): sigma_i = 15 mV * sqrt(1 fin * 20 nm / (nfin * m * L)); z from the seed and the device's
# hierarchical name: u = (h + 0.5) / 2^32, h the 32-bit FNV-1a hash of "<seed>|<name>|1" (and "|2")
# finished by MurmurHash3's fmix32; z = sqrt(-2 ln u1) cos(2 pi u2), rounded to 6 decimals as the
# comparator bench's generator does; delvtrand = sigma_i * z, written as a number.
set -euo pipefail
fail() { echo "pump draw: $*" >&2; exit 1; }
command -v gawk >/dev/null || fail "gawk is not on PATH (the draw needs its bit operations)"

apply() {  # apply NETLIST SEED OUT SUBCKT=PREFIX...
  local net=$1 seed=$2 out=$3; shift 3
  [ -f "$net" ] || fail "no netlist $net"
  [ $# -ge 1 ] || fail "no SUBCKT=PREFIX given"
  gawk -v seed="$seed" -v maps="$*" -v drawfile="$out.draws" '
    function mul32(a, b) { return and(a * and(b, 65535) + lshift(and(a * rshift(b, 16), 65535), 16), 4294967295) }
    function hash32(s,   h, i) {
      h = 2166136261
      for (i = 1; i <= length(s); i++) h = mul32(xor(h, ord[substr(s, i, 1)]), 16777619)
      h = xor(h, rshift(h, 16)); h = mul32(h, 2246822507)   # 0x85ebca6b
      h = xor(h, rshift(h, 13)); h = mul32(h, 3266489909)   # 0xc2b2ae35
      return xor(h, rshift(h, 16))
    }
    function gauss(sd, name,   a, b, u1, u2) {
      a = hash32(sd "|" name "|1"); b = hash32(sd "|" name "|2")
      u1 = (a + 0.5) / 4294967296; u2 = (b + 0.5) / 4294967296
      return sprintf("%.6f", sqrt(-2 * log(u1)) * cos(6.283185307179586 * u2)) + 0
    }
    function num(x,   v) { v = x + 0; if (x ~ /[nN]$/) v *= 1e-9; else if (x ~ /[uU]$/) v *= 1e-6; return v }
    BEGIN {
      for (i = 0; i < 256; i++) ord[sprintf("%c", i)] = i
      n = split(maps, m, " ")
      for (i = 1; i <= n; i++) { split(m[i], kv, "="); if (kv[2] == "") { print "pump draw: bad map " m[i] > "/dev/stderr"; exit 2 }
        pre[tolower(kv[1])] = kv[2]; seen[tolower(kv[1])] = 0 }
    }
    tolower($1) == ".subckt" && (tolower($2) in pre) { cur = tolower($2); seen[cur] = 1; print; next }
    cur != "" && tolower($1) == ".ends" { cur = ""; print; next }
    cur != "" && $1 ~ /^[nN]/ {
      nf = ""; l = ""; mm = 1
      for (i = 2; i <= NF; i++) {
        if (tolower($i) ~ /^nfin=/) nf = substr($i, 6)
        if (tolower($i) ~ /^l=/) l = substr($i, 3)
        if (tolower($i) ~ /^m=/) mm = substr($i, 3)
        if (tolower($i) ~ /^delvtrand=/) { print "pump draw: " $1 " already has a delvtrand" > "/dev/stderr"; bad = 1 }
      }
      if (nf == "" || l == "" || nf + 0 <= 0 || num(l) <= 0) { print "pump draw: device " $1 " of " cur " has no nfin or no l" > "/dev/stderr"; bad = 1; print; next }
      key = pre[cur] "." tolower($1)
      s = 15e-3 * sqrt(20e-9 / (nf * mm * num(l))); z = gauss(seed, key)
      printf "%s %.6f %.6f\n", key, s * 1e3, s * z * 1e3 > drawfile
      dv = sprintf("%.6f", s * z * 1e3)
      printf "%s delvtrand=%sm\n", $0, dv; count[cur]++; next
    }
    { print }
    END { for (c in seen) if (!seen[c] || count[c] == 0) { print "pump draw: no devices of " c " in the netlist" > "/dev/stderr"; bad = 1 }
          exit bad }' "$net" > "$out" || fail "the draw failed on $net"
}

case ${1:-} in
  --apply) [ $# -ge 5 ] || fail "usage: draw.sh --apply NETLIST SEED OUT SUBCKT=PREFIX..."; shift; apply "$@" ;;
  --selftest)
    t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
    # the comparator bench's pinned draw (gauss 1 xcmp.nmpa = 1.013299) through this generator: sigma 15 mV at 1 fin, 20n
    printf '.subckt kc_cmp a b\nNmpa d g s b nmos_rvt l=20n nfin=1\nNb d g s b nmos_rvt l=80n nfin=4\nNc d g s b pmos_lvt l=40n nfin=2 m=2\n.ends\n' > "$t/n.sp"
    apply "$t/n.sp" 1 "$t/o.sp" kc_cmp=xcmp
    v=$(awk '$1 == "xcmp.nmpa" { print $3 }' "$t/o.sp.draws")
    [ "$v" = 15.199485 ] || fail "selftest: xcmp.nmpa at seed 1 drew $v mV, pinned 15 mV * 1.013299 = 15.199485"
    awk '$1 == "xcmp.nb" && ($2 < 3.749 || $2 > 3.751) { exit 1 } $1 == "xcmp.nc" && ($2 < 5.303 || $2 > 5.304) { exit 1 }' "$t/o.sp.draws" \
      || fail "selftest: Pelgrom sigma wrong ($(cat "$t/o.sp.draws"))"
    [ "$(grep -c 'delvtrand=' "$t/o.sp")" = 3 ] || fail "selftest: not every device got a delvtrand"
    # the same numbers as the comparator bench's bash generator, where that script is present
    if [ -f "$(dirname "$0")/../cmp/mismatch.sh" ]; then
      KC_MM_SUBCKT=kc_cmp KC_MM_PREFIX=xcmp bash "$(dirname "$0")/../cmp/mismatch.sh" --apply "$t/n.sp" 7 "$t/b.sp"
      apply "$t/n.sp" 7 "$t/g.sp" kc_cmp=xcmp
      cmp -s "$t/b.sp" "$t/g.sp" || fail "selftest: the netlist differs from benches/cmp/mismatch.sh's at seed 7"
    fi
    # a device without nfin fails; a missing subcircuit fails
    printf '.subckt kc_cp a b\nNa d g s b nmos_rvt l=20n\n.ends\n' > "$t/g.sp"
    if (apply "$t/g.sp" 1 "$t/g.out" kc_cp=xcp) 2>/dev/null; then fail "selftest: a device without nfin was accepted"; fi
    if (apply "$t/n.sp" 1 "$t/m.out" kc_pfd=xpfd) 2>/dev/null; then fail "selftest: a missing subcircuit was accepted"; fi
    echo "pump draw selftest: ok" ;;
  *) fail "usage: draw.sh --apply NETLIST SEED OUT SUBCKT=PREFIX... | --selftest" ;;
esac
