# kc_dac: the dump-node follower's tail went into triode at 0.28 V

Seen: first cut of the dump follower (a scratch netlist outside the tree, not kept, operating points at tt,
2026-12-19): with a 20-fin slvt input pair the tail node sat at 0.065 V for a 0.28 V input (0.127 V at
0.35 V), and the dump node fell to 0.05-0.09 V with the DAC held at full scale.

Cause: 20 uA a side in 20 fins (1 uA a fin) put the input pair's Vgs at about 0.22 V, leaving the tail
(an l = 200n device at the units' density) less than its saturation voltage at the window's low end.

Fix: 60-fin input pair (0.5 uA a fin, about 40 mV less Vgs) and a 60 uA tail (300 fins, gate nb). With
the DAC held at full scale in DC (en high, a .noise deck's operating point) the follower still cannot
carry the whole 50 uA and dmp leaves the filter voltage; only the dumped array is affected, not the
steered one (kc_dac's header). In the pulsed bench the follower holds dmp within 7-10 mV.
