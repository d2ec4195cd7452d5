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
*   ibias     bias input: kc_bias sinks 40 uA from this pin (10 uA before the issue "A clock for a real clock
*             tree"); a diode-connected pmos sits here.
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
*   Bias (all copied from the 40 uA at ibias, 90 uA static in all):
*   B1  ibias leg: Npsw1 (always on, replica of the switch) - Npsr1 - Npcr1 (gate vcp) - ibias,
*       with the gate of Npsr1 at ibias: a 4:10 replica of the up leg (the wide-swing, Sooch type
*       of cascode mirror), so Npsrc sees the same gate voltage and drain voltage as Npsr1 and
*       copies 2.5 x 40 uA = 100 uA while its cascode stays in saturation.
*   B2  Npsw2-Npsr2-Npcr2 copy 0.75 x 40 uA = 30 uA into the nmos reference Nncr2 (gate vcn) - Nnsr2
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
*   Saturation margins (the issue "A clock for a real clock tree", repair 2; Vds - Vdsat, BSIM-CMG's vdssat,
*   from the pump bench's DC deck, benches/pump/sat_deck.sh). The sizes before it (sources pmos_lvt l=120n
*   150 fins and nmos_lvt l=120n 90 fins, dn cascodes 120 fins, Npcd4 3 fins, Nncd3 = Nnsk4 1 fin) left at
*   ss the up source at -106 mV at every control voltage (Vds 0.13 against Vdsat 0.23 V, gm/gds 2.7), its
*   replicas Npsr1/Npsr2 at -98 / -100 mV, the up cascode at -35 mV at 0.42 V and the dn cascode at -36 mV at
*   0.28 V (the ss lock voltage is 0.29 V); at tt the up source and replicas -55 to -58 mV. The sources' Vdsat
*   came down with their current density (more fins, shorter): at ss a pmos_lvt of 0.25 uA a fin at l=60n has
*   Vdsat 0.137 V against 0.22 V at 0.7 uA a fin and l=120n (sizing runs, kc_cp alone). rvt, not lvt: the B1
*   replica (the wide-swing mirror) needs Vsg(Npsr1) >= Vds(Npsr1) + Vds(Npcr1) + the switch's drop, and at
*   the same density rvt gives 60 mV more Vsg for the same Vdsat (ss, l=60n: Vsg - Vdsat 0.12 against 0.06 V).
*   The stack's floor: BSIM-CMG's vdssat does not fall below about 0.11-0.12 V for a pmos at ss (125 C) at any
*   density (0.112 V at l=20n, 0.12 V at l=200n; tt about 0.075 V), so a switch, a source and a cascode need
*   about 0.25 V at least, and the up stack has 0.245 V at ss at 0.42 V: the up cascode cannot be in saturation
*   at the window's top at ss with any sizes (docs/failures/pump-headroom-ss.md). ud is placed for the source:
*   the source keeps its margin at every voltage and corner, and the up cascode leaves saturation at ss above
*   about 0.353 V (the ss lock voltages are 0.288 / 0.324 / 0.352 V at words 12.8 / 16.4 / 19.2 on this
*   design's ss fit, docs/loop.md).
*   Npsrc pmos_rvt l=60n nfin=400; Nnsrc nmos_rvt l=60n nfin=240: area (nfin x L) 24000 and 14400 fin-nm
*     against 18000 and 10800 before. Replicas at l=60n and the legs' density: Npsr1 160 fins (B1, 40 uA),
*     Npsr2 120 (B2, 30 uA), Npsr3 40 (B3, 10 uA), Nnsr2 72 (30 uA). B1 at 40 uA, not 10: Npsr1's offset moves
*     both legs alike, so it enters the pump-to-DAC current ratio in full, and at the lower density gm / I
*     is higher; with B1 at 10 uA (Npsr1 40 fins) that ratio's sigma at ff was 4.4 % and the DAC's trim no
*     longer covered 3 sigma plus the 5 % preset at ff (margin -0.15 %, benches/dac/mismatch.sh ff, 30 seeds;
*     Npsr1 alone 3.3 % a sigma in a one-device DC run, Nnsr2 1.3 %, Npsr2 1.0 %, Nnsrc 0.7 %, Npsrc 0.5 %). At
*     40 uA: 3.67 % with the cover's margins 7.8 / 2.9 % (the same bench, development run on these netlists).
*     Tried instead: every source at l=120n with twice the fins (four times the area, the same density):
*     the ratio's part of Npsr1 halved, but the static phase offset went to -7.8 ps nominal and spe_3sigma to
*     13.7 ps at ss (10.3 at tt; the pump bench, development runs): the larger us / ud slow the pulse's
*     current. Margins (the pump bench's DC deck, the bench's figures in benches/pump/README.md): up source
*     +19.6 / +7.1 / +21.2 mV at 0.42 V at tt / ss / ff; dn source +18.0 / +19.8 / +16.1 mV at 0.28 V.
*   (Before: Npsrc pmos_lvt l=120n nfin=150; Nnsrc nmos_lvt l=120n nfin=90, chosen for matching: with B2 at
*     30 uA the ratio's sigma was 2.2 % at tt, 1.7 % at ss, 2.9 % at ff in a one-device-at-a-time DC run.)
*   Npca/Npcb pmos_lvt l=20n nfin=180; Nnca/Nncb nmos_lvt l=20n nfin=240 (120 before: the dn cascode's Vdsat
*     0.102 V at ss, 0.093 V at 240 fins, and with nd raised (Nncd3) it keeps +23 mV at 0.28 V at ss, +78 at
*     tt, +117 at ff; B2's nmos cascode Nncr2 72 fins, 3/10 of it). Minimum length and low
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
*   Replicas: B1 four tenths of the up leg (switch 24 rvt, source 160, cascode 72 fins), B2 three
*     tenths of the dn leg (switch 18, source 72, cascode 72 fins) fed by a pmos copy of three tenths
*     of the up leg (switch 18, source 120, cascode 54 fins), same flavours and lengths, so every ratio is
*     one of fins. B3's source Npsr3 a tenth of the up leg (40 fins, 10 uA). (Before the issue "A clock for
*     a real clock tree": B1 6 / 15 / 18 fins at 10 uA, Nnsr2 27, Nncr2 36, Npsr2 45, Npsr3 15, at l=120n.)
*   Nncd3 nmos_lvt l=30n nfin=2 (and Nnsk4 = Nncd3) and Npcd4 pmos_lvt l=25n nfin=2: diodes at a higher
*     current density than the legs, so vcn sits one Vgs plus about 0.1 V above vss and vcp about one Vgs
*     below vdd. Npcd4 places ud, and with it the split of the up stack between source and cascode: at ss the
*     two cannot both be saturated at 0.42 V, and l=25n leaves the up source +7 mV at 0.42 V and the cascode
*     saturated up to 0.352 V, the highest ss lock voltage over words 12.8 to 19.2 (0.288 / 0.324 / 0.352 V,
*     kcsim's band search on this design's ss fit). l=30n: source +17 mV at 0.42 V, cascode saturated up to
*     0.34 V only (-12 mV at 0.352 V); 3 fins at l=30n: cascode up to 0.38 V but the source -15 mV at 0.42 V
*     and -5 mV at 0.28 V (DC deck, kc_cp with kc_bias, ss). Nncd3 at 2 fins puts nd so that source and
*     cascode share the dn stack (ss, 0.28 V: +19 and +23 mV); 3 fins left the dn source at -15 mV (ss), 1 fin
*     (before) the cascode in triode (-36 mV). (Before this issue's repair: Npcd4 3 fins l=30n, Nncd3 1 fin;
*     1 fin on Npcd4 had put ud at 0.41 V at ss and the up/dn mismatch at -3.0 % at 0.42 V.)
*   B1's replica cascode Npcr1 stays below its Vdsat at ss (-23 mV; +96 mV at tt, +172 at ff):
*     Vsg(Npsr1) 0.27 V at ss is less than the source's and the cascode's Vdsat together (docs/failures/
*     pump-headroom-ss.md); its drain is the ibias pin, so it sets only how well pd1 copies ud at ss.
*   Steering inverters nfin=2 at the rails (Npga, Npgb, Nnna, Nnnb) and nfin=8 on the side that
*     ties a cascode gate to its bias (Nnga, Nngb to vcp; Npna, Npnb to vcn), l=20n lvt: with 2
*     fins there the on-side cascode gate rose with ud at each pulse (its gate charge through a
*     weak inverter) and the up current rose slowly (docs/failures/cp-cascode-gate-steering.md).
*   Cbp = 1 pF, Cbn = 1 pF, Ccp = Ccn = 0.5 pF (times cspread): they hold the source and cascode
*     gates against the switching edges on us / ns and the steering inverters' charge.
*     Time constant about 1/gm(diode) x C, some 5-10 ns: settles in the start-up sequence.
*   Every local net carries the wire load cw. 32 transistors.
*
* Measured on the sizes before the saturation-margin repair (schematic, ngspice, 2026-12-19; the new sizes'
*   figures: benches/pump/README.md, "Saturation margins"):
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
* ---- B1: reference leg at the ibias pin (4/10 replica of the up leg, 40 uA)
Npsw1 ps1  vss  vdd  vdd pmos_rvt l=20n nfin=24 asej={24*aj} adej={24*aj}
Npsr1 pd1  ibias ps1 vdd pmos_rvt l=60n nfin=160 asej={160*aj} adej={160*aj}
Npcr1 ibias vcp pd1  vdd pmos_lvt l=20n nfin=72 asej={72*aj} adej={72*aj}
* ---- B2: pmos copy (3/10 of the up leg) into the nmos reference (3/10 replica of the dn leg)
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
Npcd4 vcp  vcp  vdd  vdd pmos_lvt l=25n nfin=2 asej={2*aj} adej={2*aj}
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
