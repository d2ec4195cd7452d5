# The loop's step at R3 was 16.8 ps at tt (14.1 at ss), not 20: charge from the logic's outputs at t = 0

**Seen:** `KC_CYCLES=40 KC_BAND=7 KC_FIT_JOBS=1 KC_RUNDIR=DIR bash benches/compare/run.sh tt` (schematic):
the phase less E Tvco at R0, R1, R2 was -1.21, -2.50, -3.05 ps and the step at R3 16.81 ps, though the
reference meets R0..R2 where the loop's open-loop twin puts them (R3 = R2 + (R2 - R1)). At ss (band 12):
-1.48, -3.52, -4.99 ps and 14.07 ps; at ff (band 4): -1.72, -0.58, +0.13 ps and 20.49 ps. The filter's mean
(phase_e's vc column) stood +0.24 mV above V0 at R0 at tt (+0.34 mV ss, +0.23 mV ff), and loop.txt shows lfa
+0.37 mV and lfb +0.22 mV above V0 within the first 70 ps of the run at tt (ss +0.6 and +0.2 mV), with za and
zb moving by 0.03 mV: a charge onto C2h at t = 0+, before any PFD edge.

**Measured:** the ring's phase from that control excursion alone, -Kvco/f(V0) times the integral of
((v(lfa) + v(lfb))/2 - V0) dt from 0 (the preset's Kvco and f(V0); an awk over loop.txt), is -1.29, -2.64,
-3.23 and -3.34 ps at R0..R3 at tt, -1.50, -3.41, -4.77, -5.68 ps at ss, and -1.55, -0.27, +0.45, +0.82 ps at
ff: within 0.1 to 0.3 ps of the measured phases, so the twin's extrapolation of R3 and the divider's delay
are not the cause (the R0..R2 pulses at ff and the reset cycles' own zero-phase charge are in the same
integral). A 0.3 ns run of the same loop deck (schematic, 1 ps step, scratch) shows why: at the operating
point every logic output is at 0 V (csel = cselb = 0, holdb = 0, band, trim and m at 0), and csel and holdb
rise to vdd between 14 and 39 ps, when the logic's first evaluation reaches its dac_bridges. The steering
gates of kc_cp and kc_dac and kc_lf's hold switches (holdb low: on at the operating point) swing by vdd
next to lfa and lfb and leave their charge there (docs/failures/loop-logic-inputs-late.md noted that the
operating point still sees the outputs at 0).

**Fix:** not made here (it changes the transistor runs, and the three loops were run once). In
benches/loop/deck.sh the operating point of the loop and of its twin should see the logic's outputs at their
reset levels (csel = 1, holdb = 1, the band, trim and m of the registers), not at 0 V; the step at R3 should
then be 20 ps but for the reset cycles' own zero-phase charge. Until then, model_agreement at tt and ss carries
this start error: 3.9 and 5.4 ps at cycle 0 (model against schematic), decaying over about 15 cycles.
