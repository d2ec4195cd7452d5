# The loop's operating point at ff failed for one snapshot (not the step as such)

**Seen.** The loop bench at ff (0.735 V, -40 C) with a largest time step of 3 ps stopped in its open-loop twin
(benches/loop/deck.sh, `deck_loop 0 twin`): "Dynamic gmin stepping failed", "singular matrix: check node
n.xa.xcp.npdm#di" (the pump's charge-injection dummy, its source and drain tied together), "True gmin
stepping failed", "source stepping failed", "Transient op failed, timestep too small; initial timepoint",
every node at nan. The same deck at 2 ps and at 4 ps (other snapshots of ring, buffer and divider, since the
preset runs before it ran at that step too) converged.

**Cause.** The operating point, not the step: the twin's transient never started. Reruns of that deck with
its transient cut to 20 ps (schematic, ngspice, development runs of this issue's work, not kept; recorded in commit b8a55c0): it failed as
it was, with `itl1=500`, with `gmin=1e-11` or `1e-10`, with `gminsteps=100 srcsteps=100`, with every logic
output undefined at 0 or at vdd instead of vdd/2, and with `rshunt=1e11`; it converged without the filter's
.ic (V0 on every filter node), without the divider's part of the snapshot, with `rshunt=1e9` (which adds
0.7 nA to every node), and with `.options noopiter` (no plain Newton iterations before gmin stepping):
plain Newton from the .ic state walks into a region from which neither gmin nor source stepping recovers.

**Fix (benches/loop/deck.sh, ngspice_op).** A deck whose transient operating point fails ("Transient op
failed" or "initial timepoint" in its log, ngspice's exit status non-zero) is run once more with `noopiter`
added to its `.options` line; the first log is kept as NAME.op.log and the rerun is noted in the run
folder's aborts.txt. The circuit and its start are unchanged (the same .ic, the same rshunt); only the order
of ngspice's operating-point methods changes. In the rerun at ff, 3 ps, the twin converged and ran (86 s);
the failed first attempt cost 46 s. The preset runs use the same rule (at ss the first kick's operating
point failed both ways and the next kick converged, as before).
