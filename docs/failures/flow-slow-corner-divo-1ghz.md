# The logic's stock flow: the slow corner missed setup by 0.67 ns with divo at 1 GHz

**Seen:** the first run of the stock OpenROAD flow (asap7) on kc_logic, with clk_div at 1000 ps for
both corners: after clock tree synthesis the flow's repair left the worst setup slack at -672 ps, on
u_mash.acc2[0] -> u_rq.d[5] (the MASH accumulators into the requantizer: 63 E plus the dither, floor and
clamp, about 1.62 ns of data path at the WC libraries). A one-corner timing of the CTS database gave
-674 ps at the slow corner and +194 ps at the fast corner on the same path. The global route step's
repair then spent 331 CPU-seconds (24 s of repair_timing and the incremental routes) without moving it.

**Cause:** 1000 ps is the fastest divo at the fast corner (the oscillator's top band at ff, 10.351 GHz,
over the smallest divide value 11, 1063 ps, less 6%). The slow corner's libraries were timed against the
fast corner's ring. The ring and the logic share the die's process corner: at the slow corner the top
band is 5.649 GHz (range_high at ss, CI's run), 1947 ps over 11.

**Fix:** divo's period follows the corner timed (flow/constraint.sdc): 1000 ps at the fast corner,
1800 ps at the slow corner (1947 ps less 6% is 1837 ps, rounded down). flow/timing.tcl names the corner in
FLOW_CORNER; the stock flow, which loads both corners under one clock, gets the slow corner's 1800 ps,
the period of the setup paths it has to repair. The global route step's repair fell to 7 s, and the
flow's CPU through global routing from about 9.5 to about 5 CPU-minutes.

**Fixed for good (the issue "A clock for a real clock tree", repair 5):** the path is cut, and both corners are
timed at 1000 ps again, the flow's repairs included (flow/constraint.sdc, one period). kc_mash11 gives E as
its two flops, E = e_int - e_res/65536 (c2 of the last step and acc1: the old acc2_d - acc2 is the same
number), so the requantizer no longer forms E as a difference; its code is one three-operand sum,
nk = (63 e_res + {~u, 8'hFF}) >> 16, with no multiply-by-63 chain, clamp or negation (the same code to
the bit: every e_res and u at both e_int, an exhaustive check in C). No register was added on the error
path, so the DAC's code stays on the edge of the divide value it cancels (R3 is still modulated edge 0,
kcsim's figures unchanged to the byte). The sums are parallel-prefix adders (the failure note "with divo
at 1 GHz the slow corner missed by 0.16 ns on ripple adders"). The stock flow's timing of the routed
layout at 1000 ps: flow/README.md, "Figures"; the worst paths: flow/worst_paths.txt.
