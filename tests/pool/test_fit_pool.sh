#!/usr/bin/env bash
# tests/pool/test_fit_pool.sh: the model fit's decks through its pool (benches/model/fit.sh, make pool-test), with
# a stand-in ngspice first on PATH that runs nothing: it records how many of it run at once and fails on the
# decks named in FAKE_FAIL. Known answers: the five .noise decks (KC_FIT_ONLY=noise) run 2 at a time with
# KC_FIT_JOBS=2 and 1 at a time with 1; a failing deck fails the fit and is named, two failing decks are both
# named, whichever of them fails; a bad KC_FIT_JOBS fails. Last line "N passed, M failed".
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
pass=0 failn=0
ok() { if [ "$1" = 0 ]; then pass=$((pass + 1)); else failn=$((failn + 1)); echo "FAIL: $2"; fi; }
[ -x "$root/build/meas/kcmeas" ] || { echo "no build/meas/kcmeas: make meas first"; echo "0 passed, 1 failed"; exit 1; }

mkdir -p "$t/bin"
cat > "$t/bin/ngspice" <<'FAKE'
#!/usr/bin/env bash
# stand-in: ngspice -b DECK.sp; marks itself running for 0.3 s, records the count; fails on FAKE_FAIL's decks
deck=$(basename "${2:-x}" .sp)
mkdir "$FAKE_DIR/run.$deck.$$"
find "$FAKE_DIR" -maxdepth 1 -name 'run.*' | wc -l >> "$FAKE_DIR/counts"
echo "$deck" >> "$FAKE_DIR/decks"
sleep 0.3
rmdir "$FAKE_DIR/run.$deck.$$"
case " ${FAKE_FAIL:-} " in *" $deck "*) echo "fake ngspice: $deck broke"; exit 1 ;; esac
exit 0
FAKE
chmod +x "$t/bin/ngspice"

fit() {  # fit NAME JOBS [FAIL...]: fit.sh KC_FIT_ONLY=noise in t/NAME; exit status in t/NAME.rc, stderr in t/NAME.err
  local name=$1 jobs=$2; shift 2
  mkdir -p "$t/$name.fake"
  PATH=$t/bin:$PATH FAKE_DIR=$t/$name.fake FAKE_FAIL="$*" KC_FIT_ONLY=noise KC_FIT_JOBS=$jobs PDK_ROOT=${PDK_ROOT:-/opt/pdk} \
    bash "$root/benches/model/fit.sh" "$t/$name" tt > "$t/$name.out" 2> "$t/$name.err"
  echo $? > "$t/$name.rc"
}
peak() { sort -n "$t/$1.fake/counts" | tail -n 1; }

# 1. concurrency: every deck through the pool
fit p2 2
[ "$(peak p2)" = 2 ]; ok $? "KC_FIT_JOBS=2: 2 decks at once at most and at least (peak $(peak p2))"
[ "$(sort "$t/p2.fake/decks" | tr '\n' ' ')" = "noise_cmp noise_d noise_k noise_s noise_u " ]; ok $? "all five .noise decks ran once ($(tr '\n' ' ' < "$t/p2.fake/decks"))"
fit p1 1
[ "$(peak p1)" = 1 ]; ok $? "KC_FIT_JOBS=1: one deck at a time (peak $(peak p1))"

# 2. one failing deck: the fit fails naming it (each of three places in the list)
for d in noise_u noise_s noise_cmp; do
  fit "one_$d" 2 "$d"
  [ "$(cat "$t/one_$d.rc")" != 0 ]; ok $? "$d failing: the fit must fail"
  grep -q "ngspice failed on deck(s) $d (" "$t/one_$d.err"; ok $? "$d failing: the fit's message must name it ($(grep -m1 'deck(s)' "$t/one_$d.err"))"
  [ "$(grep -o 'deck(s)[^(]*' "$t/one_$d.err" | head -n 1)" = "deck(s) $d " ]; ok $? "$d failing: only it is named"
  [ "$(wc -l < "$t/one_$d.fake/decks")" = 5 ]; ok $? "$d failing: the other four decks still ran"
done
# 3. two failing decks: both named
fit two 3 noise_d noise_k
grep -q "ngspice failed on deck(s) noise_d noise_k (" "$t/two.err"; ok $? "two failing: both named ($(grep -m1 'deck(s)' "$t/two.err"))"
grep -q "noise_d: .*noise_k: " "$t/two.err"; ok $? "two failing: each with its own message"
# 4. no failing deck: the decks pass (the fake writes no spectra, so the first kcmeas must then fail: never a pass)
fit none 2
[ "$(cat "$t/none.rc")" != 0 ] && grep -q "kcmeas noisefit failed" "$t/none.err"; ok $? "no spectra written: the noise bench must fail at its kcmeas ($(tail -n 1 "$t/none.err"))"
! grep -q "deck(s)" "$t/none.err"; ok $? "no failing deck: no deck named"
# 5. a bad KC_FIT_JOBS
for j in 0 x -2; do
  fit "bad$j" "$j"
  [ "$(cat "$t/bad$j.rc")" != 0 ] && grep -q "KC_FIT_JOBS must be a whole number" "$t/bad$j.err"; ok $? "KC_FIT_JOBS=$j must fail"
done
echo "$pass passed, $failn failed"
[ "$failn" -eq 0 ]
