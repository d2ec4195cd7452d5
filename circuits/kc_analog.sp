* kc_analog: the analog hierarchy of kiloclock-fracn. Hierarchy only: it instantiates the leaf blocks and
* wires them; it holds no device of its own but the wire load of each net it owns.
*
* Ports:
*   ref                250 MHz reference clock input (full swing, from the SoC)
*   iref               10 uA bias current input (sourced by the SoC into the pin)
*   m0..m4             divide value from the logic (captured by the divider at divo's rising edge)
*   w4                 the DAC pulse's length from the logic (its modulator mode, quasi-static): 0, en high
*                      for 2 VCO periods (MASH 1-1); 1, en = divo, 4 VCO periods (the segmented quantizer,
*                      whose running sum spans twice the MASH's: kc_div's header)
*   d0..d5 sgn         DAC magnitude and sign from the logic's requantizer
*   csel cselb         correlation sign from the logic: steers pump and DAC into filter half a or b
*   b0..b3             ring capacitor band from the logic
*   t0..t4             DAC gain trim from the logic
*   eq eqb             integrate-and-dump from the logic (eqb = not eq): eq = 1 equalises the filter halves'
*                      differential mode (kc_lf), leaving the common mode and so the ring untouched
*   hold holdb         band-search hold from the logic (holdb = not hold): hold = 1 switches kc_bias's
*                      mid-window divider on and kc_lf's gates that tie both halves to it (vmid)
*   os0..os4 oss       comparator offset trim from the logic: magnitude (os0 the LSB) and sign
*   ls                 the low-spur configuration from the logic (dout[59], CTRL bit 7 ls; quasi-static): 1 holds
*                      kc_pfd's dn (and dnb) on while kc_div's DAC pulse en is high (kc_pfd's header), 0 leaves
*                      the plain tri-state PFD
*   oe                 the output enable from the logic (dout[60], a reference-domain flop: the issue "A clock an
*                      SoC can plug in"), a full-swing level asynchronous to the ring, to kc_buf's en: kc_buf
*                      synchronises it to the ring's own clock, and its output out stays low while oe is low and
*                      starts and stops with no runt pulse (kc_buf's header)
*   divo               divider output, to the logic (its clock) and to the PFD
*   q                  calibration comparator output, to the logic
*   out                the IP's clock output (full-swing CMOS, kc_buf)
*   vdd_ring vdd_div vdd_buf vdd_cp vdd_pfd   one supply a budget line (vdd_cp feeds pump, DAC, bias and the
*                      filter's switch bulks; vdd_pfd feeds PFD and comparator); vss common
*
* Signal path: ref and divo -> kc_pfd (with kc_div's en and ls: dn = qd OR (en AND ls)) -> up/dn -> kc_cp ->
* filter half lfa or lfb (csel) -> kc_lf -> ring tuning inputs vca = lfa, vcb = lfb -> kc_ring -> op/on -> kc_div (divo, en) and kc_buf (out, gated by oe).
* The DAC (kc_dac) adds its pulse (en, two VCO periods, or four with w4 = 1) into the same filter half.
* The comparator (kc_cmp) reads the filter's taps cala/calb on the falling edge of ref, mid reference
* period, when the pump and DAC pulses of that period are over; with ls = 1 (whose held dn and DAC pulses run
* past that edge) on ref's rising edge instead (kc_cmp's header). kc_bias's vmid (about vdd/2, on only while hold = 1) feeds
* kc_lf's hold gates. kc_lf's switch bulks and kc_bias's divider are on vdd_cp; kc_cmp on vdd_pfd.
*
* Every net owned here carries the wire load {cw} (0.15 fF a net, times wirescale and cspread); en, which runs
* from kc_div to kc_dac and, since the low-spur configuration, to kc_pfd too, carries one for each branch.
.param cw={0.15f*wirescale*cspread}
.subckt kc_analog ref iref m0 m1 m2 m3 m4 w4 d0 d1 d2 d3 d4 d5 sgn csel cselb b0 b1 b2 b3 t0 t1 t2 t3 t4
+ eq eqb hold holdb os0 os1 os2 os3 os4 oss ls oe divo q out vdd_ring vdd_div vdd_buf vdd_cp vdd_pfd vss
xpfd ref divo up upb dn dnb en ls vdd_pfd vss kc_pfd
xcp up upb dn dnb csel cselb lfa lfb ibcp vdd_cp vss kc_cp
xdac d0 d1 d2 d3 d4 d5 sgn en t0 t1 t2 t3 t4 csel cselb lfa lfb ibdac vdd_cp vss kc_dac
xlf lfa lfb cala calb eq eqb hold holdb vmid vdd_cp vss kc_lf
xring lfa lfb b0 b1 b2 b3 op on vdd_ring vss kc_ring
xdiv op on m0 m1 m2 m3 m4 w4 divo en vdd_div vss kc_div
xcmp ref cala calb q ibcmp os0 os1 os2 os3 os4 oss ls vdd_pfd vss kc_cmp
xbias iref ibcp ibdac ibcmp hold holdb vmid vdd_cp vss kc_bias
xbuf op on oe out vdd_buf vss kc_buf
* wire loads of the nets this level owns
Cw_up up vss {cw}
Cw_upb upb vss {cw}
Cw_dn dn vss {cw}
Cw_dnb dnb vss {cw}
Cw_lfa lfa vss {cw}
Cw_lfb lfb vss {cw}
Cw_cala cala vss {cw}
Cw_calb calb vss {cw}
Cw_op op vss {cw}
Cw_on on vss {cw}
Cw_en en vss {cw}
Cw_en_pfd en vss {cw}
Cw_ibcp ibcp vss {cw}
Cw_ibdac ibdac vss {cw}
Cw_ibcmp ibcmp vss {cw}
Cw_vmid vmid vss {cw}
.ends kc_analog
