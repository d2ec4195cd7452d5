# benches/osc: the oscillator bench (ring, its real loads, every band)

    make osc CORNER=tt|ss|ff        the sign-off figures: every band at the control window's two ends
    make osc-full CORNER=tt|ss|ff   five control voltages: the tuning curves and Kvco per band
    make plot-tuning CORNER=tt      docs/plots/tuning_tt.png from the full run (scripts/plot_tuning.sh)

Run by the sign-off command as the command bench `osc` (`bash benches/osc/run.sh`, cell = kc_ring, kc_buf,
kc_div), once per corner: the corner from SIGNOFF_CORNER, models, temperature, vdd, rspread and cspread from
$SIGNOFF_HEADER, the leaf subcircuits from $SIGNOFF_NETLIST, run folder $SIGNOFF_DIR. By hand it writes the
same header with scripts/header.sh and collects circuits/kc_ring.sp, kc_buf.sp and kc_div.sp into
build/osc/CORNER/ (build/osc/CORNER-full/ in full mode), as benches/loop/run.sh does. Any ngspice failure
(exit status, "aborted", "timestep too small", an error line, a missing model), a sweep that does not finish,
or a failed measurement stops it with a non-zero exit status and a message.

## Files

- window.sh: the design constants, written once and sourced by every user (this bench, table.sh, the plot
  script, the model's fit bench). The control window is **0.20 to 0.50 V**: the loop filter's range in
  which the charge pump stays in compliance (kc_cp's header; The loop's design numbers). The full
  mode's points 0.20, 0.275, 0.35, 0.425, 0.50 V; Kvco at the centre, 0.35 V. The sweep's counts.
- table.sh: `table.sh DIR HEADER NETLIST OUT.csv VC...` writes the ring's table band,vc,f_ghz at the given
  control voltages, in DIR. The model's fit bench calls it in its own run folder (benches share this code,
  never its results).
- div_front.sh: `div_front.sh NETLIST` prints kc_div_front, the input stage of the netlist's own kc_div.
- run.sh: the bench: table.sh at the mode's control voltages, then `kcmeas bands` (and `kcmeas kvco`).

## The loads (review item 5)

The ring (kc_ring, split inputs tied, vca = vcb = vc) drives on op/on:
- kc_buf, its output loaded with 10 fF plus one wire load (0.15 fF x wirescale x cspread);
- kc_div's real input stage, extracted from the netlist's kc_div by div_front.sh: every element with a
  terminal on ckp or ckn, then every element on the nets they drive, and the capacitors whose terminals are
  all on kept nets or rails. From today's kc_div that is the 3+3-fin inverter on ckp (and its 8-fin second
  inverter), the 3+3-fin dummy inverter on ckn, and the wire loads of ckpb, ck and cknb: the old stand-in
  (2+2 fins, 0.3 fF) was lighter. The divider's counter behind ck (24 two-fin gates) is left out. Checked with
  the whole kc_div in its place (m = 16, counting, on its own supply; `OSC_DIV=full bash benches/osc/table.sh
  DIR HEADER NETLIST OUT.csv 0.35`, tt, the same 2.792 ps step from the probe): every one of the 16 bands
  within 13 ppm of the input stage's sweep (band 11: 4.089771 against 4.089784 GHz; band 15: 6.516946
  against 6.517032 GHz), for 4.3 times the CPU (234 against 54 s for the transient).
- wire loads 0.15 fF x wirescale x cspread on op and on (the parent level's, as in kc_analog).
Supplies: ring, buffer and divider stage each on their own source (vdd from the header).

## The measurement

One transient per control voltage; the band code steps inside it. The band pins are driven by a bench
stimulus, a counter on the buffer's output: an adc_bridge, an XSPICE divide-by-13 and four toggle flip-flops
(b0 the LSB, each clocked by the previous bit's complement), a dac_bridge with 20 ps edges. So each band
holds for exactly 13 output periods, counted, whatever its frequency (PWL sources would need the
frequencies in advance). The counter starts at band 15 (the ring's start-up slot, the cheapest one), then
steps 0, 1, ..., 15; a sixth flip-flop marks the second wrap and stops the transient (`stop when`), so the
run's length is set by the count too. The transient's time limit (17 slots at 0.5 GHz) is only a cap.

kcmeas sweep reads the band code at each rising edge of the buffer's output and measures each band on its
last slot: the first **3** periods after the change are dropped (settling), the next **8** are counted, by
count, never by time: f = 8 / (t(edge 11) - t(edge 3)). It also reports `settle_ppm_max` (the largest
difference between the mean periods of the counted window's two halves: how far from settled) and
`points_per_cycle_min` (the smallest ratio of period to the largest time step in a counted window).

Integration: trap. The maximum step is set per transient: a probe (the same deck, stopped after the start-up
slot, at 2 ps) measures band 15, the transient's fastest band (kcmeas freq, 8 periods after 4), and the sweep
runs at the step that gives it 55 points a cycle (the notes' 50 for frequency, with a margin): 3.3 and 2.4 ps
at tt (0.20 and 0.50 V), 4.6 and 3.4 ps at ss, 2.4 and 1.7 ps at ff. kcmeas sweep checks at least 50 on the
written time axis; a sweep that falls short runs once more with the step scaled to give 55. For scale: at tt,
band 11, a 2 ps step against 1 ps moved the frequency by -254 ppm, 3 ps by -680 ppm; the band figures are
percent-level. The slow bands get more points a cycle than they need; one step for the whole transient is
the price of one transient per control voltage.

Figures (`kcmeas bands --table tuning.csv --vlo 0.20 --vhi 0.50`): `fmin_ghz` (band 0 at the window's low
end), `fmax_ghz` (band 15 at its high end), `overlap_min_pct` = min over k of (fmax(k) - fmin(k+1)) /
fmin(k+1) x 100 with fmin/fmax over the window (negative for a gap), `worst_pair`, `monotonic`, `bands`. In
full mode also `kvco_ghz_per_v_bK` per band at 0.35 V (`kcmeas kvco`: the slope between the nearest control
voltages below and above, 0.275 and 0.425 V; both inputs together, so one half input has half of it) and its
min and max. Then `settle_ppm_max` and `points_per_cycle_min`, the worst over the transients, and the CPU
time of the bench and its children (bash `times`, on stderr).

## Results (schematic, noiseless; runs of 2026-12-19 on the commit that adds this section's figures)

Default mode (`make osc CORNER=...`, build/osc/CORNER), the sign-off rows (range_low: fmin at most 3.2 GHz,
range_high: fmax at least 4.8 GHz, band_overlap: at least 5%):

| corner | fmin_ghz (band 0, 0.20 V) | fmax_ghz (band 15, 0.50 V) | overlap_min_pct (pair) | settle_ppm_max | points a cycle (min) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1.656 | 7.621 | 21.8 (14/15) | 406 | 54.9 | 106 |
| ss | 0.975 | 5.388 | 16.8 (14/15) | 630 | 54.9 | 126 |
| ff | 2.909 | 10.43 | 25.1 (14/15) | 226 | 55.0 | 113 |

CPU: bash `times` of the bench and its children (two ngspice runs side by side), on this 8-core machine
shared with other runs (about 1 minute of wall time a corner). All three rows are met at every corner, with
the largest margin at ss for fmax (12%) and at ff for fmin (9%).

Full mode (`make osc-full CORNER=...`, build/osc/CORNER-full; 5 transients, 4 to 6 CPU minutes): the same
fmin, fmax and overlap (the window's ends are the same runs' points), and Kvco per band at 0.35 V (both
inputs together):

| corner | Kvco band 0 .. band 15 (GHz/V) | lock band: f at 0.35 V, Kvco |
|---|---|---|
| tt | 3.67 .. 9.72 | band 11: 4.090 GHz, 6.90 GHz/V |
| ss | 1.90 .. 6.19 | band 14: 4.047 GHz, 5.55 GHz/V |
| ff | 6.60 .. 13.38 | band 4: 4.088 GHz, 7.70 GHz/V |

The tuning curves: docs/plots/tuning_tt.png, tuning_ss.png, tuning_ff.png (scripts/plot_tuning.sh from
these runs). With the real loads band 11 at tt runs at 4.090 GHz at 0.35 V, 0.25% below the 4.100 GHz that
the lighter stand-in gave.
