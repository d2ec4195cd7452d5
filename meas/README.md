# kcmeas: the measurement tool of kiloclock-fracn

C++17, built by `make meas` (build/meas/kcmeas) and tested by `make meas-test`
(tests/meas/test_*.cpp, one program a subcommand file, each closing with "N passed,
M failed"; meas-test's last line sums them). Sources: wave.{h,cpp} (wrdata reader,
edges, trapezoid integral), figures.{h,cpp} (one function for each of the first six
subcommands), kcmeas.cpp (command line), cli.h (options and the registry through
which each later subcommand, meas/sub_NAME.cpp, adds itself).

## Input

An ngspice `wrdata` file written after `set wr_singlescale` and `set wr_vecnames`:
a header of names (first `time`), then rows of numbers. Columns are found by name,
case-blind (`v(ref)`, `i(vdd_ring)`). A repeated time point is accepted, a
decreasing one is not. Missing file or column, empty file, no header, a row with
the wrong field count, a non-number (nan and inf included), fewer than 2 rows, or
too few edges/cycles for the figure asked: a message on stderr, nothing on
stdout, exit status 1 (2 for a usage error).

Output: `name = number` lines, `%.10g`.

## Edges

A rising edge is the upward crossing of `--vth` (default 0.35 V), its time
interpolated linearly between the two samples around it. After an edge the
detector is re-armed only when the signal has gone below `vth - hyst`, with
`hyst = 0.2 * vth` (70 mV at 0.35 V) unless `--hyst V` is given, so ringing
around the threshold counts once. At the start it is armed only if the first
sample is below `vth - hyst` (a signal that starts high gives no edge until it
has gone low). Falling edges are the mirror image (re-armed above `vth + hyst`).

## Subcommands

```
kcmeas loop --wave F [--ref v(ref)] [--div v(divo)] [--vth 0.35] [--hyst V]
            [--fref 250e6] [--nfrac 16.4] [--window 20]
            [--supply NAME=COLUMN ...] [--vdd 0.7] [--series out.csv]
            [--settle-ps 5] [--ppm 200] [--slip-ps 500] [--pattern E.csv]
kcmeas freq --wave F --sig COLUMN [--vth 0.35] [--hyst V] [--skip 5] [--cycles 10]
kcmeas edge --wave F --sig COLUMN --nth N [--after S] [--vth 0.35] [--hyst V]
kcmeas bands --table F.csv [--vlo V] [--vhi V]
kcmeas intervals --wave F --expect 16,17,15,... [--clk v(ckp)] [--div v(divo)]
            [--vth 0.35] [--hyst V] [--skip 0]
kcmeas charge --wave F --current COLUMN --t0 S --period S --periods N
```

### loop

Each ref rising edge is paired with the nearest div rising edge if
|t_div - t_ref| < Tref/2, Tref = 1/fref (a div edge nearest to two ref edges
stays with the closer). pe = t_div - t_ref, positive when the divider is late
(docs/conventions.md). Over the last `window` paired cycles (fails if fewer):

- `phase_mean_ps` signed mean of pe; `spe_mean_ps` = |phase_mean_ps|;
  `phase_final_ps` mean of the last 5 pe (all of them if window < 5); `pe_rms_ps` = sqrt(mean(pe^2)) (about
  zero, so it includes the mean); `pe_max_ps` largest |pe|;
- `drift_ps` = mean of the last floor(window/2) pe - mean of the first
  floor(window/2) (an odd window leaves the middle cycle out);
- `fdiv_err_ppm` = (Tdiv / Tref - 1) * 1e6, Tdiv = (the window's last div edge - the div
  edge `window` div periods before it, counted in div edges) / `window`: whole periods, so a
  fractional modulator's zero-mean pattern whose period divides the window drops out (the
  span of the window's own edges, one period fewer, carried E(last) - E(first) and read
  1400 ppm on a settled loop); a divider edge before the window is needed;
  `fout_ghz` = nfrac / Tdiv / 1e9;
- `locked`, see below; `cycles` = paired cycles in the whole file;
- per `--supply NAME=COLUMN`: `NAME_mw` = -(1/(tb - ta)) * integral of i dt * vdd * 1e3
  over ta = first and tb = last ref edge of the window (trapezoid over the file's
  own steps, ends interpolated); ngspice reports a source that delivers power with
  a negative current, so a delivering supply gives a positive mW. `power_mw` = sum
  (printed only with at least one --supply).
- `--series out.csv`: `k,t_ref_ns,pe_ps` for every paired cycle of the file.

**Lock criterion.** The run counts as locked when, over the last `window`
paired reference cycles, the mean phase error of the second half differs from
that of the first half by less than `--settle-ps` (5 ps), the mean divider
frequency is within `--ppm` (200 ppm) of the reference, and no cycle has a phase
error of `--slip-ps` (500 ps) or more in magnitude. A cycle slip of more than
half a reference period shows as a missing pair and a divider frequency error.

`--pattern E.csv` (the loop bench in both modulator modes, its figures as measured beside them as raw_): a CSV
whose header names k, t_ref_ns
and E (other columns ignored), one row a paired cycle of the file in the order of `--series` (k = 0, 1, ...;
each row's t_ref_ns within 1 ps of that cycle's reference edge, else an error, as a row count that differs
from the paired cycles). Every pe is then taken less E * Tvco (Tvco = 1 / (nfrac * fref)) before any figure,
and Tdiv less (E(last) - E(first)) * Tvco / window, E(first) the pattern at the paired cycle whose divider
edge is the one `window` periods before the last (it must be paired). The figures then describe the loop's
own phase: for a modulator whose pattern has no period dividing the window, the pattern would stay in the
half-window means and in the whole periods (the segmented quantizer's random one; the MASH's at most words:
at 19.199, FRAC 13042, E moves by about one VCO period over 20 whole periods, 2552 ppm in the known-answer
test of tests/meas/test_meas.cpp, 2662 ppm in the review's transistor run). The series (`--series`) stays as
measured.

### freq

After `skip` rising edges, over exactly `cycles` periods (needs skip+cycles+1
rising edges): `freq_ghz`, `period_ps` (mean), `duty_pct` = sum of high times
(rising edge to the next falling edge, which must come before the next rising
edge) / span * 100.

### edge

The time of the `nth` rising edge later than `--after` (default: from the start of the file), as `edge_s`,
and `edges`, the count of rising edges after that time. Fewer than `nth` such edges is an error. The loop
bench uses it for the divider's first modulated edge in its preset run.

### bands

CSV with the header `band,vc,f_ghz`, rows in any order. Only rows with
vlo <= vc <= vhi count (no limit if not given). Per band fmin and fmax over vc.
Prints `bands` (count), `fmin_ghz` (lowest band's fmin), `fmax_ghz` (highest
band's fmax), `overlap_min_pct` = min over k of (fmax(k) - fmin(k+1)) / fmin(k+1) * 100
(negative for a gap), `worst_pair` (its k; the lowest k on a tie), `monotonic`
(1 if fmin and fmax both rise strictly with band). Fails on a band missing
between the lowest and highest, fewer than 2 vc values in a band, a single band,
a malformed row, a non-integer or negative band, a frequency <= 0.

### intervals

The divider bench (benches/div) counts the divider's intervals with it. Counts clk rising edges in (div edge j, div edge j+1] after `skip` div edges;
interval j is compared with expect[j mod len] (the first counted div edge
starts the list). Prints `count` (intervals), `errors`, `first_error` (index,
-1 if none), `high_periods_min`/`high_periods_max` (div rising to falling edge
in mean clock periods over the counted span, rounded to 0.01), `clk_period_ps`.

### charge

Q_p = integral of the current over [t0 + p T, t0 + (p+1) T], p = 0..periods-1.
Prints `charge_fc` (mean Q_p in fC) and `charge_spread_fc` (max - min). Sign is
ngspice's: i(vx) is positive for current that flows into the source's positive
terminal and through it to its negative terminal, so charge_fc > 0 is charge
delivered into the + terminal. Fails if the span leaves the record.

### qlin

```
kcmeas qlin --dt D1,D2,... --q Q1,Q2,... [--name NAME]
```

(meas/sub_spe.cpp; the pump mismatch bench, benches/pump, whose statistics over the seeds are `kcmeas spread`'s.)
`qlin`: a least-squares line through
(dt, Q) points (phase in ps, charge a period in fC): `NAME_gain`, `NAME_offset` (its zero crossing, -Q0 / gain),
`NAME_resid_max` (the largest |residual|), `NAME_gain_centre` (the slope between the nearest points below and
above dt = 0) and `NAME_centre_ratio` (that slope over the line's: a dead zone gives well below 1), `NAME_points`.
Errors (status 1): a non-number or an empty item in a list, lists of unequal length, fewer than 3 points, no point on one side of dt = 0, phases that do not vary (qlin).

### step

```
kcmeas step --tr TR.csv --model MODEL.csv [--tr-first 3] [--model-first 0] [--cycles N]
            [--step-ps 20] [--nfrac 16.4] [--fref 250e6] [--e-from own|model|tr]
```

(meas/sub_step.cpp.) Compares two responses to the same phase step point by point: the transistor loop's
(`kcmeas loop --series`, with E added by the compare bench) and the model's (`build/kcsim --step --series`).
Each CSV has a header naming k, t_ref_ns, pe_ps and optionally E (the modulator's phase pattern in VCO periods;
pe = E * Tvco + the loop's own response, Tvco = 1 / (nfrac * fref)). The step's cycle i is row tr-first + i of
one and row model-first + i of the other. phi(i) = pe(i) - E(i) * Tvco, each run with its own E (`own`; a series
without E takes the other's: one Verilated logic, one word, one start; where both have E they must agree);
d(i) = phi_tr(i) - phi_model(i).

- `step_error_pct` = 100 * sqrt(mean d(i)^2) / step_ps: the rms point-by-point difference as a share of the
  step; an offset, a wrong gain, a wrong sign or a pattern one cycle off all show (a mean could hide them).
- `step_max_err_ps` max |d(i)| and `step_max_err_cycle` its i (the first on a tie); `step_mean_err_ps` mean d(i)
  (for the record); `step_tr_first_ps`, `step_model_first_ps` phi(0) of each; `step_cycles`.

Errors (status 1, a message naming the file and line): a missing file or column, a row with the wrong field
count or a non-number (nan included), k not counting up by one, a reference period more than 1% off Tref (a slip
or a missing pair), series of unequal length (without --cycles) or shorter than --cycles, two E columns that
differ, no E at all, fewer than 2 cycles.

### sat

```
kcmeas sat --table F --vlo V --vhi V --vlock V --up BLOCK.DEV --dn BLOCK.DEV [--case NAME] [--report OUT]
```

(meas/sub_sat.cpp; tests/meas/test_sat.cpp.) The saturation margins of the pump bench's DC deck
(benches/pump/sat_deck.sh). F: lines `sat CASE VCTRL_MV BLOCK DEV ROLE VDS VDSAT IDS GM GDS` (VDS signed so that
a saturated device has VDS > 0, ROLE source or cascode). Margin = VDS - VDSAT. Over the rows in [vlo, vhi] (all
cases), per block B (the subcircuit without "kc_"): `sat_min_mv_B`, `sat_neg_B` (devices whose smallest margin is
below zero), `sat_lock_mv_B` (the smallest at vlock); `sat_min_mv`, `sat_lock_mv`, `sat_neg` over all blocks;
`devices`, `points`. The pump's currents in case NAME (c1t16) from the IDS of --up and --dn: `icp_up_ua_X`,
`icp_dn_ua_X`, `icp_mis_pct_X` = 200 (up - dn) / (up + dn) for X = vlo, vhi, vlock. --report writes a markdown
table, one line a device (its smallest margin with case and voltage, gm/gds there, its margin at vlock).
Errors (status 1): a missing file, no rows, a row with the wrong field count or not starting with `sat`, a
non-number or non-finite number, a role other than source and cascode, a repeated (case, voltage, device), a
device with no row in the window or at vlock, no row of --up or --dn at vlo, vhi or vlock in the case, a pump
current that is not positive; status 2 for a missing option or vlo not below vhi.

### drive

```
kcmeas drive --wave F --sig COLUMN --vdd V [--skip 1] [--cycles 2] [--hyst V] [--supply NAME=COLUMN ...]
```

(meas/sub_drive.cpp; tests/meas/test_drive.cpp.) A clock at the far end of a route (the drive-table bench,
benches/route). The window runs from rising edge skip+1 to rising edge skip+cycles+1 of COLUMN at vth = vdd / 2.
Prints kcmeas freq's `freq_ghz`, `period_ps`, `duty_pct` on those edges (the same code), `vmin_v` / `vmax_v`
(the lowest and highest sample in the window), `swing_v`, `rise_ps` / `fall_ps` (20-80% of the window's own
swing, vmin + 0.2 and 0.8 swing, from the last crossing of the first level before each counted edge at vth to
the first crossing of the second after it; the mean over the `cycles` rising and falling edges of the window)
and `rise_max_ps` / `fall_max_ps` (their largest); for each `--supply NAME=COLUMN` (a current column, ngspice's
sign) `NAME_avg_ma` = - integral / span and `NAME_peak_ma` = - the most negative sample, in mA, both positive
while the source delivers. Errors (status 1): a missing file or column, a garbled wave, fewer than
skip + cycles + 1 rising edges (a swing that never crosses vdd / 2 included), a 20% or 80% crossing not in the
record; status 2 for a missing option, vdd not positive, cycles < 1, skip < 0, a --supply not NAME=COLUMN or
a NAME twice.

### running

```
kcmeas running --wave F --p COLUMN --n COLUMN --window S [--hyst 0.1] [--min-edges 3]
```

(meas/sub_running.cpp; tests/meas/test_running.cpp; the power-up bench, benches/powerup.) Whether a
pseudo-differential ring runs at the end of a record. d = p - n; its rising edges are upward crossings of 0,
re-armed only below -hyst (so a ring latched with p = n, or a wobble smaller than hyst, gives none). The window is
the record's last S seconds. `running` (1 with at least min_edges edges in the window), `edges_window`, `freq_ghz`
((edges - 1) over the window's first to last edge; 0 with fewer than 2), `swing_v` (max - min of d in the window),
`start_ns` (the first edge of the last unbroken train: back from the last edge while each interval is at most
twice the window's median; -1 with fewer than 2 edges in the window), `edges_total`, `p_end_v`, `n_end_v` (the
last sample). Errors (status 1): a missing file or column, a garbled file, a window longer than the record;
status 2 for a window or hysteresis not positive, min_edges below 2, a missing option.

### spread

```
kcmeas spread --table F.csv --column NAME [--k 3]
```

(meas/sub_spread.cpp.) The sample statistics of one figure over mismatch seeds (the duty bench, benches/duty).
F.csv: a header whose first name is `seed`, then one row a seed (an integer, each at most once) with a number in
every column. Over column NAME: `count`, `mean`, `sigma` (sample standard deviation, n - 1), `low` = mean - k
sigma, `high` = mean + k sigma, `min`, `max`, `seed_min`, `seed_max` (the first such seed in file order on a
tie). Errors (status 1): a missing file or column, an empty file, a header not starting with `seed`, a row with
the wrong field count, a non-number (nan included), a seed that is not an integer or repeats, fewer than 2 rows;
status 2 for `--k` not positive or a missing option.

### gate and quiet

```
kcmeas gate --wave F [--out v(out)] [--en v(en)] [--vth 0.35] [--hyst V] [--off-bound 4]
kcmeas quiet --wave F [--sig v(out)] [--vth 0.35] [--hyst V]
```

(meas/sub_gate.cpp; tests/meas/test_gate.cpp.) The output gate's figures (the gate bench, benches/gate) from one
transient of the gated clock and its enable, which must start low. The enable's edges with hysteresis; out's
edges every crossing of vth with none, so that a runt of small swing is a pulse of its width. `period_ps` (the
median rising-edge interval inside the on windows), `min_pulse_pct` (the shortest interval between two edges of
out, high or low, over the record, in % of the period; the off stretches count, and are long), `min_high_pct`,
`min_low_pct`, `edges_while_off` (out's edges before the first rise, and from off_bound periods after each fall
to the next rise), `edges_before_on`, `on_latency_max_periods` / `on_latency_min_periods` (the first edge after
each rise), `off_latency_max_periods` (the last edge before each off window's end, from the fall), `stops_high`,
`phase_gap_rise_pct` / `phase_gap_fall_pct` (the largest gap between the enable's edges' phases against the last
whole rising edge of its on window, around the period), `en_rises`, `en_falls`. Errors (status 1): a missing file
or column, a garbled file, the enable starting high (a swapped polarity), no whole enable pulse, rises and falls
out of order, an off stretch shorter than off_bound + 1 periods, fewer than 3 periods inside the on windows, an
output that never starts after a rise or never stops after a fall (an edge within the last period of the off
window); status 2 for off_bound below 1. `quiet`: `edges` (crossings both ways, with hysteresis), `max_v`,
`min_v` of one column (the gated output with its enable low throughout).
