* kc_cp -- cascoded, source-switched charge pump with csel steering of its output between the
*          two filter halves (Icp = 100 uA up and down)
*
* Ports
*   up, upb   up pulse from kc_pfd (active high) and its complement; upb drives the up switch.
*   dn, dnb   dn pulse from kc_pfd (active high) and its complement; dn drives the dn switch.
*   csel      correlation sign: 1 steers pump current into lfa, 0 into lfb. cselb: complement.
*             csel changes only between reference periods (no pulse on).
*   lfa, lfb  the two filter halves (kc_lf). Output compliance 0.20 .. 0.50 V.
*   ibias     bias input: kc_bias sinks 10 uA from this pin; a diode-connected pmos sits here.
*   vdd       vdd_cp supply line; vss ground.
*
* Topology
*   Up leg (pmos, sources current into the filter): vdd - Npsw (switch, gate upb) - node us -
*   Npsrc (current source, gate ibias) - node ud - two cascodes Npca (to lfa) and Npcb (to lfb).
*   Dn leg (nmos, sinks current): vss - Nnsw (switch, gate dn) - ns - Nnsrc (gate vbn) - nd -
*   cascodes Nnca (lfa) and Nncb (lfb).
*   The switches are at the current sources' sources: only the switch's own node (us, ns) sees
*   the switching edge, the filter sees the current through a cascode, and the pump draws current
*   only while a pulse is on. Npdm / Nndm are half-size dummies (source and drain tied to us / ns)
*   driven by the complementary signal, which take back the switch's channel charge and gate
*   feed-through at each edge.
*   Steering: the cascodes are switched, as in "A Wideband 2.4GHz Delta-Sigma Fractional-N PLL
*   with Calibrated Phase Noise Cancellation", section III.D: the on-side cascode gate sits at its
*   bias (vcp for the pmos, vcn for the nmos), the off-side gate at the rail that cuts it off (vdd,
*   vss). Four small inverters running between a rail and the cascode bias (Npga/Nnga ... Npnb/
*   Nnnb) make these gate voltages from csel and cselb. Since csel changes only between pulses,
*   the steering never cuts a current in flight.
*   Bias (all copied from the 10 uA at ibias, 40 uA static in all):
*   B1  ibias leg: Npsw1 (always on, replica of the switch) - Npsr1 - Npcr1 (gate vcp) - ibias,
*       with the gate of Npsr1 at ibias: a 1:10 replica of the up leg (the wide-swing, Sooch type
*       of cascode mirror), so Npsrc sees the same gate voltage and drain voltage as Npsr1 and
*       copies 10 x 10 uA = 100 uA while its cascode stays in saturation.
*   B2  Npsw2-Npsr2-Npcr2 copy 10 uA into the nmos reference Nncr2 (gate vcn) - Nnsr2 (gate vbn,
*       tied to Nncr2's drain) - Nnsw2 (always-on replica of the dn switch): a 1:10 replica of
*       the dn leg, so Nnsrc sinks 100 uA. The dn current thus goes through one more mirror than
*       the up current; both use cascoded replicas so the up/dn ratio is set by fin counts.
*   B3  Npsw3-Npsr3 (uncascoded) feed about 10 uA into the diode Nncd3: vcn, the nmos cascode bias.
*   B4  Nnsk4 (mirror of Nncd3) pulls about 10 uA through the pmos diode Npcd4: vcp, the pmos
*       cascode bias. B3 and B4 depend on ibias only (not on vcp), so there is no zero-current
*       state: if vcp were at vdd, B1 would starve, ibias would fall, B3/B4 would conduct more
*       and pull vcp down.
*   Decoupling: Cbp (ibias-vdd), Ccp (vcp-vdd), Cbn (vbn-vss), Ccn (vcn-vss).
*
* Sizes and why
*   Headroom sets everything: at 0.7 V and a filter at 0.50 V the up stack has 0.20 V for switch
*   + source + cascode (0.165 V at ss, 0.665 V), and at a filter at 0.20 V the dn stack has 0.20 V.
*   So every device runs at low current density (weak to moderate inversion, low saturation
*   voltage), with lvt current sources and cascodes.
*   Npsrc pmos_lvt l=40n nfin=100 (1 uA a fin); Nnsrc nmos_lvt l=40n nfin=60. Length 2x minimum
*     (conventions: current sources) for output resistance; fins chosen by a sizing sweep at tt:
*     60/40 fins left the up current 2.9 % low at 0.50 V and the dn current 1.7 % low at 0.20 V;
*     100/60 gives 2.0 % / 1.0 %; 150/100 gained only 0.5 % more for half again the capacitance.
*   Npca/Npcb pmos_lvt l=20n nfin=90; Nnca/Nncb nmos_lvt l=20n nfin=60. Minimum length and low
*     density for the lowest Vgs and saturation voltage (the cascodes' gain matters less than their
*     headroom); 30/20 fins left the cascodes in triode at the range ends. l=30n and 40n cascodes
*     were tried and were 0.1-0.5 % worse at the range ends (their higher Vgs costs headroom).
*   Npsw / Nnsw pmos_rvt / nmos_rvt l=20n nfin=60: rvt, not lvt, for leakage. With 40-fin lvt
*     switches the idle pump leaked 109 nA into the selected half at ss (125 C): 0.43 fC a
*     reference period, steered by csel like the pulse charge, so the calibration would read it
*     as a DAC gain error. rvt at 60 fins leaks 33 nA at ss (0.16 nA at tt) and drops less than
*     the 40-fin lvt did (13.5 mV up, 10 mV dn at 100 uA, tt, against 18 / 13 mV; 22 mV up at ss
*     against 28 mV); fewer fins cost compliance directly, since the drop comes off the 0.2 V
*     stack.
*   Npdm / Nndm rvt nfin=30: half the switch, the usual size for a dummy that absorbs the half of
*     the channel charge that goes to the switched node.
*   Replicas (B1, B2): one tenth of the leg devices (switch 6 rvt, source 10 (p) / 6 (n), cascode
*     9 (p) / 6 (n) fins), same flavours and lengths, so the leg-to-reference ratio is 10 in fins.
*   Nncd3 nmos_lvt l=30n nfin=1 and Npcd4 pmos_lvt l=30n nfin=1 (with Nnsk4 = Nncd3): diodes at
*     about 10x the current density of the legs, so vcn and vcp sit one Vgs plus about 0.1 V from
*     the rail: vcn = 0.42 V, vcp = 0.24 V at tt, which leaves ud about 0.18 V below vdd and nd
*     about 0.14 V above vss. Lengths 16n..60n and 1..3 fins were swept; 30n / 1 fin balanced the
*     up current at 0.5 V against the dn current at 0.2 V best at tt.
*   Steering inverters nfin=2, l=20n lvt: they only move cascode gates once a reference period.
*   Cbp = 1 pF, Cbn = 1 pF, Ccp = Ccn = 0.5 pF (times cspread): with 200 fF / 100 fF the switching
*     edges on us / ns kicked the source gates through Cgs and the pulse charge came out 3.3 % (up)
*     and 2.2 % (dn) below Icp x width (gain 0.0972 fC/ps); with these values the gain is
*     0.0997 fC/ps at tt. They also hold the cascode gates when the steering inverters draw charge.
*     Time constant about 1/gm(diode) x C, some 5-10 ns: settles in the start-up sequence.
*   Every local net carries the wire load cw. 32 transistors.
*
* Measured (benches/pfdcp, make pump CORNER=...; figures in build/pump/CORNER/results.txt):
*   tt: Icp up 100.2 uA, dn 100.4 uA at 0.35 V; up/dn mismatch +1.5 .. -2.8 % over 0.20-0.50 V;
*       PFD + pump gain 0.0997 fC/ps, static phase offset -0.3 ps; idle leakage 0.16 nA.
*   ss: mismatch +4.1 % at 0.20 V, -3.6 % at 0.425 V, -12.4 % at 0.50 V: at ss (0.665 V) the up
*       leg has 0.165 V and is out of compliance above about 0.45 V (not fixed, see
*       docs/failures/pump-up-compliance-ss.md). Idle leakage into the selected half 33 nA.
*   ff: mismatch within +0.9 / -1.1 %.
.param aj=1.19e-15
.param cw={0.15f*wirescale*cspread}
.subckt kc_cp up upb dn dnb csel cselb lfa lfb ibias vdd vss
* ---- B1: reference leg at the ibias pin (1/10 replica of the up leg)
Npsw1 ps1  vss  vdd  vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Npsr1 pd1  ibias ps1 vdd pmos_lvt l=40n nfin=10 asej={10*aj} adej={10*aj}
Npcr1 ibias vcp pd1  vdd pmos_lvt l=20n nfin=9 asej={9*aj} adej={9*aj}
* ---- B2: pmos copy into the nmos reference (1/10 replica of the dn leg)
Npsw2 ps2  vss  vdd  vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Npsr2 pd2  ibias ps2 vdd pmos_lvt l=40n nfin=10 asej={10*aj} adej={10*aj}
Npcr2 vbn  vcp  pd2  vdd pmos_lvt l=20n nfin=9 asej={9*aj} adej={9*aj}
Nncr2 vbn  vcn  nd2  vss nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nnsr2 nd2  vbn  ns2  vss nmos_lvt l=40n nfin=6 asej={6*aj} adej={6*aj}
Nnsw2 ns2  vdd  vss  vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
* ---- B3: nmos cascode bias vcn (diode at higher current density)
Npsw3 ps3  vss  vdd  vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Npsr3 vcn  ibias ps3 vdd pmos_lvt l=40n nfin=10 asej={10*aj} adej={10*aj}
Nncd3 vcn  vcn  vss  vss nmos_lvt l=30n nfin=1 asej={1*aj} adej={1*aj}
* ---- B4: pmos cascode bias vcp (diode at higher current density)
Npcd4 vcp  vcp  vdd  vdd pmos_lvt l=30n nfin=1 asej={1*aj} adej={1*aj}
Nnsk4 vcp  vcn  vss  vss nmos_lvt l=30n nfin=1 asej={1*aj} adej={1*aj}
* ---- bias decoupling
Cbp ibias vdd {1p*cspread}
Ccp vcp   vdd {500f*cspread}
Cbn vbn   vss {1p*cspread}
Ccn vcn   vss {500f*cspread}
* ---- cascode gate steering (csel=1: a-cascodes on; csel=0: b-cascodes on)
Npga gpa  csel  vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nnga gpa  csel  vcp vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Npgb gpb  cselb vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nngb gpb  cselb vcp vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Npna gna  cselb vcn vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nnna gna  cselb vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Npnb gnb  csel  vcn vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nnnb gnb  csel  vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* ---- up leg: source switch, dummy, current source, steered cascodes
Npsw  us   upb  vdd vdd pmos_rvt l=20n nfin=60 asej={60*aj} adej={60*aj}
Npdm  us   up   us  vdd pmos_rvt l=20n nfin=30 asej={30*aj} adej={30*aj}
Npsrc ud   ibias us vdd pmos_lvt l=40n nfin=100 asej={100*aj} adej={100*aj}
Npca  lfa  gpa  ud  vdd pmos_lvt l=20n nfin=90 asej={90*aj} adej={90*aj}
Npcb  lfb  gpb  ud  vdd pmos_lvt l=20n nfin=90 asej={90*aj} adej={90*aj}
* ---- dn leg
Nnsw  ns   dn   vss vss nmos_rvt l=20n nfin=60 asej={60*aj} adej={60*aj}
Nndm  ns   dnb  ns  vss nmos_rvt l=20n nfin=30 asej={30*aj} adej={30*aj}
Nnsrc nd   vbn  ns  vss nmos_lvt l=40n nfin=60 asej={60*aj} adej={60*aj}
Nnca  lfa  gna  nd  vss nmos_lvt l=20n nfin=60 asej={60*aj} adej={60*aj}
Nncb  lfb  gnb  nd  vss nmos_lvt l=20n nfin=60 asej={60*aj} adej={60*aj}
* ---- wire loads on local nets
Cw_ps1 ps1 vss {cw}
Cw_pd1 pd1 vss {cw}
Cw_ps2 ps2 vss {cw}
Cw_pd2 pd2 vss {cw}
Cw_vbn vbn vss {cw}
Cw_nd2 nd2 vss {cw}
Cw_ns2 ns2 vss {cw}
Cw_ps3 ps3 vss {cw}
Cw_vcn vcn vss {cw}
Cw_vcp vcp vss {cw}
Cw_gpa gpa vss {cw}
Cw_gpb gpb vss {cw}
Cw_gna gna vss {cw}
Cw_gnb gnb vss {cw}
Cw_us  us  vss {cw}
Cw_ud  ud  vss {cw}
Cw_ns  ns  vss {cw}
Cw_nd  nd  vss {cw}
.ends kc_cp
