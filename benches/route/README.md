# benches/route: the drive table (the output's load as the integrator meets it)

`make drive-table CORNER=tt|ss|ff` (or `CORNERS="tt ss ff"`): benches/route/run.sh, by hand only, not in CI and
not a sign-off bench (about 2.5 CPU-minutes a corner on one core, below). Its header gives every step; in short:

1. **The operating point for 4.8 GHz**, found at every run by the duty bench's own search: benches/duty/run.sh
   with `KC_DUTY_OP_ONLY=1` in the run folder's `op/` (the duty bench stops after its search and leaves the
   band, vctrl, its last state and its last search deck; the variable is refused under the sign-off command).
   Nothing is copied from the duty bench and nothing is read from another run.
2. **The route**: the duty bench's last search deck rewritten in five named lines (title, `.ic`, stop time,
   `wrdata`, and its one load line `Cload out 0 {50f+...}`, each of which must match exactly once): kc_ring with
   its real loads, kc_buf and the divider's input stage stay as the duty bench writes them, so a port that
   kc_buf gains (the output gate's `en`, another part of this issue) reaches this bench through the duty bench's
   deck with no edit here. out keeps its local wire load (0.15 fF x wirescale x cspread); then L um of wire as 10
   pi segments (R = r L / 10 x rspread, C = c L / 10 x cspread, half at each end of a segment); the 50 fF (a
   clock-tree root buffer's input, fixed, as the duty bench's) at the far end. 12 periods from the search's
   last state; `kcmeas drive` (meas/README.md, "drive") over periods 7 to 10 at the far end and at out.
3. **The wire's R and C per um** are read at every run from the stock flow's asap7 platform,
   `$FLOW_HOME/platforms/asap7/setRC.tcl`, in the liberty's units (kohm and fF per um: the platform's NLDM
   libraries give `pulling_resistance_unit "1kohm"` and `capacitive_load_unit (1,ff)`):
   - **m6**: `set_layer_rc -layer M6`: 11.86 ohm/um, 0.1761 fF/um (the issue's "M6-class wire, 11.9 ohm/um");
   - **clk**: `set_wire_rc -clock` (the resistance and capacitance the stock flow gives a clock net before
     extraction): 51.40 ohm/um, 0.1445 fF/um, 4.3 times the resistance. The two differ much, so the table gives both.
4. **The criterion** (each row): the far end's duty at vdd / 2 inside the duty rows' limits, 46 to 54% (read from
   signoff/kiloclock.limits.toml, rows duty_low and duty_high), and **a rail-to-rail swing: the lowest sample at
   most 5% of vdd above ground and the highest at least 95% of vdd** over the four counted periods; and settled
   (the same figures over periods 7-8 and 9-10 agree: duty within 0.3 points, vmin and vmax within 10 mV). The
   longest route: between the longest grid length that holds and the next, a bisection to 5 um (a length that
   holds is written; the next one up failed). Then at the longest m6 route, 20 mismatch seeds (the duty bench's
   draws, scripts/mismatch-draws.sh, on kc_ring and kc_buf) give the far end's duty as the duty rows count it:
   mean -/+ 3 sigma.
5. **Every supply's current** (vdd_ring, vdd_div, vdd_buf, vdd_cp, vdd_pfd), each from the deck's ideal source:
   benches/route/supplies.sh, a short open-loop run of the whole kc_analog at the run's band and vctrl (its
   header says what the deck holds and what it is not: the loop is open, so vdd_cp's average is not the locked
   loop's).

Output in build/route/CORNER (or KC_RUNDIR): table.csv (one row a wire and length), table.md, figures.txt
(`name = number`, also on stdout), cpu.txt. `bash benches/route/table.sh [DIR] [CORNERS]` prints every corner's
rows as one markdown table (the hook for the integration guide and the datasheet; it fails on a missing run or
figure). Overrides for development: LENGTHS, WIRES, SKIP, CYCLES, RUN_PERIODS, BISECT_UM, SEEDS (0: none),
SUPPLIES (0: none), KC_SETRC.

"20-80%" is of the far end's own swing (vmin + 0.2 and 0.8 of vmax - vmin), so at long routes, where the swing
has collapsed, the edge stays near 55 ps while the swing shrinks: read the two columns together. "no edge at
vdd/2 +- 70 mV": the far end never crossed the receiver's threshold with kcmeas's hysteresis (0.2 vth): no clock.

## Results (schematic, ngspice; runs of 2026-12-22)

`bash benches/route/run.sh tt`, then ss, then ff, one after the other on one core, in the worktree of branch
route28 at commit e81525e (build/route/CORNER, not kept); the table below is `bash benches/route/table.sh` on
those folders. The circuits are main's at f335331: **kc_buf is the current one, without the output gate's
enable** (another part of this issue adds it and keeps the output inverters unchanged; the table should be run
again once it lands). The operating point is each run's own search (all at_target = 1).

**m6** (11.86 ohm/um, 0.1761 fF/um, times rspread and cspread), 10 pi segments, 50 fF at the far end:

| L (um) | corner | far vmin / vmax (V) | far rise / fall 20-80% of its swing (ps) | far duty (%) | vdd_buf avg / peak (mA) | holds |
|---|---|---|---|---|---|---|
| 0 | tt | -0.005 / 0.704 | 8.5 / 8.1 | 50.18 | 0.297 / 3.46 | yes |
| 0 | ss | -0.004 / 0.668 | 11.1 / 10.1 | 50.01 | 0.266 / 2.44 | yes |
| 0 | ff | -0.005 / 0.739 | 8.4 / 8.1 | 50.39 | 0.390 / 4.57 | yes |
| 25 | tt | 0.002 / 0.697 | 25.6 / 25.1 | 49.99 | 0.335 / 2.32 | yes |
| 25 | ss | 0.008 / 0.655 | 31.5 / 30.5 | 49.70 | 0.292 / 1.70 | yes |
| 25 | ff | -0.000 / 0.735 | 20.6 / 20.3 | 50.24 | 0.444 / 3.60 | yes |
| 50 | tt | 0.038 / 0.660 | 41.2 / 41.2 | 49.98 | 0.335 / 2.22 | no |
| 50 | ss | 0.059 / 0.601 | 46.1 / 45.9 | 49.61 | 0.283 / 1.58 | no |
| 50 | ff | 0.020 / 0.715 | 35.0 / 34.9 | 50.27 | 0.456 / 3.50 | yes |
| 100 | tt | 0.138 / 0.561 | 53.1 / 53.1 | 49.97 | 0.305 / 2.18 | no |
| 100 | ss | 0.162 / 0.499 | 54.5 / 54.6 | 49.46 | 0.249 / 1.55 | no |
| 100 | ff | 0.106 / 0.630 | 49.8 / 49.7 | 50.36 | 0.436 / 3.43 | no |
| 150 | tt | 0.205 / 0.494 | 55.3 / 55.2 | 49.98 | 0.283 / 2.18 | no |
| 150 | ss | 0.221 / 0.440 | no edge at vdd/2 +- 70 mV | - | - | no |
| 150 | ff | 0.178 / 0.558 | 54.2 / 53.9 | 50.48 | 0.413 / 3.43 | no |
| 200 | tt | 0.247 / 0.453 | 54.7 / 54.6 | 49.98 | 0.271 / 2.18 | no |
| 200 | ss | 0.257 / 0.406 | no edge at vdd/2 +- 70 mV | - | - | no |
| 200 | ff | 0.228 / 0.511 | 55.2 / 54.7 | 50.65 | 0.397 / 3.43 | no |

**clk** (51.4 ohm/um, 0.1445 fF/um, times rspread and cspread), 10 pi segments, 50 fF at the far end:

| L (um) | corner | far vmin / vmax (V) | far rise / fall 20-80% of its swing (ps) | far duty (%) | vdd_buf avg / peak (mA) | holds |
|---|---|---|---|---|---|---|
| 0 | tt | -0.005 / 0.704 | 8.5 / 8.1 | 50.18 | 0.297 / 3.46 | yes |
| 0 | ss | -0.004 / 0.668 | 11.1 / 10.1 | 50.01 | 0.266 / 2.44 | yes |
| 0 | ff | -0.005 / 0.739 | 8.4 / 8.1 | 50.39 | 0.390 / 4.57 | yes |
| 25 | tt | 0.133 / 0.565 | 53.5 / 53.5 | 50.02 | 0.278 / 2.04 | no |
| 25 | ss | 0.154 / 0.507 | 55.2 / 55.4 | 49.61 | 0.221 / 1.37 | no |
| 25 | ff | 0.105 / 0.630 | 50.1 / 49.9 | 50.39 | 0.412 / 3.33 | no |
| 50 | tt | 0.230 / 0.470 | 57.6 / 57.5 | 50.10 | 0.236 / 2.04 | no |
| 50 | ss | 0.237 / 0.426 | no edge at vdd/2 +- 70 mV | - | - | no |
| 50 | ff | 0.214 / 0.524 | 56.6 / 56.1 | 50.65 | 0.366 / 3.32 | no |
| 100 | tt | 0.291 / 0.406 | no edge at vdd/2 +- 70 mV | - | - | no |
| 100 | ss | 0.291 / 0.382 | no edge at vdd/2 +- 70 mV | - | - | no |
| 100 | ff | 0.293 / 0.447 | no edge at vdd/2 +- 70 mV | - | - | no |
| 150 | tt | 0.301 / 0.378 | no edge at vdd/2 +- 70 mV | - | - | no |
| 150 | ss | 0.319 / 0.385 | no edge at vdd/2 +- 70 mV | - | - | no |
| 150 | ff | 0.324 / 0.425 | no edge at vdd/2 +- 70 mV | - | - | no |
| 200 | tt | 0.292 / 0.356 | no edge at vdd/2 +- 70 mV | - | - | no |
| 200 | ss | 0.345 / 0.406 | no edge at vdd/2 +- 70 mV | - | - | no |
| 200 | ff | 0.345 / 0.424 | no edge at vdd/2 +- 70 mV | - | - | no |

| corner | vdd (V) | band, vctrl (V), freq (GHz) | longest m6 route (um) | longest clock-net route (um) | far-end duty at the longest m6 route, 20 seeds: mean, sigma, mean -/+ 3 sigma (%) | the seeds' highest vmin / lowest vmax at that route (V) |
|---|---|---|---|---|---|---|
| tt | 0.7 | 10, 0.3505, 4.8003 | 46.9 | 9.3 | 49.97, 0.213, 49.33 / 50.61 | 0.033 / 0.665 |
| ss | 0.665 | 14, 0.3298, 4.8036 | 34.4 | 6.2 | 49.66, 0.240, 48.95 / 50.38 | 0.024 / 0.636 |
| ff | 0.735 | 8, 0.3341, 4.7917 | 59.4 | 12.5 | 50.27, 0.210, 49.64 / 50.90 | 0.035 / 0.700 |

**The longest route at which the duty rows and a rail-to-rail swing hold at every corner: 34 um of M6 (ss; it
fails at 37.5 um there), or 6 um of wire at the stock flow's clock-net RC (ss; it fails at 9.3 um).** tt and ff
reach 46.9 and 59.4 um of M6, 9.3 and 12.5 um at the clock-net RC. The swing sets the limit everywhere: the duty
stays within 49.4 to 50.7% at every length where the far end still crosses vdd / 2 (the wire is symmetric), and
at the longest routes the 20 seeds keep the duty rows with more than 2.9 points to spare (ss: mean - 3 sigma
48.95%) and keep the swing criterion in every seed. At 100 um of M6 the far end swings only 0.16 to 0.50 V at
ss (0.14 to 0.56 V at tt) with 54 ps edges: a route that long needs a repeater (or the root buffer) within the
longest route above. The route shields the buffer: its peak current falls from 2.44 / 3.46 / 4.57 mA (ss / tt /
ff, 50 fF at the pin) to 1.6 / 2.2 / 3.5 mA behind 50 um of M6, while the average rises with the wire's charge.

The review's figures (100 um of M6 at ss: edges 69 / 68 ps, swing 0.079 to 0.583 V) were not reproduced: this
bench reads a narrower swing there (0.162 to 0.499 V, 54.5 ps of its own swing; rspread and cspread 1.2 at ss on
the wire). The review's deck is not in the tree, so the difference was not traced.

Supplies (benches/route/supplies.sh in the same runs: kc_analog open loop, the divider at 19, the DAC at its
full code 63, out into 50 fF at the pin; averages and peaks over 5 to 13 ns, each supply an ideal source; the
ring ran at 4.90 / 4.66 / 4.88 GHz and divo at 257.8 / 245.1 / 257.1 MHz, tt / ss / ff):

| supply | tt avg / peak (mA) | ss avg / peak (mA) | ff avg / peak (mA) |
|---|---|---|---|
| vdd_ring | 1.905 / 2.22 | 1.331 / 1.41 | 2.415 / 3.06 |
| vdd_div | 0.040 / 0.26 | 0.037 / 0.18 | 0.044 / 0.44 |
| vdd_buf | 0.298 / 3.72 | 0.260 / 2.40 | 0.394 / 4.60 |
| vdd_cp (open loop: not the lock's average) | 0.341 / 0.97 | 0.316 / 0.66 | 0.340 / 1.28 |
| vdd_pfd | 0.057 / 0.62 | 0.060 / 0.42 | 0.057 / 0.91 |

ngspice reported "singular matrix: check node xan.xcp.nd" (and xcp.us) at the operating point of the supplies
deck (the pump's switched legs' floating nodes, which the loop deck starts by hand) and went on; the run ended
without error.

CPU (cpu.txt, ngspice user + sys, one run at a time): 153.5 s at tt (46 runs), 150.2 s at ss (46), 158.2 s at ff
(47); at ss: the search 9.2 s (7 runs), the table's 18 rows 32.1 s, the 20 seeds 35.7 s, the supplies run 73.1 s.
About 3.7 minutes of wall time a corner on this shared machine. Cheap enough for CI at one corner; it is not in
CI, because no row of the specification reads it (the lead decides).

**With the output gate** (a trial, not kept): a scratch clone of this branch merged with the gate branch as
committed at 08ab04e (kc_buf with its enable `en`, the duty bench on scripts/ring-search.sh; the one conflict,
in benches/duty/run.sh, resolved by putting the KC_DUTY_OP_ONLY block right after `ring_search "$ftarget"`),
`LENGTHS="0 50" WIRES=m6 SEEDS=0 bash benches/route/run.sh tt` there (2026-12-22, 117.8 s ngspice CPU): the
deck took kc_buf's new port from the duty bench's deck (`Voe oe 0 {vdd}`, `xbuf op on oe out ...`) with no edit
here, and supplies.sh's map gave kc_analog's new oe port the logic level. Band 10 at 0.3505 V as above; the far
end at 0 / 25 / 50 um: vmin / vmax -0.006 / 0.703, 0.002 / 0.697, 0.038 / 0.660 V, edges 8.7 / 8.2, 25.7 / 25.2,
41.2 / 41.2 ps, duty 50.16, 49.97, 49.95%; the longest m6 route 46.9 um, as without the gate; vdd_buf 0.313 /
3.37 mA at 0 um (0.297 / 3.46 without it). The supplies run: vdd_buf 0.314 / 3.70 mA, every other supply within
0.01 mA of the table's.

What was not done: the route's wire is the platform's R and C per um with no via, coupling or inductance; the
seeds ran at the longest m6 route only (not at the clock-net one); the supplies run is open loop.
