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

RESULTS_TABLE

## Use

Set-up on a machine of this project's kind (ngspice 45 with XSPICE d_cosim, Verilator 5, g++ 12, the
ASAP7 kit under `$PDK_ROOT`, the sign-off command `signoff`):

    make build                 # the measurement tool and the Verilated logic, from source

The main job, the whole loop on transistors at the typical corner (ss and ff run too):

    make loop CORNER=tt

The tests:

    make test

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
CORNER=tt|ss|ff), `make logic-test`, `make meas-test`, `make cosim-smoke`, `make loop-behavioural` (the
loop with behavioural blocks: a development aid, marked so, never signed off), `make plots`.

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`). CI runs
`signoff run signoff/kiloclock.toml` whole. **Only its last line, SIGNOFF PASS, is signed off**; SIGNOFF OPEN
means every failure stands in signoff/pending, the one list of what is not met or not built yet.

## Layout of the tree

| path | what |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a file: kc_pfd, kc_cp, kc_dac, kc_lf, kc_ring, kc_div, kc_cmp, kc_bias, kc_buf, and kc_analog (hierarchy) |
| circuits/behavioural/ | ideal stand-ins with the same ports, for `make loop-behavioural` only |
| logic/ | synthesisable SystemVerilog: kc_mash11, kc_requant, kc_logic (logic/README.md) |
| benches/ | plain ngspice decks and their run scripts, one folder a bench |
| meas/ | the measurement tool kcmeas (C++), tests in tests/meas |
| tests/ | tests of the measurement code and the logic; tests/cases/ inputs written here, tests/fixtures/ from elsewhere |
| signoff/ | the sign-off configuration, the locked limits (a copy), the pending list |
| docs/ | conventions, blocks as built, the loop's design numbers (docs/loop.md), failure notes |
| scripts/ | corner header, ngspice start-up file, plots |
