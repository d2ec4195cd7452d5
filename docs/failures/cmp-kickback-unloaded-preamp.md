# kc_cmp: 19 mV kickback on the taps through 10 kOhm

Seen: first cut of kc_cmp, comparator bench at tt, common mode 0.35 V, inputs driven through 10 kOhm:
kickback_mv = 19.2 (common mode, at clk's rising edge), kickback_diff_mv = 3.1 at a 10 mV input.

Cause: the preamp outputs oa / ob carried only the latch's input gates and a wire load. The clock
edges, through the StrongARM input devices' gate capacitance, swung them by tens of mV, and the pmos
input pair's gate-drain capacitance carried that onto the high-impedance (10 kOhm, about 1 fF) inputs.

Fix: 4 fF on each preamp output (Coa, Cob). With the loads' 1/gm of about 7 kOhm the preamp still
settles in about 30 ps. Same bench afterwards: kickback_mv = 3.0, kickback_diff_mv = 0.27, all 24
trials from 0.2 to 10 mV decided correctly, clk-to-q delay 49 ps at 10 mV.
