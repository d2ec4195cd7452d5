# The loop stopped with "timestep too small" on a falling edge of the reference

**Seen:** the first whole-loop decks (benches/loop) stopped at a falling edge of the 250 MHz reference, always
at the same time for a given deck (14.862 ns in one, 11.175 ns in another), with "Timestep too small;
timestep = 1.25e-24: trouble with node vref#branch" (or vs_cp#branch, vs_pfd#branch). Earlier falling edges
of the same deck passed. It did not go away with rshunt, gear integration, reltol 1e-3 with itl4 100, a
slower pulse edge, or with the PFD, the DAC or the comparator swapped for behavioural blocks. Moving the
reference's falling edges by 1 ns (a wider pulse) let the run finish.

**Cause:** a corner of the PULSE source (a breakpoint) falling within a step of an event of the XSPICE
bridges or the d_cosim logic; ngspice cannot step between the two. Not pinned down further.

**Fix:** the bench's reference clock is a B source with no corners, vdd/2 * (1 + tanh(30 sin(2 pi fref
(t - t0)))), rising through vdd/2 at the same instants, about 45 ps from 10 to 90%. It is the stimulus at the
IP's ref input, as the PULSE was; no block between the IP's analog blocks changed.
