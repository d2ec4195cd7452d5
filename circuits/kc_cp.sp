* kc_cp -- cascoded, source-switched charge pump with csel steering of its output between the
*          two filter halves (Icp = 100 uA up and down)
*
* Ports
*   up, upb   up pulse from kc_pfd (active high) and its complement; upb drives the up switch.
*   dn, dnb   dn pulse from kc_pfd (active high) and its complement; dn drives the dn switch.
*   csel      correlation sign: 1 steers pump current into lfa, 0 into lfb. cselb: complement.
*             csel changes only between reference periods (no pulse on).
*   lfa, lfb  the two filter halves (kc_lf). Output compliance (every current source and cascode at least
*             3 sigma of its own mismatch above its Vdsat): the control window 0.28 .. 0.42 V (the project's
*             design constant from the issue "Analog margins" on) at tt and ff, 0.28 .. 0.37 V at ss, where the
*             up cascodes leave saturation above about 0.389 V (below, "Headroom"); the ss lock voltages are
*             0.288 .. 0.352 V.
*   ibias     bias input: kc_bias sinks 40 uA from this pin (10 uA before the issue "A clock for a real clock
*             tree"); B1's pmos replica diode sits here (Npcr1's drain and Rls, below).
*   vdd       vdd_cp supply line; vss ground.
*
* Topology
*   Up leg (pmos, sources current into the filter): vdd - Npsw (switch, gate upb) - node us -
*   Npsrc (current source, gate pg) - node ud - two cascodes Npca (to lfa) and Npcb (to lfb).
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
*   Bias (all copied from the 40 uA at ibias, 120 uA static in all):
*   B1  ibias leg: Npsw1 (always on, replica of the switch) - Npsr1 - Npcr1 (gate vcp) - ibias, and
*       Npls (a pmos_sram diode from vdd at pg) - Rls - ibias: the gate line pg of every pmos source sits
*       I(Npls) x Rls (about 0.1 V) above the ibias pin. Npsr1 (gate pg) is a replica of the up leg (the
*       wide-swing, Sooch type of cascode mirror) whose diode connection runs through Npcr1 and Rls, so that
*       Vsd(Npsr1) + Vsd(Npcr1) = Vsg(Npsr1) + I(Npls) Rls: the level shift gives B1's source and cascode
*       the room that Vsg alone does not give at ss (below). Npsrc sees the same gate voltage and drain
*       voltage as Npsr1 and copies 1200 / 403 of Npsr1's current (40 uA less Npls's, about 6 uA): 99.1 uA
*       at the ss lock voltage (DC, the saturation deck), while its cascode stays in saturation.
*   B2  Npsw2-Npsr2-Npcr2 copy 720 / 403 of Npsr1's current (about 60 uA) into the nmos reference Nncr2
*       (gate vcn) - Nnsr2 (gate vbn, tied to Nncr2's drain) - Nnsw2 (always-on replica of the dn switch):
*       a 6:10 replica of the dn leg, so Nnsrc sinks what Npsrc sources. The dn current thus goes through
*       one more mirror than the up current; both use cascoded replicas so the up/dn ratio is set by fin
*       counts. B2 runs at 60 uA, so that its two replicas (Npsr2, Nnsr2), whose offsets set the up/dn
*       ratio and the pump-to-DAC ratio's dn side, are six tenths of the leg's size.
*   B3  Npsw3-Npsr3 (uncascoded) feed 10 uA into the diode Nncd3 over Rs3: vcn, the nmos cascode bias.
*   B4  Nnsk4 (mirror of Nncd3, over Rs4 = Rs3) pulls 10 uA through Rp4 and the pmos diode Npcd4: vcp, the
*       pmos cascode bias. B3 and B4 depend on pg only (not on vcp), so there is no zero-current
*       state: if vcp were at vdd, B1 would starve, ibias would fall, B3/B4 would conduct more
*       and pull vcp down.
*   Decoupling: Cbp (pg-vdd), Ccp (vcp-vdd), Cbn (vbn-vss), Ccn (vcn-vss).
*
* Sizes and why
*   Every transistor is one 20 nm gate (the kit's only gate length, ASAP7 design rule GATE.W.1); no stacks.
*   Headroom: with the control window 0.28 .. 0.42 V the up stack (switch + source + cascode) has
*   vdd - 0.42 V = 0.28 V at tt and 0.245 V at ss (0.665 V), the dn stack 0.28 V at every corner. At ss (125 C)
*   BSIM-CMG's pmos vdssat stays above about 0.11 V at any density, so a switch, a source and a cascode need
*   about 0.25 V with no margin: at ss the up cascode cannot be saturated at 0.42 V with any sizes
*   (docs/failures/pump-headroom-ss.md). ud (set by vcp, Npcd4) is placed so that at ss the up source and the
*   up cascode both hold 3 sigma up to 0.37 V, 18 mV above the highest ss lock voltage (0.352 V at word 19.2);
*   at tt and ff both hold it over the whole window.
*   Npsrc, Npsr1, Npsr2, Npsr3 pmos_sram l=20n, 1200 / 403 / 720 / 120 fins (100 / 34 / 60 / 10 uA, about
*     0.083 uA a fin); Nnsrc, Nnsr2 nmos_sram l=20n, 720 / 432 fins. The fins give back the area (nfin x L)
*     of the l=60n sources before this issue (Npsrc 400 fins at l=60n: 24000 fin-nm; now 24000), so each
*     offset's sigma is that of before: the up/dn ratio sees the offsets of Npsrc, Npsr2, Nnsr2 and Nnsrc,
*     and Npsr1's moves both legs alike and so enters the pump-to-DAC current ratio in full (B1 at 40 uA,
*     not 10, for Npsr1's area). The pump-to-DAC ratio's kc_cp part at ff: 2.70 % sigma (benches/dac/
*     mismatch.sh ff, 30 seeds, KC_MM_BLOCKS=kc_cp; 2.31 % with the pump before this issue, the same bench
*     and seeds; 3.98 % with the sources at a quarter of that area, 2.95 % with B2 at 30 uA).
*     pmos_sram, the kit's highest-threshold pmos: at a given density and Vdsat it has the most Vsg, and B1's
*     condition Vsd(Npsr1) + Vsd(Npcr1) = Vsg(Npsr1) + I(Npls) Rls needs it; at this low density (low Vdsat
*     for the up stack's headroom) Vsg alone is some 30 mV short of the two Vdsat at ss (BSIM-CMG's pmos
*     vdssat stays above about 0.11 V at 125 C), and pmos_rvt sources left Npcr1 52.8 to 91.5 mV below its
*     Vdsat (docs/failures/pump-bias-20n-redraw.md). nmos_sram for the dn sources for the same reason in B2's
*     nmos replica (Vgs(Nnsr2) = Vds(Nnsr2) + Vds(Nncr2)): nmos_rvt at 720 / 216 fins left Nncr2 -2.7 mV.
*   Npls pmos_sram l=20n nfin=30, Rls 20 kOhm (times rspread): about 6 uA (a diode, its Vsd is its Vsg) and
*     a level shift of about 0.1 V; at ss Npsr1 / Npcr1 +43.1 / +58.6 mV (the saturation deck). Npls draws its
*     current from the ibias pin's 40 uA, so Npsr1 carries about 34 uA, which its fins (403, not 480) match to
*     the leg's density; Npls's own offset moves Npsr1's current by about a sixth of its own current's error.
*   Npca/Npcb pmos_lvt l=20n nfin=360, Npcr1 144, Npcr2 216 (4:10 and 6:10 of the up leg's cascode, so that pd1
*     and pd2 copy ud): the low density lowers the cascodes' Vdsat, which the B1 condition and the up stack's
*     headroom need. Nnca/Nncb nmos_lvt l=20n nfin=240, Nncr2 144 (6:10).
*   Steering inverters nfin=2 at the rails (Npga, Npgb, Nnna, Nnnb); on the side that ties a cascode gate to
*     its bias nfin=16 for the pmos cascodes (Nnga, Nngb to vcp: the cascodes' gate charge is twice that of
*     180 fins) and 8 for the nmos cascodes (Npna, Npnb to vcn), l=20n lvt: a weak tie lets the on-side cascode
*     gate follow ud at each pulse (docs/failures/cp-cascode-gate-steering.md).
*   Npcd4 pmos_sram l=20n nfin=44 under Rp4 = 5.75 kOhm (vcp = vdd - I Rp4 - Vsg), Nncd3 = Nnsk4 nmos_sram l=20n
*     nfin=72 over Rs3 = Rs4 = 4 kOhm (vcn = Vgs + I Rs3), 10 uA each (resistors times rspread). vcp places ud
*     and so splits the up stack between source and cascode: at ss the up source / cascode +34.3 / +18.3 mV at
*     0.37 V; vcn splits the dn stack (dn source +49.0, dn cascode +31.7 mV at 0.28 V at ss). Their sizes are for
*     vcp's and vcn's mismatch: a diode's Vt offset moves its node in full, and Nncd3's and Nnsk4's offsets set
*     B4's current in the subthreshold, so vcp and the up cascodes' margins move with all three; the fins make
*     their sigma small (2.3 and 1.8 mV), the resistors take the voltage that the larger diodes no longer drop,
*     and Rs3 / Rs4 divide the effect of Nncd3's and Nnsk4's offsets on B4's current by 1 + gm R. With Npcd4 11
*     fins and Nncd3 = Nnsk4 24 fins, undegenerated, one of the pump bench's 20 seeds at ss put Npcr1 below its
*     Vdsat (docs/failures/pump-bias-20n-redraw.md).
*   Npsw / Nnsw pmos_rvt / nmos_rvt l=20n nfin=60: rvt, not lvt, for leakage: the idle pump's leakage into the
*     selected half is steered by csel like the pulse charge, so the calibration would read it as a DAC gain
*     error (40-fin lvt switches leaked 109 nA at ss, 125 C; rvt at 60 fins about 33 nA).
*   Npdm / Nndm rvt nfin=30: half the switch, the usual size for a dummy that absorbs the half of
*     the channel charge that goes to the switched node.
*   Replicas' switches: B1 Npsw1 24 fins, B2 Npsw2 36 and Nnsw2 36, B3 Npsw3 6 (the legs' ratios).
*   Cbp = 1 pF, Cbn = 1 pF, Ccp = Ccn = 0.5 pF (times cspread): they hold the source and cascode
*     gates against the switching edges on us / ns and the steering inverters' charge.
*   Every local net carries the wire load cw. 33 transistors, every one l=20n, no stacks (32 before this issue,
*   9 of them at 25 to 60 nm); 4 resistors (Rls, Rs3, Rs4, Rp4; none before).
*
* Measured (schematic, ngspice; `KC_JOBS=1 KC_PUMP_SAT_SEEDS=20 bash benches/pump/run.sh CORNER` on this netlist,
*   2026-12-22; benches/pump/README.md, "The redraw at one 20 nm gate", has the runs and the figures before):
*   every source and cascode at least 3 sigma of its own mismatch above Vdsat: the smallest margin less 3 sigma
*   +43.6 mV at tt (Npca, 0.42 V), +15.9 mV at ss (Npca, 0.37 V), +59.2 mV at ff (Nnca, 0.28 V); over the 20
*   seeds' draws the smallest raw margin +34.5 / +7.4 / +57.4 mV, none below Vdsat. At ss over the whole window
*   the up cascodes are -28.5 mV at 0.42 V. Icp up / dn at the lock voltage 99.96 / 99.88, 99.06 / 99.07, 100.14
*   / 100.09 uA at tt / ss / ff; up/dn mismatch at 0.28 / 0.42 V +0.31 / -0.25, +0.27 / -0.70, +0.40 / -0.18 %.
*   spe_3sigma_ps (the row spe_pump) 5.90 / 8.07 / 7.72 ps with one settling period. At ff the first pulses
*   after the operating point are off the line: from the operating point the up leg (us, ud) starts near 0 V,
*   both up cascodes off, and the first pulses charge it (docs/failures/loop-start-pump-nodes-op.md); with the
*   1200-fin up source that takes two periods at -40 C. The pump bench and the fit's PFD deck settle two periods
*   since (q_centre_ratio 0.983 at ff); CI's run of ca242a2: spe_3sigma_ps 5.80 / 7.74 / 4.93 ps.
*   Static current 120 uA (B1 40, B2 60, B3 10, B4 10; 90 uA before this issue): pump power 86.5 / 81.8 uW at
*   tt / ss (benches/pfdcp/run.sh CORNER, power_cp_uw, this netlist, 2026-12-22).
.param aj=1.19e-15
.param cw={0.15f*wirescale*cspread}
.subckt kc_cp up upb dn dnb csel cselb lfa lfb ibias vdd vss
* ---- B1: reference leg at the ibias pin (403/1200 replica of the up leg, about 34 uA)
Npsw1 ps1  vss  vdd  vdd pmos_rvt l=20n nfin=24 asej={24*aj} adej={24*aj}
Npsr1 pd1  pg    ps1 vdd pmos_sram l=20n nfin=403 asej={403*aj} adej={403*aj}
Npcr1 ibias vcp pd1  vdd pmos_lvt l=20n nfin=144 asej={144*aj} adej={144*aj}
* ---- level shift: the sources' gate line pg sits I(Npls) x Rls above the ibias pin
Npls  pg   pg   vdd  vdd pmos_sram l=20n nfin=30 asej={30*aj} adej={30*aj}
Rls   pg   ibias {20k*rspread}
* ---- B2: pmos copy (6/10 of the up leg) into the nmos reference (6/10 replica of the dn leg)
Npsw2 ps2  vss  vdd  vdd pmos_rvt l=20n nfin=36 asej={36*aj} adej={36*aj}
Npsr2 pd2  pg    ps2 vdd pmos_sram l=20n nfin=720 asej={720*aj} adej={720*aj}
Npcr2 vbn  vcp  pd2  vdd pmos_lvt l=20n nfin=216 asej={216*aj} adej={216*aj}
Nncr2 vbn  vcn  nd2  vss nmos_lvt l=20n nfin=144 asej={144*aj} adej={144*aj}
Nnsr2 nd2  vbn  ns2  vss nmos_sram l=20n nfin=432 asej={432*aj} adej={432*aj}
Nnsw2 ns2  vdd  vss  vss nmos_rvt l=20n nfin=36 asej={36*aj} adej={36*aj}
* ---- B3: nmos cascode bias vcn (degenerated diode)
Npsw3 ps3  vss  vdd  vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Npsr3 vcn  pg    ps3 vdd pmos_sram l=20n nfin=120 asej={120*aj} adej={120*aj}
Nncd3 vcn  vcn  s3   vss nmos_sram l=20n nfin=72 asej={72*aj} adej={72*aj}
Rs3   s3   vss  {4k*rspread}
* ---- B4: pmos cascode bias vcp (degenerated diode)
Npcd4 vcp  vcp  p4   vdd pmos_sram l=20n nfin=44 asej={44*aj} adej={44*aj}
Rp4 vdd p4 {5.75k*rspread}
Nnsk4 vcp  vcn  s4   vss nmos_sram l=20n nfin=72 asej={72*aj} adej={72*aj}
Rs4   s4   vss  {4k*rspread}
* ---- bias decoupling
Cbp pg    vdd {1p*cspread}
Ccp vcp   vdd {500f*cspread}
Cbn vbn   vss {1p*cspread}
Ccn vcn   vss {500f*cspread}
* ---- cascode gate steering (csel=1: a-cascodes on; csel=0: b-cascodes on)
Npga gpa  csel  vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nnga gpa  csel  vcp vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Npgb gpb  cselb vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nngb gpb  cselb vcp vss nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Npna gna  cselb vcn vdd pmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nnna gna  cselb vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Npnb gnb  csel  vcn vdd pmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nnnb gnb  csel  vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* ---- up leg: source switch, dummy, current source, steered cascodes
Npsw  us   upb  vdd vdd pmos_rvt l=20n nfin=60 asej={60*aj} adej={60*aj}
Npdm  us   up   us  vdd pmos_rvt l=20n nfin=30 asej={30*aj} adej={30*aj}
Npsrc ud   pg    us vdd pmos_sram l=20n nfin=1200 asej={1200*aj} adej={1200*aj}
Npca  lfa  gpa  ud  vdd pmos_lvt l=20n nfin=360 asej={360*aj} adej={360*aj}
Npcb  lfb  gpb  ud  vdd pmos_lvt l=20n nfin=360 asej={360*aj} adej={360*aj}
* ---- dn leg
Nnsw  ns   dn   vss vss nmos_rvt l=20n nfin=60 asej={60*aj} adej={60*aj}
Nndm  ns   dnb  ns  vss nmos_rvt l=20n nfin=30 asej={30*aj} adej={30*aj}
Nnsrc nd   vbn  ns  vss nmos_sram l=20n nfin=720 asej={720*aj} adej={720*aj}
Nnca  lfa  gna  nd  vss nmos_lvt l=20n nfin=240 asej={240*aj} adej={240*aj}
Nncb  lfb  gnb  nd  vss nmos_lvt l=20n nfin=240 asej={240*aj} adej={240*aj}
* ---- wire loads on local nets
Cw_pg  pg  vss {cw}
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
Cw_s3  s3  vss {cw}
Cw_s4  s4  vss {cw}
Cw_p4  p4  vss {cw}
.ends kc_cp
