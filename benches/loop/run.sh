#!/usr/bin/env bash
# benches/loop/run.sh [CORNER]: the whole loop of kiloclock-fracn in ngspice, every analog block as
# transistors (kc_analog over the leaves in circuits/), the logic (logic/kc_logic.sv, Verilated) co-simulated
# through XSPICE d_cosim, fractional word 16.4 (4.1 GHz from 250 MHz), from a clean 20 ps phase step.
#
# Under the sign-off command it is a command bench: it reads the corner from SIGNOFF_CORNER, the kit's models,
# temperature and corner parameters from $SIGNOFF_HEADER and the leaf blocks from $SIGNOFF_NETLIST, and works in
# $SIGNOFF_DIR. Run by hand (make loop CORNER=tt) it writes the same header with scripts/header.sh and
# collects the leaves from circuits/ itself, in build/loop/CORNER/ (or KC_RUNDIR).
#
# The deck (preset, loop, figures) is benches/loop/deck.sh, shared with the comparison bench (benches/compare);
# under the sign-off command the two benches share one transistor run a corner (deck_shared_loop).
# The loop runs KC_CYCLES reference cycles from R3, the first modulated divider edge (deck_loop_cycles, 30, unless set); the
# figures are taken over the last 20 (README.md's lock criterion).
#
# KC_BEHAVIOURAL=1 (or a list such as "ring pfd") swaps behavioural blocks from circuits/behavioural/ in for
# the transistor ones: a development aid, refused under the sign-off command. The divider and the filter are
# always the real ones. KC_CIRCUITS, KC_LOGIC_SO, KC_BAND, KC_TMAX: development overrides (deck.sh).
set -euo pipefail
bench_name="loop bench"
source "$(dirname "${BASH_SOURCE[0]}")/deck.sh"

corner=${SIGNOFF_CORNER:-${1:-tt}}
cycles=${KC_CYCLES:-$deck_loop_cycles}
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  dir=$SIGNOFF_DIR
else
  dir=${KC_RUNDIR:-$root/build/loop/$corner${KC_BEHAVIOURAL:+-behavioural}}
fi
awk -v n=$cycles 'BEGIN { exit !(n >= 24 && n == int(n)) }' || fail "KC_CYCLES must be a whole number of at least 24"

deck_setup
deck_shared_loop "$cycles"
deck_figures 20
phase_e phase.csv phase_e.csv

cat figures.txt
echo "band = $band"
echo "v0_v = $v0"
echo "f_preset_ghz = $fc"
echo "kvco_ghz_per_v = $kvco"
sed -n 's/^ *Transient timepoints *= *\([0-9]*\).*/loop_steps = \1/p; s/^ *Transient iterations *= *\([0-9]*\).*/loop_iterations = \1/p' loop.log | head -n 2
echo "# five-cycle means from R3: phase error (ps) $(five_cycle_means phase_e.csv pe)"
echo "# five-cycle means from R3: phase error less the modulator's pattern E * Tvco (ps) $(five_cycle_means phase_e.csv phi)"
echo "# five-cycle means from R3: the filter halves' mean less V0 (mV) $(five_cycle_means phase_e.csv vc)"
echo "# the transistor run (preset, twin, loop): made $share_made"
