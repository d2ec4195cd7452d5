# kc_ring at l = 20 nm: the first redraws' bands, gain and planted fault

Seen (issue 26, 2026-12-22; the oscillator bench, `benches/osc/run.sh CORNER default|full` with
SIGNOFF_DIR/SIGNOFF_HEADER/SIGNOFF_NETLIST pointing at scratch netlists in /tmp, not kept; schematic):
- Every 56 nm device set to 20 nm with its fins kept and the footers as 2-high stacks of the same current
  (trial t1): every band ran 1.17 to 1.28 times faster (ff band 0 at 0.28 V 3.05 GHz against the row's
  3.2; ss band 15 at 0.42 V 7.22 GHz).
- The band capacitors with 2.7 times their fins (t2b): the range back (ff 2.36 GHz, ss 5.92 GHz), but the
  worst overlap (bands 0/1) fell to 6.9% at ff, from 9.9%.
- The base's control fins 30 -> 45 (t3): the overlap 16.8%, but Kvco / f 2.0 to 2.9 /V over the bands
  (the ring before: 1.3 to 2.2 over the lock bands), which would raise the loop's bandwidth past +25%.
- Base control 35, fixed 66 (t4a): the rows met (ss fmax 5.93 GHz, overlap 10.1 to 11.0%), but the planted
  fault tests/faults/layout_ring_band_array_routes.patch (10 fF on every ring node) left ss fmax at 4.96
  GHz: range_high would no longer catch it.

Cause: a 20 nm gate has about 0.36 times the channel capacitance of a 56 nm one (nmos_lvt, gate on:
64.8 against 138 aF a fin at tt, .ac at 1 GHz) but the same overlap residue (22.6 aF a fin at both
lengths), and 1.4 to 1.8 times the drive; so a bank with the same switched capacitance carries 2.6 times
the residue, and the residue becomes most of a node's load at band 15. With the whole ring at the size of
t4a the band-15 node was heavy enough (about 50 fF effective) that 10 fF more moved it by only 16%. The
overlap at the bottom is the tuning of band 0 (the base footers' control share) against the step to
band 1; the gain over the lock bands is the control share of base and segments together.

Fix: the whole ring 0.85 times t4a's fins (stages 94 / 85, latches 31, band capacitors 124 x 2^k), the
base footer rvt 66 / lvt 30 each, the segments rvt 4 / lvt 15 each per unit (trials t5c, t6a-c, t7a-c; t7c
is the netlist): ss fmax 5.635 GHz, the fault 4.633 GHz (caught as before: 4.64 on the 56 nm ring), the
worst overlap 8.3 to 9.1%, Kvco / f over the lock bands 1.38 to 2.20 /V (circuits/kc_ring.sp's header
and benches/osc/README.md give the runs). Kept from the 56 nm ring's header (its trials outside the tree,
recorded in commits 137e86f and 936c5e7): one plate driver a bit moved the tuning table by at most 2.3%
against a driver a node and bit; stage 4's pmos rvt for the buffer's duty.
