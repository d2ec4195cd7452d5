# Integrating kiloclock-fracn into a system-on-chip

The SoC integrator's guide: the pins and their clock domains, the supplies and the decoupling they ask for, the
reset and register clock, the enable sequence, the output gate and the output's drive table. Every figure here
says where it comes from (schematic: ngspice on the transistor netlists, pre-layout; model: the C++ model kcsim)
and the run that made it. The design is pre-layout: no figure here is from an extracted layout.

## Pins and their clock domains

The IP is two parts that the SoC places together: the analog macro (the analog hierarchy kc_analog, every block
on transistors) and the logic (kc_logic, synthesised into the kit's standard cells). They are wired to each
other inside the IP; the SoC sees the pins below. The logic's vector positions (din / dout) are those of the
logic's top (the header of kc_logic and the logic's guide, "logic/: the kiloclock-fracn logic", section "Vector
bit map"); the register bus is described in full in "kiloclock-fracn: the register block", section "The bus".

| pin | dir | part | domain | what |
|---|---|---|---|---|
| ref | in | analog and logic (din[1]) | the reference clock | 250 MHz, full swing; the PFD compares its rising edge, the comparator decides on its falling edge (or its rising edge with CTRL's ls), the logic's reference domain runs on its falling edge |
| iref | in | analog | - (DC) | 10 uA sourced by the SoC into the pin (kc_bias) |
| out | out | analog | the ring's own clock | the IP's clock output, full-swing CMOS from kc_buf; its load: "The output's drive table" below |
| rst_n | in | logic (din[2]) | cfg_clk (release) | power-on reset, low; asserted at any time, released synchronously to cfg_clk (below) |
| pll_en | in | logic (din[3]) | asynchronous | hardware enable, synchronised in every domain that uses it |
| cfg_clk | in | logic (din[5]) | its own | the register clock, rising edge, timed at 500 MHz |
| cfg_we, cfg_addr[3:0], cfg_wdata[15:0] | in | logic | cfg_clk | write enable, address ({din[26], din[9:7]}), write data, sampled at cfg_clk's rising edge |
| cfg_rdata[15:0] | out | logic (dout[57:42]) | cfg_clk | read data, a flop loaded at every rising edge of cfg_clk |
| lock, cal_done, cal_fail, lol, state[3:0] | out | logic (dout[33], [34], [35], [37], [41:38]) | reference (flops on ref's falling edge) | the sequencer's status pins; the same bits read through STAT after the status handshake |
| cfg_err | out | logic (dout[36]) | cfg_clk (from the registers, quasi-static) | a configuration the loop cannot run with |
| vdd_ring, vdd_div, vdd_buf, vdd_cp, vdd_pfd, vss | supply | analog | - | one supply a budget line (below); vss common |

Inside the IP (not SoC pins): the logic drives the analog macro's m[4:0], w4, d[5:0], sgn, csel / cselb,
band[3:0], trim[4:0], eq / eqb, hold / holdb, os[4:0] / oss, ls and, with this issue, **oe (dout[60]) to
kc_analog's port oe, kc_buf's enable**; the macro returns divo (the logic's divider clock, falling edges: the
modulator path) and q (the comparator's decision). The logic runs on the standard cells' supply (the SoC's digital
supply, which the stock flow times with the kit's libraries at their slow and fast corners); its power is the row power_logic
of the kiloclock-fracn datasheet.

## Supplies and decoupling

Five analog supplies, one a budget line of the specification's power rows: vdd_ring (the ring), vdd_div (the
divider), vdd_buf (the output buffer and its load), vdd_cp (pump, DAC, bias and the filter's switch bulks),
vdd_pfd (PFD and comparator), all at the corner's vdd (0.7 V tt, 0.665 V ss, 0.735 V ff).

**The supply ramp.** Each analog supply, vdd_ring above all, must rise from 0 to its vdd in no less than 4 ns.
After a faster ramp the ring can latch stopped, each stage's two outputs equal, and nothing in the IP restarts it.
The figure is the shortest ramp of the power-up case that started the ring at every corner and seed (schematic:
the whole kc_analog from 0 V with no kick and no initial condition, every analog supply, iref and the logic's
reset-value outputs ramped together, ref running, out into 50 fF; nominal devices and mismatch seeds 1..8 on every
transistor; tt at 25 C, ss and ff at -40 and 125 C; ramps of 0.1 to 20 ns; `make powerup-sweep`, run here on
2026-12-23 on the circuits of commit 3800798; benches/powerup/README.md). At 3 ns the ring latched on nominal
devices at ss and at ff, 125 C; at 0.1 ns on 10 of the 45 draws. The sign-off's bench powerup holds the 4 ns
ramp at every corner, nominal devices and seeds 1..4 (the row powerup_start). The output gate kept out low
through every one of these power-ups (oe = 0): no edge reached the pin, whether the ring started or not.

The analog supplies' currents, each
from an ideal source (schematic; `make drive-table CORNER=C`, step 5, benches/route/supplies.sh: the whole
kc_analog open loop near 4.8 GHz, the divider at 19, the DAC at its full code, out into 50 fF at the pin;
average and peak over two reference periods; runs here of commit ce56ff3, kc_buf with its output gate on, 2026-12-22):

| supply | tt avg / peak (mA) | ss avg / peak (mA) | ff avg / peak (mA) |
|---|---|---|---|
| vdd_ring | 1.905 / 2.23 | 1.331 / 1.41 | 2.415 / 3.06 |
| vdd_div | 0.040 / 0.26 | 0.037 / 0.17 | 0.044 / 0.43 |
| vdd_buf | 0.316 / 3.69 | 0.280 / 2.35 | 0.411 / 4.55 |
| vdd_cp | 0.341 / 0.97 | 0.316 / 0.66 | 0.340 / 1.28 |
| vdd_pfd | 0.057 / 0.62 | 0.060 / 0.42 | 0.057 / 0.90 |

The loop is open in that run, so the pump's pulses are as long as the walking phase makes them: vdd_cp's
average is not the locked loop's (its peak is the blocks' own). vdd_buf's peak depends on the route: with the
50 fF at the pin the drive-table runs read 2.38 / 3.38 / 4.55 mA (ss / tt / ff), behind 50 um of M6 wire
1.59 / 2.23 / 3.51 mA (the table below), since the wire's resistance spreads the load's charge.

**Decoupling**, local to each supply, from C >= I_peak x t_edge / dV with the fast corner's peaks above (the
largest), t_edge = 11.5 ps (the slowest 20-80% edge of kc_buf at its own pin, 11.5 ps at ss; the other blocks'
internal edges were not measured and are taken as no longer) and an allowed droop dV = 35 mV (5% of 0.7 V):

| supply | I_peak (mA, ff) | C at dV = 35 mV (pF) | C at dV = 10 mV (pF) |
|---|---|---|---|
| vdd_buf | 4.55 | 1.49 | 5.2 |
| vdd_ring | 3.06 | 1.01 | 3.5 |
| vdd_cp | 1.28 | 0.42 | 1.5 |
| vdd_pfd | 0.90 | 0.30 | 1.0 |
| vdd_div | 0.43 | 0.14 | 0.5 |

These are the charge of one switching event held to the droop, on an ideal supply otherwise: the supply
network's own resistance and inductance, and the ring's frequency pushing by its supply (a droop on vdd_ring is
a frequency step, so jitter), were not measured here. Keep vdd_buf apart from vdd_ring and vdd_cp: it carries
the largest, sharpest pulses, and the ring and the pump are the supplies whose noise reaches the phase.

## rst_n and cfg_clk

From "kiloclock-fracn: the register block", section "rst_n and cfg_clk: the integrator's requirements" (the
rules in full; this is a summary):
- **rst_n** may fall at any time (it clears every flop at once, no clock needed) but must **rise synchronously
  to cfg_clk's rising edge**, from a flop of the SoC's cfg_clk domain (its reset synchroniser), valid within 20%
  of the cfg_clk period after the edge and held 50 ps after it, as cfg_we, cfg_addr and cfg_wdata are. The
  register block has no reset synchroniser of its own; the divider and reference domains have theirs. The first
  write may come at the first cfg_clk edge after the release.
- **cfg_clk**: rising edge, timed at 500 MHz; any slower rate works, a faster one is not timed. It must run for
  every write and read, for a word change while running and for the status to follow; otherwise it may stop.
  It has no required phase or ratio to ref or divo.
- **pll_en**: asynchronous, either edge at any time.
- **ref** must run for the loop and for the status read-back (the status comes from the reference domain).

## The enable sequence

From the register block's sections "Order of operations", "Rules" and "Times for a driver's time-outs" (its
figures are the model's, from the logic bench and kcsim's start-up grid):

1. **Power-up**: supplies up, ref running, iref flowing; rst_n low, then released on a cfg_clk edge. Every
   register at its reset value, EN = 0, both other domains in reset. The output is off (oe = 0). Each analog
   supply, vdd_ring above all, must rise from 0 to its vdd in no less than 4 ns. After a faster ramp the ring
   can latch stopped, each stage's two outputs equal, and nothing in the IP restarts it ("Supplies and
   decoupling" above gives the run).
2. **Configure** with EN = 0: FRAC and NINT (the word, 12.8..19.2; 16.4 at reset), CTRL, the tuning registers;
   cfg_err must read 0. ID (address 12) reads the register map's version.
3. **Enable**: write EN bit 0 = 1 and hold pll_en = 1 (before or after; both are needed). The sequencer settles,
   searches the band, closes the loop and locks; configuration writes are refused from the next edge on.
4. **Wait for lock and cal_done** (STAT, or the pins): the register block's "Times for a driver's time-outs"
   gives the typical and worst times (model) and the time-outs it suggests for a driver.
5. **The output gate** (register EN, address 8, written at any time; the interface fixed for this issue):
   - bits 2:1 = 00 (reset), **auto**: the output runs while the sequencer reports lock; it is off from power-up
     until lock and goes off again at a loss of lock, at a word change's relock (SETTLE: the band search runs the
     ring at other frequencies), in FAIL (the sequencer gave up) and at a disable;
   - bit 1 **oe_off** = 1: the output forced off (it wins over bit 2);
   - bit 2 **oe_on** = 1 (bit 1 = 0): the output forced on while the loop is released (rst_n, pll_en and EN
     all 1), band search included: a test and bring-up setting, never for a clock tree that must not see the
     search's frequencies (the ring's whole range, above 4.8 GHz).
   The logic's pin oe (dout[60]) is a reference-domain flop, 0 while that domain is in reset; kc_buf
   synchronises it to the ring's own clock in transistors, so the output starts and stops on whole pulses
   whenever the pin changes (the kiloclock-fracn datasheet's rows out_gate_pulse and out_gate_quiet, bench gate).
6. **What stops the clock**: in auto, a loss of lock, a word change (FRAC then NINT with EN = 1: the clock
   stops for the relock, about as long as a cold start's lock), FAIL; in every mode, a disable (EN = 0 or
   pll_en = 0) and rst_n, which put the reference domain into reset and so the pin oe to 0. Between those, the
   clock stops only when software writes oe_off.
7. **Disable**: write EN = 0 (or pull pll_en low; only EN = 0 reopens the configuration).

## The output's drive table

kc_buf is sized for 50 fF at its pin: a clock-tree root buffer beside the PLL. A route between the pin and that
buffer loads it with the wire's resistance and capacitance; the table gives the far end of such a route.
Schematic (ngspice), `make drive-table CORNERS="tt ss ff"` (benches/route/run.sh; "benches/route: the drive table"
gives every step), runs here of commit ce56ff3 at tt, ss and ff on 2026-12-22, kc_buf with its output gate on
(the tables below are the output of `bash benches/route/table.sh build/route` on those runs). The ring at 4.8 GHz
(the duty bench's own search, each run); the wire as 10 pi segments with the 50 fF at its far end, R and C per um
from the stock flow's asap7 platform (its setRC.tcl): the M6 layer row (m6 below) and the clock-net row
`set_wire_rc -clock` (clk below), both times the corner's rspread and cspread (1.2 at ss, 0.8 at ff). Edges are
20-80% of the far end's own swing; the duty at vdd / 2. A row holds when the duty is inside the duty rows' 46 to
54% and the swing is rail to rail (the lowest sample within 5% of vdd of ground, the highest within 5% of vdd of
vdd) and settled. The last table: the longest route of each wire (a bisection to 5 um between the grid's
lengths) and, at the longest M6 route, 20 mismatch seeds (the duty bench's draws on ring and buffer) giving the
duty as the duty rows count it. The same runs before the gate (commit e81525e, main's kc_buf of f335331) gave
the same longest routes (46.9 / 34.4 / 59.4 um of M6, 9.3 / 6.2 / 12.5 um of clock net) far-end edges within
0.4 ps and far-end duties within 0.2 points.

**m6** (11.86 ohm/um, 0.1761 fF/um, times rspread and cspread), 10 pi segments, 50 fF at the far end:

| L (um) | corner | far vmin / vmax (V) | far rise / fall 20-80% of its swing (ps) | far duty (%) | vdd_buf avg / peak (mA) | holds |
|---|---|---|---|---|---|---|
| 0 | tt | -0.006 / 0.703 | 8.7 / 8.2 | 50.16 | 0.314 / 3.38 | yes |
| 0 | ss | -0.004 / 0.668 | 11.5 / 10.3 | 49.87 | 0.287 / 2.38 | yes |
| 0 | ff | -0.005 / 0.740 | 8.3 / 8.1 | 50.45 | 0.406 / 4.55 | yes |
| 25 | tt | 0.002 / 0.697 | 25.7 / 25.2 | 49.97 | 0.352 / 2.37 | yes |
| 25 | ss | 0.008 / 0.654 | 31.6 / 30.5 | 49.56 | 0.314 / 1.71 | yes |
| 25 | ff | -0.000 / 0.735 | 20.7 / 20.3 | 50.26 | 0.460 / 3.62 | yes |
| 50 | tt | 0.038 / 0.660 | 41.2 / 41.2 | 49.96 | 0.352 / 2.23 | no |
| 50 | ss | 0.059 / 0.600 | 45.9 / 45.8 | 49.47 | 0.305 / 1.59 | no |
| 50 | ff | 0.020 / 0.715 | 35.1 / 35.0 | 50.29 | 0.472 / 3.51 | yes |
| 100 | tt | 0.138 / 0.560 | 53.0 / 53.1 | 49.95 | 0.322 / 2.19 | no |
| 100 | ss | 0.162 / 0.498 | 54.3 / 54.6 | 49.26 | 0.271 / 1.55 | no |
| 100 | ff | 0.106 / 0.629 | 49.9 / 49.7 | 50.38 | 0.453 / 3.45 | no |
| 150 | tt | 0.205 / 0.494 | 55.2 / 55.2 | 49.95 | 0.300 / 2.20 | no |
| 150 | ss | 0.221 / 0.439 | no edge at vdd/2 +- 70 mV | - | - | no |
| 150 | ff | 0.178 / 0.558 | 54.2 / 53.9 | 50.50 | 0.429 / 3.44 | no |
| 200 | tt | 0.247 / 0.452 | 54.6 / 54.6 | 49.96 | 0.289 / 2.21 | no |
| 200 | ss | 0.256 / 0.405 | no edge at vdd/2 +- 70 mV | - | - | no |
| 200 | ff | 0.227 / 0.511 | 55.2 / 54.7 | 50.65 | 0.414 / 3.46 | no |

**clk** (51.4 ohm/um, 0.1445 fF/um, times rspread and cspread), 10 pi segments, 50 fF at the far end:

| L (um) | corner | far vmin / vmax (V) | far rise / fall 20-80% of its swing (ps) | far duty (%) | vdd_buf avg / peak (mA) | holds |
|---|---|---|---|---|---|---|
| 0 | tt | -0.006 / 0.703 | 8.7 / 8.2 | 50.16 | 0.314 / 3.38 | yes |
| 0 | ss | -0.004 / 0.668 | 11.5 / 10.3 | 49.87 | 0.287 / 2.38 | yes |
| 0 | ff | -0.005 / 0.740 | 8.3 / 8.1 | 50.45 | 0.406 / 4.55 | yes |
| 25 | tt | 0.133 / 0.565 | 53.4 / 53.5 | 50.00 | 0.295 / 2.04 | no |
| 25 | ss | 0.154 / 0.506 | 55.0 / 55.4 | 49.43 | 0.244 / 1.36 | no |
| 25 | ff | 0.105 / 0.630 | 50.1 / 49.9 | 50.40 | 0.429 / 3.33 | no |
| 50 | tt | 0.230 / 0.470 | 57.6 / 57.5 | 50.07 | 0.253 / 2.04 | no |
| 50 | ss | 0.237 / 0.425 | no edge at vdd/2 +- 70 mV | - | - | no |
| 50 | ff | 0.214 / 0.524 | 56.6 / 56.1 | 50.67 | 0.383 / 3.35 | no |
| 100 | tt | 0.291 / 0.406 | no edge at vdd/2 +- 70 mV | - | - | no |
| 100 | ss | 0.291 / 0.381 | no edge at vdd/2 +- 70 mV | - | - | no |
| 100 | ff | 0.293 / 0.448 | no edge at vdd/2 +- 70 mV | - | - | no |
| 150 | tt | 0.299 / 0.378 | no edge at vdd/2 +- 70 mV | - | - | no |
| 150 | ss | 0.319 / 0.384 | no edge at vdd/2 +- 70 mV | - | - | no |
| 150 | ff | 0.324 / 0.425 | no edge at vdd/2 +- 70 mV | - | - | no |
| 200 | tt | 0.288 / 0.355 | no edge at vdd/2 +- 70 mV | - | - | no |
| 200 | ss | 0.345 / 0.406 | no edge at vdd/2 +- 70 mV | - | - | no |
| 200 | ff | 0.345 / 0.424 | no edge at vdd/2 +- 70 mV | - | - | no |

| corner | vdd (V) | band, vctrl (V), freq (GHz) | longest m6 route (um) | longest clock-net route (um) | far-end duty at the longest m6 route, 20 seeds: mean, sigma, mean -/+ 3 sigma (%) | the seeds' highest vmin / lowest vmax at that route (V) |
|---|---|---|---|---|---|---|
| tt | 0.7 | 10, 0.3505, 4.8002 | 46.9 | 9.3 | 49.95, 0.219, 49.30 / 50.61 | 0.033 / 0.665 |
| ss | 0.665 | 14, 0.3298, 4.8037 | 34.4 | 6.2 | 49.52, 0.247, 48.78 / 50.26 | 0.024 / 0.636 |
| ff | 0.735 | 8, 0.3341, 4.7920 | 59.4 | 12.5 | 50.28, 0.213, 49.65 / 50.92 | 0.035 / 0.700 |

**At every corner the duty rows and a rail-to-rail swing hold up to 34 um of M6-class wire, or 6 um at the
stock flow's clock-net RC, into the 50 fF (the slow corner sets both).** Place the root buffer (or a repeater)
within that distance of the pin. The swing is what runs out: the duty stays at 49.3 to 50.7% wherever the far
end still crosses vdd / 2. At 100 um of M6 the far end swings only 0.16 to 0.50 V at ss; from 150 um on it no
longer crosses vdd / 2 +- 70 mV there (no clock at all), while at tt and ff a shrinking swing remains to 200 um.

## The behavioural model

A SystemVerilog view of the macro's digital pins for the SoC's own simulations: views/kc_macro_beh.sv, its
guide "views/: the integrator's views" (how to run it, its tolerances, the runs that made its parameters). Built
and run here with Verilator 5.046 (`--binary --timing`) only; no other simulator was tried.

What it models:
- **The register block is the design's own** (logic/kc_regs.sv, instantiated, not copied): the map, the reset
  values, ID 0x4B1B, werr / cerr / cfg_err and the word commit behave as in the logic.
- **The sequencer, behaviourally**: SETTLE, SEARCH and CLOSE last their register fields' counts plus a few
  reference periods a corner taken from kcsim on the committed fits at the reset registers (word 16.4; the relock
  from 16.4 to 18.2), the corner chosen by the parameter `CORNER` (tt / ss / ff). Lock comes at 3.255 / 3.319 /
  3.271 us and cal_done at 11.42 / 13.54 / 8.29 us after the enable; the view's test (make beh-test, in make
  test: tests/views/test_beh.sh) holds them within 0.05 us of kcsim's figures at the same word and corner.
  The parameters are generated (`make beh-params`, scripts/beh-params.sh, views/kc_macro_beh_params.svh says so).
- **The output clock**: T_ref / N from the measured reference period and the committed word (4.099998 GHz at
  16.4, within 1 ppm of N x 250 MHz and 10 ppm of kcsim's), 50% duty, gated as the IP's is: oe = not oe_off and
  (oe_on or lock) through a two-flop synchroniser on the output clock, so it starts and stops on whole periods,
  off from the enable until lock and through a word change's relock with EN's oe bits at 0.
- The test drives the documented sequence (rst_n, configuration, EN, lock, a word change, a refused write,
  oe forced off and on, a disable) and checks the status order (cfg_err never, lock then cal_done, oe after
  lock, werr on the refused write, state 0 after the disable) against kcsim's.

What it does not model: a loss of lock (lol stays 0), cal_fail, the calibration's band, trim and offset results
(LOOP reads the override values), the band search's frequencies (with oe_on the target frequency shows at once),
jitter, spurs, the duty's error, the output's drive (the table above) and power. Times at other words, register
values or DAC mismatches are the 16.4 figures: at 12.8 <-> 19.2 (runs by hand at tt) the cold lock came within
0.03 us of kcsim and the relock 0.059 us off, and cal_done after a word change about 2 us later than kcsim's.
After any change to the committed fits or to kcsim, `make beh-params` must be run again (the test fails until
it is).
