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
