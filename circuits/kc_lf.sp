* kc_lf: split second-order passive loop filter, two equal halves, with filtered taps for the comparator.
*
* Ports: lfa lfb   the two filter halves; pump and DAC charge lands in one of them each reference period
*                  (csel); each drives one of the ring's two half-size tuning inputs (vca, vcb)
*        cala calb filtered taps of the two halves, read by the calibration comparator (differential mode)
*        vss       ground
*
* Topology of one half (the other is equal):
*
*      lfa ──┬──── Rz ──── za ──┬──── Rc ──── cala
*            │                  │                │
*            C2                 C1               Cc
*            │                  │                │
*           vss                vss              vss
*
* Why the halves: the ring responds to (v(lfa) + v(lfb)) / 2 only, so for the loop the two halves are one
* filter of twice the capacitance and half the resistance: R = Rz/2, C1 = 2*C1h, C2 = 2*C2h. The
* difference v(lfa) - v(lfb) integrates the charge steered by csel = sgn(e_int), that is the pump charge
* that the DAC failed to cancel, correlated with the correlation sign; it drives the gain calibration
* ("A Calibration Technique for Phase Noise Canceling Fractional-N PLLs", section II.B of Chapter 3 of the
* reference dissertation).
*
* Sizes (docs/loop.md derives them from the measured pump current, 100 uA, and ring gain, 6.9 GHz/V at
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
*
* Resistors and capacitors are ideal (the kit has none) and carry the corner's spread {rspread}/{cspread}.
* The internal nets za, zb carry the wire load {cw}; the ports get theirs in kc_analog.
.param cw={0.15f*wirescale*cspread}
.subckt kc_lf lfa lfb cala calb vss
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
.ends kc_lf
