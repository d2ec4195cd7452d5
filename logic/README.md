# logic/: the kiloclock-fracn modulator path (synthesisable SystemVerilog)

## Modules

| file | module | does |
|---|---|---|
| kc_mash11.sv | kc_mash11 | second-order MASH 1-1, two 16-bit accumulators, y = c1 + c2 - c2[n-1] in -1..+2; also gives E = -(r2[n-1] - r2[n-2]) exactly (17-bit signed, 2^-16 VCO period a unit) for the edge that uses y |
| kc_requant.sv | kc_requant | v = 63*E + 8-bit LFSR dither below the integer cut, floor, clamp to -63..+63; registered sign-magnitude d[5:0], sgn, csel, cselb |
| kc_logic.sv | kc_logic | top: one input vector din[33:0], one output vector dout[22:0]; reset synchroniser, y register, m = nint + y, band/trim registers |

## The one clock

`clk` = din[0] = the divider output divo. Every flop runs on its **falling** edge: the divider
captures m on divo's rising edge and the pump and DAC act around it, so all outputs are flop
outputs (m: a flop plus the adder with the static nint input) that change only just after a
falling edge (31 ps after the falling crossing in the d_cosim smoke deck: adc_bridge 10 ps,
d_cosim 10 ps, half of the 20 ps dac_bridge ramp). There is no other clock in this issue.
Crossings: din[2] cmp_q (from the clocked comparator, launched by its own clock) is sampled on
divo's falling edge into cmp_r (unused until the gain calibration; synthesis removes it now).
The presets, nint, frac and cancel_en are static configuration (set while rst_n is low).

## The reset

din[1] rst_n, asynchronous, active low. Low: the 2-flop synchroniser clears at once and with it
the MASH accumulators (E = 0), the y register (m = nint at once, before any clock edge), the DAC
outputs (d = 0, sgn = 0, csel = 1, cselb = 0) and the dither LFSR (seed 0x2B5C93A1). Release:
the synchroniser lifts the internal reset at the second falling edge of divo after rst_n rises;
the third takes the first MASH step. Counting R0 as the first rising edge after rst_n rises,
R0, R1, R2 carry m = nint and d = 0, and **R3 is modulated edge 0**, with E[0] = 0. band and
trim are the static presets passed straight through (no register), so the ring and the DAC hold
their preset codes from power-up, before the divider's first edge
(docs/failures/logic-band-late-at-power-up.md). nint must be 1..29 (m = nint-1..nint+2
must fit in 5 bits; the MMD covers 11..21).

## Timing contract (divider edge k = k-th modulated rising edge of divo)

The m present at edge k sets the length N_k (VCO periods) from edge k to k+1. After the falling
edge that follows edge k the logic presents m = N_{k+1} = nint + y and, for edge k+1, the DAC code
from E[k+1] = sum over j <= k of (N_j - nint - x), x = frac/65536. E > 0: the divider edge is
late, the pump sources, the DAC sinks: sgn = 1 (code > 0, only possible when E > 0); d = |code|.
csel = 1 when E >= 0, cselb = !csel, with the same edge's code. cancel_en = 0: d = 0 (sgn, csel
still follow E).

## Vector bit map

| din bits | name | | dout bits | name |
|---|---|---|---|---|
| 0 | clk (divo) | | 4:0 | m (divide value) |
| 1 | rst_n | | 10:5 | d (DAC magnitude) |
| 2 | cmp_q | | 11 | sgn (1: DAC sinks) |
| 6:3 | band_preset | | 12 | csel |
| 11:7 | trim_preset | | 13 | cselb |
| 16:12 | nint | | 17:14 | band |
| 32:17 | frac | | 22:18 | trim |
| 33 | cancel_en | | | |

## d_cosim (ngspice 45): library, syntax and bit order

`make logic` builds `build/logic/kc_logic.so` with `ngspice vlnggen` (in build/logic/vl/; the
name is vlnggen's own, from the `kc_logic.v` link to kc_logic.sv). It uses a copy of vlnggen's
shim with 64-bit bit masks, because the stock shim cannot set din[33:31]
(docs/failures/vlnggen-shim-int-shift.md): **do not build the library with a bare
`ngspice vlnggen`**.

The vector elements in SPICE go **MSB first**: element 0 of the input list is din[33], the last
is din[0]; element 0 of the output list is dout[22], the last is dout[0]. As in
benches/cosim/smoke.cir:

```
Alogic [ cancel_en f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ n4 n3 n2 n1 n0  t4p t3p t2p t1p t0p  b3p b2p b1p b0p  cmpq rstn divo ]
+ [ t4 t3 t2 t1 t0 b3 b2 b1 b0 cselb csel sgn d5 d4 d3 d2 d1 d0 m4 m3 m2 m1 m0 ] kclogic
.model kclogic d_cosim simulation="./kc_logic.so" delay=10p
```

(all digital nodes; analog signals enter through `adc_bridge(in_low=0.35 in_high=0.35
rise_delay=10p fall_delay=10p)` and leave through `dac_bridge(out_low=0 out_high=0.7
t_rise=20p t_fall=20p)`; XSPICE's default 1 ns delays must not be left in). `simulation=` is a
path relative to ngspice's working directory (the smoke bench links the library there).

## Checks

- `make logic-test`: tests/logic (Verilator, C++ checker of the contract, its cases in tests/cases/logic/cases.txt); last line
  "N passed, M failed".
- `make cosim-smoke`: benches/cosim, 20 cycles at 250 MHz in ngspice; m/d/sgn/csel at R0..R19 must
  equal the Verilator bench's for frac 26214, band/trim the presets.
- `make logic-synth`: yosys generic `synth -top kc_logic` (log build/logic/yosys.log).
