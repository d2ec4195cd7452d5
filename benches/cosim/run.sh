#!/bin/sh
# benches/cosim/run.sh LIB MSEQ [CORNER]
# Runs the d_cosim smoke deck with the library LIB (build/logic/kc_logic.so) in
# build/run/logic/cosim/, then checks that the m/d/sgn/csel sequence at R0..R19 after pll_en rises
# equals the Verilator bench's (MSEQ, written by tests/logic for case frac26214, manual mode) and
# that the registers written through cfg_clk show on the outputs: band 5, trim 19, offset code -3
# (os 3, oss 0), state 1 (MANUAL), hold 0, eq 0, cfg_err 0, and the output enable oe (dout[60]) 0 before pll_en
# (oe_pre) and 1 at 80 ns (EN = 5: oe_on), its first rise in the 24th ns (23.5 ns: smoke.cir says why).
# Prints "name = value" lines and "cosim-smoke: PASS" or FAIL (exit 1).
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
lib=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
mseq=$2
corner=${3:-tt}
run=$root/build/run/logic/cosim
mkdir -p "$run"
case $corner in
  tt) vdd=0.7;   temp=25;  sp=1.0 ;;
  ss) vdd=0.665; temp=125; sp=1.2 ;;
  ff) vdd=0.735; temp=-40; sp=0.8 ;;
  *) echo "unknown corner $corner"; exit 2 ;;
esac
# No transistors in this deck: the header carries the corner's parameters only.
cat > "$run/header.sp" <<EOH
* corner $corner (written by benches/cosim/run.sh)
.temp $temp
.param vdd=$vdd rspread=$sp cspread=$sp wirescale=1
EOH
printf 'set num_threads=1\n' > "$run/.spiceinit"
cp "$here/smoke.cir" "$run/smoke.cir"
ln -sf "$lib" "$run/kc_logic.so"
cd "$run"
ngspice -b smoke.cir > smoke.log 2>&1 || { tail -20 smoke.log; echo "cosim-smoke: FAIL (ngspice)"; exit 1; }
if grep -E -i "error|aborted|timestep too small" smoke.log; then echo "cosim-smoke: FAIL (log)"; exit 1; fi
grep -E '^(m|d|sgn|csel)[0-9]+ = |^(band|trim|os|oss|state|hold|eq|cfg_err|oe_pre|oe|oe_rise_ns|unstable_edges) = ' smoke.log > smoke.out
cat smoke.out
# Expected: the bench's sequence in the same "name = value" form.
sed -n 's/^edge \([0-9]*\) m = \([0-9]*\) d = \([0-9]*\) sgn = \([0-9]*\) csel = \([0-9]*\)$/m\1 = \2\nd\1 = \3\nsgn\1 = \4\ncsel\1 = \5/p' "$mseq" > expected.out
printf 'unstable_edges = 0\nband = 5\ntrim = 19\nos = 3\noss = 0\nstate = 1\nhold = 0\neq = 0\ncfg_err = 0\noe_pre = 0\noe = 1\noe_rise_ns = 23\n' >> expected.out
if [ "$(wc -l < expected.out)" -ne 92 ]; then echo "cosim-smoke: FAIL (expected sequence incomplete)"; exit 1; fi
if diff expected.out smoke.out > diff.out; then
  echo "cosim-smoke: PASS (m, d, sgn, csel at R0..R19 equal the Verilator bench; registers written through cfg_clk on band, trim, os; state MANUAL; oe 0 before pll_en, 1 with EN's oe_on)"
else
  cat diff.out; echo "cosim-smoke: FAIL (differs from the Verilator bench)"; exit 1
fi
