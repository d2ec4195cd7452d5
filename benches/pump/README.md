# benches/pump: the pump mismatch bench (row spe_pump)

`benches/pump/run.sh [CORNER]` (by hand: `make pump-mc CORNER=tt|ss|ff`, run folder build/pump-mc/CORNER)
is the command bench `pump` of the sign-off row spe_pump (figure `pump.spe_3sigma_ps`, the
specification's static phase error row together with the loop's closed-loop mean). Under the sign-off
command it reads SIGNOFF_CORNER, $SIGNOFF_HEADER, $SIGNOFF_NETLIST and works in $SIGNOFF_DIR, as the
oscillator and loop benches do; by hand it writes the header with scripts/header.sh and takes kc_pfd,
kc_cp and kc_bias from circuits/.

## What it measures

kc_pfd + kc_cp + kc_bias (an ideal 10 uA into iref; ibdac and ibcmp held at 0.35 V; hold off; kc_dac and
kc_cmp are in the netlist for the saturation deck below, the sign-off command's cell list names them), both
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
- saturation margins and the pump's current over the window (one DC deck, benches/pump/sat_deck.sh, run
  beside the others; the issue "A clock for a real clock tree", repair 2): kc_bias (10 uA into iref), kc_cp
  with up and dn both on (each leg at its pulse's operating point), kc_dac with en low (every unit dumped into
  the node that follows the selected half, as between pulses) and kc_cmp (clock low; its bias pin loads
  kc_bias's third output), wired as in kc_analog, both filter halves held at the control voltage: 0.28,
  0.315, 0.35, 0.385, 0.42 V and the corner's lock voltage (tt 0.3370, ss 0.3243 V: kcsim's band search at word
  16.4 on this design's fits, `make model`; ff 0.3620 V: CI's run of 60ad653; KC_PUMP_VLOCK overrides it), in
  four cases: csel 1 and 0 at trim 16, trim 0 and trim 31 at csel 1. For every current source and cascode of
  the three blocks that carries current in the case: Vds - Vdsat (Vdsat is BSIM-CMG's vdssat; Vds source minus
  drain for a pmos), with the device's nfin and l from its line; a stack of 20 nm gates would be listed by its
  drain-end device, whose margin is the stack's (the devices below it need no Vdsat of their own; kc_cp and
  kc_bias have no stacks). Against 3 sigma of each device's own mismatch (sigma_i = 15 mV * sqrt(20 nm / (nfin
  * L)), the design note's rule): `sat3_mv_B_DEV` a device (kcmeas's output, sat.m), `sat3_min_mv_B` and
  `sat3_neg_B` per block and over all (`sat3_min_mv`, `sat3_neg`) over the window 0.28 .. `vtop_v`: 0.42 V at tt
  and ff, 0.37 V at ss (KC_PUMP_VTOP overrides it), because at ss (0.665 V, 125 C) no sizes fit the up stack
  (switch, source, cascode, each pmos Vdsat above about 0.11 V) into the 0.245 V that 0.42 V leaves, and the ss
  lock voltages over words 12.8 / 16.4 / 19.2 are 0.288 / 0.324 / 0.352 V, 18 mV and more below 0.37 V
  (docs/failures/pump-headroom-ss.md); the deck adds 0.37 V as a point. By hand, KC_PUMP_SAT_SEEDS=N runs the
  same deck (cases c1t16 and c0t16, 0.28 .. vtop) on the first N seeds' netlists, the draws of the spe figures,
  and prints `sat_seed_min_mv_cp`, `sat_seed_min_mv_bias` (the smallest margin over the seeds; no 3 sigma taken
  off, each seed is a draw) and `sat_seed_neg` (seeds with a pump or bias device below its Vdsat); off unless set
  (20 seeds add about 200 s of CPU a corner). `kcmeas sat` (meas/sub_sat.cpp, tests/meas/test_sat.cpp; the deck's generator has
  tests/pump/test_sat_deck.sh, `make sat-deck-test`) prints `icp_up_ua_X`, `icp_dn_ua_X`, `icp_mis_pct_X` =
  200 (up - dn) / (up + dn) for X = vlo, vhi, vlock (the on-side cascodes' currents at csel 1, trim 16),
  `vlock_v`, and per block B (cp, dac, bias) `sat_min_mv_B` (the smallest margin over the window and the
  cases), `sat_lock_mv_B` (the smallest at the lock voltage), `sat_neg_B` (devices below zero somewhere in
  the window), and the same over all three (`sat_min_mv`, `sat_lock_mv`, `sat_neg`); sat_devices.md in the
  run folder lists every device with its worst case and voltage. Five voltages suffice: every device's
  margin is monotonic in the control voltage (checked on a 20 mV grid at tt and ss, every device and case,
  within 0.1 mV), so its smallest is at an end of the window. These figures are not rows of the locked
  limits; the table below records them.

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

## The redraw at one 20 nm gate (the issue "Every transistor on the kit's one 20 nm gate")

kc_cp and kc_bias redrawn with every transistor at l=20n and no stacks (their headers; the history in
docs/failures/pump-bias-20n-redraw.md). Devices: kc_cp 32 -> 33 transistors (9 of them at 25 to 60 nm before; one
added, Npls, B1's level shift) and 0 -> 4 resistors; kc_bias 10 -> 10 transistors (4 of them l=960n before) and
0 -> 4 resistors (the vmid divider's and keeper's 4 unchanged). Runs: `KC_JOBS=1 KC_PUMP_SAT_SEEDS=20
KC_RUNDIR=build/fin-pump-CORNER bash benches/pump/run.sh CORNER` here on the circuits of this branch (commit
e4a0be4's netlists, 2026-12-22; schematic, ngspice; run folders not kept); "before": `bash benches/pump/run.sh
CORNER` on 74721a4 (main, the circuits of the issue before), 2026-12-22, its 3-sigma figures from the same
`kcmeas sat` on its saturation rows with each device's nfin and l added (its deck has no 0.37 V point: at ss its
figure over 0.28 .. 0.35 V and the lock voltage).

| figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| spe_3sigma_ps (the row spe_pump, <= 25 ps) | 5.05 / 5.90 | 6.31 / 8.07 | 4.32 / 7.72 |
| spe_mean_ps / spe_sigma_ps | +0.47 / 1.53, -1.16 / 1.58 | -0.39 / 1.97, -2.16 / 1.97 | +0.55 / 1.26, +2.21 / 1.84 |
| spe_nominal_ps | +0.89 / -0.91 | -0.05 / -1.94 | +0.97 / +0.72 |
| gain_fc_per_ps | 0.0973 / 0.0938 | 0.0995 / 0.0957 | 0.0960 / 0.1134 (see below) |
| Icp up / dn at the lock voltage (uA) | 100.09 / 100.06 -> 99.96 / 99.88 | 100.30 / 100.27 -> 99.06 / 99.07 | 100.07 / 100.14 -> 100.14 / 100.09 |
| up/dn mismatch at 0.28 / 0.42 V (%) | +0.29 / -0.36 -> +0.31 / -0.25 | +0.35 / -1.04 -> +0.27 / -0.70 | +0.35 / -0.36 -> +0.40 / -0.18 |
| worst source or cascode less 3 sigma, kc_cp (mV) | +16.3 -> +43.6 (Npca, 0.42 V) | -28.5 (Npcr1; Npca -0.2 at 0.35 V; 3 below) -> +15.9 (Npca, 0.37 V) | +14.4 -> +59.2 (Nnca, 0.28 V) |
| the same, kc_bias (mV) | +53.3 -> +12.2 (Nco1) | +25.5 -> +22.2 (Nsr) | +73.0 -> +11.0 (Nco1) |
| the smallest raw margin over the 20 seeds, kc_cp / kc_bias (mV) | not run / +34.5, +5.5 | not run / +7.4, +19.5 | not run / +57.4, +4.1 |
| devices below Vdsat over the seeds (seeds with one) | not run / 0 | not run / 0 | not run / 0 |
| cpu_s (the ngspice runs; after: with the 20 seeds' saturation decks) | 72.2 / 340.0 | 57.2 / 298.2 | 88.2 / 464.2 |

The window for the 3-sigma figures: 0.28 .. 0.42 V at tt and ff, 0.28 .. 0.37 V at ss (vtop_v). At ss over the
whole window the up cascodes Npca / Npcb are -28.5 mV at 0.42 V (-60.8 before) and cross their Vdsat at about
0.389 V (0.353 V before); every other pump and bias device holds its margin at 0.42 V at ss too (the up source
+29.7 mV). The raw figures before: benches/pump/README.md's table below (the issue "A clock for a real clock
tree"); kc_dac's rows are the DAC helper's (kc_dac is redrawn separately) and are not part of this table.

Since fixed in the bench (benches/pump/run.sh, two settling periods from the operating point, commit 6f3b1ec;
CI's run of ca242a2: q_centre_ratio 0.998 / 1.007 / 0.983, spe_3sigma_ps 5.80 / 7.74 / 4.93 ps at tt / ss / ff).
The up leg's nodes start near 0 V at the operating point, as the loop bench found for model_agreement
(docs/failures/loop-start-pump-nodes-op.md), and the 1200-fin up source takes two periods at -40 C to charge them.
As it was seen with one settling period: at ff the nominal deck's first measured period (the divider 20 ps early) takes 2.91 fC against the
line's 1.85, so q_centre_ratio is 0.792 (0.986 before) and gain_fc_per_ps 0.1134 is that period's slope, not the
pump's (the periods after it: 0.090 to 0.095 fC/ps, as at tt and ss, whose ratios are 1.006 and 1.003). Cause
not separated. Not kc_bias's new mirror (the new kc_cp with the old kc_bias: 0.804; the old kc_cp with the new
kc_bias: 0.986); not the dn source's size (720 fins rvt with 2x dn cascodes: 0.791; 180 fins: 0.803); not the
decoupling of the sources' gate line pg (4 pF on pg: 0.903; 10 pF on pg and 1 pF on ibias: 0.922, the offset
drifting; 1 pF across Rls: 0.807). A trial with the pmos sources at 300 fins and no level shift gave 0.990 (its
pump-to-DAC ratio failed the trim, above), so the cause lies with the 1200-fin pmos sources or the level shift
(Npls, Rls), whose memory of the first pulses after the operating point lasts more than one period at -40 C
(development runs with 2 seeds, not kept). The seeds' decks see the same first period, which is in
spe_3sigma_ps at ff (7.72 ps, still inside 25 ps). The whole loop at ff (model_agreement, which the pending row
model-agreement-aim ties to the pump's first pulses after the operating point) was not run on these netlists.

The pump-to-DAC current ratio that the DAC's trim must cover (benches/dac/mismatch.sh ff, 30 seeds, a by-hand
bench): kc_cp's part alone (KC_MM_BLOCKS=kc_cp) 2.31 % sigma before, 2.70 % after; kc_bias's part alone at tt
0.506 % before, 0.461 % after (KC_MM_BLOCKS=kc_bias). With every block's mismatch at ff before: 3.68 % sigma, the
trim's margins +7.76 / +2.85 %; after: 3.59 %, the trim's margins +8.35 / +2.68 % (`KC_JOBS=1 bash benches/dac/mismatch.sh ff` here on the final
netlists, kc_dac as on main; a trial with the pmos sources at a quarter of the area gave 5.61 % and -5.04 %,
docs/failures/pump-bias-20n-redraw.md).

The pump's noise and the model at ss (model figures from schematic fits: `KC_FIT_JOBS=1 bash benches/model/fit.sh
DIR ss` here on 74721a4's circuits and on the final netlists, 2026-12-22, then `build/kcsim --fit DIR/fit.txt
--fcw 16.4 --dac-mismatch 0.05 --cal on --time-us 40 --noise`, fits in build/, not kept): the pump's output noise
cp_in_a2_hz 5.02e-22 -> 3.25e-22 A^2/Hz, its flicker corner 13.0 -> 13.3 kHz; jitter_pump_ps 0.742 -> 0.600,
jitter 1.517 -> 1.450 ps (estimates from .noise and the ISF), bandwidth 5.81 -> 5.75 MHz, cal_error 0.74 -> 0.67 %,
band 11 both. The PFD and pump bench (`sh benches/pfdcp/run.sh CORNER`, final netlists): gain 0.0938 / 0.0951 /
0.0914 fC/ps, static phase offset -1.56 / -2.13 / -1.37 ps, reset 47.7 / 68.0 / 34.9 ps, pump power (with kc_bias's
pump share) 86.5 / 81.8 / 91.6 uW at tt / ss / ff.

The whole loop at ss on these netlists (commit 55c5903's, the same bodies as now; `KC_FIT_JOBS=1 signoff sim
signoff/kiloclock.toml loop --corner ss`, here, 2026-12-22, schematic and model, not a sign-off): locked 1, spe_mean
0.24 ps, drift 0.04 ps, 3.0 ppm, band 11, V0 0.3241 V, model_agreement (step_error_pct) 4.24 %, power 1.265 mW of
which pump + DAC + bias 0.202 mW (CI's run of 698140d at ss: spe 1.70 ps, model_agreement 1.82 %, power 1.244 mW);
CPU 1096 s (children). Not run: the loop at tt and ff, the model bench, the sign-off command, CI.

## Saturation margins (the issue "A clock for a real clock tree", repair 2)

Runs: `make pump-mc CORNER=tt|ss|ff` on the circuits of c8cabf1 (schematic, ngspice, 2026-12-21, run folders
build/pump-mc/CORNER, not kept; KC_JOBS=1), the bench as committed. "Before": the same DC deck (a development
copy of benches/pump/sat_deck.sh on a 20 mV grid, all four cases) on the circuits of d2ad2c9, scratch runs, not
kept. Vds - Vdsat in mV, the smallest over the control window 0.28 .. 0.42 V and the four cases, the device and
where; "lock" is the smallest at the corner's lock voltage (tt 0.3370, ss 0.3243, ff 0.3620 V). Vdsat is
BSIM-CMG's vdssat. sat_devices.md in each run folder has every device.

| block, devices | tt | ss | ff | before: tt / ss / ff |
|---|---|---|---|---|
| pump up source Npsrc | +19.6 (0.42 V); lock +22.6 | +7.1 (0.42 V); lock +20.0 | +21.2; lock +23.1 | -57.7 / -106.2 / -32.1 |
| pump up cascodes Npca, Npcb | +51.7; lock +132.2 | **-60.8** at 0.42 V, saturated up to 0.353 V; lock +27.7 | +139.1 | +68.3 / -35.4 / +151.5 |
| pump dn source Nnsrc | +18.0 (0.28 V) | +19.8 | +16.1 | +15.2 / +4.8 / +14.8 |
| pump dn cascodes Nnca, Nncb | +77.4 (0.28 V) | +22.6 | +116.7 | +23.8 / -36.4 / +75.1 |
| pump replicas and cascode biases (B1 .. B4) | +19.4 (Nnsr2) | **-23.2** (Npcr1, every voltage) | +17.4 (Nnsr2) | -55.4 / -99.8 / -30.9 (Npsr1, Npsr2) |
| DAC pmos units | +10.2 (trim 0, 0.42 V) | +7.7 | +10.8 | -57.2 / -88.4 / -36.7 |
| DAC pmos unit cascodes | +60.6 | **-44.3** at 0.42 V (trim 31), saturated up to 0.354 V; lock +20.7 | +145.3 | +91.1 / -6.5 / +168.8 |
| DAC nmos units | +20.6 (trim 31, 0.28 V) | +25.3 | +17.0 | -50.8 / -65.5 / -38.5 |
| DAC nmos unit cascodes | +69.5 | +7.4 (trim 0, 0.28 V) | +114.0 | +111.1 / +58.6 / +147.4 |
| DAC references, trim mirror, cascode biases | +10.6 (Mpb) | **-23.8** (Mpbc, every voltage) | +11.1 (Mpb) | -56.4 / -85.9 / -38.3 |
| DAC follower tail and load | +24.9 (Nft) | +25.3 | +28.9 | -28.4 / -44.1 / -12.1 |
| bias sources Nsr, Nso1..3 | +53.8 | +26.1 | +73.6 | -83.0 / -120.1 / -55.7 |
| bias cascodes Ncr, Nco1..3 | +88.2 | +40.3 | +118.0 | +94.4 / -1.7 (Nco1) / +177.8 |
| devices below zero (sat_neg) | 0 | 3 pump (Npca, Npcb, Npcr1), 8 DAC (six pmos unit cascodes, Mpbc, ...) | 0 | 23 / 35 / 23 |

At tt and ff every current source and cascode of kc_cp, kc_dac and kc_bias has its margin over the whole window
(smallest +10.2 mV at tt, +10.8 mV at ff, both a DAC pmos unit at trim 0). At ss it cannot (failure note "Pump,
DAC and bias: current sources below their saturation voltage at the slow corner": a switch, a source and a
cascode of pmos need more than the 0.245 V that 0.42 V leaves below 0.665 V at 125 C), and the sizes give the
margin to the lock point instead: the ss lock voltages over words 12.8 / 16.4 / 19.2 are 0.288 / 0.324 / 0.352 V
(kcsim's band search on this design's ss fit, below), where every source is saturated and the up cascodes are
up to 0.353 V (pump) and 0.354 V (DAC, trim 31; 0.374 V at trim 16). Below zero at ss at every control voltage:
the two wide-swing references' cascodes Npcr1 (kc_cp's B1, -23 mV) and Mpbc (kc_dac, -24 mV), where the
wide-swing condition Vsg(source) >= Vds(source) + Vds(cascode) cannot be met with a low-Vdsat source.

The pump's current and mismatch (the same runs; up / dn in uA, mismatch 200 (up - dn) / (up + dn)):

| corner | 0.28 V | lock voltage | 0.42 V | before (0.28 / lock / 0.42 V, mismatch) |
|---|---|---|---|---|
| tt | 100.22 / 99.92, +0.29 % | 100.09 / 100.06, +0.03 % (0.3370 V) | 99.85 / 100.21, -0.36 % | +0.64 / -0.06 / -0.79 % |
| ss | 100.44 / 100.09, +0.35 % | 100.30 / 100.27, +0.03 % (0.3243 V) | 99.43 / 100.48, -1.04 % | +1.29 / +0.99 / -1.85 % |
| ff | 100.30 / 99.96, +0.35 % | 100.07 / 100.14, -0.07 % (0.3620 V) | 99.90 / 100.25, -0.36 % | +0.58 / -0.15 / -0.90 % |

(The "before" column's lock figure: ss at 0.2929 V, the lock voltage of CI's run of 60ad653; tt and ff at 0.35 V.) The static phase
offset in the same runs: spe_3sigma_ps 5.05 / 6.31 / 4.32 ps at tt / ss / ff (CI's run of 60ad653: 6.12 / 8.66 /
4.81), spe_nominal_ps +0.89 / -0.05 / +0.97 ps (-1.54 / -2.95 / -0.87), sigma 1.53 / 1.97 / 1.26 ps, gain 0.0973
/ 0.0995 / 0.0960 fC/ps (0.0987 / 0.0995 / 0.0971), reset 47.0 / 66.8 / 34.5 ps, q_centre_ratio 1.009 / 1.003 /
0.986. CPU (user + system of the bench and its children, /usr/bin/time): 109.9 / 89.4 / 129.2 s at tt / ss / ff,
the saturation deck about 35 s of it (71 / 72 / 71 s a corner in CI's run of 60ad653 without it).

Tried on the way (development runs of the bench with KC_CIRCUITS, not kept): every pump source at l=120n with
twice the fins gave spe_3sigma_ps 10.3 / 13.7 ps at tt / ss (spe_nominal -5.7 / -7.8 ps); B1 at 10 uA (Npsr1 40
fins) gave the same spe figures as built (6.27 ps at ss) but the pump-to-DAC ratio's sigma at ff 4.4 %, beyond
the DAC trim's cover (kc_cp's header).

The model and the whole loop at ss on these circuits (c8cabf1; schematic fits and transistors, by hand,
2026-12-21, run folders not kept): `make model CORNER=ss` (benches/model/fit.sh, 322 s CPU) and on its fit
kcsim as benches/model/run.sh runs it: jitter 1.515 ps (an estimate from .noise and the ISF; jitter_pump_ps
0.741, jitter_dac_ps 0.515), cancellation 10.18 dB, lock_time 10.40 us and cal_error 0.83 % as the worst of
the 100 start-ups (median 4.96 us, none over 20 us, no cal_fail; the worst seed 18 at -5 %), ref / frac spur
-67.9 / -92.8 dBc, band 11 at 0.324 V, bandwidth 5.81 MHz, phase margin 55.9 deg; words 12.8 and 19.2 lock at
0.288 V (band 8, 6.03 MHz) and 0.352 V (band 13, 4.37 MHz). CI's run of 60ad653 at ss: 1.51 ps, 10.31 dB, 9.31
us, 0.89 %, band 12 at 0.292 V. `make loop CORNER=ss` (1293 s CPU): locked 1, spe_mean 1.12 ps (CI 5.13 ps),
drift 1.25 ps, 23 ppm, band 11, V0 0.3242 V, step_error_pct 1.90 %, power 1.123 mW of which pump + DAC + bias
0.182 mW. Not run: the model and the loop at tt and ff (`make model CORNER=tt` was run on 486eab1, one
device before c8cabf1: band 7 at 0.337 V), the sign-off command, CI.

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
