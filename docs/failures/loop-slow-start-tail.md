# The loop started with a slow phase tail from its own reset cycles

**Seen:** the first whole-loop runs that locked (tt and ff, 40 reference cycles) settled with a slow tail: the
mean phase error over five cycles went -15, -16, -12, -8, -5, -3, -1 ps, and the lock criterion's drift (5 ps
between the halves of the last 20 cycles) was met by 0.3 ps only.

**Cause:** the logic's reset takes three divider edges (R0..R2) before the modulator runs, and those edges come
at m = nint while the reference period is 16.4 VCO periods: they meet their reference edges 20 ps + (3 - k) 0.4
Tvco late (313, 215, 117 ps). The pump puts about 65 fC into filter half a that no DAC pulse cancels; the loop
then works it off at the rate of its zero (R C1 = 127 ns).

**Fix:** the bench presets half a lower by that charge over the half's capacitance (Icp (3 * 20 ps + 6 x Tvco)
/ (C1h + C2h), 0.71 mV at tt), so that after the three pulses both halves stand at V0. The preset runs use the
same lowered half, so the ring and divider start from the same state. The reset latency itself is the logic's
(a two-flop synchroniser); the start-up sequencer of the next issue starts the modulator long before lock.

**Later (issue 5):** that preset assumed the charge had settled into C1h by R3; it had not (about 21 fC still on
C2h). The bench now removes the reset cycles' charge at its root instead: the reference meets R0..R2 at zero
phase error and the filter starts at rest at V0 (docs/failures/loop-start-charge-on-c2.md).
