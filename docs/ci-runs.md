# CI runs of kiloclock-fracn

The history of CI's runs (`bash .ci/run` on a clean clone), under a heading for each issue, newest last. The
paragraphs were README.md's "Release check" as it stood at commit c09a182, moved here with every figure unchanged
and split under headings (the issue "A sign-off that fits its time" moved them; README.md keeps the two commands,
what they take and what they print); the paragraph on the build and the tests comes from README.md's "Use" and
.ci/run's comment. A figure here is that run's, on that commit's design: later runs are added below, not written
over these. Where the README's results table takes a figure from one of these runs, it names the run.

"Wall" and "core-minutes" are the two lines .ci/run prints last (its wall time, and the user + system CPU time
of its children).

## The issue "The segmented tone-free quantizer as a second modulator mode"

CI's runs of this issue: `bash .ci/run` on a clean clone, env -i with PATH only, HOME empty, shared/ beside it
read-only, this 8-core machine.

### First stop

Of 1f3ead5: `make test` 1553 passed, 0 failed; `SIGNOFF FAIL` (spec 17 of 24 in 3772 s, faults 5 of 6 in 1339 s),
every failure from one cause, the model bench at ss stopping in its spur set (word 16.998 locked 0.2 mV below the
ring's table; fixed in efeaffb, docs/failures/spur-set-lock-below-table.md); wall 5676 s (94.6 min), 465.54
core-minutes. The landing run of 05b1a16 (by the project's landing, not by hand): passed, 5255 s (87.6 min).

CPU by bench in the run of 1f3ead5 (user + system of the bench and its children, from each bench's
bench_cpu.txt, which .ci/run lists; tt / ss / ff, s): loop 2622 / 2488 / 3528 (its own fit, the preset, 40
cycles, the model's step), loop_sq 3235 at tt (its own fit, the preset and its twin over R0..R10, 40 cycles from
R11), model 1510 / - / 1710 (its own fit 586 / - / 776 s; kcsim 923 / - / 933 s: the noise runs and the start-up
grids in both modes, the spur set's 128 open-loop records, the offset drift and ring-noise margin runs; at ss it
stopped), oscillator 111 / 107 / 126, pump 173 / 162 / 186, duty 120 / 122 / 120, the flow 60.9 core-minutes; the
faults' runs: the comparator fault's model benches 1443 / - / 1644, the pump fault's pump benches 153 / 156 /
161, the layout fault's oscillator benches 101 / 100 / 120, the three logic faults' rebuilds and logic benches
(not listed by bench). The wall time is the loop benches (loop_sq and loop at ff), then the faults.

### Second stop

Its second stop cut the wall time (signoff/pending ci-wall-time: the parallel build and tests, the loop benches'
step-subset fit, loop_sq's short twin, the flow on 4 threads, a slot for every run and the benches' nice levels).

The build and the tests on this 8-core machine, measured on clean clones with two other workers' runs on it
(load 4 to 10; .ci/run's comment and scripts/run-tests.sh name the runs c1 to c7, s1, nb2; commit dc56a06, at
7220f0e): `make -j8 build` 31.9 to 57.6 s wall in ten runs (156 to 213 s user), against 133 s serial unloaded;
`make test` 48.4 to 95.2 s in seven runs (median 61.2), against 340 s one suite at a time at the same load and
247 s serial unloaded; every run 0 failed, 1592 passed.

CI's run of 1ca1315 (stopped in its faults group): `make test` 1605 passed, 0 failed, build and tests 2.3
minutes; spec group 3501 s, 11 of 24 items passed and the rest without a value, since the osc, duty, pump and
model benches, at nice 19 beside the loops and the flow, were stopped by time-outs set for free cores (raised in
287ec20; docs/failures/ci-loops-start-late.md); the loops at every corner and loop_sq locked with the figures of
CI's run of 1f3ead5 to the digit (spe_loop 4.71 / 1.75 / 3.68 ps, model_agreement 3.44 / 1.82 / 19.28%, loop_sq
spe 2.75 ps), and the flow gave the same layout and figures (slack slow +0.01736, fast +0.02807 ns, 0
violations, power_logic 1.003 mW) in 30.8 minutes.

CI's run of 287ec20: `make test` 1605 passed, 0 failed; `OPEN spec 23 of 24 items passed, 3227 s` (frac_spur_sq
alone, in signoff/pending; every other row with the figures of the first stop's runs to the digit); `PASS goals
2 of 2`; `PASS faults 6 of 6 items passed, 904 s`; `SIGNOFF OPEN`; wall 4266 s (71.1 min), 505.76 core-minutes,
over the 60-minute budget (signoff/pending ci-wall-time). docs/datasheet.md was then still the page of CI's run of
f338cd8.

## The issue "A sign-off that fits its time"

### CI's run of 698140d

`bash .ci/run` on a clean clone of 698140d (env -i with PATH only, HOME an empty folder, CI=true, no standard input,
shared/ beside it read-only, this 8-core machine, nothing else running; 2026-12-21 21:44 to 22:10 UTC): `make test`
1762 passed, 0 failed; `PASS lock 2 of 2`; `OPEN spec 23 of 26 items passed, 1232 s` (frac_spur_sq, out_gate_pulse
and out_gate_quiet, all three in signoff/pending: the first not met, the gate's not built); `PASS goals 2 of 2`
(static_phase_error_ps 10.974, power_total_mw 3.2724); `PASS faults 6 of 6 items passed, 236 s`; `SIGNOFF OPEN`;
**wall 1518 s (25.3 min), 182.28 core-minutes**, within the issue's budget of 50 minutes and 300 core-minutes (aim
30 minutes). The committed docs/datasheet.md was regenerated from this run's bench outputs (scripts/datasheet.sh;
CI had printed that it differed by 235 lines).

CPU by bench (user + system of the bench and its children, s, from each bench's bench_cpu.txt; tt / ss / ff): loop
1016 / 953 / 1349 (its own fit, the preset runs, the twin, 40 cycles, the model's step), loop_sq 1124 at tt, model
289 / 293 / 371 (its own fit and kcsim, without the spur set since this issue), spurs 445 / 444 / 524 (its own fit,
the spur subset, and the sign-off's set), pump 72 / 67 / 79, osc 46 / 44 / 51, duty 50 / 50 / 51, the flow 26.51
core-minutes; the faults' runs: the comparator fault's model benches 341 / 342 / 448, the pump fault's pump benches
78 / 74 / 88, the layout fault's oscillator benches 54 / 52 / 58, the three logic faults' build (build/kcsim alone
since this issue) and logic benches (not listed by bench). The critical path is the spec group (1232 s): its
longest chain is the loop bench at ff, whose transient of 71,217 steps (tmax 3 ps) is the bench's largest part
(alone on a quiet machine, a run of `make loop CORNER=ff` here the same afternoon: fit 189 s, five preset runs 111
s, twin 67 s, transient 982 s; docs/loop.md); then the faults group (236 s).

What changed against the runs above: the spur set left the model bench for a bench of its own, spurs, with a
cheaper set that finds the full set's worst (docs/spurs.md "The sign-off's set"); the comparator fault's three
model benches no longer run it (341 to 448 s against 1308 to 1468 s in the review's run); the loop bench saves only
what its decks write (its largest resident set 652 -> 151 MB at tt); the logic faults remake build/kcsim alone on 4
jobs. Much of the drop is the host, not the work: the benches that did not change ran in about 0.55 of the CPU the
review's run of c09a182 gave them (osc 46 / 44 / 51 s against 83 / 77 / 91, duty 50 against 89 to 91, pump 70 / 65 /
78 against 133 / 122 / 147, the flow 26.5 against 51 core-minutes); on a host as slow as that one, the same work would
take about 1.8 times the CPU, near 330 core-minutes, and about 45 minutes of wall time. Not run: a CI of this
commit on 2 cores; there .ci/run takes the small plan (scripts/ci-plan.sh), whose decision alone was run with
`taskset -c 0,1 env KC_CI_PLAN_ONLY=1 bash .ci/run` (it printed the plan: 17 benches by signoff sim, the loop at
ss and ff, loop_sq, the flow, the goals and the faults left out, no verdict), and whose bench runner is tested
with a stand-in signoff (tests/ci/test_ci_small.sh).

### CI's run of 0e0725d

The final commit of the issue's code, the same benches as 698140d with the README, the pending list, the datasheet
and the lock-transient plot renewed (`bash .ci/run` as above, 2026-12-21 22:12 to 22:36 UTC): `make test` 1762
passed, 0 failed; `PASS lock 2 of 2`; `OPEN spec 23 of 26 items passed, 1149 s` (the same three items, in
signoff/pending); `PASS goals 2 of 2`; `PASS faults 6 of 6 items passed, 214 s`; `SIGNOFF OPEN`; **wall 1411 s (23.5
min), 170.39 core-minutes**. The datasheet it generated (every figure of every sign-off bench) differed from the one
generated from 698140d's run in one line alone, the flow's activity_wall_s (8.5 against 8.4 s, a wall time), so every
row's figure is 698140d's; docs/datasheet.md is now this run's. CPU by bench (s; tt / ss / ff): loop 954 / 897 / 1265,
loop_sq 1033, model 278 / 278 / 352, spurs 423 / 422 / 494, pump 69 / 64 / 76, osc 44 / 42 / 48, duty 48 / 47 / 48,
the flow 25.75 core-minutes; the comparator fault's model benches 299 / 300 / 387, the pump fault's pump benches
68 / 64 / 77, the layout fault's oscillator benches 46 / 44 / 50.

### CI's run of ac94db7

The last commit with a change outside the documentation (an RTL comment, the ID register's version; and the pending
row gate-length-20n), `bash .ci/run` as above, 2026-12-21 22:37 to 23:03 UTC: `make test` 1762 passed, 0 failed;
`PASS lock 2 of 2`; `OPEN spec 23 of 26 items passed, 1290 s` (the same three items, in signoff/pending); `PASS goals
2 of 2`; `PASS faults 6 of 6 items passed, 208 s`; `SIGNOFF OPEN`; **wall 1553 s (25.9 min), 188.21 core-minutes**.
Its datasheet differed from 0e0725d's in the one line activity_wall_s again (11.1 against 8.5 s); docs/datasheet.md
is now this run's.

### CI's run of 53401e2

After a last read of the change: kc_gaincal's bias vote ends at `n > lim(oslen_lg - 1)` (the module's own helper)
where it had an inline 17-bit shift, the same condition at every oslen_lg; benches/spurs/run.sh without a one-use
wrapper; .ci/run's and scripts/ci-plan.sh's reason texts. `bash .ci/run` as above, 2026-12-21 23:09 to 23:35 UTC:
`make test` 1762 passed, 0 failed; `PASS lock 2 of 2`; `OPEN spec 23 of 26 items passed, 1268 s` (the same three
items, in signoff/pending); `PASS goals 2 of 2` (static_phase_error_ps 10.974, power_total_mw 3.26); `PASS faults 6
of 6 items passed, 250 s`; `SIGNOFF OPEN`; **wall 1575 s (26.2 min), 190.27 core-minutes**. The same logic gave
another synthesis and layout (11,210 cells against 11,240), so the flow's figures moved: slack_slow +0.01579 ns
(+0.01687 before), slack_fast +0.02796 (+0.02784), power_logic 1.00621 mW (1.01857), violations 0; every other figure
of the datasheet as ac94db7's but activity_wall_s. docs/datasheet.md is now this run's.

## The issue "Every transistor on the kit's one 20 nm gate"

CI's runs of this issue: `bash .ci/run` on a clean clone, env -i with PATH only, HOME empty, shared/ beside it
read-only, this 8-core machine, 2026-12-22.

### Run of 90e2ab1 (the merged 20 nm circuits)

`make test` 1895 passed, 0 failed; `SIGNOFF FAIL`: spec 19 of 26 in 1848 s (the loop at tt stopped with "timestep
too small" at a largest step of 4.8 ps, at 120 ns under KLU and at 36 ns with the sparse solver, so spe_loop,
lock_typical, lock_corners and model_agreement had no tt figure; docs/failures/loop-tt-timestep-20n.md), goals 1 of
2 (spe_loop unmeasured), faults 5 of 6 in 533 s (circuit_cmp_inputs_swapped: the model fit's comparator bench stops
at tt and ff, signoff/pending); wall 2435 s (40.6 min), 218.72 core-minutes.

### Run of ca242a2 (the loop at tt at 4 ps)

`make test` 1895 passed, 0 failed; lock 2 of 2; spec OPEN, 23 of 26 in 1912 s (frac_spur_sq, out_gate_pulse,
out_gate_quiet, all in signoff/pending); goals 2 of 2 (static_phase_error_ps 9.905 ps, power_total_mw 3.3047 mW);
faults OPEN, 5 of 6 in 457 s (circuit_cmp_inputs_swapped in signoff/pending); `SIGNOFF OPEN`. **Wall 2428 s (40.5
min), 252.03 core-minutes** (the budget 50 minutes and 300 core-minutes; the aim of 30 minutes missed by 10.5).

CPU by bench (user + system of the bench and its children, s; tt / ss / ff): loop 1499 / 1223 / 1727 (before
this issue, CI's run of 698140d: 1016 / 953 / 1349), loop_sq 1782 at tt (1124), model 435 / 375 / 472, spurs 631 /
571 / 714, pump 120 / 113 / 106, osc 61 / 59 / 69, duty 63 / 63 / 67, the flow 33.0 core-minutes. The loop decks:
703 transistors (683 before), transient time points 54,805 / 46,132 / 72,800 at tt / ss / ff (the tt loop at 4 ps
since this issue; 71,217 at ff before). At tt both loops' KLU runs stopped early with "timestep too small" (loop at
12.2 ns, 137 s of analysis; loop_sq at 31.8 ns, 212 s) and the bench's sparse rerun ran each to its end: that
KLU attempt is the part of tt's rise that is not the smaller step. The spec group's 1912 s against 1268 s before is
the two tt loops (the critical path now loop_sq at tt: its KLU attempt, then 64,605 time points at 4 ps).

## The issue "A low-spur configuration"

CI's runs of this issue: `bash .ci/run` on a clean clone, env -i with PATH only, HOME empty, shared/ beside it
read-only, this 8-core machine, 2026-12-22.

### Run of aa17e04 (the merged configuration), stopped by hand

`make test` 2134 passed, 0 failed; lock 2 of 2; the spec group's benches all ended but the loop at ff, which stopped
with "timestep too small" at 158.2 ns at 3 ps under KLU (1120 s of transient) and then with the sparse solver (1002
s), and was in its 2 ps rerun when the run was stopped by hand at 43 minutes, so that the deck's fix (the sparse
solver and 2 ps at ff from the start, docs/failures/loop-ff-3ps-ls-circuits.md) could be run instead. No verdict; its
figures are not used. Of what it had printed: loop_sq at tt locked 1; lock_time_sq_us 12.26 / 12.26 / 10.15 us;
frac_spur_sq_dbc -56.28 / -55.40 / -57.61 dBc; the logic bench failures 0.

### Run of 107f67e

`make test` 2134 passed, 0 failed; lock 2 of 2; **spec FAIL**, 21 of 26 in 1483 s: model_agreement 24.49% at tt
(the loop's twin reran at 2 ps and the loop ran at 4 ps: R3's step 32.8 ps instead of 20; fixed in cbd56ba,
docs/failures/loop-twin-step-mismatch.md), slack_slow -0.096 ns and slack_fast -0.060 ns (the hold check of
u_divmon.ph_r, the ls phase window's asynchronous sample of ref, the only violation; its false path added in
cbd56ba), out_gate_pulse and out_gate_quiet (not built, signoff/pending); goals 2 of 2; faults OPEN, 6 of 7 in 299 s
(the new logic_ls_capture_edge caught by the logic bench; circuit_cmp_inputs_swapped as before, signoff/pending);
`SIGNOFF FAIL`. Wall 1829 s (30.5 min), 207.20 core-minutes. The figures it printed for the configuration (model on
each corner's own fit): frac_spur_sq_dbc -56.28 / -55.40 / -57.61 dBc, frac_spur_lin_dbc -49.10 / -51.56 / -47.59,
frac_spur_dbc -30.65 / -30.86 / -29.24; lock_time_sq_us 12.26 / 12.26 / 10.15 us; jitter_sq_ps 2.414 / 2.447 /
2.534 (plain 1.696 / 1.767 / 1.559); jitter_lin_ps 1.683 / 1.799 / 1.655 (the MASH plain 1.303 / 1.452 / 1.177);
ref_spur_sq_dbc -25.70 / -28.64 / -22.12 (plain -58.41 / -63.17 / -56.36), ref_spur_lin_dbc -36.49 / -39.90 / -32.93
(plain -64.70 / -69.64 / -62.77); pe0_ps_sq 932.6 / 912.0 / 943.9 ps, pe0_ps_lin 448.8 / 427.9 / 460.4 ps.

### Run of cbd56ba

`make test` 2134 passed, 0 failed; lock 2 of 2; **spec FAIL**, 21 of 26 in 1792 s: lock_typical, lock_corners and
model_agreement at tt (the loop at tt ran at 2 ps after its twin's rerun at 2 ps, on presets at 4 ps: not locked,
fdiv_err_ppm 131, step_error_pct 90.0%; docs/failures/loop-twin-step-mismatch.md, fixed in 2a2245c), out_gate_pulse
and out_gate_quiet (not built); the flow's slack met (slow +0.0263 ns, fast +0.0289 ns, with ph_r's false path);
goals 2 of 2; faults OPEN, 6 of 7 in 367 s; `SIGNOFF FAIL`. Wall 2208 s (36.8 min), 239.04 core-minutes. loop_sq at
tt locked 1 (drift 4.88 ps), the loop at ss and ff locked (step_error_pct 2.19 / 7.35%).

### Run of 2a2245c (the twin on KLU first, the loop's deck sparse)

`make test` 2134 passed, 0 failed; lock 2 of 2; spec OPEN, 24 of 26 in 1430 s (out_gate_pulse and out_gate_quiet,
not built, in signoff/pending); goals 2 of 2 (static_phase_error_ps 7.055 / 6.388 / 6.948 ps, power_total_mw 3.337
mW); faults OPEN, 6 of 7 in 297 s (the new logic_ls_capture_edge caught; circuit_cmp_inputs_swapped in
signoff/pending as before); `SIGNOFF OPEN`. **Wall 1775 s (29.6 min), 204.44 core-minutes**: the aim of 30 minutes
met (40.5 min and 252.03 core-minutes in CI's run of ca242a2; the loop's decks on the sparse solver from the start
and no transient run twice at tt). The loops: tt / ss / ff locked, spe_mean_ps 1.94 / 0.10 / 1.90, step_error_pct
2.18 / 1.91 / 7.20%; loop_sq at tt locked (drift 4.55 ps, the DAC's trim preset 13); frac_spur_sq_dbc -56.28 /
-55.40 / -57.61 dBc (met), frac_spur_lin_dbc -49.10 / -51.56 / -47.59, frac_spur_dbc -30.65 / -30.86 / -29.24;
lock_time_sq_us 12.26 / 12.26 / 10.15 us; jitter_sq_ps 2.414 / 2.447 / 2.534 ps; the flow's slack +0.0263 / +0.0289
ns, power_logic 1.038 mW. docs/datasheet.md is this run's.

## The issue "A clock an SoC can plug in"

Each `bash .ci/run` on a clean clone (env -i with PATH only, an empty HOME, CI=true, shared/ beside it read-only,
this 8-core machine, 2026-12-22).

### Run of b9e673d (the merged output gate, output enable, clock gates, behavioural model)

`make test` 2336 passed, 0 failed; lock 2 of 2; **spec FAIL**, 25 of 26 in 1975 s: model_agreement 96.74% at tt
(the plain loop's deck at tt stopped with "timestep too small" at 8.35 ns at 4 ps, with kc_buf's output gate in
it, and its rerun at 2 ps started from presets and a twin at 4 ps: spe_mean_ps 9.82, fdiv_err_ppm 120, locked 1;
docs/failures/loop-tt-4ps-gate.md, fixed in fb24692). **out_gate_pulse and out_gate_quiet met at every corner**
(min_pulse_pct 49.79 / 49.82 / 49.47%, edges_while_off 0 / 0 / 0 at tt / ss / ff); goals 2 of 2
(static_phase_error_ps 16.11 at tt, from that loop's offset; power_total_mw 3.385); faults OPEN, 7 of 8 in 457 s
(the new circuit_gate_sync_bypassed caught by out_gate_pulse at every corner, min_pulse_pct 11.61 / 12.59 / 10.30%;
circuit_cmp_inputs_swapped in signoff/pending as before); `SIGNOFF FAIL`. **Wall 2484 s (41.4 min), 276.27
core-minutes**, against 29.6 min and 204.44 in CI's run of 2a2245c: the loops' decks with the gate's 75 transistors
(bench CPU loop tt 1833 s with its lost 4 ps run, ss 1184, ff 1971, loop_sq 1481 s, against 1071 / 949 / 1570 /
1193 s), the gate bench (470 s over three corners) and its fault (450 s), the flow in two modes (33.7 CPU-minutes).
The flow: slack slow +0.0312 ns, fast +0.0270 ns, power_logic 1.078 mW (the quantizer's mode; the MASH mode 0.565
mW). loop_sq at tt locked; ss and ff loops locked (step_error_pct 2.68 / 6.75%).

### Run of fb24692 (the plain loop at tt at 2 ps from the start)

`make test` 2336 passed, 0 failed; lock 2 of 2; **spec PASS, 26 of 26 in 1856 s** (out_gate_pulse 49.79 / 49.82 /
49.47%, out_gate_quiet 0 / 0 / 0 at tt / ss / ff; at 3.2 GHz min_pulse_pct_3g2 49.62 / 49.90 / 49.20%); goals 2 of 2
(static_phase_error_ps 8.73, the worst corner of each row: spe_loop 2.45 at tt + spe_pump 6.29 at ss; power_total_mw
3.385); faults OPEN, 7 of 8 in 438 s (circuit_gate_sync_bypassed caught by out_gate_pulse; circuit_cmp_inputs_swapped
in signoff/pending as before); `SIGNOFF OPEN`, exit 0. **Wall 2343 s (39.0 min), 259.04 core-minutes**: inside the
50 minutes and 300 core-minutes, not the aim of 30 minutes (the causes under the run of b9e673d; the loop at tt
1662 s of bench CPU against 1833 s with its lost 4 ps run; ss 1073, ff 1855, loop_sq 1361 s). The loops: tt / ss / ff locked, spe_mean_ps 2.45 / 0.12 / 1.72,
drift -0.26 / -0.22 / -0.37 ps, step_error_pct 3.33 / 2.68 / 6.75%; loop_sq at tt locked (pe 941.3 ps, drift 4.58
ps); the flow's slack +0.0312 / +0.0270 ns, power_logic 1.078 mW (the quantizer's mode; the MASH mode 0.565 mW);
frac_spur_sq_dbc -56.28 / -55.38 / -57.61 dBc (met). docs/datasheet.md and README's results table are this run's.

### Run of 16f3286 (the output enable as one module, kc_oe, shared with the behavioural model)

`make test` 2336 passed, 0 failed; lock 2 of 2; **spec PASS, 26 of 26 in 1805 s**; goals 2 of 2 (static_phase_error_ps
8.73, power_total_mw 3.370); faults OPEN, 7 of 8 in 454 s (as in fb24692's); `SIGNOFF OPEN`, exit 0. **Wall 2307 s (38.5
min), 261.87 core-minutes.** Every analog figure as in fb24692's run (the loops' spe_mean_ps, step_error_pct, the gate's
min_pulse_pct the same to the digit); the flow's layout moved with the logic's hierarchy: slack slow +0.0327 ns, fast
+0.0284 ns, power_logic 1.062 mW (the quantizer's mode; the MASH mode 0.550 mW), flow CPU 32.6 minutes. Bench CPU: loop
tt 1653 s, ss 1087, ff 1837, loop_sq 1372 s; the critical path is the loop at ff (its fit, presets, twin and a 2 ps
transient). docs/datasheet.md and README's results table are this run's.

## The issue "The ring can latch stopped after a fast supply ramp"

Each `bash .ci/run` on a clean clone (env -i with PATH only, an empty HOME, CI=true, shared/ beside it read-only,
this 8-core machine, 2026-12-23).

### Run of b31b202 (the power-up bench, its row powerup_start)

`make test` 2437 passed, 0 failed; lock 2 of 2; **spec PASS, 27 of 27 in 1896 s** (powerup_start met: stopped_runs
0 / 0 / 0 at tt / ss / ff, listed_misses 1 / 2 / 2 at 0.1 ns); goals 2 of 2 (static_phase_error_ps 8.73,
power_total_mw 3.370); faults OPEN, 7 of 8 in 459 s (circuit_cmp_inputs_swapped as before); `SIGNOFF OPEN`, exit 0.
**Wall 2417 s (40.3 min), 296.82 core-minutes**: inside the limits, but 3 core-minutes short of the 300. The power-up
bench, runs of RAMP + 5 ns, took 254 / 457 / 489 s of ngspice CPU at tt / ss / ff, and the loops more than in
CI's run of 16f3286 under the heavier load (loop tt 1762, ss 1179, ff 1978, loop_sq 1457 s of bench CPU against
1653 / 1087 / 1837 / 1372). Mended in 069c2da: runs of RAMP + 2.5 ns, read over their last 1.5 ns.

### Run of 069c2da (the power-up bench's shorter runs)

`make test` 2439 passed, 0 failed; lock 2 of 2; **spec PASS, 27 of 27 in 1752 s**: powerup_start stopped_runs 0 / 0 / 0
(runs 5 / 10 / 10; start_ns_max 3.3325 / 3.8504 / 3.3352 ns, the same as in b31b202's run; freq_end_min_ghz 3.397 /
2.646 / 3.780; out_edges 0), listed_misses 1 of 2 / 2 of 4 / 2 of 4 at 0.1 ns (every 125 C draw and tt's nominal
latched; every -40 C draw started); goals 2 of 2 (static_phase_error_ps 8.73, power_total_mw 3.370); faults OPEN, 7
of 8 in 494 s (as before); `SIGNOFF OPEN`, exit 0. **Wall 2308 s (38.5 min), 271.14 core-minutes** (16f3286's 2307
s and 261.87): the power-up bench 152 / 292 / 306 s of ngspice CPU. Every other figure as in 16f3286's run: the
loops tt / ss / ff locked, spe_mean_ps 2.45 / 0.12 / 1.72, step_error_pct 3.33 / 2.68 / 6.75%; loop_sq at tt locked
(drift 4.58 ps); the flow's slack +0.0327 / +0.0284 ns, power_logic 1.062 mW (the MASH mode 0.550 mW). Bench CPU:
loop tt 1632 s, ss 1089, ff 1807, loop_sq 1291 s; spurs 698 / 594 / 835 s; model 472 / 402 / 524 s; the critical
path is the loop at ff. docs/datasheet.md and README's results table are this run's.

### Run of 2b592ef (each seed's draws made once; the same netlists)

`make test` 2439 passed, 0 failed; lock 2 of 2; **spec PASS, 27 of 27 in 1894 s**, every figure as in 069c2da's run
(powerup_start stopped_runs 0 / 0 / 0, start_ns_max 3.3325 / 3.8504 / 3.3352 ns, listed_misses 1 / 2 / 2; the loops'
spe_mean_ps 2.45 / 0.12 / 1.72, step_error_pct 3.33 / 2.68 / 6.75%; the flow's slack +0.0327 / +0.0284 ns, power_logic
1.062 mW); goals 2 of 2; faults OPEN, 7 of 8 in 487 s (as before); `SIGNOFF OPEN`, exit 0. **Wall 2453 s (40.9 min),
292.56 core-minutes**, against 271.14 for the same work in 069c2da's run: every bench took about 8% more CPU (loop tt
1791 s against 1632, ff 1961 against 1807, spurs ff 915 against 835, the power-up bench 172 / 311 / 329 s against
152 / 292 / 306 s), the host slower in this run. So the same tree has read 271 to 293 core-minutes in two runs an
hour apart: inside the 300, with 7 to 29 core-minutes to spare. docs/datasheet.md is this run's (it differs from
069c2da's in the flow's activity wall times alone).
