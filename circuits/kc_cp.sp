* kc_cp -- cascoded, source-switched charge pump with csel steering of its output between the
*          two filter halves (Icp = 100 uA up and down)
*
* Ports
*   up, upb   up pulse from kc_pfd (active high) and its complement; upb drives the up switch.
*   dn, dnb   dn pulse from kc_pfd (active high) and its complement; dn drives the dn switch.
*   csel      correlation sign: 1 steers pump current into lfa, 0 into lfb. cselb: complement.
*             csel changes only between reference periods (no pulse on).
*   lfa, lfb  the two filter halves (kc_lf). Output compliance: the control window 0.28 .. 0.42 V
*             (the project's design constant from the issue "Analog margins" on), at every corner.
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
*   Bias (all copied from the 10 uA at ibias, 60 uA static in all):
*   B1  ibias leg: Npsw1 (always on, replica of the switch) - Npsr1 - Npcr1 (gate vcp) - ibias,
*       with the gate of Npsr1 at ibias: a 1:10 replica of the up leg (the wide-swing, Sooch type
*       of cascode mirror), so Npsrc sees the same gate voltage and drain voltage as Npsr1 and
*       copies 10 x 10 uA = 100 uA while its cascode stays in saturation.
*   B2  Npsw2-Npsr2-Npcr2 copy 3 x 10 uA = 30 uA into the nmos reference Nncr2 (gate vcn) - Nnsr2
*       (gate vbn, tied to Nncr2's drain) - Nnsw2 (always-on replica of the dn switch): a 3:10
*       replica of the dn leg, so Nnsrc sinks 100 uA. The dn current thus goes through one more
*       mirror than the up current; both use cascoded replicas so the up/dn ratio is set by fin
*       counts. B2 runs at 30 uA, not 10, so that its two replicas (Npsr2, Nnsr2), whose offsets
*       set the up/dn ratio, are three times larger.
*   B3  Npsw3-Npsr3 (uncascoded) feed about 10 uA into the diode Nncd3: vcn, the nmos cascode bias.
*   B4  Nnsk4 (mirror of Nncd3) pulls about 10 uA through the pmos diode Npcd4: vcp, the pmos
*       cascode bias. B3 and B4 depend on ibias only (not on vcp), so there is no zero-current
*       state: if vcp were at vdd, B1 would starve, ibias would fall, B3/B4 would conduct more
*       and pull vcp down.
*   Decoupling: Cbp (ibias-vdd), Ccp (vcp-vdd), Cbn (vbn-vss), Ccn (vcn-vss).
*
* Sizes and why
*   Headroom: with the control window 0.28 .. 0.42 V the up stack (switch + source + cascode) has
*   vdd - 0.42 V = 0.28 V at tt and 0.245 V at ss (0.665 V), the dn stack 0.28 V at every corner
*   (the old 0.20 .. 0.50 V window left 0.20 V and 0.165 V at ss). The current sources spend the
*   difference on length (matching), the cascodes on fins (saturation at the window's ends).
*   Mismatch sets the sources' and replicas' length (the design note "Mismatch and noise: how the
*   project applies the specification", section Mismatch: sigma = 15 mV * sqrt(20 nm / (nfin * L))).
*   The up/dn ratio sees the offsets of Npsrc, Npsr2, Nnsr2 and Nnsrc only (Npsr1 moves both legs
*   alike). With l=40n and B2 at 10 uA the ratio's sigma was 8.5 % (tt; Nnsr2 alone 6.5 %, Npsr2
*   4.8 %), from a one-device-at-a-time DC run at 0.35 V (+1 sigma each, added in quadrature).
*   Npsrc pmos_lvt l=120n nfin=150; Nnsrc nmos_lvt l=120n nfin=90 (6x minimum length, 1.5x the fins
*     of before): with B2 at 30 uA the ratio's sigma is 2.2 % at tt, 1.7 % at ss, 2.9 % at ff (the
*     same DC run; at ss one op of that run, kc_bias's Nco1, jumped and is left out). l=80n gave
*     3.1 / 2.2 / 4.1 %. 100 / 60 fins at l=120n matched as well for mismatch but left the up source
*     at ss at the edge of saturation (0.13 V, ud moved 9 mV over the window and the up current 2.8 %):
*     +2.35 / -1.50 % at 0.28 / 0.42 V at ss, against +1.32 / -1.83 % with 150 / 90 (the lower
*     density's lower saturation voltage). The larger us / ns (their charge reaches the filter as the
*     tail after each pulse) did not move the static phase offset: 3 sigma 6.06 against 6.21 ps at
*     tt, 8.79 against 8.73 ps at ss (benches/pump/run.sh; development runs on the pump of 4a28941 and of 5f9a4fe, not kept).
*   Npca/Npcb pmos_lvt l=20n nfin=180; Nnca/Nncb nmos_lvt l=20n nfin=120. Minimum length and low
*     density for the lowest Vgs and saturation voltage at the window's ends. Tried and rejected:
*     l=40n cascodes of 360 / 120 fins matched as well in DC (within 1.5 %), but their gate charge
*     was too much for the 2-fin steering inverters: the cascode gate followed ud up at each pulse,
*     the up current took 90 ps to reach 80 uA, and the static phase offset went to +16.8 ps (tt).
*   Npsw / Nnsw pmos_rvt / nmos_rvt l=20n nfin=60: rvt, not lvt, for leakage. With 40-fin lvt
*     switches the idle pump leaked 109 nA into the selected half at ss (125 C): 0.43 fC a
*     reference period, steered by csel like the pulse charge, so the calibration would read it
*     as a DAC gain error. rvt at 60 fins leaks 33 nA at ss (0.16 nA at tt).
*   Npdm / Nndm rvt nfin=30: half the switch, the usual size for a dummy that absorbs the half of
*     the channel charge that goes to the switched node.
*   Replicas: B1 one tenth of the up leg (switch 6 rvt, source 15, cascode 18 fins), B2 three
*     tenths of the dn leg (switch 18, source 27, cascode 36 fins) fed by a pmos copy three times
*     B1's (switch 18, source 45, cascode 54 fins), same flavours and lengths, so every ratio is
*     one of fins. B3's source Npsr3 = Npsr1 (15 fins, 10 uA).
*   Nncd3 nmos_lvt l=30n nfin=1 (and Nnsk4 = Nncd3) and Npcd4 pmos_lvt l=30n nfin=3: diodes at a
*     higher current density than the legs, so vcn sits one Vgs plus about 0.1 V above vss and vcp
*     about one Vgs below vdd; Npcd4 at 3 fins (1 before) raises vcp so that ud sits at 0.58 V at tt
*     and 0.51 V at ss: the up cascode keeps about 0.09 V at 0.42 V and ss, the source 0.13 V.
*     (1 fin: ud 0.41 V at ss and the up/dn mismatch -3.0 % at 0.42 V, the cascode in triode.)
*     2 fins on Nncd3 (a lower vcn) put nd at 0.09 V at tt and pushed the dn source into triode
*     (ss: -4.7 % dn at 0.28 V).
*   Steering inverters nfin=2 at the rails (Npga, Npgb, Nnna, Nnnb) and nfin=8 on the side that
*     ties a cascode gate to its bias (Nnga, Nngb to vcp; Npna, Npnb to vcn), l=20n lvt: with 2
*     fins there the on-side cascode gate rose with ud at each pulse (its gate charge through a
*     weak inverter) and the up current rose slowly (docs/failures/cp-cascode-gate-steering.md).
*   Cbp = 1 pF, Cbn = 1 pF, Ccp = Ccn = 0.5 pF (times cspread): they hold the source and cascode
*     gates against the switching edges on us / ns and the steering inverters' charge.
*     Time constant about 1/gm(diode) x C, some 5-10 ns: settles in the start-up sequence.
*   Every local net carries the wire load cw. 32 transistors.
*
* Measured (schematic, ngspice, 2026-12-19):
*   DC, up and dn currents at the steered half (benches/pfdcp/pump_dc.sp, make pump CORNER=...
*   PUMP_BENCHES="dc gain"; development runs on the netlists of 5f9a4fe, not kept), up/dn mismatch at 0.28 /
*   0.35 / 0.42 V:
*     tt +0.63 / -0.07 / -0.80 %   (Icp up 99.9, dn 100.0 uA at 0.35 V)
*     ss +1.32 / -0.02 / -1.83 %   (up 99.3, dn 99.4 uA)
*     ff +0.57 / -0.16 / -0.91 %   (up 100.4, dn 100.5 uA)
*   (the pump before this redesign, circuits of 3b2172c, development runs not kept: tt +0.25 / -0.20 / -0.73, ss
*   +0.73 / -0.63 / -3.30, ff +0.20 / -0.19 / -0.56 %). Outside the window, for the record: ss +5.2 %
*   at 0.20 V and -10.4 % at 0.50 V; tt +2.3 / -2.2 %, ff +1.6 / -1.8 %.
*   Idle leakage into the selected half: 0.14 nA at tt, 33 nA at ss (the rvt switches at 125 C).
*   PFD + pump (benches/pfdcp/pfdcp_gain.sp, same folders): gain 0.0981 / 0.0984 / 0.0975 fC/ps,
*   static phase offset -2.1 / -3.2 / -1.1 ps, pump power (with kc_bias's pump share) 45.0 / 42.0 /
*   47.6 uW at tt / ss / ff (29.9 uW at tt before: B2 now draws 30 uA, not 10).
*   Mismatch (benches/pump/run.sh, make pump-mc CORNER=..., seeds 1..20, delvtrand on every
*   transistor of kc_pfd, kc_cp and kc_bias; development runs on the netlists of 5f9a4fe, not kept): static phase
*   offset mean / sample sigma / |mean| + 3 sigma = -1.87 / 1.45 / 6.21 ps (tt), -3.26 / 1.83 / 8.73 ps
*   (ss), -1.22 / 1.23 / 4.92 ps (ff); before this redesign -1.77 / 6.23 / 20.47, -2.93 / 7.40 /
*   25.13, -0.61 / 5.43 / 16.91 ps (the same bench and seeds on the circuits of 3b2172c, development runs not kept).
.param aj=1.19e-15
.param cw={0.15f*wirescale*cspread}
.subckt kc_cp up upb dn dnb csel cselb lfa lfb ibias vdd vss
* ---- B1: reference leg at the ibias pin (1/10 replica of the up leg)
Npsw1 ps1  vss  vdd  vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Npsr1 pd1  ibias ps1 vdd pmos_rvt l=60n nfin=40 asej={40*aj} adej={40*aj}
Npcr1 ibias vcp pd1  vdd pmos_lvt l=20n nfin=18 asej={18*aj} adej={18*aj}
* ---- B2: pmos copy (3 x B1) into the nmos reference (3/10 replica of the dn leg)
Npsw2 ps2  vss  vdd  vdd pmos_rvt l=20n nfin=18 asej={18*aj} adej={18*aj}
Npsr2 pd2  ibias ps2 vdd pmos_rvt l=60n nfin=120 asej={120*aj} adej={120*aj}
Npcr2 vbn  vcp  pd2  vdd pmos_lvt l=20n nfin=54 asej={54*aj} adej={54*aj}
Nncr2 vbn  vcn  nd2  vss nmos_lvt l=20n nfin=72 asej={72*aj} adej={72*aj}
Nnsr2 nd2  vbn  ns2  vss nmos_rvt l=60n nfin=72 asej={72*aj} adej={72*aj}
Nnsw2 ns2  vdd  vss  vss nmos_rvt l=20n nfin=18 asej={18*aj} adej={18*aj}
* ---- B3: nmos cascode bias vcn (diode at higher current density)
Npsw3 ps3  vss  vdd  vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Npsr3 vcn  ibias ps3 vdd pmos_rvt l=60n nfin=40 asej={40*aj} adej={40*aj}
Nncd3 vcn  vcn  vss  vss nmos_lvt l=30n nfin=2 asej={2*aj} adej={2*aj}
* ---- B4: pmos cascode bias vcp (diode at higher current density)
Npcd4 vcp  vcp  vdd  vdd pmos_lvt l=30n nfin=2 asej={2*aj} adej={2*aj}
Nnsk4 vcp  vcn  vss  vss nmos_lvt l=30n nfin=2 asej={2*aj} adej={2*aj}
* ---- bias decoupling
Cbp ibias vdd {1p*cspread}
Ccp vcp   vdd {500f*cspread}
Cbn vbn   vss {1p*cspread}
Ccn vcn   vss {500f*cspread}
* ---- cascode gate steering (csel=1: a-cascodes on; csel=0: b-cascodes on)
Npga gpa  csel  vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nnga gpa  csel  vcp vss nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Npgb gpb  cselb vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nngb gpb  cselb vcp vss nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Npna gna  cselb vcn vdd pmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nnna gna  cselb vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Npnb gnb  csel  vcn vdd pmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nnnb gnb  csel  vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* ---- up leg: source switch, dummy, current source, steered cascodes
Npsw  us   upb  vdd vdd pmos_rvt l=20n nfin=60 asej={60*aj} adej={60*aj}
Npdm  us   up   us  vdd pmos_rvt l=20n nfin=30 asej={30*aj} adej={30*aj}
Npsrc ud   ibias us vdd pmos_rvt l=60n nfin=400 asej={400*aj} adej={400*aj}
Npca  lfa  gpa  ud  vdd pmos_lvt l=20n nfin=180 asej={180*aj} adej={180*aj}
Npcb  lfb  gpb  ud  vdd pmos_lvt l=20n nfin=180 asej={180*aj} adej={180*aj}
* ---- dn leg
Nnsw  ns   dn   vss vss nmos_rvt l=20n nfin=60 asej={60*aj} adej={60*aj}
Nndm  ns   dnb  ns  vss nmos_rvt l=20n nfin=30 asej={30*aj} adej={30*aj}
Nnsrc nd   vbn  ns  vss nmos_rvt l=60n nfin=240 asej={240*aj} adej={240*aj}
Nnca  lfa  gna  nd  vss nmos_lvt l=20n nfin=240 asej={240*aj} adej={240*aj}
Nncb  lfb  gnb  nd  vss nmos_lvt l=20n nfin=240 asej={240*aj} adej={240*aj}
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
