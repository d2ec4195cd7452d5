* benches/cosim/smoke.cir: d_cosim runs the Verilated kc_logic (kiloclock-fracn), 20 divo cycles.
* A 250 MHz clock (high 1 ns, as divo is high 4 VCO periods) enters din[0] through an adc_bridge;
* rst_n is low until 4.5 ns (released in the low phase); the other inputs are constants from
* d_pullup / d_pulldown: nint = 16, frac = 26214 (x = 0.4), band_preset = 5, trim_preset = 19,
* cancel_en = 1, cmp_q = 0. m, d, band and trim come out through dac_bridges (0 / 0.7 V, 20 ps).
* Bit order: d_cosim element 0 of the input vector is din[33] (the MSB), the last is din[0];
* element 0 of the output vector is dout[22], the last is dout[0] (see logic/README.md).
* The m and d values present at each rising edge R0..R19 after the release are printed as
* "mK = value" / "dK = value", to be compared with the Verilator bench (run.sh); unstable_edges
* counts edges where m or d differ between 0.5 ns before and 0.9 ns after the edge (must be 0).
.include header.sp

Vclk clk 0 PULSE(0 {vdd} 2n 20p 20p 0.98n 4n)
Vrst rstn 0 PWL(0 0 4.5n 0 4.52n {vdd})
Aadc [clk rstn] [dclk drstn] adcb
.model adcb adc_bridge(in_low=0.35 in_high=0.35 rise_delay=10p fall_delay=10p)

Ahi hi pullup
Alo lo pulldown
.model pullup d_pullup(load=1f)
.model pulldown d_pulldown(load=1f)

* din[33] cancel_en=1 | din[32:17] frac=26214=0110011001100110 | din[16:12] nint=10000
* din[11:7] trim=10011 | din[6:3] band=0101 | din[2] cmp_q=0 | din[1] rst_n | din[0] clk
Alogic [ hi
+ lo hi hi lo lo hi hi lo lo hi hi lo lo hi hi lo
+ hi lo lo lo lo
+ hi lo lo hi hi
+ lo hi lo hi
+ lo drstn dclk ]
+ [ t4 t3 t2 t1 t0 b3 b2 b1 b0 cselb csel sgn d5 d4 d3 d2 d1 d0 m4 m3 m2 m1 m0 ] kclogic
.model kclogic d_cosim simulation="./kc_logic.so" delay=10p

Adac [m0 m1 m2 m3 m4 d0 d1 d2 d3 d4 d5 sgn csel b0 b1 b2 b3 t0 t1 t2 t3 t4]
+ [am0 am1 am2 am3 am4 ad0 ad1 ad2 ad3 ad4 ad5 asgn acsel ab0 ab1 ab2 ab3 at0 at1 at2 at3 at4] dacb
.model dacb dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=20p t_fall=20p)

* bench-only read-out of the codes as numbers
Bm mval 0 V = (v(am0) + 2*v(am1) + 4*v(am2) + 8*v(am3) + 16*v(am4)) / 0.7
Bd dval 0 V = (v(ad0) + 2*v(ad1) + 4*v(ad2) + 8*v(ad3) + 16*v(ad4) + 32*v(ad5)) / 0.7
Bb bval 0 V = (v(ab0) + 2*v(ab1) + 4*v(ab2) + 8*v(ab3)) / 0.7
Bt tval 0 V = (v(at0) + 2*v(at1) + 4*v(at2) + 8*v(at3) + 16*v(at4)) / 0.7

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
let br = floor(bandv + 0.5)
let tr = floor(trimv + 0.5)
echo "band = $&br"
echo "trim = $&tr"
quit
.endc
.end
