# The pump did nothing for the first cycles of the loop: its bias started from 0 V

**Seen:** in a whole-loop run (benches/loop, tt, started with uic after a 100 ps supply ramp) the divider met
the reference with phase errors of +73 to -390 ps for the first five cycles, yet neither filter half moved by a
tenth of a millivolt until about 18 ns.

**Cause:** with uic every node starts at 0 V. The pump's bias nodes carry decoupling capacitors (1 pF and
0.5 pF), which the 10 uA bias charges at about 10 mV/ns, so the pump had no current for some 20 ns. The uic start
had been chosen because the divider's TSPC nodes give no DC operating point.

**Fix:** the loop decks solve an operating point with rshunt = 1e10 Ohm on every node (a DC path for the dynamic
nodes; 70 pA at 0.7 V, 0.07 fC over the longest 1 ns hold), the filter, the ring's outputs and the PFD's
flip-flops held by .ic at their preset, and then run the transient. Bias, pump and DAC start at their DC bias.
