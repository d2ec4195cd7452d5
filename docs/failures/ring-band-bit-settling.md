# kc_ring: band changes that flip every bit did not settle within the fit's short slots

Seen: the model fit's ring table (benches/osc/table.sh with the fit's settings: 4 periods a band, 1
dropped, 2 counted, bands split 12..15, 6..11, 0..5) of a trial of the new ring (trial m3 in an exploration bench outside the tree,
not kept, 2026-12-19; recorded in commit 137e86f) was not monotonic: at ff band 8 ran below band 7 at 0.42 V (6.311 against 6.429 GHz) and at ss
and tt band 1 below band 0 at 0.42 V (2.649 against 2.684 GHz at ss). Both follow a change of every bit
(7 -> 8, and 15 -> 0 after the start-up slot). The logic's band search is a binary search and needs a
monotonic table.

Cause: the band-bit inverters were still the old 1-fin ones, now driving the new band switches (in that
trial up to 8 x 12 x 8 = 768 fins of gate on bb3 with the plate drivers): their slow edge had not settled
within 4 periods of the new band.

Fix: bit inverters of 1, 2, 4 and 8 fins (bit 0 .. 3), and a second inverter of the same size (bs<k>) for
the footer segment switches. Trial m6 on: every table monotonic at every corner (the ring as built too:
oscillator bench, build/osc/CORNER-full, monotonic = 1 at tt, ss and ff).
