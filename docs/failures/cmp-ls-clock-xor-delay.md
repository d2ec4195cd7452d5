# kc_cmp: the clock path's XOR (ls) adds 3 to 5 ps to clk-to-q in the plain configuration

Seen: the issue "A low-spur configuration" asks that kc_cmp decide on ref's rising edge with ls = 1 and stay
as it was with ls = 0, its figures unmoved beyond run-to-run digits. With the latch's clock ck = clk XOR ls
(a transmission-gate XOR, circuits/kc_cmp.sp), the cmp bench at ls = 0 (benches/cmp/run.sh CORNER, run here
2026-12-22, before on f6f6fac, after on e064dae, inputs at 0.35 V) kept the offset (-0.004 / 0.004 / -0.004 mV
at tt / ss / ff), the preamp's gain, the trim's codes, the noise and the taps' figures to their printed
digits, but not the delay: cmp_delay_ps 54.11 -> 57.86 (tt), 77.04 -> 82.32 (ss), 39.42 -> 42.05 ps (ff). The
model fit's comparator bench (benches/model/fit.sh, KC_FIT_ONLY="cmp noise", subset spur) gave cmp_delay_ps
47.83 -> 51.81 / 69.77 -> 71.86 / 33.94 -> 37.72 ps.

Cause: with ls = 0 the clock reaches the latch's tail and reset gates through one conducting transmission
gate instead of straight from the pin: its on-resistance times ck's load (Nmt's 24 fins, Nmr1..Nmr4, the two
gates' diffusions, the wire) delays ck's deciding edge by a few ps. A wider gate does not remove it: in a
development deck at tt (kc_cmp alone, the cmp bench's 20 ps clock, +-1 mV through 10 kOhm, ls = 0) the worst
q edge after clk's fall was 54.04 ps without the clock path, 57.80 ps with 8-fin gates, 56.98 with 16 and
56.90 with 24 (each gate's own diffusion grows with it). Any gate in the clock path costs this much.

Fix: none; accepted. The 8-fin gates stay (16 fins would save 0.8 ps at tt for twice the clock pin's load).
The delay is a fitted key (cmp_delay_ps), so the model takes the new figure, and it stays far inside the 2 ns
between the decision and the logic's sample of q. With ls = 1 the decision comes 3.5 to 6.4 ps later again
from the rise than the plain one from the fall (the inverter before the second gate): cmp_edge_delay_ps_ls1
63.08 / 88.90 / 45.57 ps against cmp_edge_delay_ps_ls0 57.94 / 82.48 / 42.11 ps (benches/cmp/ls.sh).
