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

Fix (this issue). kc_cp: sources of lower density (rvt, l=60n, 400 / 240 fins, replicas in the same ratios), dn
cascodes 240 fins, the cascode-bias diodes re-set (Npcd4 2 fins, Nncd3 = Nnsk4 2 fins) so that ud leaves the up
source its margin and nd shares the dn stack; B1 at 40 uA (Npsr1 160 fins; kc_bias's ibcp output four times),
because at the lower density Npsr1's offset moved the pump-to-DAC ratio by 3.3 % a sigma and the DAC's trim no
longer covered it at ff (a second failure met on the way: the ratio's sigma 4.4 % at ff, the cover's margin -0.15
%; sources at l=120n instead halved it but doubled the static phase offset, 13.7 ps at 3 sigma at ss). kc_bias:
sources nmos_rvt 128 fins l=960n under slvt cascodes. kc_dac: units, references and the follower's tail rvt at
l=100n with twice the fins, the cascode-bias diodes longer, the follower's pair 120 fins. Every current source and
cascode of the three blocks is then in saturation over the whole window at tt and ff, and at ss every one but the
up cascodes of the pump (saturated up to 0.353 V, -60.8 mV at 0.42 V) and of the DAC's pmos units (up to 0.354 V at
trim 31, -44.3 mV at 0.42 V), which hold the ss lock voltage (0.324 V at word 16.4 on this design's fit), and two
wide-swing references' cascodes, the pump's Npcr1 and the DAC's Mpbc (-23.2 and -23.8 mV at every control
voltage): the wide-swing condition Vsg(source) = Vds(source) + Vds(cascode) asks more than the pmos_rvt sources
gave at a low Vdsat at ss. Figures: the pump bench's saturation deck, `make pump-mc CORNER=ss` on the circuits of
c8cabf1 (benches/pump/README.md, "Saturation margins"; rerun here on 74721a4, 2026-12-22, the same to 0.1 mV).

Fix of the issue "Every transistor on the kit's one 20 nm gate" (kc_cp and kc_bias only; kc_dac is redrawn
separately): the pump's pmos sources and replicas pmos_sram at l=20n, the kit's highest-threshold pmos, whose Vsg
at a given density and Vdsat is the highest, the pmos cascodes at twice the fins (a lower Vdsat), and a level
shift of about 0.1 V between the sources' gate line and the ibias pin (Npls, Rls), so that Npcr1 holds its margin
at ss (docs/failures/pump-bias-20n-redraw.md); and the window over which every source
and cascode must hold 3 sigma of its own mismatch above Vdsat moved at ss to 0.28 .. 0.37 V (the pump bench's
vtop_v; 18 mV above the highest ss lock voltage, 0.352 V at word 19.2), since at 0.42 V no sizes fit the up stack
at ss. The up cascode at ss now crosses its Vdsat at about 0.389 V (pump bench, saturation deck). Figures: benches/pump/README.md.
