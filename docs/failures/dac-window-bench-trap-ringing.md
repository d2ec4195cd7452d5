# benches/dac/window.sh: a constant-looking current into the filter after each pulse

Seen: window bench, tt, a scratch netlist outside the tree, not kept (2026-12-19): between pulses i(vlfa) read
+1.2 to +2.4 uA for nanoseconds, sampled at every 20th or 40th time point, through the pmos bus switch;
the per-bit output switches carried up to +-4 uA although they were off. With a 1 ps maximum step
instead of 5 ps the same currents came out with other values and signs (bit 5: -3.4 uA against +3.8 uA).

Cause: trapezoidal ringing (the current alternates in sign from step to step, and every other sample
looks constant) on the capacitive paths of the off switches, not a device current: it depends on the
step, and it integrates to nearly zero (code 0's charge over a 2.5 ns window is 0.02 fC, 0.1 % of full
scale).

Fix: none needed for the charge figures (integrals); instantaneous currents of this deck are not read
as figures.
