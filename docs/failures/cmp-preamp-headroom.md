# kc_cmp: the resistor-loaded preamp lost its gain at ss with the inputs at 0.20 V

Seen: first cut of the resistor-loaded preamp (20 kOhm loads, 10 uA a side, outputs at 0.2 V), DC gain
from an operating-point sweep: 5.5 at tt, but 2.15 at ss (0.665 V, 125 C) with the inputs at 0.20 V.

Cause: the pmos pair's |Vgs| is only about 0.09 V at ss there (deep weak inversion, 125 C), so its source
sits at 0.29 V; with the outputs at 0.24 V (20 kOhm times rspread 1.2) the pair had 0.05 V across it,
below the 4 kT/q or so that saturation needs in weak inversion.

Fix: the outputs' common mode lowered to about 0.15 V (I*R = 0.15 V: 7.5 kOhm at 20 uA a side in the
final circuit), and the pair widened (192 fins), which lowers |Vgs| at the 0.5 V end. Gain afterwards
3.6-4.2 over the corners at 0.35 V (the latch was enlarged to keep its share of the offset down instead).
