# Loop bench: the figure `cycles` printed twice

Block: benches/loop/run.sh (benches loop and loop_sq). Seen 2026-12-22, in make wire2x on the 20 nm circuits.

Seen. `kcmeas margins` (make wire2x's tables) refused the loop bench's figures: "figure 'cycles' given twice".
The bench prints `cycles = 43` among the phase measurement's figures (the cycles it read) and `cycles = 40` later
(the run's cycles from R3, benches/loop/run.sh). The sign-off command takes a figure as printed and kept the last;
no row reads it, so CI passed, and the datasheet shows 40.

Cause. Two figures of one name from two sources, since the issue "Sign-off as the specification writes it" (the
bench's own print of the run's cycles); make wire2x, the only reader that refuses a repeated name, had not run
since the issue "Analog margins".

Fix (the issue "A low-spur configuration"): the bench's own line is now `run_cycles` (the run's cycles from R3);
`cycles` is kcmeas loop's alone (the cycles it read). No row reads either. For make wire2x of 2026-12-22, before the
fix, the first `cycles` line of each loop run's figures file was removed by hand before the tables were written
(docs/wire2x.md).
