# Blocks and ports, as built

The starting contract is the design page "kiloclock-fracn: blocks and ports". Port order is the
subcircuit's; buses are bit by bit, d0 the LSB. Ports added to that contract are marked "added" with the
reason.

| subcircuit | ports | notes |
|---|---|---|
| kc_pfd | ref div up upb dn dnb en ls vdd vss | tri-state PFD, reset through a transistor delay. Added: en (kc_div's DAC pulse) and ls (the low-spur configuration): dn = qd OR (en AND ls) (kc_pfd's header) |
| kc_cp | up upb dn dnb csel cselb lfa lfb ibias vdd vss | cascoded pump, Icp = 100 uA; ibias: 10 uA sunk by kc_bias |
| kc_dac | d0 d1 d2 d3 d4 d5 sgn en t0 t1 t2 t3 t4 csel cselb lfa lfb iref vdd vss | 6-bit magnitude and sign; full scale Icp/2 during en (2 VCO periods; 4 with kc_div's w4 = 1, the segmented quantizer's mode); iref: 10 uA sunk by kc_bias |
| kc_lf | lfa lfb cala calb eq eqb hold holdb vmid vdd vss | two equal halves of the second-order filter; cala/calb filtered taps. Added: eq/eqb (integrate-and-dump: transmission gates short za-zb, lfa-lfb and cala-calb, the differential mode only, so the calibration reads one window's charge and not the whole history), hold/holdb and vmid (transmission gates tie lfa, za, lfb, zb to vmid while the band search runs with the loop open), vdd (the vdd_cp line, for the pmos gates' bulks) |
| kc_ring | vca vcb b0 b1 b2 b3 op on vdd vss | four-stage differential ring; band code 0 lowest frequency, 15 highest |
| kc_div | ckp ckn m0 m1 m2 m3 m4 w4 divo en vdd vss | added: en, the DAC pulse (2 VCO periods from divo's retimed rising edge), which needs the VCO clock that only the divider has; w4 (the issue "The segmented tone-free quantizer as a second modulator mode"), the pulse's length from the logic's dout[58] (the CTRL field sq): with w4 = 1 en = divo, 4 VCO periods, because the segmented quantizer's running sum spans (-2, +2) VCO periods against the MASH's (-1, +1) and a pulse twice as long doubles the 6-bit DAC's full scale with the same currents and trim; the modulus range used is 10..22 with it (11..21 with the MASH) |
| kc_cmp | clk inp inn q ib os0 os1 os2 os3 os4 oss ls vdd vss | added: ib, a 10 uA bias from kc_bias for the preamplifier that keeps the latch's kickback off the filter taps; os0..os4 and oss, a 5-bit magnitude and sign offset trim (binary resistor legs on the preamp's outputs; raising the code with oss = 1 acts as a positive input offset), because the calibration needs the comparator's offset at about 0.5 mV at 3 sigma and area alone does not get there; ls, the logic's dout[59]: with ls = 1 the comparator decides on clk's rising edge (its latch clock is clk XOR ls), after the held dn and DAC pulses that run past ref's falling edge |
| kc_bias | iref ibcp ibdac ibcmp hold holdb vmid vdd vss | iref: 10 uA sourced by the SoC into the pin. Added: hold/holdb and vmid, a resistor divider at about vdd/2 switched on only while hold = 1 (the band search's mid-window voltage for kc_lf's hold gates), with a 2 x 2 MOhm keeper that holds vmid inside the window while it is off |
| kc_buf | ip in en out vdd vss | added: en (the issue "A clock an SoC can plug in"), the output enable from the logic's pin oe (dout[60] through kc_analog's oe), a full-swing level asynchronous to the ring: out stays low while en is low and starts and stops with whole pulses only: two flops clocked by the ring's own clock (from the input inverters' outputs) synchronise en, and the second stages of both paths are a NAND and a NOR with it, which change only in out's low half; a clock-alive detector clears the flops while en is low and the ring stands still (power-up), never while it runs; 89 transistors and one resistor (kc_buf's header, "The output gate"; bench gate, benches/gate/README.md). Every bench that needs a running output ties en to vdd and says so. To full-swing CMOS for a clock-tree root: designed for a **50 fF** load on out (a large root buffer's input and about 100 um of wire; 10 fF before the issue "A clock for a real clock tree"), which every bench that loads out uses (plus one wire load); the duty bench also runs 100 fF as a margin. 0.435 fF on each of ip and in at tt. Figures (schematic, the duty bench at 4.8 GHz over 20 mismatch seeds, runs of the issue "A clock for a real clock tree" recorded in benches/duty/README.md, Results at 50 and 100 fF): duty mean -/+ 3 sigma 49.59 to 50.61% (tt), 49.37 to 50.50% (ss), 49.76 to 50.75% (ff) at 50 fF and 49.63 to 50.66, 49.29 to 50.44, 49.76 to 50.79% at 100 fF; 20 to 80% edges 7 to 11 ps at 50 fF, rail to rail at both loads; supply power 0.197 / 0.173 / 0.252 mW at 50 fF (0.313 / 0.279 / 0.372 mW at 100 fF), tt / ss / ff |
| kc_analog | ref iref m0 m1 m2 m3 m4 w4 d0 d1 d2 d3 d4 d5 sgn csel cselb b0 b1 b2 b3 t0 t1 t2 t3 t4 eq eqb hold holdb os0 os1 os2 os3 os4 oss ls oe divo q out vdd_ring vdd_div vdd_buf vdd_cp vdd_pfd vss | hierarchy only. Added: eq eqb hold holdb os0..os4 oss, the logic's controls of kc_lf, kc_bias and kc_cmp (above); w4, the logic's dout[58] to kc_div (above); ls, the logic's dout[59] to kc_pfd, with kc_div's en also to kc_pfd; oe (the issue "A clock an SoC can plug in"), the logic's dout[60] to kc_buf's en (the loop deck ties it on until the logic's pin is connected) |

Supplies by budget line: vdd_ring (kc_ring), vdd_div (kc_div), vdd_buf (kc_buf), vdd_cp (kc_cp, kc_dac,
kc_bias, kc_lf's switch bulks), vdd_pfd (kc_pfd, kc_cmp).
