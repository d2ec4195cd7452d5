# kc_pfd: flip-flop state lost when its clock went low

Block: circuits/kc_pfd.sp (first cut, not landed).

What failed: in the first cut each flip-flop's output node y had a precharge pmos gated by the
clock (besides the pmos gated by x). The output q therefore held only while the clock input was
high: when div (high for only 1 ns) fell before the reference edge arrived, dn dropped without a
reset. Near lock this never shows (the reset comes while both inputs are high), and the phase
benches (|dt| <= 300 ps) passed. A frequency test found it: ref 250 MHz, div 300 MHz (fast
divider) gave a positive net charge (+339 fC over 40 ns, up outputs high more often than dn) where
a tri-state PFD must give a negative one. The loop would have pulled the wrong way during
frequency acquisition, whenever the phase error exceeds the divider's high time.

Cause: a stage that is precharged by the clock is a pulse latch, not an edge-triggered flip-flop.

Fix: the clock precharge of y was removed. y is now pulled low only on the rising edge with x
high (Nu2n, Nu3n) and pulled high only by Nu3p once the reset has pulled x low; between the two,
a weak keeper (Nukp/Nukn, l=40n, 1 fin, fed back from q) holds y through the clock's low phase
(so leakage at 125 C cannot flip it over a long frequency-acquisition interval). The bench
benches/pfdcp/pfdcp_freq.sp now checks the sign: at tt, q_slowdiv_fc = +1364 and
q_fastdiv_fc = -1303 (32 ns, div at 200 / 300 MHz).
