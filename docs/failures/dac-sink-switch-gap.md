# kc_dac: the sink array's switches opened the dump before closing the output

Seen: window bench (benches/dac/window.sh, 2026-12-19, development runs recorded in commit 5c09bac), after the
cascodes and the dump follower: sign mismatch at 0.28 / 0.35 / 0.42 V of +0.57 / -0.62 / -1.68 % (tt),
+0.15 / -0.73 / -2.12 % (ss), +2.11 / +1.13 / +0.13 % (ff). The static currents of the same netlist
(operating points) were within 1.04 % of each other, so about half of the slope over the window, and the
corner-to-corner offset, came from the pulses' edges.

Cause: the two arrays' switch pairs were driven in opposite orders. pmos: pon = nand(enp, d) closes the
output switch first and pdm (an inverter later) opens the dump: make before break. nmos: ndm = nand(enn, d)
opened the dump first and non (an inverter later) closed the output: for one inverter delay each sink
unit was connected to nothing, its drain fell, and the filter gave that charge back once the output
closed; how far the drain could fall before the unit left saturation depended on the filter voltage.

Fix: the nmos pair driven like the pmos pair: non = nor(ennd, db) closes the output first, ndm = not non
opens the dump after it (db = not d, six inverters; ennd = not enn, a 16-fin inverter). First cut: the
NOR2s on ennb, enn's 2-fin NAND2 output: +1.66 / +2.18 / +1.81 % at ss (no slope, an offset), which a
98-fin Mnc (2 % less into the pmos array) took out (-0.52 / -0.04 / +0.08 % tt, -0.41 / +0.10 / -0.28 % ss,
-0.37 / +0.20 / +1.04 % ff, development runs on kc_dac of dbc3098); but the model fit's code table then failed its
checks of the sunk odd codes by 0.29 LSB (two development fits at ss, recorded in commits a742f9f and 970a918: every code run,
more CPU) and a full-scale sink after a full-scale source came out 1.2 % low at tt and ff: ennb drove 102
fins of NOR2 gates, its slow edge made the sink's pulse width depend on the code and on the previous
period. With the 16-fin ennd the checks pass (within 0.015 LSB, stage 1), the offset is gone with Mnc =
Mnb, and the window bench gives -0.32 / -0.17 / -0.10 % (tt), +0.07 / +0.01 / -0.74 % (ss), -0.07 / +0.23
/ +0.59 % (ff), development runs on kc_dac of 30f62f9. Tried as well: the pmos pair driven the nmos way
(+4.06 / +2.13 / -0.28 % at ss: worse), and every bit's logic doubled (ss -1.23 / -2.75 / -4.51 %: worse).
