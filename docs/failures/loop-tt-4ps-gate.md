# The plain loop at tt: "timestep too small" at 4 ps once kc_buf had its output gate

**Seen (CI's run of b9e673d, 2026-12-22, the loop bench at tt):** model_agreement failed, step_error_pct 96.74%
(limit 20; 2.18% in CI's run of 2a2245c), spe_mean_ps 9.82, drift 4.56 ps, fdiv_err_ppm 120, locked 1.
aborts.txt: "loop.sp: timestep too small at a largest step of 4p; rerun at 2p" (the abort at 8.35 ns, 121 s of
transient lost). The presets and the twin had run at 4 ps (the twin under the sparse solver after KLU stopped).

**Cause:** with kc_buf's output gate (two master-slave flops on the ring's clock, a clock-alive detector; the
issue "A clock an SoC can plug in") the plain loop's deck at tt no longer runs at a largest step of 4 ps. The
bench's rerun rule reran the loop alone at 2 ps, so the loop started from a V0 and reference edges found at 4 ps,
and the ring's simulated frequency moves with the largest step: the failure of "The loop's start off by 12 ps when
its twin reran at 2 ps and the loop ran at 4 ps" again. The same deck at ff (2 ps from the start) and the segmented
quantizer's loop at tt (4 ps) ran to their ends in the same CI run.

**Fix:** the plain loop at tt runs presets, twin and loop at 2 ps from the start, as ff does (benches/loop/deck.sh,
deck_setup); loop_sq at tt keeps 4 ps. Not done: a rerun rule that, on any abort of the loop's deck, reruns the
presets and the twin at the new step as well (the rule still reruns the loop alone; at ss, 4.8 ps, no abort in
this CI run).
