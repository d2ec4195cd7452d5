* kc_ring: four-stage pseudo-differential CMOS ring VCO with split tuning and 4-bit bands that switch both
* MOS capacitance and footer current (the ring's current follows the band, and so the corner)
*
* Ports (order is the contract of docs/blocks.md):
*   vca, vcb  tuning inputs, two equal halves (gates of equal lvt nmos footers); the frequency follows
*             (vca+vcb)/2 to first order. Positive gain: higher vca/vcb, higher frequency.
*             Control window 0.28 to 0.42 V (the project's design constant, benches/osc/window.sh).
*   b0..b3    band code, full-swing logic on gates only (one inverter each, 1, 2, 4, 8 fins for b0..b3), b0
*             the LSB. Code 0 = lowest frequency, code 15 = highest: a set bit REMOVES its capacitors and
*             ADDS its footer segment.
*   op, on    last stage's outputs (p4, n4); drive kc_buf and kc_div. Their wire loads are the parent's.
*   vdd, vss  ring supply (vdd_ring line) and ground.
*
* Topology:
*   Stage k (k=1..4) is two main inverters, p(k-1)->pk and n(k-1)->nk, and a latch of two cross-coupled
*   weak inverters between pk and nk that holds the two halves in antiphase. Stage 1 takes its inputs
*   crossed from stage 4 (p1 = not on, n1 = not op): four inverting stages plus the swap make an odd
*   differential inversion, so the ring oscillates differentially at f = 1/(8 td).
*   All nmos sources of the stages (main and latch) go to a shared rail vsr; the pmos sources to vdd.
*   vsr reaches vss through footers: a base set, always on (Nfx rvt, gate at vdd; Nfa, Nfb lvt, gates vca
*   and vcb), and four band segments k = 0..3 of weight 2^k (Nfx<k> rvt at vdd and Nfa<k>, Nfb<k> lvt on
*   vca, vcb, all from vsr to a node f<k>, and a switch Nfs<k> from f<k> to vss, gate bs<k> = b<k>). The
*   pull-down is starved; the control acts through the footers' current; a set bit adds current.
*   Bands: on each of the 8 ring nodes, per bit k, a gate capacitor (nmos_lvt, gate on the node, drain and
*   source on the bit's plate y<k>, shared by the 8 nodes), the plate driven by an inverter on bb<k> = not
*   b<k>. Bit clear: plate at vss, the capacitors on (a node swings from vsr to vdd, across the device's
*   threshold); bit set: plate at vdd, the devices at Vgs <= 0, their overlap residue only. Every plate is
*   driven in both states, so no node floats (docs/failures/ring-mos-cap-floating-plate-ff.md) and a
*   plate's wire load never reaches a ring node. The 8 nodes' displacement currents into a shared plate
*   are spread over the cycle (p and n in antiphase, the stages an eighth of a period apart), so they
*   largely cancel (not measured on its own) and one driver a bit holds the plate: 8 drivers instead of
*   one a node and bit (64), for the same tuning table within 2.3% (band 15 at 0.35 V, ss: 5.511 against
*   5.644 GHz with a driver a node; the model's bandwidth at ss and ff within 0.33 MHz at every word;
*   trials m10 / m9 of the fit's table in an exploration bench outside the tree, not kept; recorded in commit 137e86f).
*   Why the band current: (1) a capacitor bank alone gives band steps that grow towards the top (the
*     step is Cu over what is left), a current step shrinks towards the top (Iu over the current on):
*     together they give steps of 5.7 to 10.8% a band over the whole code at every corner (oscillator
*     bench's table, 0.35 V), where the capacitor bank alone left 4.9 to 17.6% at ss (the previous ring,
*     the stored fit tests/cases/model/fit_ss.txt, 0.35 V); (2) the lock band sets the
*     current: the band search picks a high band at ss (more current) and a low one at ff, so the power
*     (and the noise) follow the corner: 0.90 mW at ss against 1.74 mW at ff at 4.1 GHz, where a fixed
*     footer's ring fell 2.5 times from ff to ss; (3) the segments are control-rich (20 lvt fins on each
*     input for 4 rvt fins at vdd, per unit), the base fixed-rich (56 rvt fins, 30 lvt on each input), so
*     the gain relative to the frequency rises with the code: at ss, where the lock bands are high, the
*     tuning grows, at ff (low bands) it shrinks, against the lvt control's steeper slope at -40 C
*     (docs/failures/ring-current-bands-dilute-kvco.md: copies of the base as segments left ss with 8%
*     of tuning over the window).
*   Why MOS capacitors: an ideal capacitor carries cspread (1.2 at ss, 0.8 at ff), which makes the slow
*     corner's bands heavier and the fast corner's lighter and widens the corner spread the bands must
*     cover by 1.5 times at the low bands (docs/failures/ring-band-range-ff.md); the kit's gate capacitance
*     moves the other way (nmos_lvt l=56n, 10 fins, gate at 0.6 V, source and drain at 0: 1.06 fF at ss,
*     1.38 at tt, 1.88 at ff; a sizing run, .ac at 1 GHz), so the bands need less range.
*
* Sizes and reasons:
*   Main inverters nmos rvt nfin=160 / pmos lvt nfin=160, l=56n: 6.7 times the previous ring's nmos (24)
*     to spend the ring's power budget on noise (the ring's phase noise falls as 1/P at a fixed frequency:
*     0.90 mW at ss at 4.1 GHz, where the previous ring drew 0.14 mW); lengths near 3x minimum for
*     flicker. The pmos is lvt: the pull-up is not starved, and with rvt at ss (hot, slow) it took a
*     growing share of the period at the top of the window, so the tuning flattened there (trial m8 against
*     m9: ss band 12's gain over 0.385-0.42 V 0.75 against 0.89 /V relative, the model's bandwidth at ss,
*     word 19.2, 3.85 against 5.71 MHz; the same exploration bench). Stage 4's pmos (on op and on) is rvt: with lvt
*     there the outputs rose much faster than they fell (only the pull-down is starved) and kc_buf's duty
*     at 4.8 GHz moved from the previous ring's 48.9 / 49.5 / 49.4% to 48.0 / 48.6 / 47.5% (tt / ss / ff);
*     with rvt it is 49.6 / 50.0 / 49.2% (bands 9 / 14 / 6), for 3% less frequency in a band (ring with the
*     oscillator bench's loads at the band and voltage of 4.8 GHz, nominal devices; a development script outside the tree, not kept, recorded in commit 936c5e7;
*     docs/failures/ring-output-edges-duty.md). The fin counts keep the
*     buffer's and divider's inputs (13 fins) and
*     the 0.15 fF wire loads on op/on small against a node's own load.
*   Latch inverters nmos rvt 50 / pmos lvt 60, l=56n: about a third of the main inverters, as before:
*     strong enough to keep the halves in antiphase, weak enough not to stall the ring.
*   Base footers Nfx rvt 56 fins (gate vdd), Nfa/Nfb lvt 30 fins each (gates vca/vcb), l=56n; segment k:
*     Nfx<k> rvt 4 x 2^k, Nfa<k>/Nfb<k> lvt 20 x 2^k each, l=56n (code 15: 116 fixed fins, 330 on each
*     input). lvt for the control: at 0.28-0.42 V an lvt gate is near threshold, where its current moves
*     least with the corner (2.2 / 2.6 / 3.2 uA a fin at 0.35 V, Vds 0.12 V, ss / tt / ff); the base's
*     share sets the bottom bands' gain and step: the worst overlap (bands 0/1, where the current step
*     is largest) is 9.91 to 10.43%. Long l for flicker in the control path. Nfa(k) and Nfb(k) are in
*     parallel, so the frequency depends on vca and vcb symmetrically.
*   Segment switches Nfs<k> rvt l=20n, 24 x 2^k fins: at full gate drive a few hundred Ohm against the
*     footers' kOhms (an estimate from the fin count, not measured), minimum length (no noise-critical current of their own: a degeneration in series).
*   Band capacitors nmos_lvt l=56n, 40 x 2^k fins a node (40, 80, 160, 320): sized so that ff band 0
*     reaches below 3.2 GHz at 0.28 V with margin and ss band 15 above 4.8 GHz at 0.42 V; lvt so that the
*     capacitor is on over most of the node's swing; l=56n like the stage devices it loads.
*   Plate drivers nmos rvt 24 x 2^k, pmos rvt 8 x 2^k, l=20n: they hold a plate against the residue of
*     the 8 nodes' displacement currents (which nearly cancel) and switch it within a band slot.
*   Band-bit inverters Nib<k> and Nis<k>: nfin = 2^k (1, 2, 4, 8), l=20n. They drive the plate drivers
*     and the segment switches; 1-fin inverters left the 7->8 and 15->0 band changes unsettled within
*     the model fit's 4-period slots, and the table non-monotonic (docs/failures/ring-band-bit-settling.md).
*     Nis<k> keeps the footer switches' gates off the band pins.
*   Every local net carries {cw}; op/on are ports and get theirs in the parent.
*
* Measured (schematic, ngspice, 2026-12-19):
*   Oscillator bench, full mode (benches/osc/run.sh CORNER full, build/osc/CORNER-full), over 0.28-0.42 V:
*     fmin (band 0, 0.28 V) 2.200 / 1.791 / 2.598 GHz, fmax (band 15, 0.42 V) 7.768 / 5.651 / 10.35 GHz,
*     worst overlap 10.43 / 9.99 / 9.91% (bands 0/1) at tt / ss / ff; ss with KC_WIRESCALE=2: 1.788, 5.633
*     GHz, 10.00%. Kvco at 0.35 V (both inputs): tt 3.24..11.90, ss 2.60..6.50, ff 3.77..17.16 GHz/V over the
*     bands; Kvco/f 1.95..2.15 /V (tt, bands 3..9), 1.28..1.81 (ss, 6..14), 1.61..2.24 (ff, 1..7) over the
*     bands that hold 3.2..4.8 GHz at 0.35 V (benches/osc/README.md gives every band).
*   Ring supply power at about 4.1 GHz (ring with the oscillator bench's loads, band fixed, the mean over 6
*     periods; the same development script): tt 1.17 mW (band 7, 0.336 V), ss 0.90 mW (band 10, 0.358 V), ff 1.74
*     mW (band 4, 0.361 V); at 4.8 GHz: 1.31 / 0.90 / 1.92 mW (bands 9 / 14 / 6). kc_buf's duty there:
*     49.4 / 50.0 / 49.1% at 4.1 GHz, 49.6 / 50.0 / 49.2% at 4.8 GHz (nominal devices).
*   Loop bench (benches/loop/run.sh CORNER, build/loop/CORNER, word 16.4, 33 cycles): ss and ff on this ring
*     locked in bands 10 / 4 (V0 0.358 / 0.362 V), ring_mw 0.901 / 1.745, power_mw 1.113 / 1.988, spe_mean
*     4.15 / 3.63 ps, 12.0 / 20.6 CPU minutes; tt ran on the ring before stage 4's pmos became rvt (band 6,
*     ring_mw 1.202, power_mw 1.427, spe_mean 3.73 ps, 14.0 CPU minutes), not on this one.
*   Phase noise at 1 MHz (1/f^2, the ring noise bench inside the model fit, build/model/CORNER/ring_noise):
*     -93.9 / -92.3 / -95.9 dBc/Hz, flicker corners 261 / 85 / 664 kHz; the model's ring jitter 0.68 / 0.87 /
*     0.62 ps (docs/noise.md, The ring's phase noise).
*   Gate capacitance on vca (and on vcb alike) at 0.35 V, the ring's DC operating point, .ac at 1 MHz
*     (a scratch deck outside the tree, not kept; recorded in commit 936c5e7): 20.7 (band 0) .. 31.1 fF (band 15) at tt, 15.5 .. 25.0 at ss, 25.4 .. 39.6 at ff
*     (the previous ring: 2.4 / 1.9 / 3.1 fF), at most 0.93% of a filter half's C2h (5.3 pF x cspread:
*     4.24 pF at ff).
*
* Transistor count: 32 (stages and latches) + 15 (footers) + 4 (segment switches) + 16 (bit inverters)
*   + 32 (band capacitors) + 8 (plate drivers) = 107 (the previous ring: 75).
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
