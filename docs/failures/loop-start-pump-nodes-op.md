# model_agreement at ff (19.28%): the pump's up leg started at 0 V from the operating point, not its dn leg

**Seen:** the loop bench at ff (CI's run of 53401e2, `signoff run`, bench loop; schematic against model):
step_error_pct 19.28% against the limit of 20% (tt 3.44%, ss 1.82%). The transistor loop's phase less E Tvco at
R0, R1, R2 was +0.07, +3.38, +5.92 ps and the step at R3 27.25 ps, the model's 0.00, +0.37, +0.89 and 21.45 ps;
the difference stood at 3.0, 5.0, 5.8 ps at R1..R3 and decayed with the loop (6.0 ps at R4, 4.0 at R10, 1.9 at
R20), so most of the 19.28% came from before R3. signoff/pending (model-agreement-aim) named the pump's first dn
pulse after the operating point: kc_cp's floating dn nodes starting at their DC levels.

**Measured (the loop's own waveforms):** the loop deck of that run (its loop.sp: the same snapshot, reference
edges and start charge), on the circuits of 74721a4 (kc_*.sp the same as 53401e2's), run to 11 ns with kc_cp's
nodes saved (schematic, ngspice, 1 ps first step and 3 ps largest, as the bench; scratch folders in
build/scratch, not kept; 2026-12-22):

| | op (t = 0) | 0.4 ns (after csel's rise) | just before R0 (2.2 ns) | between pulses (before R2, 10.0 ns) |
|---|---|---|---|---|
| us (up switch - up source) | 0.029 V | 0.029 V | 0.029 V | 0.558 V |
| ud (up source - up cascodes) | 0.014 V | -0.071 V | -0.071 V | 0.479 V |
| nd (dn source - dn cascodes) | 0.355 V | 0.249 V | 0.263 V | 0.252 V |
| ns (dn switch - dn source) | 0.284 V | 0.284 V | 0.284 V | 0.178 V |

The dn leg starts near its running state (nd within 11 mV: csel's rise turns the b cascode's gate off and pulls
nd down by 0.11 V, near where the pulses leave it). The up leg does not: at the operating point every logic
output is at 0 V, so csel = cselb = 0 and both up cascodes' gates sit at vdd (off); us and ud then have no path
but the off switch's leakage, which at -40 C is smaller than the 1e10 Ohm rshunt every node of the deck carries,
so they sit at about 0 V, and csel's rise couples the a cascode's gate into ud by -85 mV. At R0 the up switch
lifts us to 0.72 V within 10 ps, but ud has to be charged through the source from -0.07 V before the cascode
conducts: at the end of the up pulse (2.38 ns) ud was still at 0.24 V, and the up pulse put almost no charge
into lfa while the dn pulse took its full share. lfa fell 0.93 mV across R0 (0.36197 to 0.36104 V); the ring's
mean input 0.47 mV lower made the divider late by the +3.38 and +5.92 ps at R1 and R2. So the pending row's
cause was the wrong leg: the first up pulse, short of charge, not the first dn pulse.

**Fix (benches/loop/deck.sh, deck_preset and deck_loop; pump_start_ic):** the loop starts kc_cp's floating nodes
(pump_float: us, ud, nd, ns) where the pump holds them between pulses, as a chip's pump stands after its first
reference cycles. The open-loop twin (which runs the same logic, pump, DAC and filter through R0 and R1 before it
ends past R2) now saves them; each starts at its level in the twin at R2 - R0 (as long before the twin's pulse
at R2 as the loop's start is before its first pulse, R0), less the jump the logic's first outputs give it in the
twin (its level at 0.4 ns less its operating point), as the filter's nodes are started less theirs
(docs/failures/loop-start-logic-outputs-op.md). No extra run and no extra cycle: the twin saves four more
vectors. The rule in the same scratch deck (the levels before R2, less the jumps of the table):

| start of kc_cp's nodes | lfa across R0 / R1 / R2 | lfa at 0.4 ns (the start charge's read) |
|---|---|---|
| operating point (before) | -0.93 / -0.17 / +0.02 mV (lfa relaxing upwards after R0) | 0.36201 V |
| us, ud at their level before R2, no jump taken off | -0.26 / -0.12 mV (ud 0.403 V before R0: csel's rise took 0.08 V) | 0.36201 V |
| us, ud, nd, ns at their level before R2, no jump taken off | -0.30 / -0.08 mV | 0.36187 V: nd pulled to 0.156 V by csel's rise refilled from lfa |
| the rule (each level less its jump): the fix | -0.15 / -0.13 / -0.12 mV | 0.36202 V |

With the rule the first pulse takes what the next ones take (us, ud, nd, ns before R0 at 0.548, 0.471, 0.260,
0.187 V against 0.558, 0.479, 0.253, 0.178 V between later pulses), and the filter's start charge, read in the
twin that starts from the operating point, is the same to 0.01 mV (lfa; lfb, za and zb to every printed digit).
The earlier trial of the twin's pump nodes as .ic (signoff/pending: "a steady current into both halves") was
not seen here in either variant; its nd and ns without the jump moved the start charge (row three).

**The bench (the fix):** `signoff sim signoff/kiloclock.toml loop --corner ff` on d6d961a (schematic against
model, run here 2026-12-22; the loop's start as above, the pump's nodes at us 0.578, ud 0.583, nd 0.338,
ns 0.158 V from the twin at 7.80 ns): the phase at R0, R1, R2 +0.02, +0.31, +0.83 ps and the step at R3 21.46 ps
(the model's 0.00, +0.37, +0.89 and 21.45 ps), **step_error_pct 4.34%** (19.28% in CI's run of 53401e2, the same
circuits), step_max_err_ps 1.50 (at cycle 18, 5.98 at cycle 1 before); locked 1, spe_mean 3.93 ps (3.64 before),
drift -0.29 ps (-0.65), power 2.2538 mW (2.254); the loop deck 71,243 steps and 270,801 Newton iterations
(71,217 and 270,566 before), the bench 1495 s of CPU on this machine (CI's 1386 s on its own host and load).
The same command at tt and ss on 053df24 (the same deck; pump_start_ic factored out, its test added): tt
step_error_pct 3.91% (3.44% before), the step at R3 21.36 ps against the model's 21.43 (20.93 before); ss 0.47%
(1.82%), 20.87 against 20.69 ps (20.27). Every corner within the aim of 10% (docs/loop.md, "The pump's start").
Not a circuit fix: in operation the pump fires up and dn every reference period, csel's toggles move both up
cascodes' gates in opposite directions (their kicks on ud cancel), and these nodes return to the same levels
each period; the state at 0 V is the operating point's, with the logic's outputs at 0 and rshunt on every node.
