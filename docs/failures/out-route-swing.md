# The output into a route: 50 fF at the pin is not 50 fF at the end of a wire

Seen: the drive-table bench (`make drive-table`, benches/route/run.sh; schematic, ngspice, runs here of commit
e81525e on 2026-12-22, kc_buf as on main at f335331, without the output gate) put kc_buf's out into L um of wire
(10 pi segments) with the 50 fF at the far end, at 4.8 GHz. With the stock flow's asap7 M6 row (11.86 ohm/um,
0.1761 fF/um, times rspread and cspread) the far end stayed rail to rail (within 5% of vdd of each rail) only up
to 34.4 um at ss (46.9 um tt, 59.4 um ff); at 100 um it swung 0.162 to 0.499 V at ss (0.138 to 0.561 V at tt)
with edges of 54 ps, and from 150 um on at ss it no longer crossed vdd / 2 +- 70 mV. At the flow's clock-net RC
(`set_wire_rc -clock`, 51.4 ohm/um) the limit was 6.2 um at ss. The duty itself held (49.4 to 50.7% wherever the
far end crossed vdd / 2; 20 seeds at the longest M6 route: mean - 3 sigma 48.95% at ss).

Cause: kc_buf (output inverters 46 / 56 fins, edges of 8 to 11 ps into 50 fF at its pin) was sized for a lumped
50 fF; the wire puts its resistance in series with that load. At 100 um of M6 the wire is 1.19 kohm (1.42 kohm
at ss) in series with 50 fF plus 17.6 fF of its own (21.1 fF at ss), about 70 ps at tt and 86 ps at ss for R times the load and half
the wire's C, against a 104 ps half
period at 4.8 GHz, so the far end cannot settle to a rail within a half period. No output stage at the pin can
fix that: the wire's own RC sets it.

Fix: none in the circuit (a larger kc_buf would shorten only the driver's share of the time constant, not the
wire's own; not tried here). The integration guide ("Integrating kiloclock-fracn into a
system-on-chip", section "The output's drive table") gives the table and the longest route at which the duty
rows and a rail-to-rail swing hold at every corner: place the clock-tree root buffer (or a repeater) within
34 um of M6-class wire, or 6 um at the clock-net RC, of the pin.
