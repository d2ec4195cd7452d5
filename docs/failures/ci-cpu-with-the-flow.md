# CI over its CPU and wall budget once the logic's flow runs in it

**Seen:** CI's run of 7a788d0 (clean clone, nothing else running, 8 cores) ended SIGNOFF PASS in 4883 s
(81.4 min) and 328.63 core-minutes, against the brief's 45 minutes and 150 core-minutes. The run of a745aae
(the same analog benches, no flow) had taken 29.1 min and 140.01 core-minutes.

**Cause:** two, both measured. (1) The flow bench: 33.6 core-minutes and 29.8 minutes in that run, 24 to 29
core-minutes on a quieter machine; detailed routing is 80% of it, its first two iterations each routing all
of about 5,400 nets (flow-detailed-route-cpu.md). (2) The host's speed: every bench took about 1.8 times the
CPU of the same bench on the same design in the previous issue's runs (model bench at tt 594 s against
324 s; docs/loop.md, "CI's CPU with the flow"); a CI run of 6baf5f7 the same day without the flow took
278.16 core-minutes against 140.01.

**Tried:** the flow's levers that leave its constraints and the router's iterations alone (pin access once,
padding, a corner-matched divo period for the flow's repairs, no metrics reports: 34.9 -> 24 to 29
core-minutes); one thread for detailed routing (23.1 CPU-minutes against 22.3 at two threads: no gain); 25%
utilisation at density 0.35 (its first routing iteration took longer, stopped); the three runs of the
no-corner bench reduced to one flow (flow/run.sh's lock; the sign-off command runs the bench once for each of
power_logic's corners); the fit's DAC deck at ff written as its final retry from the start (about 8
core-minutes a CI run, the same figures).

**Open:** at a745aae's host speed CI would still be about 165 core-minutes. What is left needs a figure to
move (the loop and compare benches' cycles, the model fit's ring table) or a smaller logic (506 flops, 4,054
cells from synthesis); neither was done here. Listed in signoff/pending (ci-cpu-budget).

**Attempts, as recorded.** (1) The issue's first session: the flow's levers that leave its constraints alone,
one flow a sign-off run, the fit's DAC deck at ff (above): 328.63 -> 321.50 core-minutes (the same host).
(2) The next day, on the work itself: the loop and compare benches share one transistor run a corner and the
model and compare benches one fit (benches/share.sh), and the oscillator, pump, duty benches and the model's
fit run fewer time points for the same figures (docs/loop.md, "CI's CPU: work made once a corner, and cheaper
block benches"). CI's run of 55e4f9e: **168.67 core-minutes and 42.4 min** (wall within 45), SIGNOFF PASS.
(3) The flow's detailed routing (flow/README.md; failure notes flow-drt-drc-ripup-schedule,
flow-tie-single-net, flow-density-both-ways): a router schedule without the second full reroute, one tie
cell, 45% and 50% utilisation, M5 as the top layer, ABC's area script: none cheaper (24 to 29 core-minutes
stays). Also measured: 4.8 ps at ff for the loop stops in the first preset run (failure note "Loop bench: a 4
ps largest step stops the loop at ff").

A second run, of the final code 3d06ddf (one function more in benches/share.sh, the same figures), on a
slower host an hour later with nothing else running: 199.19 core-minutes and 49.2 min (over 45 as well).

**Still open.** 168.67 and 199.19 against 150. The host's load sets much of it: the same preset deck took 98 s of CPU in
the run of 2ed1543, 66 s in the run of 55e4f9e, 30 s alone on the machine, and eight copies side by side
38 to 44 s each against 29 to 34 s for four (eight busy cores cost about a third more CPU a run than four).
What is left is the work itself: the loop bench's three whole-loop transistor runs (about 72 core-minutes in
that run; 30 cycles from the step, 3 ps at ff), the flow (29), and the model's fit at three corners twice, for
its rows and for the planted comparator fault (41). The next levers each move a design or a sign-off figure: a
smaller logic (506 flops) for the flow; a shorter lock window for the loop (the README's lock criterion holds
over 20 cycles); fewer concurrent jobs in CI (less CPU, more wall time: not measured whole).

**A fourth attempt (the issue's third session).** The planted comparator fault's rerun of the model bench at
three corners (18.1 core-minutes in the run of 55e4f9e) now takes from the memo of benches/share.sh every deck
of the fit whose key equals the spec group's (all but the comparator's three): 6.4 core-minutes in CI's run of
6fab7d5, the fault still caught. Tried beside it and dropped: a larger largest step for the loop at ff
(4.8 and 4 ps stop in the preset runs or the loop; 3.5 ps ran once, 12% less CPU for that bench, not
adopted on one run: failure note "Loop bench: a 4 ps largest step stops the loop at ff", the addendum of
branch ff48). CI's run of 6fab7d5: SIGNOFF PASS, **40.2 min and 158.14 core-minutes**: the wall within 45,
the CPU still over 150. What is left is as above, less the fault's fit: the loop bench's transistor runs
(73), the flow (28.5), the model's fits (23), the faults' other runs (about 11), the block benches (12),
build and tests (5). Each further lever moves a design or a sign-off figure (a smaller logic; a shorter lock
window; a larger step at ff on more evidence than one run).

CI's run of the final code 1810f06 an hour later (the same benches): SIGNOFF PASS in **37.1 min and 145.71
core-minutes, within both budgets** by 4.3 core-minutes, on a faster host (the loop transients 895 / 831 /
1325 s against 1069 / 946 / 1475 s). The budget is met in that run and missed in the one before it with the
same work: the margin is smaller than the host's swing, so the row stays in signoff/pending.


**Later (the issue "Sign-off as the specification writes it"):** benches/share.sh and the memo were removed (the
specification's notes: benches share no results and write no cache), and the 150 core-minute budget with them;
CI is held to 60 minutes of wall time on 8 cores (docs/failures/benches-shared-results.md).
