# kc_ring: band current segments with a fixed share left the slow corner without tuning

Seen (an exploration bench outside the tree, not kept, recorded in commit 137e86f, 2026-12-19, ring scaled 5x, window 0.28-0.42 V): footer segments
switched with the band, each a copy of the base footers (fixed rvt 2 x 2^k fins per 3 lvt fins of
control, base 8 units, trial k5a): the band steps came out even (ss 6.7 to 9.7%, ff 5.0 to 6.3% at 0.35 V)
but the tuning over the window at ss fell to 9.7% (band 12) .. 7.5% (band 15), below the band steps
(overlap 0.5, -1.0, -1.7% for 12/13, 13/14, 14/15), while ff kept 22 to 29%.

Cause: the segments' fixed current raised the footer's capacity 2.9 times from code 0 to code 15, so at
the high bands the ring was no longer starved (its speed set by the stages, not the footers) and the
control footers' share of the current, and with it the gain, fell.

Fix: control-rich segments (20 x 2^k lvt fins on each control input per 4 x 2^k fixed fins), a fixed-rich
base (56 rvt fins, 30 lvt on each input), stage pmos lvt: at ss the tuning over the window is 16 to 24%
(bands 9..15), at ff 19 to 28% (bands 0..6) (trial m9, the fit's table); in the ring as built (oscillator
bench, full mode) Kvco / f at 0.35 V is 1.20 to 1.82 /V at ss and 1.36 to 2.25 /V at ff over all bands, with
band steps of 5.7 to 10.8% and a worst overlap of 9.91%.
