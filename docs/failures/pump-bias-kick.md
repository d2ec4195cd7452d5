# kc_cp: pulse charge 2-3 % low from switching kicks on the current-source gates

Block: circuits/kc_cp.sp (first cut, not landed).

What failed: with 200 fF on ibias and vbn (100 fF on vcp, vcn) the charge per pulse came out
below Icp x width: at tt, Q(+100 ps) - Q(0) = 9.66 fC and Q(0) - Q(-100 ps) = 9.78 fC, a gain of
0.0972 fC/ps where DC gives 100.2 / 100.4 uA (0.100 fC/ps), and an up/dn difference of 1.2 %
that DC did not show.

Cause: the source switches swing us / ns by some 0.1-0.2 V at each edge; through the Cgs of the
100-fin / 60-fin current sources that step couples onto the shared gate nodes (ibias, vbn), whose
only low impedance is 1/gm of a 10 uA diode (about 5 kOhm). The gate moved the wrong way for a
large part of a 100-300 ps pulse.

Fix: Cbp and Cbn raised to 1 pF, Ccp and Ccn to 0.5 pF (ideal, times cspread). Gain at tt (at that stage, lvt switches)
0.0997 fC/ps, static phase offset 0.65 ps (benches/pfdcp/pfdcp_gain.sp). Cost: area of about
3 pF of gate capacitance, and a bias start-up time of some tens of ns.
