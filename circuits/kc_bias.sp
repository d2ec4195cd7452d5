* kc_bias -- bias distribution of kiloclock-fracn: one 10 uA reference in, sinks of 40 / 10 / 10 uA out, and the
*           mid-window voltage vmid for the band search (on only while hold = 1)
*
* Ports
*   iref   input: the SoC sources 10 uA into this pin (the IP's only reference current).
*   ibcp   output: sinks 40 uA from kc_cp's ibias pin (a pmos diode there; kc_cp's header: the pump's B1
*          reference runs at 40 uA for matching).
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
*   A cascoded nmos mirror with resistor-degenerated sources, every transistor one 20 nm gate (the kit's only
*   gate length, ASAP7 design rule GATE.W.1; no stacks). Reference: iref - Ncr (cascode, a diode: gate and drain
*   at iref) - mr - Nsr (source, a diode: gate and drain at mr) - sr - Rsr - vss. Each output: pin - Nco (gate
*   iref) - mo - Nso (gate mr) - so - Rso - vss. An output's cascode is the reference's cascode at the same
*   current density, so mo sits where mr sits and the output source sees the reference source's drain voltage,
*   which is its own Vgs: every source is in saturation by construction (Vds = Vgs of a diode), at any corner.
*   The cascode holds mo against the pin voltage each consumer presents (a pmos diode: vdd - |vgs|; in the pump bench's
*   saturation deck at tt / ss / ff ibcp 0.319 / 0.325 / 0.333 V (kc_cp's B1 pin, below its level shift), ibdac
*   0.455 / 0.470 / 0.460 V, ibcmp 0.411 / 0.409 / 0.426 V; the interface allows 0.25 to 0.45 V).
*   The ratios: ibcp is 4:1 (Nso1 four times Nsr's fins over a quarter of Rsr, Nco1 four times Ncr's fins), ibdac
*   and ibcmp 1:1 (Nso2, Nso3, Nco2, Nco3 of Nsr's and Ncr's sizes over Rsr's value). Every resistor is
*   value*{rspread}, so the global spread moves every output alike and the ratios rest on the resistors' ratio.
*
* Sizes and why
*   Nsr, Nso2, Nso3: nmos_rvt l=20n nfin=2048, Nso1 nfin=8192; Rsr = Rso2 = Rso3 = 6 kOhm, Rso1 1.5 kOhm
*     (I R = 60 mV at tt, 72 mV at ss). The outputs' current mismatch (the pump-to-DAC current ratio that the
*     DAC's trim covers) is the source's sigma_Vt x gm/I / (1 + gm R): the fins give the area (2048 fins at 20 nm:
*     sigma_Vt 0.33 mV by the design note "Mismatch and noise", section Mismatch) and the degeneration divides the
*     offset's effect by 1 + gm R. That ratio's kc_bias part: 0.461 % sigma at tt (benches/dac/mismatch.sh tt, 30
*     seeds, KC_MM_BLOCKS=kc_bias; 0.506 % with the sources before this issue, nmos_rvt l=960n nfin=128, the same
*     bench and seeds). rvt, at about 5 nA a fin, for a Vgs that leaves iref below 0.45 V with the degeneration
*     and the cascode's Vgs: iref (Vgs(Ncr) + Vgs(Nsr) + I R) 0.394 / 0.312 / 0.439 V at tt / ss / ff. 1024 fins
*     put iref at 0.445 V at ff (5 kOhm), 8 kOhm at 0.469 V; lvt and slvt sources at these densities sat below
*     their Vdsat (BSIM-CMG's vdssat at 125 C, 0.1 V or more, above the diode's Vgs).
*   Ncr, Nco2, Nco3: nmos_slvt l=20n nfin=32, Nco1 nfin=128: the lowest Vgs of the kit's flavours at about
*     0.3 uA a fin (iref's headroom), still above its own Vdsat as a diode (Ncr +17.6 mV at ss; 64 fins: the
*     same margin but the ibdac output 0.36 % high at 0.48 V at ss; 128 fins: Ncr below its Vdsat).
*   Outputs (operating points, kc_bias alone, 10 uA into iref, each output into a source at the pin voltage;
*     scratch DC runs here, 2026-12-22, on this netlist): ibdac and ibcmp 9.987 / 9.996 / 10.000 / 10.004 /
*     10.006 uA at tt for a pin at 0.30 / 0.35 / 0.40 / 0.45 / 0.48 V, 9.996 / 10.009 / 10.018 / 10.025 / 10.028
*     at ss, 9.981 / 9.993 / 9.998 / 10.001 / 10.002 at ff; ibcp four times these within 0.01 %: every output
*     within 0.3 % of nominal from 0.30 to 0.48 V at every corner (the sources before this issue: within 0.17 %).
*   Saturation margins (Vds - Vdsat less 3 sigma of the device's own mismatch, the smallest over the control
*     window and the deck's cases; the pump bench's saturation deck with the consumers' real pins, `KC_JOBS=1
*     KC_PUMP_SAT_SEEDS=20 bash benches/pump/run.sh CORNER` on this netlist, 2026-12-22, benches/pump/README.md):
*     +12.2 / +22.2 / +11.0 mV at tt / ss / ff (Nco1, the pump output's cascode, at tt and ff; Nsr at ss); every
*     source +22.2 mV or more. Over the bench's 20 seeds (their draws, no 3 sigma taken off) the smallest margin
*     +5.5 / +19.5 / +4.1 mV (Nco1), none below Vdsat.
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
*   Local nets mr, mo1..3, sr, so1..3, vt, vb carry the wire load cw. 10 transistors, every one l=20n, no
*   stacks (before this issue also 10, four of them l=960n); 4 resistors. Port list unchanged.
.param aj=1.19e-15
.param cw={0.15f*wirescale*cspread}
.subckt kc_bias iref ibcp ibdac ibcmp hold holdb vmid vdd vss
* reference: cascode diode over source diode over the degeneration resistor
Ncr  iref iref mr  vss nmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nsr  mr   mr   sr  vss nmos_rvt l=20n nfin=2048 asej={2048*aj} adej={2048*aj}
Rsr  sr   vss {6k*rspread}
* output to the charge pump (4:1)
Nco1 ibcp iref mo1 vss nmos_slvt l=20n nfin=128 asej={128*aj} adej={128*aj}
Nso1 mo1  mr   so1 vss nmos_rvt l=20n nfin=8192 asej={8192*aj} adej={8192*aj}
Rso1 so1  vss {1.5k*rspread}
* output to the DAC (1:1)
Nco2 ibdac iref mo2 vss nmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nso2 mo2  mr   so2 vss nmos_rvt l=20n nfin=2048 asej={2048*aj} adej={2048*aj}
Rso2 so2  vss {6k*rspread}
* output to the comparator (1:1)
Nco3 ibcmp iref mo3 vss nmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nso3 mo3  mr   so3 vss nmos_rvt l=20n nfin=2048 asej={2048*aj} adej={2048*aj}
Rso3 so3  vss {6k*rspread}
Cw_mr  mr  vss {cw}
Cw_mo1 mo1 vss {cw}
Cw_mo2 mo2 vss {cw}
Cw_mo3 mo3 vss {cw}
Cw_sr  sr  vss {cw}
Cw_so1 so1 vss {cw}
Cw_so2 so2 vss {cw}
Cw_so3 so3 vss {cw}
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
