# Both filter halves fell by 0.9 mV at the first divider edge (earlier logic: csel and cselb both low)

**Seen:** in the clean-start loop runs with the earlier logic library (the 34/23-bit top, before the register
block), tt, 2 ps: both halves stood at V0 until R0 (2.40 ns), then lfa and lfb fell together, by the same
0.37 mV at 2.50 ns and 0.90 mV at 2.60 ns, and the ring slowed by about 0.09%: the reset cycles, which the
reference meets at zero phase error by construction, came 3.7, 8.7 and 11.5 ps late and R3 33 ps late instead
of 20. The open-loop twin of the same start (ring at V0 from sources) put R0..R3 within 0.2 ps of the
prediction, so the ring and divider were not the cause.

**Cause:** that logic gave csel = 0 and cselb = 0 until its first divo falling edge (csel rose at 2.15 ns in a
preset run, cselb stayed low), so the pump's steering put neither the up nor the down cascodes in their normal
one-side-on state. At R0 the PFD's reset overlap (both pulses on for about 90 ps) ran the down leg into both
halves: about 100 uA x 90 ps = 9 fC, half into each C2h (0.85 mV each). A charge into both halves alike is
common mode: the calibration cannot see it, but the ring does.

**Fix:** the contract's logic (din[25:0], dout[41:0]) drives csel = 1, cselb = 0 from about 30 ps after the
start while pll_en is low (checked in a preset run of the bench: csel 0.70 V, cselb 0 V from 0.03 ns), and the
loop bench uses it. The bench's figures are from that logic; runs with the earlier library are development
runs only (KC_LOGIC_IF=old).
