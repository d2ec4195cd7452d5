# The power-up bench (bench `powerup`)

The project's own row `powerup_start` (signoff/kiloclock.toml, not the locked limits; figure
powerup.stopped_runs, at most 0), every corner, from the issue "The ring can latch stopped after a fast supply
ramp": the whole analog macro powered up from 0 V with no kick, its supplies ramped in the integration guide's
shortest ramp (4 ns), must end with the ring oscillating, at every condition and draw the bench runs. The
integration guide ("Integrating kiloclock-fracn into a system-on-chip", sections "Supplies and decoupling" and
"The enable sequence") states the ramp; this bench holds it.

Run by the sign-off command as the command bench `powerup` (`bash benches/powerup/run.sh`, the nine leaf blocks
as its cells): the corner from SIGNOFF_CORNER, the header from $SIGNOFF_HEADER, the leaf blocks from
$SIGNOFF_NETLIST, kc_analog (the level above them) from circuits/kc_analog.sp, the run folder $SIGNOFF_DIR. By
hand: `make powerup CORNER=tt` (build/powerup/CORNER, or KC_RUNDIR), which writes the header with
scripts/header.sh and collects circuits/*.sp. Development overrides, refused under the sign-off command:
POWERUP_RAMPS (a list of ramps, each run at every draw), POWERUP_SEEDS, POWERUP_SETTLE and POWERUP_WINDOW (the
run's length after the ramp and the window read at its end, ns), KC_JOBS (runs side by side, 2), KC_TMAX (the
largest step, 3 ps). `make powerup-sweep` is the sweep below. Any failed ngspice run or measurement stops
the bench with a non-zero exit, never a skip.

## The deck

- kc_analog as the loop bench instantiates it, every block on transistors; out into 50 fF plus one wire load,
  divo and q with one wire load each.
- The five analog supplies: PWL sources, 0 V at t = 0, a straight ramp to the corner's vdd at RAMP. iref: the
  SoC's 10 uA, a PWL current source from vdd_cp ramped with them.
- The logic held in reset (kc_logic with rst_n low, read off the Verilated logic here: m = 16, w4 0, d = 0, sgn
  0, csel 1, cselb 0, band 8, trim 16, eq 0, eqb 1, hold 0, holdb 1, os 0, oss 0, ls 0, oe 0): each 1 tied to
  vlogic, a PWL source ramped with the supplies (the logic's own supply), each 0 to ground. These sources and the
  reference are the bench's stimulus at the macro's pins, not blocks of the IP.
- ref: 250 MHz from 1.13 ns, its swing vlogic's, smooth edges (the loop bench's tanh(30 sin) form).
- No .ic, no kick: at t = 0 every source is 0, so the operating point is every node at 0 V.
- trap, KLU, a largest step of 3 ps (the duty and gate benches'); the open-loop benches' runner and reruns
  (scripts/ring-search.sh: noopiter, the sparse solver, 2 ps).
- Mismatch: the project's draws (scripts/mismatch-draws.sh, the design note "Mismatch and noise: how the project
  applies the specification", section Mismatch: sigma 15 mV x sqrt(20 nm / (nfin x L)) as delvtrand) on every
  transistor of the nine leaf blocks; seed 0 is nominal devices.

## Cases (all counted, none timed)

- Conditions: the corner's own (process, vdd, temperature), and at ss and ff the other end of -40..125 C too
  (the header's .temp line replaced in a copy): tt at 25 C; ss at 125 and -40 C; ff at -40 and 125 C.
- The row: the ramp of 4 ns at nominal devices and seeds 1..4, at each condition (5 runs at tt, 10 at ss and ff).
- The listed miss: the ramp of 0.1 ns at nominal devices and seed 1, at each condition. The ring is known to
  latch stopped there (the sweep below); its runs print MISS (listed) (or PASS (listed miss, now passing)) and
  count in listed_misses, never in stopped_runs: they do not fail the bench or the row.
- Each run lasts RAMP + 2.5 ns. `kcmeas running` (meas/README.md) reads the ring's differential output
  op - on over the last 1.5 ns (from 1 ns after the ramp's end): the ring runs when it crosses 0 upward at least
  3 times there, with 0.1 V of hysteresis; `kcmeas quiet` counts out's edges over the whole run. The lengths come
  from the sweep below, whose runs were twice as long after the ramp (5 ns, read over the last 2 ns): in its 450
  runs every ring that ran had started within 0.55 ns of the ramp's end and ran on to the end, and each of the 31
  that ended stopped had made no edge at all; at the slowest end frequency, 2.65 GHz, 1.5 ns holds about 4
  periods.

## Prints

One line a run (its condition, ramp and draw: running with its frequency and start, or STOPPED with op and on
at the end), then `name = number` (benches/powerup/summary.sh, its test tests/powerup/test_summary.sh):
stopped_runs (the row's runs whose ring does not run at the end), runs, start_ns_max (the latest start over them,
from t = 0), freq_end_min_ghz, out_edges (every run, the listed miss's included), ramp_ns, listed_misses,
fast_runs, fast_ramp_ns. runs.csv holds every run; cpu.txt the ngspice CPU of each.

## Results (schematic, ngspice)

**The sweep that gives the ramp** (`make powerup-sweep`'s cases: every ramp at nominal devices and seeds 1..8 at
every condition, 450 runs of RAMP + 5 ns read over their last 2 ns, as the target sets POWERUP_SETTLE and
POWERUP_WINDOW; run here on 2026-12-23 on the circuits of commit 3800798, with this bench, in two parts, the ramps
0.1 to 5 ns and then 3, 4, 10 and 20 ns; 294 CPU-minutes). Stopped runs of 9 draws, the stopped
seeds in brackets (0: nominal devices):

| condition | 0.1 ns | 0.2 ns | 0.5 ns | 1 ns | 2 ns | 3 ns | 4 ns | 5 ns | 10 ns | 20 ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 25 C | 1 (0) | 1 (0) | 1 (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ss, 125 C | 4 (0 1 3 5) | 3 (0 1 5) | 3 (0 1 5) | 1 (0) | 1 (0) | 1 (0) | 0 | 0 | 0 | 0 |
| ss, -40 C | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ff, -40 C | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ff, 125 C | 5 (0 1 3 4 5) | 4 (0 1 3 5) | 3 (0 1 5) | 1 (0) | 1 (0) | 1 (0) | 0 | 0 | 0 | 0 |

So 4 ns is the shortest ramp at which the ring started at every condition and draw, and every longer ramp run
(5, 10, 20 ns) started it too; the integration guide states 4 ns. Slower ramps than 20 ns were not simulated. The
hot conditions are the hard ones, and nominal devices the hardest draw: a seed's mismatch breaks the symmetry of
the ring's two halves, which on nominal devices only the unequal loads of op and on (kc_buf, kc_div) break. Below
4 ns the margin is small: nominal devices at 125 C latched at 3 ns at ss and ff.

Where the ring started, it started at most 0.55 ns after the ramp's end (ss, -40 C, 0.1 ns, nominal devices), and
ran at 2.65 GHz (ss, 125 C) to 4.23 GHz (ff, -40 C) at the end (band 8, the filter still near 0 V). Where it did
not, op and on ended equal: 0.302 V at tt, 0.304 V at ss, 0.357 V at ff, 125 C. The whole stopped state of one
such run (ss, 125 C, nominal devices, 3 ns ramp, the same deck with the stage nodes written, at 8 ns; a
development run, not kept): p1 = n1 = 0.633 V, p2 = n2 = 0.304 V, p3 = n3 = 0.633 V, op = on = 0.304 V, vsr
0.254 V, both filter halves at 0.001 V: each stage's two outputs equal, alternating from stage to stage, the
latch that docs/failures/ring-latch-fast-supply-ramp.md describes. out made no edge in any of the 450 runs (the
output gate off, oe = 0).

**The bench as signed off**, by hand on the same circuits (2026-12-23, development runs: `signoff sim
signoff/kiloclock.toml powerup --corner ss`, `bash benches/powerup/run.sh tt` and `... ff`, at the run lengths
above): stopped_runs 0 of 5 at tt, 0 of 10 at ss and at ff; the latest start 3.333 / 3.850 / 3.335 ns (tt / ss /
ff, from t = 0; the ramp ends at 4 ns), the lowest end frequency 3.397 / 2.646 / 3.780 GHz; listed_misses 1 of 2
at tt (nominal devices latched at 0.1 ns, op = on = 0.302 V; seed 1 started), 2 of 4 at ss and ff (both draws at
125 C; both at -40 C started); out_edges 0. CPU 138 / 261 / 309 s (7, 14 and 14 ngspice runs, two side by side).
CI's figures at every corner are in the README's results.

CPU per run in the sweep (its means, one core each, 8 runs side by side, runs of RAMP + 5 ns): 22 to 24 s at
0.1 ns, 34 to 37 s at 4 ns, 87 to 96 s at 20 ns.
