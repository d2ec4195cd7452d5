* kc_buf, BEHAVIOURAL: ideal differential-to-CMOS buffer, gated by en (no synchroniser: the output follows en at
* once). Not signed off.
.subckt kc_buf ip in en out vdd vss
Bo out vss V = v(vdd,vss)*(0.5 + 0.5*tanh(40*(v(ip,vss) - v(in,vss))))*(0.5 + 0.5*tanh(40*(v(en,vss) - 0.5*v(vdd,vss))))
.ends kc_buf
