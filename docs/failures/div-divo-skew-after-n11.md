# kc_div: divo edge 8 ps late after every N = 11 interval

Symptom: bench div, ss, 4.8 GHz, cover sequence (run.sh ss ... seq 4.8 sq seq_cover.txt 1n): all
intervals counted right (errors = 0), but the interval after each 11 read 11.04 periods and the
next one 0.04 short (11.96, 20.96, 15.96): the divo edge that ends an 11 came ~8 ps late, a
modulus-dependent delay that the retiming is there to remove.

Cause: divo was NOR(NOT a1, a5), a1..a5 being M3 delayed 1..5 ck edges. M3 is high for 4 + 2 m1 + m0
periods and low for the rest; for N = 11 (m2 = 0, m1 = m0 = 1) it is high 7 and low only 4, so a5
fell on the same ck edge on which a1 rose, and divo's rise waited for the slower a5 path
(flip-flop r5, an inverter, then the NOR's series pmos). The M3 cascade itself was not the cause:
it settles ~80 ps after the ck edge at ss, 4.8 GHz, against a 208 ps period.

First fix tried: divo = a1 . NOT(a4 . a5), an AOI21, so that the rise depends on a1 alone. It cut
the error to 0.011 periods (~2.3 ps, same run), the rest being a5's gate switching inside the
output gate on that edge.

Fix kept: the first shift-register stage stores a1 = M3 . NOT a4 (a4 = a1 delayed 3 edges), so a1
itself is exactly 4 periods long whatever M3's length; divo = NOT(r1's output node) and en =
a1 . NOT a3. The fifth stage is gone, and on divo's rising edge no other flip-flop switches in its
path (a4 and a3 have been low for at least 4 periods then).
