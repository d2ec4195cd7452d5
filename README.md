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
   │   │                     └──────────────────────┤   comparator  │     │ MMD 11..21  │
   │   │                                            └──────┬────────┘     │ TSPC front  │
   │   │          ┌────────── logic (SystemVerilog) ───────┴──┐  en ◄─────┤             │
   │   └──────────┤ MASH 1-1 → requantizer (6 b) → DAC code    │◄── div ───┴─────────────┘
   └──────────────┤ csel = sgn(e_int) ; band, trim (presets)   │── m[4:0] ──► MMD
        div ◄─────┤                                            │── band[3:0] ► ring
                  └────────────────────────────────────────────┘
```

## Results

Every figure says where it comes from (schematic: ngspice on the transistor netlists, pre-layout; model:
the C++ model kcsim on fits made by block benches at the same corner; layout: an extracted netlist) and the
run that made it. No block is drawn yet, so nothing here is from a layout. ngspice's devices are silent in
transient: every jitter, phase-noise and spur figure is a model estimate from `.noise` and the impulse
sensitivity function (docs/noise.md, model/README.md "Noise and jitter"), never a noiseless transient's.

Figures come from CI's `signoff run signoff/kiloclock.toml` on a clean clone (bench named in the last column;
each bench runs at tt, ss and ff unless the row names one corner). "open" rows stand in signoff/pending with
their reason and best figure.

| specification row | limit | figure | from | bench (CI) |
|---|---|---|---|---|
| lock_typical: transistor loop reaches and holds lock, tt | locked = 1 | **1** (drift -1.28 ps, -49 ppm, worst pe 150 ps) | schematic | loop, tt |
| lock_corners: the same at every corner | 1 | tt 1, ss 1, ff 1 (drift tt -1.28, ss -2.27, ff -1.15 ps) | schematic | loop |
| spe_loop: static phase error, closed-loop mean, fractional mode | <= 25 ps | tt 1.29 ps, ss 2.49 ps, ff 1.89 ps (signed: tt 1.29, ss -2.49, ff 1.89) | schematic | loop |
| spe_pump: 3 sigma of pump mismatch as phase offset | <= 25 ps | open: no mismatch bench yet (PFD and pump static offset without mismatch -0.69 ps tt, -1.88 ss, +0.40 ff) | schematic | model fit bench |
| goal static_phase_error_ps = spe_loop + spe_pump | <= 25 ps | open: needs spe_pump |  |  |
| power_analog: all analog blocks at lock, ff | <= 8 mW | 0.607 mW (tt 0.448, ss 0.357) | schematic | loop, ff |
| budget (stretch): ring / divider / buffer / pump+DAC+bias / PFD+comparator, ff | 2.0 / 0.6 / 0.8 / 0.3 / 0.1 mW | 0.364 / 0.027 / 0.036 / 0.137 / 0.042 mW | schematic | loop, ff |
| power_logic (stretch) | <= 0.2 mW | open: logic not through the flow yet |  |  |
| goal power_total_mw | <= 8 mW | open: needs power_logic |  |  |
| range_low: band 0 at the window's low end (0.20 V) | <= 3.2 GHz | tt 1.656 GHz, ss 0.975 GHz, ff 2.909 GHz | schematic | osc |
| range_high: band 15 at the window's high end (0.50 V) | >= 4.8 GHz | tt 7.621 GHz, ss 5.388 GHz, ff 10.425 GHz | schematic | osc |
| band_overlap: worst adjacent pair over the window | >= 5% | tt 21.8%, ss 16.8%, ff 25.1% | schematic | osc |
| duty_low / duty_high at 4.8 GHz, 3 sigma mismatch | 46 / 54% | by hand, 20 seeds (benches/duty/README.md): tt 49.41 / 50.60%, ss 49.29 / 50.57%, ff 49.51 / 50.60%; not yet in the sign-off configuration | schematic | duty (by hand) |
| jitter, 10 kHz to 125 MHz, ss | <= 16 ps rms | ss **2.93 ps** (tt 2.25, ff 1.87); estimate from .noise and the ISF | model | model |
| cancellation: jitter off minus on, 5% DAC mismatch, after calibration | >= 6 dB | tt 6.56 dB, ss 3.68 dB, ff 8.51 dB: **open at ss** (the ring's noise; next issue) | model | model |
| lock_time: enable to lock with the calibration within 2% | <= 20 us | tt 5.99 us, ss 8.26 us, ff 5.99 us | model | model |
| cal_error: calibration error once settled | <= 2% | tt 0.50%, ss 0.46%, ff 0.39% | model | model |
| ref_spur / frac_spur (stretch) | -35 / -40 dBc | tt -69.4, ss -73.6, ff -65.9 / tt -81.6, ss -78.7, ff -84.5 dBc | model | model |
| model_agreement: 20 ps phase step, point by point | <= 20% | tt 8.4%, ss 12.3%, ff 9.8% (linear loop: tt 11.5%, ss 11.6%, ff 17.4%) | both | compare |
| logic_failures / logic_calfail, tt | 0 / 1 | 0 of 16 cases / 1 | model | logic |
| flow_violations / slack_slow / slack_fast | 0 / >= 0 / >= 0 ns | open: the flow script is not built (later issue) |  |  |

Bandwidth and phase margin at the lock point (model, bench model): tt: 12.8 5.08 MHz / 59.2 deg, 16.4 4.84 MHz / 59.3 deg, 19.2 5.29 MHz / 59.0 deg; ss: 12.8 5.83 MHz / 55.8 deg, 16.4 4.42 MHz / 59.1 deg, 19.2 4.25 MHz / 59.4 deg; ff: 12.8 4.70 MHz / 56.2 deg, 16.4 4.65 MHz / 56.2 deg, 19.2 4.59 MHz / 56.0 deg.

CI's final run (`bash .ci/run` on a clean clone of 92378da, HOME empty, shared/ beside it read-only, this
8-core machine): `make test` 740 passed, 0 failed; `signoff run signoff/kiloclock.toml` ended
`SIGNOFF OPEN kiloclock (not signed off): 2 passed; open: spec, goals; not applicable: logic, liberty, arcs, reference, rebuilt`
(spec 13 of 20 rows met, every failure in signoff/pending; faults 2 of 2 caught). Wall time 1750 s (29.2 min)
and 138.44 core-minutes of CPU, within CI's 45 minutes and 150 core-minutes. The CPU a unit of work costs on
this machine moved over the day by up to 1.7 times with nothing in the project changing (the loop decks ran
at 3.8 to 7.0 ms of CPU a Newton iteration, at identical iteration counts; this run at 4.6 to 5.2 ms): at the
slowest speed seen the same run would take about 180 core-minutes (docs/loop.md, "CI's CPU"). The figures in
the table above are this run's. The loop and compare benches' deck (cheaper since the issue "Logic, model and
corners" first closed: no separate r3 and snapshot runs, a shorter twin, 30 loop cycles, 4.8 ps at tt and ss and
3 ps at ff, KLU with a sparse rerun on failure) is docs/loop.md's.

The plots: tuning curves by band (docs/plots/tuning_{tt,ss,ff}.png, scripts/plot_tuning.sh from the oscillator
bench's full mode), phase noise by source (docs/plots/phase_noise_{tt,ss}.png) and a cold start (band, control
voltage, trim, offset code and phase against time; docs/plots/cold_start_{tt,ss}.png), both by
scripts/plot_noise.sh from kcsim on the committed fits, and the lock transient at tt
(docs/plots/lock_transient_tt.png, scripts/plots.sh from the run folder of bench loop at tt in CI's final run above, the same bench as `make loop CORNER=tt`).

![lock transient at tt](docs/plots/lock_transient_tt.png)

![phase noise by source at ss](docs/plots/phase_noise_ss.png)

The calibration (integrate-and-dump with an offset-trimmed comparator, its numbers and the model's runs over
comparator offset, DAC mismatch and seeds) is docs/calibration.md; the loop's numbers, the clean start and the
model's agreement with the transistors are docs/loop.md; the ring's noise estimate is docs/noise.md.

## Use

Set-up on a machine of this project's kind (ngspice 45 with XSPICE d_cosim, Verilator 5 with the perl and
python3 it calls, Yosys with read_slang, g++ 12 and make, the ASAP7 kit under `$PDK_ROOT`, the sign-off
command `signoff`; .ci/run installs g++, make, perl and python3 from Debian where they are missing):

    make build                 # the measurement tool, the Verilated logic and the model kcsim, from source

The main job, the whole loop on transistors at the typical corner (ss and ff run too):

    make loop CORNER=tt

The tests:

    make test

It runs each suite (scripts/run-tests.sh) and closes with one line `N passed, M failed` over all of them:
the measurement tool's tests (`make meas-test`, tests/meas), the logic bench (`make logic-test`,
tests/logic), the d_cosim smoke deck (`make cosim-smoke`, benches/cosim), the logic's lint
(`make logic-lint`, Verilator -Wall) and synthesis check (`make logic-synth`, Yosys), a build of the d_cosim
library from a folder whose path has capital letters (`make logic-path-test`), and the model's tests (`make
model-test` and `make model-noise-test`, tests/model). The smoke deck, the lint, the synthesis check and the
path build count as one case each, passed when they exit 0; a suite that fails to build or prints no closing
line counts as a failure.

`make loop` prints `name = number` lines: `locked`, `spe_mean_ps`, `phase_mean_ps`, `phase_final_ps`,
the power of each budget line (`power_mw`, `ring_mw`, `divider_mw`, `buffer_mw`, `pump_dac_bias_mw`,
`pfd_comparator_mw`) and the preset it started from. Its run folder is build/loop/CORNER/ (deck, log,
waveform text, phase series).

**Lock criterion** (build/meas/kcmeas loop, meas/README.md): over the last 20 reference cycles of the run,
pairing each reference edge with the nearest divider edge, phase error pe = t(div) - t(ref):
- the mean phase error of the second ten cycles differs from that of the first ten by less than 5 ps (the
  phase has settled; ten cycles are two whole periods of the modulator's pattern at 16.4, so the
  deterministic quantization pattern drops out of both means);
- the mean divider frequency, over 20 whole divider periods ending at the window's last divider edge (so
  the modulator's zero-mean pattern drops out), is within 200 ppm of the reference's;
- no cycle's |pe| reaches 500 ps (no cycle slip).
`locked = 1` when all three hold. `spe_mean_ps` is |mean pe| over the same window, in fractional mode.

The model (model/README.md):

    make model CORNER=ff                               # the block benches at ff fit the model: build/model/ff/fit.txt,
                                                       # copied to build/model/fit.txt (kcsim's default fit)
    build/kcsim --fcw 16.4 --dac-mismatch 0.05 --cal on  # cold start, band search, lock and calibration on that fit
    make calfail                                       # the logic bench's case whose DAC range cannot reach the pump gain

kcsim prints `name = number` lines (lock_time_us, cal_error_pct, band, trim, bandwidth_mhz, phase_margin_deg,
... and with `--noise` the jitter and spur estimates) and a progress line on stderr; a missing or garbled fit,
a word outside 12.8..19.2 or a bad flag is an error (stderr, non-zero exit, no figure).

**Model agreement** (`make compare CORNER=...`, benches/compare/run.sh; kcmeas step, meas/README.md): the
transistor loop and kcsim start from the same clean 20 ps phase step at R3; over the 22 reference cycles from
R3, each run's phase error less its own modulator pattern E Tvco (the same Verilated logic gives the same E;
kcmeas step checks that they agree) is compared point by point: step_error_pct = 100 x rms over the cycles of
(phi_transistor - phi_model) / 20 ps. A static offset, a slower or faster response or a wrong sign all show;
the modulator's pattern and a mean cannot hide a difference.

Other targets: `make osc`, `make div`, `make pump`, `make dac`, `make cmp`, `make duty` (block benches at
CORNER=tt|ss|ff), `make model CORNER=...` (the model's block benches and fit at that corner, then kcsim's
default case on it), each suite of `make test` by its own name, `make logic-bench` (the logic's
self-checking bench around the model, benches/logic), `make loop-behavioural` (the loop with behavioural
blocks: a development aid, marked so, never signed off), `make signoff`, `make plots`, `make clean`.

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
| model/ | the C++ model kcsim around the Verilated logic, one file a block (model/README.md) |
| benches/ | ngspice decks and their run scripts, one folder a bench; each bench with transistors writes its corner header with scripts/header.sh |
| meas/ | the measurement tool kcmeas (C++): its first subcommands in kcmeas.cpp, each later one in a file of its own (meas/README.md) |
| tests/ | tests/meas (kcmeas, one program a subcommand file), tests/logic (the logic bench), tests/model (the model); tests/cases/ their inputs, written here; tests/faults/ the planted faults' patches |
| mk/ | one Makefile fragment a part, included by the top Makefile |
| signoff/ | the sign-off configuration, the locked limits (a copy), the pending list |
| docs/ | conventions, blocks as built, the loop's design numbers (docs/loop.md), failure notes (docs/failures/), the committed plots (docs/plots/) |
| scripts/ | corner header, ngspice start-up file, the test runner (run-tests.sh), plots |
| .ci/run | CI: build, `make test`, the sign-off command on each configuration, then the pending list, wall and CPU time |
