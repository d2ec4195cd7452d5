# benches/pump: the pump mismatch bench (row spe_pump)

`benches/pump/run.sh [CORNER]` (by hand: `make pump-mc CORNER=tt|ss|ff`, run folder build/pump-mc/CORNER)
is the command bench `pump` of the sign-off row spe_pump (figure `pump.spe_3sigma_ps`, the
specification's static phase error row together with the loop's closed-loop mean). Under the sign-off
command it reads SIGNOFF_CORNER, $SIGNOFF_HEADER, $SIGNOFF_NETLIST and works in $SIGNOFF_DIR, as the
oscillator and loop benches do; by hand it writes the header with scripts/header.sh and takes kc_pfd,
kc_cp and kc_bias from circuits/.

## What it measures

kc_pfd + kc_cp + kc_bias (an ideal 10 uA into iref; ibdac and ibcmp held at 0.35 V; hold off), both
filter halves held at the lock point, 0.35 V (the middle of the control window 0.28 .. 0.42 V), csel = 1,
the reference at 250 MHz with 20 ps edges and the divider's edge moved from period to period. The static
phase offset is the divider-to-reference phase at which the net charge into the filter a period is zero:
the zero crossing of a line fitted to the charge a period (the integral of the held half's current over
[ref - T/4, ref + 3T/4]) against the phase measured from the waveforms, `kcmeas pfdcp` (the model fit's
way, benches/model/fit.sh bench pfd). Sign: offset > 0 means the divider must lag the reference.

- nominal (no mismatch): phases 0 (settling, not measured), then -20, -10, -5, 0, +5, +10, +20 ps:
  `spe_nominal_ps`, `reset_ps` (the up/dn overlap at vdd/2), `gain_fc_per_ps`, and the no-dead-zone
  check: `kcmeas qlin` on the charges a period (`kcmeas windows`), `q_centre_ratio` = the slope between
  -5 and +5 ps over the line's slope (a dead zone gives a ratio well below 1), `q_fit_resid_max_fc`.
- seeds 1 .. N (N = KC_PUMP_SEEDS, 20 unless set; at least 20 under the sign-off command): delvtrand on
  every transistor of kc_pfd, kc_cp and kc_bias by the design note "Mismatch and noise: how the project
  applies the specification", section Mismatch (sigma_i = 15 mV * sqrt(20 nm / (nfin * m * L)), keyed
  by the seed and the hierarchical name xpfd.DEV, xcp.DEV, xbias.DEV). The draw is scripts/mismatch-draws.sh (shared
  with the duty bench), the comparator bench's generator (benches/cmp/mismatch.sh) in one gawk pass: its
  tests (tests/mismatch/test_draws.sh, `make draws-test`, part of `make test`) check the pinned draw and
  that the rewritten netlist is byte for byte the comparator bench's. Phases 0 (settling), then -20, 0, +20 ps.
- Printed: `spe_mean_ps`, `spe_sigma_ps` (sample, n - 1), `spe_3sigma_ps` = |mean| + 3 sigma over the
  seeds (the convention's 3-sigma figure), `spe_min_ps`, `spe_max_ps`, `seeds`, the nominal figures above
  and `cpu_s` (user + system of every ngspice run). `kcmeas spread` (meas/sub_spread.cpp: mean, sample
  sigma, mean -/+ 3 sigma, whose larger magnitude is |mean| + 3 sigma) and `kcmeas qlin` (meas/sub_spe.cpp)
  compute them, with tests in tests/meas.

Any failed ngspice run (exit status, "aborted", "timestep too small", an error line), a missing figure
or a failed kcmeas ends the bench with a non-zero exit. A deck that fails under KLU runs once more with
the sparse solver (solver_retries.txt), as the project's other runners do.

## How the decks are kept cheap

Each period is 4 ns but the pulses last about 100 ps: a maximum step of 100 ps, and breakpoints every
5 ps from 40 ps before each reference edge to 150 ps after it, and every 10 ps from 30 ps before to 40 ps
after each falling input edge (a dummy PWL source on a resistor of its own; 250 ps, and 5 ps from 40 before
to 60 after, before 2026-12-20: run.sh's comment beside the settings gives the change's effect, 41% fewer
time points for spe_3sigma_ps within 0.005 ps). Tried on seed 1 at tt with the old pump (2026-12-19,
development runs recorded in commit df69118, not kept): a 2 ps maximum step everywhere gave 7.26 ps (9009 points); this comb 7.32 ps at 43% of
the CPU; a 10 ps comb 8.38 ps; a plain 10 ps maximum step 7.08 ps with the gain 3.4% low; a plain 20 ps
maximum step stopped with "timestep too small". `.options rshunt=1e9` and a nodeset on iref: without them
the operating point at ff failed for most draws (docs/failures/pump-bench-ff-operating-point.md).

The seeds' phases alternate (-20, 0, +20 ps) where the nominal deck sweeps slowly; the fitted gains
agree (tt, this issue: 0.0991 fC/ps mean over the seeds, 0.0988 nominal; before: 0.1008 and 0.0999).

## Figures (schematic, ngspice, 2026-12-19, seeds 1..20)

| corner | design | spe_mean_ps | spe_sigma_ps | spe_3sigma_ps | spe_nominal_ps | reset_ps | q_centre_ratio | cpu_s | run (development, not kept) |
|---|---|---|---|---|---|---|---|---|---|
| tt | before | -1.77 | 6.23 | 20.47 | -0.58 | 90.6 | 1.010 | 73.5 | circuits of 3b2172c |
| ss | before | -2.93 | 7.40 | 25.13 | -1.88 | 138.0 | 0.992 | 70.7 | circuits of 3b2172c |
| ff | before | -0.61 | 5.43 | 16.91 | +0.51 | 61.8 | 0.996 | 90.0 | circuits of 3b2172c |
| tt | this issue | -1.87 | 1.45 | 6.21 | -1.54 | 47.2 | 1.005 | 83.6 | netlists of 5f9a4fe |
| ss | this issue | -3.26 | 1.83 | 8.73 | -2.94 | 66.9 | 1.002 | 83.6 | netlists of 5f9a4fe |
| ff | this issue | -1.22 | 1.23 | 4.92 | -0.87 | 34.7 | 0.990 | 74.9 | netlists of 5f9a4fe |
| ss, wirescale 2 | this issue | -2.67 | 2.11 | 9.00 | -2.33 | 81.7 | 1.003 | 73.0 | netlists of 5f9a4fe, KC_WIRESCALE=2 |

"before" is the pump and PFD of main before the issue "Analog margins" (the same bench and seeds; the ff
run after the rshunt fix). "this issue": tt and ss were run with the final netlists
through KC_CIRCUITS (a development aid: a folder whose leaves replace those of circuits/) before they were
copied into circuits/ (bodies identical), ff from circuits/. CPU: 65 to 84 s a corner (1.1 to 1.4
CPU-minutes; the tt and ss runs above ran as two benches of one ngspice each side by side, the host's load
moves the CPU seconds of the same deck by up to 25%: `make pump-mc CORNER=tt` of the previous pump took
65.1 s once and 79.9 s another time for identical figures), two ngspice runs at a time, about 40 s wall.

Charge a period (fC) of the nominal decks at -20, -10, -5, 0, +5, +10, +20 ps (the no-dead-zone check,
nominal.q of the runs "this issue" above): tt -1.827 -0.847 -0.342 +0.176 +0.650 +1.142 +2.116; ss -1.692 -0.701
-0.209 +0.285 +0.787 +1.295 +2.285; ff -1.839 -0.873 -0.416 +0.053 +0.545 +1.070 +2.048: equal steps through
zero (the slope between -5 and +5 ps 0.0992, 0.0997, 0.0961 fC/ps against the line's 0.0988, 0.0995, 0.0971),
no dead zone at the 35 ps overlap of ff either.

Not run here: the sign-off command and CI (the lead runs them after the merge).

## The model on the redesigned pump and PFD (2026-12-19)

`bash benches/model/fit.sh DIR CORNER` with the final circuits (every other block as on main at 3b2172c),
then `build/kcsim --fit DIR/fit.txt --fcw 16.4 --dac-mismatch 0.05 --cal on --time-us 40 --noise` as
benches/model/run.sh runs it (model figures, from schematic fits):

| corner | lock | lock_time_us | cal_error_pct | jitter_ps | jitter_pump_ps | bandwidth_mhz / pm_deg | pfd_reset_ps | pfd_offset_ps | fit (development, not kept) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 5.99 | 0.65 | 2.12 | 0.68 | 4.83 / 59.4 | 47.4 | -2.05 | recorded in commit 289f71a |
| ss | 1 | 8.33 | 0.45 | 2.81 | 0.68 | 4.36 / 59.2 | 66.9 | -3.23 | recorded in commit 289f71a |

On the committed fits of tests/cases/model (the pump and PFD before this issue): tt 5.99 us, 0.48 %, 2.26 ps,
jitter_pump_ps 1.01; ss 8.26 us, 0.46 %, 3.00 ps, 1.07. At tt words 12.8 and 19.2 also lock (cal_error 0.47 and
0.54 %, bandwidth 5.54 and 5.28 MHz). The fit's pump DC points are still the old window's (0.20 .. 0.50 V, from
benches/osc/window.sh, the ring's constants); ff was fitted with the previous pump of this issue only
(a development fit recorded in commit 289f71a, not kept: lock 1, 5.99 us, 0.56 %, 1.75 ps).
