* kc_pfd, BEHAVIOURAL: tri-state PFD of XSPICE flip-flops, reset through a 60 ps AND. Not signed off.
* en, ls as the transistor kc_pfd's: dn = qd OR (en AND ls), dnb its complement (the low-spur configuration).
.subckt kc_pfd ref div up upb dn dnb en ls vdd vss
Aref [ref div en ls] [dref ddiv den dls] bpfd_in
Aone one bpfd_hi
Aff1 one dref nul rst qu qub bpfd_ff
Aff2 one ddiv nul rst qd qdb bpfd_ff
Anul nul bpfd_lo
Aand [qu qd] rst bpfd_and
Ag [den dls] g bpfd_g
Aor [qd g] qs bpfd_or
Ainv qs qsb bpfd_inv
* the up path through the same gates, the second input low (matched delays)
Aoru [qu nul] qus bpfd_or
Ainvu qus qusb bpfd_inv
Aout [qus qusb qs qsb] [up upb dn dnb] bpfd_out
.model bpfd_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model bpfd_hi d_pullup
.model bpfd_lo d_pulldown
.model bpfd_ff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=5e-12 fall_delay=5e-12)
.model bpfd_and d_and(rise_delay=60e-12 fall_delay=20e-12)
.model bpfd_g d_and(rise_delay=1e-12 fall_delay=1e-12)
.model bpfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model bpfd_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model bpfd_out dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends kc_pfd
