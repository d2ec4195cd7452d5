# kc_dac: source and sink LSB moved with the filter voltage (fixed dump diodes, uncascoded units)

Seen: the model fit's DAC deck bench_dac_vt at tt (benches/model/fit.sh, a development run, not kept,
2026-12-19, the design of main): full-scale charge sourced / sunk 25.18 / 21.58 fC at 0.20 V, 23.01 /
25.80 fC at 0.425 V, 21.44 / 25.96 fC at 0.50 V (24.39 fC ideal): the two signs 11 % apart at 0.425 V,
inside the new control window 0.28-0.42 V. The static currents of the same design (operating points,
code 63 with en held high, scratch decks outside the tree, not kept) moved much less: source / sink 49.75 /
51.57 uA at 0.42 V, tt (-3.6 %), -5.0 % at ss.

Cause: two parts. Dynamic: the dump nodes sat at fixed diode voltages (0.365 / 0.326 V at tt), so every
unit's drain jumped by the filter's distance from them each time it was steered, and that charge (the
drain capacitance times the jump) went to or came from the filter; it grows with the distance and has
opposite signs for the two arrays. Static: the uncascoded units' current followed their drain voltage
(the filter's) while the bias references sat at fixed drain voltages.

Fix: (1) one dump node dmp for both arrays, held at the selected half by a five-transistor follower
(input through transmission gates from lfa or lfb by csel) with 4 pF on it; (2) a cascode above every
unit and wide-swing cascoded references (the new window leaves 0.245 V of pmos headroom at ss, 0.42 V);
(3) 96-fin csel switches (32 fins dropped 21 mV at full scale). benches/dac/window.sh then gives the
sign mismatch at 0.28 / 0.35 / 0.42 V within 2.12 % at every corner (development runs recorded in commit 5c09bac), and within 0.74 % after the switching-order fix (docs/failures/dac-sink-switch-gap.md; kc_dac's header: development runs on kc_dac of 30f62f9).
Tried on the way (window bench, ss, sign mismatch at 0.28 / 0.35 / 0.42 V): the follower with 1 pF gave
20-23 mV of dump-node excursion and -0.1 / -1.5 / -2.4 % at tt; 4 pF 7-10 mV and -0.1 / -1.3 / -2.3 % at
tt (kept: the mismatch is not the excursion's); with 32-fin csel switches ss -0.73 / -1.75 / -3.67 %.
