* Comparator bench body (included after the corner header and the circuit). Written by gen_tb.sh.
* inp / inn are driven through 10 kOhm from vcm +/- vid/2; vid steps once a 4 ns clock period, at
* 0.5 ns after clk's rising edge (reset phase), 1.5 ns before the falling (deciding) edge. Trial k is
* decided at the falling edge at 2.01 ns + k*4 ns; trial 0 is a warm-up. q is sampled 0.5 ns after that
* edge and 0.05 ns before the next falling edge: both must equal (vid > 0). Trials in mV:
*   10 -10 10 -5 5 -2 2 -1 1 -0.5 0.5 -0.2 0.2 10 -0.2 -10 0.2 10 -0.5 -10 0.5 -10 1 10 -1 
* The header (written by run.sh) gives the models, .temp, vdd rspread cspread wirescale and vcm.
.options method=trap
Vvdd vdd 0 {vdd}
Iib ib 0 10u
Vclk clk 0 PULSE(0 {vdd} 0 20p 20p 1.98n 4n)
Rsp sp inp 10k
Rsn sn inn 10k
Cq q 0 1f
Xcmp clk inp inn q ib vdd 0 kc_cmp
Vsp sp 0 PWL(0 {vcm+0.5e-3*(10)} 4490p {vcm+0.5e-3*(10)} 4510p {vcm+0.5e-3*(-10)} 8490p {vcm+0.5e-3*(-10)} 8510p {vcm+0.5e-3*(10)} 12490p {vcm+0.5e-3*(10)} 12510p {vcm+0.5e-3*(-5)} 16490p {vcm+0.5e-3*(-5)} 16510p {vcm+0.5e-3*(5)} 20490p {vcm+0.5e-3*(5)} 20510p {vcm+0.5e-3*(-2)} 24490p {vcm+0.5e-3*(-2)} 24510p {vcm+0.5e-3*(2)} 28490p {vcm+0.5e-3*(2)} 28510p {vcm+0.5e-3*(-1)} 32490p {vcm+0.5e-3*(-1)} 32510p {vcm+0.5e-3*(1)} 36490p {vcm+0.5e-3*(1)} 36510p {vcm+0.5e-3*(-0.5)} 40490p {vcm+0.5e-3*(-0.5)} 40510p {vcm+0.5e-3*(0.5)} 44490p {vcm+0.5e-3*(0.5)} 44510p {vcm+0.5e-3*(-0.2)} 48490p {vcm+0.5e-3*(-0.2)} 48510p {vcm+0.5e-3*(0.2)} 52490p {vcm+0.5e-3*(0.2)} 52510p {vcm+0.5e-3*(10)} 56490p {vcm+0.5e-3*(10)} 56510p {vcm+0.5e-3*(-0.2)} 60490p {vcm+0.5e-3*(-0.2)} 60510p {vcm+0.5e-3*(-10)} 64490p {vcm+0.5e-3*(-10)} 64510p {vcm+0.5e-3*(0.2)} 68490p {vcm+0.5e-3*(0.2)} 68510p {vcm+0.5e-3*(10)} 72490p {vcm+0.5e-3*(10)} 72510p {vcm+0.5e-3*(-0.5)} 76490p {vcm+0.5e-3*(-0.5)} 76510p {vcm+0.5e-3*(-10)} 80490p {vcm+0.5e-3*(-10)} 80510p {vcm+0.5e-3*(0.5)} 84490p {vcm+0.5e-3*(0.5)} 84510p {vcm+0.5e-3*(-10)} 88490p {vcm+0.5e-3*(-10)} 88510p {vcm+0.5e-3*(1)} 92490p {vcm+0.5e-3*(1)} 92510p {vcm+0.5e-3*(10)} 96490p {vcm+0.5e-3*(10)} 96510p {vcm+0.5e-3*(-1)})
Vsn sn 0 PWL(0 {vcm-0.5e-3*(10)} 4490p {vcm-0.5e-3*(10)} 4510p {vcm-0.5e-3*(-10)} 8490p {vcm-0.5e-3*(-10)} 8510p {vcm-0.5e-3*(10)} 12490p {vcm-0.5e-3*(10)} 12510p {vcm-0.5e-3*(-5)} 16490p {vcm-0.5e-3*(-5)} 16510p {vcm-0.5e-3*(5)} 20490p {vcm-0.5e-3*(5)} 20510p {vcm-0.5e-3*(-2)} 24490p {vcm-0.5e-3*(-2)} 24510p {vcm-0.5e-3*(2)} 28490p {vcm-0.5e-3*(2)} 28510p {vcm-0.5e-3*(-1)} 32490p {vcm-0.5e-3*(-1)} 32510p {vcm-0.5e-3*(1)} 36490p {vcm-0.5e-3*(1)} 36510p {vcm-0.5e-3*(-0.5)} 40490p {vcm-0.5e-3*(-0.5)} 40510p {vcm-0.5e-3*(0.5)} 44490p {vcm-0.5e-3*(0.5)} 44510p {vcm-0.5e-3*(-0.2)} 48490p {vcm-0.5e-3*(-0.2)} 48510p {vcm-0.5e-3*(0.2)} 52490p {vcm-0.5e-3*(0.2)} 52510p {vcm-0.5e-3*(10)} 56490p {vcm-0.5e-3*(10)} 56510p {vcm-0.5e-3*(-0.2)} 60490p {vcm-0.5e-3*(-0.2)} 60510p {vcm-0.5e-3*(-10)} 64490p {vcm-0.5e-3*(-10)} 64510p {vcm-0.5e-3*(0.2)} 68490p {vcm-0.5e-3*(0.2)} 68510p {vcm-0.5e-3*(10)} 72490p {vcm-0.5e-3*(10)} 72510p {vcm-0.5e-3*(-0.5)} 76490p {vcm-0.5e-3*(-0.5)} 76510p {vcm-0.5e-3*(-10)} 80490p {vcm-0.5e-3*(-10)} 80510p {vcm-0.5e-3*(0.5)} 84490p {vcm-0.5e-3*(0.5)} 84510p {vcm-0.5e-3*(-10)} 88490p {vcm-0.5e-3*(-10)} 88510p {vcm-0.5e-3*(1)} 92490p {vcm-0.5e-3*(1)} 92510p {vcm-0.5e-3*(10)} 96490p {vcm-0.5e-3*(10)} 96510p {vcm-0.5e-3*(-1)})

.control
set width=200
tran 1p 103n 0 1p
meas tran vd avg v(vdd) from=0 to=1n
let half = vd/2
compose vid values (10) (-10) (10) (-5) (5) (-2) (2) (-1) (1) (-0.5) (0.5) (-0.2) (0.2) (10) (-0.2) (-10) (0.2) (10) (-0.5) (-10) (0.5) (-10) (1) (10) (-1) 
let ntr = 25
* ---- decisions: bad[k] = 1 when q is wrong at either sample of trial k ----
let bad = vector(ntr)*0
let k = 1
while k < ntr
  let te = 2.51e-9 + 4e-9*k
  let tl = 5.96e-9 + 4e-9*k
  meas tran qe find v(q) at=$&te
  meas tran ql find v(q) at=$&tl
  let want = vid[k] gt 0
  let qeh = qe gt half
  let qlh = ql gt half
  if qeh ne want
    let bad[k] = 1
  end
  if qlh ne want
    let bad[k] = 1
  end
  let k = k + 1
end
let n_wrong = mean(bad)*ntr
* smallest magnitude m such that every trial with |vid| >= m was right (1000 = none)
compose mags values 10 5 2 1 0.5 0.2
let min_resolved_mv = 1000
let stop = 0
let j = 0
while j < 6
  let m = mags[j]
  let k = 1
  while k < ntr
    if abs(abs(vid[k]) - m) lt 1e-6
      if bad[k] gt 0
        let stop = 1
      end
    end
    let k = k + 1
  end
  if stop eq 0
    let min_resolved_mv = m
  end
  let j = j + 1
end
* ---- clk falling (50 %) to q (50 %): trials 2 (+10 mV, q rises), 1 (-10 mV, falls), 8 (+1), 7 (-1),
* 12 (+0.2), 11 (-0.2); each q toggles there
let t2 = 4e-9*2 + 1.5e-9
let t1 = 4e-9*1 + 1.5e-9
let t8 = 4e-9*8 + 1.5e-9
let t7 = 4e-9*7 + 1.5e-9
let t12 = 4e-9*12 + 1.5e-9
let t11 = 4e-9*11 + 1.5e-9
meas tran d10r trig v(clk) val=$&half td=$&t2 fall=1 targ v(q) val=$&half td=$&t2 rise=1
meas tran d10f trig v(clk) val=$&half td=$&t1 fall=1 targ v(q) val=$&half td=$&t1 fall=1
meas tran d1r trig v(clk) val=$&half td=$&t8 fall=1 targ v(q) val=$&half td=$&t8 rise=1
meas tran d1f trig v(clk) val=$&half td=$&t7 fall=1 targ v(q) val=$&half td=$&t7 fall=1
meas tran d02r trig v(clk) val=$&half td=$&t12 fall=1 targ v(q) val=$&half td=$&t12 rise=1
meas tran d02f trig v(clk) val=$&half td=$&t11 fall=1 targ v(q) val=$&half td=$&t11 fall=1
let delay_10mv_ps = 1e12*max(d10r, d10f)
let delay_1mv_ps = 1e12*max(d1r, d1f)
let delay_02mv_ps = 1e12*max(d02r, d02f)
* ---- kickback: v(inp) - v(sp) and v(inn) - v(sn) around both clock edges, trials 1..3,
* windows [4k+1.5, 4k+4.4] ns (away from the input steps at 4k+0.5 ns) ----
let kp = v(inp) - v(sp)
let kn = v(inn) - v(sn)
let kd = kp - kn
let kb = vector(6)
let kbd = vector(2)
meas tran kpx1 max kp from=5.5n to=8.4n
meas tran kpn1 min kp from=5.5n to=8.4n
meas tran knx1 max kn from=5.5n to=8.4n
meas tran knn1 min kn from=5.5n to=8.4n
meas tran kdx1 max kd from=5.5n to=8.4n
meas tran kdn1 min kd from=5.5n to=8.4n
meas tran kpx2 max kp from=29.5n to=32.4n
meas tran kpn2 min kp from=29.5n to=32.4n
meas tran knx2 max kn from=29.5n to=32.4n
meas tran knn2 min kn from=29.5n to=32.4n
meas tran kdx2 max kd from=29.5n to=32.4n
meas tran kdn2 min kd from=29.5n to=32.4n
let kickback_mv = 1e3*max(max(max(abs(kpx1), abs(kpn1)), max(abs(knx1), abs(knn1))), max(max(abs(kpx2), abs(kpn2)), max(abs(knx2), abs(knn2))))
let kickback_diff_mv = 1e3*max(max(abs(kdx1), abs(kdn1)), max(abs(kdx2), abs(kdn2)))
meas tran ivdd avg i(vvdd) from=4n to=96n
let power_uw = -1e6*ivdd*vd
meas tran voa avg v(xcmp.oa) from=1n to=1.9n
meas tran vtl avg v(xcmp.tl) from=1n to=1.9n
print n_wrong min_resolved_mv delay_10mv_ps delay_1mv_ps delay_02mv_ps kickback_mv kickback_diff_mv power_uw
print voa vtl
echo "trials_wrong_list = $&bad"
.endc
