#!/usr/bin/env bash
# scripts/check-gate-length.sh [DIR]: every transistor of the netlists under DIR (default circuits/) at the kit's
# one gate length, l = 20 nm (ASAP7 design rule manual, section 3.4 "GATE Design Rules", GATE.W.1: "Exact
# horizontal GATE width == 20 nm"; issue 26). Its tests: tests/circuits/test_gate_length.sh (make
# gate-length-test, part of make test).
#
# What it reads: every file under DIR (subfolders too, so circuits/behavioural), but *.md, as a SPICE netlist.
# A '+' line continues the statement before it (comment lines between them are skipped, as ngspice does); a
# comment line (first non-blank character '*') is not read; an inline comment (' $ ' or ';' to the end of the
# line) is cut off. A transistor is a statement whose instance name begins with N (the kit's BSIM-CMG devices
# through OSDI, the only form in circuits/ when this was written) or M (a SPICE MOSFET, in case one is ever
# written), in either case.
# What it accepts: a transistor with exactly one l= (case-insensitive, a token of its own: l=..., l = ...)
# whose value is a plain SPICE number equal to 20 nm: 20n, 20N, 20nm (SPICE ignores letters after the scale),
# 20e-9, 2e-8, 0.02u are all the same 20 nm to ngspice and are accepted. Refused: any other value; a value that
# is not a plain number (a parameter or an expression such as {lg} or {2*20n}: the check cannot evaluate it);
# no l= at all (the card's own default is not 20 nm); two l= on one device.
# Prints one line per offender, "FILE:LINE: INSTANCE l=VALUE (reason)", then one line per file,
# "FILE: N transistors, K not at l=20n", and exits 1 when there is any offender. A check that cannot run fails
# (exit 2): DIR missing, not a folder, no netlist in it, a file it cannot read, or no transistor in all of DIR.
# KC_GL_QUIET=1 prints the offenders and the files with offenders only.
set -uo pipefail
dir=${1:-circuits}
fail2() { echo "gate length: $*" >&2; exit 2; }
[ -e "$dir" ] || fail2 "no folder $dir"
[ -d "$dir" ] || fail2 "$dir is not a folder"
mapfile -t files < <(find "$dir" -type f ! -name '*.md' | LC_ALL=C sort)
[ ${#files[@]} -gt 0 ] || fail2 "no netlist under $dir"
for f in "${files[@]}"; do [ -r "$f" ] || fail2 "cannot read $f"; done
awk -v quiet="${KC_GL_QUIET:-0}" '
  # SPICE number: mantissa, then an optional scale (meg, mil, f p n u m k g t), any letters after it ignored;
  # returns "" when the text is not a plain number
  function spicenum(s,   m, rest, sc) {
    if (!match(s, /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?/)) return ""
    m = substr(s, 1, RLENGTH) + 0; rest = tolower(substr(s, RLENGTH + 1))
    if (rest !~ /^[a-z]*$/) return ""
    sc = 1
    if (rest ~ /^meg/) sc = 1e6; else if (rest ~ /^mil/) sc = 25.4e-6
    else if (rest ~ /^f/) sc = 1e-15; else if (rest ~ /^p/) sc = 1e-12; else if (rest ~ /^n/) sc = 1e-9
    else if (rest ~ /^u/) sc = 1e-6; else if (rest ~ /^m/) sc = 1e-3; else if (rest ~ /^k/) sc = 1e3
    else if (rest ~ /^g/) sc = 1e9; else if (rest ~ /^t/) sc = 1e12
    return m * sc
  }
  function check(   n, t, i, nl, val, v, why) {
    if (stmt == "") return
    n = split(stmt, t, /[ \t]+/)
    if (t[1] !~ /^[nNmM]/) { stmt = ""; return }
    ntr[file]++; total++
    nl = 0; val = ""
    for (i = 2; i <= n; i++) if (tolower(t[i]) ~ /^l=/) { nl++; val = substr(t[i], 3) }
    why = ""
    if (nl == 0) why = "no l= (the card default is not 20 nm)"
    else if (nl > 1) why = "l= given " nl " times"
    else {
      v = spicenum(val)
      if (v == "") why = "not a plain number"
      else if (v < 20e-9 * (1 - 1e-9) || v > 20e-9 * (1 + 1e-9)) why = "not 20 nm"
    }
    if (why != "") {
      bad[file]++; nbad++
      printf "%s:%d: %s l=%s (%s)\n", file, sline, t[1], (nl ? val : "none"), why
    }
    stmt = ""
  }
  BEGIN { for (i = 1; i < ARGC; i++) { files[++nf] = ARGV[i]; ntr[ARGV[i]] = 0 } }
  FNR == 1 { check(); file = FILENAME; ctl = 0 }
  {
    line = $0; sub(/\r$/, "", line)
    if (line ~ /^[ \t]*\*/) next                       # comment line
    if (tolower(line) ~ /^[ \t]*\.control/) { check(); ctl = 1; next }   # a .control block is no netlist
    if (ctl) { if (tolower(line) ~ /^[ \t]*\.endc/) ctl = 0; next }
    sub(/[ \t]\$[ \t].*$/, "", line); sub(/;.*$/, "", line)   # inline comments
    gsub(/[ \t]*=[ \t]*/, "=", line)                    # l = 20n as l=20n
    if (line ~ /^[ \t]*\+/) { sub(/^[ \t]*\+/, " ", line); if (stmt != "") stmt = stmt " " line; next }
    check()
    sub(/^[ \t]+/, "", line)
    if (line == "") next
    stmt = line; sline = FNR
  }
  END {
    check()
    for (i = 1; i <= nf; i++) {
      f = files[i]
      if (quiet != 1 || bad[f] > 0) printf "%s: %d transistors, %d not at l=20n\n", f, ntr[f], bad[f] + 0
    }
    if (total == 0) { print "gate length: no transistor in any netlist (nothing checked)" > "/dev/stderr"; exit 2 }
    printf "gate length: %d transistors in %d files, %d not at l=20n\n", total, nf, nbad + 0
    exit (nbad > 0)
  }' "${files[@]}"
