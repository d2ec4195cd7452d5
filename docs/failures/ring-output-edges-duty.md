# kc_ring: an lvt pull-up on the outputs moved the buffer's duty

Seen: the new ring (pmos lvt in every stage) through kc_buf, at the band and control voltage of 4.8 GHz,
nominal devices (ring, kc_buf with 10 fF, kc_div's input stage and the wire loads as in the oscillator
bench; a development script outside the tree, not kept, 2026-12-19; recorded in commit 936c5e7): duty 48.0 / 48.6 / 47.5% at tt / ss / ff, against the previous
ring's 48.9 / 49.5 / 49.4% through the same buffer. The duty rows (46 to 54% at 4.8 GHz at 3 sigma) and the
buffer's centring were made with the previous ring.

Cause: only the pull-down is starved, and with lvt pmos of 160 fins the outputs rose much faster than they
fell; kc_buf's cross-coupled pair aligns its two halves but does not remove the whole difference.

Fix: stage 4's pmos (the outputs op and on) rvt, the other stages lvt: 49.7 / 50.1 / 49.3% (tt / ss / ff),
for 3% less frequency at that band (4.656 against 4.805 GHz at tt).
