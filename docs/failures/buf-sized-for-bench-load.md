# kc_buf: sized for the bench's 10 fF, not for the clock tree it drives

Seen: every bench loaded kc_buf's output with 10 fF plus one wire load, and kc_buf's output inverters (6 / 8 and
7 / 8 fins, driven from a 4 / 5-fin stage and straight from a 3 / 4-fin input inverter) were sized for it. The
issue "A clock for a real clock tree" (repair 1) found at a review that at 50 fF the ss duty was 48.5% and at
100 fF the ss output swung only 0.14 to 0.48 V. The duty bench of this issue, run on that buffer (schematic,
ngspice, 20 seeds, development runs before the redesign), gave at 50 fF a nominal of 50.69 / 48.48 / 51.19%
(tt / ss / ff), mean - 3 sigma 49.94 / 47.18 / 50.60% and mean + 3 sigma 51.46 / 49.83 / 51.78%, 20 to 80%
edges of about 60 ps at ss against a 104 ps half period; at 100 fF the ss duty's mean fell to 41.2% (mean - 3
sigma 38.0%, sigma 1.05% against 0.44% at 50 fF) and ff's mean + 3 sigma reached 53.67%. Its power at 4.8 GHz
was 0.128 / 0.102 / 0.149 mW at 50 fF.

Cause: the load was a bench's round figure, not the integrator's. An SoC clock output drives a clock-tree root:
the input of a large root buffer and about 100 um of wire, some 50 fF. Into 50 fF a 14-fin inverter has a
fan-out of about 55, so the edges take a large part of the half period and the unequal rising and falling
edges (and the corner's pmos-to-nmos ratio) move the vdd/2 crossing; at 100 fF the edges no longer reach the
rails within a half period. The mismatch sigma grows with the edge time too (each threshold offset acts on a
slower slope).

Fix: design for 50 fF and keep 100 fF as a margin. Every bench that loads out (duty, oscillator table, loop deck,
ring noise) now loads it with 50 fF; the duty bench runs the same seeds at 100 fF and prints those figures
beside its rows. kc_buf keeps its symmetric merge but tapers each half at a fan-out of about 4 (path A from ip:
3 / 4, 12 / 15, 46 / 56 fins) and about 2.5 (path B from in, one stage more so that both output inverters switch
together: 3 / 4, 8 / 10, 20 / 26, 46 / 56), the input inverters unchanged (the ring's load). Edges of 7 to 11 ps
at 50 fF, rail to rail at 50 and 100 fF; figures by corner in benches/duty/README.md and kc_buf's header.
