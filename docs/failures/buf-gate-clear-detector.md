# kc_buf's output gate: the first clock-alive detector did not hold its node

Seen (the issue "A clock an SoC can plug in", kc_buf's output gate; schematic, a scratch deck outside the tree:
ring, kc_buf and kc_div's input stage at tt, band 9 at 0.3465 V, about 4.4 GHz, from the duty bench's kick, en
low for 1.5 ns, high for 2 ns, low again; not kept): the gate itself worked (no edge of out before en rose, the
first rise 2.5 periods after en's rise, the last fall 1.2 periods after its fall), but the clock-alive node k,
which must stand high while the ring runs so that the flops' clear (clr = not (en or k)) acts only at power-up,
reached only 0.19 V in 1.5 ns and was kicked to -0.03 V when en rose. Its charging pair was two pmos_sram
devices of 1 fin in series, its leak an off nmos_rvt, and k drove the NOR that makes clr directly.

Cause: the charging pair conducts only while both its gates are low, ckl (out's high half) and ckhd (ckh two
inversions late): a window of about one inverter delay a period, in which 1-fin sram devices deliver little
charge; and k, a node of about 0.3 fF, sat on the gate of the NOR's pmos, whose drain (clr) swings the whole
supply when en moves: the gate-to-drain charge alone moved k by about 0.2 V.

Fix (kc_buf's header, "The output gate"): the charging pair in slvt at 2 fins, ckhd four inversions late
(about 30 ps of overlap), a resistor Rk (4 Mohm x rspread) as the leak, whose current at DC holds k at 0 against
the pair's off current whatever the ring's phase, a 4-fin nmos as k's capacitance, and two inverters (kb, kk)
between k and the NOR. In the same scratch deck with Rk at 2 Mohm k then rose to 0.55 V within 0.5 ns and stayed
between 0.55 and 0.72 V while the ring ran, clr 0; Rk was then doubled for margin at ff and 3.2 GHz. The gate
bench at every corner (benches/gate/README.md) found no edge while off, at power-up and at the band search's top.

Seen again (the gate bench's ff deck at 3.2 GHz, band 3 at 0.3332 V, from its own start state, 5 ns with v(k)
written, a development run outside the tree, not kept; the bench's rows were met): with Rk at 4 Mohm k stood
at only 0.40 to 0.47 V (vdd 0.735 V), about 30 mV above the threshold of kb, its inverter. Its waveform: ckh
rose about 15 ps before ckl fell (xa, with the NAND's 31 fins and a clock inverter on it, switches later than
xb), and ckhd, ckh four inversions late, rose 12 ps after ckh: the window in which both charging devices
conduct (ckl low, ckhd low) never opened, and k was charged only by the charge that kx shares with it each
period.

Cause: a window made from two clocks (ckl and a delayed ckh) is as wide as the delay less their skew.

Fix: the window from ckl alone, ckd = ckl through five inverters (ckl low and ckd still low, for five
inverter delays after ckl's fall); with it k stays at 0.61 to 0.80 V in the same deck.
