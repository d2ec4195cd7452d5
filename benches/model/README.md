# benches/model: the model's block benches (the fit) and the command bench `model`

    benches/model/fit.sh DIR [CORNER]     every block at one corner -> DIR/fit.txt
    benches/model/fit.sh DIR CORNER step  the step subset (KC_FIT_SUBSET=step does the same): only what
                                          kcsim's step mode reads, for the compare bench
    benches/model/run.sh [CORNER]         the command bench `model`: fit.sh, then kcsim, the model's rows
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
| ring_vc_v, ring_f_ghz_b0..b15 | benches/osc/table.sh (the oscillator bench's band sweep, real loads), a shorter slot |
| cp_vc_v, cp_iup_ua, cp_idn_ua | cp_dc: kc_cp + kc_bias, each leg on alone, 5 filter voltages |
| pfd_reset_ps, pfd_offset_ps (and pfd_gain_fc_per_ps) | pfd: charge a period against the measured phase, a line fitted |
| dac_code_src_fc, dac_code_snk_fc, dac_pulse_ps | dac_code: one en pulse a row, the even codes and 1, 31, 33, 63 (the other odd codes from the LSB step, checked), both signs, 0.35 V, trim 16 |
| dac_vc_v, dac_lsb_src_fc, dac_lsb_snk_fc | dac_vt: codes 0 and 63 at the other voltages |
| dac_trim_ratio | dac_trim: trim codes 0, 1, 2, 4, 8, 16, 31 (and 15, 21 as checks), the others from the segments |
| cmp_offset_mv, cmp_polarity, cmp_os_lsb_mv, cmp_delay_ps | cmp: kc_cmp biased by kc_bias, input staircases per trim code, coarse then fine |
| cmp_noise_mv | noise: the preamplifier's .noise in its reset phase, referred to its input |
| cp_in_a2_hz, cp_flicker_corner_hz, dac_in_a2_hz, dac_flicker_corner_hz | noise: .noise of the output current at 0.35 V |
| lf_rz_ohm, lf_c1_pf, lf_c2_pf, lf_rc_ohm, lf_cc_pf | parsed from kc_lf (half a) |
| lf_eq_ohm, lf_hold_ohm, vmid_v | benches/lf/run.sh (the filter's switch bench), when kc_lf has its switches |
| div_delay_ps | div: kc_div at 4.1 GHz, m = 16, ckp edge to divo edge |
| ring_pn_dbc_hz_1mhz, ring_flicker_corner_hz, ring_f_noise_ghz, ring_isf_rms, ring_isf_dc | benches/model/ring_noise.sh (the noise helper's), when it exists |

The step subset (`fit.sh DIR CORNER step`, what benches/compare/run.sh runs before its transistor step) runs
the ring's table, cp_dc, pfd, dac_code, dac_vt, div and lf, and marks the fit "# subset step": no
comparator, no trim table, no .noise and no ring noise. Its ring table, pump and DAC voltages are the
whole fit's five. KC_FIT_STEP_VCS=near takes only the lock point 0.35 V and its neighbours 0.275 and 0.425
V (the step moves the control by millivolts about V0, which lay between them at every corner), for about
40% less ring CPU, but the model then moves: the table's Hermite slope at 0.425 V is one-sided with three
points, and kcsim --step's Kvco at V0 came out 1.1% (tt), 4.3% (ss) and 1.1% (ff) lower than with the
five, the bandwidth 4.79 / 4.25 / 4.61 against 4.84 / 4.42 / 4.66 MHz, and the phase errors up to 0.11 /
0.53 / 0.11 ps off the five-point run's over 31 cycles (ss: 2.6% of the 20 ps step). So the compare bench
runs the five. The model reads such a fit only for `kcsim --step --trim 16` (model/README.md, "Fit keys
used"; kcsim refuses it for anything else). Its series is the whole fit's: on fit_tt.txt less the keys the
subset leaves out, `kcsim --step` wrote the same series and figures, byte for byte.

The benches run as jobs, at most KC_FIT_JOBS = 3 ngspice runs at once (the ring's table and the ring's
noise bench run two decks at a time and count for 2; the ring's noise waits for the table, whose ring.csv
gives it its band). Each ngspice run is single-threaded.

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
- The code table: the even codes and the odd codes 1, 31, 33 and 63, each sign, in rows of 0.8 ns. An odd
  code not run is the code below plus the LSB's own step, taken linear in the code between code 1 - code 0
  and code 33 - code 32. Checks at 31 and 63: more than 0.05 LSB off (KC_CODE_TOL) runs every odd code. On
  the full tables of the 07:32 runs this was at most 0.011 fC (0.029 LSB) off at any code of any corner;
  "code below plus code 1's step" alone was 0.023 fC (0.059 LSB) off. The fit's comment line "# dac_code:
  ..." gives the checks.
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
- Below 0 C (ff, -40 C) the DAC and comparator decks run at a 3 ps maximum step (KC_TMAX_COLD): at 5 ps and
  4 ps the code table stopped with "timestep too small" at kc_bias's iref node (23 ns and 52 ns into it), at
  3 ps it ran (139 s against 179 s at 2 ps). Any 3 to 5 ps deck that stops so is run once more at 2 ps
  (NAME.log1 keeps the first log).
- The comparator decides every 2 ns: at 1.5 ns and 1 ns the staircases were not monotonic (kcmeas
  threshold: "the decisions are not separated by one input level", tt), so the comparator needs more than
  that to forget its last decision. The coarse run has no delay trials (the fine run measures the delay).
- The ring's table keeps the oscillator bench's short slot (5 periods a band, 2 dropped, 2 counted): 4
  periods with 1 dropped moved band 8 (the change 7 -> 8, every bit) by -0.061% and saved 21% of its CPU;
  1 counted period is not allowed by kcmeas sweep (an even count).
- The ring's noise bench runs with its kicks 2 periods apart (RN_APART, its default 3) and a 1.5 ps step
  (RN_TMAX_PS, its default 1): at tt -86.44 against -86.46 dBc/Hz at 1 MHz (0.02 dB), flicker corner 175
  against 176 kHz, ISF rms 0.2995 against 0.2982, for 57 s of CPU (102 s with the kicks 2 apart at 1 ps; the defaults alone
  were not timed apart from a fit). Its 16 frozen bias
  points stay: 8 moved the estimate by 0.5 dB. 5 kicks into vsr instead of 10 moved it by 0.01 dB and saved
  nothing measurable, so they stay 10.

## Runs (make model CORNER=x, 2026-12-19 08:16-08:24 UTC, fit.sh of commit eb7360c, circuits of 07d04c7, nothing uncommitted: each fit's "# made by" line)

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
