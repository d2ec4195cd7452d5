# kc_div: no DC operating point (TSPC dynamic nodes)

Symptom: the first bench run of kc_div stopped before the transient with "Transient op failed,
timestep too small ... trouble with node x1.ckpb" (gmin and source stepping failed).

Cause: every flip-flop of the divider is a TSPC flip-flop. With the clock held static, the third
stage's output (and the first stage's, with the clock high) is a floating dynamic node with no DC
path to either rail, so the operating point is singular; the OSDI BSIM-CMG models give gmin
stepping nothing to hold on to.

Fix: the bench powers the block up instead of solving a DC point: the supply ramps from 0 to vdd
in 100 ps and the transient runs with `uic`. The divider needs no .ic: every state of its 2/3
cells and shift register reaches the counting loop, so it starts clean from power-up (the third
divo edge onwards is checked; the first two edges are not checked). A loop
deck that includes kc_div must do the same (supply ramp + uic), or the lead adds a
`.options rshunt` in the loop bench; no change in the circuit.
