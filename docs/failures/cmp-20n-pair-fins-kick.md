# kc_cmp at l = 20n: the same gate area as many short fins kicked the taps four times harder

Seen (issue 26, development decks in build/dev of the worktree cmp26, 2026-12-22, not kept): kc_cmp's long
devices redrawn at l = 20n with the same fins x length (the input pair 192 fins at 96n -> 960 fins at 20n, the
mirror 16 / 64 fins at 60n -> 48 / 192, the latch inputs 64 at 60n -> 192, its cross-coupled pairs 16 at 40n
-> 32), so that every device kept its mismatch sigma by the project's convention.
- The bias pin: with the mirror still lvt, ib sat at 0.49 / 0.52 / 0.49 V (tt / ss / ff; operating point, 10 uA
  into ib), above the 0.25 .. 0.45 V that kc_bias's sink is drawn for; a 20 nm lvt gate has a lower threshold.
- The pair kept slvt: at ss with the inputs at 0.28 V its tail sat 9 mV above the inputs and the pair's
  source-drain voltage was 76 mV: the preamp's gain fell to 3.2 (4.5 at 0.35 V).
- With both repaired (mirror rvt 16 / 64 fins, pair lvt 960 fins) the comparator bench at tt (benches/cmp/run.sh,
  0.35 V) gave tap_kick_cm_mv 5.55 against 1.33 for the long-device netlist, kickback_mv 153 against 83, and on
  the real taps the common mode swung 3.2 mV peak to peak every period (40 to 44 ns of the tap deck) against
  0.72 mV.

Cause: a FinFET's overlap and fringe capacitances scale with the fins, not with the gate's length: the
960-fin pair at 20 nm had 27.7 fF at inp (ac, 1 GHz, tt) against 10.4 fF for 192 fins at 96 nm, most of it
gate-drain and gate-source overlap. Every decision kicks the preamp's outputs oa / ob by about 0.1 V (the
latch inputs' gate charge); through the 20 nm pair's low output resistance the tail node followed (11 mV peak
to peak; 1.5 mV for the long devices with 18 fF on oa / ob), and both reached the taps through the larger overlap capacitance. Moving devices one
at a time showed it: the old 96n pair alone in the new netlist gave 1.42 mV, the old latch alone 5.12 mV, the
old mirror alone 5.60 mV; 18 fF on oa / ob (against 6) only 5.20 mV.

Fix: a common-gate cascode between the pair and the loads (Nmka / Nmkb, pmos_rvt 32 fins, gates at vss: their
sources ca / cb sit at one |Vgs| above ground, about 0.27 V, and hold the pair's drains still), and the pair at
480 fins (half the fins: 12.6 fF at inp; its sigma 0.68 mV a device against 0.49). Peak-to-peak kick on the taps
0.25 mV at tt (the long-device netlist 0.72 mV); two more devices (49 -> 51). The trim legs were scaled to
800 k .. 50 kOhm (from 945 k .. 59.0625 k) so that the trim's step stays what the calibration was designed
for (the cascode raised the preamp's gain, which shrinks the step referred to the input). The figures of the
netlist as committed are in kc_cmp's header.
