* csel_inj -- charge that a csel change puts into the filter halves (benches/pfdcp)
* The pump is idle (up = dn = 0); csel falls at 5 ns and rises at 9 ns (50 ps edges, cselb its
* complement), as the logic does between reference periods. The charge into lfa and lfb (ideal
* 0.35 V sources) over 4.5-8.5 ns and 8.5-12.5 ns is what a csel change adds per toggle; it is
* correlated with csel, so the calibration sees its difference (a - b) as a DAC gain offset.
.include header.sp
.include ../../circuits/kc_bias.sp
.include ../../circuits/kc_cp.sp
Vcp  vdd_cp 0 {vdd}
Vsoc vsoc   0 {vdd}
Iref vsoc iref 10u
Xb iref ibcp ibdac ibcmp 0 vdd_cp xb_vmid vdd_cp 0 kc_bias
Vdac ibdac 0 0.35
Vcmp ibcmp 0 0.35
Vlo lo 0 0
Vhi hi 0 {vdd}
Vcs  csel  0 pulse({vdd} 0 5n 50p 50p 3.95n 8n)
Vcsb cselb 0 pulse(0 {vdd} 5n 50p 50p 3.95n 8n)
Va lfa 0 0.35
Vb lfb 0 0.35
Xc lo hi lo hi csel cselb lfa lfb ibcp vdd_cp 0 kc_cp
.options method=trap
.tran 1p 12.6n 0 2p
.control
run
meas tran qaf integ i(va) from=4.5n to=8.5n
meas tran qbf integ i(vb) from=4.5n to=8.5n
meas tran qar integ i(va) from=8.5n to=12.5n
meas tran qbr integ i(vb) from=8.5n to=12.5n
meas tran qa0 integ i(va) from=0.5n to=4.5n
meas tran qb0 integ i(vb) from=0.5n to=4.5n
let a1 = (qaf-qa0)*1e15
let b1 = (qbf-qb0)*1e15
let a2 = (qar-qa0)*1e15
let b2 = (qbr-qb0)*1e15
let d1 = a1-b1
let d2 = a2-b2
echo "q_csel_fall_a_fc = $&a1"
echo "q_csel_fall_b_fc = $&b1"
echo "q_csel_rise_a_fc = $&a2"
echo "q_csel_rise_b_fc = $&b2"
echo "q_csel_fall_diff_fc = $&d1"
echo "q_csel_rise_diff_fc = $&d2"
.endc
.end
