* kc_bias, BEHAVIOURAL: a resistor takes the reference current; the outputs are left to the consumers'
* behavioural loads. Not signed off.
.subckt kc_bias iref ibcp ibdac ibcmp vdd vss
Rir iref vss 30k
.ends kc_bias
