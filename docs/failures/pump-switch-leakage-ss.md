# kc_cp: idle leakage into the selected filter half at ss (reduced, not removed)

Block: circuits/kc_cp.sp (first cut, not landed).

What failed: with 40-fin lvt source switches, the idle pump (up = dn = 0) leaked 108.6 nA into
the half selected by csel at ss (0.665 V, 125 C) (benches/pfdcp/pump_dc.sp, leak_idle_a_na; it
was 0.55 nA at tt, -0.14 nA at ff). Over a 4 ns reference period that is 0.43 fC: a static
phase offset of about 4 ps, and, because csel steers it exactly like the pump's charge, a
csel-correlated charge that the gain calibration reads as DAC gain error.

Cause: subthreshold leakage of the off lvt pmos switch (40 fins) at 125 C flows through the
current source and the selected cascode, which stay biased between pulses.

Fix (partial): rvt switches, 60 fins (and rvt replicas, 6 fins) for about the same on-drop.
Idle leakage at ss 33 nA (0.13 fC a period), 0.16 nA at tt. The larger switches moved the static
phase offset at tt from +0.8 ps to +3.0 ps (the dn pulse came out 3 ps longer); the dn driver's
pmos in kc_pfd was cut from 8 to 5 fins, which brought it to -0.3 ps.

Left: 33 nA at ss. A further cut needs a longer switch (more drop, less compliance) or cutting
the selected cascode off between pulses (a gate swing on the filter side every period).
