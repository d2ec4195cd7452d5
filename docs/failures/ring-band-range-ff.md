# kc_ring: band 0 too fast at ff with 1.2 fF band unit

Cause: with Cu = 1.2 fF (15 Cu = 18 fF a node) the tt range was 1.95-7.67 GHz and ss band 15 reached
5.42 GHz, but at ff (0.735 V, -40 C, cspread 0.8) band 0 at vc = 0.20 V ran at 3.36 GHz, above the
3.2 GHz bottom of the output range: the ideal band capacitors carry the -20% capacitor spread on top
of the faster devices, so the ff corner shifts the low bands more than the device spread alone
(1.9x ss to ff in the kit's ring) suggests.

Fix: Cu = 1.5 fF (1.5/3/6/12 fF). ff band 0 at 0.20 V: 2.91 GHz; ss band 15 at 0.50 V: 5.41 GHz
(band 15 barely moves, its frequency is set by the fixed node load); tt worst overlap 24.7% -> 21.7%.
(`benches/osc/run.sh ff quick`, `ss quick`, `tt full`.)
