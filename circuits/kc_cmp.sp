* kc_cmp: clocked comparator on the differential-mode voltage of the split filter's taps
*
* Purpose. Once a reference period the gain calibration needs the sign of v(cala) - v(calb), the
* differential-mode voltage that the mis-cancelled pump and DAC charge leaves on the two filter halves.
* Both taps sit at a common mode between 0.20 and 0.50 V and differ by millivolts or less, and they are
* filter nodes: the comparator must not disturb them.
*
* Ports: clk  250 MHz reference (logic); evaluates on its falling edge, resets while it is high
*        inp  filter tap a (cala); inn  filter tap b (calb)
*        q    decision, 1 when v(inp) > v(inn); set shortly after clk falls, held until the next fall
*        ib   bias: kc_bias sinks 10 uA from this pin
*        vdd vss  supply (vdd_pfd line) and ground
*
* Topology.
*  Preamplifier (isolation): ib meets the diode-connected pmos Mib; Mtl mirrors 10 uA into the tail tl of
*  a pmos input pair Mpa (inp) / Mpb (inn), whose drains oa / ob are loaded by nmos diodes Mla / Mlb with a
*  half-size cross-coupled nmos pair Mxa / Mxb across them (negative conductance of half the diodes':
*  about twice the gain of plain diode loads, far from latching). A pmos pair keeps its gates at the
*  filter's low common mode; the low-impedance loads (about 1/(gm/2)) take the latch's kickback, and only
*  the pair's small gate-drain capacitance couples it back to the taps.
*  Latch: a pmos-input StrongARM. Mt (gate clk) is the tail; Mi1 (gate oa) / Mi2 (gate ob) the inputs;
*  Mc1/Mc2 (pmos) and Mn1/Mn2 (nmos) the cross-coupled inverters with outputs la / lb; Mr1..Mr4 (gate clk)
*  pull la, lb, p1, p2 to vss while clk is high, so no decision is remembered into the next one. When
*  clk falls, the side with the lower input (more current) rises first: la = 1 when oa < ob, that is when
*  v(inp) > v(inn). The pmos input suits the preamp's output common mode of about 0.25 V.
*  Output: an SR latch of two NOR2 gates, q = nor(lb, qb), qb = nor(la, q): set by la, reset by lb, held
*  while both are low (reset phase), so q stays valid for the whole clock period.
*
* Sizes and reasons.
*  Mib, Mtl: pmos_lvt l = 60n (3x minimum, current source: output resistance and matching), 8 fins:
*   1.25 uA a fin keeps |Vds,sat| near 0.1 V, so the tail still conducts with inputs at 0.5 V.
*  Mpa, Mpb: pmos_slvt l = 40n, 16 fins: weak inversion at 5 uA each for the lowest |Vgs| (the tail must
*   fit between vdd and cm + |Vgs|) and the most gm per current; 2x minimum length for offset.
*  Mla, Mlb: nmos_slvt l = 40n, 4 fins: a low diode voltage (about 0.22 V) keeps the input pair in
*   saturation with inputs at 0.20 V. Mxa, Mxb: half of that (2 fins), same device: gain about 2.
*  Mt: pmos_rvt 4 fins, Mi1/Mi2 pmos_lvt 4 fins, Mc pmos_lvt 2 fins, Mn nmos_lvt 2 fins, all l = 20n:
*   speed decides here (a decision within a few tens of ps at millivolt inputs); lvt inputs because the
*   gates sit at 0.25 V. Mr1..Mr4: nmos_rvt 1 fin, l = 20n: they only have to clear a few fF in the 2 ns
*   reset half period.
*  Coa, Cob 4 fF: they hold the preamp outputs still when the latch's clock edges kick them through the
*   latch inputs' gate capacitance, so less of that kick reaches the taps; with the loads' 1/gm (about
*   7 kOhm) the preamp still settles in about 30 ps, far inside the 2 ns before a decision.
*  NOR2 gates: rvt l = 20n, 2 fins: they drive the logic's input.
*
* Transistor count: 27.
.param cw={0.15f*wirescale*cspread}
.subckt kc_cmp clk inp inn q ib vdd vss
.param aj=1.19e-15

* ---- preamplifier ----
Nmib  ib ib vdd vdd pmos_lvt l=60n nfin=8 asej={8*aj} adej={8*aj}
Nmtl  tl ib vdd vdd pmos_lvt l=60n nfin=8 asej={8*aj} adej={8*aj}
Nmpa  oa inp tl vdd pmos_slvt l=40n nfin=16 asej={16*aj} adej={16*aj}
Nmpb  ob inn tl vdd pmos_slvt l=40n nfin=16 asej={16*aj} adej={16*aj}
Nmla  oa oa vss vss nmos_slvt l=40n nfin=4 asej={4*aj} adej={4*aj}
Nmlb  ob ob vss vss nmos_slvt l=40n nfin=4 asej={4*aj} adej={4*aj}
Nmxa  oa ob vss vss nmos_slvt l=40n nfin=2 asej={2*aj} adej={2*aj}
Nmxb  ob oa vss vss nmos_slvt l=40n nfin=2 asej={2*aj} adej={2*aj}
Coa   oa vss {4f*cspread}
Cob   ob vss {4f*cspread}

* ---- StrongARM latch, pmos input ----
Nmt   x  clk vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nmi1  p1 oa x   vdd pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nmi2  p2 ob x   vdd pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nmc1  la lb p1  vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nmc2  lb la p2  vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nmn1  la lb vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nmn2  lb la vss vss nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nmr1  la clk vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nmr2  lb clk vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nmr3  p1 clk vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nmr4  p2 clk vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}

* ---- SR latch: q = nor(lb, qb), qb = nor(la, q) ----
Nq1   nq  lb  vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nq2   q   qb  nq  vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nq3   q   lb  vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nq4   q   qb  vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nb1   nqb la  vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nb2   qb  q   nqb vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nb3   qb  la  vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nb4   qb  q   vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}

* ---- wire load on every local net ----
Cw_tl  tl  vss {cw}
Cw_oa  oa  vss {cw}
Cw_ob  ob  vss {cw}
Cw_x   x   vss {cw}
Cw_p1  p1  vss {cw}
Cw_p2  p2  vss {cw}
Cw_la  la  vss {cw}
Cw_lb  lb  vss {cw}
Cw_nq  nq  vss {cw}
Cw_qb  qb  vss {cw}
Cw_nqb nqb vss {cw}
.ends kc_cmp
