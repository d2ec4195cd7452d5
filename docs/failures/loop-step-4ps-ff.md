# Loop bench: a 4 ps largest step stops the loop at ff

**Seen.** The loop bench with a largest time step of 4 ps (about 61 steps a 4.1 GHz period) at ff (0.735 V,
-40 C) stopped with "Timestep too small" in the loop deck at 90.7 ns of its 170 ns; with 3 ps it stopped in
the open-loop twin. At tt and ss, 4 ps ran to the end and gave every loop figure within 0.25 ps of the 2 ps
runs (schematic, bench loop, development runs of the committed deck with a largest-step override: tt spe
3.03 against 2.79 ps, drift 1.10 against 1.12 ps, 185,128 Newton iterations; ss spe 3.32 against 3.32 ps,
drift 2.28 against 2.25 ps), for about 35% less CPU (tt 22 against 32 minutes, ss 18 against 29, on a
loaded machine).

**Cause.** Not found in full. ff at -40 C has the kit's fastest edges (the TSPC divider's internal nodes);
the fit benches' DAC and comparator decks also stopped there at 4 and 5 ps and ran at 3 ps (the fit bench's
README), while the loop's twin did not run at 3 ps.

**Fix.** The largest step is 4 ps at tt and ss and 2 ps at ff (benches/loop/deck.sh), and a deck that stops
with "timestep too small" at a largest step above 2 ps is rerun once at 2 ps, noted in the run folder's
aborts.txt, so a corner that later needs the smaller step still runs.

**Later (the issue that cut CI's CPU).** The twin's stop at 3 ps was its operating point, not the transient
(docs/failures/loop-op-ff-noopiter.md); with the noopiter rerun the whole ff loop ran at 3 ps (locked, spe_mean
2.06 ps, drift -1.34 ps over 30 cycles, 17 CPU minutes for the bench against about 33 at 2 ps). 4 ps still
stops inside the loop's transient at 90.7 ns, and 4.5 ps at 13 ns; so did 4 ps with rshunt = 1e9 (18.8 ns)
and with 20 fF on the iref pin (30.7 ns). ff runs at 3 ps, tt and ss at 4.8 ps (benches/loop/deck.sh).

**Again (the issue "The logic's flow, the datasheet, and the rest", for CI's CPU).** With the ring of the issue
"Analog margins", 4.8 ps at ff (`KC_TMAX=4.8p bash benches/loop/run.sh ff`, a development run on the committed
deck) stopped before the loop: the first preset run's transient ended "Timestep too small" at 2.96 ns with
each of the four kicks of the ring's outputs, so no operating point chain even started. ff stays at 3 ps.

**Once more (branch ff48: the cause, and 4.8, 4 and 3.5 ps at ff tried).** Development runs of the committed
deck (HEAD 4dca708, schematic, ngspice 45, KLU unless stated; run folders outside the tree,
not kept; recorded in commit 7ee5c78; CPU is `/usr/bin/time` user of the whole bench, on a machine loaded
by other sessions' runs, so CPU figures compare only within this list).

*Seen.* `KC_TMAX=4.8p bash benches/loop/run.sh ff` (r48a): the first preset run stopped "Timestep too small
... cause unrecorded" at 2.959, 2.961 and 2.974 ns (kicks 0.55:0.45, 0.6:0.4, 1:0: the first fall of divo
after the ring starts) and at 6.353 ns (kick 0.7:0.3: a rise of the divider's clock ck). Every stop ends
with the step cut to 6e-24 s (the minimum step 4.8e-23 s, over 8): about 14 tries in a row at steps from
0.6 ps down to 6e-24 s, none converging, with 1414 Newton iterations on the last time point in two of the four
(tries of 100 iterations each) and 22 and 29 in the other two (tries that end at once on a singular matrix).
No node is named because no node's convergence test failed last: with `set ngdebug` the
deck of kick 0.6:0.4 printed "non-convergence, node divo is nan" (ngspice prints at most 10 such lines;
the operating point's own Newton used them up, so the transient's own lines were not seen), and the deck of
kick 0.7:0.3 (with divo and en loaded, below) printed, at its stop, "singular matrix" at the internal nodes
of the ring's band-capacitor devices (n.xring.ncp22#di, ncp20#di, ncn12#di) and then at xring.p1. Later
stops, each at a divider event: preset runs started from state at 1.87 ns (a fall of o2, cell 3 switching),
2.38 ns (a rise of o3, cell 4), and at 4 ps 0.745 ns (a fall of ck) and, with xmu=0.45, 5.87 ns (a fall of
divo); the loop deck of r3base (below) rerun at 4.8 ps from its start at 2.11 ns (at 4 ps it ran the 40 ns it
was given: 45,062 iterations, against about 53,400 at 3 ps over the same 40 ns pro rata); the loop deck of r4
at 4 ps at 52.01 ns under KLU (12 ps after a fall of ref, where the comparator clocks; "singular matrix" at xa.ibcp and at internal nodes of the DAC's devices n.xa.xdac.nms3#t and nmnk#t)
and, rerun sparse, at 18.91 ns (about 1 ns after a rise of ref, where divo falls and the logic changes m, d,
sgn and csel; "singular matrix" at internal nodes of the PFD's devices). In the 4 ps loop deck, Newton failures
that recovered (a run of accepted steps under 0.6 ps, the step cut by 8 and grown back) came once every
reference period at that same event (15.02, 18.92, 23.07, ... 50.86 ns); the 3 ps and 3.5 ps loop decks had
none (their steps under tmax/7 are single short steps, not such runs).

*Cause (as far as found).* Not one node or one block: at ff (-40 C, the kit's fastest edges) a Newton
iteration over one step of 4 ps or more through a fast switching event (the divider's TSPC cells, whose
dynamic and stacked nodes are kicked 0.1 to 0.28 V beyond the rails by clock feedthrough at ff in both 3 and
4.8 ps runs; the bare divo of the preset deck; the logic's updates of the DAC and pump switches; the
comparator's clock) sometimes does not converge, with probability rising steeply with the step (3 ps: the
whole ff loop bench ran in this work, as in CI's runs; 3.5 ps: one clean bench run; 4 ps: stops after 0.75 to
52 ns of a deck; 4.8 ps without options: after 1.9 to 6.4 ns).
Once it has failed, no smaller step recovers it, which the circuit itself cannot explain at a
step of 1e-23 s. A reading of ngspice's source suggests why, not checked by instrumenting ngspice: OSDI
devices are evaluated at the last Newton iterate (`prev_solve = CKTrhsOld` in src/osdi/osdiload.c, whatever the
mode), and after a failed time point dctran.c cuts the step and retries without restoring the last accepted
solution; SPICE's built-in devices restart from their own predicted state (MODEINITPRED), OSDI devices do not.
So a diverged iterate (NaN, or far outside the rails where every device's derivatives vanish: a singular matrix
at nodes with no linear element, the devices' internal nodes) is carried into every retry. This also fits the
fit's DAC decks at ff that stop at 4 and 5 ps "at every step size ngspice tries" (fit-dac-ff-cold-step.md),
and the loop's stop at 90.7 ns at 4 ps on the earlier ring.

*Tried.* Cut decks of the preset (folder t1): b = the first preset run (kick 0.6:0.4, to 3.2 ns), stops at
2.96145 ns; w73 = kick 0.7:0.3 with 0.15 fF x cspread on divo and en (to 6.6 ns), stops at 6.35314 ns; wc =
a preset run started from state (to 2.6 ns), stops at 2.37685 ns. Iterations are ngspice's "Total
iterations" (operating point and transient; its "Transient iterations" counts twice on an aborted run).

| try (4.8 ps unless stated) | b | w73 | wc | whole bench |
|---|---|---|---|---|
| none (3 ps for reference) | stops (3 ps: 4683 it.) | stops (3 ps: 8691 it.) | stops (3 ps: 3522 it.) | r48a: pre_a stops at every kick |
| 0.15 fF x cspread on divo and en in the preset deck (the loop deck has them; the preset's divo had no capacitor) | runs, 4507 it. | stops | stops | r48wire: pre_a, pre_b run, pre_c stops at 2.38 ns |
| the logic's divo input tied low (diagnostic only) | stops, same time | | | |
| `.options xmu=0.45` | runs, 4706 it. | | | r48xmu: pre_a stops at every kick |
| sparse solver | stops, same time | | | |
| `gmin=1e-10` | stops | stops | stops | |
| `newtrunc` | | stops, same time | | |
| `cshunt=1e-18` (1 aF on every netlist node) | stops | runs, 7994 it. | runs, 3676 it. | r48cs (with the divo/en loads): pre_c stops at 1.87 ns |
| `trtol=0.5` | | runs, 3817 time points (1734 to the stop without it) | | |
| `chgtol=1e-16` | runs, 14633 it. | runs, 28297 it. | | |
| `method=gear maxord=2` | runs, 6493 it. | runs, 12023 it. | runs, 5177 it. | |
| largest step 4 ps | runs, 4230 it. | runs, 7343 it. | stops at 0.745 ns | r4: presets and twin run; the loop stops at 52.0 ns (KLU) and 18.9 ns (sparse): the bench fails |
| 4 ps and `xmu=0.45` | runs, 4387 it. | runs, 7939 it. | runs, 3321 it. | r4xmu: pre_b stops at 5.87 ns |
| largest step 3.5 ps | runs, 4448 it. | runs, 7935 it. | runs, 3319 it. | r35: runs (below) |

None of the options that let 4.8 ps through does so for less work than 3 ps: where 4.8 ps itself ran (b with
the divo load, w73 and wc with cshunt), it took 8% fewer to 4% more iterations than 3 ps, since at ff the step is held
by the truncation error near 4.5 ps anyway (median step 4.52 ps; ngspice sets trtol to 1 because of the XSPICE
devices) and about one try in six is rejected; trtol, chgtol and gear run by taking smaller steps and cost more
than 3 ps. So 4.8 ps at ff would not have saved CPU even where it ran; 4 ps would save 10 to 16% of the
iterations of these decks, and does not run.

*The whole ff loop bench at 3 and 3.5 ps* (no option; r3base: `KC_RUNDIR=... bash benches/loop/run.sh ff`;
r35: the same with `KC_TMAX=3.5p`):

| | 3 ps (r3base) | 3.5 ps (r35) |
|---|---|---|
| locked, spe_mean_ps, phase_final_ps, drift_ps | 1, 0.673, -0.333, -2.312 | 1, 0.353, -0.540, -2.280 |
| pe_max_ps, fdiv_err_ppm | 150.27, -74.3 | 150.11, -72.1 |
| power_mw (ring / divider / buffer / pump+DAC+bias / PFD+comparator) | 2.0464 (1.7459 / 0.02758 / 0.04505 / 0.18416 / 0.04369) | 2.0470 (1.7466 / 0.02740 / 0.04521 / 0.18416 / 0.04366) |
| V0, f(V0), Kvco | 0.361965 V, 4.099876 GHz, 9.2107 GHz/V | 0.362106 V, 4.099936 GHz, 9.1950 GHz/V |
| loop_steps, loop_iterations | 45,161, 177,720 | 39,178, 158,139 (-11%) |
| loop deck's analysis time, the bench's user CPU | 1707 s, 1988 s | 1434 s, 1749 s (-12%) |
| compare at ff: step_error_pct, step_max_err_ps (limit 20%) | 18.014%, 4.94 ps | 16.730%, 4.42 ps |

The comparison at 3 ps is the compare bench by hand (`KC_RUNDIR=... bash benches/compare/run.sh ff`, c3base: its
step-subset fit, and a transistor run identical to r3base's, loop.txt byte for byte): 18.01%, as in CI. At 3.5 ps
the compare bench itself was not run: its steps 3 and 4 (kcsim's series and `kcmeas step`, the same commands)
were run by hand on r35's folder against c3base's model series (the fit does not depend on the loop's step);
the same commands on r3base's folder give c3base's 18.01383741% exactly.
3.5 ps ran once, cleanly (no rerun in aborts.txt), and moved spe_mean by -0.32 ps and phase_final by -0.21 ps.
The loop deck of r3base (start made at 3 ps) rerun whole at 3.5 ps also ran to its end without a stop (159,075
iterations against 178,228), but its figures are no check of the step: the ring at 3.5 ps runs about 290 ppm
slower than at 3 ps (pre_a: 3.836693 against 3.837797 GHz), so a start made at 3 ps is a frequency step for the
loop at 3.5 ps (spe_mean 5.92 ps, drift -4.69 ps): preset, twin and loop must share their step.
One clean run is not evidence that it keeps running: 4 ps, which also ran b and w73 and every preset run of r4,
stopped in the loop; and a preset run started from state that stops fails the bench (it has no smaller-step
rerun). So 3.5 ps was not adopted.

*Fix.* None: ff stays at 3 ps (benches/loop/deck.sh unchanged). Not run here: the comparison bench as a whole at
ff at any step other than 3 ps, the model bench, tt and ss, and any ngspice built with a rejected step
restoring the OSDI devices' last accepted solution (which, if the reading above is right, is where a real fix lies).
