# The logic's outputs were wrong for the first nanosecond of every run

**Seen:** in the whole-loop run the divider's first edges came 85 ps later than in the open-loop preset run,
and both filter halves stepped down together at the first divider edge. A probe of the d_cosim smoke deck showed
why: the logic's outputs were all 0 (m = 0, band 0, csel = cselb = 0) until 1.0 ns, though the logic was in
reset from the start and must give m = nint and csel = 1 at once.

**Cause:** the logic's constant inputs (fractional word, nint, presets) came from XSPICE d_pullup and
d_pulldown, whose levels reached the d_cosim instance only after 1 ns (XSPICE's default delay); d_cosim gave
its outputs only from then on. The operating point and the first nanosecond ran with every logic output at 0:
the ring in band 0, the pump steered into neither half, the DAC at trim 0.

**Fix:** the constants come through adc_bridges (10 ps) from DC sources, so the logic's outputs are right about
30 ps into the run. The operating point still sees them at 0, so the open-loop preset runs now carry the same
logic block (held in reset) as the loop: the ring and divider start the same way in both.
