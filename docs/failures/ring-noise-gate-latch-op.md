# The ring's noise deck: no operating point with the output gate's flops held

**Seen.** After kc_buf gained its output gate (the issue "A clock an SoC can plug in"), the model bench at ff
stopped in its fit: the ring's noise bench (benches/model/ring_noise.sh) failed on frozen.sp, every node and
branch NaN after "singular matrix" warnings at n.xbuf.nkcap#t and at ring nodes (signoff sim ... model --corner
ff, main at eec13a7, 2026-12-22).

**Cause.** The noise deck freezes the ring at 16 bias points of its cycle by voltage sources and runs .noise at
each: an operating point with the clock stopped. With en tied on, the gate's clear is off (clr = not (en or kk))
and the two master-slave flops sit at a frozen clock with one latch holding: a cross-coupled pair with three DC
solutions, which the solver did not settle at ff. The bench had been given en on (as every other bench) when the
port was added, and was not run before the merge.

**Fix.** The noise deck ties en off: the ring's load is the same (the buffer's input inverters and the gates they
drive do not depend on en), and with en low and the clock-alive detector's kk at 0 (it charges only on a clock
edge) the flops are held cleared, so each frozen point has one solution. Standalone runs at ff and tt then ended
with rc 0; the model bench at ff under the sign-off command was run again on the fix.
