# The output gate bench (bench `gate`)

The sign-off rows `out_gate_pulse` (figure gate.min_pulse_pct, at least 45 %: the shortest high or low output
pulse over enable and disable at every phase of the clock at 4.8 GHz, as a share of the period) and
`out_gate_quiet` (gate.edges_while_off, at most 0: output edges while the gate is off), every corner, from the
issue "A clock an SoC can plug in". The gate is kc_buf's enable en (kc_buf's header, "The output gate").

Run by the sign-off command as the command bench `gate` (`bash benches/gate/run.sh`, cells kc_ring, kc_buf and
kc_div): the corner from SIGNOFF_CORNER, the header from $SIGNOFF_HEADER, the leaf blocks from $SIGNOFF_NETLIST,
the run folder $SIGNOFF_DIR. By hand: `make gate CORNER=tt` (or `bash benches/gate/run.sh tt`), which writes the
header with scripts/header.sh and collects circuits/kc_ring.sp, kc_buf.sp and kc_div.sp, in build/gate/CORNER
(or KC_RUNDIR). KC_TMAX (the largest step, 3 ps) is a development override, refused under the sign-off command.
Any failed ngspice run or measurement stops the bench with a non-zero exit (never a skip); so does a sweep whose
measured phases leave a gap above 12.5 % of a period.

## The deck

The duty bench's open-loop deck (benches/duty/README.md): kc_ring at vca = vcb, band and control voltage found
at every run; kc_buf on op/on, its output loaded with 50 fF plus one wire load; kc_div's input stage
(benches/osc/div_front.sh); wire loads on op and on; supplies and control voltages from DC sources. The enable en
is a PWL voltage source, rail to rail in 15 ps (the logic's edge rate): the bench's stimulus, standing for the
logic's pin oe (dout[60]), not a block of the IP. trap, KLU, a largest step of 3 ps (69 points a 4.8 GHz
period), the duty bench's reruns (scripts/ring-search.sh: noopiter, the sparse solver, 2 ps).

## Steps (all counted, none timed)

1. The search for 4.8 GHz: the duty bench's search, shared (scripts/ring-search.sh), with en low in every run and
   the frequency read at xbuf.xa (the buffer's input inverter's output, which runs whenever the ring does). Its
   first run starts at t = 0 from a kick (op = vdd, on = 0) with en low and the buffer in its operating point:
   the power-up part.
2. The top: band 15 at the control window's top (0.42 V), 3 ns from a kick, en low: the band search's top
   frequency, the highest the gate sees.
3. The 4.8 GHz sweep: from the search's last state (en low since its start), en low for 4 periods, then 16 pulses
   of 4.5 periods, one every 10 + 1/16 periods of the search's frequency, so that the rises and the falls each
   step through the period in sixteenths; then low for 7 periods. `kcmeas gate` (meas/README.md) measures the
   phases from the waveform (against the ring's own edges, never assumed) and gives min_pulse_pct,
   edges_while_off (out's edges from 4 periods after each fall to the next rise), the latencies in periods and
   the largest gaps between the measured phases.
4. The power: from the same state, en high from t = 0, the buffer's supply charge over 3 whole periods after 5
   rising edges of out (kcmeas charge): buf_power_mw, the load's charge included.
5. The search for 3.2 GHz (continuing from the last search state) and the same sweep there: the _3g2 figures.

Every run with en low throughout (every search run, the power-up, the top) adds its edges of out (`kcmeas
quiet`) to edges_while_off, and its highest out voltage to top_max_v.

## Prints

`name = number` lines: min_pulse_pct, edges_while_off (the total over every run above), on_latency_max_periods,
off_latency_max_periods, phase_gap_rise_pct, phase_gap_fall_pct; the parts of edges_while_off (edges_sweep,
edges_3g2_sweep, edges_powerup, edges_search, edges_top); min_high_pct, min_low_pct, on_latency_min_periods,
stops_high (off windows that ended high), period_ps, en_pulses; the 3.2 GHz sweep's with _3g2 appended;
buf_power_mw, freq_ghz, band, vctrl, at_target, freq_3g2_ghz, band_3g2, vctrl_3g2, at_target_3g2, top_freq_ghz,
top_max_v. The ngspice CPU of every run in cpu.txt and on stderr, the bench's in bench_cpu.txt.

## Results (schematic, ngspice)

`signoff sim signoff/kiloclock.toml gate --corner C` on the branch gate28 at commit b1f4f14 (the issue "A clock
an SoC can plug in"), run here 2026-12-22 (tt and ss side by side, then ff beside the fault's run), run folders
in /tmp (not kept); both rows met at every corner ("met on the schematic": out_gate_pulse 49.79 / 49.82 / 49.47 %
against 45 %, out_gate_quiet 0 / 0 / 0). Latencies in periods of the clock; on: from en's rise to out's first
edge; off: from en's fall to out's last edge; the phase gaps are of the rises (the falls' within 0.01 point).

| corner | band, vctrl (V), freq_ghz | min_pulse_pct (high / low) | min_pulse_pct_3g2 (high / low) | edges_while_off (sweep, 3.2 GHz sweep, power-up, search, top) | on latency (periods) | off latency (periods) | phase gaps 4.8 / 3.2 GHz (%) | 3.2 GHz: band, vctrl, freq | top (band 15, 0.42 V) | buf_power_mw | bench CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10, 0.3505, 4.8002 | **49.79** (50.09 / 49.79) | 49.62 (50.28 / 49.62) | **0** (0, 0, 0, 0, 0) | 1.61 to 2.55; 3.2 GHz 1.60 to 2.54 | 2.05; 2.05 | 6.32 / 6.31 | 5, 0.3308, 3.1964 | 7.597 GHz, out at most 0.29 mV | 0.2201 | 142.8 |
| ss | 14, 0.3298, 4.8038 | **49.82** (49.82 / 50.10) | 49.90 (50.07 / 49.90) | **0** (0, 0, 0, 0, 0) | 1.67 to 2.61; 3.2 GHz 1.65 to 2.58 | 2.04; 2.02 | 6.30 / 6.26 | 7, 0.3570, 3.1988 | 5.636 GHz, out at most 0.54 mV | 0.1905 | 141.9 |
| ff | 8, 0.3341, 4.7927 | **49.47** (50.36 / 49.47) | 49.20 (50.68 / 49.20) | **0** (0, 0, 0, 0, 0) | 1.60 to 2.54; 3.2 GHz 1.58 to 2.52 | 2.04; 2.03 | 6.34 / 6.31 | 3, 0.3332, 3.1952 | 10.181 GHz, out at most 0.39 mV | 0.2973 | 156.1 |

The shortest pulse is the output's own duty at every corner: no enable or disable phase cut a pulse (the min of
high and low pulses is within 0.8 points of 50 %, as the duty bench's nominal). Latencies: the first edge after
en's rise 1.6 to 2.6 periods (two flops on the start of out's low half, and up to one period for en's phase),
the last edge after its fall at most 2.05 periods; out stops low every time (stops_high 0).

The planted fault tests/faults/circuit_gate_sync_bypassed.patch (the gate's drivers on en itself), applied to a
clone of b1f4f14 (`git apply`, then `make meas` and `signoff sim signoff/kiloclock.toml gate --corner tt` there, run
here 2026-12-22): "row out_gate_pulse, missed on the schematic: 10.29624 % (at least 45) at tt"; min_pulse_pct_3g2
1.29 %, on latency 0.67 periods at most (the gate follows en at once); out_gate_quiet still met (0: with en low
the gate is off either way). So the row catches it.

CPU: the bench's children (bash `times`: ngspice, kcmeas, gawk), user + sys, 19 to 20 ngspice runs (16 to 17 of
them search runs), one after the other: 142.8 s (tt), 141.9 s (ss), 156.1 s (ff) in the runs above, on a machine
shared with other workers; the fault's run 149.3 s at tt. About 2.4 to 2.6 CPU-minutes a corner, inside the 3 of
the brief. The sweeps are the largest part (4.8 GHz: 33.6 ns, 3.2 GHz: 50 ns of transient at 3 ps steps).
