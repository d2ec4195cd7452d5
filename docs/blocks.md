# Blocks and ports, as built

The starting contract is the design page "kiloclock-fracn: blocks and ports". Port order is the
subcircuit's; buses are bit by bit, d0 the LSB. Ports added to that contract are marked "added" with the
reason.

| subcircuit | ports | notes |
|---|---|---|
| kc_pfd | ref div up upb dn dnb vdd vss | tri-state PFD, reset through a transistor delay |
| kc_cp | up upb dn dnb csel cselb lfa lfb ibias vdd vss | cascoded pump, Icp = 100 uA; ibias: 10 uA sunk by kc_bias |
| kc_dac | d0 d1 d2 d3 d4 d5 sgn en t0 t1 t2 t3 t4 csel cselb lfa lfb iref vdd vss | 6-bit magnitude and sign; full scale Icp/2 during en (2 VCO periods); iref: 10 uA sunk by kc_bias |
| kc_lf | lfa lfb cala calb vss | two equal halves of the second-order filter; cala/calb filtered taps |
| kc_ring | vca vcb b0 b1 b2 b3 op on vdd vss | four-stage differential ring; band code 0 lowest frequency, 15 highest |
| kc_div | ckp ckn m0 m1 m2 m3 m4 divo en vdd vss | added: en, the DAC pulse (2 VCO periods from divo's retimed rising edge), which needs the VCO clock that only the divider has |
| kc_cmp | clk inp inn q ib vdd vss | added: ib, a 10 uA bias from kc_bias for the preamplifier that keeps the latch's kickback off the filter taps |
| kc_bias | iref ibcp ibdac ibcmp vdd vss | iref: 10 uA sourced by the SoC into the pin |
| kc_buf | ip in out vdd vss | to full-swing CMOS; benches load out with 10 fF plus wire |
| kc_analog | see circuits/kc_analog.sp | hierarchy only |

Supplies by budget line: vdd_ring (kc_ring), vdd_div (kc_div), vdd_buf (kc_buf), vdd_cp (kc_cp, kc_dac,
kc_bias), vdd_pfd (kc_pfd, kc_cmp).
