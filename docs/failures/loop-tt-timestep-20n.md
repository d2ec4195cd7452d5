# Loop at tt: "timestep too small" at a 4.8 ps largest step on the 20 nm circuits

Block: the whole-loop deck (benches/loop/deck.sh), the circuits of the issue "Every transistor on the kit's one
20 nm gate" (every transistor at l=20n: kc_ring, kc_cp, kc_bias, kc_dac, kc_cmp, kc_pfd redrawn), 2026-12-22.

Seen. In CI's run of 90e2ab1 the loop bench at tt stopped: its transient (largest step 4.8 ps, KLU) ended with
"Timestep too small" at 120.1 ns, the bench's rerun with the sparse solver at 36.1 ns (both "cause unrecorded"),
and the bench failed, so spe_loop, lock_typical, lock_corners and model_agreement had no tt figure. The segmented
quantizer's loop at tt failed the same way under KLU and finished with the sparse solver. ss (4.8 ps) and ff (3 ps)
ran. The bench's own rerun at 2 ps (for a run that stops so at a larger step) did not start: ngspice exited
non-zero after this abort (its .control block then found no simulation to write), and the bench took a non-zero
exit as a failed run whatever the log said.

Cause. Not located: ngspice names no node, and the two solvers stop at different times, so it is the step
control at 4.8 ps on these circuits (the kit's models need small steps, the machine's notes say) rather than one
event of the loop. Each block bench and the loops at ss and ff ran with the same circuits.

Fix. (1) The largest step at tt is 4 ps (ss stays 4.8 ps, ff 3 ps). The same deck of CI's run (its presets' .ic
and start) run here by hand at 4 ps ran to its end with the sparse solver (54,847 time points, 1257 s of analysis)
and with KLU (54,811, 1148 s), at 3 ps as well; the machine was shared with make wire2x, so the times are loaded
ones. (2) The bench takes a non-zero exit whose log shows "timestep too small" in the transient (not at the
operating point) as an abort, and reruns it at 2 ps once; the KLU attempt leaves that rerun to the sparse run, so
that a failed KLU run is followed by the sparse solver at the same step first.
