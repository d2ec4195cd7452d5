#!/usr/bin/env bash
# tests/circuits/test_gate_length.sh: every transistor of circuits/ at l = 20 nm (issue 26, item 1; make
# gate-length-test, part of make test). Two parts:
#   1. the check itself (scripts/check-gate-length.sh) on the project's test inputs (tests/cases/gate-length/)
#      and on copies of two of circuits/' blocks: a clean folder passes; a copy with one line planted at l=40n
#      fails and names that line; 20 nm written as 20e-9, 2e-8, 0.02u, 20nm is accepted (ngspice reads the same
#      number), 20, 20m, 2e-9, 21n and parameters or expressions ({lg}) are refused; a continuation line that
#      carries l=; a transistor with no l=; two l= on one device; an M (SPICE MOSFET) line; a .control
#      block is not read; a missing folder, an empty one, one with no netlist and one with no transistor fail
#      (a check that cannot run fails, exit 2).
#   2. circuits/ as it stands: one case per netlist file (every file under circuits/ but *.md), passed when
#      none of its transistors is at another length; a failed case lists its offenders.
# Last line "N passed, M failed"; exit status non-zero on any failure.
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
chk=$root/scripts/check-gate-length.sh cases=$root/tests/cases/gate-length
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
pass=0 failn=0
ok() { if [ "$1" = 0 ]; then pass=$((pass + 1)); else failn=$((failn + 1)); echo "FAIL: $2"; fi; }
# run DIR: the check on DIR; sets out (stdout and stderr) and rc
run() { out=$(bash "$chk" "$1" 2>&1); rc=$?; }
has() { grep -qF -- "$1" <<< "$out"; }
offenders() { grep -cE '^[^ ]+:[0-9]+: ' <<< "$out"; }
case_dir() {  # case_dir NAME FILE...: a folder of the named test inputs
  mkdir -p "$t/$1"; shift_name=$1; shift
  for f in "$@"; do cp "$cases/$f" "$t/$shift_name/" || return 1; done
}

# 1a. a clean folder passes: 5 + 5 transistors (the clean set, the other spellings), none refused; the comment
#     line's and the inline comment's l=40n are not read; a netlist with no transistor is fine beside them
case_dir clean clean.sp spellings.sp no_transistor.sp
run "$t/clean"
[ $rc = 0 ]; ok $? "clean: exit $rc, not 0 ($out)"
has "gate length: 10 transistors in 3 files, 0 not at l=20n"; ok $? "clean: the count line ($out)"
has "clean.sp: 5 transistors, 0 not at l=20n"; ok $? "clean: clean.sp's 5 transistors, the continued one among them ($out)"
has "spellings.sp: 5 transistors, 0 not at l=20n"; ok $? "clean: 20e-9, 0.02u, 2e-8, 20nm, 0.00002m accepted as 20 nm ($out)"
[ "$(offenders)" = 0 ]; ok $? "clean: offender lines printed ($out)"

# 1b. one line planted at l=40n fails and names that line, and only that line
case_dir planted clean.sp planted_40n.sp
run "$t/planted"
[ $rc = 1 ]; ok $? "planted: exit $rc, not 1 ($out)"
has "$t/planted/planted_40n.sp:5: Np3 l=40n (not 20 nm)"; ok $? "planted: names planted_40n.sp line 5, Np3, l=40n ($out)"
[ "$(offenders)" = 1 ]; ok $? "planted: $(offenders) offender lines, not 1 ($out)"
has "planted_40n.sp: 4 transistors, 1 not at l=20n"; ok $? "planted: the file's count line ($out)"

# 1c. a planted 40n line in a copy of two of the project's blocks (kc_buf, kc_div: all at l=20n): the copy
#     passes, then one device line changed to l=40n fails and is named
mkdir -p "$t/copy"; cp "$root/circuits/kc_buf.sp" "$root/circuits/kc_div.sp" "$t/copy/"
run "$t/copy"
[ $rc = 0 ]; ok $? "copy of kc_buf, kc_div: exit $rc, not 0 ($out)"
has "kc_buf.sp: 89 transistors, 0 not at l=20n"; ok $? "copy: kc_buf's 89 transistors read ($out)"
has "kc_div.sp: 201 transistors, 0 not at l=20n"; ok $? "copy: kc_div's 201 transistors read ($out)"
ln=$(grep -n '^Na3n ' "$t/copy/kc_buf.sp" | cut -d: -f1)
sed -i "${ln}s/ l=20n / l=40n /" "$t/copy/kc_buf.sp"
grep -q '^Na3n .* l=40n ' "$t/copy/kc_buf.sp"; ok $? "copy: the plant did not take"
run "$t/copy"
[ $rc = 1 ]; ok $? "copy planted: exit $rc, not 1 ($out)"
has "$t/copy/kc_buf.sp:$ln: Na3n l=40n (not 20 nm)"; ok $? "copy planted: names kc_buf.sp line $ln, Na3n ($out)"
[ "$(offenders)" = 1 ]; ok $? "copy planted: $(offenders) offender lines, not 1"

# 1d. near spellings that are not 20 nm, and values the check cannot evaluate: all six refused, each named
case_dir bad spellings_bad.sp
run "$t/bad"
[ $rc = 1 ]; ok $? "bad spellings: exit $rc, not 1 ($out)"
for e in "Nb1 l=20 (not 20 nm)" "Nb2 l=20m (not 20 nm)" "Nb3 l=2e-9 (not 20 nm)" "Nb4 l=21n (not 20 nm)" \
         "Nb5 l={lg} (not a plain number)" "Nb6 l={2*10n} (not a plain number)"; do
  has "$e"; ok $? "bad spellings: '$e' not printed ($out)"
done
[ "$(offenders)" = 6 ]; ok $? "bad spellings: $(offenders) offender lines, not 6"

# 1e. a continuation line carrying l=40n: the statement is named at its first line
case_dir cont continuation_40n.sp
run "$t/cont"
[ $rc = 1 ]; ok $? "continuation: exit $rc, not 1 ($out)"
has "continuation_40n.sp:4: Nk2 l=40n (not 20 nm)"; ok $? "continuation: names line 4, Nk2 ($out)"
[ "$(offenders)" = 1 ]; ok $? "continuation: $(offenders) offender lines, not 1"

# 1f. no l= at all; two l= on one device; an M line (and a .control block's meas line is no transistor)
case_dir nol no_l.sp; run "$t/nol"
[ $rc = 1 ] && has "no_l.sp:4: Nn2 l=none (no l= (the card default is not 20 nm))"; ok $? "no l=: exit $rc ($out)"
case_dir two two_l.sp; run "$t/two"
[ $rc = 1 ] && has "two_l.sp:3: Nt1 l=40n (l= given 2 times)"; ok $? "two l=: exit $rc ($out)"
case_dir mos mosfet_m.sp; run "$t/mos"
[ $rc = 1 ] && has "mosfet_m.sp:3: M1 l=40n (not 20 nm)" && has "mosfet_m.sp: 1 transistors, 1 not at l=20n"
ok $? "M line: exit $rc, M1 named, the meas line not counted ($out)"

# 1g. a check that cannot run fails (exit 2, never a pass): no folder, an empty folder, a folder with only a
#     README, a folder whose netlists hold no transistor, a file that is not a folder
run "$t/nothere"; [ $rc = 2 ] && has "no folder"; ok $? "missing folder: exit $rc ($out)"
mkdir -p "$t/empty"; run "$t/empty"; [ $rc = 2 ] && has "no netlist"; ok $? "empty folder: exit $rc ($out)"
mkdir -p "$t/readme"; echo "# notes" > "$t/readme/README.md"; run "$t/readme"; [ $rc = 2 ] && has "no netlist"
ok $? "README only: exit $rc ($out)"
case_dir none no_transistor.sp; run "$t/none"; [ $rc = 2 ] && has "no transistor in any netlist"
ok $? "no transistor: exit $rc ($out)"
run "$cases/clean.sp"; [ $rc = 2 ] && has "is not a folder"; ok $? "a file for the folder: exit $rc ($out)"

# 2. circuits/ as it stands: one case a netlist file
run "$root/circuits"
if [ $rc = 2 ]; then ok 1 "circuits/: the check could not run ($out)"
else
  files=$(find "$root/circuits" -type f ! -name '*.md' | wc -l)
  n=0
  while read -r f tr k; do
    n=$((n + 1))
    rel=${f#"$root"/}
    if [ "$k" = 0 ]; then ok 0 ""
    else ok 1 "circuits/: $rel has $k of $tr transistors not at l=20n:
$(grep -F -- "$f:" <<< "$out" | grep -E '^[^ ]+:[0-9]+: ' | sed "s|^$root/|  |")"; fi
  done < <(sed -nE 's/^(.+): ([0-9]+) transistors, ([0-9]+) not at l=20n$/\1 \2 \3/p' <<< "$out")
  [ "$n" = "$files" ] && [ "$n" -gt 0 ]; ok $? "circuits/: $n files counted, $files netlists there"
  grep -E '^gate length: ' <<< "$out" | sed 's/^/circuits\/: /'
fi
echo "$pass passed, $failn failed"
[ $failn = 0 ]
