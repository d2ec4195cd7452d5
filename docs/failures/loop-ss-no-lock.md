# The loop did not lock at ss within 40 cycles: its start, not its bandwidth

**Seen:** the whole loop at ss (band 14, 0.665 V, 125 C) did not settle in 40 reference cycles: five-cycle means
121, -8, -19, -20, -18, -15, -12, -9 ps, drift 5.6 ps over the last 20 against the 5 ps criterion
(docs/loop.md before this issue).

**Causes, measured:**
- The start's distance from the loop's steady state, twice over. (1) About 21 fC of the reset cycles' charge
  still on C2h at R3, the ring's control some 2 mV high (docs/failures/loop-start-charge-on-c2.md). (2) The ring
  started from an operating point and kept speeding up by 1500 ppm over the next 9 ns at ss (540 ppm at tt), the
  band capacitors' switch nodes settling (docs/failures/loop-ring-slow-settling.md): a frequency ramp that the
  loop tracks with a phase lag, largest at ss. Both pull the phase negative (the ring fast): the -20 ps dip and
  its slow recovery at the rate of the loop's zero (R C1 = 184 ns at ss) are that.
- The bandwidth at that band is a lesser part: Kvco at band 14 is 5.68 GHz/V at ss (both inputs, the preset's
  least-squares slope about V0 = 0.358 V) against 8.10 at tt (band 11) and 9.49 at ff (band 4); with R x 1.2
  the product Icp R Kvco that sets the unity-gain frequency is 16% below tt's, and the zero 1.44 times slower.
  The linear loop with these gains settles a clean 20 ps step at ss with 0.25 ps of drift over cycles 20-39
  (0.09 at tt, 0.95 at ff).
- Pump mismatch moves the static offset (the mean the loop settles to), not the settling: at ss the loop settles
  near -4 ps, at tt and ff near +2 to +3 ps.

**Fix:** the start, at its root (benches/loop/deck.sh: no reset-cycle charge, the filter at rest at V0, the ring
from a chain of runs that has settled, R0..R3 from the loop's open-loop twin). The run length stays 40 cycles
from R3 by count; no extension was needed. Measured at ss, 2 ps, 40 cycles, last 20: with the earlier logic
and circuits locked, mean 1.8 ps, drift 0.5 ps, -6 ppm (and 3.0 ps, 0.6 ps, 16 ppm over the last 20 of 60); with
the contract's logic and the calibration-path circuits (commit 9268fe2, logic 3d33221) locked, mean -3.3 ps, drift 2.2 ps, 44 ppm,
five-cycle means of the phase less the modulator's pattern 15.7, 5.8, -0.9, -4.1, -4.8, -4.1, -2.9, -1.6 ps, the
filter halves' mean 0.1, 0.0, -0.1, -0.2, -0.3, -0.3, -0.3, -0.3 mV from V0 (the reset cycles -0.4, -0.9, -1.0 ps,
R3 19.0 ps).
