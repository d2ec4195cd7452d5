# KLU: the PFD bench's operating point failed at ff

**Seen.** CI's run of commit 6cd4392 (every transient deck with `.options klu`, ngspice's KLU solver in place
of Sparse 1.3) failed the model bench and the compare bench at ff: the model fit's PFD deck (kc_pfd + kc_cp +
kc_bias, benches/model/fit.sh bench_pfd, 2 ps largest step, -40 C) stopped before its transient: "singular
matrix: check node n.xc.npsrc#di", "n.xp.nukp#di", "xp.xd", dynamic and true gmin stepping failed, source
stepping failed, "Transient op failed, timestep too small; initial timepoint: trouble with node iref". Every
earlier run of the same deck with the sparse solver had converged (CI of 4b56993 and of the issue before).
The rows lock_time, cal_error, cancellation and model_agreement had no value at ff, and the planted
comparator fault, whose row then failed without it too, could catch nothing.

**Cause.** The two solvers take different pivots; on this nearly singular start (the charge-injection
dummies with source and drain tied, the PFD's latch nodes, the bias's diode node fed by the ideal 10 uA
bench source at -40 C) KLU's Newton iterations left the region that gmin and source stepping recover from,
as the loop's twin did under Sparse for one snapshot (docs/failures/loop-op-ff-noopiter.md). Not found
deeper than that.

**Fix.** Every runner of a KLU deck reruns a deck that fails under KLU once with the default sparse solver
(klu taken off its .options line, the first log kept, the rerun noted): benches/model/fit.sh (sim, in
solver_retries.txt), benches/loop/deck.sh (ngspice_op: plain, then noopiter, then sparse, then sparse with
noopiter; ngspice_run: a whole rerun with sparse, both in aborts.txt), benches/osc/table.sh, benches/model/
ring_noise.sh and benches/lf/run.sh. The PFD deck at ff (development run of the fit's pfd bench alone,
not kept; recorded in commit 92378da): failed under KLU, converged with Sparse, pfd_offset_ps 0.395 as before; 26 s of CPU with the
failed attempt. KLU stays for every deck that converges with it (15% less CPU at the same Newton
iterations; docs/loop.md, "CI's CPU").
