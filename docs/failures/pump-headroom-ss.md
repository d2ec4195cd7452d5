# Pump, DAC and bias: current sources below their saturation voltage at the slow corner

Seen (the issue "A clock for a real clock tree", repair 2; the pump bench's DC deck of saturation margins,
benches/pump/sat_deck.sh, run on the circuits of d2ad2c9 in scratch folders, Vds - Vdsat with Vdsat BSIM-CMG's
vdssat, over the control window 0.28 .. 0.42 V): at ss the pump's up source at -106 mV at every control voltage
(Vds 0.13 against Vdsat 0.23 V, gm/gds 2.7), its replicas Npsr1 / Npsr2 at -98 / -100 mV, the up cascode at -35
mV at 0.42 V and the dn cascode at -36 mV at 0.28 V (ss locks at 0.29 V); kc_bias's pump output cascode Nco1 at
-2 mV; at tt the up source -58 mV. The DAC's unit sources at -88 mV (pmos, trim 31, 0.42 V) and -66 mV (nmos,
0.28 V) at ss, -57 / -51 mV at tt; kc_bias's sources Nsr / Nso1..3 at -114 / -82 / -56 mV (ss / tt / ff) at every
control voltage (l=1280n at 32 fins: Vdsat 0.35 V at ss, gm/gds still 12 to 14).

Cause: the sources were sized for matching (long, few fins: a high current density and so a high Vdsat), and
the cascode biases were set for the cascodes. Under the kit's models Vdsat has a floor: about 0.11-0.12 V for a
pmos at ss (125 C) at any current density (0.112 V at l=20n, 0.122 V at l=200n; about 0.075 V at tt), 0.09-0.13 V
for an nmos. A switch, a source and a cascode in series need about 0.25 V with no margin, and the up stack has
vdd - 0.42 = 0.245 V at ss: at the window's top at ss no sizes keep both the up source and the up cascode in
saturation (the same holds for the DAC's pmos units). An uncascoded up source (tried, kc_cp alone at ss, 100 uA,
l = 100n to 500n, 200 to 800 fins) keeps its margin but its current falls by 2.0 to 6.4 % from 0.35 to 0.42 V,
worse than the cascoded leg. B1's wide-swing replica needs Vsg(Npsr1) >= its Vds + Npcr1's Vds + the switch's
drop: at ss that is more than any pmos flavour of the kit gives at a density with a low Vdsat (Vsg - Vdsat 0.04 to
0.09 V for lvt, 0.10 to 0.15 V for rvt, against about 0.17 V needed).

Fix (kc_cp, this issue): sources of lower density (rvt, l=60n, 400 / 240 fins, replicas in the same ratios), dn
cascodes 240 fins, the cascode-bias diodes re-set (Npcd4 2 fins, Nncd3 = Nnsk4 2 fins) so that ud leaves the up
source its margin and nd shares the dn stack: every pump source and cascode in saturation over the whole window
at tt and ff, and at ss every one but the up cascode (saturated up to about 0.34 V, which holds every ss lock
voltage, 0.288 to 0.316 V over words 12.8 to 19.2) and B1's replica cascode Npcr1 (-37 mV); kc_bias's Nco1 at
+55 mV at ss with the new pump's ibias pin. The up/dn mismatch over the window halved at every corner
(ss +0.34 / -1.11 % at 0.28 / 0.42 V against +1.29 / -1.85 %). Not fixed here: kc_bias's sources (a try at the
same area, 64 fins l=640n with slvt cascodes, -7 / -33 / +12 mV; 128 fins l=320n -0.2 / -21 / +16 mV, with the
outputs 0.2 to 0.6 % off 10 uA) and the DAC's unit sources: both still below BSIM-CMG's Vdsat, printed by the pump
bench (sat_neg_bias, sat_neg_dac; benches/pump/README.md, "Saturation margins").
