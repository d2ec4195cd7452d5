# Wire loads doubled: make wire2x

No block of kiloclock-fracn is drawn (ASAP7 carries no analog layout here), so the layout step of the issue
"Analog margins" is this one: every estimated wire load doubled, every bench rerun, and each row's margin to
the specification's limit compared. Every local net of every block carries {cw} = 0.15 fF * wirescale *
cspread (the circuits' headers; the benches' own parent-level nets the same), and `make wire2x`
(scripts/wire2x.sh) runs every bench at wirescale = 1 and wirescale = 2 at tt, ss and ff, then compares
the specification's rows at both scales with `kcmeas margins` (meas/sub_margins.cpp, tests in
tests/meas/test_margins.cpp). It is a long sweep, not part of CI: this run took 393 CPU-minutes (the divider's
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

## The rows (generated by make wire2x; the full run of 2026-12-19)

Tables written 2026-12-19 19:06 UTC; benches: loop model osc duty pump cmp dac div lf pfdcp; corners: tt ss ff (each run's commit in the list below). Margin: value - min, or max - value (positive when met); move: margin at 2x - margin at 1x.

| row | corner | limit | at 1x | at 2x | margin at 1x | margin at 2x | move | at 2x |
|---|---|---|---|---|---|---|---|---|
| range_low | tt | <= 3.2 GHz | 2.2 | 2.197 | 1 | 1.003 | +0.002911 | met |
| range_low | ss | <= 3.2 GHz | 1.791 | 1.788 | 1.409 | 1.412 | +0.003481 | met |
| range_low | ff | <= 3.2 GHz | 2.597 | 2.595 | 0.6025 | 0.6048 | +0.002282 | met |
| range_high | tt | >= 4.8 GHz | 7.765 | 7.746 | 2.965 | 2.946 | -0.01867 | met |
| range_high | ss | >= 4.8 GHz | 5.649 | 5.631 | 0.8492 | 0.831 | -0.01818 | met |
| range_high | ff | >= 4.8 GHz | 10.35 | 10.33 | 5.551 | 5.533 | -0.01727 | met |
| band_overlap | tt | >= 5 % | 10.43 | 10.43 | 5.426 | 5.432 | +0.006413 | met |
| band_overlap | ss | >= 5 % | 9.993 | 9.994 | 4.993 | 4.994 | +0.001713 | met |
| band_overlap | ff | >= 5 % | 9.907 | 9.909 | 4.907 | 4.909 | +0.002134 | met |
| duty_low | tt | >= 46 % | 49.49 | 49.45 | 3.491 | 3.447 | -0.04409 | met |
| duty_low | ss | >= 46 % | 49.41 | 49.37 | 3.406 | 3.374 | -0.03241 | met |
| duty_low | ff | >= 46 % | 49.49 | 49.44 | 3.486 | 3.436 | -0.05008 | met |
| duty_high | tt | <= 54 % | 50.52 | 50.5 | 3.48 | 3.499 | +0.01952 | met |
| duty_high | ss | <= 54 % | 50.58 | 50.6 | 3.416 | 3.397 | -0.01904 | met |
| duty_high | ff | <= 54 % | 50.49 | 50.45 | 3.514 | 3.545 | +0.03146 | met |
| spe_loop | tt | <= 25 ps | 0.1016 | 0.6862 | 24.9 | 24.31 | -0.5846 | met |
| spe_loop | ss | <= 25 ps | 2.094 | 1.607 | 22.91 | 23.39 | +0.4869 | met |
| spe_loop | ff | <= 25 ps | 0.6731 | 1.433 | 24.33 | 23.57 | -0.7598 | met |
| spe_pump | tt | <= 25 ps | 6.119 | 6.35 | 18.88 | 18.65 | -0.2315 | met |
| spe_pump | ss | <= 25 ps | 8.66 | 8.939 | 16.34 | 16.06 | -0.2781 | met |
| spe_pump | ff | <= 25 ps | 4.812 | 4.957 | 20.19 | 20.04 | -0.1444 | met |
| lock_typical | tt | >= 1 | 1 | 1 | 0 | 0 | +0 | met |
| lock_corners | tt | >= 1 | 1 | 1 | 0 | 0 | +0 | met |
| lock_corners | ss | >= 1 | 1 | 1 | 0 | 0 | +0 | met |
| lock_corners | ff | >= 1 | 1 | 1 | 0 | 0 | +0 | met |
| power_analog | ff | <= 8 mW | 2.046 | 2.057 | 5.954 | 5.943 | -0.01027 | met |
| power_logic | tt | <= 0.2 mW | not run | not run |  |  |  | not run |
| power_logic | ss | <= 0.2 mW | not run | not run |  |  |  | not run |
| power_logic | ff | <= 0.2 mW | not run | not run |  |  |  | not run |
| power_ring | ff | <= 2 mW | 1.746 | 1.748 | 0.2541 | 0.2518 | -0.002273 | met |
| power_divider | ff | <= 0.6 mW | 0.02758 | 0.03391 | 0.5724 | 0.5661 | -0.006334 | met |
| power_buffer | ff | <= 0.8 mW | 0.04505 | 0.0459 | 0.7549 | 0.7541 | -0.0008529 | met |
| power_pump_dac_bias | ff | <= 0.3 mW | 0.1842 | 0.1844 | 0.1158 | 0.1156 | -0.0002827 | met |
| power_pfd_comparator | ff | <= 0.1 mW | 0.04369 | 0.04422 | 0.05631 | 0.05578 | -0.000524 | met |
| jitter | ss | <= 16 ps rms | 1.513 | 1.522 | 14.49 | 14.48 | -0.0091 | met |
| cancellation | tt | >= 6 dB | 12.39 | 12.29 | 6.395 | 6.294 | -0.101 | met |
| cancellation | ss | >= 6 dB | 10.27 | 10.12 | 4.269 | 4.123 | -0.146 | met |
| cancellation | ff | >= 6 dB | 12.83 | 12.79 | 6.831 | 6.792 | -0.039 | met |
| lock_time | tt | <= 20 us | 12.29 | 12.28 | 7.715 | 7.719 | +0.004 | met |
| lock_time | ss | <= 20 us | 8.189 | 6.041 | 11.81 | 13.96 | +2.148 | met |
| lock_time | ff | <= 20 us | 12.3 | 12.3 | 7.699 | 7.699 | +0 | met |
| cal_error | tt | <= 2 % | 1.237 | 0.903 | 0.7626 | 1.097 | +0.3344 | met |
| cal_error | ss | <= 2 % | 0.6391 | 0.4573 | 1.361 | 1.543 | +0.1818 | met |
| cal_error | ff | <= 2 % | 0.9133 | 1.229 | 1.087 | 0.7711 | -0.3155 | met |
| ref_spur | tt | <= -35 dBc | -68.22 | -67.85 | 33.22 | 32.85 | -0.37 | met |
| ref_spur | ss | <= -35 dBc | -71.92 | -71.7 | 36.92 | 36.7 | -0.22 | met |
| ref_spur | ff | <= -35 dBc | -65.72 | -65.32 | 30.72 | 30.32 | -0.4 | met |
| frac_spur | tt | <= -40 dBc | -52.99 | -52.79 | 12.99 | 12.79 | -0.2 | met |
| frac_spur | ss | <= -40 dBc | -98.56 | -82.86 | 58.56 | 42.86 | -15.7 | met |
| frac_spur | ff | <= -40 dBc | -52.31 | -87.38 | 12.31 | 47.38 | +35.07 | met |
| model_agreement | tt | <= 20 % | not run | not run |  |  |  | not run |
| model_agreement | ss | <= 20 % | not run | not run |  |  |  | not run |
| model_agreement | ff | <= 20 % | not run | not run |  |  |  | not run |
| logic_failures | tt | <= 0 | not run | not run |  |  |  | not run |
| logic_calfail | tt | >= 1 | not run | not run |  |  |  | not run |
| flow_violations | tt | <= 0 | not run | not run |  |  |  | not run |
| slack_slow | tt | >= 0 ns | not run | not run |  |  |  | not run |
| slack_fast | tt | >= 0 ns | not run | not run |  |  |  | not run |

Runs (exit status; a failed run files no figures):

- x1 tt loop: exit 0, CPU 14.96 min, commit 442f42c
- x1 tt model: exit 0, CPU 5.41 min, commit 442f42c
- x1 tt osc: exit 0, CPU 2.50 min, commit 442f42c
- x1 tt duty: exit 0, CPU 0.87 min, commit 442f42c
- x1 tt pump: exit 0, CPU 1.77 min, commit 442f42c
- x1 tt cmp: exit 0, CPU 1.60 min, commit 442f42c
- x1 tt dac: exit 0, CPU 20.58 min, commit 442f42c
- x1 tt div: exit 0, CPU 26.41 min, commit 442f42c
- x1 tt lf: exit 0, CPU 0.03 min, commit 442f42c
- x1 tt pfdcp: exit 0, CPU 5.14 min, commit 442f42c
- x1 ss loop: exit 0, CPU 13.72 min, commit 442f42c
- x1 ss model: exit 0, CPU 4.51 min, commit 442f42c
- x1 ss osc: exit 0, CPU 2.25 min, commit 442f42c
- x1 ss duty: exit 0, CPU 0.95 min, commit 442f42c
- x1 ss pump: exit 0, CPU 1.88 min, commit 442f42c
- x1 ss cmp: exit 0, CPU 1.48 min, commit 442f42c
- x1 ss dac: exit 0, CPU 5.36 min, commit 442f42c
- x1 ss div: exit 0, CPU 23.43 min, commit 442f42c
- x1 ss lf: exit 0, CPU 0.02 min, commit 442f42c
- x1 ss pfdcp: exit 0, CPU 1.20 min, commit 442f42c
- x1 ff loop: exit 0, CPU 19.91 min, commit 442f42c
- x1 ff model: exit 0, CPU 7.07 min, commit 442f42c
- x1 ff osc: exit 0, CPU 2.33 min, commit 442f42c
- x1 ff duty: exit 0, CPU 1.08 min, commit 442f42c
- x1 ff pump: exit 0, CPU 1.68 min, commit 442f42c
- x1 ff cmp: exit 0, CPU 1.47 min, commit 442f42c
- x1 ff dac: exit 0, CPU 5.13 min, commit a4e7b6f (with uncommitted changes)
- x1 ff div: exit 0, CPU 23.43 min, commit 442f42c
- x1 ff lf: exit 0, CPU 0.02 min, commit 442f42c
- x1 ff pfdcp: exit 0, CPU 1.57 min, commit 442f42c
- x2 tt loop: exit 0, CPU 13.68 min, commit 442f42c
- x2 tt model: exit 0, CPU 5.27 min, commit 442f42c
- x2 tt osc: exit 0, CPU 2.51 min, commit 442f42c
- x2 tt duty: exit 0, CPU 0.91 min, commit 442f42c
- x2 tt pump: exit 0, CPU 1.79 min, commit 442f42c
- x2 tt cmp: exit 0, CPU 1.51 min, commit 442f42c
- x2 tt dac: exit 0, CPU 20.82 min, commit 442f42c
- x2 tt div: exit 0, CPU 26.08 min, commit 442f42c
- x2 tt lf: exit 0, CPU 0.02 min, commit 442f42c
- x2 tt pfdcp: exit 0, CPU 5.31 min, commit 442f42c
- x2 ss loop: exit 0, CPU 13.52 min, commit 442f42c
- x2 ss model: exit 0, CPU 4.60 min, commit 442f42c
- x2 ss osc: exit 0, CPU 1.94 min, commit 442f42c
- x2 ss duty: exit 0, CPU 0.98 min, commit 442f42c
- x2 ss pump: exit 0, CPU 1.78 min, commit 442f42c
- x2 ss cmp: exit 0, CPU 1.51 min, commit 442f42c
- x2 ss dac: exit 0, CPU 5.25 min, commit 442f42c
- x2 ss div: exit 0, CPU 23.50 min, commit 442f42c
- x2 ss lf: exit 0, CPU 0.02 min, commit 442f42c
- x2 ss pfdcp: exit 0, CPU 1.35 min, commit 442f42c
- x2 ff loop: exit 0, CPU 19.79 min, commit 442f42c
- x2 ff model: exit 0, CPU 7.85 min, commit 442f42c
- x2 ff osc: exit 0, CPU 2.09 min, commit 442f42c
- x2 ff duty: exit 0, CPU 1.01 min, commit 442f42c
- x2 ff pump: exit 0, CPU 1.58 min, commit 442f42c
- x2 ff cmp: exit 0, CPU 1.32 min, commit 442f42c
- x2 ff dac: exit 0, CPU 5.06 min, commit a4e7b6f (with uncommitted changes)
- x2 ff div: exit 0, CPU 23.07 min, commit 442f42c
- x2 ff lf: exit 0, CPU 0.03 min, commit 442f42c
- x2 ff pfdcp: exit 0, CPU 1.39 min, commit 442f42c

Every other figure of every run, 1x against 2x (the model's fit keys, wall times and solver counts left
out): docs/wire2x-figures.md.
