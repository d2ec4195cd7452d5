* benches/osc/osc_body.sp: oscillator + buffer bench body (see benches/osc/README.md)
* The runner (run.sh) writes before this: header.sp (models, .temp, vdd, rspread, cspread, wirescale),
* the point's parameters (vca_v vcb_v bcode), the circuit includes, and replaces @TSTOP@ and @IC@.
*
* Supplies: one source a budget line, so ring, buffer and divider stand-in power are read apart.
vdr vdd_ring 0 {vdd}
vdb vdd_buf 0 {vdd}
vdd vdd_div 0 {vdd}
* tuning: two DC sources on the split inputs
vca vca 0 {vca_v}
vcb vcb 0 {vcb_v}
* band code, full-swing bits
vb0 b0 0 {vdd*(bcode-2*floor(bcode/2))}
vb1 b1 0 {vdd*(floor(bcode/2)-2*floor(bcode/4))}
vb2 b2 0 {vdd*(floor(bcode/4)-2*floor(bcode/8))}
vb3 b3 0 {vdd*floor(bcode/8)}
XR vca vcb b0 b1 b2 b3 op on vdd_ring 0 kc_ring
XB op on out vdd_buf 0 kc_buf
* port wire loads (the parent level's), output load 10 fF + wire
Cw_op op 0 {0.15f*wirescale*cspread}
Cw_on on 0 {0.15f*wirescale*cspread}
Cload out 0 {10f+0.15f*wirescale*cspread}
* divider input stand-in: one inverter (nmos 2 / pmos 2 fins, l=20n) on each of op and on, 0.3 fF each
Ndpn dp op 0 0 nmos_rvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15}
Ndpp dp op vdd_div vdd_div pmos_rvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15}
Ndnn dn on 0 0 nmos_rvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15}
Ndnp dn on vdd_div vdd_div pmos_rvt l=20n nfin=2 asej={2*1.19e-15} adej={2*1.19e-15}
Cdp dp 0 0.3f
Cdn dn 0 0.3f
* start-up kick: one node pair (see run.sh, IC=op|none)
@IC@
.options method=trap
.control
tran 1p @TSTOP@ 0 1p uic
meas tran vddv avg v(vdd_ring) from=0 to=@TSTOP@
let vhalf = vddv/2
* 5 cycles of settling (rise 1..5 dropped), then 10 cycles from rise 6 to rise 16
meas tran t6 when v(op)=vhalf rise=6
meas tran t16 when v(op)=vhalf rise=16
let f_ghz = 10/(t16-t6)/1e9
meas tran iring avg i(vdr) from=t6 to=t16
meas tran ibuf avg i(vdb) from=t6 to=t16
let p_ring_uw = -iring*vddv*1e6
let p_buf_uw = -ibuf*vddv*1e6
* duty cycle of out: time average of (out above vdd/2) over the same 10 cycles of op
let hi = v(out) gt vhalf
meas tran duty avg hi from=t6 to=t16
let duty_pct = duty*100
meas tran vop_max max v(op) from=t6 to=t16
meas tran vop_min min v(op) from=t6 to=t16
meas tran vsr_avg avg v(xr.vsr) from=t6 to=t16
print f_ghz p_ring_uw p_buf_uw duty_pct vop_max vop_min vsr_avg
.endc
.end
