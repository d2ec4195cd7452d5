* a netlist with no transistor (as kc_analog.sp, the behavioural blocks)
.subckt gl_none a b
R1 a b 1k
.ends gl_none
