# The fit's PFD offset was measured with edges and a voltage the loop does not have

**Seen:** model_agreement (step_error_pct, model against schematic, 40 cycles from R3) was 21.7% at tt,
10.7% at ss and 22.1% at ff, from `KC_CYCLES=40 KC_BAND=B KC_FIT_JOBS=1 KC_RUNDIR=DIR bash
benches/compare/run.sh CORNER` with B = 7, 12 and 4 (the bands kcsim's search picks at word 16.4 on each
corner's own fit). The fit's pfd_offset_ps was -2.06 / -3.24 / -1.08 ps (tt / ss / ff), and kcsim's step
(`build/kcsim --fit FIT --step ...`, the compare bench's step 3) settles at -2.15 / -4.30 / -1.16 ps after
300 to 400 cycles. The schematic loop's phase less E Tvco was still rising at cycle 39 and ended at +1.57 /
-4.31 / +1.95 ps (signed phase_mean_ps over the last 20 of 43 reference cycles +0.42 / -5.57 / +0.26 ps).
Re-running kcsim on the same fit with only pfd_offset_ps changed, as a diagnosis and not as a fit, gave the
least step_error_pct near +2 ps at tt (7.6%), -3 ps at ss (10.6%) and +3 ps at ff (2.1%).

**Cause:** the fit's PFD bench (benches/model/fit.sh, bench pfd) drove both PFD inputs with 20 ps tanh edges
(tau 9.1 ps) and held the filter halves at 0.35 V. The static offset of kc_pfd + kc_cp is a timing skew
between the two inputs' paths, and it moves with each edge's shape and with the filter voltage:
- the loop's reference is the loop bench's tanh(30 sin(2 pi fref t)), about 47 ps from 10 to 90%
  (tau 21.2 ps at the crossing); kc_div's output edge in the loop rises in 14.4 ps at tt, 21.7 ps at ss and
  11.3 ps at ff (10 to 90%, the div bench's wave);
- the bands lock at 0.338 / 0.293 / 0.362 V, not 0.35 V, and at ss the offset falls by 2.7 ps from 0.35 to
  0.293 V, where the pump's static up/dn mismatch over the overlap (what the model already took from the pump
  table) makes only 0.65 ps of it.

Scratch decks (the fit's pfd.sp with the edges' time constants and the halves' voltage edited; schematic,
one deck each; not committed): at tt, 0.35 V, the offset was -2.07 ps with the fit's edges, +1.53 ps with the
loop's reference edge alone, +2.71 ps with the reference and a 6.2 ps tanh divider edge, +2.88 ps with kc_div
itself (clocked at 4 GHz) driving the PFD's div input; at 0.338 V +2.62 ps. At ss: -3.24 ps (the fit's edges,
0.35 V), -5.98 ps (the fit's edges, 0.293 V), +0.31 ps (the loop's reference edge alone, 0.35 V), +0.23 ps
(that and a 9.3 ps tanh divider edge, 0.35 V), -2.52 ps (the same edges, 0.293 V). The charge into the other half (lfb) was under 0.001 fC a period in every deck.

**Fix (benches/model/fit.sh bench pfd, model/pfd.h, pfd.cpp, fit.h, fit.cpp, loop.cpp):**
- the PFD deck's reference edge has the loop bench's slope (tau = 1/(30 2 pi fref) = 21.2 ps); its divider
  edge has kc_div's measured 10-90% rise (tau = rise / 2.197), from the div bench's wave, which now runs first
  inside the pfd job (kc_div itself in the PFD deck gave 0.17 ps more at tt but cost 140 s of CPU a deck
  against 14 s);
- one deck at each of the control window's five points (the pump table's): the fit holds pfd_vc_v and one
  pfd_offset_ps a point; kcsim takes the offset at the voltage of the half the pump is steered into at each
  divider edge (held at the end points outside them). A fit with one pfd_offset_ps reads as before.

New offsets (`KC_FIT_ONLY=pfd bash benches/model/fit.sh DIR CORNER step`, schematic), at 0.28 / 0.315 /
0.35 / 0.385 / 0.42 V: tt 1.97 / 2.31 / 2.57 / 2.90 / 3.51 ps, ss -2.74 / -1.05 / 0.64 / 2.38 / 4.48 ps, ff
3.01 / 3.18 / 3.32 / 3.45 / 3.59 ps. Whole step-subset fits with the fix (`KC_FIT_JOBS=1 bash benches/model/fit.sh DIR CORNER step`, the three
corners side by side) gave the same PFD keys and every other key as before; kcsim on them settles at +2.44 / -2.52 / +3.23
ps, and step_error_pct against the same transistor series (model against schematic, the compare bench's
steps 3 and 4 by hand, no transistor rerun) is 8.4% at tt, 13.2% at ss and 2.5% at ff (from 21.7, 10.7 and
22.1%). From cycle 15 on the model is within 0.35 ps rms of the schematic at tt and ff and 0.82 ps at ss
(mean -0.80 ps). What is left at tt and ss is the start: the schematic's step at R3 is 16.81 ps at tt and
14.07 ps at ss against the model's 20.70 and 19.51 ps (docs/failures/loop-start-logic-outputs-op.md).
