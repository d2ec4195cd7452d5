# Design conventions of kiloclock-fracn

These hold for every circuit, bench and script in the project. The block list and ports are in
docs/blocks.md; the loop numbers in docs/loop.md.

## Circuits (circuits/, one .subckt a file, named after it: circuits/kc_ring.sp holds kc_ring)

- Devices are the kit's BSIM-CMG FinFETs, instance names starting with N (ngspice's OSDI devices need it):
  `Nm1 d g s b nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}`. Models: nmos_lvt, nmos_rvt, nmos_slvt,
  pmos_lvt, pmos_rvt, pmos_slvt (the sram flavours are not used). Bulk of an nmos to vss, of a pmos to
  the block's vdd. No `w=`: width is nfin fins.
- Junction areas: every device carries asej and adej of nfin fins times one fin's diffusion,
  `aj = 27 nm x 44 nm = 1.19e-15 m2` a fin (the parameter aj is defined in each subcircuit's header:
  `.param aj=1.19e-15`). A shared diffusion still gets the full value (pessimistic, a first cut).
- Lengths: 20n is minimum (the kit's drawn gate). Where speed allows, use 2x minimum (40n and up:
  l is a multiple of 2 nm is fine in the models) for current sources, mirrors and the ring's flicker.
- Resistors and capacitors are ideal (the kit has none) and carry the corner's spread:
  `R1 a b {6.4k*rspread}`, `C1 a vss {19.9p*cspread}`.
- Every local net (every net of the subcircuit that is not a port) carries a wire load
  `Cw_<net> <net> vss {cw}` where `.param cw={0.15f*wirescale*cspread}` is defined once at the top of each
  subcircuit file, before the .subckt line, and `wirescale` is 1 (benches define `.param wirescale=1`;
  `make wire2x` sets 2). Port nets get their wire load in the level that connects them (kc_analog).
- The header comment of each file gives: the topology in words, the ports and their meaning, and
  the reason for every size (why this nfin, why this length, why this capacitor). Write as for a design
  review. English only.
- No ideal source, switch, delay, behavioural element or amplifier inside a circuit. Supplies come in by
  ports.
- Corners and mismatch: the parameters rspread, cspread (1.0 tt, 1.2 ss, 0.8 ff) come from the corner.
  Circuits carry no mismatch of their own: a mismatch bench (a command bench, later issue) copies the
  netlist and adds `delvtrand` to each device, drawn with a 15 mV sigma from a fixed seed.

## Corners

| corner | process | vdd | temp | rspread | cspread |
|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 C | 1.0 | 1.0 |
| ss | ss | 0.665 V | 125 C | 1.2 | 1.2 |
| ff | ff | 0.735 V | -40 C | 0.8 | 0.8 |

Models: `.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm` (or _SS, _FF), with a `.spiceinit` beside the
deck (or SPICE_USERINIT_DIR) holding
```
set num_threads=1
set ng_nomodcheck
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
```

## ngspice habits (see ../shared/notes/known-here.md)

- `set num_threads=1`, one ngspice process a thread; `.options method=trap`; step control by
  `.tran tstep tstop` with a maximum step: 50 points a cycle for frequency, 200 for jitter. ASAP7 may need
  1 ps or less and aborts with exit code 0: always check the log for "aborted" / "Timestep too small".
- A failed .meas keeps its old value: never read a figure from a failed measure.
- Limits by count (cycles, steps, seeds), never by seconds.
- Each worker runs in its own folder under build/ (never in the source tree).

## Signals between blocks

- Logic levels are full swing, 0 to the block's vdd. Logic inputs to analog blocks arrive on transistor
  gates only.
- Bias: the SoC sources 10 uA into kc_bias's iref. kc_bias sinks 40 uA from ibcp (the pump's B1 reference, since the
  issue "A clock for a real clock tree"; 10 uA before) and 10 uA from each of ibdac, ibcmp
  (nmos mirror outputs); each consumer presents a diode-connected pmos (to its vdd) at its bias pin and
  mirrors from it.
- Timing around a divider edge: the divider's output divo rises (retimed to the VCO) at each output-cycle
  boundary and stays high for 4 VCO periods. The logic (clocked by divo) changes all its outputs only
  after the falling edge of divo, so m, the DAC code, sgn and csel are still around each rising edge,
  where the PFD, pump and DAC act. The divider captures m on divo's rising edge k; that value sets the
  length (in VCO periods) of the interval from edge k to edge k+1.
- DAC pulse: en, from the divider, is high for exactly 2 VCO periods, starting with divo's rising edge.
  The DAC's charge is then I_dac * 2 T_vco, so pump and DAC charge both scale with T_vco and
  cancellation holds at every output frequency.
- Sign conventions: phase error E = t(div edge) - t(ref edge), positive when the divider is late. A late
  divider makes an up pulse; the pump then sources charge into the filter, which raises the VCO frequency
  (the ring's gain is positive: higher vca/vcb, higher frequency). The DAC cancels it: sgn = 1 makes the
  DAC sink charge from the filter; sgn = 0 makes it source. csel = 1 steers pump and DAC current into
  filter half a (lfa), csel = 0 into half b (lfb); cselb is its complement.
