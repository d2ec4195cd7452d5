# kc_cp: large l=40n cascodes behind 2-fin steering inverters: +16.8 ps static phase offset

Block: circuits/kc_cp.sp (a trial during the redesign for the control window, 2026-12-19).

Seen: a trial pump with l=40n cascodes of 360 (pmos) and 120 (nmos) fins, sources at l=80n, matched
up and dn within 1.5 % in DC over 0.28-0.42 V at every corner, but the pump mismatch bench
(benches/pump/run.sh tt, a development run on the trial netlist, not kept) gave a nominal static phase offset of
+16.8 ps, a gain of 0.0925 fC/ps and a sigma of 6.8 ps over 20 seeds (the old pump: -0.6 ps, 6.2 ps).
Waveforms (a diagnostic deck outside the tree, not kept, 0 V sources in the cascode drains): the up current took
90 ps to reach 80 uA (the old pump: 20 ps to 100 uA); ud rose to 0.65 V, leaving Npsrc 40 mV.

Cause: the on-side cascode gate is held at vcp only through a 2-fin steering inverter (Nnga). The
cascode's gate charge (eight times the old one) coupled ud's rise at each pulse onto its gate, which
the inverter let move, so the cascode sat too far off and the source went into triode: less charge
for the same pulse (gain 0.0925 fC/ps against 0.0999 for the old pump) and more of it in the tail.

Fix: cascodes back at l=20n (180 / 120 fins, the saturation voltage is what the window needs) and
8 fins on the four steering devices that tie a cascode gate to its bias. Same bench: nominal
-1.4 ps, gain 0.099 fC/ps, sigma 1.4 ps at tt with the final PFD (a development run on the pump of 4a28941, not kept).
