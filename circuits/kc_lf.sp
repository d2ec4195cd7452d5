* kc_lf: split second-order passive loop filter, two equal halves, with filtered taps for the comparator,
* an integrate-and-dump switch set that equalises the halves' differential mode (eq) and a hold switch set
* that clamps both halves to a mid-window voltage for the band search (hold).
*
* Ports: lfa lfb   the two filter halves; pump and DAC charge lands in one of them each reference period
*                  (csel); each drives one of the ring's two half-size tuning inputs (vca, vcb)
*        cala calb filtered taps of the two halves, read by the calibration comparator (differential mode)
*        eq eqb    equalise (integrate-and-dump), from the logic, full swing on its supply, eqb = not eq.
*                  eq = 1 connects za<->zb, lfa<->lfb and cala<->calb through transmission gates.
*        hold holdb band-search hold, from the logic, holdb = not hold. hold = 1 connects lfa, za, lfb, zb
*                  to vmid through transmission gates (the loop is open, the ring runs at vmid).
*        vmid      mid-window voltage from kc_bias (a divider switched on only while hold = 1)
*        vdd       vdd_cp line: the pmos switch bulks (no current is drawn from it but leakage)
*        vss       ground, the nmos bulks
*
* Topology of one half (the other is equal):
*
*      lfa ──┬──── Rz ──── za ──┬──── Rc ──── cala
*            │                  │                │
*            C2                 C1               Cc
*            │                  │                │
*           vss                vss              vss
*
*   eq switches (one transmission gate each, between the halves): Teqz za-zb, Teql lfa-lfb, Teqc cala-calb.
*   hold switches (one transmission gate each, to vmid): Thza za, Thla lfa, Thzb zb, Thlb lfb.
*   Each transmission gate is an nmos (gate eq or hold) and a pmos (gate eqb or holdb) of the same fin count,
*   in parallel.
*
* Why the halves: the ring responds to (v(lfa) + v(lfb)) / 2 only, so for the loop the two halves are one
* filter of twice the capacitance and half the resistance: R = Rz/2, C1 = 2*C1h, C2 = 2*C2h. The
* difference v(lfa) - v(lfb) integrates the charge steered by csel = sgn(e_int), that is the pump charge
* that the DAC failed to cancel, correlated with the correlation sign; it drives the gain calibration
* ("A Calibration Technique for Phase Noise Canceling Fractional-N PLLs", section II.B of Chapter 3 of the
* reference dissertation).
*
* Why the switches. Integrate-and-dump: the calibration reads the difference accumulated over one window
* of reference periods, then the eq switches short the differential mode before the next window, so the
* difference is a window's charge and not the whole history (a pure integrator under bang-bang feedback
* limit-cycles). A switch between the two halves carries only the differential current: the common mode,
* and so the ring's control voltage, is untouched. All three node pairs are shorted so that the
* differential mode of every capacitor is dumped at once (za alone would leave lfa-lfb to decay through
* Rz*C2h and cala-calb through Rc*Cc). Hold: during the band search the loop is open; both halves are
* held at vmid so the ring runs at a known control voltage while the logic counts edges.
*
* Sizes ("The loop's design numbers" derives the filter from the measured pump current, 100 uA, and ring
* gain, 6.9 GHz/V at
* the band for 4.1 GHz at tt):
*   equivalent loop filter R = 750 Ohm, C1 = 170 pF, C2 = 10.6 pF: unity gain 5 MHz (a fiftieth of the
*   250 MHz reference), zero at 1.25 MHz (a quarter of it), pole at 21 MHz (about four times it): 63 degrees
*   of phase margin, about 59 with the PFD's sampling delay.
*   Rz  = 1.5 kOhm  two times R, since each half takes the whole pump current for its period
*   C1h = 85 pF     half of C1
*   C2h = 5.3 pF    half of C2
*   Rc = 20 kOhm, Cc = 1 pF: 20 ns, five reference periods. The taps come from the integrating node za,
*   where the pulse ripple of the Rz*C2h section (8 ns) is already smoothed, and the extra pole takes the
*   rest off before the comparator samples at mid-period. Cc is about 1% of C1h, so the tap hardly loads
*   the loop.
*   Switches (a sizing run of single transmission gates, l = 20n, 1 mV across, at 0.20 / 0.35 / 0.50 V:
*   16+16 lvt fins gave 0.42-0.62 kOhm at tt, 0.58-0.90 kOhm at ss (0.665 V, 125 C); rvt 0.55-1.0 and
*   0.83-1.37 kOhm; off, floating inside the window with 0.15 V across at ss, lvt leaked 0.09-0.59 nA, rvt
*   0.01-0.13 nA):
*   Teqz (Neqzn/Neqzp) lvt 48+48 fins: about 0.17 kOhm at tt, 0.25-0.3 kOhm at ss, so the differential mode
*     of za/zb (C1h/2 = 42.5 pF, 51 pF at ss) dumps with a time constant of 7 ns (12 ns at ss): seven time
*     constants, 1e-3 of the window's difference left, in about 85 ns (21 reference periods) at ss. Off, it
*     has only the halves' difference (millivolts) across it, so its channel current is that difference
*     over about 15 MOhm at ss: a leak time constant of 0.8 ms, 2% of the difference over a 16 us
*     (4000-period) window; it scales the difference and adds none of its own. lvt rather than rvt halves
*     the size for the resistance.
*   Teql (Neqln/Neqlp) lvt 8+8 fins (1 kOhm at tt): lfa-lfb carries only C2h (5.3 pF): 2.6 ns.
*   Teqc (Neqcn/Neqcp) lvt 4+4 fins (2 kOhm at tt): cala-calb carries only Cc (1 pF): 1 ns.
*   Thza, Thzb (Nhz?n/Nhz?p) rvt 48+48 fins (0.34 kOhm at tt, 0.44 kOhm at ss): with the divider's output
*     resistance (0.57 kOhm at tt, 0.71 at ss, shared by both halves: kc_bias) the halves' common mode
*     settles to vmid with about (0.34 + 2*0.57) kOhm * 91 pF = 0.14 us (0.2 us at ss): within 1 mV in
*     0.14-0.59 us from the window's ends (measured). rvt, not lvt: off, these have the filter-to-vmid
*     voltage across them (vmid is held near vdd/2 by kc_bias's keeper; up to about 0.17 V), and rvt
*     leaks about five times less.
*   Thla, Thlb (Nhl?n/Nhl?p) rvt 8+8 fins (2 kOhm): lfa reaches vmid through Rz from za anyway; this gate
*     only shortens the C2h settling.
*   Charge injection: every switch that touches one half has its twin of the same fins on the other half
*   (or is one gate between the halves, symmetric by construction), with nmos and pmos channel charges of
*   opposite sign; so what lands on the halves at an edge is common mode, and the differential residue is
*   set by mismatch alone (figures below).
*
* Measured (benches/lf/run.sh CORNER, tt / ss / ff, with kc_bias's vmid; build/lf/CORNER/figures.txt):
*   eq, za-zb gate at 0.35 V: 165 / 247 / 109 Ohm (lf_eq_ohm; worst over 0.20-0.50 V 206 / 300 / 141);
*     lfa-lfb 990 / 1480 / 651 Ohm, cala-calb 1.98 / 2.95 / 1.30 kOhm. Dump of a 4-5 mV difference: time
*     constant 6.9 / 11.8 / 3.7 ns; left after 50 ns 0.07 / 1.4 / 0.0001 %, after 100 ns 4e-5 / 0.02 / 5e-9 %.
*   hold, za gate 343 / 438 / 238 Ohm, lfa gate 2.06 / 2.64 / 1.43 kOhm; with the divider's output
*     resistance (573 / 715 / 450 Ohm) lf_hold_ohm (gate + 2 * divider, the model's one resistance a half
*     to an ideal vmid) 1.49 / 1.87 / 1.14 kOhm; from half a at 0.20 V and half b at 0.50 V both within 1 mV
*     of vmid after 137 / 585 / 237 ns.
*   off (eq = hold = 0): the largest current into or out of one half over 0.20-0.50 V is 0.23 / 0.52 /
*     0.32 nA (leak_na, at 0.50 V), the same on both halves to within 0.1 pA with matched devices; off
*     resistance between the halves 1064 / 15 / 838 MOhm.
*   charge injection with matched devices: differential (half a minus half b) 2e-5 fC or less at hold's
*     and eq's falling edges (exact by symmetry but for numerical noise); common mode 0.02 / 0.02 / -0.01
*     fC at hold's fall and 0.02 / 0.04 / -0.01 fC at eq's (leakage over the 0.3 us included).
*   Mismatch (benches/lf/mismatch.sh, the convention's delvtrand on all 14 devices, seeds 1..30; 3 sigma =
*     |mean| + 3 sigma): the halves' leakage difference 0.0002 / 0.060 / 0.0002 nA at 3 sigma (largest
*     0.049 nA at ss: about 0.002% of gain error on the calibration's scale, where 21 nA a reference period
*     is 1%); differential charge at hold's fall 0.008 / 0.008 / 0.010 fC, at eq's fall 2e-5 / 5e-4 /
*     2e-5 fC at 3 sigma (leakage over the 0.3 us included).
* Resistors and capacitors are ideal (the kit has none) and carry the corner's spread {rspread}/{cspread}.
* The internal nets za, zb carry the wire load {cw}; the ports get theirs in kc_analog. 14 transistors.
.param aj=1.19e-15
.param cw={0.15f*wirescale*cspread}
.subckt kc_lf lfa lfb cala calb eq eqb hold holdb vmid vdd vss
* half a
C2a lfa vss {5.3p*cspread}
Rza lfa za {1.5k*rspread}
C1a za vss {85p*cspread}
Rca za cala {20k*rspread}
Cca cala vss {1p*cspread}
Cw_za za vss {cw}
* half b
C2b lfb vss {5.3p*cspread}
Rzb lfb zb {1.5k*rspread}
C1b zb vss {85p*cspread}
Rcb zb calb {20k*rspread}
Ccb calb vss {1p*cspread}
Cw_zb zb vss {cw}
* ---- integrate-and-dump: eq = 1 shorts the differential mode of each node pair
Neqzn za   eq   zb   vss nmos_lvt l=20n nfin=48 asej={48*aj} adej={48*aj}
Neqzp za   eqb  zb   vdd pmos_lvt l=20n nfin=48 asej={48*aj} adej={48*aj}
Neqln lfa  eq   lfb  vss nmos_lvt l=20n nfin=8  asej={8*aj}  adej={8*aj}
Neqlp lfa  eqb  lfb  vdd pmos_lvt l=20n nfin=8  asej={8*aj}  adej={8*aj}
Neqcn cala eq   calb vss nmos_lvt l=20n nfin=4  asej={4*aj}  adej={4*aj}
Neqcp cala eqb  calb vdd pmos_lvt l=20n nfin=4  asej={4*aj}  adej={4*aj}
* ---- band-search hold: hold = 1 ties both halves to vmid
Nhzan za   hold  vmid vss nmos_rvt l=20n nfin=48 asej={48*aj} adej={48*aj}
Nhzap za   holdb vmid vdd pmos_rvt l=20n nfin=48 asej={48*aj} adej={48*aj}
Nhlan lfa  hold  vmid vss nmos_rvt l=20n nfin=8  asej={8*aj}  adej={8*aj}
Nhlap lfa  holdb vmid vdd pmos_rvt l=20n nfin=8  asej={8*aj}  adej={8*aj}
Nhzbn zb   hold  vmid vss nmos_rvt l=20n nfin=48 asej={48*aj} adej={48*aj}
Nhzbp zb   holdb vmid vdd pmos_rvt l=20n nfin=48 asej={48*aj} adej={48*aj}
Nhlbn lfb  hold  vmid vss nmos_rvt l=20n nfin=8  asej={8*aj}  adej={8*aj}
Nhlbp lfb  holdb vmid vdd pmos_rvt l=20n nfin=8  asej={8*aj}  adej={8*aj}
.ends kc_lf
