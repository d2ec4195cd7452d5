* kc_buf, BEHAVIOURAL: ideal differential-to-CMOS buffer. Not signed off.
.subckt kc_buf ip in out vdd vss
Bo out vss V = v(vdd,vss)*(0.5 + 0.5*tanh(40*(v(ip,vss) - v(in,vss))))
.ends kc_buf
