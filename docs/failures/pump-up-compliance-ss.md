# kc_cp: up current out of compliance above about 0.45 V at ss (not fixed)

Block: circuits/kc_cp.sp.

What fails: at ss (0.665 V, 125 C) the up current falls from 100.5 uA at 0.35 V to 97.8 uA at
0.425 V and 89.8 uA at 0.50 V; the up/dn mismatch at 0.50 V is -12.4 % (benches/pfdcp/pump_dc.sp,
make pump CORNER=ss). tt stays within +1.5 / -2.8 % and ff within +0.9 / -1.1 % over 0.20-0.50 V.

Cause: headroom. At 0.665 V and a filter node at 0.50 V the up stack (switch, current source,
cascode) has 0.165 V; the switch takes 22 mV at ss and at 125 C a pmos needs about 3-4 kT/q
(0.10-0.14 V) per device to stay saturated. Sweeps of the cascode-bias diode (l 20n-30n,
1-3 fins, with the earlier lvt switches) moved the 0.50 V point by less than 0.2 uA: no bias
split recovers it.

Not fixed. Options for the lead: keep the filter nodes at or below about 0.45 V at ss (ring
tuning range and band plan), or move the up switch to the drain side with current steering to a
dummy (saves the switch drop, about 22 mV, at the cost of continuous pump current: about
0.15 mW more at ff), or a pump supply above 0.7 V if the SoC has one.

Resolution (issue "Analog margins", 2026-12-19): the control window is now 0.28 to 0.42 V at every
corner (the project's design constant), so the up stack has 0.245 V at ss. With the redesigned pump
(circuits/kc_cp.sp's header) the up/dn mismatch at ss is +1.32 / -0.02 / -1.83 % at 0.28 / 0.35 /
0.42 V (benches/pfdcp/pump_dc.sp, a development run on the netlists of 5f9a4fe); at 0.50 V it is -10.4 %, outside
the window and no longer used.
