# Wire loads doubled: make wire2x

No block of kiloclock-fracn is drawn (ASAP7 carries no analog layout here), so the layout step of the issue
"Analog margins" is this one: every estimated wire load doubled, every bench rerun, and each row's margin to
the specification's limit compared. Every local net of every block carries {cw} = 0.15 fF * wirescale *
cspread (the circuits' headers; the benches' own parent-level nets the same), and `make wire2x`
(scripts/wire2x.sh) runs every bench at wirescale = 1 and wirescale = 2 at tt, ss and ff, then compares
the specification's rows at both scales with `kcmeas margins` (meas/sub_margins.cpp, tests in
tests/meas/test_margins.cpp). It is a long sweep, not part of CI: the full run of 2026-12-19 took 393 CPU-minutes (the divider's
suite 23 and the DAC block bench 21 a run at tt are the longest after the loop) and 70 minutes of wall time on
this 8-core machine with 7 runs at once.

Benches run: the command benches osc, duty, pump, loop and model as the sign-off command runs them (each
corner's header from scripts/header.sh, the leaves from circuits/), and the block benches cmp, dac, div
(its suite without the stepped searches of the highest input frequency, KC_DIV_FMAX=0, which take about an
hour a corner), lf and pfdcp. Not run: compare (model_agreement: the model against the transistors, about 45
CPU-minutes a scale; its row is "not run" below), logic (the logic bench runs the model on the committed fits
and has no wire load), and the flow (not built).

Every figure here is from the schematic (ngspice on the transistor netlists) or the model (kcsim on the fit
made by the block benches in the same run), as the row's bench gives it; the runs are those listed at the
end, each with the commit it ran at. The generated part below (from "The rows" on) is make wire2x's output,
build/wire2x/margins.md and build/wire2x/blocks.md, copied here; scripts/wire2x.sh is its generator.

## The run of 2026-12-22: the 20 nm circuits (the issue "Every transistor on the kit's one 20 nm gate")

Every transistor at l=20n (kc_ring, kc_cp, kc_bias, kc_dac, kc_cmp and kc_pfd redrawn). Run here on this 8-core
machine: `WIRE2X_JOBS=6 make wire2x` at 90e2ab1 (02:28 UTC), stopped at 03:05 UTC so that CI could run alone
(its loops had finished; the runs it had under way were lost), then `WIRE2X_REUSE=1 WIRE2X_JOBS=7
WIRE2X_BENCHES="loop model spurs osc duty pump cmp dac lf pfdcp" bash scripts/wire2x.sh` at ca242a2 (03:46 to
04:26 UTC), which kept every run that had exited 0 and ran the rest. Between the two commits only the loop bench
changed (the largest step at tt 4 ps, a rerun at 2 ps after a non-zero exit; docs/failures/loop-tt-timestep-20n.md)
and pending: the loop at ss and ff and the model runs kept from 90e2ab1 are those benches as at ca242a2; the loop at
tt at both scales ran at ca242a2 (the first one, at 90e2ab1 at wirescale 1, had stopped as CI's had, and its run at
wirescale 2 was run again at ca242a2 for the same step at both scales). 380 CPU-minutes over the 60 runs (the
loops 168, the DAC block bench 57, the spurs 61, the model 47).

Not run: the divider's suite (benches/div), since kc_div did not change in this issue (its figures are those of the
full run of 2026-12-19, no longer in the tables below); loop_sq (the row sq_lock_typical: not a bench of make
wire2x); as before, the logic bench and the flow. One step by hand: the tables' tool (kcmeas margins) refused the
loop bench's figures, which print `cycles` twice (43, the cycles the phase measurement read, and 40, the run's
cycles from R3; a bench fault since the issue "Sign-off as the specification writes it", which the sign-off command
takes as its last value and CI did not catch); the first line of each loop run's build/wire2x/figs file was removed
by hand (awk) and the tables written again with WIRE2X_REUSE=1 (no run repeated). The bench's double print is not
fixed yet.

What it shows:
- **At 1x every figure is CI's of ca242a2** to the digits printed (the results table of README.md).
- **Every binding row that CI meets is met at 2x at every corner.** rows_missed_x1 = rows_missed_x2 = 3: the three
  are frac_spur_sq (tt / ss / ff -38.12 / -38.00 / -36.33 dBc at 1x, -38.60 / -39.58 / -38.34 at 2x), which is not
  met at either scale (signoff/pending).
- **The ring's range barely moves**: fmax at ss 5.635 -> 5.618 GHz, fmin at ff 2.360 -> 2.359 GHz, the worst overlap
  at ff 8.33 -> 8.30%: the 20 nm ring's footer stacks add 15 nodes, none on the ring's signal path.
- **The largest moves**: spe_loop at tt +1.19 ps (1.37 -> 2.56 ps; margin 22.4 ps), spe_pump +0.12 to +0.34 ps,
  duty by at most 0.04 points, the divider's power at ff +23% (0.0276 -> 0.0339 mW), model_agreement 2.07 -> 2.74%
  (tt), 1.86 -> 6.17% (ss), 9.43 -> 3.73% (ff), cancellation -0.07 / +0.88 / -0.12 dB, cal_error -0.08 / -0.01 /
  +0.36 points and lock_time +1.1 us at tt (the calibration's final trim code), the fractional spurs 0.5 to 2.0 dB
  lower.

## The runs before the 20 nm circuits

## What it shows

- **Every row holds at 2x, at every corner.** No binding row is missed at either scale (kcmeas margins:
  rows_missed_x1 = 0, rows_missed_x2 = 0 over the 47 row-corner pairs measured at both).
- **The ring's range barely moves**: fmax at ss 5.649 -> 5.631 GHz (-0.3%), fmin at ff 2.597 -> 2.595 GHz.
  The review's finding (ss band 15 lost 4.8 GHz with doubled wires, the 32 band-switch foot nodes in
  series with the off capacitors) is gone with the new ring of this issue: its bands are gate capacitors on
  shared, driven plates, and its 160-fin stages make 0.3 fF a node small against each node's own load.
- **The largest moves**: spe_loop by -0.76 to +0.49 ps (the loop's closed-loop mean; margin 22.9 ps or more),
  spe_pump by +0.14 to +0.28 ps, cancellation by -0.04 to -0.15 dB, duty by at most 0.05 points, the
  divider's power at ff by +23% (0.028 -> 0.034 mW; its input and internal nets are most of its load), the
  analog power at ff by +0.5%. The model's cal_error and lock_time move both ways by up to 0.33 points and
  2.1 us: the calibration's residual is a step of the 1.4% trim and its search windows, so a small change of
  the DAC's gain moves the final code by one.
- **frac_spur** (stretch) moves by -15.7 / +35.1 dB at ss and ff: the model's detection bound; it reports a
  bound whenever it finds no line (model/README.md), so its moves say nothing of the wires.
- **Two runs failed first and were rerun**: the DAC block bench at ff failed its operating point at both
  scales with the cascoded DAC of this issue (docs/failures/dac-bench-no-operating-point-ff.md, addendum);
  fixed in the bench (noopiter, rshunt = 1e9) and rerun with `WIRE2X_REUSE=1` at a4e7b6f (the tree's only
  uncommitted change then was the README, which no run reads).

## The rerun of 2026-12-20: the benches made cheaper (osc, duty, pump, model)

The oscillator, duty and pump benches and the model's fit were made cheaper after the full run below (docs/loop.md,
"CI's CPU: work made once a corner, and cheaper block benches"), so those four were run again at both scales
and every corner: `WIRE2X_BENCHES="osc duty pump model" WIRE2X_JOBS=4 make wire2x` at 9d859ef, then
`WIRE2X_REUSE=1` with the two fixes below (committed after it). The loop, the block benches and compare were
not rerun (their decks did not change; their rows below are of the full run). Every row of the four benches
is met at 2x at every corner (rows_missed_x1 = 0, rows_missed_x2 = 0 over the 34 row-corner pairs), and every
figure at 1x equals CI's of 55e4f9e to the digits printed there; the moves are those of the full run to
within 0.03 points, but the model's (below).

- **The model bench failed at every run** with "the sign-off command gave no header or netlist": make wire2x
  sets SIGNOFF_DIR alone, and the bench's fit sharing (benches/share.sh, since the issue's second session)
  demanded the sign-off command's header and netlist. Fixed in benches/model/run.sh: the fit is shared only
  when both are given; otherwise the bench makes its own fit from its own header and netlist, as by hand.
- **The pump bench at ff with doubled wires stopped its nominal deck** ("timestep too small" at 23.01 ns, a
  falling edge of the divider, trouble with node iref, under KLU and the sparse solver): the falling-edge
  combs of 10 ps (the CPU cut) were too coarse there. Fixed in benches/pump/run.sh: such a deck runs once
  more with the combs of before (5 ps from 40 ps before to 60 ps after each falling edge); at ff x2 that
  gave spe_3sigma_ps 4.957, the full run's figure (its combs were those). No other deck of the bench needed it.
- The model's rows move by as much as in the full run, and for the same reasons: cal_error and lock_time by up
  to 0.33 points and 2.1 us (the calibration's final trim code), frac_spur by the model's detection bound.

| row | corner | limit | at 1x | at 2x | margin at 1x | margin at 2x | move | at 2x |
|---|---|---|---|---|---|---|---|---|
| range_low | tt | <= 3.2 GHz | 2.199 | 2.196 | 1.001 | 1.004 | +0.002706 | met |
| range_low | ss | <= 3.2 GHz | 1.79 | 1.787 | 1.41 | 1.413 | +0.003733 | met |
| range_low | ff | <= 3.2 GHz | 2.596 | 2.594 | 0.6039 | 0.6059 | +0.002056 | met |
| range_high | tt | >= 4.8 GHz | 7.765 | 7.746 | 2.965 | 2.946 | -0.0189 | met |
| range_high | ss | >= 4.8 GHz | 5.649 | 5.631 | 0.8491 | 0.8314 | -0.01768 | met |
| range_high | ff | >= 4.8 GHz | 10.35 | 10.33 | 5.549 | 5.532 | -0.01694 | met |
| band_overlap | tt | >= 5 % | 10.44 | 10.47 | 5.443 | 5.474 | +0.0311 | met |
| band_overlap | ss | >= 5 % | 10.01 | 10.01 | 5.005 | 5.015 | +0.009269 | met |
| band_overlap | ff | >= 5 % | 9.935 | 9.94 | 4.935 | 4.94 | +0.005402 | met |
| duty_low | tt | >= 46 % | 49.5 | 49.45 | 3.495 | 3.446 | -0.04969 | met |
| duty_low | ss | >= 46 % | 49.41 | 49.38 | 3.405 | 3.377 | -0.02832 | met |
| duty_low | ff | >= 46 % | 49.48 | 49.43 | 3.477 | 3.434 | -0.04322 | met |
| duty_high | tt | <= 54 % | 50.51 | 50.5 | 3.488 | 3.501 | +0.01303 | met |
| duty_high | ss | <= 54 % | 50.58 | 50.6 | 3.42 | 3.398 | -0.02208 | met |
| duty_high | ff | <= 54 % | 50.48 | 50.46 | 3.518 | 3.536 | +0.0177 | met |
| spe_pump | tt | <= 25 ps | 6.12 | 6.351 | 18.88 | 18.65 | -0.2313 | met |
| spe_pump | ss | <= 25 ps | 8.656 | 8.923 | 16.34 | 16.08 | -0.2667 | met |
| spe_pump | ff | <= 25 ps | 4.813 | 4.957 | 20.19 | 20.04 | -0.1444 | met |
| jitter | ss | <= 16 ps rms | 1.506 | 1.526 | 14.49 | 14.47 | -0.0196 | met |
| cancellation | tt | >= 6 dB | 12.47 | 12.32 | 6.466 | 6.32 | -0.146 | met |
| cancellation | ss | >= 6 dB | 10.25 | 10.17 | 4.254 | 4.168 | -0.086 | met |
| cancellation | ff | >= 6 dB | 12.83 | 12.81 | 6.828 | 6.814 | -0.014 | met |
| lock_time | tt | <= 20 us | 12.29 | 12.28 | 7.715 | 7.719 | +0.004 | met |
| lock_time | ss | <= 20 us | 8.177 | 6.041 | 11.82 | 13.96 | +2.136 | met |
| lock_time | ff | <= 20 us | 12.26 | 12.3 | 7.743 | 7.699 | -0.044 | met |
| cal_error | tt | <= 2 % | 1.237 | 0.903 | 0.7629 | 1.097 | +0.3341 | met |
| cal_error | ss | <= 2 % | 0.6393 | 0.4574 | 1.361 | 1.543 | +0.1819 | met |
| cal_error | ff | <= 2 % | 0.9095 | 1.229 | 1.09 | 0.7711 | -0.3194 | met |
| ref_spur | tt | <= -35 dBc | -68.15 | -67.81 | 33.15 | 32.81 | -0.34 | met |
| ref_spur | ss | <= -35 dBc | -71.97 | -71.63 | 36.97 | 36.63 | -0.34 | met |
| ref_spur | ff | <= -35 dBc | -65.76 | -65.33 | 30.76 | 30.33 | -0.43 | met |
| frac_spur | tt | <= -40 dBc | -53 | -52.79 | 13 | 12.79 | -0.21 | met |
| frac_spur | ss | <= -40 dBc | -98.68 | -82.79 | 58.68 | 42.79 | -15.89 | met |
| frac_spur | ff | <= -40 dBc | -52.29 | -87.39 | 12.29 | 47.39 | +35.1 | met |

Runs (CPU of each, commit; "with uncommitted changes" are the two fixes above):

- x1 tt osc: exit 0, CPU 1.42 min, commit 9d859ef
- x1 tt duty: exit 0, CPU 1.17 min, commit 9d859ef
- x1 tt pump: exit 0, CPU 1.67 min, commit 9d859ef
- x1 tt model: exit 0, CPU 8.95 min, commit 9d859ef (with uncommitted changes)
- x1 ss osc: exit 0, CPU 1.38 min, commit 9d859ef
- x1 ss duty: exit 0, CPU 1.13 min, commit 9d859ef
- x1 ss pump: exit 0, CPU 1.73 min, commit 9d859ef
- x1 ss model: exit 0, CPU 8.90 min, commit 9d859ef (with uncommitted changes)
- x1 ff osc: exit 0, CPU 1.54 min, commit 9d859ef
- x1 ff duty: exit 0, CPU 1.11 min, commit 9d859ef
- x1 ff pump: exit 0, CPU 1.61 min, commit 9d859ef
- x1 ff model: exit 0, CPU 11.80 min, commit 9d859ef (with uncommitted changes)
- x2 tt osc: exit 0, CPU 1.45 min, commit 9d859ef
- x2 tt duty: exit 0, CPU 1.18 min, commit 9d859ef
- x2 tt pump: exit 0, CPU 1.72 min, commit 9d859ef
- x2 tt model: exit 0, CPU 8.95 min, commit 9d859ef (with uncommitted changes)
- x2 ss osc: exit 0, CPU 1.35 min, commit 9d859ef
- x2 ss duty: exit 0, CPU 1.14 min, commit 9d859ef
- x2 ss pump: exit 0, CPU 1.69 min, commit 9d859ef
- x2 ss model: exit 0, CPU 9.00 min, commit 9d859ef (with uncommitted changes)
- x2 ff osc: exit 0, CPU 1.55 min, commit 9d859ef
- x2 ff duty: exit 0, CPU 1.09 min, commit 9d859ef
- x2 ff pump: exit 0, CPU 2.37 min, commit 9d859ef (with uncommitted changes)
- x2 ff model: exit 0, CPU 11.56 min, commit 9d859ef (with uncommitted changes)

## The rows (generated by make wire2x; the run of 2026-12-22)

Tables written 2026-12-22 04:26 UTC; benches: loop model spurs osc duty pump cmp dac lf pfdcp; corners: tt ss ff (each run's commit in the list below). Margin: value - min, or max - value (positive when met); move: margin at 2x - margin at 1x.

| row | corner | limit | at 1x | at 2x | margin at 1x | margin at 2x | move | at 2x |
|---|---|---|---|---|---|---|---|---|
| range_low | tt | <= 3.2 GHz | 2.037 | 2.034 | 1.163 | 1.166 | +0.002544 | met |
| range_low | ss | <= 3.2 GHz | 1.696 | 1.693 | 1.504 | 1.507 | +0.002883 | met |
| range_low | ff | <= 3.2 GHz | 2.36 | 2.359 | 0.8398 | 0.8409 | +0.00111 | met |
| range_high | tt | >= 4.8 GHz | 7.607 | 7.588 | 2.807 | 2.788 | -0.01895 | met |
| range_high | ss | >= 4.8 GHz | 5.635 | 5.618 | 0.8349 | 0.8175 | -0.01736 | met |
| range_high | ff | >= 4.8 GHz | 10.22 | 10.2 | 5.419 | 5.4 | -0.0191 | met |
| band_overlap | tt | >= 5 % | 9.097 | 9.111 | 4.097 | 4.111 | +0.01363 | met |
| band_overlap | ss | >= 5 % | 8.804 | 8.822 | 3.804 | 3.822 | +0.01876 | met |
| band_overlap | ff | >= 5 % | 8.331 | 8.304 | 3.331 | 3.304 | -0.02737 | met |
| duty_low | tt | >= 46 % | 49.57 | 49.59 | 3.567 | 3.589 | +0.02139 | met |
| duty_low | ss | >= 46 % | 49.33 | 49.34 | 3.332 | 3.339 | +0.00699 | met |
| duty_low | ff | >= 46 % | 49.76 | 49.77 | 3.757 | 3.773 | +0.01535 | met |
| duty_high | tt | <= 54 % | 50.76 | 50.79 | 3.244 | 3.206 | -0.03783 | met |
| duty_high | ss | <= 54 % | 50.68 | 50.71 | 3.32 | 3.286 | -0.03418 | met |
| duty_high | ff | <= 54 % | 50.96 | 50.98 | 3.035 | 3.017 | -0.01851 | met |
| spe_loop | tt | <= 25 ps | 1.371 | 2.56 | 23.63 | 22.44 | -1.189 | met |
| spe_loop | ss | <= 25 ps | 1.136 | 1.012 | 23.86 | 23.99 | +0.1248 | met |
| spe_loop | ff | <= 25 ps | 2.163 | 2.197 | 22.84 | 22.8 | -0.03351 | met |
| spe_pump | tt | <= 25 ps | 5.802 | 6.005 | 19.2 | 19 | -0.2029 | met |
| spe_pump | ss | <= 25 ps | 7.742 | 8.084 | 17.26 | 16.92 | -0.3423 | met |
| spe_pump | ff | <= 25 ps | 4.934 | 5.054 | 20.07 | 19.95 | -0.1207 | met |
| lock_typical | tt | >= 1 | 1 | 1 | 0 | 0 | +0 | met |
| lock_corners | tt | >= 1 | 1 | 1 | 0 | 0 | +0 | met |
| lock_corners | ss | >= 1 | 1 | 1 | 0 | 0 | +0 | met |
| lock_corners | ff | >= 1 | 1 | 1 | 0 | 0 | +0 | met |
| power_analog | ff | <= 8 mW | 2.298 | 2.308 | 5.702 | 5.692 | -0.009585 | met |
| power_logic | tt | <= 0.2 mW | not run | not run |  |  |  | not run |
| power_ring | ff | <= 2 mW | 1.718 | 1.72 | 0.2818 | 0.2796 | -0.002137 | met |
| power_divider | ff | <= 0.6 mW | 0.02758 | 0.0339 | 0.5724 | 0.5661 | -0.006318 | met |
| power_buffer | ff | <= 0.8 mW | 0.2704 | 0.2707 | 0.5296 | 0.5293 | -0.0003312 | met |
| power_pump_dac_bias | ff | <= 0.3 mW | 0.2418 | 0.2421 | 0.05823 | 0.05795 | -0.0002831 | met |
| power_pfd_comparator | ff | <= 0.1 mW | 0.04045 | 0.04096 | 0.05955 | 0.05904 | -0.0005156 | met |
| jitter | ss | <= 16 ps rms | 1.452 | 1.474 | 14.55 | 14.53 | -0.0217 | met |
| cancellation | tt | >= 6 dB | 12.51 | 12.44 | 6.512 | 6.438 | -0.074 | met |
| cancellation | ss | >= 6 dB | 9.16 | 10.04 | 3.16 | 4.039 | +0.879 | met |
| cancellation | ff | >= 6 dB | 13.18 | 13.06 | 7.181 | 7.063 | -0.118 | met |
| lock_time | tt | <= 20 us | 6.113 | 7.201 | 13.89 | 12.8 | -1.088 | met |
| lock_time | ss | <= 20 us | 8.289 | 8.289 | 11.71 | 11.71 | +0 | met |
| lock_time | ff | <= 20 us | 6.113 | 6.113 | 13.89 | 13.89 | +0 | met |
| cal_error | tt | <= 2 % | 1.033 | 0.9539 | 0.9671 | 1.046 | +0.07897 | met |
| cal_error | ss | <= 2 % | 1.207 | 1.194 | 0.7934 | 0.806 | +0.01257 | met |
| cal_error | ff | <= 2 % | 0.9302 | 1.294 | 1.07 | 0.7063 | -0.3635 | met |
| ref_spur | tt | <= -35 dBc | -65.02 | -64.7 | 30.02 | 29.7 | -0.32 | met |
| ref_spur | ss | <= -35 dBc | -70.39 | -69.21 | 35.39 | 34.21 | -1.18 | met |
| ref_spur | ff | <= -35 dBc | -62.86 | -62.45 | 27.86 | 27.45 | -0.41 | met |
| frac_spur | tt | <= -40 dBc | -30.62 | -31.69 | -9.38 | -8.31 | +1.07 | missed (stretch) |
| frac_spur | ss | <= -40 dBc | -30.84 | -32.38 | -9.16 | -7.62 | +1.54 | missed (stretch) |
| frac_spur | ff | <= -40 dBc | -29.21 | -30.48 | -10.79 | -9.52 | +1.27 | missed (stretch) |
| frac_spur_lin | tt | <= -50 dBc | no figure | no figure |  |  |  | no figure |
| frac_spur_lin | ss | <= -50 dBc | no figure | no figure |  |  |  | no figure |
| frac_spur_lin | ff | <= -50 dBc | no figure | no figure |  |  |  | no figure |
| model_agreement | tt | <= 20 % | 2.074 | 2.735 | 17.93 | 17.27 | -0.6607 | met |
| model_agreement | ss | <= 20 % | 1.86 | 6.168 | 18.14 | 13.83 | -4.308 | met |
| model_agreement | ff | <= 20 % | 9.427 | 3.733 | 10.57 | 16.27 | +5.694 | met |
| logic_failures | tt | <= 0 | not run | not run |  |  |  | not run |
| logic_calfail | tt | >= 1 | not run | not run |  |  |  | not run |
| flow_violations | tt | <= 0 | not run | not run |  |  |  | not run |
| slack_slow | tt | >= 0 ns | not run | not run |  |  |  | not run |
| slack_fast | tt | >= 0 ns | not run | not run |  |  |  | not run |
| sq_lock_typical | tt | >= 1 | not run | not run |  |  |  | not run |
| lock_time_sq | tt | <= 20 us | 7.201 | 5.537 | 12.8 | 14.46 | +1.664 | met |
| lock_time_sq | ss | <= 20 us | 7.201 | 7.201 | 12.8 | 12.8 | +0 | met |
| lock_time_sq | ff | <= 20 us | 5.537 | 5.537 | 14.46 | 14.46 | +0 | met |
| jitter_sq | ss | <= 16 ps rms | 1.767 | 1.8 | 14.23 | 14.2 | -0.0331 | met |
| frac_spur_sq | tt | <= -50 dBc | -38.12 | -38.6 | -11.88 | -11.4 | +0.48 | MISSED |
| frac_spur_sq | ss | <= -50 dBc | -38 | -39.58 | -12 | -10.42 | +1.58 | MISSED |
| frac_spur_sq | ff | <= -50 dBc | -36.33 | -38.34 | -13.67 | -11.66 | +2.01 | MISSED |
| frac_spur_sq_stretch | tt | <= -60 dBc | -38.12 | -38.6 | -21.88 | -21.4 | +0.48 | missed (stretch) |
| frac_spur_sq_stretch | ss | <= -60 dBc | -38 | -39.58 | -22 | -20.42 | +1.58 | missed (stretch) |
| frac_spur_sq_stretch | ff | <= -60 dBc | -36.33 | -38.34 | -23.67 | -21.66 | +2.01 | missed (stretch) |
| out_gate_pulse | tt | >= 45 % | not run | not run |  |  |  | not run |
| out_gate_pulse | ss | >= 45 % | not run | not run |  |  |  | not run |
| out_gate_pulse | ff | >= 45 % | not run | not run |  |  |  | not run |
| out_gate_quiet | tt | <= 0 | not run | not run |  |  |  | not run |
| out_gate_quiet | ss | <= 0 | not run | not run |  |  |  | not run |
| out_gate_quiet | ff | <= 0 | not run | not run |  |  |  | not run |

Runs (exit status; a failed run files no figures):

- x1 tt loop: exit 0, CPU 26.86 min, commit ca242a2
- x1 tt model: exit 0, CPU 8.18 min, commit 90e2ab1
- x1 tt spurs: exit 0, CPU 10.78 min, commit ca242a2
- x1 tt osc: exit 0, CPU 0.98 min, commit ca242a2
- x1 tt duty: exit 0, CPU 0.98 min, commit ca242a2
- x1 tt pump: exit 0, CPU 1.81 min, commit ca242a2
- x1 tt cmp: exit 0, CPU 1.41 min, commit ca242a2
- x1 tt dac: exit 0, CPU 18.67 min, commit ca242a2
- x1 tt lf: exit 0, CPU 0.02 min, commit ca242a2
- x1 tt pfdcp: exit 0, CPU 5.71 min, commit ca242a2
- x1 ss loop: exit 0, CPU 24.01 min, commit 90e2ab1
- x1 ss model: exit 0, CPU 6.91 min, commit 90e2ab1
- x1 ss spurs: exit 0, CPU 10.13 min, commit ca242a2
- x1 ss osc: exit 0, CPU 0.95 min, commit ca242a2
- x1 ss duty: exit 0, CPU 0.94 min, commit ca242a2
- x1 ss pump: exit 0, CPU 1.75 min, commit ca242a2
- x1 ss cmp: exit 0, CPU 1.39 min, commit ca242a2
- x1 ss dac: exit 0, CPU 4.93 min, commit ca242a2
- x1 ss lf: exit 0, CPU 0.02 min, commit ca242a2
- x1 ss pfdcp: exit 0, CPU 1.41 min, commit ca242a2
- x1 ff loop: exit 0, CPU 34.23 min, commit 90e2ab1
- x1 ff model: exit 0, CPU 8.47 min, commit ca242a2
- x1 ff spurs: exit 0, CPU 11.39 min, commit ca242a2
- x1 ff osc: exit 0, CPU 1.08 min, commit ca242a2
- x1 ff duty: exit 0, CPU 1.00 min, commit ca242a2
- x1 ff pump: exit 0, CPU 1.83 min, commit ca242a2
- x1 ff cmp: exit 0, CPU 1.36 min, commit ca242a2
- x1 ff dac: exit 0, CPU 4.87 min, commit ca242a2
- x1 ff lf: exit 0, CPU 0.02 min, commit ca242a2
- x1 ff pfdcp: exit 0, CPU 1.37 min, commit ca242a2
- x2 tt loop: exit 0, CPU 22.81 min, commit ca242a2
- x2 tt model: exit 0, CPU 7.97 min, commit 90e2ab1
- x2 tt spurs: exit 0, CPU 10.19 min, commit ca242a2
- x2 tt osc: exit 0, CPU 0.99 min, commit ca242a2
- x2 tt duty: exit 0, CPU 0.98 min, commit ca242a2
- x2 tt pump: exit 0, CPU 1.85 min, commit ca242a2
- x2 tt cmp: exit 0, CPU 1.30 min, commit ca242a2
- x2 tt dac: exit 0, CPU 18.48 min, commit ca242a2
- x2 tt lf: exit 0, CPU 0.02 min, commit ca242a2
- x2 tt pfdcp: exit 0, CPU 5.68 min, commit ca242a2
- x2 ss loop: exit 0, CPU 23.38 min, commit 90e2ab1
- x2 ss model: exit 0, CPU 6.52 min, commit 90e2ab1
- x2 ss spurs: exit 0, CPU 8.65 min, commit ca242a2
- x2 ss osc: exit 0, CPU 0.95 min, commit ca242a2
- x2 ss duty: exit 0, CPU 0.98 min, commit ca242a2
- x2 ss pump: exit 0, CPU 1.89 min, commit ca242a2
- x2 ss cmp: exit 0, CPU 1.42 min, commit ca242a2
- x2 ss dac: exit 0, CPU 4.60 min, commit ca242a2
- x2 ss lf: exit 0, CPU 0.02 min, commit ca242a2
- x2 ss pfdcp: exit 0, CPU 1.44 min, commit ca242a2
- x2 ff loop: exit 0, CPU 36.35 min, commit 90e2ab1
- x2 ff model: exit 0, CPU 8.43 min, commit ca242a2
- x2 ff spurs: exit 0, CPU 10.13 min, commit ca242a2
- x2 ff osc: exit 0, CPU 1.03 min, commit ca242a2
- x2 ff duty: exit 0, CPU 0.99 min, commit ca242a2
- x2 ff pump: exit 0, CPU 2.11 min, commit ca242a2
- x2 ff cmp: exit 0, CPU 1.31 min, commit ca242a2
- x2 ff dac: exit 0, CPU 5.00 min, commit ca242a2
- x2 ff lf: exit 0, CPU 0.03 min, commit ca242a2
- x2 ff pfdcp: exit 0, CPU 1.47 min, commit ca242a2
