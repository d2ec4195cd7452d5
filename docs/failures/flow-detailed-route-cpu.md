# The logic's stock flow: detailed routing alone is over the bench's CPU budget

**Seen:** the flow bench was to cost 5 CPU-minutes, 8 at most (CI's budget is 150 core-minutes and
stood at about 140). Its run with pin access once and the corner-matched divo (45% utilisation, density
0.60, no padding, 2 threads) took 34.9 core-minutes and 20.6 minutes of wall time; the detailed route step
took 28.7 of them (pin access 4 min 17 s, the first two iterations 9 min 27 s and 9 min 58 s, each routing
every one of about 5,400 nets, 930 violations after the first, then 86, 29, 0). Every other step together
took about 5 CPU-minutes, of which about 9 s a step is reading the two corners' libraries.

**Cause:** ASAP7's detailed routing of a 5,000-cell block (about 500 flops, 16-bit counters and the
modulator's adders: 5,015 cells after repair) with the stock router; its first two iterations route the
whole design.

**Tried:** one site of padding each side of every cell with 40% utilisation and density 0.50: pin
access 32 s, the detailed route step 22.3 CPU-minutes, the bench 27.1 core-minutes, 15.9 minutes of wall
time, still routed with 0 violations and timing met at both corners. Kept.

One thread instead of two (a detailed_route of that run's global-route database, first iteration
only): pin access 36 s, the first iteration 8 min 2 s of CPU against 8 min 45 s with two threads, 8% less,
at twice the wall time (the bench would come near its 30 minutes). Not kept.

Later (each a full flow at 1 thread beside a baseline of 5_2_route 1,364 s): a router schedule with
DRC-mode repair in place of the stock second and third iterations, one tie cell for every flop's SETN,
45% and 50% utilisation, MAX_ROUTING_LAYER = M5, ABC_AREA = 1: none took less CPU (flow/README.md, "Not
done"; the notes "a detailed-route schedule without the full reroutes cost more, not less", "one tie cell
for all 506 flops' SETN made detailed routing slower", "a denser die did not route in less CPU either").

**Open:** the bench stays above the budget by 16 to 21 core-minutes (24.3 and 28.7 in the sign-off command's two runs). What is left: fewer nets (the
logic's size, not the flow's), or running this bench outside CI's budget. Fewer router iterations would
leave violations; the constraints are not loosened for CPU.
