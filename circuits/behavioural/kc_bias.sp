* kc_bias, BEHAVIOURAL: a resistor takes the reference current; the outputs are left to the consumers'
* behavioural loads; vmid is vdd/2 through 0.5 kOhm (the transistor block's output resistance), on only
* while hold = 1 (a behavioural switch), left to a 1 MOhm keeper at vdd/2 otherwise. Not signed off.
.subckt kc_bias iref ibcp ibdac ibcmp hold holdb vmid vdd vss
Rir iref vss 30k
Bvm vmx vss V = v(vdd,vss)/2
Bsw vmx vmid I = v(vmx,vmid) * (u(v(hold,vss) - v(vdd,vss)/2) / 500 + 1e-6)
.ends kc_bias
