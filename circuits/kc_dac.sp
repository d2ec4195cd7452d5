* kc_dac: 6-bit sign-magnitude current-steering cancellation DAC with 5-bit gain trim, cascoded unit cells
*         and a dump node that follows the selected filter half
*
* Purpose. Once every 250 MHz reference period, while en is high (exactly 2 VCO periods, 420-625 ps),
* the DAC delivers code*I_lsb into the loop filter, code = d5..d0 (d0 the LSB), sourced when sgn = 0 and
* sunk when sgn = 1, so that its charge I_dac*2*Tvco cancels the pump charge Icp*E*Tvco of the
* modulator's accumulated quantization error (|E| < 1 VCO period). Full scale (code 63, trim 16) is
* Icp/2 = 50 uA, I_lsb = 0.794 uA nominal (0.817 uA static as built, 20.43 uA * 4/100 a unit; a pulse
* delivers 0.388 / 0.394 / 0.392 fC at tt / ss / ff against 0.387 fC ideal, see Measured). csel = 1 steers
* the output into filter half a (lfa), csel = 0 into half b (lfb); cselb is the complement (the pump's rule).
*
* Ports (unchanged, docs/blocks.md):
*        d0 d1 d2 d3 d4 d5  code magnitude (logic, full swing, change only between pulses)
*        sgn                0: source into the filter, 1: sink from it (logic)
*        en                 DAC pulse from the divider (full swing)
*        t0 t1 t2 t3 t4     gain trim, t0 LSB; 0 -> 0.773, 16 -> 1.000, 31 -> 1.213 of trim 16 by fin count
*                           (1.418 % a step; as simulated about 0.78 .. 1.20, see Measured) (logic)
*        csel cselb         filter-half select and its complement (logic)
*        lfa lfb            the two filter halves (control window 0.28-0.42 V, the design constant)
*        iref               bias input: kc_bias sinks 10 uA from this pin
*        vdd vss            supply (vdd_cp line) and ground
*
* Topology.
*  Bias and trim. iref meets a diode-connected pmos Mpi (138 fins). A gate-shared pmos mirror of 218 fins
*  (base, always on) plus five binary segments of 4, 8, 16, 32, 64 fins (each through a pmos switch whose
*  gate is t_i inverted) feeds the reference branch: I_t = 10 uA * (218 + 4t)/138, i.e. 15.8 uA at t = 0,
*  20.43 uA at t = 16, 24.8 uA at t = 31: 1.418 % of trim 16 a step, monotonic by construction (every
*  segment only adds current; the word stays 5 bits). I_t runs into Mnk (slvt diode, level shift: it keeps
*  the trim mirror's drains near 0.49 V, close to Mpi's own drain, the iref pin: 0.455 / 0.470 / 0.460 V at
*  tt / ss / ff, operating points of benches/dac/mismatch.sh's nominal deck) and then
*  the wide-swing cascoded nmos reference: Mnbc (cascode, gate ncg) over Mnb (gate nb = the cascode's
*  drain), so that Mnb runs at the same drain voltage as each nmos unit (set by ncg, about 0.08 / 0.11 /
*  0.07 V at tt / ss / ff). nb biases the nmos (sink) unit array. Mnc (a copy of Mnb, gate nb) under Mncc
*  (a copy of Mnbc) pulls the same I_t out of the wide-swing cascoded pmos reference Mpbc (gate pcg) over
*  Mpb (gate pb = Mpbc's drain), whose gate pb biases the pmos (source) unit array. Both arrays follow the
*  one trimmed current, so the trim scales both signs alike.
*  Cascode biases: ncg is the gate of an nmos diode Mncd (1 fin, l = 90n, 1.3 uA from Mib, a pmos copy of
*  Mpi) and pcg that of a pmos diode Mpcd (1 fin, l = 60n, 1.2 uA into Mnib, an nmos copy of Mnb):
*  diodes at about 20 times the cascodes' current density, so that each unit's current source keeps a
*  drain-source voltage of a few kT/q above saturation and the cascode takes the rest of the headroom.
*  Unit arrays. Bit i is one pmos source (gate pb) under a pmos cascode (gate pcg) and one nmos sink (gate
*  nb) under an nmos cascode (gate ncg), of 2^i units, a unit being 8 fins at l = 100n (rvt): about 0.80 uA. The
*  sources run all the time (current steering): no bias line is switched.
*  Why the cascodes (new in the issue "Analog margins"): the uncascoded units' current followed their drain
*  voltage, and with it the filter voltage (the design review: source/sink LSB -15.7 / +8.0 % at ss, 0.50 V);
*  inside the new control window 0.28 .. 0.42 V a cascode fits above each unit (0.245 V of pmos headroom at
*  ss, 0.42 V), and the units' current then depends on the filter voltage only through the cascode's
*  output resistance (static currents: source and sink within 1.04 % of each other over the window at every
*  corner; operating points of 35c77b4's bias and arrays, which this netlist keeps, scratch decks
*  outside the tree, not kept; recorded in commit 35c77b4).
*  Steering. Each bit has a pair of switches per array: to the output bus (bp for the sources, bn for
*  the sinks) or to the dump node dmp. Both arrays dump into the same node dmp: outside a pulse the pmos
*  arrays' 50 uA flows through dmp straight into the nmos array, so the dump costs no current of its own
*  (the fixed dump diodes of the first design burned 2 x 50 uA), and during a pulse dmp has to give or take
*  only the code's current.
*  Dump node follower (new in the issue "Analog margins": the dump nodes used to be fixed diodes at about
*  0.32 / 0.37 V, and a unit's drain jumped by the filter voltage's distance from them each time it was
*  steered, the charge-sharing error that made the LSB move with the filter voltage). vs is the selected
*  half, taken through two transmission gates (Nsa/Nqsa from lfa when csel = 1, Nsb/Nqsb from lfb when
*  csel = 0; they carry no current, only the follower's gate). A five-transistor OTA in unity gain holds
*  dmp at vs: nmos slvt input pair Nfa (gate vs) / Nfb (gate dmp, drain dmp), pmos mirror load Nqfa
*  (diode) / Nqfb, tail Nft (gate nb: about 61 uA at the units' density). Cdmp (4 pF) holds dmp while a pulse
*  draws up to 50 uA from it; the OTA (an estimate: gm about 0.75 mS, 30 uA a side) restores it within the
*  reference period (benches/dac/window.sh: dmp_dev_mv 6.5-11.3 mV during a full-scale pulse; a full-scale sink
*  right after a full-scale source is within 0.37 % of one after a sink). So a unit's drain
*  sits at the filter voltage whether steered or dumped (within the switches' drops). With en held high at
*  full scale in DC (the fit's noise deck) the OTA's 60 uA cannot carry the 50 uA and dmp leaves the
*  filter voltage; the steered array's current is unaffected.
*  csel. bp reaches lfa through a pmos gated by cselb and lfb through a pmos gated by csel; bn reaches lfa
*  through an nmos gated by csel and lfb through one gated by cselb. The buses stay tied to one filter
*  half at all times (csel changes only between pulses), so they sit at the filter voltage.
*  Logic (own transistors, rvt, l = 20n): sgnb = not sgn; enp = en and sgnb, enn = en and sgn (NAND2 +
*  inverter each; ennd = not enn, a 16-fin copy of enn's NAND2 output). For bit i: pon_i = nand(enp, d_i)
*  drives the pmos output switch (on low), pdm_i = not pon_i the pmos dump switch; non_i = nor(ennd, db_i)
*  (= enn and d_i, db_i = not d_i) drives the nmos output switch (on high), ndm_i = not non_i the nmos dump
*  switch. Outside en every unit is dumped and the filter gets nothing.
*  Switching order (the issue "Analog margins"): in both arrays the output switch is driven first and the
*  dump switch one inverter later, so each unit is connected to both at the start of a pulse (make before
*  break) and to neither for one inverter delay at its end, after the output switch has opened (which the
*  filter does not see). The first design drove the nmos pair the other way round (ndm_i = nand(enn, d_i)
*  first, non_i after it): each sink unit was connected to neither node for an inverter delay at the start
*  of a pulse, its drain fell, and the filter gave that charge back, more of it at a higher filter
*  voltage. The window bench (ss, sign mismatch at 0.28 / 0.35 / 0.42 V) gave +0.15 / -0.73 / -2.12 %
*  that way, +1.66 / +2.18 / +1.81 % with the nmos order changed and the NOR2s on the 2-fin NAND2 output
*  ennb (the slope over the window gone; the offset, first taken out by a 98-fin Mnc, was that weak node's
*  slow edge, which also made the sink's pulse depend on the code: the model fit's odd-code checks of the
*  sunk codes were off by 0.29 LSB), and +0.07 / +0.01 / -0.74 % with the NOR2s on the 16-fin ennd and Mnc
*  = Mnb (built). The pmos order changed instead gave +4.06 / +2.13 / -0.28 % (tried: worse); doubling every
*  bit's logic (tried, first order) left tt as it was and moved ss to -1.23 / -2.75 / -4.51 %.
*
* Sizes and reasons.
*  Saturation margins (the issue "A clock for a real clock tree", repair 2; Vds - Vdsat with BSIM-CMG's
*   vdssat, the pump bench's DC deck benches/pump/sat_deck.sh, over the control window 0.28 .. 0.42 V at trim
*   16 and 31). With the units of before (lvt 4 fins at l = 200n, 0.2 uA a fin) and the bias diodes at
*   l = 30n the unit sources sat below their Vdsat at every corner: pmos -57 / -88 / -37 mV (tt / ss / ff,
*   trim 31, 0.42 V), nmos -51 / -66 / -39 mV (0.28 V), the follower's tail -28 / -44 / -12 mV (circuits of
*   d2ad2c9). Now: units, Mnb, Mnc, Mpb, the tail Nft and Mnib rvt at l = 100n with twice the fins (the same
*   area, four times the W / L: Vdsat 0.097 / 0.134 / 0.073 V for the pmos units against 0.143 / 0.203 /
*   0.104 V), rvt so that the wide-swing references keep Vgs(Mnb) above Vds(Mnb) + Vds(Mnbc) (the same
*   Vdsat at 60 mV more Vgs than lvt); Mncd l = 90n (30n) raises ncg and so the nmos units' drains, Mpcd
*   l = 60n (30n) lowers pcg and so raises the pmos units' drain-source voltage; the follower's input pair
*   120 fins (60) lowers its Vgs, which is the tail's drain voltage. Margins (scratch DC runs of these
*   sizes, trim 16 and 31, the worst over the window): tt and ff every source and cascode +13.8 mV or more
*   (pmos units +13.8 / +13.8 mV, nmos units +20.6 / +17.0 mV, tail +24.9 / +28.9 mV); ss: nmos units
*   +10.9 mV (their cascodes, 0.28 V), pmos units +10.7 mV, but the pmos unit cascodes leave saturation above
*   about 0.37 V (-44 mV at 0.42 V: a source, a cascode and a switch need more than the 0.245 V there, failure
*   note "Pump, DAC and bias: current sources below their saturation voltage at the slow corner") and the pmos
*   reference cascode Mpbc sits at -24 mV (the wide-swing condition, as kc_cp's B1). Static unit currents
*   (trim 16, 0.28 / 0.42 V): source 0.804 / 0.802 uA and sink 0.801 / 0.802 uA at tt (0.814 / 0.809 and 0.808 /
*   0.810 before), their match +0.33 / -0.02 % (+0.83 / -0.14 %), ss +0.78 / -0.03 % (+1.04 / -0.43 %), ff
*   +0.31 / -0.02 % (+0.99 / +0.00 %). The LSB is about 1.2 % lower than before (the references' and units'
*   drain voltages moved); the trim takes it out like any gain error.
*  Units: pmos_rvt / nmos_rvt, l = 100n (5x minimum); 8 fins a unit, 0.1 uA a fin (weak inversion). (Before
*   the repair above: lvt, l = 200n, 4 fins, for matching and output resistance.)
*  Unit cascodes: lvt, l = 30n; pmos 4 fins a unit, nmos 8 fins a unit. lvt like the bias diodes Mpcd /
*   Mncd, so that the units' drain-source voltage (the diode's Vgs less the cascode's) tracks temperature
*   (it is a difference of two lvt Vgs at a 20x density ratio: PTAT, as the saturation voltage is). Sized
*   on the window bench (benches/dac/window.sh, 2026-12-19, ss, the worst corner then, on netlists before the
*   switching-order change below; sign mismatch at 0.28 /
*   0.35 / 0.42 V): pmos and nmos 8 fins at l = 30n gave -0.27 / -1.13 / -2.50 %; pmos 4 fins +0.16 / -0.75
*   / -2.17 % (kept: the denser pmos cascode leaves the pmos unit more drain voltage); 16 fins -0.88 / -1.80
*   / -3.44 %; l = 60n -0.48 / -1.68 / -3.80 % (its Vgs eats the headroom); l = 20n as 30n. A lower
*   unit drain voltage (2-fin Mpcd) made it worse (-0.92 / -2.11 / -3.90 %).
*  Mpi 138 fins, trim base 218 fins, trim segments 4..64 fins, all pmos_lvt l = 200n: the fin counts set
*   the trim ratios exactly (4 fins = 1.418 % step; the step stays below 1.5 % so that the calibration's
*   residual, about half a step, stays inside the 2 % row with the 5-bit word). Base 218 rather than 212
*   fins (2.2 % more current): chosen when the pulse charge was 3.5 % below ideal at tt (an intermediate
*   netlist); as built the LSB is 0.3 to 1.7 % above ideal (Measured), which the trim takes out like any
*   gain error. The reference current is 20.4 uA (two units' worth of
*   density on 100-fin references) against 10 uA in the first design: every reference device doubled
*   its area, which took the DAC's own share of the pump-to-DAC ratio's mismatch from 2.5 % to 1.9 % sigma
*   (benches/dac/mismatch.sh, tt, 30 seeds, kc_dac alone), for 20 uA more static current. l = 400n
*   everywhere gave 1.1 % but cost 1 % of sign match at ss, 0.42 V (headroom): not taken.
*  Mnb, Mnc (nmos_rvt), Mpb (pmos_rvt): 200 fins at l = 100n, I_t = 20.4 uA (0.1 uA a fin, the units'
*   density), so an 8-fin unit carries about 20.43 uA * 8/200 = 0.817 uA (0.80 uA as simulated).
*   Mnk (nmos_slvt, 100 fins l = 200n): the level shift of the trim mirror's drains.
*   Mnbc, Mncc: nmos_lvt l = 30n 200 fins and Mpbc pmos_lvt l = 30n 100 fins: the unit cascodes' density.
*  Cascode-bias diodes Mncd / Mpcd: lvt, 1 fin, l = 90n / 60n (30n before the saturation-margin repair);
*   Mib (pmos_lvt 18 fins l = 200n, gate iref: 1.3 uA) feeds Mncd, Mnib (nmos_rvt 12 fins l = 100n, gate nb:
*   1.2 uA) drains Mpcd. Their mismatch moves only the
*   cascodes' gates (a 15 mV offset moves the units' drain voltage by about 15 mV, which the cascodes hold
*   off the current).
*  Trim switches: pmos_lvt 2 / 2 / 4 / 4 / 4 fins l = 20n (gate tb_i, 0 when on: about 0.49 V of drive),
*   with rvt 1-fin inverters for tb_i: static, at most 4.6 uA (segment 4).
*  Steering switches: rvt, l = 20n, 2^i fins for bit i (1 fin for bit 0): the same current density in
*   every bit, so every bit sees the same switch drop (matters for the binary weights), and the drop is a
*   few mV. rvt for low off-leakage into the filter between pulses.
*  csel switches: slvt l = 20n, 96 fins: 50 uA through them drops about 7 mV. The first design's 32 fins
*   dropped about 21 mV, which the window bench showed as 0.4 to 1.2 % of sign mismatch at the window's ends
*   (ss: 32 fins -0.73 / -1.75 / -3.67 %, 96 fins -0.27 / -1.13 / -2.50 %, 160 fins -0.17 / -1.01 / -2.27 %).
*  Follower: input pair nmos_slvt 120 fins l = 20n (30 uA each, 0.25 uA a fin: a low Vgs, so that the tail
*   keeps its saturation margin at 0.28 V in; 60 fins before the saturation-margin repair), load pmos_lvt 20
*   fins l = 40n, tail nmos_rvt 600 fins l = 100n (gate nb). Input gates: lvt 1-fin transmission gates (no current; lvt for low leakage between the halves).
*   Cdmp 4 pF: the full-scale step on dmp is 50 uA * 0.49 ns / 4 pF = 6 mV (1 pF gave 20-23 mV).
*  Logic: NAND2, NOR2 and inverters of bit i have max(2, 2^i/2) fins (the NOR2's series pmos twice that),
*   so that each drives its switch gates with about the same fan-out (equal edge rates in every bit); enp /
*   enn inverters 8 fins (they fan out to six gate inputs); ennd 16 fins (the six NOR2s: 102 fins of gates,
*   which the 2-fin NAND2 output drove too slowly, see Switching order); db_i inverters as bit i's other
*   gates (d_i may change 0.15 ns before en rises in the model fit's code table; a 1-fin first cut was
*   sized up when the fit's sunk odd-code checks failed, which then turned out to be ennb's edge).
*  Cnb, Cpb, Cncg, Cpcg 100 fF: hold the mirror and cascode gates against the switches' kickback and the
*   trim steps.
*
* Measured as built (the saturation-margin repair; schematic, ngspice, 2026-12-21, by hand, run folders not kept):
*  benches/dac/window.sh ss (kc_dac of cd156ef with kc_bias of c8cabf1): source / sink LSB 0.3914 / 0.3920 fC
*   -0.16 % at 0.28 V, 0.3922 / 0.3921 +0.03 % at 0.35 V, 0.3897 / 0.3918 -0.53 % at 0.42 V (before: +0.07 /
*   +0.01 / -0.74 %); LSB moves at most 0.64 % from 0.35 V (0.81 % before); 43 s CPU.
*  benches/dac/run.sh ss a35 (kc_dac of cd156ef, as committed; an ideal 10 uA into iref): LSB 0.3907 / 0.3916
*   fC source / sink (0.394 before), sign mismatch -0.39 %, INL 0.133 / DNL 0.120 LSB, trim 78.7 .. 119.8 % of
*   trim 16 (sink 78.6 .. 119.9 %), 1.32 % a step, power 114 uW (117 before); 397 s CPU (the header's earlier
*   40 s was not reproduced; not looked into: the bench is by hand, not in CI).
*  Pump-to-DAC ratio (benches/dac/mismatch.sh, 30 seeds, mismatch on kc_bias, kc_cp and kc_dac, the circuits
*   of c8cabf1): sigma 2.84 / 2.10 / 3.68 % at tt / ss / ff (2.58 / 1.88 / 3.41 % on main before), the trim's
*   cover of 3 sigma plus the 5 % preset with margins 9.2 / 6.3 %, 8.5 / 10.6 %, 7.8 / 2.8 % (low / high; 8.6 /
*   8.7, 7.6 / 12.8, 7.1 / 5.5 % before): covers at every corner; trim range 0.779 .. 1.205, 0.785 .. 1.197,
*   0.777 .. 1.208; the make-calfail ratio 0.714 stays outside it.
* Measured before the saturation-margin repair (schematic, ngspice, 2026-12-19, kc_dac of 30f62f9; benches/dac/window.sh CORNER (five periods a
* voltage), development runs recorded in commit 970a918, not kept):
*  source / sink LSB (fC, a pulse of 487.8 ps; 0.387 ideal) and sign mismatch at 0.28 / 0.35 / 0.42 V:
*   tt  0.3891 / 0.3903 -0.32 %   0.3881 / 0.3888 -0.17 %   0.3861 / 0.3865 -0.10 %
*   ss  0.3937 / 0.3934 +0.07 %   0.3937 / 0.3936 +0.01 %   0.3905 / 0.3934 -0.74 %
*   ff  0.3918 / 0.3921 -0.07 %   0.3923 / 0.3914 +0.23 %   0.3929 / 0.3905 +0.59 %
*  Each sign's LSB stays within 0.81 % of its own at 0.35 V over the window at every corner; the dump node
*  stays within 6.5-11.3 mV of the filter during a full-scale pulse; a full-scale sink right after a
*  full-scale source is within 0.37 % of one that follows a full-scale sink and a code 0. The first design
*  at tt: -15 % at 0.20 V, +11 % at 0.425 V (model fit deck, docs/failures/dac-lsb-follows-filter-voltage.md).
*  Power from vdd_cp over the bench's five periods at 0.35 V: 122 / 117 / 129 uW (tt / ss / ff;
*  benches/dac/run.sh tt a35: 92.0 uW for the first design, 118.5 uW for 35c77b4). The bench's CPU: 42 / 40
*  / 95 s a corner (with the other helpers' runs on the machine; 28 / 34 / 75 s for a742f9f).
*  With every wire load doubled (KC_WIRESCALE=2, development runs recorded in commit 3441b51): sign
*  mismatch at 0.28 / 0.35 / 0.42 V +0.13 / +0.05 / -0.06 % (tt), -0.13 / -0.41 / -1.29 % (ss), -0.01 /
*  +0.07 / +0.32 % (ff): within 1.3 %, a move of at most 0.55 % from 1x (ss, 0.42 V).
*  Trim (static currents, benches/dac/mismatch.sh's nominal run): 0.780 .. 1.204 (tt), 0.786 .. 1.195 (ss),
*  0.778 .. 1.207 (ff) of trim 16; pulse charge (the model fit's trim bench, development fits on kc_dac of 30f62f9): 0.781
*  .. 1.203 (tt), 0.788 .. 1.192 (ss), 0.780 .. 1.205 (ff), monotonic.
*  Pump-to-DAC ratio over 30 seeds (benches/dac/mismatch.sh, mismatch on kc_bias and kc_dac, development runs
*  recorded in commit 3441b51): 2.0 / 1.5 / 2.6 % sigma at tt / ss / ff (the first design's kc_dac alone
*  2.5 % at tt, its kc_bias alone 7.9 %): docs/calibration.md, "The trim's cover of the pump-to-DAC ratio".
*
* Transistor count: 194 (155 in the first design: +12 unit cascodes, +3 reference cascodes, +4 cascode-bias
*  devices, +9 follower and its input gates, +12 db_i inverters, +2 ennd, -2 dump diodes, -1: Mkc replaced
*  by Mncc).
.param cw={0.15f*wirescale*cspread}
.subckt kc_dac d0 d1 d2 d3 d4 d5 sgn en t0 t1 t2 t3 t4 csel cselb lfa lfb iref vdd vss
.param aj=1.19e-15
* ---- bias and trim ----
Nmpi iref iref vdd vdd pmos_lvt l=200n nfin=138 asej={138*aj} adej={138*aj}
Nmtb nk iref vdd vdd pmos_lvt l=200n nfin=218 asej={218*aj} adej={218*aj}
Nmt0 tm0 iref vdd vdd pmos_lvt l=200n nfin=4 asej={4*aj} adej={4*aj}
Nms0 nk tb0 tm0 vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nti0a tb0 t0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nti0b tb0 t0 vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nmt1 tm1 iref vdd vdd pmos_lvt l=200n nfin=8 asej={8*aj} adej={8*aj}
Nms1 nk tb1 tm1 vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nti1a tb1 t1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nti1b tb1 t1 vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nmt2 tm2 iref vdd vdd pmos_lvt l=200n nfin=16 asej={16*aj} adej={16*aj}
Nms2 nk tb2 tm2 vdd pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nti2a tb2 t2 vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nti2b tb2 t2 vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nmt3 tm3 iref vdd vdd pmos_lvt l=200n nfin=32 asej={32*aj} adej={32*aj}
Nms3 nk tb3 tm3 vdd pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nti3a tb3 t3 vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nti3b tb3 t3 vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nmt4 tm4 iref vdd vdd pmos_lvt l=200n nfin=64 asej={64*aj} adej={64*aj}
Nms4 nk tb4 tm4 vdd pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nti4a tb4 t4 vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nti4b tb4 t4 vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nmnk nk nk nb vss nmos_slvt l=200n nfin=100 asej={100*aj} adej={100*aj}
Nmnbc nb ncg vn vss nmos_lvt l=30n nfin=200 asej={200*aj} adej={200*aj}
Nmnb vn nb vss vss nmos_rvt l=100n nfin=200 asej={200*aj} adej={200*aj}
Nmnc vc nb vss vss nmos_rvt l=100n nfin=200 asej={200*aj} adej={200*aj}
Nmncc pb ncg vc vss nmos_lvt l=30n nfin=200 asej={200*aj} adej={200*aj}
Nmpbc pb pcg vp vdd pmos_lvt l=30n nfin=100 asej={100*aj} adej={100*aj}
Nmpb vp pb vdd vdd pmos_rvt l=100n nfin=200 asej={200*aj} adej={200*aj}
Nmib ncg iref vdd vdd pmos_lvt l=200n nfin=18 asej={18*aj} adej={18*aj}
Nmncd ncg ncg vss vss nmos_lvt l=90n nfin=1 asej={1*aj} adej={1*aj}
Nmnib pcg nb vss vss nmos_rvt l=100n nfin=12 asej={12*aj} adej={12*aj}
Nmpcd pcg pcg vdd vdd pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj}
Cnb   nb vss {100f*cspread}
Cpb   pb vdd {100f*cspread}
Cncg  ncg vss {100f*cspread}
Cpcg  pcg vdd {100f*cspread}
* ---- dump node: follows the selected half ----
Nsa vs csel lfa vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nqsa vs cselb lfa vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nsb vs cselb lfb vss nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nqsb vs csel lfb vdd pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nfa fd vs ft vss nmos_slvt l=20n nfin=120 asej={120*aj} adej={120*aj}
Nfb dmp dmp ft vss nmos_slvt l=20n nfin=120 asej={120*aj} adej={120*aj}
Nqfa fd fd vdd vdd pmos_lvt l=40n nfin=20 asej={20*aj} adej={20*aj}
Nqfb dmp fd vdd vdd pmos_lvt l=40n nfin=20 asej={20*aj} adej={20*aj}
Nft ft nb vss vss nmos_rvt l=100n nfin=600 asej={600*aj} adej={600*aj}
Cdmp  dmp vss {4p*cspread}
* ---- csel steering of the two buses ----
Ncpa bp cselb lfa vdd pmos_slvt l=20n nfin=96 asej={96*aj} adej={96*aj}
Ncpb bp csel lfb vdd pmos_slvt l=20n nfin=96 asej={96*aj} adej={96*aj}
Ncna bn csel lfa vss nmos_slvt l=20n nfin=96 asej={96*aj} adej={96*aj}
Ncnb bn cselb lfb vss nmos_slvt l=20n nfin=96 asej={96*aj} adej={96*aj}
* ---- common logic: sgnb, enp = en.sgnb, enn = en.sgn ----
Nsgp sgnb sgn vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nsgn sgnb sgn vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nepa enpb en vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nepb enpb sgnb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nepc enpb en xep vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nepd xep sgnb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nepe enp enpb vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nepf enp enpb vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nena ennb en vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nenb ennb sgn vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nenc ennb en xen vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nend xen sgn vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nene enn ennb vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nenf enn ennb vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
* ennd = not enn: ennb's strong copy, the NOR2 inputs of the six bits (102 fins of gates)
Nenh ennd enn vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nenk ennd enn vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
* ---- bit 0: 1 unit(s), source and sink 4 fins, cascodes 8 fins, switches 1 fin(s), logic 2 fins ----
Nu0p cp0 pb vdd vdd pmos_rvt l=100n nfin=8 asej={8*aj} adej={8*aj}
Nk0p sp0 pcg cp0 vdd pmos_lvt l=30n nfin=4 asej={4*aj} adej={4*aj}
Nu0n cn0 nb vss vss nmos_rvt l=100n nfin=8 asej={8*aj} adej={8*aj}
Nk0n sn0 ncg cn0 vss nmos_lvt l=30n nfin=8 asej={8*aj} adej={8*aj}
Nw0po sp0 pon0 bp vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nw0pd sp0 pdm0 dmp vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nw0no sn0 non0 bn vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nw0nd sn0 ndm0 dmp vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
* pon0 = nand(enp, d0); pdm0 = not pon0
Ng0a pon0 enp vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng0b pon0 d0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng0c pon0 enp xp0 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng0d xp0 d0 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng0e pdm0 pon0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng0f pdm0 pon0 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* non0 = nor(ennb, db0) (= enn and d0); ndm0 = not non0; db0 = not d0
Nh0g db0 d0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh0h db0 d0 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh0a xn0 ennd vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh0b non0 db0 xn0 vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh0c non0 ennd vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh0d non0 db0 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh0e ndm0 non0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh0f ndm0 non0 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* ---- bit 1: 2 unit(s), source and sink 8 fins, cascodes 16 fins, switches 2 fin(s), logic 2 fins ----
Nu1p cp1 pb vdd vdd pmos_rvt l=100n nfin=16 asej={16*aj} adej={16*aj}
Nk1p sp1 pcg cp1 vdd pmos_lvt l=30n nfin=8 asej={8*aj} adej={8*aj}
Nu1n cn1 nb vss vss nmos_rvt l=100n nfin=16 asej={16*aj} adej={16*aj}
Nk1n sn1 ncg cn1 vss nmos_lvt l=30n nfin=16 asej={16*aj} adej={16*aj}
Nw1po sp1 pon1 bp vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nw1pd sp1 pdm1 dmp vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nw1no sn1 non1 bn vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nw1nd sn1 ndm1 dmp vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* pon1 = nand(enp, d1); pdm1 = not pon1
Ng1a pon1 enp vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng1b pon1 d1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng1c pon1 enp xp1 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng1d xp1 d1 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng1e pdm1 pon1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng1f pdm1 pon1 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* non1 = nor(ennb, db1) (= enn and d1); ndm1 = not non1; db1 = not d1
Nh1g db1 d1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh1h db1 d1 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh1a xn1 ennd vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh1b non1 db1 xn1 vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh1c non1 ennd vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh1d non1 db1 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh1e ndm1 non1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh1f ndm1 non1 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* ---- bit 2: 4 unit(s), source and sink 16 fins, cascodes 32 fins, switches 4 fin(s), logic 2 fins ----
Nu2p cp2 pb vdd vdd pmos_rvt l=100n nfin=32 asej={32*aj} adej={32*aj}
Nk2p sp2 pcg cp2 vdd pmos_lvt l=30n nfin=16 asej={16*aj} adej={16*aj}
Nu2n cn2 nb vss vss nmos_rvt l=100n nfin=32 asej={32*aj} adej={32*aj}
Nk2n sn2 ncg cn2 vss nmos_lvt l=30n nfin=32 asej={32*aj} adej={32*aj}
Nw2po sp2 pon2 bp vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nw2pd sp2 pdm2 dmp vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nw2no sn2 non2 bn vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nw2nd sn2 ndm2 dmp vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
* pon2 = nand(enp, d2); pdm2 = not pon2
Ng2a pon2 enp vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng2b pon2 d2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng2c pon2 enp xp2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng2d xp2 d2 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng2e pdm2 pon2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng2f pdm2 pon2 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* non2 = nor(ennb, db2) (= enn and d2); ndm2 = not non2; db2 = not d2
Nh2g db2 d2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh2h db2 d2 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh2a xn2 ennd vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh2b non2 db2 xn2 vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh2c non2 ennd vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh2d non2 db2 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh2e ndm2 non2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh2f ndm2 non2 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* ---- bit 3: 8 unit(s), source and sink 32 fins, cascodes 64 fins, switches 8 fin(s), logic 4 fins ----
Nu3p cp3 pb vdd vdd pmos_rvt l=100n nfin=64 asej={64*aj} adej={64*aj}
Nk3p sp3 pcg cp3 vdd pmos_lvt l=30n nfin=32 asej={32*aj} adej={32*aj}
Nu3n cn3 nb vss vss nmos_rvt l=100n nfin=64 asej={64*aj} adej={64*aj}
Nk3n sn3 ncg cn3 vss nmos_lvt l=30n nfin=64 asej={64*aj} adej={64*aj}
Nw3po sp3 pon3 bp vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nw3pd sp3 pdm3 dmp vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nw3no sn3 non3 bn vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nw3nd sn3 ndm3 dmp vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
* pon3 = nand(enp, d3); pdm3 = not pon3
Ng3a pon3 enp vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ng3b pon3 d3 vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ng3c pon3 enp xp3 vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ng3d xp3 d3 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ng3e pdm3 pon3 vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ng3f pdm3 pon3 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
* non3 = nor(ennb, db3) (= enn and d3); ndm3 = not non3; db3 = not d3
Nh3g db3 d3 vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh3h db3 d3 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh3a xn3 ennd vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nh3b non3 db3 xn3 vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nh3c non3 ennd vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh3d non3 db3 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh3e ndm3 non3 vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh3f ndm3 non3 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
* ---- bit 4: 16 unit(s), source and sink 64 fins, cascodes 128 fins, switches 16 fin(s), logic 8 fins ----
Nu4p cp4 pb vdd vdd pmos_rvt l=100n nfin=128 asej={128*aj} adej={128*aj}
Nk4p sp4 pcg cp4 vdd pmos_lvt l=30n nfin=64 asej={64*aj} adej={64*aj}
Nu4n cn4 nb vss vss nmos_rvt l=100n nfin=128 asej={128*aj} adej={128*aj}
Nk4n sn4 ncg cn4 vss nmos_lvt l=30n nfin=128 asej={128*aj} adej={128*aj}
Nw4po sp4 pon4 bp vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nw4pd sp4 pdm4 dmp vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nw4no sn4 non4 bn vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nw4nd sn4 ndm4 dmp vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
* pon4 = nand(enp, d4); pdm4 = not pon4
Ng4a pon4 enp vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Ng4b pon4 d4 vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Ng4c pon4 enp xp4 vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Ng4d xp4 d4 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Ng4e pdm4 pon4 vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Ng4f pdm4 pon4 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
* non4 = nor(ennb, db4) (= enn and d4); ndm4 = not non4; db4 = not d4
Nh4g db4 d4 vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nh4h db4 d4 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nh4a xn4 ennd vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nh4b non4 db4 xn4 vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nh4c non4 ennd vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nh4d non4 db4 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nh4e ndm4 non4 vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nh4f ndm4 non4 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
* ---- bit 5: 32 unit(s), source and sink 128 fins, cascodes 256 fins, switches 32 fin(s), logic 16 fins ----
Nu5p cp5 pb vdd vdd pmos_rvt l=100n nfin=256 asej={256*aj} adej={256*aj}
Nk5p sp5 pcg cp5 vdd pmos_lvt l=30n nfin=128 asej={128*aj} adej={128*aj}
Nu5n cn5 nb vss vss nmos_rvt l=100n nfin=256 asej={256*aj} adej={256*aj}
Nk5n sn5 ncg cn5 vss nmos_lvt l=30n nfin=256 asej={256*aj} adej={256*aj}
Nw5po sp5 pon5 bp vdd pmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nw5pd sp5 pdm5 dmp vdd pmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nw5no sn5 non5 bn vss nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nw5nd sn5 ndm5 dmp vss nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
* pon5 = nand(enp, d5); pdm5 = not pon5
Ng5a pon5 enp vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Ng5b pon5 d5 vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Ng5c pon5 enp xp5 vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Ng5d xp5 d5 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Ng5e pdm5 pon5 vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Ng5f pdm5 pon5 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
* non5 = nor(ennb, db5) (= enn and d5); ndm5 = not non5; db5 = not d5
Nh5g db5 d5 vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nh5h db5 d5 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nh5a xn5 ennd vdd vdd pmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nh5b non5 db5 xn5 vdd pmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nh5c non5 ennd vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nh5d non5 db5 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nh5e ndm5 non5 vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nh5f ndm5 non5 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
* ---- wire load on every local net ----
Cw_bn bn vss {cw}
Cw_bp bp vss {cw}
Cw_cn0 cn0 vss {cw}
Cw_cn1 cn1 vss {cw}
Cw_cn2 cn2 vss {cw}
Cw_cn3 cn3 vss {cw}
Cw_cn4 cn4 vss {cw}
Cw_cn5 cn5 vss {cw}
Cw_cp0 cp0 vss {cw}
Cw_cp1 cp1 vss {cw}
Cw_cp2 cp2 vss {cw}
Cw_cp3 cp3 vss {cw}
Cw_cp4 cp4 vss {cw}
Cw_cp5 cp5 vss {cw}
Cw_db0 db0 vss {cw}
Cw_db1 db1 vss {cw}
Cw_db2 db2 vss {cw}
Cw_db3 db3 vss {cw}
Cw_db4 db4 vss {cw}
Cw_db5 db5 vss {cw}
Cw_dmp dmp vss {cw}
Cw_enn enn vss {cw}
Cw_ennb ennb vss {cw}
Cw_ennd ennd vss {cw}
Cw_enp enp vss {cw}
Cw_enpb enpb vss {cw}
Cw_fd fd vss {cw}
Cw_ft ft vss {cw}
Cw_nb nb vss {cw}
Cw_ncg ncg vss {cw}
Cw_ndm0 ndm0 vss {cw}
Cw_ndm1 ndm1 vss {cw}
Cw_ndm2 ndm2 vss {cw}
Cw_ndm3 ndm3 vss {cw}
Cw_ndm4 ndm4 vss {cw}
Cw_ndm5 ndm5 vss {cw}
Cw_nk nk vss {cw}
Cw_non0 non0 vss {cw}
Cw_non1 non1 vss {cw}
Cw_non2 non2 vss {cw}
Cw_non3 non3 vss {cw}
Cw_non4 non4 vss {cw}
Cw_non5 non5 vss {cw}
Cw_pb pb vss {cw}
Cw_pcg pcg vss {cw}
Cw_pdm0 pdm0 vss {cw}
Cw_pdm1 pdm1 vss {cw}
Cw_pdm2 pdm2 vss {cw}
Cw_pdm3 pdm3 vss {cw}
Cw_pdm4 pdm4 vss {cw}
Cw_pdm5 pdm5 vss {cw}
Cw_pon0 pon0 vss {cw}
Cw_pon1 pon1 vss {cw}
Cw_pon2 pon2 vss {cw}
Cw_pon3 pon3 vss {cw}
Cw_pon4 pon4 vss {cw}
Cw_pon5 pon5 vss {cw}
Cw_sgnb sgnb vss {cw}
Cw_sn0 sn0 vss {cw}
Cw_sn1 sn1 vss {cw}
Cw_sn2 sn2 vss {cw}
Cw_sn3 sn3 vss {cw}
Cw_sn4 sn4 vss {cw}
Cw_sn5 sn5 vss {cw}
Cw_sp0 sp0 vss {cw}
Cw_sp1 sp1 vss {cw}
Cw_sp2 sp2 vss {cw}
Cw_sp3 sp3 vss {cw}
Cw_sp4 sp4 vss {cw}
Cw_sp5 sp5 vss {cw}
Cw_tb0 tb0 vss {cw}
Cw_tb1 tb1 vss {cw}
Cw_tb2 tb2 vss {cw}
Cw_tb3 tb3 vss {cw}
Cw_tb4 tb4 vss {cw}
Cw_tm0 tm0 vss {cw}
Cw_tm1 tm1 vss {cw}
Cw_tm2 tm2 vss {cw}
Cw_tm3 tm3 vss {cw}
Cw_tm4 tm4 vss {cw}
Cw_vc vc vss {cw}
Cw_vn vn vss {cw}
Cw_vp vp vss {cw}
Cw_vs vs vss {cw}
Cw_xen xen vss {cw}
Cw_xep xep vss {cw}
Cw_xn0 xn0 vss {cw}
Cw_xn1 xn1 vss {cw}
Cw_xn2 xn2 vss {cw}
Cw_xn3 xn3 vss {cw}
Cw_xn4 xn4 vss {cw}
Cw_xn5 xn5 vss {cw}
Cw_xp0 xp0 vss {cw}
Cw_xp1 xp1 vss {cw}
Cw_xp2 xp2 vss {cw}
Cw_xp3 xp3 vss {cw}
Cw_xp4 xp4 vss {cw}
Cw_xp5 xp5 vss {cw}
.ends kc_dac
