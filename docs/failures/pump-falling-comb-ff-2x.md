# Pump bench: the 10 ps falling-edge combs stop the nominal deck at ff with doubled wires

**Seen.** `make wire2x` (osc, duty, pump, model; 2026-12-20, commit 9d859ef): the pump bench at ff
(0.735 V, -40 C) with the wire loads doubled failed: its nominal deck stopped with "Timestep too small" at
23.0145 ns, at a falling edge of the divider, "trouble with node iref" (kc_bias), under KLU and again under
the sparse solver. Every seed deck of the same run, and every deck at 1x and at the other corners, ran.

**Cause.** The bench's CPU cut of the issue "The logic's flow, the datasheet, and the rest" set the
falling-edge combs to 10 ps from 30 ps before to 40 ps after each falling edge (5 ps from 40 to 60 before).
The bench's own notes had already seen that without those combs kc_bias's nodes stop the run at a falling
edge of the divider; 10 ps is enough at 1x but not for the nominal deck at ff with doubled wires.

**Fix.** benches/pump/run.sh (run_one): a deck that stops with "timestep too small" under both solvers runs
once more with the combs of before (5 ps, 40 ps before to 60 ps after), its first logs kept, the retry
written in solver_retries.txt and its CPU counted. The rerun at ff x2 gave spe_3sigma_ps 4.957, the figure
of the full wire2x run of 2026-12-19 (whose combs were those). CI's runs (1x) never need it.
