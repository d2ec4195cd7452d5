* kc_ring: four-stage pseudo-differential CMOS ring VCO with split tuning and 4-bit switched-capacitor bands
*
* Ports (order is the contract of docs/blocks.md):
*   vca, vcb  tuning inputs, two equal halves (gates of two equal nmos footers); the frequency follows
*             (vca+vcb)/2 to first order. Positive gain: higher vca/vcb, higher frequency.
*             Useful range 0.20 to 0.50 V (compliance of the cascoded pump at 0.665-0.735 V).
*   b0..b3    band code, full-swing logic on gates only, b0 the LSB. Code 0 = lowest frequency (all
*             capacitance on), code 15 = highest: a set bit REMOVES its capacitor (inverted inside).
*   op, on    last stage's outputs (p4, n4); drive kc_buf and kc_div. Their wire loads are the parent's.
*   vdd, vss  ring supply (vdd_ring line) and ground.
*
* Topology:
*   Stage k (k=1..4) is two main inverters, p(k-1)->pk and n(k-1)->nk, and a latch of two cross-coupled
*   weak inverters between pk and nk that holds the two halves in antiphase. Stage 1 takes its inputs
*   crossed from stage 4 (p1 = not on, n1 = not op): four inverting stages plus the swap make an odd
*   differential inversion, so the ring oscillates differentially at f = 1/(8 td).
*   All nmos sources of the stages (main and latch) go to a shared rail vsr. vsr reaches vss through
*   Nfx (rvt, gate at vdd, always on) plus two equal footers Nfa (gate vca) and Nfb (gate vcb): light
*   starving of the pull-down (its low level is vsr, ~0.1 V). The control trims about +/-17% around the
*   band centre; the bands set the range.
*   Bands: on each of the 8 ring nodes, per bit k, an ideal capacitor 2^k*Cu from the node to a foot
*   node y, and an nmos switch from y to vss (switch at the ground side, so it sees the full vdd as Vgs
*   when on). Its gate is bbk = not bk from a small inverter: bk = 0 connects the capacitor.
*
* Sizes and reasons:
*   Main inverters nmos nfin=24 / pmos nfin=32, l=56n: lengths near 3x minimum for flicker noise (the
*     ring's noise is flicker-dominated) and to set the unbanded node delay so that band 15 tops out
*     near 7.7 GHz at tt (5.4 GHz at ss, the corner that needs it); pmos 4/3 of the nmos to match the
*     kit's weaker pmos (21 vs 28 uA a fin at l=40n). The large fin count keeps the 0.15 fF wire loads
*     and the buffer/divider inputs on op/on (11 fins of gate) small against a node's own load.
*   Latch inverters nmos 10 / pmos 12, l=56n: about 0.4 of the main inverters: strong enough to keep the
*     halves in antiphase (differential operation), weak enough not to stall the ring.
*   Nfx rvt nfin=16 l=56n and Nfa/Nfb lvt nfin=24 l=56n: Nfx carries most of the current; the lvt footers
*     (0.09 / 4 / 16.5 uA a fin at 0.2 / 0.35 / 0.5 V gate) turn on across the 0.2-0.5 V control range
*     and give a near-linear trim (slvt put two thirds of the gain below 0.35 V, rvt gave none below
*     0.3 V; docs/failures/ring-footer-*.md). Measured trim over 0.2-0.5 V at tt: 1.37x in band 15,
*     1.47x in band 0 (about +/-16..19%, a little above the +/-15% aimed at; the worst band overlap is
*     22%, so the footers can be made lighter later if the loop wants a lower Kvco). vsr sits at about
*     0.13 V at vc = 0.35 V. Long l for flicker in the control path. Nfa and Nfb are in parallel on one
*     rail, so the frequency depends on vca and vcb symmetrically (swapping them changes nothing).
*   Band capacitors Cu = 1.5 fF (LSB), 3, 6, 12 fF (MSB) a node: 15 Cu = 22.5 fF against the node's
*     fixed load gives 3.25x in frequency from band 0 to band 15 at tt and 0.35 V (1.66 to 7.65 GHz over the
*     control range). That is sized for the corners, not for tt: at ss band 15 must still reach
*     4.8 GHz (5.41 GHz measured) and at ff band 0 must still go below 3.2 GHz (2.91 GHz measured);
*     Cu = 1.2 fF left ff band 0 at 3.36 GHz. Worst adjacent step is at the top (15 vs 14, 14% at 0.35 V),
*     under the trim with 22% overlap.
*   Band switches rvt l=20n, nfin = 4 per 1.5 fF (4, 8, 16, 32): about 2.5 kOhm per 4 fins (estimate from the 1-fin currents), so
*     Ron*C ~ 4 ps, an order below the ~30 ps stage delay; minimum length because they carry no
*     noise-critical current and their off-state drain capacitance is the band residue.
*   Band-bit inverters nfin=1 l=20n: static logic, they only hold the switch gates.
*   Every local net carries {cw}; op/on are ports and get theirs in the parent.
*
* Transistor count: 32 (stages) + 3 (footers) + 32 (switches) + 8 (bit inverters) = 75.
*
.param cw={0.15f*wirescale*cspread}
.subckt kc_ring vca vcb b0 b1 b2 b3 op on vdd vss
.param aj=1.19e-15
* stage 1 (inputs crossed from stage 4)
Nm1pn p1 on vsr vss nmos_rvt l=56n nfin=24 asej={24*aj} adej={24*aj}
Nm1pp p1 on vdd vdd pmos_rvt l=56n nfin=32 asej={32*aj} adej={32*aj}
Nm1nn n1 op vsr vss nmos_rvt l=56n nfin=24 asej={24*aj} adej={24*aj}
Nm1np n1 op vdd vdd pmos_rvt l=56n nfin=32 asej={32*aj} adej={32*aj}
* stage 2
Nm2pn p2 p1 vsr vss nmos_rvt l=56n nfin=24 asej={24*aj} adej={24*aj}
Nm2pp p2 p1 vdd vdd pmos_rvt l=56n nfin=32 asej={32*aj} adej={32*aj}
Nm2nn n2 n1 vsr vss nmos_rvt l=56n nfin=24 asej={24*aj} adej={24*aj}
Nm2np n2 n1 vdd vdd pmos_rvt l=56n nfin=32 asej={32*aj} adej={32*aj}
* stage 3
Nm3pn p3 p2 vsr vss nmos_rvt l=56n nfin=24 asej={24*aj} adej={24*aj}
Nm3pp p3 p2 vdd vdd pmos_rvt l=56n nfin=32 asej={32*aj} adej={32*aj}
Nm3nn n3 n2 vsr vss nmos_rvt l=56n nfin=24 asej={24*aj} adej={24*aj}
Nm3np n3 n2 vdd vdd pmos_rvt l=56n nfin=32 asej={32*aj} adej={32*aj}
* stage 4
Nm4pn op p3 vsr vss nmos_rvt l=56n nfin=24 asej={24*aj} adej={24*aj}
Nm4pp op p3 vdd vdd pmos_rvt l=56n nfin=32 asej={32*aj} adej={32*aj}
Nm4nn on n3 vsr vss nmos_rvt l=56n nfin=24 asej={24*aj} adej={24*aj}
Nm4np on n3 vdd vdd pmos_rvt l=56n nfin=32 asej={32*aj} adej={32*aj}
* latches (weak cross-coupled inverters between the two outputs of each stage)
Nl1an n1 p1 vsr vss nmos_rvt l=56n nfin=10 asej={10*aj} adej={10*aj}
Nl1ap n1 p1 vdd vdd pmos_rvt l=56n nfin=12 asej={12*aj} adej={12*aj}
Nl1bn p1 n1 vsr vss nmos_rvt l=56n nfin=10 asej={10*aj} adej={10*aj}
Nl1bp p1 n1 vdd vdd pmos_rvt l=56n nfin=12 asej={12*aj} adej={12*aj}
Nl2an n2 p2 vsr vss nmos_rvt l=56n nfin=10 asej={10*aj} adej={10*aj}
Nl2ap n2 p2 vdd vdd pmos_rvt l=56n nfin=12 asej={12*aj} adej={12*aj}
Nl2bn p2 n2 vsr vss nmos_rvt l=56n nfin=10 asej={10*aj} adej={10*aj}
Nl2bp p2 n2 vdd vdd pmos_rvt l=56n nfin=12 asej={12*aj} adej={12*aj}
Nl3an n3 p3 vsr vss nmos_rvt l=56n nfin=10 asej={10*aj} adej={10*aj}
Nl3ap n3 p3 vdd vdd pmos_rvt l=56n nfin=12 asej={12*aj} adej={12*aj}
Nl3bn p3 n3 vsr vss nmos_rvt l=56n nfin=10 asej={10*aj} adej={10*aj}
Nl3bp p3 n3 vdd vdd pmos_rvt l=56n nfin=12 asej={12*aj} adej={12*aj}
Nl4an on op vsr vss nmos_rvt l=56n nfin=10 asej={10*aj} adej={10*aj}
Nl4ap on op vdd vdd pmos_rvt l=56n nfin=12 asej={12*aj} adej={12*aj}
Nl4bn op on vsr vss nmos_rvt l=56n nfin=10 asej={10*aj} adej={10*aj}
Nl4bp op on vdd vdd pmos_rvt l=56n nfin=12 asej={12*aj} adej={12*aj}
* starving footers of the shared nmos source rail vsr
Nfx vsr vdd vss vss nmos_rvt l=56n nfin=16 asej={16*aj} adej={16*aj}
Nfa vsr vca vss vss nmos_lvt l=56n nfin=24 asej={24*aj} adej={24*aj}
Nfb vsr vcb vss vss nmos_lvt l=56n nfin=24 asej={24*aj} adej={24*aj}
* band-bit inverters: bbk = not bk (a set bit opens its switches)
Nib0n bb0 b0 vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj}
Nib0p bb0 b0 vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj}
Nib1n bb1 b1 vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj}
Nib1p bb1 b1 vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj}
Nib2n bb2 b2 vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj}
Nib2p bb2 b2 vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj}
Nib3n bb3 b3 vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj}
Nib3p bb3 b3 vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj}
* band capacitors: node -- 2^k*Cu -- y<node>k -- nmos switch (gate bbk) -- vss
Cbp10 p1 yp10 {1.5f*cspread}
Nsp10 yp10 bb0 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Cbp11 p1 yp11 {3.0f*cspread}
Nsp11 yp11 bb1 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Cbp12 p1 yp12 {6.0f*cspread}
Nsp12 yp12 bb2 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Cbp13 p1 yp13 {12.0f*cspread}
Nsp13 yp13 bb3 vss vss nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Cbn10 n1 yn10 {1.5f*cspread}
Nsn10 yn10 bb0 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Cbn11 n1 yn11 {3.0f*cspread}
Nsn11 yn11 bb1 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Cbn12 n1 yn12 {6.0f*cspread}
Nsn12 yn12 bb2 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Cbn13 n1 yn13 {12.0f*cspread}
Nsn13 yn13 bb3 vss vss nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Cbp20 p2 yp20 {1.5f*cspread}
Nsp20 yp20 bb0 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Cbp21 p2 yp21 {3.0f*cspread}
Nsp21 yp21 bb1 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Cbp22 p2 yp22 {6.0f*cspread}
Nsp22 yp22 bb2 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Cbp23 p2 yp23 {12.0f*cspread}
Nsp23 yp23 bb3 vss vss nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Cbn20 n2 yn20 {1.5f*cspread}
Nsn20 yn20 bb0 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Cbn21 n2 yn21 {3.0f*cspread}
Nsn21 yn21 bb1 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Cbn22 n2 yn22 {6.0f*cspread}
Nsn22 yn22 bb2 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Cbn23 n2 yn23 {12.0f*cspread}
Nsn23 yn23 bb3 vss vss nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Cbp30 p3 yp30 {1.5f*cspread}
Nsp30 yp30 bb0 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Cbp31 p3 yp31 {3.0f*cspread}
Nsp31 yp31 bb1 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Cbp32 p3 yp32 {6.0f*cspread}
Nsp32 yp32 bb2 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Cbp33 p3 yp33 {12.0f*cspread}
Nsp33 yp33 bb3 vss vss nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Cbn30 n3 yn30 {1.5f*cspread}
Nsn30 yn30 bb0 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Cbn31 n3 yn31 {3.0f*cspread}
Nsn31 yn31 bb1 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Cbn32 n3 yn32 {6.0f*cspread}
Nsn32 yn32 bb2 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Cbn33 n3 yn33 {12.0f*cspread}
Nsn33 yn33 bb3 vss vss nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Cbop0 op yop0 {1.5f*cspread}
Nsop0 yop0 bb0 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Cbop1 op yop1 {3.0f*cspread}
Nsop1 yop1 bb1 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Cbop2 op yop2 {6.0f*cspread}
Nsop2 yop2 bb2 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Cbop3 op yop3 {12.0f*cspread}
Nsop3 yop3 bb3 vss vss nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Cbon0 on yon0 {1.5f*cspread}
Nson0 yon0 bb0 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Cbon1 on yon1 {3.0f*cspread}
Nson1 yon1 bb1 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Cbon2 on yon2 {6.0f*cspread}
Nson2 yon2 bb2 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Cbon3 on yon3 {12.0f*cspread}
Nson3 yon3 bb3 vss vss nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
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
Cw_yp10 yp10 vss {cw}
Cw_yp11 yp11 vss {cw}
Cw_yp12 yp12 vss {cw}
Cw_yp13 yp13 vss {cw}
Cw_yn10 yn10 vss {cw}
Cw_yn11 yn11 vss {cw}
Cw_yn12 yn12 vss {cw}
Cw_yn13 yn13 vss {cw}
Cw_yp20 yp20 vss {cw}
Cw_yp21 yp21 vss {cw}
Cw_yp22 yp22 vss {cw}
Cw_yp23 yp23 vss {cw}
Cw_yn20 yn20 vss {cw}
Cw_yn21 yn21 vss {cw}
Cw_yn22 yn22 vss {cw}
Cw_yn23 yn23 vss {cw}
Cw_yp30 yp30 vss {cw}
Cw_yp31 yp31 vss {cw}
Cw_yp32 yp32 vss {cw}
Cw_yp33 yp33 vss {cw}
Cw_yn30 yn30 vss {cw}
Cw_yn31 yn31 vss {cw}
Cw_yn32 yn32 vss {cw}
Cw_yn33 yn33 vss {cw}
Cw_yop0 yop0 vss {cw}
Cw_yop1 yop1 vss {cw}
Cw_yop2 yop2 vss {cw}
Cw_yop3 yop3 vss {cw}
Cw_yon0 yon0 vss {cw}
Cw_yon1 yon1 vss {cw}
Cw_yon2 yon2 vss {cw}
Cw_yon3 yon3 vss {cw}
.ends kc_ring
