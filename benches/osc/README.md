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

## Results (schematic, noiseless; runs of 2026-12-19 on the ring of the issue "Analog margins")

The ring of circuits/kc_ring.sp (107 transistors: bands of MOS capacitance and footer current) over the
control window 0.28 to 0.42 V. Full mode (`bash benches/osc/run.sh CORNER full`, build/osc/CORNER-full; 5
transients) gives the sign-off rows too (the window's ends are the same runs' points). Rows: range_low (fmin
at most 3.2 GHz), range_high (fmax at least 4.8 GHz), band_overlap (at least 5%):

| corner | fmin_ghz (band 0, 0.28 V) | fmax_ghz (band 15, 0.42 V) | overlap_min_pct (pair) | settle_ppm_max | points a cycle (min) | CPU, full mode (s) |
|---|---|---|---|---|---|---|
| tt | 2.199 | 7.765 | 10.44 (0/1) | 848 | 55.0 | 207 |
| ss | 1.790 | 5.649 | 10.01 (0/1) | 617 | 55.1 | 207 |
| ff | 2.596 | 10.35 | 9.93 (0/1) | 1040 | 55.0 | 223 |
| tt, before the CPU cut (13 periods a band, 3 dropped, 8 counted; one transient) | 2.200 | 7.768 | 10.43 (0/1) | 113 | 55.0 | 256 |
| ss, before the CPU cut | 1.791 | 5.651 | 9.99 (0/1) | 118 | 55.1 | 263 |
| ff, before the CPU cut | 2.598 | 10.35 | 9.91 (0/1) | 207 | 55.0 | 333 |
| ss, KC_WIRESCALE=2 (default mode) | 1.788 | 5.633 | 10.00 (0/1) | | | 97 |
| ss, kc_buf for 50 fF, 50 fF load (default mode, the issue "A clock for a real clock tree") | 1.790 | 5.651 | 10.01 (0/1) | 263 | 55.0 | 87 |
| ff, kc_buf for 50 fF, 50 fF load (default mode, the issue "A clock for a real clock tree") | 2.596 | 10.35 | 9.95 (0/1) | 360 | 55.0 | 94 |

The two lines of the issue "A clock for a real clock tree": `make osc CORNER=ss` and `make osc CORNER=ff` in the worktree of that issue's buffer repair
(build/osc/CORNER, not kept; commit 2d9785c's circuits and benches, two cores shared with the loop bench): the
new kc_buf has the same input inverters, so the ring's rows move by at most 0.04 points of overlap and 0.002 GHz
(ss's fmax 17.7% above 4.8 GHz as before, ff's fmin 18.9% below 3.2 GHz, the worst overlap 9.95% at ff against
5%); tt was not rerun. The first three lines: `make osc-full CORNER=tt` (and ss, ff) at c44cd7c, 2026-12-20, the three side by side
with a helper's two ngspice runs (6 periods a band, 1 dropped, 4 counted, split in three transients a voltage:
benches/osc/window.sh); each row equals the default mode's of CI's run of 55e4f9e to the digits printed. The
settling figure grows with one period dropped instead of three; it is the spread of the counted periods, not
a row. docs/plots/tuning_CORNER.png were redrawn from these runs (scripts/plot_tuning.sh), and since from
fresh `make osc-full` runs on c09a182 (README.md, "The plots").
CPU: bash `times` of the bench and its children (user + system; two ngspice runs side by side), on this
8-core machine shared with other runs. The default mode (two transients) at ss with doubled wires took 97 s;
the previous ring's default mode took 106 to 126 s (its table here before; the cause of the difference was
not looked into). Margins: fmax 17.7% above 4.8 GHz at ss (17.4% with doubled wires: -0.3%; the band
capacitors' plates are driven, so their wire loads do not reach a ring node), fmin 18.8% below 3.2 GHz at ff,
the worst overlap 9.91% (ff, bands 0 and 1, where the current step is the largest). The band steps at the
window's centre: 5.7 to 10.0% (ss), 6.6 to 10.3% (tt), 7.6 to 10.8% (ff), the largest at the bottom, near-
geometric (the previous ring at ss: 4.9 to 17.6%, the largest at the top).

Kvco per band at 0.35 V (`kcmeas kvco`, the slope between 0.315 and 0.385 V, both inputs together; GHz/V) and
the frequency at 0.35 V (GHz), band 0 .. 15:

| corner | | b0 | b1 | b2 | b3 | b4 | b5 | b6 | b7 | b8 | b9 | b10 | b11 | b12 | b13 | b14 | b15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | f | 2.369 | 2.613 | 2.863 | 3.118 | 3.381 | 3.652 | 3.931 | 4.222 | 4.524 | 4.840 | 5.171 | 5.519 | 5.887 | 6.278 | 6.695 | 7.141 |
| tt | Kvco | 3.24 | 4.24 | 5.19 | 6.08 | 6.91 | 7.69 | 8.41 | 9.06 | 9.65 | 10.18 | 10.64 | 11.03 | 11.35 | 11.61 | 11.79 | 11.90 |
| ss | f | 1.941 | 2.143 | 2.346 | 2.550 | 2.755 | 2.962 | 3.172 | 3.385 | 3.602 | 3.824 | 4.053 | 4.289 | 4.533 | 4.788 | 5.055 | 5.336 |
| ss | Kvco | 2.60 | 3.32 | 3.96 | 4.52 | 5.00 | 5.40 | 5.73 | 5.99 | 6.19 | 6.33 | 6.43 | 6.49 | 6.50 | 6.49 | 6.45 | 6.38 |
| ff | f | 2.779 | 3.065 | 3.363 | 3.673 | 3.998 | 4.338 | 4.696 | 5.075 | 5.477 | 5.906 | 6.364 | 6.858 | 7.392 | 7.972 | 8.607 | 9.308 |
| ff | Kvco | 3.77 | 4.93 | 6.08 | 7.20 | 8.29 | 9.35 | 10.39 | 11.38 | 12.35 | 13.26 | 14.12 | 14.92 | 15.65 | 16.29 | 16.80 | 17.16 |

Kvco / f at 0.35 V over the bands that hold 3.2 to 4.8 GHz there: tt (bands 3..9) 1.95 to 2.15 /V, ss (6..14)
1.28 to 1.81 /V, ff (1..7) 1.61 to 2.24 /V (the loop's bandwidth goes with Kvco / f: Kvco / N = (Kvco / f)
fref). The band nearest each output frequency at vmid (about vdd / 2: 0.35, 0.3325, 0.3675 V) and the lock
voltage in it, from these tables (linear between the table's points):

| corner | 3.2 GHz: band, lock vc | 4.1 GHz | 4.8 GHz | half a band step / Kvco (worst) |
|---|---|---|---|---|
| tt | 3, 0.363 V | 7, 0.336 V | 9, 0.346 V | 22 mV |
| ss | 7, 0.321 V | 11, 0.324 V | 14, 0.316 V | 19 mV |
| ff | 1, 0.374 V | 4, 0.361 V | 6, 0.359 V | 29 mV |

So with the search at vmid the lock voltage stays within vmid +- 29 mV (0.30 to 0.40 V), inside the window,
at every corner and word. The model (benches/model/run.sh CORNER on this ring, build/model/CORNER: w12p8.txt,
on.txt, w19p2.txt) locked at words 12.8 / 16.4 / 19.2 in bands 4 / 7 / 9 at 0.323 / 0.337 / 0.346 V (tt),
8 / 12 / 14 at 0.288 / 0.292 / 0.316 V (ss) and 1 / 4 / 6 at 0.375 / 0.362 / 0.360 V (ff): at ss one band above
the table's choice at two words, 8 and 12 mV inside the window's low end. In kcsim's series (ss, word 16.4) the
held filter voltage moved between 0.287 and 0.364 V during the search (hold = 1, vmid 0.334 V), so the search
sees the ring up to about 7% away from its vmid frequency, a band step: that hold error, not the table, sets
the worst lock voltage here. The tuning curves: scripts/plot_tuning.sh from these runs (not redrawn here).
