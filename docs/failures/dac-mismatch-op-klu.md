# benches/dac/mismatch.sh: one seed's operating point failed under KLU

Seen: benches/dac/mismatch.sh tt (mismatch on kc_dac alone, a scratch netlist outside the tree and
a development run, neither kept, 2026-12-19): seed 30 stopped with "Transient op failed, timestep too small" after gmin
and source stepping; the other 29 converged.

Cause: not isolated; the deck holds the DAC at full scale with en high, where the dump follower saturates
and the dumped array's cascodes leave saturation (kc_dac's header), a hard operating point.

Fix: the bench reruns a failed operating point once with the sparse solver and noopiter (the project's
runners do the same for KLU failures) and names the rerun on stderr; seed 30 then converged (g = 0.9867).
A failure of both is still fatal.
