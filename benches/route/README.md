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
   kc_buf gains (the output gate's `en`, the issue "A clock an SoC can plug in") reaches this bench through the duty bench's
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

`bash benches/route/run.sh tt`, ss and ff, three at once on one core each, on main at commit ce56ff3 (the merge
of the issue "A clock an SoC can plug in": kc_buf with its output gate, tied on by the duty bench's deck),
build/route/CORNER (not kept); the tables below are `bash benches/route/table.sh build/route` on those folders.
The operating point is each run's own search (all at_target = 1). The first runs, on kc_buf before the gate
(branch route28 at e81525e), gave the same longest routes and far-end edges within 0.4 ps, duties within 0.2
points.

**m6** (11.86 ohm/um, 0.1761 fF/um, times rspread and cspread), 10 pi segments, 50 fF at the far end:

| L (um) | corner | far vmin / vmax (V) | far rise / fall 20-80% of its swing (ps) | far duty (%) | vdd_buf avg / peak (mA) | holds |
|---|---|---|---|---|---|---|
| 0 | tt | -0.006 / 0.703 | 8.7 / 8.2 | 50.16 | 0.314 / 3.38 | yes |
| 0 | ss | -0.004 / 0.668 | 11.5 / 10.3 | 49.87 | 0.287 / 2.38 | yes |
| 0 | ff | -0.005 / 0.740 | 8.3 / 8.1 | 50.45 | 0.406 / 4.55 | yes |
| 25 | tt | 0.002 / 0.697 | 25.7 / 25.2 | 49.97 | 0.352 / 2.37 | yes |
| 25 | ss | 0.008 / 0.654 | 31.6 / 30.5 | 49.56 | 0.314 / 1.71 | yes |
| 25 | ff | -0.000 / 0.735 | 20.7 / 20.3 | 50.26 | 0.460 / 3.62 | yes |
| 50 | tt | 0.038 / 0.660 | 41.2 / 41.2 | 49.96 | 0.352 / 2.23 | no |
| 50 | ss | 0.059 / 0.600 | 45.9 / 45.8 | 49.47 | 0.305 / 1.59 | no |
| 50 | ff | 0.020 / 0.715 | 35.1 / 35.0 | 50.29 | 0.472 / 3.51 | yes |
| 100 | tt | 0.138 / 0.560 | 53.0 / 53.1 | 49.95 | 0.322 / 2.19 | no |
| 100 | ss | 0.162 / 0.498 | 54.3 / 54.6 | 49.26 | 0.271 / 1.55 | no |
| 100 | ff | 0.106 / 0.629 | 49.9 / 49.7 | 50.38 | 0.453 / 3.45 | no |
| 150 | tt | 0.205 / 0.494 | 55.2 / 55.2 | 49.95 | 0.300 / 2.20 | no |
| 150 | ss | 0.221 / 0.439 | no edge at vdd/2 +- 70 mV | - | - | no |
| 150 | ff | 0.178 / 0.558 | 54.2 / 53.9 | 50.50 | 0.429 / 3.44 | no |
| 200 | tt | 0.247 / 0.452 | 54.6 / 54.6 | 49.96 | 0.289 / 2.21 | no |
| 200 | ss | 0.256 / 0.405 | no edge at vdd/2 +- 70 mV | - | - | no |
| 200 | ff | 0.227 / 0.511 | 55.2 / 54.7 | 50.65 | 0.414 / 3.46 | no |

**clk** (51.4 ohm/um, 0.1445 fF/um, times rspread and cspread), 10 pi segments, 50 fF at the far end:

| L (um) | corner | far vmin / vmax (V) | far rise / fall 20-80% of its swing (ps) | far duty (%) | vdd_buf avg / peak (mA) | holds |
|---|---|---|---|---|---|---|
| 0 | tt | -0.006 / 0.703 | 8.7 / 8.2 | 50.16 | 0.314 / 3.38 | yes |
| 0 | ss | -0.004 / 0.668 | 11.5 / 10.3 | 49.87 | 0.287 / 2.38 | yes |
| 0 | ff | -0.005 / 0.740 | 8.3 / 8.1 | 50.45 | 0.406 / 4.55 | yes |
| 25 | tt | 0.133 / 0.565 | 53.4 / 53.5 | 50.00 | 0.295 / 2.04 | no |
| 25 | ss | 0.154 / 0.506 | 55.0 / 55.4 | 49.43 | 0.244 / 1.36 | no |
| 25 | ff | 0.105 / 0.630 | 50.1 / 49.9 | 50.40 | 0.429 / 3.33 | no |
| 50 | tt | 0.230 / 0.470 | 57.6 / 57.5 | 50.07 | 0.253 / 2.04 | no |
| 50 | ss | 0.237 / 0.425 | no edge at vdd/2 +- 70 mV | - | - | no |
| 50 | ff | 0.214 / 0.524 | 56.6 / 56.1 | 50.67 | 0.383 / 3.35 | no |
| 100 | tt | 0.291 / 0.406 | no edge at vdd/2 +- 70 mV | - | - | no |
| 100 | ss | 0.291 / 0.381 | no edge at vdd/2 +- 70 mV | - | - | no |
| 100 | ff | 0.293 / 0.448 | no edge at vdd/2 +- 70 mV | - | - | no |
| 150 | tt | 0.299 / 0.378 | no edge at vdd/2 +- 70 mV | - | - | no |
| 150 | ss | 0.319 / 0.384 | no edge at vdd/2 +- 70 mV | - | - | no |
| 150 | ff | 0.324 / 0.425 | no edge at vdd/2 +- 70 mV | - | - | no |
| 200 | tt | 0.288 / 0.355 | no edge at vdd/2 +- 70 mV | - | - | no |
| 200 | ss | 0.345 / 0.406 | no edge at vdd/2 +- 70 mV | - | - | no |
| 200 | ff | 0.345 / 0.424 | no edge at vdd/2 +- 70 mV | - | - | no |

| corner | vdd (V) | band, vctrl (V), freq (GHz) | longest m6 route (um) | longest clock-net route (um) | far-end duty at the longest m6 route, 20 seeds: mean, sigma, mean -/+ 3 sigma (%) | the seeds' highest vmin / lowest vmax at that route (V) |
|---|---|---|---|---|---|---|
| tt | 0.7 | 10, 0.3505, 4.8002 | 46.9 | 9.3 | 49.95, 0.219, 49.30 / 50.61 | 0.033 / 0.665 |
| ss | 0.665 | 14, 0.3298, 4.8037 | 34.4 | 6.2 | 49.52, 0.247, 48.78 / 50.26 | 0.024 / 0.636 |
| ff | 0.735 | 8, 0.3341, 4.7920 | 59.4 | 12.5 | 50.28, 0.213, 49.65 / 50.92 | 0.035 / 0.700 |

**The longest route at which the duty rows and a rail-to-rail swing hold at every corner: 34 um of M6 (ss; it
fails at 37.5 um there), or 6 um of wire at the stock flow's clock-net RC (ss; it fails at 9.3 um).** tt and ff
reach 46.9 and 59.4 um of M6, 9.3 and 12.5 um at the clock-net RC. The swing sets the limit everywhere: the duty
stays within 49.3 to 50.7% at every length where the far end still crosses vdd / 2 (the wire is symmetric), and
at the longest routes the 20 seeds keep the duty rows with more than 2.7 points to spare (ss: mean - 3 sigma
48.78%) and keep the swing criterion in every seed. At 100 um of M6 the far end swings only 0.16 to 0.50 V at
ss (0.14 to 0.56 V at tt) with 54 ps edges: a route that long needs a repeater (or the root buffer) within the
longest route above. The route shields the buffer: its peak current falls from 2.38 / 3.38 / 4.55 mA (ss / tt /
ff, 50 fF at the pin) to 1.6 / 2.2 / 3.5 mA behind 50 um of M6, while the average rises with the wire's charge.

The review's figures (100 um of M6 at ss: edges 69 / 68 ps, swing 0.079 to 0.583 V) were not reproduced: this
bench reads a narrower swing there (0.162 to 0.499 V, 54.5 ps of its own swing; rspread and cspread 1.2 at ss on
the wire). The review's deck is not in the tree, so the difference was not traced.

Supplies (benches/route/supplies.sh in the same runs: kc_analog open loop, the divider at 19, the DAC at its
full code 63, out into 50 fF at the pin; averages and peaks over 5 to 13 ns, each supply an ideal source; the
ring ran at 4.90 / 4.66 / 4.88 GHz and divo at 257.8 / 245.1 / 257.1 MHz, tt / ss / ff):

| supply | tt avg / peak (mA) | ss avg / peak (mA) | ff avg / peak (mA) |
|---|---|---|---|
| vdd_ring | 1.905 / 2.23 | 1.331 / 1.41 | 2.415 / 3.06 |
| vdd_div | 0.040 / 0.26 | 0.037 / 0.17 | 0.044 / 0.43 |
| vdd_buf | 0.316 / 3.69 | 0.280 / 2.35 | 0.411 / 4.55 |
| vdd_cp (open loop: not the lock's average) | 0.341 / 0.97 | 0.316 / 0.66 | 0.340 / 1.28 |
| vdd_pfd | 0.057 / 0.62 | 0.060 / 0.42 | 0.057 / 0.90 |

ngspice reported "singular matrix: check node xan.xcp.nd" (and xcp.us) at the operating point of the supplies
deck (the pump's switched legs' floating nodes, which the loop deck starts by hand) and went on; the run ended
without error.

CPU (cpu.txt, ngspice user + sys): in the runs of ce56ff3 (the three corners at once, beside the flow and a
loop bench, 7 of the 8 cores busy) 300.7 s at tt (46 runs), 289.8 s at ss (46), 309.6 s at ff (47); before the
gate, one run at a time, 153.5 / 150.2 / 158.2 s (at ss: the search 9.2 s, the table's 18 rows 32.1 s, the 20
seeds 35.7 s, the supplies run 73.1 s). The doubling was not traced (kc_buf's 75 new transistors in the small
decks, or the busier host). It is not in CI: no row of the specification reads it.
