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
  script, the model's fit bench). The control window is **0.28 to 0.42 V** (the project's design constant
  from the issue "Analog margins" on: the loop locks inside it at every corner and word, and pump and DAC
  match inside it; it replaced 0.20 to 0.50 V, the pump's whole compliance). The full mode's points 0.28,
  0.315, 0.35, 0.385, 0.42 V (also the model fit's ring, pump and DAC voltages); Kvco at the centre, 0.35 V.
  The sweep's counts.
- table.sh: `table.sh DIR HEADER NETLIST OUT.csv VC...` writes the ring's table band,vc,f_ghz at the given
  control voltages, in DIR. The model's fit bench calls it in its own run folder (benches share this code,
  never its results).
- div_front.sh: `div_front.sh NETLIST` prints kc_div_front, the input stage of the netlist's own kc_div.
- run.sh: the bench: table.sh at the mode's control voltages, then `kcmeas bands` (and `kcmeas kvco`).

## The loads (review item 5)

The ring (kc_ring, split inputs tied, vca = vcb = vc) drives on op/on:
- kc_buf, its output loaded with 50 fF plus one wire load (0.15 fF x wirescale x cspread): a clock-tree root
  buffer's input and about 100 um of wire (10 fF before the issue "A clock for a real clock tree"; the results below are of the 10 fF load
  unless a row says otherwise);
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

Three transients per control voltage (OSC_SPLIT "12:15 6:11 0:5", benches/osc/window.sh: bands 12..15,
6..11 and 0..5, each at the step of its own fastest band; one transient of all 16 bands before 2026-12-20);
the band code steps inside each. The band pins are driven by a bench stimulus, a counter on the buffer's
output: an adc_bridge, an XSPICE divide-by-6 (OSC_SLOT; 13 before) and four toggle flip-flops (b0 the LSB,
each clocked by the previous bit's complement), a dac_bridge with 20 ps edges. So each band holds for exactly
6 output periods, counted, whatever its frequency (PWL sources would need the frequencies in advance). A part
starts the counter at the band below its lowest (band 15 for bands 0..5: the ring's start-up slot), and stops
as the band above its highest begins (`stop when`; the top part at the wrap), so the run's length is set by
the count too. The transient's time limit (17 slots at 0.5 GHz) is only a cap.

kcmeas sweep reads the band code at each rising edge of the buffer's output and measures each band on its
last slot: the first **1** period after the change is dropped (settling), the next **4** are counted, by
count, never by time: f = 4 / (t(edge 5) - t(edge 1)) (3 and 8 before 2026-12-20: window.sh's comment gives
the change's effect). It also reports `settle_ppm_max` (the largest
difference between the mean periods of the counted window's two halves: how far from settled) and
`points_per_cycle_min` (the smallest ratio of period to the largest time step in a counted window).

Integration: trap. The maximum step is set per transient: a probe (the same deck, stopped after the start-up
slot, at 2 ps) measures band 15, the fastest band (kcmeas freq, 4 periods after 1), and the top part
runs at the step that gives it 55 points a cycle, each other part at the step that gives the band above it
55 (its frequency from the part before) (the notes' 50 for frequency, with a margin): 3.3 and 2.4 ps
at tt (0.20 and 0.50 V), 4.6 and 3.4 ps at ss, 2.4 and 1.7 ps at ff. kcmeas sweep checks at least 50 on the
written time axis; a sweep that falls short runs once more with the step scaled to give 55. For scale: at tt,
band 11, a 2 ps step against 1 ps moved the frequency by -254 ppm, 3 ps by -680 ppm; the band figures are
percent-level. The split gives the slow bands fewer points a cycle than one transient at band 15's step did
(up to 180 there), so they read 0.04 to 0.05% lower (window.sh).

Figures (`kcmeas bands --table tuning.csv --vlo 0.28 --vhi 0.42`): `fmin_ghz` (band 0 at the window's low
end), `fmax_ghz` (band 15 at its high end), `overlap_min_pct` = min over k of (fmax(k) - fmin(k+1)) /
fmin(k+1) x 100 with fmin/fmax over the window (negative for a gap), `worst_pair`, `monotonic`, `bands`. In
full mode also `kvco_ghz_per_v_bK` per band at 0.35 V (`kcmeas kvco`: the slope between the nearest control
voltages below and above, 0.315 and 0.385 V; both inputs together, so one half input has half of it) and its
min and max. Then `settle_ppm_max` and `points_per_cycle_min`, the worst over the transients, and the CPU
time of the bench and its children (bash `times`, on stderr).

## Results (schematic, noiseless; runs of 2026-12-22 on the 20 nm ring of issue 26)

The ring of circuits/kc_ring.sp (122 transistors, every one at l=20n: single-gate stages and band
capacitors, footers in 2-high stacks; its header) over the control window 0.28 to 0.42 V. Rows: range_low
(fmin at most 3.2 GHz), range_high (fmax at least 4.8 GHz), band_overlap (at least 5%):

| corner | fmin_ghz (band 0, 0.28 V) | fmax_ghz (band 15, 0.42 V) | overlap_min_pct (pair) | settle_ppm_max | points a cycle (min) | CPU (s) |
|---|---|---|---|---|---|---|
| tt, full mode | 2.037 | 7.607 | 9.10 (0/1) | 437 | 55.0 | 137 |
| ss, full mode | 1.696 | 5.635 | 8.80 (0/1) | 432 | 55.1 | 135 |
| ff, full mode | 2.360 | 10.22 | 8.33 (0/1) | 530 | 55.0 | 144 |
| tt, `signoff sim signoff/kiloclock.toml osc --corner tt` (OSC_JOBS=1), 800f617, 01:08 UTC | 2.037 | 7.607 | 9.10 (0/1) | 437 | 55.0 | 54 |
| ss, the same, 01:09 UTC | 1.696 | 5.635 | 8.80 (0/1) | 256 | 55.1 | 53 |
| ff, the same, 01:10 UTC | 2.360 | 10.22 | 8.33 (0/1) | 530 | 55.0 | 58 |
| ss, the planted fault layout_ring_band_array_routes: `signoff sim ... osc --corner ss` on a copy of 800f617 with the patch applied (OSC_JOBS=1), 01:10 UTC: range_high missed | 1.521 | **4.633** | 9.07 (0/1) | | | |
| the 56 nm ring before (107 transistors; full mode, c44cd7c, 2026-12-20): tt | 2.199 | 7.765 | 10.44 (0/1) | 848 | 55.0 | 207 |
| the 56 nm ring before: ss | 1.790 | 5.649 | 10.01 (0/1) | 617 | 55.1 | 207 |
| the 56 nm ring before: ff | 2.596 | 10.35 | 9.93 (0/1) | 1040 | 55.0 | 223 |

The full-mode lines: `benches/osc/run.sh CORNER full` with OSC_JOBS=1 and SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set to a scratch folder (/tmp, not kept) holding scripts/header.sh's header and this
kc_ring's device lines (byte for byte those of commit dfb0408, whose header was the 56 nm ring's) with
kc_buf and kc_div, 2026-12-22 00:31 to 00:37 UTC, three runs side by side. The sign-off lines: `signoff sim
signoff/kiloclock.toml osc --corner C` on the commit named there. The fault line: the same default run with
the patch's 8 route capacitors (10 fF x wirescale x cspread on each ring node) added, 00:35 UTC: range_high
catches it (4.633 against 4.8 GHz; 4.64 on the 56 nm ring), and so did the sign-off command on the patched copy
(the fault line of the table). Margins: fmax 17.4% above 4.8 GHz at ss, fmin
26.3% below 3.2 GHz at ff, the worst overlap 8.33% (ff, bands 0 and 1) against 5%. The band steps at the
window's centre: 7.5 to 9.5% (tt), 6.5 to 9.6% (ss), 8.4 to 9.8% (ff).

Kvco per band at 0.35 V (`kcmeas kvco`, the slope between 0.315 and 0.385 V, both inputs together; GHz/V) and
the frequency at 0.35 V (GHz), band 0 .. 15 (the full-mode runs above):

| corner | | b0 | b1 | b2 | b3 | b4 | b5 | b6 | b7 | b8 | b9 | b10 | b11 | b12 | b13 | b14 | b15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | f | 2.183 | 2.392 | 2.608 | 2.834 | 3.070 | 3.318 | 3.581 | 3.857 | 4.150 | 4.462 | 4.795 | 5.153 | 5.543 | 5.964 | 6.424 | 6.930 |
| tt | Kvco | 2.70 | 3.50 | 4.28 | 5.05 | 5.81 | 6.54 | 7.27 | 7.97 | 8.64 | 9.27 | 9.88 | 10.47 | 11.02 | 11.54 | 12.02 | 12.44 |
| ss | f | 1.827 | 2.001 | 2.180 | 2.364 | 2.552 | 2.746 | 2.950 | 3.159 | 3.376 | 3.604 | 3.843 | 4.095 | 4.364 | 4.648 | 4.953 | 5.281 |
| ss | Kvco | 2.22 | 2.81 | 3.35 | 3.86 | 4.32 | 4.74 | 5.12 | 5.46 | 5.76 | 6.01 | 6.24 | 6.43 | 6.60 | 6.74 | 6.85 | 6.93 |
| ff | f | 2.516 | 2.760 | 3.016 | 3.288 | 3.577 | 3.886 | 4.221 | 4.577 | 4.964 | 5.384 | 5.845 | 6.353 | 6.921 | 7.552 | 8.265 | 9.078 |
| ff | Kvco | 3.02 | 3.97 | 4.91 | 5.87 | 6.84 | 7.83 | 8.85 | 9.87 | 10.92 | 11.98 | 13.05 | 14.13 | 15.23 | 16.33 | 17.41 | 18.43 |

Kvco / f at 0.35 V over the bands nearest 3.2 to 4.8 GHz there: tt (bands 4..10) 1.89 to 2.08 /V, ss (7..14)
1.38 to 1.74 /V, ff (2..8) 1.63 to 2.20 /V (the 56 nm ring: tt 1.95 to 2.15, ss 1.28 to 1.81, ff 1.61 to
2.24; the loop's bandwidth goes with Kvco / f: Kvco / N = (Kvco / f) fref). The band nearest each output
frequency at vmid (about vdd / 2: 0.35, 0.3325, 0.3675 V) and the lock voltage in it, from these tables
(linear between the table's points):

| corner | 3.2 GHz: band, lock vc | 4.1 GHz | 4.8 GHz |
|---|---|---|---|
| tt | 5, 0.331 V | 8, 0.344 V | 10, 0.351 V |
| ss | 8, 0.321 V | 11, 0.351 V | 14, 0.330 V |
| ff | 2, 0.384 V | 5, 0.375 V | 7, 0.371 V |

The model (`signoff sim signoff/kiloclock.toml model --corner C`, its own fit of this ring, 2026-12-22)
locked at words 12.8 / 16.4 / 19.2 in bands 5 / 8 / 10 at 0.332 / 0.344 / 0.351 V (tt) and 8 / 11 / 14 at
0.321 / 0.351 / 0.330 V (ss), the table's choices, and 2 / 5 / 7 at 0.384 / 0.375 / 0.371 V (ff), the table's too; the loop bench at ff
(`signoff sim signoff/kiloclock.toml loop --corner ff`) locked in band 5 at 0.375 V. The tuning-curve plots
(docs/plots/tuning_CORNER.png) are of the 20 nm ring: make osc-full and make plot-tuning at each corner on commit
ca242a2, 2026-12-22.
