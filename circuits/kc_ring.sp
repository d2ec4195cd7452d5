* kc_ring: four-stage pseudo-differential CMOS ring VCO with split tuning and 4-bit bands that switch both
* MOS capacitance and footer current (the ring's current follows the band, and so the corner). Every
* transistor at l=20n, the kit's one gate length (ASAP7 design rule manual, section 3.4, GATE.W.1); a longer
* channel is a series stack of 20 nm gates, each its own instance.
*
* Ports (order is the contract of docs/blocks.md):
*   vca, vcb  tuning inputs, two equal halves (gates of equal lvt nmos footer stacks); the frequency follows
*             (vca+vcb)/2 to first order. Positive gain: higher vca/vcb, higher frequency.
*             Control window 0.28 to 0.42 V (the project's design constant, benches/osc/window.sh).
*   b0..b3    band code, full-swing logic on gates only (one inverter each, 2, 4, 8, 16 fins for b0..b3), b0
*             the LSB. Code 0 = lowest frequency, code 15 = highest: a set bit REMOVES its capacitors and
*             ADDS its footer segment.
*   op, on    last stage's outputs (p4, n4); drive kc_buf and kc_div. Their wire loads are the parent's.
*   vdd, vss  ring supply (vdd_ring line) and ground.
*
* Topology:
*   Stage k (k=1..4) is two main inverters, p(k-1)->pk and n(k-1)->nk, and a latch of two cross-coupled
*   weak inverters between pk and nk that holds the two halves in antiphase. Stage 1 takes its inputs
*   crossed from stage 4 (p1 = not on, n1 = not op): four inverting stages plus the swap make an odd
*   differential inversion, so the ring oscillates differentially at f = 1/(8 td). Every stage and latch
*   device is a single 20 nm gate (no stacks on the ring nodes; the reason under Sizes).
*   All nmos sources of the stages (main and latch) go to a shared rail vsr; the pmos sources to vdd.
*   vsr reaches vss through footers, each a 2-high series stack of 20 nm gates (top device <name>a from vsr
*   to the stack's node vsr_<name>, bottom device <name>b on to vss or f<k>; both gates on the same net): a
*   base set, always on (Nfx rvt, gate at vdd; Nfa, Nfb lvt, gates vca and vcb), and four band segments
*   k = 0..3 of weight 2^k (Nfx<k> rvt at vdd and Nfa<k>, Nfb<k> lvt on vca, vcb, all from vsr to a node
*   f<k>, and a switch Nfs<k> from f<k> to vss, gate bs<k> = b<k>). The pull-down is starved; the control
*   acts through the footers' current; a set bit adds current.
*   Bands: on each of the 8 ring nodes, per bit k, a gate capacitor (nmos_lvt, gate on the node, drain and
*   source on the bit's plate y<k>, shared by the 8 nodes), the plate driven by an inverter on bb<k> = not
*   b<k>. Bit clear: plate at vss, the capacitors on (a node swings from vsr to vdd, across the device's
*   threshold); bit set: plate at vdd, the devices at Vgs <= 0, their overlap residue only. Every plate is
*   driven in both states, so no node floats (docs/failures/ring-mos-cap-floating-plate-ff.md) and a
*   plate's wire load never reaches a ring node. The 8 nodes' displacement currents into a shared plate
*   are spread over the cycle (p and n in antiphase, the stages an eighth of a period apart), so they
*   largely cancel (not measured on its own) and one driver a bit holds the plate.
*   Why the band current: a capacitor bank alone gives band steps that grow towards the top (the step is
*     Cu over what is left), a current step shrinks towards the top (Iu over the current on): together
*     they give steps of 6.5 to 9.8% a band over the whole code at every corner (the oscillator bench's
*     full runs, 0.35 V, below); and the lock band sets the current: the band search picks a high band at
*     ss (more current) and a low one at ff, so the power (and the noise) follow the corner. The segments
*     are control-rich (15 lvt fins on each input for 4 rvt fins at vdd, per unit), the base fixed-rich
*     (66 rvt fins, 30 lvt on each input), so the gain relative to the frequency rises with the code over
*     the low bands, where ff locks, and stays near its top over the high bands, where ss locks
*     (docs/failures/ring-current-bands-dilute-kvco.md: copies of the base as segments left ss without
*     tuning); the base's control share sets the bottom bands' tuning and with it the worst overlap (bands
*     0/1): docs/failures/ring-20n-redraw.md.
*   Why MOS capacitors: an ideal capacitor carries cspread (1.2 at ss, 0.8 at ff), which makes the slow
*     corner's bands heavier and the fast corner's lighter and widens the corner spread the bands must
*     cover (docs/failures/ring-band-range-ff.md); the kit's gate capacitance moves the other way (nmos_lvt
*     l=20n, gate at 0.6 V, source and drain at 0: 53.8 / 64.8 / 81.5 aF a fin at ss / tt / ff, .ac at
*     1 GHz), so the bands need less range.
*
* Sizes and reasons (device figures: .op / .ac of single devices at each corner's header, a scratch deck
* run here on 2026-12-22, not kept):
*   Main inverters nmos rvt nfin=94 / pmos lvt nfin=85, single 20 nm gates: a 20 nm gate drives 1.4 to 1.8
*     times the current of the 56 nm one of the ring before (nmos rvt 1.50 / 1.59 / 1.41, pmos lvt 1.71 /
*     1.84 / 1.53 at tt / ss / ff, |Vgs| = vdd, |Vds| = 0.35 V) for about 0.6 times its input capacitance
*     (77 against 125 aF a fin pair at tt): fewer fins (94 / 85 against 160 / 160) keep the stage's drive
*     against the starved pull-down and leave the band capacitors most of a node's load. The ring's power,
*     and with it the 1/f^2 phase noise (which falls as 1/P at a fixed frequency), is the footers' current,
*     not the stage sizes. No stacks on the ring nodes: a 2-high stage would double the 32 stage devices
*     and add 16 internal nodes switching at up to 10 GHz, the whole-loop transient's cost (CI's critical
*     path), for the flicker of the stage devices, which the noise bench puts at a minor share of the 1/f^3
*     corner (docs/noise.md, The ring's phase noise: the footers give most of it); the ring's jitter holds
*     the 16 ps row by a factor of ten with these devices (the model's figures there). The pmos is lvt:
*     the pull-up is not starved, and an rvt pull-up at ss (hot, slow) flattened the tuning at the top of
*     the window (docs/failures/ring-output-edges-duty.md for stage 4). Stage 4's pmos (on op and on) is
*     rvt, 85 fins: only the pull-down is starved, so with lvt there the outputs rose much faster than
*     they fell and kc_buf's duty at 4.8 GHz moved off 50% (docs/failures/ring-output-edges-duty.md);
*     the duty figures below are this ring's.
*   Latch inverters nmos rvt 31 / pmos lvt 31, single 20 nm gates: about a third of the main inverters:
*     strong enough to keep the halves in antiphase, weak enough not to stall the ring.
*   Footers, every one a 2-high stack of 20 nm gates (each device its own instance and mismatch draw, the
*     stack node vsr_<name> with its wire load): base Nfx rvt 66 fins (gate vdd), Nfa/Nfb lvt 30 fins
*     each (gates vca/vcb); segment k: Nfx<k> rvt 4 x 2^k, Nfa<k>/Nfb<k> lvt 15 x 2^k each (code 15: 126
*     fixed fins, 255 on each input). The stack is for the tuning path's flicker and output resistance
*     (the footers are not RF nodes, so their stack nodes cost the transient little): a 2-high lvt stack
*     at 0.35 V, Vds 0.12 V carries 2.54 / 2.21 / 3.05 uA a fin (tt / ss / ff), the 56 nm device of the
*     ring before 2.55 / 2.19 / 3.17, a single 20 nm gate 4.95 / 4.27 / 6.00; the rvt stack at vdd 9.35 /
*     6.31 / 13.09 uA a fin. lvt for the control: at 0.28-0.42 V an lvt gate is near threshold, where its
*     current moves least with the corner. Nfa(k) and Nfb(k) are in parallel, so the frequency depends on
*     vca and vcb symmetrically.
*   Segment switches Nfs<k> rvt 24 x 2^k fins, single 20 nm gates: at full gate drive in triode, in
*     series with their footers (no noise-critical current of their own).
*   Band capacitors nmos_lvt 124 x 2^k fins a node (124, 248, 496, 992), single 20 nm gates: no long
*     channel is needed for a capacitor; a 20 nm gate switches 42 aF a fin on top of a 22.6 aF residue
*     (tt; 138 and 22.6 at 56 nm), so the bank has about 2.6 times the fins of the 56 nm one. Sized so that
*     ff band 0 at 0.28 V is well below 3.2 GHz and ss band 15 at 0.42 V well above 4.8 GHz; the bank's
*     residue is most of a node's load at band 15, so 10 fF more on each node (the planted fault
*     tests/faults/layout_ring_band_array_routes.patch) moves ss band 15 at 0.42 V from 5.635 to 4.633 GHz.
*     lvt so that the capacitor is on over most of the node's swing.
*   Plate drivers nmos rvt 48 x 2^k, pmos rvt 16 x 2^k: they hold a plate against the residue of the 8
*     nodes' displacement currents (which nearly cancel) and switch it within a band slot; twice the fins
*     of the 56 nm ring's drivers for a bank of 2.6 times the fins.
*   Band-bit inverters Nib<k> nfin = 2 x 2^k (2, 4, 8, 16; they drive the plate drivers) and Nis<k> nfin =
*     2^k (they drive the segment switches); 1-fin inverters left band changes unsettled within the model
*     fit's slots (docs/failures/ring-band-bit-settling.md). Nis<k> keeps the footer switches' gates off the
*     band pins.
*   Every local net carries {cw} (the footer stacks' nodes vsr_* too); op/on are ports and get theirs in
*     the parent.
*
* Measured (schematic, ngspice, 2026-12-22, on the device lines of commit dfb0408, which are this file's):
*   Oscillator bench, full mode (benches/osc/run.sh CORNER full in a scratch folder, benches/osc/README.md
*     gives the run), over 0.28-0.42 V: fmin (band 0, 0.28 V) 2.037 / 1.696 / 2.360 GHz, fmax (band 15,
*     0.42 V) 7.607 / 5.635 / 10.22 GHz, worst overlap 9.10 / 8.80 / 8.33% (bands 0/1) at tt / ss / ff
*     (rows: at most 3.2 GHz, at least 4.8 GHz, at least 5%). Kvco at 0.35 V (both inputs): tt 2.70..12.44,
*     ss 2.22..6.93, ff 3.02..18.43 GHz/V over the bands; Kvco/f 1.89..2.08 /V (tt, bands 4..10), 1.38..1.74
*     (ss, 7..14), 1.63..2.20 (ff, 2..8) over the bands nearest 3.2..4.8 GHz at 0.35 V. The sign-off runs
*     (signoff sim signoff/kiloclock.toml osc --corner C, default mode) give the same three rows to every
*     digit printed.
*   Duty bench (signoff sim signoff/kiloclock.toml duty --corner C; 4.8 GHz, 20 seeds, kc_buf into 50 fF):
*     mean -/+ 3 sigma 49.57 / 50.76% (tt, band 10), 49.33 / 50.68% (ss, band 14), 49.76 / 50.96% (ff,
*     band 8); into 100 fF 49.58 / 50.76, 49.21 / 50.55, 49.73 / 50.94% (rows: 46 to 54%).
*   Model bench (signoff sim signoff/kiloclock.toml model --corner C, its own fit of this ring): the loop's
*     bandwidth at words 12.8 / 16.4 / 19.2: tt 5.45 / 5.90 / 5.75 MHz (bands 5 / 8 / 10), ss 5.94 / 5.08
*     / 5.34 MHz (8 / 11 / 14), ff 4.36 / 5.15 / 5.43 MHz (2 / 5 / 7): within +-25% of 5 MHz; jitter
*     (10 kHz to 125 MHz) 1.39 / 1.51 / 1.26 ps, the ring's part 0.73 / 0.99 / 0.63 ps (tt / ss / ff).
*   Phase noise (the ring noise bench inside the model's fit, build/model/CORNER/ring_noise, the band nearest
*     4.1 GHz at 0.35 V: 8 / 11 / 6): 1/f^2 part at 1 MHz -93.7 / -91.7 / -95.5 dBc/Hz at 4.15 / 4.10 /
*     4.22 GHz for 1.21 / 0.90 / 1.68 mW of ring power (FoM 165.2 / 164.4 / 165.8 dB), flicker corners
*     432 / 216 / 818 kHz (docs/noise.md, The ring's phase noise). make ring-noise-check at tt (band 8):
*     the walk of injected white noise within 0.5 dB of the ISF's prediction for the same records in all six
*     cases (docs/noise.md, The ISF route against injected noise).
*   Loop bench at ff (signoff sim signoff/kiloclock.toml loop --corner ff, word 16.4, 40 cycles from R3, its
*     own fit): locked in band 5 at V0 0.375 V, ring_mw 1.718 (the stretch budget 2.0 mW), spe 3.21 ps,
*     model_agreement 17.83%; the transient 72,839 steps, the bench 1473 CPU-s with its fit (the other blocks
*     still at their lengths before the redraw). In CI's run of ca242a2 (every block at 20 nm, 2026-12-22): band
*     5, V0 0.375 V, ring_mw 1.718, model_agreement 9.43%, 72,800 steps, the bench 1723 CPU-s.
*
* Transistor count: 32 (stages and latches, single gates) + 30 (15 footers, each a 2-high stack) + 4
*   (segment switches) + 16 (bit inverters) + 32 (band capacitors) + 8 (plate drivers) = 122 (the 56 nm
*   ring before: 107, of which 79 at l=56n).
*
.param cw={0.15f*wirescale*cspread}
.subckt kc_ring vca vcb b0 b1 b2 b3 op on vdd vss
.param aj=1.19e-15
* stage 1 (inputs crossed from stage 4)
Nm1pn p1 on vsr vss nmos_rvt l=20n nfin=94 asej={94*aj} adej={94*aj}
Nm1pp p1 on vdd vdd pmos_lvt l=20n nfin=85 asej={85*aj} adej={85*aj}
Nm1nn n1 op vsr vss nmos_rvt l=20n nfin=94 asej={94*aj} adej={94*aj}
Nm1np n1 op vdd vdd pmos_lvt l=20n nfin=85 asej={85*aj} adej={85*aj}
* stage 2
Nm2pn p2 p1 vsr vss nmos_rvt l=20n nfin=94 asej={94*aj} adej={94*aj}
Nm2pp p2 p1 vdd vdd pmos_lvt l=20n nfin=85 asej={85*aj} adej={85*aj}
Nm2nn n2 n1 vsr vss nmos_rvt l=20n nfin=94 asej={94*aj} adej={94*aj}
Nm2np n2 n1 vdd vdd pmos_lvt l=20n nfin=85 asej={85*aj} adej={85*aj}
* stage 3
Nm3pn p3 p2 vsr vss nmos_rvt l=20n nfin=94 asej={94*aj} adej={94*aj}
Nm3pp p3 p2 vdd vdd pmos_lvt l=20n nfin=85 asej={85*aj} adej={85*aj}
Nm3nn n3 n2 vsr vss nmos_rvt l=20n nfin=94 asej={94*aj} adej={94*aj}
Nm3np n3 n2 vdd vdd pmos_lvt l=20n nfin=85 asej={85*aj} adej={85*aj}
* stage 4 (pmos rvt: the outputs' edges)
Nm4pn op p3 vsr vss nmos_rvt l=20n nfin=94 asej={94*aj} adej={94*aj}
Nm4pp op p3 vdd vdd pmos_rvt l=20n nfin=85 asej={85*aj} adej={85*aj}
Nm4nn on n3 vsr vss nmos_rvt l=20n nfin=94 asej={94*aj} adej={94*aj}
Nm4np on n3 vdd vdd pmos_rvt l=20n nfin=85 asej={85*aj} adej={85*aj}
* latches (weak cross-coupled inverters between the two outputs of each stage)
Nl1an n1 p1 vsr vss nmos_rvt l=20n nfin=31 asej={31*aj} adej={31*aj}
Nl1ap n1 p1 vdd vdd pmos_lvt l=20n nfin=31 asej={31*aj} adej={31*aj}
Nl1bn p1 n1 vsr vss nmos_rvt l=20n nfin=31 asej={31*aj} adej={31*aj}
Nl1bp p1 n1 vdd vdd pmos_lvt l=20n nfin=31 asej={31*aj} adej={31*aj}
Nl2an n2 p2 vsr vss nmos_rvt l=20n nfin=31 asej={31*aj} adej={31*aj}
Nl2ap n2 p2 vdd vdd pmos_lvt l=20n nfin=31 asej={31*aj} adej={31*aj}
Nl2bn p2 n2 vsr vss nmos_rvt l=20n nfin=31 asej={31*aj} adej={31*aj}
Nl2bp p2 n2 vdd vdd pmos_lvt l=20n nfin=31 asej={31*aj} adej={31*aj}
Nl3an n3 p3 vsr vss nmos_rvt l=20n nfin=31 asej={31*aj} adej={31*aj}
Nl3ap n3 p3 vdd vdd pmos_lvt l=20n nfin=31 asej={31*aj} adej={31*aj}
Nl3bn p3 n3 vsr vss nmos_rvt l=20n nfin=31 asej={31*aj} adej={31*aj}
Nl3bp p3 n3 vdd vdd pmos_lvt l=20n nfin=31 asej={31*aj} adej={31*aj}
Nl4an on op vsr vss nmos_rvt l=20n nfin=31 asej={31*aj} adej={31*aj}
Nl4ap on op vdd vdd pmos_lvt l=20n nfin=31 asej={31*aj} adej={31*aj}
Nl4bn op on vsr vss nmos_rvt l=20n nfin=31 asej={31*aj} adej={31*aj}
Nl4bp op on vdd vdd pmos_lvt l=20n nfin=31 asej={31*aj} adej={31*aj}
* base footers of the shared nmos source rail vsr (always on), 2-high (fixed) and 2-high (control) stacks
Nfxa vsr vdd vsr_fx vss nmos_rvt l=20n nfin=66 asej={66*aj} adej={66*aj}
Nfxb vsr_fx vdd vss vss nmos_rvt l=20n nfin=66 asej={66*aj} adej={66*aj}
Nfaa vsr vca vsr_fa vss nmos_lvt l=20n nfin=30 asej={30*aj} adej={30*aj}
Nfab vsr_fa vca vss vss nmos_lvt l=20n nfin=30 asej={30*aj} adej={30*aj}
Nfba vsr vcb vsr_fb vss nmos_lvt l=20n nfin=30 asej={30*aj} adej={30*aj}
Nfbb vsr_fb vcb vss vss nmos_lvt l=20n nfin=30 asej={30*aj} adej={30*aj}
* band footer segments k = 0..3 (weight 2^k): vsr -- fixed and control stacks -- f<k> -- switch (gate bs<k> = b<k>) -- vss
Nfx0a vsr vdd vsr_fx0 vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nfx0b vsr_fx0 vdd f0 vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nfa0a vsr vca vsr_fa0 vss nmos_lvt l=20n nfin=15 asej={15*aj} adej={15*aj}
Nfa0b vsr_fa0 vca f0 vss nmos_lvt l=20n nfin=15 asej={15*aj} adej={15*aj}
Nfb0a vsr vcb vsr_fb0 vss nmos_lvt l=20n nfin=15 asej={15*aj} adej={15*aj}
Nfb0b vsr_fb0 vcb f0 vss nmos_lvt l=20n nfin=15 asej={15*aj} adej={15*aj}
Nfs0 f0 bs0 vss vss nmos_rvt l=20n nfin=24 asej={24*aj} adej={24*aj}
Nfx1a vsr vdd vsr_fx1 vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nfx1b vsr_fx1 vdd f1 vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nfa1a vsr vca vsr_fa1 vss nmos_lvt l=20n nfin=30 asej={30*aj} adej={30*aj}
Nfa1b vsr_fa1 vca f1 vss nmos_lvt l=20n nfin=30 asej={30*aj} adej={30*aj}
Nfb1a vsr vcb vsr_fb1 vss nmos_lvt l=20n nfin=30 asej={30*aj} adej={30*aj}
Nfb1b vsr_fb1 vcb f1 vss nmos_lvt l=20n nfin=30 asej={30*aj} adej={30*aj}
Nfs1 f1 bs1 vss vss nmos_rvt l=20n nfin=48 asej={48*aj} adej={48*aj}
Nfx2a vsr vdd vsr_fx2 vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nfx2b vsr_fx2 vdd f2 vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nfa2a vsr vca vsr_fa2 vss nmos_lvt l=20n nfin=60 asej={60*aj} adej={60*aj}
Nfa2b vsr_fa2 vca f2 vss nmos_lvt l=20n nfin=60 asej={60*aj} adej={60*aj}
Nfb2a vsr vcb vsr_fb2 vss nmos_lvt l=20n nfin=60 asej={60*aj} adej={60*aj}
Nfb2b vsr_fb2 vcb f2 vss nmos_lvt l=20n nfin=60 asej={60*aj} adej={60*aj}
Nfs2 f2 bs2 vss vss nmos_rvt l=20n nfin=96 asej={96*aj} adej={96*aj}
Nfx3a vsr vdd vsr_fx3 vss nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nfx3b vsr_fx3 vdd f3 vss nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nfa3a vsr vca vsr_fa3 vss nmos_lvt l=20n nfin=120 asej={120*aj} adej={120*aj}
Nfa3b vsr_fa3 vca f3 vss nmos_lvt l=20n nfin=120 asej={120*aj} adej={120*aj}
Nfb3a vsr vcb vsr_fb3 vss nmos_lvt l=20n nfin=120 asej={120*aj} adej={120*aj}
Nfb3b vsr_fb3 vcb f3 vss nmos_lvt l=20n nfin=120 asej={120*aj} adej={120*aj}
Nfs3 f3 bs3 vss vss nmos_rvt l=20n nfin=192 asej={192*aj} adej={192*aj}
* band-bit inverters: bb<k> = not b<k> (the plate drivers), bs<k> = not bb<k> (the footer switches)
Nib0n bb0 b0 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nib0p bb0 b0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nis0n bs0 bb0 vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nis0p bs0 bb0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nib1n bb1 b1 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nib1p bb1 b1 vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nis1n bs1 bb1 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nis1p bs1 bb1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nib2n bb2 b2 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nib2p bb2 b2 vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nis2n bs2 bb2 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nis2p bs2 bb2 vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nib3n bb3 b3 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nib3p bb3 b3 vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nis3n bs3 bb3 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nis3p bs3 bb3 vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
* band capacitors: per ring node and bit k, an nmos_lvt gate capacitor, gate on the node, drain and source on
* the bit's plate y<k>
Ncp10 y0 p1 y0 vss nmos_lvt l=20n nfin=124 asej={124*aj} adej={124*aj}
Ncp11 y1 p1 y1 vss nmos_lvt l=20n nfin=248 asej={248*aj} adej={248*aj}
Ncp12 y2 p1 y2 vss nmos_lvt l=20n nfin=496 asej={496*aj} adej={496*aj}
Ncp13 y3 p1 y3 vss nmos_lvt l=20n nfin=992 asej={992*aj} adej={992*aj}
Ncn10 y0 n1 y0 vss nmos_lvt l=20n nfin=124 asej={124*aj} adej={124*aj}
Ncn11 y1 n1 y1 vss nmos_lvt l=20n nfin=248 asej={248*aj} adej={248*aj}
Ncn12 y2 n1 y2 vss nmos_lvt l=20n nfin=496 asej={496*aj} adej={496*aj}
Ncn13 y3 n1 y3 vss nmos_lvt l=20n nfin=992 asej={992*aj} adej={992*aj}
Ncp20 y0 p2 y0 vss nmos_lvt l=20n nfin=124 asej={124*aj} adej={124*aj}
Ncp21 y1 p2 y1 vss nmos_lvt l=20n nfin=248 asej={248*aj} adej={248*aj}
Ncp22 y2 p2 y2 vss nmos_lvt l=20n nfin=496 asej={496*aj} adej={496*aj}
Ncp23 y3 p2 y3 vss nmos_lvt l=20n nfin=992 asej={992*aj} adej={992*aj}
Ncn20 y0 n2 y0 vss nmos_lvt l=20n nfin=124 asej={124*aj} adej={124*aj}
Ncn21 y1 n2 y1 vss nmos_lvt l=20n nfin=248 asej={248*aj} adej={248*aj}
Ncn22 y2 n2 y2 vss nmos_lvt l=20n nfin=496 asej={496*aj} adej={496*aj}
Ncn23 y3 n2 y3 vss nmos_lvt l=20n nfin=992 asej={992*aj} adej={992*aj}
Ncp30 y0 p3 y0 vss nmos_lvt l=20n nfin=124 asej={124*aj} adej={124*aj}
Ncp31 y1 p3 y1 vss nmos_lvt l=20n nfin=248 asej={248*aj} adej={248*aj}
Ncp32 y2 p3 y2 vss nmos_lvt l=20n nfin=496 asej={496*aj} adej={496*aj}
Ncp33 y3 p3 y3 vss nmos_lvt l=20n nfin=992 asej={992*aj} adej={992*aj}
Ncn30 y0 n3 y0 vss nmos_lvt l=20n nfin=124 asej={124*aj} adej={124*aj}
Ncn31 y1 n3 y1 vss nmos_lvt l=20n nfin=248 asej={248*aj} adej={248*aj}
Ncn32 y2 n3 y2 vss nmos_lvt l=20n nfin=496 asej={496*aj} adej={496*aj}
Ncn33 y3 n3 y3 vss nmos_lvt l=20n nfin=992 asej={992*aj} adej={992*aj}
Ncop0 y0 op y0 vss nmos_lvt l=20n nfin=124 asej={124*aj} adej={124*aj}
Ncop1 y1 op y1 vss nmos_lvt l=20n nfin=248 asej={248*aj} adej={248*aj}
Ncop2 y2 op y2 vss nmos_lvt l=20n nfin=496 asej={496*aj} adej={496*aj}
Ncop3 y3 op y3 vss nmos_lvt l=20n nfin=992 asej={992*aj} adej={992*aj}
Ncon0 y0 on y0 vss nmos_lvt l=20n nfin=124 asej={124*aj} adej={124*aj}
Ncon1 y1 on y1 vss nmos_lvt l=20n nfin=248 asej={248*aj} adej={248*aj}
Ncon2 y2 on y2 vss nmos_lvt l=20n nfin=496 asej={496*aj} adej={496*aj}
Ncon3 y3 on y3 vss nmos_lvt l=20n nfin=992 asej={992*aj} adej={992*aj}
* plate drivers (inverters on bb<k>): bit clear, plate at vss (capacitors on); bit set, plate at vdd (off)
Nyn0 y0 bb0 vss vss nmos_rvt l=20n nfin=48 asej={48*aj} adej={48*aj}
Nyp0 y0 bb0 vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nyn1 y1 bb1 vss vss nmos_rvt l=20n nfin=96 asej={96*aj} adej={96*aj}
Nyp1 y1 bb1 vdd vdd pmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nyn2 y2 bb2 vss vss nmos_rvt l=20n nfin=192 asej={192*aj} adej={192*aj}
Nyp2 y2 bb2 vdd vdd pmos_rvt l=20n nfin=64 asej={64*aj} adej={64*aj}
Nyn3 y3 bb3 vss vss nmos_rvt l=20n nfin=384 asej={384*aj} adej={384*aj}
Nyp3 y3 bb3 vdd vdd pmos_rvt l=20n nfin=128 asej={128*aj} adej={128*aj}
* wire loads of every local net
Cw_p1 p1 vss {cw}
Cw_n1 n1 vss {cw}
Cw_p2 p2 vss {cw}
Cw_n2 n2 vss {cw}
Cw_p3 p3 vss {cw}
Cw_n3 n3 vss {cw}
Cw_vsr vsr vss {cw}
Cw_bb0 bb0 vss {cw}
Cw_bb1 bb1 vss {cw}
Cw_bb2 bb2 vss {cw}
Cw_bb3 bb3 vss {cw}
Cw_f0 f0 vss {cw}
Cw_f1 f1 vss {cw}
Cw_f2 f2 vss {cw}
Cw_f3 f3 vss {cw}
Cw_bs0 bs0 vss {cw}
Cw_bs1 bs1 vss {cw}
Cw_bs2 bs2 vss {cw}
Cw_bs3 bs3 vss {cw}
Cw_y0 y0 vss {cw}
Cw_y1 y1 vss {cw}
Cw_y2 y2 vss {cw}
Cw_y3 y3 vss {cw}
Cw_vsr_fx vsr_fx vss {cw}
Cw_vsr_fa vsr_fa vss {cw}
Cw_vsr_fb vsr_fb vss {cw}
Cw_vsr_fx0 vsr_fx0 vss {cw}
Cw_vsr_fa0 vsr_fa0 vss {cw}
Cw_vsr_fb0 vsr_fb0 vss {cw}
Cw_vsr_fx1 vsr_fx1 vss {cw}
Cw_vsr_fa1 vsr_fa1 vss {cw}
Cw_vsr_fb1 vsr_fb1 vss {cw}
Cw_vsr_fx2 vsr_fx2 vss {cw}
Cw_vsr_fa2 vsr_fa2 vss {cw}
Cw_vsr_fb2 vsr_fb2 vss {cw}
Cw_vsr_fx3 vsr_fx3 vss {cw}
Cw_vsr_fa3 vsr_fa3 vss {cw}
Cw_vsr_fb3 vsr_fb3 vss {cw}
.ends kc_ring
