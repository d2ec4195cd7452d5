* kc_dac: 6-bit sign-magnitude current-steering cancellation DAC with 5-bit gain trim
*
* Purpose. Once every 250 MHz reference period, while en is high (exactly 2 VCO periods, 420-625 ps),
* the DAC delivers code*I_lsb into the loop filter, code = d5..d0 (d0 the LSB), sourced when sgn = 0 and
* sunk when sgn = 1, so that its charge I_dac*2*Tvco cancels the pump charge Icp*E*Tvco of the
* modulator's accumulated quantization error (|E| < 1 VCO period). Full scale (code 63, trim 16) is
* Icp/2 = 50 uA, I_lsb = 0.794 uA nominal (0.80 uA as built, see bias). csel = 1 steers the output into
* filter half a (lfa), csel = 0 into half b (lfb); cselb is the complement (the pump's rule).
*
* Ports: d0 d1 d2 d3 d4 d5  code magnitude (logic, full swing, change only between pulses)
*        sgn                0: source into the filter, 1: sink from it (logic)
*        en                 DAC pulse from the divider (full swing)
*        t0 t1 t2 t3 t4     gain trim, t0 LSB; 0 -> 0.846, 16 -> 1.000, 31 -> 1.144 of nominal (logic)
*        csel cselb         filter-half select and its complement (logic)
*        lfa lfb            the two filter halves (0.20-0.50 V)
*        iref               bias input: kc_bias sinks 10 uA from this pin
*        vdd vss            supply (vdd_cp line) and ground
*
* Topology.
*  Bias and trim. iref meets a diode-connected pmos Mpi (208 fins). A gate-shared pmos mirror of 176 fins
*  (base, always on) plus five binary segments of 2, 4, 8, 16, 32 fins (each through a pmos switch whose
*  gate is t_i inverted) feeds the reference branch: I_t = 10 uA * (176 + 2t)/208, i.e. 8.46 uA at t = 0,
*  10.0 uA at t = 16, 11.44 uA at t = 31: 0.96 % of nominal a step, monotonic by construction (every
*  segment only adds current). The reference branch is two stacked nmos diodes, Mnk (slvt) on Mnb (lvt);
*  Mnb's gate nb biases the nmos (sink) unit array. Mnc (a copy of Mnb) under the cascode Mkc (a copy of
*  Mnk, gate nk) pulls the same I_t out of the diode-connected pmos Mpb, whose gate pb biases the pmos
*  (source) unit array. Both arrays follow the one trimmed current, so the trim scales both signs alike.
*  Why the stacked diode: the FinFET models show strong drain-voltage dependence even at l = 200n (a 0.13 V
*  drain difference moved a mirror by 4 %). Mkc holds Mnc's drain at Mnb's drain voltage, and the slvt
*  diode Mnk (about 0.2 V) puts the trim mirror's drains at about 0.48 V, within 10 mV of Mpi's own drain
*  (iref, about 0.47 V): every mirror in the bias chain copies at matched drain voltage (see the failure
*  note on the DAC's gain error).
*  Unit arrays. Bit i is one pmos source (gate pb) and one nmos sink (gate nb) of 2^i units, a unit
*  being 4 fins at l = 200n: 0.80 uA (10 uA * 4/50). The sources run all the time (current steering):
*  no bias line is switched, so the current is settled before the pulse starts, which is what makes the
*  charge per pulse exact at every code.
*  Steering. Each bit has a pair of switches per array: to the output bus (bp for the sources, bn for
*  the sinks) or to a dump node. The pmos units dump into dpn, held by a diode-connected nmos Mdn, the
*  nmos units dump from dnn, held by a diode-connected pmos Mdp; both diodes are sized so that with the
*  full 50 uA dumped the node sits near 0.35 V, the middle of the filter range. A unit's drain thus moves
*  little when it is steered to the filter, which keeps the charge-sharing error (drain capacitance times
*  the step) small; switching the units off instead would need their gates to settle within 420 ps at
*  0.8 uA a unit, which long devices cannot do.
*  csel. bp reaches lfa through a pmos gated by cselb and lfb through a pmos gated by csel; bn reaches lfa
*  through an nmos gated by csel and lfb through one gated by cselb. The buses stay tied to one filter
*  half at all times (csel changes only between pulses), so they sit at the filter voltage.
*  Logic (own transistors, rvt, l = 20n): sgnb = not sgn; enp = en and sgnb, enn = en and sgn (NAND2 +
*  inverter each). For bit i: pon_i = nand(enp, d_i) drives the pmos output switch (on low), pdm_i its
*  inverse the pmos dump switch; ndm_i = nand(enn, d_i) drives the nmos dump switch (on high), non_i its
*  inverse the nmos output switch. Outside en every unit is dumped and the filter gets nothing.
*
* Sizes and reasons.
*  Units: pmos_lvt / nmos_lvt, l = 200n (10x minimum) for matching and output resistance; 4 fins a unit
*   gives 0.2 uA a fin, moderate inversion, so that |Vds| of about 0.1 V keeps them in saturation: the
*   pmos has only vdd - 0.5 V = 0.165 V (ss) above the filter's top, so no cascode fits there. lvt for the
*   lowest |Vgs| at that current, which leaves the most headroom.
*  Mpi 208 fins, trim base 176 fins, trim segments 2..32 fins, all pmos_lvt l = 200n: the fin counts set
*   the trim ratios exactly (2 fins = 0.96 % step); same length and fin density as the units.
*  Mnb, Mnc (nmos_lvt), Mnk, Mkc (nmos_slvt), Mpb (pmos_lvt): 50 fins at l = 200n, I_t = 10 uA (0.2 uA a
*   fin, the units' density), so a 4-fin unit carries 10 uA * 4/50 = 0.80 uA (0.8 % above 50/63 uA; the
*   trim covers it).
*  Trim switches: pmos_lvt 2 fins l = 20n (gate tb_i, 0 when on: about 0.48 V of drive), with rvt 1-fin
*   inverters for tb_i: static, at most 1.5 uA. An nmos switch would see only 0.2 V of gate drive at nk.
*  Steering switches: rvt, l = 20n, 2^i fins for bit i (1 fin for bit 0): the same current density in
*   every bit, so every bit sees the same switch drop (matters for the binary weights), and the drop is a
*   few mV. rvt for low off-leakage into the filter between pulses.
*  csel switches: slvt l = 20n, 32 fins: 50 uA through them drops about 20 mV. An 8-fin lvt first cut
*   dropped 0.10 V, which moved the units' drain voltage with code and bent the transfer curve by 1 LSB
*   (failure note on the csel switch).
*  Dump diodes Mdn (nmos_rvt, 20 fins, l = 20n) and Mdp (pmos_rvt, 20 fins, l = 20n): set by simulation
*   so that 50 uA gives about 0.37 / 0.32 V at tt (printed by the DAC bench as vdpn / vdnn).
*  Logic: NAND2 and inverters of bit i have max(2, 2^i/2) fins, so that each drives its switch gates with
*   about the same fan-out (equal edge rates in every bit); enp / enn inverters 8 fins (they fan out to
*   six NAND2 inputs).
*  Cnb, Cpb 100 fF: hold the mirror gates against the switches' kickback and the trim steps; with the
*   diode's 1/gm (about 5 kOhm) the bias settles in about 0.6 ns, well within a reference period.
*
* Transistor count: 155.
.param cw={0.15f*wirescale*cspread}
.subckt kc_dac d0 d1 d2 d3 d4 d5 sgn en t0 t1 t2 t3 t4 csel cselb lfa lfb iref vdd vss
.param aj=1.19e-15

* ---- bias and trim ----
Nmpi  iref iref vdd vdd pmos_lvt l=200n nfin=208 asej={208*aj} adej={208*aj}
Nmtb  nk   iref vdd vdd pmos_lvt l=200n nfin=176 asej={176*aj} adej={176*aj}
Nmt0  tm0  iref vdd vdd pmos_lvt l=200n nfin=2  asej={2*aj}  adej={2*aj}
Nmt1  tm1  iref vdd vdd pmos_lvt l=200n nfin=4  asej={4*aj}  adej={4*aj}
Nmt2  tm2  iref vdd vdd pmos_lvt l=200n nfin=8  asej={8*aj}  adej={8*aj}
Nmt3  tm3  iref vdd vdd pmos_lvt l=200n nfin=16 asej={16*aj} adej={16*aj}
Nmt4  tm4  iref vdd vdd pmos_lvt l=200n nfin=32 asej={32*aj} adej={32*aj}
Nms0  nk   tb0 tm0 vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nti0a tb0 t0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nti0b tb0 t0 vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nms1  nk   tb1 tm1 vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nti1a tb1 t1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nti1b tb1 t1 vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nms2  nk   tb2 tm2 vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nti2a tb2 t2 vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nti2b tb2 t2 vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nms3  nk   tb3 tm3 vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nti3a tb3 t3 vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nti3b tb3 t3 vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nms4  nk   tb4 tm4 vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nti4a tb4 t4 vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nti4b tb4 t4 vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nmnb  nb nb vss vss nmos_lvt l=200n nfin=50 asej={50*aj} adej={50*aj}
Nmnc  kc nb vss vss nmos_lvt l=200n nfin=50 asej={50*aj} adej={50*aj}
Nmnk  nk nk nb vss nmos_slvt l=200n nfin=50 asej={50*aj} adej={50*aj}
Nmkc  pb nk kc vss nmos_slvt l=200n nfin=50 asej={50*aj} adej={50*aj}
Nmpb  pb pb vdd vdd pmos_lvt l=200n nfin=50 asej={50*aj} adej={50*aj}
Cnb   nb vss {100f*cspread}
Cpb   pb vdd {100f*cspread}

* ---- dump nodes ----
Nmdn  dpn dpn vss vss nmos_rvt l=20n nfin=20 asej={20*aj} adej={20*aj}
Nmdp  dnn dnn vdd vdd pmos_rvt l=20n nfin=20 asej={20*aj} adej={20*aj}

* ---- csel steering of the two buses ----
Ncpa  bp cselb lfa vdd pmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Ncpb  bp csel  lfb vdd pmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Ncna  bn csel  lfa vss nmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Ncnb  bn cselb lfb vss nmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj}

* ---- common logic: sgnb, enp = en.sgnb, enn = en.sgn ----
Nsgp  sgnb sgn vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nsgn  sgnb sgn vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nepa  enpb en   vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nepb  enpb sgnb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nepc  enpb en   xep vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nepd  xep  sgnb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nepe  enp  enpb vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nepf  enp  enpb vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nena  ennb en   vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nenb  ennb sgn  vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nenc  ennb en   xen vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nend  xen  sgn  vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nene  enn  ennb vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nenf  enn  ennb vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}

* ---- bit 0 (logic 2 fins): 1 unit(s), source 2 fins, sink 2 fins, switches 1 fin(s) ----
Nu0p  sp0 pb vdd vdd pmos_lvt l=200n nfin=4 asej={4*aj} adej={4*aj}
Nu0n  sn0 nb vss vss nmos_lvt l=200n nfin=4 asej={4*aj} adej={4*aj}
Nw0po sp0 pon0 bp  vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nw0pd sp0 pdm0 dpn vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nw0no sn0 non0 bn  vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nw0nd sn0 ndm0 dnn vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
* pon0 = nand(enp, d0); pdm0 = not pon0
Ng0a  pon0 enp vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng0b  pon0 d0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng0c  pon0 enp xp0 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng0d  xp0  d0 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng0e  pdm0 pon0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng0f  pdm0 pon0 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* ndm0 = nand(enn, d0); non0 = not ndm0
Nh0a  ndm0 enn vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh0b  ndm0 d0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh0c  ndm0 enn xn0 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh0d  xn0  d0 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh0e  non0 ndm0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh0f  non0 ndm0 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}

* ---- bit 1 (logic 2 fins): 2 unit(s), source 4 fins, sink 4 fins, switches 2 fin(s) ----
Nu1p  sp1 pb vdd vdd pmos_lvt l=200n nfin=8 asej={8*aj} adej={8*aj}
Nu1n  sn1 nb vss vss nmos_lvt l=200n nfin=8 asej={8*aj} adej={8*aj}
Nw1po sp1 pon1 bp  vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nw1pd sp1 pdm1 dpn vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nw1no sn1 non1 bn  vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nw1nd sn1 ndm1 dnn vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* pon1 = nand(enp, d1); pdm1 = not pon1
Ng1a  pon1 enp vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng1b  pon1 d1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng1c  pon1 enp xp1 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng1d  xp1  d1 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng1e  pdm1 pon1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng1f  pdm1 pon1 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* ndm1 = nand(enn, d1); non1 = not ndm1
Nh1a  ndm1 enn vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh1b  ndm1 d1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh1c  ndm1 enn xn1 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh1d  xn1  d1 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh1e  non1 ndm1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh1f  non1 ndm1 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}

* ---- bit 2 (logic 2 fins): 4 unit(s), source 8 fins, sink 8 fins, switches 4 fin(s) ----
Nu2p  sp2 pb vdd vdd pmos_lvt l=200n nfin=16 asej={16*aj} adej={16*aj}
Nu2n  sn2 nb vss vss nmos_lvt l=200n nfin=16 asej={16*aj} adej={16*aj}
Nw2po sp2 pon2 bp  vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nw2pd sp2 pdm2 dpn vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nw2no sn2 non2 bn  vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nw2nd sn2 ndm2 dnn vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
* pon2 = nand(enp, d2); pdm2 = not pon2
Ng2a  pon2 enp vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng2b  pon2 d2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng2c  pon2 enp xp2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng2d  xp2  d2 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng2e  pdm2 pon2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ng2f  pdm2 pon2 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* ndm2 = nand(enn, d2); non2 = not ndm2
Nh2a  ndm2 enn vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh2b  ndm2 d2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh2c  ndm2 enn xn2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh2d  xn2  d2 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh2e  non2 ndm2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nh2f  non2 ndm2 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}

* ---- bit 3 (logic 4 fins): 8 unit(s), source 16 fins, sink 16 fins, switches 8 fin(s) ----
Nu3p  sp3 pb vdd vdd pmos_lvt l=200n nfin=32 asej={32*aj} adej={32*aj}
Nu3n  sn3 nb vss vss nmos_lvt l=200n nfin=32 asej={32*aj} adej={32*aj}
Nw3po sp3 pon3 bp  vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nw3pd sp3 pdm3 dpn vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nw3no sn3 non3 bn  vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nw3nd sn3 ndm3 dnn vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
* pon3 = nand(enp, d3); pdm3 = not pon3
Ng3a  pon3 enp vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ng3b  pon3 d3 vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ng3c  pon3 enp xp3 vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ng3d  xp3  d3 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ng3e  pdm3 pon3 vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ng3f  pdm3 pon3 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
* ndm3 = nand(enn, d3); non3 = not ndm3
Nh3a  ndm3 enn vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh3b  ndm3 d3 vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh3c  ndm3 enn xn3 vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh3d  xn3  d3 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh3e  non3 ndm3 vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nh3f  non3 ndm3 vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}

* ---- bit 4 (logic 8 fins): 16 unit(s), source 32 fins, sink 32 fins, switches 16 fin(s) ----
Nu4p  sp4 pb vdd vdd pmos_lvt l=200n nfin=64 asej={64*aj} adej={64*aj}
Nu4n  sn4 nb vss vss nmos_lvt l=200n nfin=64 asej={64*aj} adej={64*aj}
Nw4po sp4 pon4 bp  vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nw4pd sp4 pdm4 dpn vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nw4no sn4 non4 bn  vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nw4nd sn4 ndm4 dnn vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
* pon4 = nand(enp, d4); pdm4 = not pon4
Ng4a  pon4 enp vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Ng4b  pon4 d4 vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Ng4c  pon4 enp xp4 vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Ng4d  xp4  d4 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Ng4e  pdm4 pon4 vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Ng4f  pdm4 pon4 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
* ndm4 = nand(enn, d4); non4 = not ndm4
Nh4a  ndm4 enn vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nh4b  ndm4 d4 vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nh4c  ndm4 enn xn4 vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nh4d  xn4  d4 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nh4e  non4 ndm4 vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nh4f  non4 ndm4 vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}

* ---- bit 5 (logic 16 fins): 32 unit(s), source 64 fins, sink 64 fins, switches 32 fin(s) ----
Nu5p  sp5 pb vdd vdd pmos_lvt l=200n nfin=128 asej={128*aj} adej={128*aj}
Nu5n  sn5 nb vss vss nmos_lvt l=200n nfin=128 asej={128*aj} adej={128*aj}
Nw5po sp5 pon5 bp  vdd pmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nw5pd sp5 pdm5 dpn vdd pmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nw5no sn5 non5 bn  vss nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nw5nd sn5 ndm5 dnn vss nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
* pon5 = nand(enp, d5); pdm5 = not pon5
Ng5a  pon5 enp vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Ng5b  pon5 d5 vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Ng5c  pon5 enp xp5 vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Ng5d  xp5  d5 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Ng5e  pdm5 pon5 vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Ng5f  pdm5 pon5 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
* ndm5 = nand(enn, d5); non5 = not ndm5
Nh5a  ndm5 enn vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nh5b  ndm5 d5 vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nh5c  ndm5 enn xn5 vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nh5d  xn5  d5 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nh5e  non5 ndm5 vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nh5f  non5 ndm5 vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}

* ---- wire load on every local net ----
Cw_tm0 tm0 vss {cw}
Cw_tm1 tm1 vss {cw}
Cw_tm2 tm2 vss {cw}
Cw_tm3 tm3 vss {cw}
Cw_tm4 tm4 vss {cw}
Cw_nb nb vss {cw}
Cw_nk nk vss {cw}
Cw_tb0 tb0 vss {cw}
Cw_tb1 tb1 vss {cw}
Cw_tb2 tb2 vss {cw}
Cw_tb3 tb3 vss {cw}
Cw_tb4 tb4 vss {cw}
Cw_kc kc vss {cw}
Cw_pb pb vss {cw}
Cw_dpn dpn vss {cw}
Cw_dnn dnn vss {cw}
Cw_bp bp vss {cw}
Cw_bn bn vss {cw}
Cw_sgnb sgnb vss {cw}
Cw_enpb enpb vss {cw}
Cw_xep xep vss {cw}
Cw_enp enp vss {cw}
Cw_ennb ennb vss {cw}
Cw_xen xen vss {cw}
Cw_enn enn vss {cw}
Cw_sp0 sp0 vss {cw}
Cw_sn0 sn0 vss {cw}
Cw_pon0 pon0 vss {cw}
Cw_pdm0 pdm0 vss {cw}
Cw_ndm0 ndm0 vss {cw}
Cw_non0 non0 vss {cw}
Cw_xp0 xp0 vss {cw}
Cw_xn0 xn0 vss {cw}
Cw_sp1 sp1 vss {cw}
Cw_sn1 sn1 vss {cw}
Cw_pon1 pon1 vss {cw}
Cw_pdm1 pdm1 vss {cw}
Cw_ndm1 ndm1 vss {cw}
Cw_non1 non1 vss {cw}
Cw_xp1 xp1 vss {cw}
Cw_xn1 xn1 vss {cw}
Cw_sp2 sp2 vss {cw}
Cw_sn2 sn2 vss {cw}
Cw_pon2 pon2 vss {cw}
Cw_pdm2 pdm2 vss {cw}
Cw_ndm2 ndm2 vss {cw}
Cw_non2 non2 vss {cw}
Cw_xp2 xp2 vss {cw}
Cw_xn2 xn2 vss {cw}
Cw_sp3 sp3 vss {cw}
Cw_sn3 sn3 vss {cw}
Cw_pon3 pon3 vss {cw}
Cw_pdm3 pdm3 vss {cw}
Cw_ndm3 ndm3 vss {cw}
Cw_non3 non3 vss {cw}
Cw_xp3 xp3 vss {cw}
Cw_xn3 xn3 vss {cw}
Cw_sp4 sp4 vss {cw}
Cw_sn4 sn4 vss {cw}
Cw_pon4 pon4 vss {cw}
Cw_pdm4 pdm4 vss {cw}
Cw_ndm4 ndm4 vss {cw}
Cw_non4 non4 vss {cw}
Cw_xp4 xp4 vss {cw}
Cw_xn4 xn4 vss {cw}
Cw_sp5 sp5 vss {cw}
Cw_sn5 sn5 vss {cw}
Cw_pon5 pon5 vss {cw}
Cw_pdm5 pdm5 vss {cw}
Cw_ndm5 ndm5 vss {cw}
Cw_non5 non5 vss {cw}
Cw_xp5 xp5 vss {cw}
Cw_xn5 xn5 vss {cw}
.ends kc_dac
