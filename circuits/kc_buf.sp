* kc_buf: output buffer, differential ring output to one full-swing CMOS clock
*
* Ports (order is the contract of docs/blocks.md):
*   ip, in   the ring's differential outputs (kc_ring op/on), on gates only
*   out      full-swing CMOS clock, in phase with in (out = not ip); benches load it with 10 fF + wire
*   vdd, vss buffer supply (vdd_buf line) and ground
*
* Topology:
*   Two equal input inverters ip->xa and in->xb, and a pair of weak cross-coupled inverters between xa
*   and xb. The ring's rising and falling edges have different slopes (only its pull-down is starved),
*   so a lone inverter would switch off the differential crossing and skew the duty cycle; the
*   cross-coupled pair makes xa and xb switch together at the crossing of ip and in, which falls
*   exactly half a period apart by the ring's symmetry. xa then drives a tapered chain of two
*   inverters to out. xb drives an identical first chain inverter (dummy, output xd) so that xa and xb
*   see the same load and the pair stays symmetric.
*
* Sizes and reasons (all l=20n: this block is speed-limited and outside the loop, so its flicker
* only adds to the output, not to the VCO phase; minimum length gives the sharpest edges):
*   Input inverters nmos 3 / pmos 4: a load of 7 fins on each ring output, small against the ring's
*     own 56 fins of gate on op/on; pmos 4/3 of the nmos for the kit's weaker pmos.
*   Cross-coupled pair nmos 1 / pmos 1: about 0.3 of the input inverters, enough to align the two
*     halves without slowing the edges.
*   Chain inverter 1 nmos 4 / pmos 5 (and the dummy on xb): a fan-out of about 3 from the input stage.
*   Output inverter nmos 12 / pmos 16: about 0.4 mA of peak current into 10.15 fF gives ~10 ps edges at
*     0.7 V, small against the 104 ps half period at 4.8 GHz; a fan-out of about 3 from chain 1.
*
* Transistor count: 14.
*
.param cw={0.15f*wirescale*cspread}
.subckt kc_buf ip in out vdd vss
.param aj=1.19e-15
* input inverters
Ni1n xa ip vss vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Ni1p xa ip vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ni2n xb in vss vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Ni2p xb in vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
* weak cross-coupled pair
Nx1n xb xa vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj}
Nx1p xb xa vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj}
Nx2n xa xb vss vss nmos_rvt l=20n nfin=1 asej={aj} adej={aj}
Nx2p xa xb vdd vdd pmos_rvt l=20n nfin=1 asej={aj} adej={aj}
* tapered chain from xa, and the dummy on xb
Nc1n xc xa vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nc1p xc xa vdd vdd pmos_rvt l=20n nfin=5 asej={5*aj} adej={5*aj}
Nd1n xd xb vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nd1p xd xb vdd vdd pmos_rvt l=20n nfin=5 asej={5*aj} adej={5*aj}
No1n out xc vss vss nmos_rvt l=20n nfin=12 asej={12*aj} adej={12*aj}
No1p out xc vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
* wire loads of every local net
Cw_xa xa vss {cw}
Cw_xb xb vss {cw}
Cw_xc xc vss {cw}
Cw_xd xd vss {cw}
.ends kc_buf
