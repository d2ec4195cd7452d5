# kc_cmp: the offset trim's switch stacks left nodes floating (no operating point at ff), and a shared
# foot gave 0.17 mV of offset

Seen 1: first cut of the resistor-leg offset trim (each leg through two series nmos switches, magnitude
and sign). At ff (-40 C) the operating point failed ("Timestep too small; trouble with node ib": the
named node is misleading). Cause: with both switches of a leg off, the node between them is held only by
leakage, which at -40 C is some 1e-18 A: numerically floating. Removing the legs brought the operating
point back.

Seen 2: the next cut shared one foot per side, switched to vss when that side is selected and to its own
output otherwise (no floating node). Nominal offset (no mismatch) at tt: 0.168 mV, a third of the whole
calibration budget. Cause: the unselected side's foot, with its sign switch's and five leg switches' drain
junctions, hung on that output only: unequal capacitance on the two preamp outputs, so the latch's
kickback settled differently on each side.

Fix: every leg on both outputs is the same two-switch stack (magnitude, then sign), and a 1 GOhm resistor
to vss holds each stack's middle node (0.1% of the smallest leg's conductance, in series with it, when
that leg is on and its side is not; the kit has no device for it). Both outputs see identical networks
whatever the code. Nominal offset afterwards 0.043 mV (then, with the buffered output latch, 0.004 mV,
the search's resolution); the operating point converges at every corner.
