# The preset runs' operating point failed at some control voltages (not at 2 ps as such)

**Seen:** with the loop bench's largest time step raised from 1 ps to 2 ps (`.tran 1p T 0 2p`, which takes
about 1.8 times fewer iterations), the preset's secant search at tt stopped in its third run (vc = 0.351219 V):
"Dynamic gmin stepping failed", "True gmin stepping failed", "source stepping failed", "Transient op failed,
timestep too small", every node of ring, buffer and divider at nan. The 1 ps runs of the same corner had landed
on vc = 0.35109 V, which converged.

**Cause:** the operating point, not the step. A sweep of the first preset run's deck (ring, buffer, divider and the
logic in reset, rshunt = 1e10, the ring's outputs held by .ic at op = vdd, on = 0), tt, 4 ps transients:

| vc (V) | 0.30 | 0.31 | 0.32 | 0.33 | 0.34 | 0.345 | 0.35 | 0.355 | 0.36 | 0.37 | 0.38 | 0.39 | 0.40 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| operating point | src | src | fails | src | src | src | fails | fails | fails | src | src | gmin | gmin |

(gmin: gmin stepping converged; src: gmin stepping failed and source stepping converged.) At 0.350 V it fails at
1 ps and 2 ps alike, at 0.35109 V it converges at both: the largest step plays no part (ngspice's operating
point does not use it). With the ring's outputs held at the rails, the divider's clocked switches are all off
and its dynamic nodes hang on rshunt and subthreshold leakage alone, an ill-conditioned system; taking the
divider out, or the buffer, or the .ic, or rshunt down to 1e9, each made 0.350 V converge. Holding the outputs
at 0.6/0.4 vdd instead converged from 0.28 to 0.42 V at tt and ff (one point at ff by source stepping), but
failed at ss at 0.33 V, where the rails converge: no single kick serves every corner and voltage.

**Fix (benches/loop/deck.sh):** only the first preset run (at the corner's fixed va = 0.33 V) solves that
operating point, trying the kicks 0.6/0.4, 1/0, 0.55/0.45 and 0.7/0.3 vdd in that order until one converges
(a deterministic list, written to preset_ops.txt: tt took the first, ss the second). Every later preset run
starts with every node of ring, buffer and divider held (.ic) at the last time point of the run before it,
and the loop at the snapshot, as before: with every node of those blocks held, the operating point is well
conditioned (it never failed, at any corner or control voltage). With that the largest step is 2 ps
everywhere: the secant's runs, the snapshot and the loop (docs/loop.md gives the steps and CPU time).
