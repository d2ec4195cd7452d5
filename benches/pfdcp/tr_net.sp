* tr_net -- shared netlist of the PFD + pump transfer benches (included by pfdcp_q.sp, pfdcp_gain.sp)
* ref: ideal 250 MHz, 50 % duty, 20 ps edges, first rising edge at 2 ns.
* div: ideal, high 1 ns (4 VCO periods at 4 GHz), rising edge offset by dt (dt > 0: divider late).
* The filter halves are ideal 0.35 V sources; csel = 1 so the pump charge goes into lfa.
* Supplies are metered separately: vdd_pfd (kc_pfd), vdd_cp (kc_cp and kc_bias); iref comes from
* the SoC's ideal 10 uA (vsoc, not part of the IP's budget).
.include ../../circuits/kc_bias.sp
.include ../../circuits/kc_cp.sp
.include ../../circuits/kc_pfd.sp
Vpf  vdd_pfd 0 {vdd}
Vcp  vdd_cp  0 {vdd}
Vsoc vsoc    0 {vdd}
Vhalf half   0 {vdd/2}
Iref vsoc iref 10u
Xb iref ibcp ibdac ibcmp 0 vdd_cp xb_vmid vdd_cp 0 kc_bias
Vdac ibdac 0 0.35
Vcmp ibcmp 0 0.35
Vref ref 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
Vdiv div 0 pulse(0 {vdd} {2n+dt} 20p 20p 0.98n 4n)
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
* 1 ps maximum step (edge timing); four reference periods; the figures use the fourth (12.5-16.5 ns)
.tran 1p 16.6n 0 1p
