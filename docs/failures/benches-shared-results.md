# Benches shared results and kept a memo: the sign-off's figures were not each bench's own

**Seen (the design review of c73553e):** under the sign-off command the loop and comparison benches took one
transistor run a corner between them (benches/share.sh, whichever came first made it, the other waited), the
model and comparison benches one fit a corner, and a memo handed each planted fault's run of the model bench the
main run's ngspice decks of the fit that its patch left alone (34 of 37 at each corner for the comparator fault).
Every figure was still a simulation's, but not always the bench's own: a fault's model bench printed figures
made from decks it had not run, and the comparison bench's transistor series was another bench's run.

**Cause:** CI's CPU budget of the time (150 core-minutes, docs/failures/ci-cpu-with-the-flow.md), met by making
work once; the specification's notes rule it out ("Benches share no results; write no cache. One script, a
command bench with every block in cell, measures the blocks ... and runs the model; as a second bench it goes
on to the corner's whole transistor deck and the comparison").

**Fix (the issue "Sign-off as the specification writes it"):** benches/share.sh, its tests and the comparison
bench removed. Bench model measures every block (benches/model/fit.sh) and runs kcsim; bench loop, the second
bench of the same script, measures the blocks itself in its own folder, takes the band from kcsim's band search
on that fit, runs the corner's whole transistor deck from the clean 20 ps step and kcsim on the same step, and
prints the lock figures, the power lines and step_error_pct. Every planted fault's run simulates afresh. The
flow bench's lock went too: all its rows name tt, so the command runs it once. The 150 core-minute budget is
replaced by the issue's 60 minutes of wall time on 8 cores; what the change cost in CPU is in docs/loop.md, "CI's
CPU when no bench shares".
