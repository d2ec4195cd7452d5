* kc_ring, BEHAVIOURAL: an ideal VCO with the transistor ring's ports. Not signed off.
* f = f0 + fband*(band - 11) + kv*((vca + vcb)/2 - v0); the phase is an XSPICE integrator of f
* (1 V = one cycle) and the outputs are a steep tanh of its sine, full swing.
* Its figures are the transistor ring's at tt near 4.1 GHz (make osc CORNER=tt): band 11 at 0.35 V, 6.9 GHz/V,
* about 8% a band.
.subckt kc_ring vca vcb b0 b1 b2 b3 op on vdd vss params: f0=4.1e9 fband=0.33e9 kv=6.9e9 v0=0.35
Bf fr vss V = {f0} + {fband}*((v(b0,vss)>0.35?1:0) + 2*(v(b1,vss)>0.35?1:0) + 4*(v(b2,vss)>0.35?1:0) + 8*(v(b3,vss)>0.35?1:0) - 11) + {kv}*((v(vca,vss)+v(vcb,vss))/2 - {v0})
Aphi fr ph bring_int
.model bring_int int(in_offset=0 gain=1 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6 out_ic=0)
Bop op vss V = v(vdd,vss)*(0.5 + 0.5*tanh(8*sin(6.283185307*v(ph,vss))))
Bon on vss V = v(vdd,vss)*(0.5 - 0.5*tanh(8*sin(6.283185307*v(ph,vss))))
.ends kc_ring
