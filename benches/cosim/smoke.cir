* benches/cosim/smoke.cir: d_cosim runs the Verilated kc_logic (kiloclock-fracn), 20 divo cycles,
* manual mode (the transistor loop bench's contract).
* A 250 MHz divider clock (high 1 ns, as divo is high 4 VCO periods; first rise at 2 ns) enters
* din[0] and a 250 MHz reference (rises 0.5 ns before divo, high 2 ns) din[1], through adc_bridges.
* rst_n (din[2]) is low until 0.5 ns (power-on reset: register reset values); three register writes
* follow on cfg_clk (din[5]) with cfg_we (din[6]), cfg_addr ({din[26], din[9:7]}) and cfg_wdata
* (din[25:10]) from PWL sources through the adc_bridge:
*   write 1 at 1.5 ns: CTRL (addr 2) = 7: cancel_en = 1, cal_en = 1, manual = 1
*   write 2 at 3.0 ns: OVR (addr 3) = 31541: band_ovr = 5, trim_ovr = 19, os_ovr = -3 (111101)
*   write 3 at 4.0 ns: EN (addr 8) = 5: the enable, which closes the configuration (docs/registers.md), with
*     bit 2 oe_on: the output enable oe (dout[60]) on while the reference domain runs (the loop deck's EN)
* FRAC and NINT keep their reset values (26214, 16: x = 0.4). pll_en (din[3]) rises at 4.5 ns, in
* the low phase of divo; cmp_q (din[4]) = 0.
* The bits that are 1 in a write come from window sources: wA (1.0..2.0 ns, write 1 only),
* wB (2.5..3.5 ns, write 2 only), wAB (1.0..3.5 ns, writes 1 and 2), wC (3.7..4.3 ns, write 3 only),
* wABC (1.0..4.3 ns, all three); bits 0 in all are pulled down.
*   write 1 data 0000000000000111, addr 0010;  write 2 data 0111101100110101, addr 0011;
*   write 3 data 0000000000000101, addr 1000
* Bit order: d_cosim element 0 of the input vector is din[26] (the MSB), the last is din[0];
* element 0 of the output vector is dout[60], the last is dout[0] (see logic/README.md). dout[60] (oe, the
* output enable) is read at 4.4 ns (before pll_en: 0) and at 80 ns (1: oe_on, the domain running), and its first
* rise is timed, printed as the whole ns: here ref starts with rst_n, so the mode's crossing waits for the status
* side's reset release (u_refp_rsync, the second ref fall after rst_n, 7.5 ns); its synchroniser then takes EN's
* bits at 11.5 and 15.5 ns, the agreement filter's second sample at 19.5 and the pin at 23.5 ns (oe_rise_ns = 23),
* later than the domain's release (the second fall after pll_en, 11.5 ns). With ref running before pll_en the
* pin rises at the third ref fall after pll_en (tests/logic oe-forced-on-before-lock). dout[59] (ls,
* CTRL's low-spur bit, 0 here), dout[58] (w4, CTRL's sq, 0 here: the MASH 1-1) and dout[57:42] (the register
* block's read data) go to digital nodes ls, w4, r15..r0 that nothing reads. d_cosim does not check the list's
* length against the library's ports: a list one short shifts every output by a bit (a run with the 58-element
* list of the logic before w4 read m = 8, 24 for 16, 17; docs/failures/dout60-lists-one-short.md).
* m, d, sgn, csel at each rising edge R0..R19 after pll_en rises are printed as "mK = value" ...,
* to be compared with the Verilator bench (run.sh); unstable_edges counts edges where m or d
* differ between 0.5 ns before and 0.9 ns after the edge (must be 0); band, trim, os, oss, state,
* hold, eq, cfg_err are read at 80 ns.
.include header.sp

Vclk clk 0 PULSE(0 {vdd} 2n 20p 20p 0.98n 4n)
Vref refc 0 PULSE(0 {vdd} 1.5n 20p 20p 1.98n 4n)
Vrst rstn 0 PWL(0 0 0.5n 0 0.52n {vdd})
Ven pllen 0 PWL(0 0 4.5n 0 4.52n {vdd})
VwA wa 0 PWL(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0)
VwB wb 0 PWL(0 0 2.5n 0 2.52n {vdd} 3.5n {vdd} 3.52n 0)
VwAB wab 0 PWL(0 0 1n 0 1.02n {vdd} 3.5n {vdd} 3.52n 0)
VwC wc 0 PWL(0 0 3.7n 0 3.72n {vdd} 4.3n {vdd} 4.32n 0)
VwABC wabc 0 PWL(0 0 1n 0 1.02n {vdd} 4.3n {vdd} 4.32n 0)
Vwe we 0 PWL(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0 2.5n 0 2.52n {vdd} 3.5n {vdd} 3.52n 0 3.7n 0 3.72n {vdd}
+ 4.3n {vdd} 4.32n 0)
Vcck cck 0 PWL(0 0 1.5n 0 1.52n {vdd} 1.8n {vdd} 1.82n 0 3n 0 3.02n {vdd} 3.3n {vdd} 3.32n 0 4n 0 4.02n {vdd}
+ 4.3n {vdd} 4.32n 0)
Aadc [clk refc rstn pllen wa wb wab wc wabc we cck] [dclk dref drstn dpllen dwa dwb dwab dwc dwabc dwe dcck] adcb
.model adcb adc_bridge(in_low=0.35 in_high=0.35 rise_delay=10p fall_delay=10p)

Alo lo pulldown
.model pulldown d_pulldown(load=1f)

* din[26] addr 3 | din[25:10] data 15..0 | din[9:7] addr 2..0 | din[6] we | din[5] cfg_clk |
* din[4] cmp_q | din[3] pll_en | din[2] rst_n | din[1] ref | din[0] divo
*      a3  d15 d14 d13 d12 d11 d10 d9  d8  d7 d6 d5  d4  d3 d2   d1  d0
Alogic [ dwc lo dwb dwb dwb dwb lo dwb dwb lo lo dwb dwb lo dwabc dwa dwabc
*      a2 a1   a0   we   cfg_clk cmp_q pll_en rst_n ref divo
+ lo dwab dwb dwe dcck lo dpllen drstn dref dclk ]
+ [ oe ls w4 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+   s3 s2 s1 s0 lol cerr cfail cdone lock oss o4 o3 o2 o1 o0 holdb hold eqb eq
+   t4 t3 t2 t1 t0 b3 b2 b1 b0 cselb csel sgn d5 d4 d3 d2 d1 d0 m4 m3 m2 m1 m0 ] kclogic
.model kclogic d_cosim simulation="./kc_logic.so" delay=10p

Adac [m0 m1 m2 m3 m4 d0 d1 d2 d3 d4 d5 sgn csel b0 b1 b2 b3 t0 t1 t2 t3 t4 o0 o1 o2 o3 o4 oss
+ s0 s1 s2 s3 hold eq cerr oe]
+ [am0 am1 am2 am3 am4 ad0 ad1 ad2 ad3 ad4 ad5 asgn acsel ab0 ab1 ab2 ab3 at0 at1 at2 at3 at4
+ ao0 ao1 ao2 ao3 ao4 aoss as0 as1 as2 as3 ahold aeq acerr aoe] dacb
.model dacb dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=20p t_fall=20p)

* bench-only read-out of the codes as numbers
Bm mval 0 V = (v(am0) + 2*v(am1) + 4*v(am2) + 8*v(am3) + 16*v(am4)) / 0.7
Bd dval 0 V = (v(ad0) + 2*v(ad1) + 4*v(ad2) + 8*v(ad3) + 16*v(ad4) + 32*v(ad5)) / 0.7
Bb bval 0 V = (v(ab0) + 2*v(ab1) + 4*v(ab2) + 8*v(ab3)) / 0.7
Bt tval 0 V = (v(at0) + 2*v(at1) + 4*v(at2) + 8*v(at3) + 16*v(at4)) / 0.7
Bo oval 0 V = (v(ao0) + 2*v(ao1) + 4*v(ao2) + 8*v(ao3) + 16*v(ao4)) / 0.7
Bs sval 0 V = (v(as0) + 2*v(as1) + 4*v(as2) + 8*v(as3)) / 0.7

.options method=trap
.tran 2p 84n 0 2p

.control
run
let k = 0
let t = 6n
let unstable = 0
repeat 20
  meas tran mk find v(mval) at=$&t
  let tb = t - 0.5n
  let ta = t + 0.9n
  meas tran mb find v(mval) at=$&tb
  meas tran ma find v(mval) at=$&ta
  meas tran db find v(dval) at=$&tb
  meas tran da find v(dval) at=$&ta
  if abs(mb - ma) > 0.1 | abs(db - da) > 0.1
    let unstable = unstable + 1
  end
  meas tran dk find v(dval) at=$&t
  meas tran sk find v(asgn) at=$&t
  meas tran ck find v(acsel) at=$&t
  let mr = floor(mk + 0.5)
  let dr = floor(dk + 0.5)
  let sr = floor(sk / 0.7 + 0.5)
  let cr = floor(ck / 0.7 + 0.5)
  echo "m$&k = $&mr"
  echo "d$&k = $&dr"
  echo "sgn$&k = $&sr"
  echo "csel$&k = $&cr"
  let k = k + 1
  let t = t + 4n
end
echo "unstable_edges = $&unstable"
meas tran bandv find v(bval) at=80n
meas tran trimv find v(tval) at=80n
meas tran osv find v(oval) at=80n
meas tran ossv find v(aoss) at=80n
meas tran statev find v(sval) at=80n
meas tran holdv find v(ahold) at=80n
meas tran eqv find v(aeq) at=80n
meas tran cerrv find v(acerr) at=80n
meas tran oev find v(aoe) at=80n
meas tran oepv find v(aoe) at=4.4n
meas tran oerise when v(aoe)=0.35 rise=1
let br = floor(bandv + 0.5)
let tr = floor(trimv + 0.5)
let orr = floor(osv + 0.5)
let ossr = floor(ossv / 0.7 + 0.5)
let sr = floor(statev + 0.5)
let hr = floor(holdv / 0.7 + 0.5)
let er = floor(eqv / 0.7 + 0.5)
let cr = floor(cerrv / 0.7 + 0.5)
let oer = floor(oev / 0.7 + 0.5)
let oepr = floor(oepv / 0.7 + 0.5)
let oerr = floor(oerise * 1e9)
echo "band = $&br"
echo "trim = $&tr"
echo "os = $&orr"
echo "oss = $&ossr"
echo "state = $&sr"
echo "hold = $&hr"
echo "eq = $&er"
echo "cfg_err = $&cr"
echo "oe_pre = $&oepr"
echo "oe = $&oer"
echo "oe_rise_ns = $&oerr"
quit
.endc
.end
