* kc_bias -- bias distribution of kiloclock-fracn: one 10 uA reference in, sinks of 40 / 10 / 10 uA out, and the
*           mid-window voltage vmid for the band search (on only while hold = 1)
*
* Ports
*   iref   input: the SoC sources 10 uA into this pin (the IP's only reference current).
*   ibcp   output: sinks 40 uA from kc_cp's ibias pin (a pmos diode there); 10 uA before the issue "A clock
*          for a real clock tree" (kc_cp's header: the pump's B1 reference runs at 40 uA for matching).
*   ibdac  output: sinks 10 uA from kc_dac's iref pin.
*   ibcmp  output: sinks 10 uA from kc_cmp's ib pin.
*   hold, holdb  from the logic (full swing, holdb = not hold): hold = 1 switches the vmid divider on.
*   vmid   output: about vdd/2, to kc_lf's hold switches, which clamp both filter halves to it during
*          the band search. While hold = 0 only a 2 x 2 MOhm keeper holds it near vdd/2.
*   vdd    block supply (vdd_cp line). Only the vmid divider (while hold = 1) and its keeper draw from
*          it; the mirrors draw their power from the SoC's iref and from the consumers' diodes.
*   vss    ground.
*
* Topology
*   A self-biased cascode nmos mirror. The reference pair is Nsr (current source) under Ncr
*   (cascode); both gates sit at iref, which is the drain of Ncr, so one diode connection biases
*   both and no second bias current is needed. Ncr runs at a far lower current density than Nsr
*   (8x the fins at a quarter of the length), so its Vgs is about 0.15 V below Nsr's and Nsr keeps
*   a drain-source voltage of about 0.15 V (tt): enough to be in saturation. Each output is the
*   same pair (1:1), so the three outputs copy the reference with their source devices at the
*   same drain voltage as the reference's; the cascode holds that drain voltage against the pin
*   voltage each consumer presents (a pmos diode: vdd - |vgs|, 0.25 to 0.45 V over corners).
*
* Sizes and why
*   Nsr, Nso2, Nso3: nmos_rvt l=960n nfin=128, Nso1 four of them (512 fins: 40 uA for the pump); Ncr, Nco2,
*     Nco3: nmos_slvt l=20n nfin=32, Nco1 128 fins (the issue "A clock for a
*     real clock tree", repair 2: saturation margins). Before: nmos_lvt l=1280n 32 fins under nmos_lvt l=20n
*     32 fins. That source ran at a high current density (Vdsat 0.35 V at ss, BSIM-CMG's vdssat) and sat
*     below its saturation voltage at every corner (Vds - Vdsat -82 / -114 / -56 mV at tt / ss / ff, the pump
*     bench's DC deck, benches/pump/sat_deck.sh, on the circuits of d2ad2c9), and the pump output's cascode
*     Nco1 at its compliance edge at ss (-2 mV). In the self-biased pair Nsr's Vds is Vgs(Nsr) - Vgs(Ncr):
*     a lower density lowers Nsr's Vdsat, rvt raises Vgs(Nsr) (the same Vdsat at 60 mV more Vgs) and an slvt
*     cascode lowers Vgs(Ncr), so the difference covers Nsr's Vdsat with margin. Margins as built (scratch DC
*     runs with the new kc_cp, control voltage 0.30 V; every output within 0.08 % of its 40 / 10 / 10 uA): sources
*     +54 / +26 / +74 mV, cascodes +88 / +40 / +118 mV (Ncr), Nco1 (the pump's pin) +93 / +56 / +134 mV. Tried:
*     64 fins l=640n lvt with the slvt cascodes -7 / -33 / +12 mV; 128 fins l=320n lvt -0.2 / -21 / +16 mV with
*     the outputs 0.2 to 0.6 % off 10 uA (shorter, less output resistance); 64 fins l=640n rvt +58 / +31 /
*     +77 mV. The area (nfin x L) is three times that of before (122880 against 40960 fin-nm) because the
*     lower density raises gm / I (21.6 against 11.6 /V at tt, 16.6 against 8.7 at ss): the outputs' current
*     mismatch, sigma_Vt x gm / I, stays about the same (an estimate: 0.66 % x 1.86 / sqrt(3) = 0.71 % at
*     tt for the pump-to-DAC ratio's kc_bias part; the DAC mismatch bench's figures: docs/calibration.md).
*     iref (the SoC's pin) sits at about 0.37 / 0.36 / 0.37 V (Vds of Nsr + Vgs of Ncr), 0.40 / 0.42 / 0.38 V
*     before. rvt sources and slvt cascodes leak into nothing: every device here carries the reference.
*   (Before this repair, from the issue "Analog margins": the outputs' mismatch sets the pump-to-DAC current
*     ratio that the DAC's trim has to cover; at 4 fins, l=80n that ratio had 7.9 % sigma, 0.66 % at 32 fins
*     l=1280n (benches/dac/mismatch.sh tt, 30 seeds, mismatch on kc_bias alone, 2026-12-19); a longer device
*     alone (4 fins l=1280n) put iref at 0.77 V, above the supply; a smaller cascode (8 or 16 fins) left the
*     output current 0.3-0.7 % lower at a 0.2 V pin.)
*   Measured before this repair (first design, benches/pfdcp/pump_dc.sp, tt): 9.95 / 9.99 / 10.03 uA into a 0.25 / 0.35 / 0.45 V
*   pin. As built (operating point, kc_bias alone, outputs at 0.32 / 0.35 / 0.40 V, 2026-12-19): 9.983 /
*   9.990 / 9.999 uA at tt, 9.963 / 9.980 / 9.995 at ss, 9.988 / 9.994 / 10.000 at ff.
*
* vmid (band-search hold)
*   vdd - Nvp (pmos_rvt, gate holdb) - vt - Rv1 - vmid - Rv2 - vb - Nvn (nmos_rvt, gate hold) - vss.
*   A resistor divider, so vmid tracks vdd/2 at every corner (0.33-0.37 V, inside the control window
*   0.28-0.42 V of benches/osc/window.sh) with no bias of its own; switched at both rails, so that at lock (hold = 0) the
*   divider draws only its switches' leakage.
*   Rv1 = Rv2 = 1 kOhm: output resistance about 0.57 kOhm with the switches (0.71 at ss); with kc_lf's
*   hold gates the two 91 pF halves settle to vmid in well under 1 us (kc_lf, measured).
*   Nvp rvt 64 fins, Nvn rvt 40 fins, l = 20n, at full gate drive: about 0.1 kOhm each, a tenth of the
*   resistors, so the n/p difference moves vmid by only a few mV from vdd/2; rvt, not lvt, because off
*   they feed leakage into vmid (lvt 48-fin switches pulled it to 0.49 V at ss against the keeper).
*   Keeper Rk1 = Rk2 = 2 MOhm (vdd to vmid, vmid to vss): while the divider is off it holds vmid inside
*   the window, so every off hold gate of kc_lf has a negative gate drive on both devices; left floating,
*   vmid went to 0.6 V at ss and the hold gates leaked 7.6 nA into each half (failure note "kc_lf /
*   kc_bias: the off hold gates leaked 7.6-17 nA into each filter half at ss"). It draws vdd^2 / 4 MOhm =
*   0.12 uW (0.09 at ss, 0.17 at ff): the only power vmid costs at lock.
* Measured (benches/lf/run.sh CORNER, tt / ss / ff): vmid 0.353 / 0.334 / 0.372 V while on (vdd/2 = 0.350 /
*   0.3325 / 0.3675 V), output resistance 573 / 715 / 450 Ohm, power while on 215 / 156 / 301 uW (the
*   divider, during the band search only); off, vmid sits at 0.350 / 0.381 / 0.367 V on the keeper.
*   Local nets mr, mo1..3, vt, vb carry the wire load cw. 10 transistors (unchanged). Port list unchanged;
*   output currents 40 uA on ibcp (10 uA before), 10 uA on ibdac and ibcmp; vmid and its keeper unchanged.
.param aj=1.19e-15
.param cw={0.15f*wirescale*cspread}
.subckt kc_bias iref ibcp ibdac ibcmp hold holdb vmid vdd vss
* reference: self-biased cascode, gate of both devices at iref
Nsr  mr   iref vss vss nmos_rvt l=960n nfin=128 asej={128*aj} adej={128*aj}
Ncr  iref iref mr  vss nmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj}
* output to the charge pump
Nso1 mo1  iref vss vss nmos_rvt l=960n nfin=512 asej={512*aj} adej={512*aj}
Nco1 ibcp iref mo1 vss nmos_slvt l=20n nfin=128 asej={128*aj} adej={128*aj}
* output to the DAC
Nso2 mo2  iref vss vss nmos_rvt l=960n nfin=128 asej={128*aj} adej={128*aj}
Nco2 ibdac iref mo2 vss nmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj}
* output to the comparator
Nso3 mo3  iref vss vss nmos_rvt l=960n nfin=128 asej={128*aj} adej={128*aj}
Nco3 ibcmp iref mo3 vss nmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Cw_mr  mr  vss {cw}
Cw_mo1 mo1 vss {cw}
Cw_mo2 mo2 vss {cw}
Cw_mo3 mo3 vss {cw}
* vmid divider, on only while hold = 1
Nvp  vt   holdb vdd vdd pmos_rvt l=20n nfin=64 asej={64*aj} adej={64*aj}
Rv1  vt   vmid {1k*rspread}
Rv2  vmid vb   {1k*rspread}
Nvn  vb   hold  vss vss nmos_rvt l=20n nfin=40 asej={40*aj} adej={40*aj}
* keeper: holds vmid near vdd/2 while the divider is off
Rk1  vdd  vmid {2meg*rspread}
Rk2  vmid vss  {2meg*rspread}
Cw_vt vt vss {cw}
Cw_vb vb vss {cw}
.ends kc_bias
