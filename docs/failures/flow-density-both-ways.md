# The logic's stock flow: a denser die did not route in less CPU either

**Seen:** at 40% utilisation (a core of 1,297 um2 in a 1,458 um2 die; 56% with the one-site padding, so
the placer raises the density 0.50 to 0.57) the detailed router's iterations took 7 min 27 s, 11 min 31 s,
2 min 25 s and 11 s of CPU (816, 24, 13, 0 violations; 1 thread; 5_2_route 1,364 s). An earlier try at 25%
(density 0.35) had a slower first iteration and was stopped.

**Tried:** (1 thread each, padding kept, nothing else changed)
- 45% utilisation, density 0.68 (a core of 1,159 um2, 62% with padding): global route 18,167 um against
  18,876; iterations 9 min 06 s (780 violations), 10 min 38 s (61), 5 min 03 s (37), 54 s (1), then a 5th
  and a 6th iteration still at 1 violation when it was stopped: already 26 CPU-minutes in the router. The
  baseline's router, rerun on its own global route in the same hour (the host was slower than in the
  7 min 27 s run): 8 min 48 s, 11 min 25 s, 2 min 14 s, 10 s (816, 24, 13, 0), 22 min 39 s in all.
- 50% utilisation, density 0.75 (a core of 1,038 um2, 70% with padding; global route 17,941 um): 10 min
  18 s for the first iteration, 831 violations; stopped.

**Cause:** the router's CPU follows the pins and the violations a tile holds, not the die's area: fewer,
fuller tiles cost as much or more, and the denser placement left more violations after the second
iteration (61 against 24), which the later iterations then pay for. 40% stays.
