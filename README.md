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
the C++ model; layout: an extracted netlist) and the run that made it. No block is drawn yet, so nothing
here is from a layout. ngspice's devices are silent in transient: nothing below is a random-jitter or
phase-noise figure.

Figures of the whole-loop bench come from `signoff run signoff/kiloclock.toml` (CI), bench loop
(benches/loop/run.sh), the same as `make loop CORNER=...`; block figures from the block benches run by hand
(`make osc`, `make pump`, `make dac`, `make div`), named in the last column. "open" rows stand in
signoff/pending with their reason.

| specification row | limit | figure | from | run |
|---|---|---|---|---|
| lock_typical: transistor loop reaches and holds lock, tt | locked = 1 | **1** (drift 0.5 ps, 18 ppm, worst pe 155 ps) | schematic | bench loop, tt |
| lock_corners: the same at every corner | 1 | tt 1, ff 1, **ss 0 (open)**: drift 5.6 ps against 5 ps, still settling | schematic | bench loop, tt ss ff |
| spe_loop: static phase error, closed-loop mean, fractional mode | <= 25 ps | tt 8.2, ss 12.7, ff 17.4 ps | schematic | bench loop, tt ss ff |
| spe_pump: 3 sigma of pump mismatch as phase offset | <= 25 ps | open: no mismatch bench yet (offset without mismatch -0.33 ps at tt) | schematic | make pump |
| goal static_phase_error_ps = spe_loop + spe_pump | <= 25 ps | open: needs spe_pump | | |
| power_analog: all analog blocks at lock, ff | <= 8 mW | 0.58 mW | schematic | bench loop, ff |
| budget (stretch): ring / divider / buffer / pump+DAC+bias / PFD+comparator, ff | 2.0 / 0.6 / 0.8 / 0.3 / 0.1 mW | 0.364 / 0.027 / 0.036 / 0.137 / 0.018 mW | schematic | bench loop, ff |
| power_logic (stretch) | <= 0.2 mW | open: logic not through the flow yet | | |
| goal power_total_mw | <= 8 mW | open: needs power_logic | | |
| range_low / range_high: band 0 lowest, band 15 highest | <= 3.2 / >= 4.8 GHz | open (no sign-off bench): 1.66 / 7.66 tt, 2.91 / 10.47 ff, 0.98 / 5.41 ss | schematic | make osc, by hand |
| band_overlap: worst adjacent pair | >= 5% | open (no sign-off bench): 21.7% tt, 25.0% ff, ss not measured | schematic | make osc, by hand |
| duty_low / duty_high at 4.8 GHz, 3 sigma mismatch | 46 / 54% | open: no mismatch bench (49.3% at 4.76 GHz tt without mismatch) | schematic | make osc, by hand |
| jitter, 10 kHz to 125 MHz, ss | <= 16 ps rms | open: the model is not built | | |
| cancellation gain after calibration | >= 6 dB | open: the model is not built | | |
| lock_time with calibration settled / cal_error | <= 20 us / <= 2% | open: model, sequencer and calibration not built | | |
| ref_spur / frac_spur (stretch) | -35 / -40 dBc | not built | | |
| model_agreement, 20 ps phase step | <= 20% | open: the model is not built | | |
| logic_failures / logic_calfail | 0 / 1 | open: the logic bench around the model is not built | | |
| flow_violations / slack_slow / slack_fast | 0 / >= 0 / >= 0 ns | open: the flow script is not built | | |

Power at tt, for reference (bench loop, tt): 0.43 mW in all (ring 0.224, divider 0.024, buffer 0.031, pump, DAC
and bias 0.130, PFD and comparator 0.017 mW).

![lock transient at tt](docs/plots/lock_transient_tt.png)

CI's run of `signoff run signoff/kiloclock.toml` on a clean clone ends SIGNOFF OPEN: lock_typical, spe_loop
and power_analog met; everything else is in signoff/pending. The behavioural loop (`make loop-behavioural`,
not signed off) locks at tt with a mean phase error of -2.3 ps.

The plot (scripts/plots.sh, from the run folder of `make loop CORNER=tt`) shows the phase error at each
reference edge, which carries the modulator's pattern (+-1 VCO period, its charge cancelled by the DAC),
and the two filter halves.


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

Other targets: `make osc`, `make div`, `make pump`, `make dac`, `make cmp` (block benches at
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
