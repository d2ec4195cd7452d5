# kc_cp and kc_bias at one 20 nm gate: the wide-swing reference and the self-biased cascode left saturation

Blocks: circuits/kc_cp.sp, circuits/kc_bias.sp (the issue "Every transistor on the kit's one 20 nm gate",
2026-12-22). All figures: scratch DC runs here of the pump bench's saturation deck (benches/pump/sat_deck.sh,
kc_bias + kc_cp + kc_dac + kc_cmp) and of kc_bias alone (10 uA into iref, outputs into sources at 0.25 .. 0.48 V),
schematic, ngspice, on trial netlists in build/, not kept.

Seen (kc_cp). The l=60n sources drawn as single 20 nm devices with three times the fins (the same area, so the
same sigma_Vt): at ss the B1 replica cascode Npcr1 fell to -91.5 mV below its Vdsat at every control voltage
(-23.2 mV with the l=60n sources) and the pump's current rose 2.5 % (Npsr1 no longer copied ud). Cause: B1 is a
wide-swing (Sooch) replica, Vsg(Npsr1) = Vsd(Npsr1) + Vsd(Npcr1), so Vsg must exceed the source's and the
cascode's Vdsat together; at the lower density Vsg fell faster than the source's Vdsat, while BSIM-CMG's pmos
vdssat stays above about 0.11 V at 125 C. The same sources at l=20n in pmos_rvt with the fins of l=60n (a third
of the area): -52.8 mV.

Fix (kc_cp). Every pmos source and replica (Npsrc, Npsr1, Npsr2, Npsr3) pmos_sram, the kit's highest-threshold
pmos, so Vsg is higher at the same density and the same Vdsat (-16.7 mV at three times the old fins' density
ratio); sources at 0.75 of the l=60n fins (a higher density: more Vsg for little more Vdsat) and the pmos
cascodes (Npca, Npcb, Npcr1, Npcr2) at twice the fins (a lower cascode Vdsat), with the two steering
devices that tie the pmos cascode gates to vcp at 16 fins instead of 8 (the cascodes' gate charge doubled,
docs/failures/cp-cascode-gate-steering.md): Vsg(Npsr1) less both Vdsat is then about 32 mV at ss. The vcp
diode Npcd4 (pmos_sram l=20n, 11 fins; 8 fins: Npsr1 +7.2 / Npcr1 +2.4 mV, 16 fins: -4.5 / +37.7 mV) split it,
+15.7 / +16.2 mV; the vcn diode Nncd3 and its mirror Nnsk4 nmos_rvt 6 fins (2 fins at l=30n before): the dn
source +22.3 mV, the dn cascode +51.7 mV at 0.28 V at ss (8 fins: +6.9 / +66.9 mV).

Seen next (the pump bench at ss with the saturation deck on its 20 seeds, KC_PUMP_SAT_SEEDS=20, trial netlists):
every source and cascode held 3 sigma of its own mismatch on nominal devices, but seed 6 put Npcr1 10.0 mV below
its Vdsat (6-fin rvt Nncd3 / Nnsk4), then 4.3 mV below (24-fin sram Nncd3 / Nnsk4, 11-fin Npcd4). Cause: vcp
moves in full with Npcd4's offset and with B4's current, which Nncd3's and Nnsk4's offsets set in the
subthreshold (seed 6: Npcd4 -5.8 mV, Nncd3 -5.5 mV, Nnsk4 +4.2 mV), and B1's 32 mV leave about 16 mV a device.
Fix: Npcd4 44 fins under 5.75 kOhm, Nncd3 = Nnsk4 72 fins over 4 kOhm each (sigma 2.3 and 1.8 mV, the
degeneration dividing B4's current error by 1 + gm R; the resistors drop what the larger diodes no longer do):
the smallest margin of a pump or bias device over the 20 seeds at ss +3.9 mV, none below zero.

Seen (kc_bias). The self-biased cascode (Nsr's and Ncr's gates at iref) with its sources at l=20n: with
128 to 512 fins and source degeneration (3 to 8 kOhm) Nsr sat -2 to -46 mV below its Vdsat at ss. Cause: in that
mirror Vds(Nsr) = Vgs(Nsr) - Vgs(Ncr), and a 20 nm source of low density (the area that its matching needs)
has a Vgs little above the slvt cascode's; with 16 to 32 fins Nsr was saturated but its matching (about
sigma_Vt x gm / I / (1 + gm R)) some four times worse.

Fix (kc_bias). A cascode mirror whose source is a diode at its own drain (Nsr's gate at mr, the cascode's
gate at iref): every source has Vds = Vgs of the diode and is saturated by construction; 2048-fin nmos_rvt
sources (8192 for the 4:1 pump output) over 6 kOhm (1.5 kOhm) of degeneration, slvt cascodes at 32 (128) fins.
iref 0.394 / 0.312 / 0.439 V at tt / ss / ff, every output within 0.3 % of nominal for a pin at 0.30 to
0.48 V, the pump-to-DAC ratio's kc_bias part 0.461 % sigma at tt (0.506 % before; benches/dac/mismatch.sh tt,
30 seeds, KC_MM_BLOCKS=kc_bias).

Seen last (benches/dac/mismatch.sh ff, 30 seeds, the DAC's trim against the pump-to-DAC ratio): with the pmos
sources at 0.75 of the l=60n fins (a quarter of the area) the ratio's sigma was 5.61 % with every block's
mismatch, and the trim no longer covered it (margin_hi -5.04 %; 3.68 % and +2.85 % with the circuits before this
issue, the same bench and seeds); kc_cp's part alone 4.99 % (2.31 % before). Cause: a quarter of the area,
twice the sigma_Vt, on Npsr1 (which moves the whole pump against the DAC) and on the dn chain. The area cannot come
back at the same density (a 20 nm device of more fins is a lower density), and at a lower density Vsg falls
faster than Vdsat, so B1's condition failed again.

Fix (final): the pmos sources at the l=60n design's area (three times its fins, pmos_sram), and B1's room from a
level shift instead of density: a pmos_sram diode Npls (30 fins, about 6 uA) from vdd at the sources' gate line
pg and Rls (20 kOhm) from pg to the ibias pin, so that Vsd(Npsr1) + Vsd(Npcr1) = Vsg(Npsr1) + I(Npls) Rls (about
0.1 V more): at ss Npsr1 / Npcr1 +43.1 / +58.6 mV. The nmos sources nmos_sram at three times their l=60n fins (rvt
left B2's nmos replica cascode Nncr2 -2.7 mV, the same wide-swing condition), B2 at 60 uA (6:10 of the dn leg),
Npsr1 403 fins for the pump's 100 uA with Npls's share of the 40 uA. kc_cp's part of the ratio 2.70 % at ff (2.95 %
with B2 at 30 uA); with every block's mismatch: benches/pump/README.md.

Seen, not fixed (the pump bench at ff, final netlists): the nominal deck's first measured period is 1.06 fC off
the line of the others (q_centre_ratio 0.792 against 0.986 before this issue; tt 1.006, ss 1.003). Not kc_bias,
not the dn source's size, not the gate line's decoupling; the trial with 300-fin pmos sources and no level shift
was on the line (0.990). The cause lies with the 1200-fin pmos sources or the level shift and is open
(benches/pump/README.md lists the trials).

Fixed after (commit 6f3b1ec): the pump bench and the model fit's PFD deck settle two periods from the operating
point. The first period's error is the up leg's start near 0 V (both up cascodes off at the operating point), as
docs/failures/loop-start-pump-nodes-op.md found in the loop; a second settling period was itself 1.2 fC off and
the period after it 0.08 fC (KC_PUMP_SEEDS=2 by hand at ff, 2026-12-22); CI's run of ca242a2: q_centre_ratio
0.998 / 1.007 / 0.983 at tt / ss / ff.
