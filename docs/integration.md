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
vdd_pfd (PFD and comparator), all at the corner's vdd (0.7 V tt, 0.665 V ss, 0.735 V ff). Their currents, each
from an ideal source (schematic; `make drive-table CORNER=C`, step 5, benches/route/supplies.sh: the whole
kc_analog open loop near 4.8 GHz, the divider at 19, the DAC at its full code, out into 50 fF at the pin;
average and peak over two reference periods; runs here of commit e81525e, 2026-12-22):

| supply | tt avg / peak (mA) | ss avg / peak (mA) | ff avg / peak (mA) |
|---|---|---|---|
| vdd_ring | 1.905 / 2.22 | 1.331 / 1.41 | 2.415 / 3.06 |
| vdd_div | 0.040 / 0.26 | 0.037 / 0.18 | 0.044 / 0.44 |
| vdd_buf | 0.298 / 3.72 | 0.260 / 2.40 | 0.394 / 4.60 |
| vdd_cp | 0.341 / 0.97 | 0.316 / 0.66 | 0.340 / 1.28 |
| vdd_pfd | 0.057 / 0.62 | 0.060 / 0.42 | 0.057 / 0.91 |

The loop is open in that run, so the pump's pulses are as long as the walking phase makes them: vdd_cp's
average is not the locked loop's (its peak is the blocks' own). vdd_buf's peak depends on the route: with the
50 fF at the pin the drive-table runs read 2.44 / 3.46 / 4.57 mA (ss / tt / ff), behind 50 um of M6 wire
1.58 / 2.22 / 3.50 mA (the table below), since the wire's resistance spreads the load's charge.

**Decoupling**, local to each supply, from C >= I_peak x t_edge / dV with the fast corner's peaks above (the
largest), t_edge = 11 ps (the slowest 20-80% edge of kc_buf at its own pin, 11.1 ps at ss; the other blocks'
internal edges were not measured and are taken as no longer) and an allowed droop dV = 35 mV (5% of 0.7 V):

| supply | I_peak (mA, ff) | C at dV = 35 mV (pF) | C at dV = 10 mV (pF) |
|---|---|---|---|
| vdd_buf | 4.60 | 1.45 | 5.1 |
| vdd_ring | 3.06 | 0.96 | 3.4 |
| vdd_cp | 1.28 | 0.40 | 1.4 |
| vdd_pfd | 0.91 | 0.29 | 1.0 |
| vdd_div | 0.44 | 0.14 | 0.5 |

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
   register at its reset value, EN = 0, both other domains in reset. The output is off (oe = 0).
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
Schematic (ngspice), `make drive-table CORNER=C` (benches/route/run.sh; benches/route/README.md gives every
step), runs here of commit e81525e at tt, ss and ff on 2026-12-22, on main's circuits at f335331, **kc_buf
before the output gate's enable lands** (the gate keeps the output inverters unchanged; the table should be run
again with it: a trial at tt with the gate's kc_buf gave the same longest M6 route, 46.9 um, and far-end figures
within 0.2 ps and 0.03 points of the rows below; "benches/route: the drive table", section "Results"). The ring at 4.8 GHz (the duty bench's own search, each run); the wire as 10 pi segments with
the 50 fF at its far end, R and C per um from the stock flow's asap7 platform (its setRC.tcl): the M6 layer row
(11.86 ohm/um, 0.1761 fF/um) and the clock-net row `set_wire_rc -clock` (51.4 ohm/um, 0.1445 fF/um), both times
the corner's rspread and cspread (1.2 at ss, 0.8 at ff). Edges are 20-80% of the far end's own swing; the duty
at vdd / 2. A row holds when the duty is inside the duty rows' 46 to 54% and the swing is rail to rail (the
lowest sample within 5% of vdd of ground, the highest within 5% of vdd of vdd) and settled.

M6 wire:

| L (um) | corner | far vmin / vmax (V) | far rise / fall (ps) | far duty (%) | vdd_buf avg / peak (mA) | holds |
|---|---|---|---|---|---|---|
| 0 | tt | -0.005 / 0.704 | 8.5 / 8.1 | 50.18 | 0.297 / 3.46 | yes |
| 0 | ss | -0.004 / 0.668 | 11.1 / 10.1 | 50.01 | 0.266 / 2.44 | yes |
| 0 | ff | -0.005 / 0.739 | 8.4 / 8.1 | 50.39 | 0.390 / 4.57 | yes |
| 25 | tt | 0.002 / 0.697 | 25.6 / 25.1 | 49.99 | 0.335 / 2.32 | yes |
| 25 | ss | 0.008 / 0.655 | 31.5 / 30.5 | 49.70 | 0.292 / 1.70 | yes |
| 25 | ff | -0.000 / 0.735 | 20.6 / 20.3 | 50.24 | 0.444 / 3.60 | yes |
| 50 | tt | 0.038 / 0.660 | 41.2 / 41.2 | 49.98 | 0.335 / 2.22 | no |
| 50 | ss | 0.059 / 0.601 | 46.1 / 45.9 | 49.61 | 0.283 / 1.58 | no |
| 50 | ff | 0.020 / 0.715 | 35.0 / 34.9 | 50.27 | 0.456 / 3.50 | yes |
| 100 | tt | 0.138 / 0.561 | 53.1 / 53.1 | 49.97 | 0.305 / 2.18 | no |
| 100 | ss | 0.162 / 0.499 | 54.5 / 54.6 | 49.46 | 0.249 / 1.55 | no |
| 100 | ff | 0.106 / 0.630 | 49.8 / 49.7 | 50.36 | 0.436 / 3.43 | no |
| 150 | tt | 0.205 / 0.494 | 55.3 / 55.2 | 49.98 | 0.283 / 2.18 | no |
| 150 | ss | 0.221 / 0.440 | no edge at vdd/2 +- 70 mV | - | - | no |
| 150 | ff | 0.178 / 0.558 | 54.2 / 53.9 | 50.48 | 0.413 / 3.43 | no |
| 200 | tt | 0.247 / 0.453 | 54.7 / 54.6 | 49.98 | 0.271 / 2.18 | no |
| 200 | ss | 0.257 / 0.406 | no edge at vdd/2 +- 70 mV | - | - | no |
| 200 | ff | 0.228 / 0.511 | 55.2 / 54.7 | 50.65 | 0.397 / 3.43 | no |

Wire at the stock flow's clock-net RC:

| L (um) | corner | far vmin / vmax (V) | far rise / fall (ps) | far duty (%) | vdd_buf avg / peak (mA) | holds |
|---|---|---|---|---|---|---|
| 0 | tt, ss, ff | as the M6 table's 0 um rows | | | | yes |
| 25 | tt | 0.133 / 0.565 | 53.5 / 53.5 | 50.02 | 0.278 / 2.04 | no |
| 25 | ss | 0.154 / 0.507 | 55.2 / 55.4 | 49.61 | 0.221 / 1.37 | no |
| 25 | ff | 0.105 / 0.630 | 50.1 / 49.9 | 50.39 | 0.412 / 3.33 | no |
| 50 | tt | 0.230 / 0.470 | 57.6 / 57.5 | 50.10 | 0.236 / 2.04 | no |
| 50 | ss | 0.237 / 0.426 | no edge at vdd/2 +- 70 mV | - | - | no |
| 50 | ff | 0.214 / 0.524 | 56.6 / 56.1 | 50.65 | 0.366 / 3.32 | no |
| 100 to 200 | tt, ss, ff | 0.29 to 0.35 / 0.36 to 0.45 | no edge at vdd/2 +- 70 mV | - | - | no |

The longest route (a bisection to 5 um between the grid's lengths; at that length 20 mismatch seeds, the duty
bench's draws on ring and buffer, give the duty as the duty rows count it):

| corner | longest M6 route (um) | longest clock-net route (um) | far-end duty at the longest M6 route, 20 seeds: mean, sigma, mean -/+ 3 sigma (%) | the seeds' highest vmin / lowest vmax (V) |
|---|---|---|---|---|
| tt | 46.9 | 9.3 | 49.97, 0.213, 49.33 / 50.61 | 0.033 / 0.665 |
| ss | 34.4 | 6.2 | 49.66, 0.240, 48.95 / 50.38 | 0.024 / 0.636 |
| ff | 59.4 | 12.5 | 50.27, 0.210, 49.64 / 50.90 | 0.035 / 0.700 |

**At every corner the duty rows and a rail-to-rail swing hold up to 34 um of M6-class wire, or 6 um at the
stock flow's clock-net RC, into the 50 fF (the slow corner sets both).** Place the root buffer (or a repeater)
within that distance of the pin. The swing is what runs out: the duty stays at 49.4 to 50.7% wherever the far
end still crosses vdd / 2. At 100 um of M6 the far end swings only 0.16 to 0.50 V at ss; from 150 um on it no
longer crosses vdd / 2 +- 70 mV there (no clock at all), while at tt and ff a shrinking swing remains to 200 um.

## The behavioural model

A behavioural view of the IP for the SoC's own simulations: views/README.md (written by another part of this
issue; the lead completes this section).
