# The loop's start was not a clean phase step: the reset cycles' charge still sat on C2h

**Seen:** the earlier loop bench lowered half a by the three reset cycles' charge (Icp (3 x 20 ps + 6 x Tvco),
about 65 fC at word 16.4) over C1h + C2h, as if that charge had settled into C1h by the first modulated edge R3.
The reset cycles' pulses (313, 215 and 117 ps long) come 12, 8 and 4 ns before R3, while Rz C2h C1h / (C1h + C2h)
is 7.5 ns at tt (10.8 ns at ss): about 21 fC still sat on C2h at R3 and the ring's control stood about 2 mV high.
The loop then worked off a frequency error on top of its 20 ps step: at ss the five-cycle means went 121, -8,
-19, -20, -18, -15, -12, -9 ps and the drift over the last 20 of 40 cycles was 5.6 ps (not locked); at ff the
mean phase error was +17.4 ps, at tt +8.2 ps (docs/loop.md before this change).

The linear loop with the blocks' gains (benches/compare/linear.awk: Icp 99.7 uA, Kvco 6.9 GHz/V both inputs, the
tt filter with its taps, the three pulses at their times and the lowered half a, R3 placed as the bench placed
it from an open-loop run at half a's lowered control) gives for that start, at R3 and the five cycles after:
-34, -42, -45, -44, -41, -37 ps less the modulator's pattern, and about +10 ps still at cycle 30; for a clean
20 ps step: 20, 19, 17, 16, 14, 12 ps, 0 by cycle 14, -3.4 at cycle 26, -2.8 at cycle 39.

**Cause:** the charge's timing, not its amount: a settled-charge preset cannot describe pulses that land a few
R C2 times before the step. Two more start effects were found with it: the ring's slow settling after an
operating-point start (docs/failures/loop-ring-slow-settling.md) and, with the earlier logic library, 9 fC into
both halves at R0 (docs/failures/loop-reset-csel-both-low.md).

**Fix (at the root, benches/loop/deck.sh):** no reset-cycle charge at all. The reference meets the three reset
cycles R0..R2 at their own instants (one edge each, zero phase error: the pump gives its reset overlap only),
then comes pe0 = 20 ps before R3 and runs at 250 MHz from there. Every filter node (lfa, za, cala, lfb, zb, calb)
starts at V0. R0..R3 are the first four divider edges of the loop's open-loop twin: the same deck (snapshot, logic,
reference, every block and wire) with the ring's two control inputs held at V0 by a source instead of the filter,
so the reference is placed on the divider as the loop at rest meets it. (A first twin of ring, buffer and divider
alone put the edges 3.4 ps early at tt: the loop's divider carries the PFD, the DAC's en and the wires; the reset
cycles then came 3.49, 3.35, 3.35 ps late and R3 23.47 ps, a constant offset, not a charge.) The model's step mode starts the same way (model/README.md, "Step mode").

With it, 2 ps largest step, the earlier logic library (so still with the 9 fC at R0): tt locked, mean phase error
2.8 ps, drift 1.1 ps, 15 ppm over the last 20 of 40 cycles from R3; ss (band 14) locked, 3.0 ps, drift 0.6 ps,
16 ppm over the last 20 of 60 (1.8 ps, 0.5 ps, -6 ppm over the last 20 of 40); ff (preset runs still each from
its own operating point) locked, 2.3 ps, 1.5 ps, 24 ppm.
The runs with the contract's logic are in docs/loop.md.
