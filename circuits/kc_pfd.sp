* kc_pfd -- tri-state phase-frequency detector with complementary outputs for kc_cp
*
* Ports
*   ref       250 MHz reference (rising edge significant).
*   div       divider output (rising edge significant; high for 4 VCO periods, about 1 ns).
*   up, upb   up pulse (high while div lags ref) and its complement, crossing mid-rail together.
*   dn, dnb   dn pulse (high while ref lags div) and its complement.
*   vdd       vdd_pfd supply line; vss ground.
*   Sign: E = t(div) - t(ref) > 0 (divider late) gives an up pulse E wider than the dn pulse.
*
* Topology
*   Input buffers: two inverters on each input (ref -> refb -> cku, div -> divb -> ckd) so that
*   the PFD presents one small gate load and sees its own sharp edges whatever drives it.
*   Two resettable flip-flops with D = 1 (true single-phase clock), one per input:
*     node x: precharged high through Nu1p (gate rst) and Nu2p (gate ck) in series while ck is
*       low and rst is low (armed); pulled low by Nu1n while rst is high; while ck is high it
*       floats, so after a reset it stays low until ck has gone low again (one pulse per edge);
*     node y: pulled low through Nu2n (ck) and Nu3n (x) when ck rises with x high; pulled high by
*       Nu3p only when the reset has pulled x low. Between the two it is held by a weak keeper
*       (Nukp/Nukn, fed back from q), so q holds through the clock's low phase: the state is
*       kept however long the other edge takes (frequency acquisition);
*     q = NOT y: rises on the rising edge of ck, falls after rst rises.
*   Reset: rst = AND(qu, qd) through a NAND and five inverters (the delay is transistors only:
*   four l=40n inverters, then a l=20n inverter that drives both x nodes). The overlap it makes
*   (reset_pulse_ps, about 91 ps at tt, 62 ps at ff, 139 ps at ss) is long enough for the pump's
*   up and dn currents to reach full value on the shortest pulse, so there is no dead zone:
*   Q(+10 ps) - Q(0) and Q(0) - Q(-10 ps) are both about 1.0 fC at tt (Icp x 10 ps = 1.0 fC).
*   Output drivers: up = two inverters from qu; upb = a pass gate (always on) and one inverter
*   from qu, so both paths have two stages and the edges cross together; two minimum
*   cross-coupled inverters (Nuk1/Nuk2) between up and upb pull the crossings onto each other.
*   dn / dnb the same from qd.
*
* Sizes and why
*   All rvt (less leakage on the dynamic node x, which floats for up to 2 ns; the PFD has
*   speed to spare at 250 MHz), all l=20n except the delay inverters.
*   Input buffers nfin 2 then 3: the second drives the clock gates of one flip-flop (5 fins).
*   Flip-flop: nfin=2 on x, 3 on the series pull-down of y (two in series, so y falls about as
*   fast as a single 2-fin device), 2 on the q inverter, which drives the NAND, the driver
*   inverter and the pass gate. Keeper 1 fin at l=40n: weak enough that the 3-fin series
*   pull-down and the 2-fin Nu3p overpower it at once, strong enough to beat leakage at 125 C.
*   NAND nfin=1: it drives only the delay chain.
*   Delay inverters nfin=1 at l=40n (Nr1..Nr4): the longer gate gives about 10 ps a stage at tt
*   with no capacitor; four of them set the reset delay; a chain of two (three inverters in all)
*   gave a 65 ps reset pulse at tt, judged too short for ff (where pulses are about 30 % shorter). Nr5 nfin=2 drives the two x nodes.
*   Drivers: upb drives the pump's up switch (60 fins) and up its half-size dummy (30 fins); dn
*   drives the dn switch (60 fins) and dnb its dummy (30 fins). So the inverters that drive a
*   switch have 8 fins and those that drive a dummy 6; the first stages (2 fins) and the pass
*   gates (2 fins) make the two paths' delays match. The dn driver's pmos has 5 fins, not 8: a
*   slower rising dn edge shortens the dn current pulse by about 3 ps, which moved the static
*   phase offset at tt from +3.0 ps to -0.3 ps (with equal 8-fin drivers the dn pulse was the
*   longer one, dn_width 96.5 ps against up_width 93.4 ps). Measured skew between up rising and
*   upb falling through vdd/2: +0.9 ps; dn rising and dnb falling: -5.4 ps (tt).
*   Cross-coupled keepers nfin=1: just enough to align the crossings without slowing the edges.
*   Every local net carries the wire load cw. 66 transistors.
*   Power at 250 MHz and dt = 0: about 3 uW at tt and ff (budget about 60 uW).
.param aj=1.19e-15
.param cw={0.15f*wirescale*cspread}
.subckt kc_pfd ref div up upb dn dnb vdd vss
* ---- input buffers
Nbr1p refb ref  vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nbr1n refb ref  vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nbr2p cku  refb vdd vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Nbr2n cku  refb vss vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Nbd1p divb div  vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nbd1n divb div  vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nbd2p ckd  divb vdd vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Nbd2n ckd  divb vss vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
* ---- up flip-flop (clock cku, reset rst): x armed while cku is low, y falls on the rising edge,
*      y and qu held by a weak keeper (Nukp/Nukn) until the reset
Nu1p  xau  rst  vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nu2p  xu   cku  xau vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nu1n  xu   rst  vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nu3p  yu   xu   vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nu2n  yu   cku  yau vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Nu3n  yau  xu   vss vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Nu5p  qu   yu   vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nu5n  qu   yu   vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nukp  yu   qu   vdd vdd pmos_rvt l=40n nfin=1 asej={1*aj} adej={1*aj}
Nukn  yu   qu   vss vss nmos_rvt l=40n nfin=1 asej={1*aj} adej={1*aj}
* ---- dn flip-flop (clock ckd)
Nd1p  xad  rst  vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nd2p  xd   ckd  xad vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nd1n  xd   rst  vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nd3p  yd   xd   vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nd2n  yd   ckd  yad vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Nd3n  yad  xd   vss vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Nd5p  qd   yd   vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nd5n  qd   yd   vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ndkp  yd   qd   vdd vdd pmos_rvt l=40n nfin=1 asej={1*aj} adej={1*aj}
Ndkn  yd   qd   vss vss nmos_rvt l=40n nfin=1 asej={1*aj} adej={1*aj}
* ---- reset: NAND(qu,qd) and an inverter chain (delay by transistors only)
Nr0pa rb0  qu   vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nr0pb rb0  qd   vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nr0na rb0  qu   rn0 vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nr0nb rn0  qd   vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nr1p  r1   rb0  vdd vdd pmos_rvt l=40n nfin=1 asej={1*aj} adej={1*aj}
Nr1n  r1   rb0  vss vss nmos_rvt l=40n nfin=1 asej={1*aj} adej={1*aj}
Nr2p  rb2  r1   vdd vdd pmos_rvt l=40n nfin=1 asej={1*aj} adej={1*aj}
Nr2n  rb2  r1   vss vss nmos_rvt l=40n nfin=1 asej={1*aj} adej={1*aj}
Nr3p  r3   rb2  vdd vdd pmos_rvt l=40n nfin=1 asej={1*aj} adej={1*aj}
Nr3n  r3   rb2  vss vss nmos_rvt l=40n nfin=1 asej={1*aj} adej={1*aj}
Nr4p  rb4  r3   vdd vdd pmos_rvt l=40n nfin=1 asej={1*aj} adej={1*aj}
Nr4n  rb4  r3   vss vss nmos_rvt l=40n nfin=1 asej={1*aj} adej={1*aj}
Nr5p  rst  rb4  vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr5n  rst  rb4  vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* ---- up drivers: two inverters to up, pass gate + inverter to upb
Nua1p ua1  qu   vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nua1n ua1  qu   vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nua2p up   ua1  vdd vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nua2n up   ua1  vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nutgn ub1  vdd  qu  vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nutgp ub1  vss  qu  vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nub2p upb  ub1  vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nub2n upb  ub1  vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nuk1p up   upb  vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nuk1n up   upb  vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nuk2p upb  up   vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nuk2n upb  up   vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
* ---- dn drivers: two inverters to dn, pass gate + inverter to dnb
Nda1p da1  qd   vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nda1n da1  qd   vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nda2p dn   da1  vdd vdd pmos_rvt l=20n nfin=5 asej={5*aj} adej={5*aj}
Nda2n dn   da1  vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Ndtgn db1  vdd  qd  vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ndtgp db1  vss  qd  vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ndb2p dnb  db1  vdd vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Ndb2n dnb  db1  vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Ndk1p dn   dnb  vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Ndk1n dn   dnb  vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Ndk2p dnb  dn   vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Ndk2n dnb  dn   vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
* ---- wire loads on local nets
Cw_refb refb vss {cw}
Cw_cku  cku  vss {cw}
Cw_divb divb vss {cw}
Cw_ckd  ckd  vss {cw}
Cw_xau  xau  vss {cw}
Cw_xu   xu   vss {cw}
Cw_yu   yu   vss {cw}
Cw_yau  yau  vss {cw}
Cw_qu   qu   vss {cw}
Cw_xad  xad  vss {cw}
Cw_xd   xd   vss {cw}
Cw_yd   yd   vss {cw}
Cw_yad  yad  vss {cw}
Cw_qd   qd   vss {cw}
Cw_rb0  rb0  vss {cw}
Cw_rn0  rn0  vss {cw}
Cw_r1   r1   vss {cw}
Cw_rb2  rb2  vss {cw}
Cw_r3   r3   vss {cw}
Cw_rb4  rb4  vss {cw}
Cw_rst  rst  vss {cw}
Cw_ua1  ua1  vss {cw}
Cw_ub1  ub1  vss {cw}
Cw_da1  da1  vss {cw}
Cw_db1  db1  vss {cw}
.ends kc_pfd
