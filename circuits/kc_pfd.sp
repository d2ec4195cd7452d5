* kc_pfd -- tri-state phase-frequency detector with complementary outputs for kc_cp
*
* Ports
*   ref       250 MHz reference (rising edge significant).
*   div       divider output (rising edge significant; high for 4 VCO periods, about 1 ns).
*   up, upb   up pulse (high while div lags ref) and its complement, crossing mid-rail together.
*   dn, dnb   dn pulse (high while ref lags div, and with ls = 1 also while en is high) and its complement.
*   en        kc_div's DAC pulse (rises with div's rising edge, high W = 2 VCO periods, 4 with w4 = 1).
*   ls        the low-spur configuration (the logic's dout[59], CTRL bit 7; quasi-static): 1 holds dn on while en
*             is high, 0 the plain tri-state PFD (en then does nothing). Benches of the plain PFD tie both low.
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
*   Reset: rst = AND(qu, qd) through a NAND and three inverters (the delay is transistors only:
*   two l=20n inverters, then the one that drives both x nodes). The overlap it makes
*   (reset_pulse_ps 45.8 / 65.7 / 33.2 ps at tt / ss / ff, below) is still long enough for the
*   pump's up and dn currents to reach full value on the shortest pulse, so there is no dead zone:
*   over -20 .. +20 ps the charge a period is a line through zero (the slope between -5 and +5 ps
*   within 0.8 / 1.2 / 1.1 % of the line's; benches/pump/run.sh, figures q_centre_ratio and
*   q_fit_resid_max_fc, below). The overlap multiplies
*   every up/dn current mismatch into a static phase offset, so it is kept short: 50 ps, not 91.
*   Output drivers: dn = NOR(qd, g) then an inverter, so dn = qd OR g; dnb = a pass gate (always on)
*   from qd, then NOR(db1, g), so dnb = NOT(qd OR g): both paths have two stages and the edges cross
*   together; two minimum cross-coupled inverters (Ndk1/Ndk2) between dn and dnb pull the crossings
*   onto each other. up / upb the same from qu through the same gates with their second input tied to
*   vss (its pmos always on, its nmos always off), so that at ls = 0 up and dn see the same stages,
*   stacks, loads and delays.
*   The low-spur gate: g = en AND ls (a NAND and an inverter), into the dn NORs' second inputs.
*
* The low-spur configuration (ls = 1; docs/registers.md "CTRL.ls")
*   dn_out = qd OR (en AND ls), dnb its complement; the flip-flops and the reset are those of the plain
*   PFD (rst = AND(qu, qd) as before), only the dn drivers are held on for en. For pe = t(div) - t(ref)
*   > 0 (the reference first) the up pulse is pe + tr (tr the reset overlap) and dn lasts W from div's
*   edge (en, W > tr), so the charge a period is
*       Q(pe) = I_up (pe + tr) - I_dn W,
*   a line in pe of slope I_up with no kink, zero at pe0 = W I_dn / I_up - tr (about 4 Tvco - tr = 930 ps
*   at 4.1 GHz with the segmented quantizer's W = 4 Tvco, 2 Tvco - tr = 440 ps with the MASH's 2 Tvco).
*   The loop settles there, and pe = pe0 + E Tvco (E in (-2, 2) for the quantizer, (-1, 1) for the MASH)
*   stays above 0 at every edge: the pump never meets the plain PFD's up/dn kink at pe = 0. For pe < 0
*   the dn pulse is max(|pe| + tr, W): Q flat at I_up tr - I_dn W out to |pe| = W - tr, a zone the locked
*   loop never visits. The static offset pe0 is intended (the datasheet states it).
*
* Sizes and why
*   All rvt (less leakage on the dynamic node x, which floats for up to 2 ns; the PFD has
*   speed to spare at 250 MHz), every device one l=20n gate (the kit's one gate length, ASAP7's
*   GATE.W.1): no stacks.
*   Mismatch sets the fin counts (the design note "Mismatch and noise: how the project applies the
*   specification", section Mismatch): every offset in the ref or div path, the flip-flops or the
*   drivers moves an edge and so the static phase offset directly. With the sizes of before (2-3 fins)
*   the PFD alone gave 2.5 ps sigma of static phase offset over 20 seeds at tt (benches/pump/run.sh
*   with draws on kc_pfd only), more than the redesigned pump; the q inverters, Nu3p/Nd3p, the dn
*   driver's first stage and the input buffers led (0.3 to 0.7 ps each per sigma, one device at a
*   time). So every device but the last driver stages and their cross-coupled keepers has three times
*   the fins of before (sigma down by sqrt(3)): 1.3 ps with draws on kc_pfd alone (20 seeds, tt).
*   Input buffers nfin 6 then 9: the second drives the clock gates of one flip-flop.
*   Flip-flop: nfin=6 on x, 9 on the series pull-down of y (two in series, so y falls about as
*   fast as a single 6-fin device), 6 on the q inverter, which drives the NAND, the driver
*   inverter and the pass gate. Keepers Nukp/Nukn, Ndkp/Ndkn 2 fins at l=20n: weak enough that the
*   9-fin series pull-down and the 6-fin Nu3p overpower them at once, strong enough to beat leakage at
*   125 C. Two 20 nm fins carry 0.81 to 1.0 times the current that three 40 nm fins did (operating
*   point, |Vgs| = vdd, |Vds| = vdd/2: pmos 50.5 / 30.9 / 80.9 uA against 52.5 / 30.7 / 91.2 uA,
*   nmos 63.7 / 42.0 / 95.3 against 75.2 / 47.6 / 117.0 uA at tt / ss / ff), so the fight with the
*   pull-down is no harder and no stack is needed; their mismatch (10.6 mV a device, 6.1 mV for
*   the former 40 nm keepers) is among the pump bench's draws (spe_pump below).
*   NAND nfin=3; delay inverters Nr1, Nr2 nfin=2 l=20n; Nr5 nfin=6 drives the two x nodes. With no
*   inverters between the NAND and Nr5 the overlap was 38 ps at tt and 28 ps at ff (no dead zone
*   either, but less margin for the pump's current to settle); two l=20n inverters give 47 ps.
*   Drivers: upb drives the pump's up switch (60 fins) and up its half-size dummy (30 fins); dn
*   drives the dn switch (60 fins) and dnb its dummy (30 fins). The stages that drive a
*   switch have 8 fins and those that drive a dummy 6; the first stages (6 fins) and the pass
*   gates (6 fins) make the two paths' delays match. Since the low-spur configuration the first stage
*   of up and dn and the second of upb and dnb are NORs: each keeps the nmos of the inverter it replaced
*   (6 or 8 fins, a second nmos of the same size in parallel for the second input) and has two pmos in
*   series of twice the inverter's pmos fins (12 + 12, 16 + 16 on upb), so that its pull-up is as strong
*   as the inverter's was; the second input's pmos sits at vdd, the signal's at the output. The NORs'
*   larger pmos load qu, qd and ub1, db1 more (qu and qd alike): ref to up 33.3 -> 36.4 ps at tt (below).
*   g: NAND(en, ls) 2 fins (a small load on kc_div's en, which drives the DAC), its inverter 6 fins
*   into the two NORs' g inputs (36 fins of gate). The dn driver (Nda2p 10 fins, Nda2n 6 fins)
*   is skewed against the up switch's (Nub2n / Nub2p 8 / 8): a pmos pulls up more weakly than an
*   nmos pulls down, so with 8 / 8 on dn the dn switch turned on later and off earlier than the
*   up switch and the static phase offset was -8.5 ps at tt; 8 / 8 gave -5.4, 10 / 6 -1.7,
*   12 / 5 +0.8, 11 / 6 -1.1 ps (nominal, benches/pump/run.sh at tt with the redesigned pump). 11 / 6 until
*   the low-spur configuration; behind the NORs 11 / 6 moved the offset (pfdcp gain at tt, offset_ps) from -1.607
*   to -0.716 ps, and 10 / 6 puts it back at -1.312 (9 / 6: -1.984), so 10 / 6 (below).
*   Cross-coupled keepers nfin=1: just enough to align the crossings without slowing the edges.
*   Every local net carries the wire load cw. 76 transistors (62 before the low-spur configuration).
*   Measured with the low-spur gates (schematic, ngspice; run here on branch lscirc27, 2026-12-22; before = main
*   1997eb8, the same benches, same day). With Nda2p at 11 fins (commits fa7a084 .. 08ab560; the paragraph after
*   this one gives what was rerun at 10 fins, 34c43e1):
*   benches/pfdcp/run.sh tt gain (ls = 0, en = 0): offset_ps -1.607 -> -0.716, reset_pulse_ps 45.50 -> 45.79, skew
*   up rising to upb falling -0.03 -> +0.88 ps, dn rising to dnb falling -0.45 -> +0.16 ps, ref to up 33.33 -> 36.41
*   ps, q_per_ps_fc 0.09378 -> 0.09387, power_pfd_uw 4.29 -> 4.59; freq (tt, after): +1325 / -1620 fC, the right sign.
*   The pump bench (`signoff sim signoff/kiloclock.toml pump --corner C`, 20 seeds, draws on every kc_pfd, kc_cp and
*   kc_bias device, the 14 new ones included; KC_JOBS=1), spe_3sigma_ps after: tt / ss / ff 4.51 / 5.46 / 4.58 ps
*   (before: CI's run of ca242a2 5.80 / 7.74 / 4.93; tt run here on 1997eb8 5.802, the same), sigma 1.41 / 1.75 /
*   1.31 ps (1.46 / 1.87 / 1.28), nominal -0.39 / -0.25 / -0.78 ps (-1.38 / -1.93 / -0.67): the static phase offset
*   at ls = 0 moved by +1.0 / +1.7 / -0.1 ps, towards zero at tt and ss (not separated; the NORs are the same on up
*   and dn, and the dn driver's skew of 11 / 6 fins was set against the inverters before them);
*   reset_ps 44.94 / 64.17 / 32.87 (tt before 44.77), gain 0.0949 / 0.0963 / 0.0907 fC/ps, q_centre_ratio 0.998 /
*   1.013 / 1.011 (tt before 0.998): no dead zone.
*   The low-spur check (benches/pfdcp/run.sh C ls, benches/pfdcp/ls.sh: en shaped as kc_div's, ls = 1, pe = 0 ..
*   7.5 VCO periods at 4.1 GHz; tt / ss / ff): slope against the plain PFD's over the same phases, ls_gain_ratio_w4
*   0.9929 / 1.0016 / 0.9695 and ls_gain_ratio_w2 0.9999 / 1.0020 / 0.9882 (ff's W = 4 Tvco misses the 2%:
*   docs/failures/ls-slope-ff-dn-charge.md); the zero crossing ls_pe0_ps_w4 932.5 / 904.6 / 970.1 (W = 975.6 ps)
*   and ls_pe0_ps_w2 437.6 / 417.5 / 451.8 (W = 487.8 ps); largest residual from the line ls_resid_max_fc_w4
*   0.76 / 0.56 / 1.61 fC, w2 0.75 / 0.50 / 1.28 fC, against the plain PFD's own line over the same up pulses
*   1.12 / 0.66 / 1.80 fC (the pump's up current settles over the pulse: the plain slope runs from 0.089 to 0.100
*   fC/ps over 0 .. 1.83 ns at ff); slope at the centre over the line's 0.994 / 0.998 / 0.990 (w4). The loop bench
*   loop_sq's start estimate W I_dn / I_up - tr from its fit at tt: 932.30 ps (deck_ls_pe), 0.2 ps from this check.
*   Rerun at Nda2p 10 fins (34c43e1, tt): pfdcp gain offset_ps -1.312 (main -1.607), reset_pulse_ps 45.79, skews
*   +0.88 / +0.08 ps, ref to up 36.41 ps, q_per_ps_fc 0.09387; the pump bench spe_3sigma_ps 5.12 (main 5.80), sigma
*   1.40, nominal -1.00 ps (main -1.38), reset_ps 44.89, gain 0.0948 fC/ps, q_centre_ratio 1.000; the ls check
*   ls_gain_ratio_w4 / _w2 0.9929 / 0.9999, ls_pe0_ps_w4 / _w2 931.97 / 437.03, ls_resid_max_fc 0.756. The plain
*   loop (`signoff sim signoff/kiloclock.toml loop --corner tt`, ls = 0) at 10 fins: locked 1, spe_mean_ps 1.98
*   (CI's run of ca242a2: 1.37; 2.71 at 11 fins), drift -0.24 ps (-0.25), raw pe_max 148.3 ps (148), power 1.677
*   mW (1.677), step_error_pct 2.37% (2.07). Not rerun at 10 fins: ss and ff (pump bench, ls check), loop_sq.
*   Measured before the low-spur configuration (schematic, ngspice; run here on the devices of commit bc98723,
*   2026-12-22; tt / ss / ff):
*   benches/pfdcp/run.sh CORNER (pfdcp_gain.sp with kc_cp and kc_bias): reset_pulse_ps 45.8 / 65.7 / 33.2
*   (48.0 / 68.4 / 35.1 with the former 3-fin 40 nm keepers, the same bench); skew up rising to upb
*   falling +0.36 / +1.21 / -0.14 ps, dn rising to dnb falling -0.72 / -1.61 / -0.21 ps; ref to up 33.0 /
*   43.6 / 25.9 ps; gain 0.0972 / 0.0986 / 0.0959 fC/ps; static phase offset of PFD + pump 0.35 / -0.32 /
*   0.64 ps; power at 250 MHz and dt = 0: 4.28 / 3.68 / 5.31 uW (budget about 60 uW); frequency detection
*   (tt, div at 200 and 300 MHz): net charge +1350 / -1626 fC, the right sign.
*   The pump bench (`signoff sim signoff/kiloclock.toml pump --corner C`, draws on every kc_pfd, kc_cp and
*   kc_bias device, 20 seeds): spe_3sigma_ps 4.35 / 6.03 / 4.22 (sigma 1.41 / 1.87 / 1.18 ps; nominal
*   0.38 / -0.08 / 1.13 ps); reset_ps 44.9 / 64.1 / 32.7; q_centre_ratio 1.008 / 1.012 / 1.011.
.param aj=1.19e-15
.param cw={0.15f*wirescale*cspread}
.subckt kc_pfd ref div up upb dn dnb en ls vdd vss
* ---- input buffers
Nbr1p refb ref  vdd vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nbr1n refb ref  vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nbr2p cku  refb vdd vdd pmos_rvt l=20n nfin=9 asej={9*aj} adej={9*aj}
Nbr2n cku  refb vss vss nmos_rvt l=20n nfin=9 asej={9*aj} adej={9*aj}
Nbd1p divb div  vdd vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nbd1n divb div  vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nbd2p ckd  divb vdd vdd pmos_rvt l=20n nfin=9 asej={9*aj} adej={9*aj}
Nbd2n ckd  divb vss vss nmos_rvt l=20n nfin=9 asej={9*aj} adej={9*aj}
* ---- up flip-flop (clock cku, reset rst): x armed while cku is low, y falls on the rising edge,
*      y and qu held by a weak keeper (Nukp/Nukn) until the reset
Nu1p  xau  rst  vdd vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nu2p  xu   cku  xau vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nu1n  xu   rst  vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nu3p  yu   xu   vdd vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nu2n  yu   cku  yau vss nmos_rvt l=20n nfin=9 asej={9*aj} adej={9*aj}
Nu3n  yau  xu   vss vss nmos_rvt l=20n nfin=9 asej={9*aj} adej={9*aj}
Nu5p  qu   yu   vdd vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nu5n  qu   yu   vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nukp  yu   qu   vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nukn  yu   qu   vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* ---- dn flip-flop (clock ckd)
Nd1p  xad  rst  vdd vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nd2p  xd   ckd  xad vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nd1n  xd   rst  vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nd3p  yd   xd   vdd vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nd2n  yd   ckd  yad vss nmos_rvt l=20n nfin=9 asej={9*aj} adej={9*aj}
Nd3n  yad  xd   vss vss nmos_rvt l=20n nfin=9 asej={9*aj} adej={9*aj}
Nd5p  qd   yd   vdd vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nd5n  qd   yd   vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Ndkp  yd   qd   vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ndkn  yd   qd   vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* ---- reset: NAND(qu,qd) and an inverter chain (delay by transistors only)
Nr0pa rb0  qu   vdd vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Nr0pb rb0  qd   vdd vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Nr0na rb0  qu   rn0 vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Nr0nb rn0  qd   vss vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Nr1p  r1   rb0  vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr1n  r1   rb0  vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr2p  rb2  r1   vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr2n  rb2  r1   vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr5p  rst  rb2  vdd vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nr5n  rst  rb2  vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
* ---- the low-spur gate: g = en AND ls (NAND, then an inverter that drives the dn NORs' second inputs)
Ngna1p gb   en   vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ngna2p gb   ls   vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ngna1n gb   en   gn0 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ngna2n gn0  ls   vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ngi1p  g    gb   vdd vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Ngi1n  g    gb   vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
* ---- up drivers: NOR(qu, vss) then an inverter to up, pass gate + NOR(ub1, vss) to upb (the dn drivers'
*      gates, their second input tied to vss: the same stages, loads and delays as dn's)
Nua1pa ua1s vss  vdd vdd pmos_rvt l=20n nfin=12 asej={12*aj} adej={12*aj}
Nua1pb ua1  qu   ua1s vdd pmos_rvt l=20n nfin=12 asej={12*aj} adej={12*aj}
Nua1n  ua1  qu   vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nua1nb ua1  vss  vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nua2p  up   ua1  vdd vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nua2n  up   ua1  vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nutgn  ub1  vdd  qu  vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nutgp  ub1  vss  qu  vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nub2pa ub2s vss  vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nub2pb upb  ub1  ub2s vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nub2n  upb  ub1  vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nub2nb upb  vss  vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nuk1p  up   upb  vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nuk1n  up   upb  vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nuk2p  upb  up   vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nuk2n  upb  up   vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
* ---- dn drivers: NOR(qd, g) then an inverter to dn = qd OR g, pass gate + NOR(db1, g) to dnb = NOT(qd OR g)
Nda1pa da1s g    vdd vdd pmos_rvt l=20n nfin=12 asej={12*aj} adej={12*aj}
Nda1pb da1  qd   da1s vdd pmos_rvt l=20n nfin=12 asej={12*aj} adej={12*aj}
Nda1n  da1  qd   vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nda1nb da1  g    vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Nda2p  dn   da1  vdd vdd pmos_rvt l=20n nfin=10 asej={10*aj} adej={10*aj}
Nda2n  dn   da1  vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Ndtgn  db1  vdd  qd  vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Ndtgp  db1  vss  qd  vdd pmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Ndb2pa db2s g    vdd vdd pmos_rvt l=20n nfin=12 asej={12*aj} adej={12*aj}
Ndb2pb dnb  db1  db2s vdd pmos_rvt l=20n nfin=12 asej={12*aj} adej={12*aj}
Ndb2n  dnb  db1  vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Ndb2nb dnb  g    vss vss nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj}
Ndk1p  dn   dnb  vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Ndk1n  dn   dnb  vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Ndk2p  dnb  dn   vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Ndk2n  dnb  dn   vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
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
Cw_rst  rst  vss {cw}
Cw_ua1  ua1  vss {cw}
Cw_ub1  ub1  vss {cw}
Cw_da1  da1  vss {cw}
Cw_db1  db1  vss {cw}
Cw_ua1s ua1s vss {cw}
Cw_ub2s ub2s vss {cw}
Cw_da1s da1s vss {cw}
Cw_db2s db2s vss {cw}
Cw_gb   gb   vss {cw}
Cw_gn0  gn0  vss {cw}
Cw_g    g    vss {cw}
.ends kc_pfd
