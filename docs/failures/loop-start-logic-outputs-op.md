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

**Fix (benches/loop/deck.sh, deck_preset and deck_loop):** the operating point cannot see the logic's outputs at
their levels (XSPICE gives d_cosim's outputs only from its first evaluation in the transient on, and an .ic on
the bridged nets is undone by the bridge at t = 0+), so the loop's filter starts below V0 by the charge those
first outputs give it. The loop's open-loop twin carries the same logic, pump, DAC and filter (only the ring is
held at V0), so its six filter nodes at 0.4 ns (after the register overrides, about 0.35 ns; 20 times shorter
than the filter's C2-C1 time constant) give each node's jump (tt: lfa +0.314, lfb +0.184, za and zb +0.032,
cala and calb +0.041 mV; ss: +0.586, +0.126, +0.024, +0.033 mV; ff: +0.445, +0.281, +0.050, +0.056 mV), and the
loop's .ic puts each node that much below V0. A bench's start condition from the same run, no figure of the fit
or of the loop used; the bench prints start_charge_max_mv.

Then (the loop bench by hand, `KC_RUNDIR=DIR bash benches/loop/run.sh CORNER`, schematic, the fit with the PFD
fix of docs/failures/fit-pfd-offset-edges.md): the phase at R0, R1, R2 is -0.09, +0.03, +0.24 ps at tt and
-0.11, -0.37, -0.62 ps at ss, and the step at R3 20.62 ps at tt and 19.15 ps at ss (the model's 20.70 and
19.51 ps); step_error_pct 4.0% at tt and 0.81% at ss. What is left of the 20 ps: the reset cycles' own
zero-phase charge (the pump's overlap with its up/down mismatch, three times) and the filter's relaxation
from the start's charge over the first 0.4 ns.

**Left at ff: the pump's first event after the operating point.** At ff (band 4) the same fix left the phase at
R0, R1, R2 at +0.06, +2.85, +4.36 ps and the step at R3 at 25.19 ps (the model's 20.96), step_error_pct 16.5%
(the same run). The first reset cycle R0 takes 0.95 mV off lfa, R1 and R2 0.05 and 0.04 mV (at tt 0.17, 0.19,
0.19 mV: the reset cycles' own zero-phase charge, which the model makes too). Cause: the pump's dn leg's
floating nodes start at the operating point's DC levels (kc_cp's nd at 0.361 V, the filter's level, and ns at
0.304 V) and stand at 0.158 and 0.007 V between pulses once the pump has run (the twin's state before R2, all
nodes written); at -40 C no leakage restores them between pulses, so only the first dn pulse after the
operating point pulls nd down, through the cascode, from lfa. Tried and not kept: the twin's pump nodes (nd, ns,
ud, us) before R2 as .ic of the loop's operating point; a 0.5 ns run of the twin so started put a steady
current into both halves (lfa and lfb +2.1 mV at 0.4 ns, rising 5.5 mV/ns), since those levels are not a state
of the pump with every logic output at 0 V, as the operating point has them. Open: a start in which the pump has
run before R0 (signoff/pending, model-agreement-aim).

**Measured again (docs/failures/loop-start-pump-nodes-op.md):** the loop's own waveforms at ff (its deck with
kc_cp's nodes saved) show the dn leg near its running state before R0 (nd 0.263 V against 0.252 V between later
pulses) and the up leg at 0 V (ud -0.07 V against 0.48 V, us 0.03 against 0.56 V): the first up pulse, which
has to charge ud before its cascode conducts, not the first dn pulse, took the 0.93 mV off lfa. The loop now
starts those nodes where the twin holds them between pulses, less the logic's first jump (the fix there).
