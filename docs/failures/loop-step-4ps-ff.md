# Loop bench: a 4 ps largest step stops the loop at ff

**Seen.** The loop bench with a largest time step of 4 ps (about 61 steps a 4.1 GHz period) at ff (0.735 V,
-40 C) stopped with "Timestep too small" in the loop deck at 90.7 ns of its 170 ns; with 3 ps it stopped in
the open-loop twin. At tt and ss, 4 ps ran to the end and gave every loop figure within 0.25 ps of the 2 ps
runs (schematic, bench loop, development runs of the committed deck with a largest-step override: tt spe
3.03 against 2.79 ps, drift 1.10 against 1.12 ps, 185,128 Newton iterations; ss spe 3.32 against 3.32 ps,
drift 2.28 against 2.25 ps), for about 35% less CPU (tt 22 against 32 minutes, ss 18 against 29, on a
loaded machine).

**Cause.** Not found in full. ff at -40 C has the kit's fastest edges (the TSPC divider's internal nodes);
the fit benches' DAC and comparator decks also stopped there at 4 and 5 ps and ran at 3 ps (the fit bench's
README), while the loop's twin did not run at 3 ps.

**Fix.** The largest step is 4 ps at tt and ss and 2 ps at ff (benches/loop/deck.sh), and a deck that stops
with "timestep too small" at a largest step above 2 ps is rerun once at 2 ps, noted in the run folder's
aborts.txt, so a corner that later needs the smaller step still runs.

**Later (the issue that cut CI's CPU).** The twin's stop at 3 ps was its operating point, not the transient
(docs/failures/loop-op-ff-noopiter.md); with the noopiter rerun the whole ff loop ran at 3 ps (locked, spe_mean
2.06 ps, drift -1.34 ps over 30 cycles, 17 CPU minutes for the bench against about 33 at 2 ps). 4 ps still
stops inside the loop's transient at 90.7 ns, and 4.5 ps at 13 ns; so did 4 ps with rshunt = 1e9 (18.8 ns)
and with 20 fF on the iref pin (30.7 ns). ff runs at 3 ps, tt and ss at 4.8 ps (benches/loop/deck.sh).

**Again (the issue "The logic's flow, the datasheet, and the rest", for CI's CPU).** With the ring of the issue
"Analog margins", 4.8 ps at ff (`KC_TMAX=4.8p bash benches/loop/run.sh ff`, a development run on the committed
deck) stopped before the loop: the first preset run's transient ended "Timestep too small" at 2.96 ns with
each of the four kicks of the ring's outputs, so no operating point chain even started. ff stays at 3 ps.
