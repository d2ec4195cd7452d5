* kc_bias -- bias distribution of kiloclock-fracn: one 10 uA reference in, three 10 uA sinks out
*
* Ports
*   iref   input: the SoC sources 10 uA into this pin (the IP's only reference current).
*   ibcp   output: sinks 10 uA from kc_cp's ibias pin (a pmos diode there, about 0.38 V at tt).
*   ibdac  output: sinks 10 uA from kc_dac's iref pin.
*   ibcmp  output: sinks 10 uA from kc_cmp's ib pin.
*   vdd    block supply (vdd_cp line). No device connects to it: the block draws its power from
*          the SoC's iref and from the consumers' diodes. It stays a port for the contract.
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
*   Nsr, Nso1..3: nmos_lvt l=80n nfin=4. Length 4x minimum for matching and output resistance (the
*     conventions' rule for mirrors); 4 fins put 10 uA at 2.5 uA a fin, moderate inversion, so Vgs
*     is about 0.37 V at tt and the iref pin stays well inside the SoC source's compliance. lvt,
*     not rvt, to keep the output compliance low (about 0.2 V).
*   Ncr, Nco1..3: nmos_lvt l=20n nfin=32. Minimum length and 32 fins give the low-density cascode
*     that makes the self-biased cascode work (see Topology); a smaller cascode (8 or 16 fins) left
*     the output current 0.3-0.7 % lower at a 0.2 V pin (sizing run, tt).
*   Measured (benches/pfdcp/pump_dc.sp, tt): 9.95 / 9.99 / 10.03 uA into a 0.25 / 0.35 / 0.45 V pin.
*   Local nets mr, mo1..3 carry the wire load cw. 8 transistors.
.param aj=1.19e-15
.param cw={0.15f*wirescale*cspread}
.subckt kc_bias iref ibcp ibdac ibcmp vdd vss
* reference: self-biased cascode, gate of both devices at iref
Nsr  mr   iref vss vss nmos_lvt l=80n nfin=4  asej={4*aj}  adej={4*aj}
Ncr  iref iref mr  vss nmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj}
* output to the charge pump
Nso1 mo1  iref vss vss nmos_lvt l=80n nfin=4  asej={4*aj}  adej={4*aj}
Nco1 ibcp iref mo1 vss nmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj}
* output to the DAC
Nso2 mo2  iref vss vss nmos_lvt l=80n nfin=4  asej={4*aj}  adej={4*aj}
Nco2 ibdac iref mo2 vss nmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj}
* output to the comparator
Nso3 mo3  iref vss vss nmos_lvt l=80n nfin=4  asej={4*aj}  adej={4*aj}
Nco3 ibcmp iref mo3 vss nmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Cw_mr  mr  vss {cw}
Cw_mo1 mo1 vss {cw}
Cw_mo2 mo2 vss {cw}
Cw_mo3 mo3 vss {cw}
.ends kc_bias
