# kc_dac: mirrors at unequal drain voltages, full scale 7 % high and signs 2 % apart

Seen: DAC bench at tt (after the csel fix): gain_err_pct = +7.3 (source), +5.3 (sink),
sign_mismatch_pct = 1.9, against +0.8 % expected from the fin ratios.

Cause: operating-point currents showed every mirror in the bias chain copying at a different drain
voltage: the trim mirror's outputs at 0.28 V (nb) against its diode at 0.47 V gave +5 %; the nmos mirror
feeding the pmos bias diode (drain at 0.41 V) against its diode (0.28 V) another +3.7 %. The ASAP7
FinFET models keep this drain dependence at l = 200n (doubling the length from 100n moved full scale by
less than 1 %).

Fix: a stacked diode in the reference branch (Mnk, slvt, on Mnb) and a matching cascode Mkc on the
copy Mnc: Mnc's drain now sits at Mnb's drain voltage, and the trim mirror's drains sit at about
0.48 V, within 10 mV of the iref diode's. The trim switches, now at that higher node, became pmos
switches driven by inverters (an nmos switch would have had 0.2 V of gate drive). Operating point at
tt afterwards: I_t = 9.95 uA (10.0 designed), full scale 50.4 uA source and 50.9 uA sink.
Transistor count 143 -> 155. Bench figures after the fix are in the DAC bench's output.
