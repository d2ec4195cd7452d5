# The loop's start off by 12 ps when its twin reran at 2 ps and the loop ran at 4 ps

**Seen (CI's run of 107f67e, 2026-12-22, the loop bench at tt):** model_agreement failed, step_error_pct 24.5%
(limit 20; 2.2% in the run before, 2.1% in CI's run of ca242a2); pe_r3_ps 32.8 ps where the deck places a clean
20 ps step (20.99 the run before). aborts.txt: "twin.sp: timestep too small at a largest step of 4p; rerun at 2p".

**Cause:** the deck places the reference's edges on the open-loop twin's divider edges (R0..R2, extrapolated to R3),
and the twin ran at 2 ps while the loop's deck ran at 4 ps: the ring's edges differ by about 12 ps between the two
steps over the twin's span, so the loop started 12 ps further from its lock point than the model's step assumes.
Before 107f67e the twin ran under KLU at 4 ps (it had stopped under the sparse solver only since that commit's
change to sparse for the loop's and the twin's decks: docs/failures/loop-ff-3ps-ls-circuits.md).

**First fix, wrong (cbd56ba):** a twin rerun at 2 ps took the loop's deck to 2 ps too. In CI's run of cbd56ba the tt
loop then started right (pe_r3_ps 20.99) but did not lock: fdiv_err_ppm 131, drift 5.1 ps, spe 11.7 ps,
step_error_pct 90%: the open-loop presets that find V0 ran at 4 ps, and the ring's simulated frequency moves with
the largest step, so V0 was not the 2 ps loop's lock voltage and the loop was still slewing after 40 cycles.

**Fix:** presets, twin and loop share one step: the twin keeps KLU first (it ran at 4 ps under KLU at tt before
107f67e, and its sparse rerun at 4 ps ran at loop_sq's tt), the loop's deck keeps the sparse solver, the rule of
cbd56ba is taken out, and at ff every deck runs at 2 ps from the start (benches/loop/deck.sh).
