# benches/model: the model's block benches (the fit) and the command bench `model`

    benches/model/fit.sh DIR [CORNER]     every block at one corner -> DIR/fit.txt
    benches/model/fit.sh DIR CORNER step  the step subset (KC_FIT_SUBSET=step does the same): only what
                                          kcsim's step mode reads (by hand; no sign-off bench runs it)
    benches/model/fit.sh DIR CORNER spur  the spur subset: every bench but the ring's noise bench and the
                                          pump's and DAC's .noise decks (the comparator's stays); the bench
                                          spurs' fit (benches/spurs/run.sh), served by kcsim for --spur-set only
    benches/model/run.sh [CORNER]         the command bench `model`: fit.sh, then kcsim, the model's rows
                                          (KC_MODEL_JOBS kcsim processes at once, default 4; below). The
                                          fractional-spur set is no longer run here: it is the bench spurs'
                                          (benches/spurs/README.md); ref_spur_dbc stays here
    benches/loop/run.sh [CORNER]          the command bench `loop`, the second bench of the same script: fit.sh
                                          in its own folder, then the transistor loop and the comparison
    make model CORNER=tt|ss|ff            fit.sh in build/model/CORNER, copied to build/model/fit.txt, then
                                          build/kcsim --fcw 16.4 --dac-mismatch 0.05 --cal on
    make model-cases                      the three corners' fits -> tests/cases/model/fit_{tt,ss,ff}.txt

Under the sign-off command, run.sh is a command bench with every block in cell: it reads the corner's
header and the leaf netlist from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR. By hand
it writes the header with scripts/header.sh and collects the leaves from circuits/.

## What the fit measures

Every key of the model's fit (model/README.md, "Fit keys used") comes from a simulation at the header's
corner, read by a kcmeas subcommand (meas/sub_fit.cpp: segfreq, windows, pfdcp, delay, threshold,
noisefit; and the oscillator's sweep), except the design constants that fit.sh names (the 250 MHz
reference; the word 16.4, which sets the lock frequency 4.1 GHz, the DAC pulse of 2 VCO periods and the
divider's clock; the control window and its five points from benches/osc/window.sh) and the filter's R and
C, which are parsed from the netlist's kc_lf with the corner's rspread and cspread. fit.sh's header lists
each bench: its deck, its stimulus and its window. The decks stay in DIR (NAME.sp, NAME.log, NAME.cpu).

| keys | bench |
|---|---|
| vdd_v, rspread, cspread | the header's .param lines |
| ring_vc_v, ring_f_ghz_b0..b15 | benches/osc/table.sh (the oscillator bench's band sweep, real loads), a shorter slot, split in two transients a voltage (OSC_SPLIT=1) |
| cp_vc_v, cp_iup_ua, cp_idn_ua | cp_dc: kc_cp + kc_bias, each leg on alone, 5 filter voltages |
| pfd_reset_ps, pfd_vc_v, pfd_offset_ps (and pfd_gain_fc_per_ps) | pfd: charge a period against the measured phase, a line fitted, one deck at each of the 5 filter voltages (pfd_offset_ps one a voltage; reset and gain from 0.35 V), the reference with the loop bench's edge, the divider with kc_div's (its 10-90% rise from the div bench, which the pfd job runs first): docs/failures/fit-pfd-offset-edges.md |
| dac_code_src_fc, dac_code_snk_fc, dac_pulse_ps | dac_code: one en pulse a row, the multiples of 4 and 1, 2, 30, 31, 33, 34, 46, 47, 62, 63 (the other codes from the two low bits' steps, checked), both signs, 0.35 V, trim 16 |
| dac_vc_v, dac_lsb_src_fc, dac_lsb_snk_fc | dac_vt: codes 0 and 63 at the other voltages |
| dac_trim_ratio | dac_trim: trim codes 0, 1, 2, 4, 8, 16, 31 (and 15, 21 as checks), the others from the segments |
| cmp_offset_mv, cmp_polarity, cmp_os_lsb_mv, cmp_delay_ps | cmp: kc_cmp biased by kc_bias, input staircases per trim code, coarse (each code on its part of the grid) then fine |
| cmp_noise_mv | noise: the preamplifier's .noise in its reset phase, referred to its input |
| cp_in_a2_hz, cp_flicker_corner_hz, dac_in_a2_hz, dac_flicker_corner_hz | noise: .noise of the output current at 0.35 V |
| lf_rz_ohm, lf_c1_pf, lf_c2_pf, lf_rc_ohm, lf_cc_pf | parsed from kc_lf (half a) |
| lf_eq_ohm, lf_hold_ohm, vmid_v | benches/lf/run.sh (the filter's switch bench), when kc_lf has its switches |
| div_delay_ps | div: kc_div at 4.1 GHz, m = 16, ckp edge to divo edge (VCO periods 18 to 46) |
| ring_pn_dbc_hz_1mhz, ring_flicker_corner_hz, ring_f_noise_ghz, ring_isf_rms, ring_isf_dc | benches/model/ring_noise.sh (the noise helper's), when it exists |

The step subset (`fit.sh DIR CORNER step`, what the comparison bench of the time ran before its transistor
step; by hand only from the issue "Sign-off as the specification writes it", whose loop bench ran the full fit
for kcsim's band search, until the issue "The segmented tone-free quantizer as a second modulator mode", since
which the loop benches, loop and loop_sq, run it again: kcsim serves it for the band search too, a cold start
with the calibration off and no DAC mismatch, model/README.md "Fit keys used"; at tt 97 s wall and about 286 s
of CPU against 139 s and 468 s for the whole fit with 8 slots, every key the whole fit's) runs
the ring's table, cp_dc, pfd, dac_code, dac_vt, div and lf, and marks the fit "# subset step": no
comparator, no trim table, no .noise and no ring noise. Its ring table, pump and DAC voltages are the
whole fit's five. KC_FIT_STEP_VCS=near takes only the lock point 0.35 V and its neighbours 0.275 and 0.425
V (the step moves the control by millivolts about V0, which lay between them at every corner), for about
40% less ring CPU, but the model then moves: the table's Hermite slope at 0.425 V is one-sided with three
points, and kcsim --step's Kvco at V0 came out 1.1% (tt), 4.3% (ss) and 1.1% (ff) lower than with the
five, the bandwidth 4.79 / 4.25 / 4.61 against 4.84 / 4.42 / 4.66 MHz, and the phase errors up to 0.11 /
0.53 / 0.11 ps off the five-point run's over 31 cycles (ss: 2.6% of the 20 ps step). So the comparison ran
the five. The model reads such a fit only for `kcsim --step --trim 16` and the band search (model/README.md, "Fit keys
used"; kcsim refuses it for anything else). Its series is the whole fit's: on fit_tt.txt less the keys the
subset leaves out, `kcsim --step` wrote the same series and figures, byte for byte.

The benches run as jobs, all started at once, and every ngspice run of the fit takes one of KC_FIT_JOBS
tokens first (4 unless set; scripts/jobpool.sh): fit.sh writes an ngspice of the same path first on PATH
(DIR/.pool/bin/ngspice) that waits for a token, so the helpers it calls (benches/osc/table.sh,
ring_noise.sh, benches/lf/run.sh) run theirs through the same pool, and at most KC_FIT_JOBS decks run at
once. Decks that read no other deck's output run side by side: the ring table's five control voltages (each
a chain of probe and three parts), the PFD's five decks (after the divider's, whose edge they take), the
five .noise decks; every kcmeas step still reads the same files in the same order within its bench. The
ring's noise waits for the table (ring.csv gives it its band). The two longest chains, the ring's (table,
then noise) and the DAC's code table, take a freed token before any other bench. Each ngspice run is
single-threaded; KC_FIT_JOBS = 1 runs every deck one after the other. Which deck waits for which changes no
deck and no output: a serial run (KC_FIT_JOBS = 1) and a run with 2 tokens wrote the same files, byte for
byte but for the run folder's name in the decks and the fit's "# made by" line ("Side by side", below).

A key whose bench cannot run on the netlist given (kc_cmp without its offset trim, kc_lf without its
switches) is left out and named on stderr ("fit: not measured: ..."); kcsim then refuses the fit.

## Choices and what they cost

- Estimates: the noise keys are .noise at one operating point (the pump with one leg on, the DAC at code
  63 with en held on, the comparator's preamplifier in reset); the latch's own noise is not in
  cmp_noise_mv. The pump's output-current spectrum is flat from about 300 kHz to 10 MHz and falls above
  that (the bias's decoupling filters the bias noise); the white level is read at 1 to 5 MHz, the loop's
  bandwidth, so the model's white level overstates the pump above about 10 MHz.
- The comparator is clocked at 500 MHz in its bench (one decision a 2 ns, reset 1 ns): half the run of
  the loop's 250 MHz. The delay is read at +-1 mV.
- Every stimulus of the PFD, DAC and comparator decks is a B source with tanh edges (no PWL corners):
  PWL corners stopped the DAC deck with "timestep too small", as they stopped the loop
  (docs/failures/loop-pulse-corner-timestep.md). The DAC and comparator decks need a maximum step of 5 ps:
  at 8 to 20 ps ngspice stops at the bias's diode-connected node, with or without corners.
- A trim step of the DAC settles in about 1.5 ns (the trim mirror's wide, 200 nm gates): rows of 2 and 3
  ns gave trim steps of 0.2 to 1.8%, rows of 5 ns 0.89 to 1.01% (tt). So each trim code is its own short
  transient from its own operating point. Nine codes are run, not 32: the base (0), each segment alone (1,
  2, 4, 8, 16), 31, and 15 and 21 as checks. A code not run is the base plus its set segments' steps plus
  a pair term k (S^2 - sum s_i^2), S the sum of its segments' steps, fitted at 31: the mirror compresses as
  its current grows, so the segments alone were 0.24% (tt), 0.43% (ss) and 0.15% (ff) high at code 31 on
  the full 32-code tables of the 07:32 runs, and with the pair term at most 0.002% off (tt, ff) and 0.042%
  (ss, code 30) at any code. If check 15 or 21 is off by more than 0.1% (KC_TRIM_TOL) every code is run;
  the fit's comment line "# dac_trim: ..." names what was done and the checks.
- The code table: the multiples of 4 and the codes 1, 2, 30, 31, 33, 34, 46, 47, 62 and 63, each sign, in rows
  of 0.8 ns (26 codes a sign; 36 before: the even codes and 1, 31, 33, 63). A code 2 mod 4 not run is the code
  two below plus bit 1's step, an odd code the code below plus bit 0's step, each step piecewise linear in
  the code through its three measurements (bit 1: codes 2 - 0, 34 - 32, 62 - 60; bit 0: 1 - 0, 33 - 32,
  63 - 62). Checks at 30, 31, 46 and 47: more than 0.05 LSB off (KC_CODE_TOL) runs the other even codes and
  takes the odd codes from them as before (bit 0's step linear through 1 and 33, checks 31 and 63), and if
  that is off too every odd code. On the even codes of the 2026-12-19 tables (tt and ss at 5 ps, ff at 2
  ps) the codes 2 mod 4 from bit 1's step were at most 0.010 LSB off; in the runs below the checks were
  within 0.028 LSB (tt), and the tables within 0.011 fC of the earlier script's at tt and ss. The fit's
  comment line "# dac_code: ..." gives the checks. The earlier form (odd codes from the LSB's step, linear
  between code 1 - code 0 and code 33 - code 32) was at most 0.011 fC (0.029 LSB) off at any code of any
  corner on the full tables of the 07:32 runs; "code below plus code 1's step" alone 0.023 fC (0.059 LSB).
- DAC rows of 0.8 ns (they were 1.1 ns): code and sign change at the row's start, en rises 0.15 ns later,
  the charge is integrated from 50 ps before en's rise to 150 ps after its fall. On the 1.1 ns tt table the
  charge outside that window was the shunt's leakage alone (-0.0019 fC at every code; 50 to 150 ps after
  the fall the pulse's tail is under 0.0024 fC). The shorter rows moved the tt table by a smooth bow: up to
  -0.008 fC sourced and -0.030 fC sunk (0.075 LSB, 0.12% of the code's charge, largest at codes 45 to 50),
  with +-0.0019 fC of it the leakage over the shorter window. The bow follows the duty of the DAC's current
  (61% of each row now, 44% before): the bias line sees the mean current. The loop pulses once in 4 ns
  (12%), so neither table is the loop's own to that 0.03 fC.
- Shunts: the DAC and comparator decks carry rshunt = 1 GOhm (without it the DAC's operating point failed
  at ff for some trim codes). It adds a constant 7 nA into the filter source: 0.007 fC in every DAC window
  (2% of an LSB, the same at every code; the LSB and the trim ratio do not see it; it is in dac_code_*).
- Below 0 C (ff, -40 C) the DAC and comparator decks run at a 3 ps maximum step (KC_TMAX_COLD) and the code
  table at 2 ps (KC_TMAX_COLD_CODE): at 5 ps and 4 ps the code table stopped with "timestep too small" at
  kc_bias's iref node, and at 3 ps its sunk codes carried up to 0.11 fC (0.28 LSB) of numerical error against
  the same deck at 2 ps, jagged from code to code, which failed the odd-code checks (0.083, 0.075, 0.103 LSB)
  and ran every odd code too. At 2 ps the checks pass (62 s against 86 s of CPU, loaded machine). What was
  tried for 5 ps (docs/failures/fit-dac-ff-cold-step.md): a capacitor for the SoC source's output on iref
  (2, 10 and 50 fF x cspread) stopped at the same instant as without it (11.1589 ns; at 3 ps 2 fF moved no
  row's charge by 5e-5 fC), so iref, which carries the gates of 4 x 32 + 4 x 4 fins, is not a bare node;
  `.options xmu=0.45` ran the code table at 5 ps (0.060 fC off the 2 ps table; one check at 0.060 LSB) but
  stopped the comparator's coarse deck, xmu=0.40 and gear stopped the code table, 10 ps stopped at tt and
  ff even with xmu=0.45. Any 3 to 5 ps deck that stops is still run once more at 2 ps (NAME.log1 keeps the
  first log).
- The comparator decides every 2 ns: at 1.5 ns and 1 ns the staircases were not monotonic (kcmeas
  threshold: "the decisions are not separated by one input level", tt), so the comparator needs more than
  that to forget its last decision. The coarse run has no delay trials (the fine run measures the delay).
- The ring's table (since 2026-12-20 3 periods a band, none dropped: "The fit's CPU cut of 2026-12-20" below;
  what follows is the step before it): 4 periods a band, 1 dropped, 2 counted (the oscillator bench: 13, 3, 8), 52 points a cycle,
  and each control voltage in three transients (OSC_SPLIT = "12:15 6:11 0:5", benches/osc/table.sh): bands
  12..15 after a start-up slot of band 11 at 52 points a cycle of band 15 (from the probe), bands 6..11 after
  one of band 5 at 52 points of band 12, bands 0..5 after one of band 15 at 52 points of band 6 (each from the
  transient before); kcmeas sweep --bands reads each part. At tt, 0.35 V: 5483 time steps with the probe
  against 10046 for the earlier 5 periods, 2 dropped, 55 points, one transient, and every band 0.05 to 0.17%
  lower (trapezoidal integration's frequency error at 52 to 83 points a cycle, where one transient gave the
  slow bands up to 180). Each part alone, against that: 4 periods moved every band by 0.06% at most (band 8,
  whose change 7 -> 8 flips every bit, settles slowest; 20% fewer steps), 52 points by 0.03% (7%), a split
  in two (8..15, 0..7; 5739 steps) bands 0..7 by -0.06 to -0.18%. Unset, OSC_SPLIT leaves the oscillator
  bench's decks as they were, byte for byte. 1 counted period is not allowed by kcmeas sweep (an even count).
- The ring's noise bench runs with its kicks 2 periods apart (RN_APART, its default 3), a 2 ps step (RN_TMAX_PS,
  its default 1) and 5 kicks into vsr (RN_KICKS_VSR, its default 10), and since 2026-12-20 samples its bias
  points after 6 periods of a 4.5 ns free-running run (RN_SKIP, RN_PRE_NS; 16 and 7 ns before, and still the
  bench's own defaults). 1.5 ps against the defaults at tt:
  -86.44 against -86.46 dBc/Hz at 1 MHz, flicker corner 175 against 176 kHz, ISF rms 0.2995 against 0.2982.
  Against 1.5 ps and 10 vsr kicks (2026-12-19): 2 ps -86.36 against -86.44 dBc/Hz at tt and -89.06 against
  -89.28 at ff, flicker corner -2.6% (tt), ISF rms -1.1%, kick runs of 10354 steps against 13670; 5 vsr kicks
  as well -86.50 (tt) and -89.08 (ff) dBc/Hz, kick runs of 9074 steps. Kicks 1 period apart fail kcmeas isf
  (one edge of p1 between two kicks, 2 needed). Its 16 frozen bias points stay: 8 moved the estimate by 0.5 dB.
- .noise: one deck a spectrum (pump up leg, pump dn leg, DAC sourcing, DAC sinking, the comparator's
  preamplifier), each with its own copy of kc_bias; the copies shared nothing but ideal supplies in the one
  deck of all five, so every spectrum is the same (to 1e-8 relative at tt), while each .noise sums over a
  fifth of the devices: 1.6 s against 10.9 s of CPU at tt.
- The comparator's coarse run takes each trim code only on its part of the same 1.5 mV grid (code 0 on -4.5
  .. +4.5 mV, a positive code on -13.5 .. +1.5, a negative one on -1.5 .. +13.5: the thresholds lay at 0 +-
  0.75, -5.7 .. -9.8 and +5.7 .. +9.8 mV at the three corners), 29 decisions against 57; a window without a
  change of decision runs the whole grid (cmp_coarse.note). The levels are the whole grid's, so the coarse
  thresholds and every comparator key came out the same at tt. The fine run keeps +-0.9 mV: +-0.8 mV, which
  the coarse bracket allows, failed at tt (code 0's threshold lay 0.05 mV above the bracket's lower level,
  and the first fine level, 0.05 mV below it, decided 1 after the +1 mV delay trials: the comparator's
  memory of its last decision, which at 2 ns a decision is about 0.1 mV).
- The divider runs 46 VCO periods and measures the edges from period 18 on (70 and the last 36 before): in
  the 70-period runs every divo edge from the first on came at the same phase of ckp (to 1e-4 of a period,
  tt, ss and ff). Two edges whose delays differ by more than 0.05 ps run the 70-period deck (div.note).
  div_delay_ps moved by +0.0056, +0.00004 and +0.0052 ps (tt, ss, ff).
- Tried and not taken: the PFD deck at 3 ps (33% fewer steps): pfd_offset_ps -0.706 against -0.688,
  pfd_reset_ps 90.18 against 90.04, the line's residual 0.0096 against 0.0013 fC; at 2.5 ps -0.673, 90.17,
  0.0058 fC; at 4 ps -0.486, 90.46, 0.023 fC (tt). dac_vt's settling rows (2.5 ns after each voltage
  change) at 1 ns moved a code-63 charge by 0.049 fC, at 1.75 ns by 0.016 fC, for 12% of that deck's steps
  (that deck stepped the filter from voltage to voltage; from an operating point a voltage, 0.8 ns moved no
  charge by 2e-6 fC, and it was taken on 2026-12-20).

- Solver: every transient deck of the fit (and the oscillator table, the filter bench and the ring noise
  bench's kicked runs) runs with `.options klu`; the .noise decks (noise_u, noise_d, noise_s, noise_k,
  noise_cmp, and the ring noise bench's frozen-ring .noise) keep the default sparse solver, since KLU breaks
  .noise. Against Sparse 1.3, the whole model bench at ss (benches/model/run.sh ss by hand, 2026-12-19
  13:43 UTC, against CI's run of 4b56993 at ss) gave jitter 2.9301 against 2.9302 ps, cancel_gain_db 3.678
  both, lock_time_us 8.261 both, cal_error_pct 0.4642 against 0.4627, the spurs the same to 0.01 dB, for
  244 s of CPU against 291 s in CI (this machine's CPU a unit of work moved by up to 1.7 times over that day:
  docs/loop.md, "CI's CPU").

## Side by side: the fit's pool (the issue "The segmented tone-free quantizer as a second modulator mode")

CI's wall time waits for this fit twice on its longest path: the loop bench at ff makes it before its
transient, and the planted comparator fault reruns the model bench at three corners after the spec group. The
fit is the same decks as before; what changed is which deck waits for which (fit.sh, "The benches as jobs"):

- every ngspice run takes a token of one pool of KC_FIT_JOBS (scripts/jobpool.sh), the helpers' runs too
  (an ngspice first on PATH that waits for a token), instead of a count of benches with weights;
- every bench starts at once; the decks that read no other deck's output run side by side: the ring
  table's five control voltages (two at a time before), the PFD's five decks after the divider's (one
  after the other before: 132 s of a serial run at tt, the fit's longest bench), the five .noise decks;
- the ring's chain (table, then its noise bench) and the DAC's code table take a freed token first;
- KC_FIT_JOBS 4 unless set (3 before); the loop bench's own fit, under the sign-off command only, 8.

Deck by deck (the serial runs: KC_FIT_JOBS = 1, each deck's time from its log's, s, on a machine loaded by
other work, load average 3 to 9 on its 8 processors; 2026-12-21):

| corner | every deck | ring table (a voltage: probe + 3 parts) | ring noise (pre, frozen, the two kick runs) | code table | comparator (coarse, fine) | divider, PFD (5 decks) | DAC voltages, trim |
|---|---|---|---|---|---|---|---|
| tt | 484 | 93.1 (15.3 to 23.0) | 10.1, 22.5, 26.8 and 32.0 (side by side, the script before) | 55.3 | 15.8, 45.6 | 20.4, 111.9 | 24.5, 17.0 |
| ff | 713 | 142.7 (25.1 to 29.9) | 12.9, 21.0, 37.4 + 39.2 | 127.7 | 18.3, 65.9 | 25.8, 129.6 | 55.5, 27.9 |

A list schedule of those deck times (dependencies as in fit.sh, a freed token to the first waiting deck, the
high ones first; 300 random orders of the rest; a calculation, not a run), wall s, mean (worst):

| tokens | tt, before (bench weights) | tt, now | ff, before | ff, now |
|---|---|---|---|---|
| 2 | 316 | 251 (272) | 440 | 370 (398) |
| 3 (before: the default) | 254 | 175 (200) | 312 | 256 (284) |
| 4 (now: the default) | 194 | 135 (165) | 283 | 205 (238) |
| 8 (the loop bench's fit under the sign-off command) | 132 | 88 (88) | 157 | 128 (139) |

With 8 tokens or more the fit takes as long as its longest chain: the ring's (tt: a voltage's table 23 s,
then the noise bench's 65 s; ff 30 + 73 s) or the code table's one deck at ff (128 s). Before, the PFD job's
six decks in a row (132 s at tt, 155 s at ff) set that bound.

Measured (this machine's rule for a helper: two heavy processes at most, so two tokens; make model's three
commands, fit.sh then kcsim's default case, on a snapshot of the tree before and after; /usr/bin/time of
the whole; load average 8 to 9 from other work throughout):

| corner, 2 tokens | wall, before / now | CPU of the whole (user + system), before / now | wall / (CPU / 2), before / now |
|---|---|---|---|
| tt | 356 / 310 s (-13%) | 512.4 / 543.9 s | 1.39 / 1.14 |
| ff | 477 / 377 s (-21%) | 733.7 / 659.4 s | 1.30 / 1.14 |

(The CPU of the same decks moved by up to 10% between runs with the load; the last column is how far each run
stays from keeping both tokens busy all the way, which the load moves less.) Serial runs (1 token) took 472 s
(the script before) and 538 s (now) at tt, 714 s at ff, under the same load.

Every file the fit writes (decks, waves, kcmeas outputs, the fit's parts) was the same, byte for byte, in
the serial runs, the runs with 2 tokens and the script before (at tt 267 files, at ff 269), once the run
folder's name is taken out of the decks' paths; fit.txt differs only in its "# made by" line (the time),
and kcsim's default case printed the same. At ff the PFD deck at 0.35 V (pfd_2) failed under KLU and ran with the
sparse solver in every run, as before (solver_retries.txt).
The step subset (`fit.sh DIR tt step`, 2 tokens: 200 s wall) wrote its 159 files as the whole serial run at tt
wrote those of the same names, and every key it holds with the same value.

## The fit's CPU cut of 2026-12-20 (branch fitcpu)

CI runs this bench six times (tt, ss, ff, and the planted comparator fault at all three), so every second of
the fit counted six times until the memo (below) took the fault's reruns of the decks it leaves alone. What changed (fit.sh's comments beside each setting give its figures):

- The ring's table: 3 periods a band, none dropped, 2 counted (OSC_SLOT 3, OSC_SETTLE 0: 4 and 1 before);
  the probe's start-up slot is 3 periods too and counts its first two (OSC_PROBE_SKIP 0). 25% fewer steps.
- The ring's noise bench: the bias points after 6 periods (RN_SKIP, 16 before) and a 4.5 ns free-running
  run (RN_PRE_NS, 7): the kick runs start their kicks 10 periods earlier. 17% fewer steps.
- The PFD deck: one settling period (dts "0 -30 0 30 10", pfdcp --skip 1) and no tail after the last
  period's window: 21.1 ns against 26 ns, 19% fewer steps.
- The DAC decks' settling row: 0.8 ns (KC_CODE_SETTLE, KC_DACVT_SETTLE; 2.5 ns before). Each transient starts
  from its operating point at its own voltage, so there is nothing to settle: no measured charge moved by
  more than 1.5e-6 fC (dac_vt at tt and ff with 1.75, 1.0 and 0.8 ns; the code table at every corner within
  1e-8 fC). dac_vt 30% fewer steps, the code table 4%. (The "1 ns moved a code-63 charge by 0.049 fC" under
  "Tried and not taken" was the older deck that stepped the filter from voltage to voltage.)
- The comparator's coarse run: a trim code's part of the grid is -12 .. -3 mV or +3 .. +12 mV (7 levels; 11
  before), 21 decisions against 29: 26% fewer steps, every threshold the same.

Runs (benches/model/run.sh CORNER by hand, KC_FIT_JOBS = 2, the tree of 7264089 against commit 63db849 of
this branch, each in its own git worktree with the same build/ binaries; 2026-12-20 03:05-04:00 UTC). The
machine was shared (load average 5 to 8 on 8 processors), and a deck left unchanged took -15% to +25% of its
CPU from one run to the other, so the time steps (each transient's written points, "No. of Data Rows") are the
measure; the CPU is each deck's /usr/bin/time.

| deck | tt steps, before / after | ff steps | tt CPU s | ff CPU s |
|---|---|---|---|---|
| ring (table.sh) | 26100 / 19589 | 26891 / 20189 | 92.2 / 118.1 (loaded; side by side, one part: 10.8 / 7.5) | 126.3 / 90.0 |
| ring noise | 21063 / 17445 | 22031 / 18279 | 96.0 / 76.3 | 126.1 / 84.1 |
| pfd | 13009 / 10559 | 13009 / 10559 | 37.1 / 23.4 | 38.3 / 26.3 |
| dac_vt | 4600 / 3240 | 11436 / 8036 | 30.1 / 15.8 | 76.2 / 41.7 |
| dac_code | 8833 / 8493 | 22059 / 21209 | 60.1 / 43.5 | 131.9 / 95.7 |
| cmp_coarse | 12210 / 9010 | 20343 / 15010 | 19.8 / 14.1 | 32.4 / 17.5 |
| unchanged (cmp_fine, dac_trim, div, cp_dc, .noise) | 30596 | 48843 | 95.6 / 82.0 | 140.7 / 127.8 |
| all decks | 116411 / 98932 (-15%) | 164612 / 142125 (-14%) | 430.9 / 373.2 | 671.9 / 483.1 |
| model bench (run.sh's times, user + system) | | | 450.0 / 388.6 | 691.9 / 502.2 |

At ss (the same two trees, one after the other): all decks 116790 -> 99267 time steps (-15%), 569.0 -> 456.4 s
of CPU; the model bench 589.1 -> 474.5 s (user + system); ring 25780 -> 19323 steps, ring noise 21765 ->
18049, pfd 13009 -> 10559, dac_vt 4600 -> 3240, dac_code 8830 -> 8490, cmp_coarse 12210 -> 9010.

The model's rows (before / after; ss before: CI's run of 7a788d0, docs/datasheet.md, which tt and ff
reproduced to every digit printed):

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| jitter_ps | 1.3745 / 1.3762 | 1.5130 / 1.5060 | 1.2614 / 1.2614 | <= 16 (ss) |
| cancel_gain_db | 12.395 / 12.466 | 10.269 / 10.254 | 12.831 / 12.828 | >= 6 |
| lock_time_us | 12.285 / 12.285 | 8.189 / 8.177 | 12.301 / 12.257 | <= 20 |
| cal_error_pct | 1.23744 / 1.23713 | 0.63910 / 0.63934 | 0.91333 / 0.90954 | <= 2 |
| ref_spur_dbc | -68.22 / -68.15 | -71.92 / -71.97 | -65.72 / -65.76 | |
| frac_spur_dbc | -52.99 / -53.00 | -98.56 / -98.68 | -52.31 / -52.29 | |
| bw_mhz_16p4 | 6.1206 / 6.1719 | 5.8954 / 5.8638 | 5.2972 / 5.2955 | |
| kvco_ghz_per_v_16p4 | 9.1043 / 9.1896 | 7.6876 / 7.6399 | 9.1507 / 9.1472 | |

(ss before is this run of the tree of 7264089, which gave CI's figures of 7a788d0 to every digit printed.)
The fit keys: ring_f_ghz_b* moved by at most 0.080% (tt, band 11), 0.072% (ss, band 4) and 0.111% (ff, band
0); ring_pn_dbc_hz_1mhz by -0.050 (tt), -0.082 (ss) and +0.001 dB (ff), ring_flicker_corner_hz by +0.57%,
+0.24% and -0.01%; pfd_offset_ps by -0.0070, +0.0022 and -0.0553 ps, pfd_reset_ps by under 0.0004 ps;
dac_code_* by under 1e-8 fC, dac_lsb_* not at all (1e-6 fC in the charges); every comparator key, the
divider, pump, trim, filter and .noise keys the same.

What moved them: the ring's table (its bands moved by up to 0.08% at tt and 0.11% at ff, scattered in sign:
the period after a band change is not settled to better than that with one period dropped either, whose two
counted periods differed by 170 to 2300 ppm), which moved the model's Kvco at lock by +0.9% (tt) and -0.04%
(ff) and with it the bandwidth; the PFD deck (pfd_offset_ps -0.007 ps at tt, -0.055 ps at ff, whose pump
settles more slowly from its operating point) moved ref_spur_dbc by -0.01 and -0.04 dB alone; the ring noise
(-0.05 dB at 1 MHz at tt, +0.001 dB at ff) moved no row by more than 0.002 ps of jitter. kcsim --step (the
compare bench's call, word 16.4, trim 16, the loop preset's band) moved its phase-error series by up to
0.121 ps (tt, band 7: Kvco at V0 9.107 -> 9.192 GHz/V) and 0.065 ps (ff, band 4).

The planted fault (tests/faults/circuit_cmp_inputs_swapped.patch applied with patch -p1 to a worktree of 63db849,
benches/model/run.sh tt): cal_error_pct 17.21% (limit 2%), lock_time_us 1e+09 (no lock), jitter 1.668 ps, cmp_polarity -1; the
narrow coarse windows missed the trim codes' thresholds and the whole grid ran (cmp_coarse.note), 32420
steps for both coarse runs against 35620 with the old windows (12210 + the same whole grid's 23410). Caught.

Tried and dropped: 16 kicks into p1 in the ring's noise bench (20): 11% fewer steps, but -93.67 against
-93.87 dBc/Hz (+0.20 dB) and the flicker corner -2.6% (tt); its 2.5 ps step: 19% fewer steps and more CPU
(90.6 against 86.9 s: more Newton iterations a step), -93.79 dBc/Hz; the divider at 8 and 10 ps (it stops:
"timestep too small" at xdiv.ckpb); the code table from the multiples of 8 (codes 4 mod 8 from bit 2's step):
those codes came out within 0.015 LSB (tt) and 0.008 LSB (ff), but the chain would put tt's check at 31
near -0.039 LSB against its 0.05 LSB tolerance, whose failure runs 16 more codes; the PFD deck without its
dt = 10 ps period (pfd_reset_ps +0.19 ps at tt). Why the DAC decks cost twice as much at ff: they run at 2 ps
(code table, dac_vt) and 3 ps (trim, comparator) below 0 C against 5 ps at tt and ss (the failure note
docs/failures/fit-dac-ff-cold-step.md): 2.5 times the steps of the same rows; nothing here changed that.

## Runs of the faster fit (2026-12-19 11:14-12:30 UTC, by hand, scratch folders)

Schematic (ngspice) runs made here: `benches/model/fit.sh DIR CORNER [step]` into one scratch folder a run,
one run at a time, KC_FIT_JOBS = 3, /usr/bin/time of fit.sh with all its children (user + system). The new
script: commit 353a398 (each of its fits' "# made by" line: "at commit 353a398 from circuits/", nothing
uncommitted); the unchanged script: the tree of 547f846 (git archive of the commit this work started from,
the same circuits), run with the same kcmeas binary apart from `sweep --bands`, which it does not call.
Runs: unchanged 11:14-11:21 (full, each corner), 11:38-11:55 (full and step) and 12:07-12:28 (full and
step, interleaved with the new script's second runs); new 11:58-12:06 and 12:09-12:28.

The machine was shared (load average 2 to 7 from other work), and the CPU of one and the same deck moved by
up to 65% between runs (the divider deck, unchanged between two runs of the new script: 10.4 and 17.2 s at
tt), so each figure below is one run and the table gives every run; the time steps (the points ngspice wrote,
which do not depend on the load) are the steadier measure of the work. ngspice's CPU a step also grows with
the step (more Newton iterations a step): the ring table's CPU fell by less than its steps.

CPU (user + system, fit.sh and its children) and time steps (the points of every transient's written record:
ring, ring noise, DAC, comparator, PFD, divider, pump decks; the unchanged script's at ff include the odd codes
it had to run):

| corner, subset | unchanged script: CPU s, each run | new script (353a398): CPU s, each run | change of the means | time steps, unchanged / new |
|---|---|---|---|---|
| tt full | 363.6 / 304.2 / 356.8 | 226.5 / 234.6 | -33% (342 to 231 s) | 167768 / 118980 (-29%) |
| tt step | 179.5 / 189.7 | 133.8 / 144.0 | -25% (185 to 139 s) | 84874 / 57539 (-32%) |
| ss full | 323.9 / 289.9 / 330.7 | 232.4 / 241.7 | -25% (315 to 237 s) | 175861 / 123848 (-30%) |
| ss step | 136.4 / 201.2 | 126.6 / 145.8 | -19% (169 to 136 s) | 92671 / 62173 (-33%) |
| ff full | 410.2 / 391.7 / 495.2 | 298.0 / 386.0 | -21% (432 to 342 s) | 220799 / 160340 (-27%) |
| ff step | 235.1 / 255.4 | 205.6 / 189.5 | -19% (245 to 198 s) | 104094 / 72539 (-30%) |

The new script's first run at tt, ss and ff (11:37-11:50, commit 2315a1e: the ring in two transients, 10
kicks into vsr) took 216.8, 255.5 and 248.8 s (full) and 116.3, 112.2 and 171.7 s (step); run side by side
on one control voltage, the three-transient table took 8% less CPU than the two (14.6 against 15.9 s, tt,
0.35 V). Per bench, against the unchanged script's run just after it (tt, 11:37 and 11:38): ring table 93.4
-> 60.1 s, ring noise 70.6 -> 52.9, code table 28.5 -> 22.4, comparator coarse 21.8 -> 9.8, divider 15.9 ->
9.8, .noise 8.6 -> 1.5; the decks left as they were (PFD, DAC voltages, trim, comparator fine) moved by -25
to +35% from run to run.

The keys (new against the unchanged script's fit of the same corner; every key not listed came out the same,
or within 1e-8 relative: the .noise keys):

| key | tt | ss | ff | tolerance |
|---|---|---|---|---|
| ring_f_ghz_b* | -0.237% | -0.193% | -0.147% | 0.2% (a frequency: its error moves V0 by 0.15% x 4.1 GHz / Kvco, under 1 mV) |
| dac_code_src_fc, dac_code_snk_fc | -0.01117 | -0.01157 | -0.09454 | 0.1 LSB (0.039 fC) |
| dac_lsb_src_fc, dac_lsb_snk_fc | -0.004% | -0.011% | -0.545% | 0.1% (a gain) |
| div_delay_ps | +0.005573 | +4.121e-05 | +0.005154 | 0.05 ps (against a 0.2 ps series tolerance) |
| ring_pn_dbc_hz_1mhz | -0.05538 | -0.262 | +0.2015 | 0.3 dB |
| ring_flicker_corner_hz | -0.575% | +2.900% | +2.740% | 3% (10 log of it: 0.13 dB on the 1/f^3 part) |
| ring_isf_rms | -1.052% | +0.239% | +0.443% | a tag, not read by kcsim |
| ring_f_noise_ghz | -0.013% | -0.013% | -0.020% | 0.1% |

At ff the unchanged script's code table (3 ps) was itself up to 0.045 fC (sourced) and 0.110 fC (sunk) off
the same deck at 2 ps, with its sunk LSB 0.65% high; the new one (2 ps, codes on multiples of 4) is within
0.010 and 0.021 fC of that 2 ps table, its sunk LSB 0.1% high. So the ff DAC keys' moves beyond 0.1 LSB are
the unchanged script's numerical error (docs/failures/fit-dac-ff-cold-step.md), not the new script's. The
ring's table moves by at most 0.24% (tt, band 5 at 0.50 V), the lock bands (tt 11, ss 14, ff 4) by 0.06 to
0.09%: more than the 0.2% first aimed at in the slow bands, inside the model rows' and the step series'
limits below.

The model's rows (build/kcsim --fit FIT as benches/model/run.sh calls it) on each corner's two fits:

| row | tt: unchanged / new | ss | ff | limit on the move |
|---|---|---|---|---|
| jitter_ps | 2.257 / 2.248 (-0.009) | 2.996 / 2.93 (-0.0658) | 1.848 / 1.87 (+0.0221) | 0.1 |
| cancel_gain_db | 6.517 / 6.548 (+0.031) | 3.562 / 3.678 (+0.116) | 8.563 / 8.505 (-0.058) | 0.3 |
| lock_time_us | 5.985 / 5.985 (+0) | 8.261 / 8.261 (+0) | 5.985 / 5.985 (+0) | 0.5 |
| cal_error_pct | 0.4826 / 0.483 (+0.000379) | 0.4551 / 0.4627 (+0.00761) | 0.3801 / 0.3916 (+0.0115) | 0.2 |
| ref_spur_dbc | -69.41 / -69.4 (+0.01) | -73.59 / -73.56 (+0.03) | -66.01 / -65.93 (+0.08) | not set |
| frac_spur_dbc | -81.79 / -81.65 (+0.14) | -78.87 / -78.74 (+0.13) | -89.58 / -84.54 (+5.04) | not set |
| bw_mhz_16p4 | 4.837 / 4.839 (+0.00215) | 4.419 / 4.423 (+0.00351) | 4.655 / 4.67 (+0.0147) | not set |
| pm_deg_16p4 | 59.35 / 59.35 (-0.001) | 59.13 / 59.12 (-0.0066) | 56.16 / 56.19 (+0.0281) | not set |
| bw_mhz_12p8 | 5.076 / 5.051 (-0.0248) | 5.831 / 5.846 (+0.0151) | 4.698 / 4.703 (+0.00537) | not set |
| bw_mhz_19p2 | 5.288 / 5.291 (+0.00273) | 4.249 / 4.249 (+0.00031) | 4.593 / 4.695 (+0.102) | not set |

| kcsim --step (compare bench's call) | tt | ss | ff |
|---|---|---|---|
| largest phase-error move over the 25 cycles (ps; limit 0.2) | 0.0106 | 0.0541 | 0.1130 |
| V0 (V), unchanged / new | 0.351689 / 0.352012 | 0.359915 / 0.360462 | 0.351628 / 0.352027 |
| Kvco at V0 (GHz/V), unchanged / new | 6.98971 / 6.99286 | 5.45619 / 5.46135 | 7.88714 / 7.91561 |

Every row kept inside its limit (jitter 0.1 ps, cancel_gain_db 0.3 dB, lock_time_us 0.5 us, cal_error_pct 0.2
points); the largest moves were ss's jitter (-0.066 ps) and cancellation gain (+0.116 dB). ff's frac_spur_dbc
moved by +5.0 dB (-89.58 to -84.54 dBc), a row without a limit here: it follows the sunk code table, whose
numerical error at 3 ps moved it before too (-78.39 to -89.57 dBc with the table of the 08:16 runs, above).
The kcsim --step series and the fits of repeated runs of either script were the same, byte for byte.

What is left: the full fit fell by 24 to 34% of CPU in these runs (27 to 30% of its time steps), the step
subset by 7 to 25% (30 to 33% of its steps), short of the 35 to 40% asked. What would cut more, not done
here: the PFD deck (15-20 s, 2 ps; 3 ps moved pfd_reset_ps by 0.14 ps), the ring noise bench's two kick runs
(about 80% of its 50 s; its pre run and unkicked run could be one run if the kicks were placed from the
table's frequency), a two-pass fine comparator staircase (the comparator's memory of its last decision, about
0.1 mV at 2 ns, has to be kept out of it), and a smaller step only where needed in the PFD and DAC decks
(ngspice's largest step is one for the whole transient).

## Earlier runs (make model CORNER=x, 2026-12-19 08:16-08:24 UTC, fit.sh of commit eb7360c, circuits of 07d04c7, nothing uncommitted: each fit's "# made by" line)

One corner after the other, each with KC_FIT_JOBS = 3; the machine was shared (load average about 7 on its
8 processors, other helpers' loop decks running), which inflates user CPU: the same tt ring table took 103 s
with the machine quieter and 126 s under a heavier load.

CPU seconds (user) of the whole `make model` (the fit and kcsim's default case; /usr/bin/time), and of its
benches (each bench's own /usr/bin/time):

| | tt | ss | ff |
|---|---|---|---|
| whole `make model` (user + system) | 296.5 + 3.7 | 340.5 + 4.6 | 452.4 + 5.2 |
| wall | 118 s | 135 s | 175 s |
| ring table (benches/osc/table.sh) | 98.3 | 105.6 | 96.5 |
| ring noise (ring_noise.sh) | 62.6 | 72.6 | 75.6 |
| DAC code table (even codes + 1, 31, 33, 63) | 31.7 | 29.9 | 51.5 + 42.9 (the odd codes: a check failed) |
| DAC voltages, trim (9 codes) | 12.6, 7.9 | 13.3, 8.8 | 26.1, 14.1 |
| comparator (coarse, fine) | 18.3, 21.1 | 23.4, 25.0 | 42.5, 33.6 |
| PFD, divider, .noise, pump | 15.6, 15.6, 8.0, 0.4 | 19.4, 19.0, 18.3, 0.7 | 20.0, 23.0, 21.0, 0.8 |

Before (07:2x-07:45, two at a time, fit.sh of 94e9999): 497, 460 and 701 s. tt is now under 5 minutes,
ss and ff are not: ff runs its DAC and comparator decks at 3 ps (below 0 C), and its odd-code check was off
by 0.083, 0.075 and 0.103 LSB at codes 31 and 63 (the even/odd model holds to 0.03 LSB at tt and ss), so
the odd codes were run too. The ring's table and noise are half of every corner's CPU and were not cut
further (see Choices).

The same script again at tt at 08:31-08:34 (fit.sh into a scratch folder, load average about 3.5, other
helpers' decks running): 480.2 s user, 192 s wall; its ring table alone 163 s. The CPU figures of this
machine vary by that much with what else runs on it; the tt ring table took 98 to 163 s in four runs.

The step subset (`fit.sh DIR CORNER step`), at tt with the five control voltages (08:35, load about 2.5):
165.7 s user, 70 s wall (ring 91.7, code table 29.8, PFD 16.1, divider 13.7, DAC voltages 11.8 s); its
kcsim --step series was the whole fit's, byte for byte. With KC_FIT_STEP_VCS=near (three control
voltages, 08:24-08:30, the load of the runs above): tt 140.2, ss 195.8, ff 242.5 s user (ff ran its odd
codes too). Over the 2 minutes asked: the ring's table is most of it.

The model's rows on these fits (benches/model/run.sh, KC_FIT_DONE=1 after make model):

| row | tt | ss | ff |
|---|---|---|---|
| jitter_ps | 2.257 | 2.996 | 1.848 |
| cancel_gain_db | 6.517 | 3.562 | 8.563 |
| lock_time_us | 5.985 | 8.261 | 5.985 |
| cal_error_pct | 0.483 | 0.455 | 0.380 |
| ref_spur_dbc | -68.18 | -70.14 | -66.28 |
| frac_spur_dbc | -81.79 | -78.87 | -89.57 |
| bandwidth (MHz) / phase margin (deg) at 12.8 | 5.08 / 59.2 | 5.83 / 55.8 | 4.70 / 56.2 |
| at 16.4 | 4.84 / 59.3 | 4.42 / 59.1 | 4.65 / 56.2 |
| at 19.2 | 5.29 / 59.0 | 4.25 / 59.4 | 4.59 / 56.0 |

Against the earlier fits (the table that stood here, kc_cmp before 07d04c7): jitter within 0.03 ps,
cancel_gain_db within 0.04 dB, ref_spur_dbc within 0.15 dB, frac_spur_dbc at tt and ss within 0.21 dB, the
bandwidths and phase margins unchanged to the digits shown; cal_error_pct 0.525 / 0.547 / 0.542 became
0.483 / 0.455 / 0.380 (with kc_cmp's new trim: cmp_os_lsb_mv now 0.235 / 0.316 / 0.184 mV; not traced
further); ff's frac_spur_dbc went from -78.39 to -89.57 dBc. At ff the earlier code
table sank 0.094 fC at code 0 and about 0.09 fC more than tt at every sunk code; the new one sinks 0.005 fC
at code 0. The DAC voltage rows (dac_vt) showed no such excess in either run (code 0 sunk -0.006 to +0.025
fC at 0.20 to 0.50 V, 1.1 ns rows at 2 ps then, 0.8 ns rows at 3 ps now), so the earlier 0.09 fC belonged to
that code-table run, not to the DAC; why, was not found.

How the DAC's row length compares with the loop's 4 ns (ff, dac_vt, codes 63 at 0.20 to 0.50 V, rows of 0.8,
1.1 and 4 ns): sourced 25.133 / 25.151 / 25.172 fC at 0.20 V and 21.781 / 21.719 / 21.668 fC at 0.50 V; sunk
-20.772 / -20.772 / -20.645 fC at 0.20 V and -26.267 / -26.267 / -26.291 fC at 0.50 V. Both short rows are
off the 4 ns row by up to 0.13 fC (0.6%) when sinking at 0.20 V; the 0.8 ns rows add up to 0.06 fC (0.3%,
sourcing at 0.50 V) to what the 1.1 ns rows were off.

## The memo, removed (2026-12-20)

For a few runs a memo of benches/share.sh let a planted fault's run of this bench take the main run's ngspice
decks of the fit that the patch left alone (34 of 37 at each corner for the comparator fault), and the model
and comparison benches took one fit a corner between them. The specification's notes rule both out (benches
share no results and write no cache), so the issue "Sign-off as the specification writes it" removed them:
every run of this bench, of the loop bench and of a planted fault makes its own fit. What it costs is CI's
CPU: about 7 to 10 core-minutes a fit (the figures of the faults' runs before the memo, docs/loop.md).

## The kcsim runs and where the bench's CPU goes (2026-12-21)

run.sh's kcsim runs (the start-up grid, the noise run, the two drift runs, the words 12.8 and 19.2, and each of
them but the drift runs again with `--modulator sq`, the segmented quantizer) are independent cold starts with
fixed seeds, so they run side by side in a pool of at most KC_MODEL_JOBS (default 4) processes, the longest
first, the grids with `kcsim --jobs KC_MODEL_JOBS/2` (their 100 cold starts in child processes, the results
back in the grid's order: model/forkpool.h). The rows are read afterwards from the same files, so they are the
serial runs' to the byte (tt on the committed fit, KC_FIT_DONE=1: identical with KC_MODEL_JOBS 4 and 1; the
kcsim part 44.2 s of wall one after the other, 16.0 s with 4 jobs, before the segmented quantizer's runs).
A failing run fails the bench, naming each failing run's output file (tests/model/test_pool.sh, `make
model-pool-test`). The bench prints its CPU split to stderr and DIR/bench_cpu_parts.txt. At tt with its own
fit (`KC_FIT_JOBS=2 KC_MODEL_JOBS=2 bash benches/model/run.sh tt`, the machine shared with other work): the
fit 503.2 s of CPU (365 s of wall), kcsim 94.7 s (both modes; 47.8 s with the MASH's runs alone): the fit is
84% of the bench's CPU. The segmented quantizer's rows: model/README.md, "The start-up grid".

## The quantizer's rows in the low-spur configuration, and the MASH's (2026-12-22)

The issue "A low-spur configuration": the segmented quantizer's runs take `--modulator sq --lowspur on` (CTRL sq and
ls, the mode as the register map sets it, docs/registers.md "CTRL.ls"), and the MASH 1-1 in ls has the same runs
(`--lowspur on`: a grid, a noise run, the words 12.8 and 19.2) and rows with _lin (jitter_lin_ps, lock_time_lin_us,
cal_error_lin_pct, ref_spur_lin_dbc, cancel_gain_lin_db and the companions; not judged). Under the sign-off command at
tt (`KC_MODEL_JOBS=4 KC_FIT_JOBS=4 signoff sim signoff/kiloclock.toml model --corner tt`, its own fit, 2026-12-22),
before (a copy of 1997eb8) and after (this branch, f190e03, the logic of 07d8cc9):

| figure | before (quantizer plain) | after (quantizer in ls) | MASH in ls (after) |
|---|---|---|---|
| lock_time_sq_us / _lin (the grid's worst, limit 20 us for _sq) | 7.201 (met) | **1e9, missed** (19 of 100 over 20 us, median 10.47) | 7.201 (none over 20 us) |
| cal_error_sq_pct / _lin | (not printed here) | 1.31 | 1.12 |
| jitter_sq_ps / _lin (limit 16 ps for _sq) | 1.696 | 2.611 (met) | 1.683 |
| cancel_gain_sq_db / _lin | | 27.14 | 9.33 |
| ref_spur_sq_dbc / _lin | | -24.25 | -36.50 |

The rows of the MASH's plain loop are the same before and after (jitter 1.3032 ps, cancellation 12.512 dB, lock_time
6.113 us, cal_error 1.033%, ref_spur -65.02 dBc). CPU: 351.1 s before (the fit 312.3, kcsim 38.6) and 386.8 s after
(the fit 303.2, kcsim 83.1). Why lock_time_sq misses: the quantizer's calibration settles late with ls
(docs/failures/ls-cal-window-boundary.md); the reference spur: the up and the held dn pulses no longer overlap
(model/README.md "Noise and jitter", "The low-spur configuration").
