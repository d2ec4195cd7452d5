# kiloclock-fracn

A 3.2 to 4.8 GHz delta-sigma fractional-N clock generator for a system-on-chip core and fabric clock,
designed at transistor level (pre-layout) on the ASAP7 FinFET predictive models, for 0.665 to 0.735 V and
-40 to 125 C. Reference 250 MHz, loop bandwidth 5 MHz, divide values 12.8 to 19.2 (fractional word 16.4
gives 4.1 GHz).

Its one special technique is charge-pump phase-noise cancellation: a feed-forward current DAC removes the
modulator's accumulated quantization error every reference period, and the DAC's gain is calibrated in the
background through a split loop filter. The correlation sign csel = sgn(e_int) steers pump and DAC charge
into one of two equal filter halves; the ring's two half-size tuning inputs see only their mean, and the
halves' difference, read by a clocked comparator, integrates the uncancelled charge.

```
 ref 250 MHz ─►┌─────┐ up/dn ┌────────┐ lfa ┌──────────────┐ vca ┌──────────┐ op/on ┌────────┐
               │ PFD ├──────►│  pump  ├────►│ split filter ├────►│ ring VCO ├──────►│ buffer ├─► clk out
          div ►└─────┘       └───▲────┘ lfb │  (2 halves)  │ vcb │ 4 stages │       └────────┘
   ┌──────────────────────────────┼─────────►              │────►│ 4-bit band│
   │                   ┌──────────┴┐  lfa/lfb└──┬────────┬──┘     └────┬─────┘
   │     d[5:0],trim   │ 6-bit DAC │◄─csel      │cala    │calb        │ ckp/ckn
   │   ┌──────────────►└─────▲─────┘            ▼        ▼            ▼
   │   │                     │ en (2 VCO periods)   ┌───────────────┐     ┌─────────────┐
   │   │                     └──────────────────────┤   comparator  │     │ MMD 10..22  │
   │   │                                            └──────┬────────┘     │ TSPC front  │
   │   │          ┌────────── logic (SystemVerilog) ───────┴──┐  en ◄─────┤             │
   │   └──────────┤ MASH 1-1 → requantizer (6 b) → DAC code    │◄── div ───┴─────────────┘
   └──────────────┤ csel = sgn(e_int) ; band, trim (presets)   │── m[4:0] ──► MMD
        div ◄─────┤                                            │── band[3:0] ► ring
                  └────────────────────────────────────────────┘
```

## Results

Every figure says where it comes from (schematic: ngspice on the transistor netlists, pre-layout; model:
the C++ model kcsim on fits made by block benches at the same corner; extracted layout: the logic alone,
routed by the kit's stock OpenROAD flow and timed on its extracted parasitics) and the run that made it. The
analog blocks are pre-layout, as the specification sets: none is drawn, so no analog figure is from a
layout. ngspice's devices are silent in transient: every jitter, phase-noise and spur figure is a model
estimate from `.noise` and the impulse sensitivity function (docs/noise.md, model/README.md "Noise and
jitter"), never a noiseless transient's.

**The datasheet** is docs/datasheet.md: every figure of every sign-off bench at every corner, tagged by
source and run, with the specification's limit and the margin, and the plots. It is generated
(`make datasheet`, scripts/datasheet.sh, from the bench outputs of a `signoff run`; on a clean clone the
target runs the sign-off command's benches first); CI regenerates it from its own run and prints whether the
committed page holds that run's figures.

Figures come from CI's `signoff run signoff/kiloclock.toml` on a clean clone (bench named in the last column;
each bench runs at tt, ss and ff unless the row names one corner). "open" rows stand in signoff/pending with
their reason and best figure.

| specification row | limit | figure | from | bench (CI) |
|---|---|---|---|---|
| lock_typical: transistor loop reaches and holds lock, tt | locked = 1 | **1** (on the phase less the modulator's pattern E Tvco, as measured beside it: drift -0.26 ps, -1.7 ppm; 40 cycles from R3, band from kcsim's search; at a largest step of 2 ps since the issue "A clock an SoC can plug in", docs/failures/loop-tt-4ps-gate.md) | schematic | loop, tt |
| lock_corners: the same at every corner | 1 | tt 1, ss 1, ff 1 (drift tt -0.26, ss -0.22, ff -0.37 ps; tt and ff at a largest step of 2 ps, ss at 4.8 ps) | schematic | loop |
| spe_loop: static phase error, closed-loop mean, fractional mode | <= 25 ps | tt 2.45 ps, ss 0.12 ps, ff 1.72 ps (the mean of the phase less E Tvco; 1.94 / 0.10 / 1.90 ps in CI's run of 2a2245c, before the output gate and tt's 2 ps step) | schematic | loop |
| spe_pump: PFD and pump static offset, mean's size + 3 sigma over 20 seeds | <= 25 ps | tt 5.12 ps, ss 6.29 ps, ff 5.05 ps | schematic | pump |
| goal static_phase_error_ps = spe_loop + spe_pump | <= 25 ps | tt 7.56, ss 6.40, ff 6.76 ps (the datasheet's goals, corner by corner); the sign-off's figure 8.73 ps, the worst corner of each row (spe_loop tt + spe_pump ss) | schematic | loop + pump |
| power_analog: all analog blocks at lock, ff | <= 8 mW | 2.307 mW (the buffer into 50 fF, its output gate on) | schematic | loop, ff |
| budget (stretch): ring / divider / buffer / pump+DAC+bias / PFD+comparator, ff | 2.0 / 0.6 / 0.8 / 0.3 / 0.1 mW | 1.717 / 0.028 / 0.279 / 0.242 / 0.041 mW | schematic | loop, ff |
| power_logic (stretch): the routed logic in operation, fast corner's libraries, the worse of the two modulator modes (the row names tt: one flow run) | <= 0.2 mW | **1.062 mW, missed** (the segmented quantizer's mode; the MASH mode 0.550 mW, since the issue "A clock an SoC can plug in" clock-gated; 1.038 mW in the MASH mode before it; signoff/pending stretch-power-logic) | extracted layout | flow |
| goal power_total_mw = power_analog + power_logic | <= 8 mW | 3.370 (2.307 + 1.062) mW | schematic + extracted layout | loop + flow |
| range_low: band 0 at the window's low end (0.28 V) | <= 3.2 GHz | tt 2.037 GHz, ss 1.696 GHz, ff 2.360 GHz | schematic | osc |
| range_high: band 15 at the window's high end (0.42 V) | >= 4.8 GHz | tt 7.607 GHz, ss 5.635 GHz, ff 10.219 GHz | schematic | osc |
| band_overlap: worst adjacent pair over the window | >= 5% | tt 9.11%, ss 8.84%, ff 8.32% | schematic | osc |
| duty_low / duty_high at 4.8 GHz, mean -/+ 3 sigma over 20 seeds, kc_buf into 50 fF | >= 46 / <= 54% | tt 49.53 / 50.76%, ss 49.16 / 50.55%, ff 49.81 / 51.03% (mean 50.15 / 49.85 / 50.42%); margin figures at 100 fF: 49.46 / 50.68, 48.94 / 50.32, 49.72 / 50.95%; buffer 0.220 / 0.191 / 0.298 mW at 50 fF (the output gate on) | schematic | duty |
| out_gate_pulse: the shortest output pulse over enable and disable at 16 phases of the period, 4.8 GHz | >= 45% | tt 49.79%, ss 49.82%, ff 49.47% (3.2 GHz: 49.62 / 49.90 / 49.20%; the output's own duty: no enable or disable cut a pulse; on within 2.55 / 2.61 / 2.54 periods, off within 2.05 / 2.04 / 2.04; buffer 0.220 / 0.191 / 0.297 mW) | schematic | gate |
| out_gate_quiet: output edges while the gate is off (sweeps at 4.8 and 3.2 GHz, power-up, the band search's runs, band 15's top) | <= 0 | tt 0, ss 0, ff 0 (band 15's top 7.60 / 5.64 / 10.18 GHz) | schematic | gate |
| powerup_start (the project's own row, signoff/kiloclock.toml): the whole analog macro powered up from 0 V with no kick, every supply ramped in 4 ns (the integration guide's shortest ramp), tt 25 C, ss and ff at -40 and 125 C, nominal devices and 4 seeds: runs whose ring does not run at the end | <= 0 | tt 0 of 5, ss 0 of 10, ff 0 of 10 (the latest start 3.33 / 3.85 / 3.34 ns from t = 0; out made no edge); the listed miss at 0.1 ns: the ring latched stopped on 1 of 2 / 2 of 4 / 2 of 4 draws (every 125 C draw and tt's nominal; signoff/pending powerup-fast-ramp; the sweep of 0.1 to 20 ns, benches/powerup/README.md) | schematic | powerup |
| jitter, 10 kHz to 125 MHz, ss | <= 16 ps rms | ss **1.45 ps** (tt 1.30, ff 1.18); with the ring's noise 3 dB higher (margin for excess channel noise) 1.76 ps at ss (tt 1.49, ff 1.33); estimate from .noise and the ISF | model | model |
| cancellation: jitter off minus on, 5% DAC mismatch, after calibration | >= 6 dB | tt 12.52 dB, ss 9.15 dB, ff 13.18 dB | model | model |
| lock_time: enable to lock with the calibration within 2%, the worst over 100 start-ups a corner (seeds 1..20 x DAC mismatch -10..+10%) | <= 20 us | tt 6.11 us, ss 8.29 us, ff 6.11 us (medians 4.96 / 5.54 / 5.54 us) | model | model |
| cal_error: calibration error once settled, the worst over the same 100 start-ups | <= 2% | tt 1.03%, ss 1.21%, ff 0.93%; after the comparator's offset moves by 1.2 mV while running (its drift from 25 to 125 C on a 3-sigma part), with the background re-trim: 0.73 / 0.74 / 0.70%, locked | model | model |
| ref_spur / frac_spur / frac_spur_lin (stretch) | -35 / -40 / -50 dBc | ref_spur tt -64.7, ss -69.7, ff -62.8 dBc (bench model, the plain MASH loop) / frac_spur **tt -30.65, ss -30.86, ff -29.24 dBc, missed** (the plain MASH 1-1: the pump's up/down kink) / frac_spur_lin (the MASH 1-1 in the low-spur configuration) **tt -49.10, ss -51.55, ff -47.59 dBc** (the DAC's sink/source kink; signoff/pending stretch-frac-spur, stretch-frac-spur-lin; docs/spurs.md) | model | model, spurs |
| model_agreement: 20 ps phase step, point by point | <= 20% | tt 3.33%, ss 2.68%, ff 6.75%; the step's first 20 cycles from R3 of the loop bench's own transistor run and kcsim on its own fit | both | loop |
| logic_failures / logic_calfail, tt | 0 / 1 | 0 failed checks in 51 cases (four output-enable cases since the issue "A clock an SoC can plug in") / 1 (one more case, reach-lo-in, a listed miss; signoff/pending cal-fail-weak-end) | model | logic |
| flow_violations: the routed logic's DRC violations and unrouted nets | 0 | 0 (0 + 0) | extracted layout | flow |
| slack_slow / slack_fast: worst setup and hold slack, 5% derate, one corner's libraries at a time | >= 0 / >= 0 ns | slow +0.0327 ns, fast +0.0284 ns (clock gates on the quantizer, kc_gaincal and the snapshot, CTS without latency balancing: flow/README.md) | extracted layout | flow |
| sq_lock_typical: the transistor loop with the segmented quantizer as the register map sets its mode (the low-spur configuration, CTRL = 253), tt | locked = 1 | **1** (loop_sq, 40 cycles from R11; pe - E Tvco 941.3 ps, the configuration's offset; drift 4.58 ps against 5 with the DAC's trim preset at 13; docs/loop.md) | schematic | loop_sq, tt |
| lock_time_sq: enable to lock with the calibration within 2%, segmented quantizer as the register map sets its mode (CTRL 0x00C3, CAL 0x72B9), the worst over 100 start-ups a corner | <= 20 us | tt 12.26 us, ss 12.26 us, ff 10.14 us | model | model |
| jitter_sq, 10 kHz to 125 MHz, ss, segmented quantizer as the register map sets its mode | <= 16 ps rms | ss **2.45 ps** (tt 2.41, ff 2.53; plain 1.70 / 1.77 / 1.56); the aims missed (signoff/pending sq-jitter-aim, ls-jitter-aim) | model | model |
| frac_spur_sq / frac_spur_sq_stretch: largest fractional spur over 64 words, 3-sigma pump, after calibration, the quantizer as the register map sets its mode | <= -50 / -60 dBc | **tt -56.28, ss -55.38, ff -57.61 dBc: met**; the stretch -60 missed (the DAC's INL); with the DAC's own random unit mismatch the lines are far higher (signoff/pending frac-spur-dac-mismatch; docs/spurs.md) | model | spurs |

Bandwidth and phase margin at the lock point (model, bench model in CI's run of ca242a2; docs/loop.md, "The loop's
gain over words and corners", with the band, lock voltage, Kvco and Icp at each): tt: 12.8 5.45 MHz / 58.9 deg,
16.4 5.89 MHz / 58.4 deg, 19.2 5.74 MHz / 58.6 deg; ss: 12.8 5.88 MHz / 55.7 deg, 16.4 5.02 MHz / 57.9 deg, 19.2
5.28 MHz / 57.2 deg; ff: 12.8 4.36 MHz / 55.5 deg, 16.4 5.15 MHz / 56.9 deg, 19.2 5.43 MHz / 57.2 deg: every one
within +-25% of 5 MHz (3.75 to 6.25 MHz); in the segmented quantizer's mode ss at 19.2 is 3.87 MHz, 0.12 MHz inside.
Doubled wire loads: make wire2x, docs/wire2x.md (rerun on the 20 nm circuits of the issue "Every transistor on the
kit's one 20 nm gate", its runs named there).

The PLL's figure of merit (Gao, Klumperink, Geraedts and Nauta, "Jitter Analysis and a Benchmarking Figure-of-Merit
for Phase-Locked Loops", IEEE TCAS-II, 2009: 10 log10((jitter / 1 s)^2 (power / 1 mW)), lower is better), from the
model's jitter and the loop bench's analog power plus the flow's logic power, CI's run of ca242a2: tt -233.4 dB
(1.303 ps, 2.683 mW), ss -233.1 dB (1.452 ps, 2.349 mW), ff -233.4 dB (1.177 ps, 3.304 mW); the analog power alone
-235.5 / -235.5 / -235.0 dB. The jitter is an estimate (model), the power schematic and extracted layout.

Every transistor of circuits/ is at l=20n, the kit's one gate length (ASAP7 design rule manual, section 3.4,
GATE.W.1): 800 transistors (725 before the issue "A clock an SoC can plug in", whose output gate in kc_buf added 75; 703 before the issue "A low-spur configuration", whose kc_pfd gates and kc_cmp clock XOR added 22), a longer channel only as a series stack of 20 nm gates (the ring's 15 footers, 2-high);
`make gate-length-test` (in make test) reads every device line of circuits/ and fails on any other length.

The table's figures are those of CI's runs of 069c2da and 2b592ef (the issue "The ring can latch stopped after a
fast supply ramp": `bash .ci/run` on a clean clone, env -i with PATH only, HOME empty, shared/ beside it read-only,
this 8-core machine, 2026-12-23; the same figures in both), which ended SIGNOFF OPEN (spec 27 of 27 items, the
power-up row among them; goals 2 of 2; faults 7 of 8: circuit_cmp_inputs_swapped is not caught as its row at tt and
ff, in signoff/pending) in 38.5 and 40.9 minutes and 271.1 and 292.6 core-minutes, against the aim of 30 minutes
and the limit of 300 core-minutes (docs/ci-runs.md says why); every figure of the rows before
the power-up row is the same as in CI's run of 16f3286 (the issue "A clock an SoC can plug in"). The runs before it (CI's runs of 2a2245c,
the issue "A low-spur configuration", and ca242a2, the issue "Every transistor on the kit's one 20 nm gate") are
in docs/ci-runs.md; the rows whose figure moved against them say so and why.

The plots (each one's title names its run; drawn with gnuplot 6.0, Debian's gnuplot-nox, which the plot scripts
name and which CI does not install):
- the lock transient at tt (docs/plots/lock_transient_tt.png; schematic): scripts/plots.sh from the run
  folder of bench loop at tt in CI's run of ca242a2 (2026-12-22), the same bench as `make loop CORNER=tt`.
- tuning curves by band (docs/plots/tuning_{tt,ss,ff}.png; schematic): scripts/plot_tuning.sh from
  `make osc-full CORNER=tt|ss|ff` (the oscillator bench's full mode), run here on commit ca242a2, 2026-12-22.
- phase noise by source (docs/plots/phase_noise_{tt,ss}.png) and a cold start (band, control voltage, DAC
  trim and phase error against time; docs/plots/cold_start_{tt,ss}.png), both model: `scripts/plot_noise.sh
  --fit FIT` (one kcsim run, `--fcw 16.4 --dac-mismatch 0.05 --cal on --noise`) on the fits that bench model made
  at tt and ss in CI's run of ca242a2. These fits are in build/, not committed: tests/cases/model/fit_*.txt,
  which other tests and the logic bench read, are still the fits of the issue "The calibration at every
  start-up"'s design.
- docs/plots/spurs.png and spurs_pn.png (docs/spurs.md names their run) are of the circuits before the 20 nm
  redraw, not redrawn.

![lock transient at tt](docs/plots/lock_transient_tt.png)

![phase noise by source at ss](docs/plots/phase_noise_ss.png)

The calibration (integrate-and-dump with an offset-trimmed comparator and a bias vote, a search with a dead
band, tracking in growing windows, the status bits: state 9 when it has no signal, cal_done when bracketed,
cal_fail from reach tests; the grid over seeds and mismatch from CI's run; the word changed while running) is
docs/calibration.md; the loop's numbers, the clean start and the
model's agreement with the transistors are docs/loop.md; the ring's noise estimate is docs/noise.md.

## Release check

On a fresh machine of this project's kind (ngspice 45 with d_cosim, Verilator 5, Yosys with read_slang,
OpenROAD with the stock flow-scripts at `$FLOW_HOME`, the ASAP7 kit at `$PDK_ROOT`, the sign-off command; and
Icarus Verilog, which the flow bench uses to replay a locked run into the routed netlist for its power, and
which .ci/run installs from Debian's package iverilog when it is missing):

    make build && make loop CORNER=tt     # set-up (everything from source), then the main job: the whole loop on transistors
    make test                             # the tests, closing with "N passed, M failed"

What they take on this 8-core machine, which other workers' runs share:

- `make build`: with `make -j2 build` (2 cores; run here, 2026-12-21, at a load of 7 to 13) 64.9 s wall,
  110.8 s user + 7.8 s system on a clean clone of a6e95b7, and 76.2 s wall, 123.0 s user in a fresh worktree
  of c09a182; plain `make build` runs one job at a time. On 8 cores, `make -j8 build` as CI builds: 31.9 to
  57.6 s wall in ten clean-clone runs, 133 s serial unloaded (.ci/run's comment; two other workers' runs on
  the machine). It prints the compiler's command lines, the last ones linking build/kcsim and the model's
  tests (build/model/test_model, test_spur), and exits 0.
- `make loop CORNER=tt`: run here on a clean worktree of this design (2026-12-21, commit 536370f, the fit one
  ngspice at a time, load 1 to 14): 17.3 minutes wall, 1041 s of CPU, 151 MB at most (docs/loop.md, "The bench
  for less, and its lock at any word"); most of it is the transistor loop's one single-threaded transient. A
  word by hand: `make loop CORNER=ss WORD=19.199` (16.8 minutes, locked = 1 there). It prints the `name = number` lines under "Use" below, the last
  ones `loop_steps` and `loop_iterations`, then four comment lines (`# five-cycle means from R3: ...` three
  times, `# the band: ...; the fit: ...`), and on stderr `loop bench (tt): CPU U s user + S s system
  (children)`.
- `make test`: with `KC_TEST_JOBS=2 make test` (two suites at a time; run here after that build, at a load of
  10 to 14) 160.8 s wall, 188.1 s user + 13.7 s system on the same clone, and 166.9 s wall, 198.7 s user in
  the worktree. On 8 cores (`KC_TEST_JOBS` = nproc, as CI runs it): 48.4 to 95.2 s wall in seven clean-clone
  runs, median 61.2 s, against 340 s one suite at a time at the same load and 247 s serial unloaded (.ci/run's
  comment). It prints each suite's output whole, in the listed order, and closes with the last suite's block
  (`== every transistor at l=20n (scripts/check-gate-length.sh) (make gate-length-test)`, closing with its
  `circuits/: gate length: 800 transistors in 17 files, 0 not at l=20n` since the issue "A clock an SoC can plug in", 725 before, and `53 passed, 0 failed`) and the total:
  `1605 passed, 0 failed` in both runs above (on c09a182's tests), `1762 passed, 0 failed` in CI's run of
  698140d, `1895 passed, 0 failed` in CI's run of ca242a2 (the gate-length test and the loop start's test added;
  M must be 0).

CI is `bash .ci/run` on a clean clone: `make -j8 build`, `make test`, then `signoff run` on
signoff/kiloclock.toml, then the pending list and its wall and CPU time; only the sign-off run's last line,
`SIGNOFF PASS`, is signed off. The sign-off command `signoff` is a tool the project needs, installed on this
kind of machine (Sign-off, below). CI's runs so far, with their figures: docs/ci-runs.md. On a machine of fewer
than 8 cores, where the whole sign-off cannot end within CI's 120 minutes, .ci/run says so at its start, makes the
build and `make test`, runs the oscillator, duty, pump, model and spurs benches at every corner, the logic bench
and the loop at tt with `signoff sim` (figures printed, not judged), names what it leaves out (the loop at ss and
ff, loop_sq, the flow, the goals and the faults) and gives no SIGNOFF verdict (scripts/ci-plan.sh,
scripts/ci-small.sh; `taskset -c 0,1 env KC_CI_PLAN_ONLY=1 bash .ci/run` prints that plan alone).

## Use

Set-up on a machine of this project's kind (ngspice 45 with XSPICE d_cosim, Verilator 5 with the perl and
python3 it calls, Yosys with read_slang, g++ 12 and make, the ASAP7 kit under `$PDK_ROOT`, the sign-off
command `signoff`, Icarus Verilog; .ci/run installs g++, make, perl, python3 and iverilog from Debian where they
are missing):

    make build                 # the measurement tool, the Verilated logic and the model kcsim, from source

The main job, the whole loop on transistors at the typical corner (ss and ff run too):

    make loop CORNER=tt

The tests:

    make test

It runs each suite (scripts/run-tests.sh) and closes with one line `N passed, M failed` over all of them:
the measurement tool's tests (`make meas-test`, tests/meas), the logic bench (`make logic-test`,
tests/logic), the logic bench's case runner benches/logic/run.sh (`make logic-bench-test`,
tests/logic/test_bench.sh: a case that checks nothing fails), the d_cosim smoke deck (`make cosim-smoke`, benches/cosim), the logic's lint
(`make logic-lint`, Verilator -Wall) and synthesis check (`make logic-synth`, Yosys), a build of the d_cosim
library from a folder whose path has capital letters (`make logic-path-test`), and the model's tests (`make
model-test`, `make model-noise-test` and `make model-spur-test`, tests/model), the spurs bench's selection (`make spurs-bench-test`,
tests/model/test_spurs_bench.sh), and the mismatch draws of the duty and pump
benches (`make draws-test`, tests/mismatch), the readers of the stock flow's reports (`make flow-test`,
tests/flow), the datasheet's generator (`make datasheet-test`, tests/datasheet), and the model fit's token pool
(`make pool-test`, tests/pool: scripts/jobpool.sh), and the runner itself (`make runner-test`, tests/runner). The smoke deck, the lint, the synthesis check and the
path build count as one case each, passed when they exit 0; a suite that fails to build or prints no closing
line counts as a failure. The suites run side by side, at most `KC_TEST_JOBS` at once (nproc unless set;
`KC_TEST_JOBS=1` runs them one after the other), each into its own file, and their outputs are printed whole in
the listed order; `make logic-test` and `make cosim-smoke`, which share the logic bench's build, run one after
the other (scripts/run-tests.sh says why the others are safe together). What it takes: "Release check" above.

`make loop` runs the sign-off bench loop's own script and deck (benches/loop/run.sh): the blocks' fit, the
band from kcsim's band search on it, the preset, 40 reference cycles of the transistor loop, and kcsim on the
same step. It prints `name = number` lines: `locked`, `spe_mean_ps`, `phase_mean_ps`, `phase_final_ps`,
the power of each budget line (`power_mw`, `ring_mw`, `divider_mw`, `buffer_mw`, `pump_dac_bias_mw`,
`pfd_comparator_mw`), `step_error_pct` (the model against the transistors), the band and the preset it
started from (`band`, `v0_v`, `pe_r3_ps`), and the lock figures as measured beside them (`raw_locked`,
`raw_spe_mean_ps`, `raw_drift_ps`, `raw_fdiv_err_ppm`, `raw_pe_max_ps`, `raw_phase_mean_ps`). Its run folder is
build/loop/CORNER/ (deck, log, waveform text, phase series, the fit in fit/). `make loop CORNER=ss WORD=19.199`
runs the same bench at another word, 12.8..19.2 (NINT and FRAC from it, the band from the bench's own band
search at that word; run folder build/loop/CORNER-wWORD; refused under the sign-off command, whose word is 16.4).

**Lock criterion** (build/meas/kcmeas loop --pattern, meas/README.md): over the last 20 reference cycles of
the run, pairing each reference edge with the nearest divider edge, phase error pe = t(div) - t(ref), each taken
less the modulator's pattern E * Tvco (E from the logic's own divide values m in the run, E = 0 at the first
modulated edge; Tvco = 1 / (word x 250 MHz)), in both modulator modes:
- the mean of the second ten cycles differs from that of the first ten by less than 5 ps (the phase has
  settled);
- the mean divider frequency, over 20 whole divider periods ending at the window's last divider edge, less
  the pattern's (E(last) - E(first)) Tvco, is within 200 ppm of the reference's;
- no cycle's |pe - E Tvco| reaches 500 ps (no cycle slip).
`locked = 1` when all three hold. `spe_mean_ps` is |mean (pe - E Tvco)| over the same window, in fractional mode.
The figures as measured (pe itself) are printed beside them as raw_. Until the issue "A sign-off that fits its
time" the MASH mode's tests were on pe as measured, which holds only at words whose pattern period divides the
window (16.4): at 19.199 a locked run read 2662 ppm from the pattern alone (docs/loop.md, "The bench for
less, and its lock at any word").

The model (model/README.md):

    make model CORNER=ff                               # the block benches at ff fit the model: build/model/ff/fit.txt,
                                                       # copied to build/model/fit.txt (kcsim's default fit)
    build/kcsim --fcw 16.4 --dac-mismatch 0.05 --cal on  # cold start, band search, lock and calibration on that fit
    make calfail                                       # the logic bench's case whose DAC range cannot reach the pump gain
    build/kcsim --fcw 16.0 --dac-mismatch 0.05 --cal on  # an integer word: the calibration holds its trim, state 9
    build/kcsim --fcw 16.4 --grid-seeds 1-20 --grid-mismatch -0.10,-0.05,0,0.05,0.10   # the start-up grid
    build/kcsim --fcw 16.4 --time-us 60 --word-at-us 20 --word 18.2   # the word changed while running

kcsim prints `name = number` lines (lock_time_us, cal_error_pct, band, trim, bandwidth_mhz, phase_margin_deg,
... and with `--noise` the jitter and spur estimates) and a progress line on stderr; a missing or garbled fit,
a word outside 12.8..19.2 or a bad flag is an error (stderr, non-zero exit, no figure).

**Model agreement** (bench loop, benches/loop/run.sh; kcmeas step, meas/README.md): the loop bench measures
the blocks itself (benches/model/fit.sh, the model bench's own block benches, in its own folder), takes the
band from kcsim's band search on that fit, runs the transistor loop from a clean 20 ps phase step at R3 for
40 reference cycles, and runs kcsim on the same step. Over the 20 reference cycles from R3, each run's phase
error less its own modulator pattern E Tvco (the same Verilated logic gives the same E; kcmeas step checks
that they agree) is compared point by point: step_error_pct = 100 x rms over the cycles of
(phi_transistor - phi_model) / 20 ps. A static offset, a slower or faster response or a wrong sign all show;
the modulator's pattern and a mean cannot hide a difference. No bench reads another bench's results, and
nothing is cached: each bench, and each planted fault's run, simulates what it reports
(docs/failures/benches-shared-results.md).

Other targets: `make osc`, `make div`, `make pump`, `make dac`, `make cmp`, `make duty`, `make gate`, `make powerup` (block
benches at CORNER=tt|ss|ff; gate: kc_buf's output gate, benches/gate/README.md; powerup: the whole analog macro
powered up from 0 V with no kick, benches/powerup/README.md), `make powerup-sweep` (the power-up at ramps of 0.1
to 20 ns, nominal devices and 8 seeds, every corner: the sweep that gives the integration guide's shortest supply
ramp; about 300 CPU-minutes, by hand, not in CI), `make drive-table CORNER=tt|ss|ff` (the output into 0 to 200 um of wire with 50 fF at its end, the longest route that keeps the duty rows and a rail-to-rail swing, every supply's current: benches/route/README.md; by hand, about 5 CPU-minutes a corner; the integration guide, docs/integration.md, holds its table), `make pump-mc` (the PFD and pump's static offset over 20 mismatch seeds, the sign-off bench
pump), `make dac-window` (the DAC's source and sink LSB over the control window), `make dac-mismatch` (the
pump-to-DAC ratio over 30 mismatch seeds against the trim's range, docs/calibration.md), `make wire2x` (every
bench at every corner with the wire loads as estimated and doubled, the rows compared: docs/wire2x.md; a long
sweep, not in CI), `make model CORNER=...` (the model's block benches and fit at that corner, then kcsim's
default case on it), each suite of `make test` by its own name, `make logic-bench` (the logic's
self-checking bench around the model, benches/logic), `make loop-behavioural` (the loop with behavioural
blocks: a development aid, marked so, never signed off), `make flow` (the logic through the kit's stock
OpenROAD flow for asap7, timed at the slow and the fast corner: flow/README.md; the sign-off bench flow),
`make plot-flow` (docs/plots/logic_routed.png from its GDS), `make spurs` (fractional spurs as lines over the
word set in both modulator modes, cancellation on and off, both pump cases, on the committed fit of CORNER: a table,
docs/plots/spurs.png and docs/plots/spurs_pn.png; docs/spurs.md; about 24 CPU-minutes at tt, needs gnuplot; the full set, every word at 2^21 periods), `make spurs-bench CORNER=...` (the
sign-off bench spurs by hand: its own fit, every word at 2^19 periods and at 2^21 those within 3.5 dB of a worst;
benches/spurs/README.md), `make datasheet` (docs/datasheet.md from the last
sign-off run's bench outputs, running the sign-off command's benches first on a clean clone), `make signoff`, `make plots`, `make clean`,
and by hand only (not CI): `make ring-noise-check` (the ring's noise estimate against injected noise of known
density, "Noise estimates of kiloclock-fracn", section "The ISF route against injected noise"; about an hour of
CPU; its noise is a seeded PWL current because ngspice's trnoise, which the issue names, cannot be seeded here),
`make cmp-drift` (the comparator's offset trim over temperature, "The DAC gain calibration", section "The offset
trim over temperature"), `make cmp-ls CORNER=tt|ss|ff` (the comparator's deciding edge with ls = 1 and 0,
benches/cmp/ls.sh; also the last segment of `make cmp`).

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`). CI runs
`signoff run signoff/kiloclock.toml` whole. **Only its last line, SIGNOFF PASS, is signed off**; SIGNOFF OPEN
means every failure stands in signoff/pending, the one list of what is not met or not built yet.

## Layout of the tree

| path | what |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a file: kc_pfd, kc_cp, kc_dac, kc_lf, kc_ring, kc_div, kc_cmp, kc_bias, kc_buf, and kc_analog (hierarchy) |
| circuits/behavioural/ | ideal stand-ins with the same ports, for `make loop-behavioural` only |
| logic/ | synthesisable SystemVerilog, one module a file, kc_logic the top (logic/README.md) |
| flow/ | the logic through the kit's stock OpenROAD flow-scripts (asap7): config.mk, constraint.sdc, run.sh, the one-corner timing script (flow/README.md) |
| model/ | the C++ model kcsim around the Verilated logic, one file a block (model/README.md) |
| benches/ | ngspice decks and their run scripts, one folder a bench; each bench with transistors writes its corner header with scripts/header.sh (by hand) or takes the sign-off command's; no bench reads another's results |
| meas/ | the measurement tool kcmeas (C++): its first subcommands in kcmeas.cpp, each later one in a file of its own (meas/README.md) |
| views/ | the integrator's views: kc_macro_beh.sv, a behavioural model of the macro for SoC simulation (kc_regs itself, the sequencer's times from kcsim, the output clock behind oe; views/README.md; `make beh-params`, `make beh-test`) |
| tests/ | tests/meas (kcmeas, one program a subcommand file), tests/logic (the logic bench), tests/model (the model), tests/mismatch (the mismatch draws), tests/flow (the flow's report readers), tests/datasheet (the datasheet's generator), tests/powerup (the power-up bench's figures); tests/cases/ their inputs, written here; tests/faults/ the planted faults' patches (four: logic, two circuit, one layout wire-load slip) |
| mk/ | one Makefile fragment a part, included by the top Makefile |
| signoff/ | the sign-off configuration, the locked limits (a copy), the pending list |
| docs/ | the datasheet (docs/datasheet.md, generated), CI's runs and their figures (docs/ci-runs.md), the SoC integrator's guide (docs/integration.md), conventions, blocks as built, the loop's design numbers (docs/loop.md), failure notes (docs/failures/), the committed plots (docs/plots/) |
| scripts/ | corner header, ngspice start-up file, the test runner (run-tests.sh, its suites side by side through suite-runner.sh; make runner-test), the mismatch draws (mismatch-draws.sh), make wire2x (wire2x.sh), the datasheet's generator (datasheet.sh), the token pool and job runner that bound the model fit's ngspice runs (jobpool.sh, KC_FIT_JOBS; make pool-test), the benches' nice level under the sign-off command (bench-nice.sh), each bench's CPU (bench-cpu.sh), plots |
| .ci/run | CI: build, `make test`, the sign-off command on each configuration, then the pending list, wall and CPU time |
