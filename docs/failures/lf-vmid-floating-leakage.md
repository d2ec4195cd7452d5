# kc_lf / kc_bias: the off hold gates leaked 7.6-17 nA into each filter half at ss

Seen: first cut of the band-search hold (benches/lf/run.sh ss, all switches off, halves at 0.20-0.50 V).
With the vmid divider switched off at both rails and vmid left floating, vmid floated to 0.60 V at ss
(0.665 V, 125 C): the rail pmos switch leaks more than the nmos one there, and the hold gates were then
the only path that balanced it. Their pmos, gate at vdd and source at 0.6 V, is barely off: 7.6 nA into
each half (13.9 nA with stacked lvt rail switches, 0.62 V). Tying vmid to vss while off instead (the
divider's foot always on) put the hold gates' nmos at Vgs = 0 with the filter's 0.2-0.5 V across:
13-17 nA into each half; tying it to vdd: 39-51 nA.

Why it matters: it is common mode (both halves get the same), like a pump leakage (static phase offset),
but the halves' mismatch turns a part of it into a differential current that the calibration reads as a
gain error (about 21 nA of differential current a reference period is 1% of gain error on 85 pF).

Fix: a keeper, 2 x 2 MOhm from vdd and vss to vmid (0.1 uW), holds vmid inside the window while the
divider is off, so both devices of every off hold gate have a negative gate drive; rvt rail switches
(64 / 40 fins) leak less into it. Same bench afterwards: 0.23 / 0.32 / 0.32 nA into each half at
tt / ss / ff (worst over 0.20-0.50 V), equal on both halves to 0.1 pA with matched devices.
