# The ring kept speeding up for some 10 ns after an operating-point start

**Seen:** the loop bench's preset runs start the ring from an operating point; their frequency (kcmeas freq over
10 periods) rose through each 9 ns run. First run at vc = 0.33 V, periods 4-14, 10-20, 16-26, 22-32:
ss 3.9165, 3.9202, 3.9216, 3.9223 GHz (+1500 ppm); tt 3.9261, 3.9274, 3.9279, 3.9282 GHz (+540 ppm). A run
started instead from the last state of a run before it drifted by 7 to 40 ppm. With each run starting from its own
operating point, as the bench did, the secant search measured V0 on a ring still settling, and the loop started
from a snapshot some 8 ns into that settling, so it met a frequency ramp of a few hundred ppm on top of its phase
step (at ss, the corner that did not lock, the largest).

**Cause:** the internal nodes of the band capacitors' switches (kc_ring yp1x, yn2x, yp3x, ... in band 14 at ss)
start at their DC operating point near 0.08 V and are pumped by the oscillation to about 0.14 V within some 10 ns
(the switch's own rectification, through its on-resistance into the band capacitor): the switched capacitance
loads the ring less as they rise. The operating point is not the oscillating ring's average state.

**Fix (benches/loop/deck.sh):** every preset run after the first starts from the last state of the run before
(each node of ring, buffer and divider held there by .ic; docs/failures/loop-step-2ps-op.md), the secant reads the
frequency over the last 16 periods of each 9 ns run, and the loop starts from a snapshot of a run that itself
started from that chain. By the time of the snapshot the ring has run 40 to 60 ns.
