# The logic's stock flow: a detailed-route schedule without the full reroutes cost more, not less

**Seen:** the detailed router's first iteration (stock schedule: ripup mode ALL, 3 maze passes, on the
guides) leaves 816 violations, and its second (ALL again, the tiles shifted by 2 gcells) reroutes the whole
design: 10 min 41 s of the step's 21 min 44 s of CPU (2 threads), down to 24 violations.

**Tried:** a PRE_DETAIL_ROUTE_TCL hook (flow/pre_drt.tcl, not kept) that wrapped the stock detailed_route
with -single_step_dr, ran the stock iteration 0 with drt::step_dr, then the stock schedule's iterations 3 on
(ripup mode DRC: only the nets at a violation, 8 maze passes, marker costs, guides not followed), skipping
the stock iterations 1 and 2. The same 5_1_grt.odb, 1 thread, the same hour: iteration 0 as the stock one
(816 violations, 9 min 10 s of CPU); the DRC-mode iteration then took 11 min 40 s of CPU and left 102
violations, where the stock ALL iteration takes about 10 to 11 CPU-minutes and leaves 24. Stopped.

**Cause:** an iteration's CPU is the tiles it opens, not the nets it rips up: with 816 violations (229 of
them "Recheck" markers at the first iteration's tile borders) nearly every 7 x 7-gcell tile holds one and
is opened either way, and in a DRC-mode tile the 8 maze passes with marker costs cost more than the ALL
mode's 3 on the guides. A cheaper second iteration needs the first to leave violations in fewer tiles.
