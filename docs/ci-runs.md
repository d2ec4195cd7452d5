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
