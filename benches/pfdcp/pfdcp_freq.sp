* pfdcp_freq -- frequency detection of kc_pfd (with kc_cp, kc_bias) (benches/pfdcp)
* ref at 250 MHz; div at 200 MHz (slow divider: the net charge must be positive, up) and at
* 300 MHz (fast divider: negative, dn). Prints the net charge into lfa over 2-34 ns (eight
* reference periods) and the time-averaged up and dn outputs (fraction of time above 0).
* A PFD whose outputs do not hold through the low phase of its clock fails this test (see
* docs/failures/pfd-state-lost-on-clock-low.md). 2 ps maximum step: this is a sign and
* magnitude check, not an edge-timing figure.
.include header.sp
.param tdiv=5n
.include ../../circuits/kc_bias.sp
.include ../../circuits/kc_cp.sp
.include ../../circuits/kc_pfd.sp
Vpf  vdd_pfd 0 {vdd}
Vcp  vdd_cp  0 {vdd}
Vsoc vsoc    0 {vdd}
Iref vsoc iref 10u
Xb iref ibcp ibdac ibcmp 0 vdd_cp xb_vmid vdd_cp 0 kc_bias
Vdac ibdac 0 0.35
Vcmp ibcmp 0 0.35
Vref ref 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
Vdiv div 0 pulse(0 {vdd} 2.1n 20p 20p 0.98n {tdiv})
Vcs  csel  0 {vdd}
Vcsb cselb 0 0
Va lfa 0 0.35
Vb lfb 0 0.35
Xp ref div up upb dn dnb 0 0 vdd_pfd 0 kc_pfd
Xc up upb dn dnb csel cselb lfa lfb ibcp vdd_cp 0 kc_cp
* The PFD's flip-flops are latches (q held by a keeper), so the operating point has several
* solutions (up or dn may power up high) and Newton failed to find one at ff. The bench starts
* them in the reset state: .ic holds y high during the operating point only (released at t = 0;
* the figures use the third and fourth periods).
.ic v(xp.yu)=0.7 v(xp.yd)=0.7
.options method=trap
.tran 2p 34n 0 2p
.control
foreach td 5n 3.333333n
  alterparam tdiv = $td
  reset
  run
  meas tran q integ i(va) from=2n to=34n
  meas tran vu avg v(up) from=2n to=34n
  meas tran vdn avg v(dn) from=2n to=34n
  let vd = v(vdd_pfd)[0]
  let qf = q*1e15
  let fu = vu/vd
  let fd = vdn/vd
  if $td = 5n
    echo "q_slowdiv_fc = $&qf"
    echo "up_frac_slowdiv = $&fu"
    echo "dn_frac_slowdiv = $&fd"
  else
    echo "q_fastdiv_fc = $&qf"
    echo "up_frac_fastdiv = $&fu"
    echo "dn_frac_fastdiv = $&fd"
  end
end
.endc
.end
