# kc_ring: MOS band capacitors with a floating plate stopped the operating point at ff

Seen: a trial of the new ring (gate capacitors, nmos_lvt l = 56n, 28 fins a unit, their drain and source on
a plate node y with only the nmos switch to vss, as the ideal capacitors had) in the exploration bench
(ring, kc_buf, kc_div's input stage and the wire loads as in the oscillator bench, one band a transient,
a development script outside the tree, not kept, 2026-12-19; recorded in commit 137e86f): at ff (-40 C) every band with bit 0 set (bands 1 and 3) stopped at the
transient's operating point, "Timestep too small; initial timepoint: trouble with node xring.p1", under
KLU, under the sparse solver and with `.options noopiter`; ss and the bands with bit 0 clear ran.

Cause: with the switch off the plate node had no DC path but junction leakage and the capacitor's gate
tunnelling, both tiny at -40 C, so the operating point's Jacobian is near singular there. `rshunt = 1e9`
with noopiter converged (2.849 GHz), but the oscillator, loop and fit benches carry no shunt.

Fix: every plate is driven in both states by an inverter on bb<k>. Bit clear: plate at vss, the capacitor
on; bit set: plate at vdd, the device at Vgs <= 0, its residue only. With a driver a node and bit (nmos 12 x
2^k fins to vss, pmos 2 x 2^k fins to vdd, l = 20n) every band ran at ff under KLU (trial m3), and the plate's
wire load no longer mattered (ss band 15 at 0.42 V, KC_WIRESCALE = 2: 5.995 against 6.007 GHz at 1x, trial
m9). The ring as built shares one plate a bit among the 8 nodes (nmos 24 x 2^k, pmos 8 x 2^k): the oscillator
bench ran at every corner (build/osc/CORNER-full), and at ss with doubled wires fmax moved by -0.3%
(5.633 against 5.651 GHz).
