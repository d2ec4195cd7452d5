# The plain loop at ff stopped at 3 ps on the circuits of the low-spur configuration, and KLU stopped everywhere

**Seen (CI's run of aa17e04, 2026-12-22, the circuits with kc_pfd's ls gates and kc_cmp's clock XOR):** the loop
bench at ff (the plain loop, ls = 0) stopped with "timestep too small" at 158.2 ns (of about 172) under KLU, then at
the same time with the sparse solver at 3 ps, and ran again at 2 ps (the deck's rerun rule): 1120 s and 1002 s of
transient lost, and the bench the run's critical path. Under KLU the loop's deck also stopped at tt (40.1 ns; 370 s
lost before the sparse run) and the quantizer's twin at tt; the sparse solver ran every rerun and the loop at ss.
ngspice named no node ("cause unrecorded").

**Cause:** not separated (a by-hand loop at ff costs about 20 minutes of a core a try). The same deck and start ran
at 3 ps before this issue's circuits; the new devices on the loop's path at ff are kc_pfd's NOR drivers and NAND and
kc_cmp's transmission-gate XOR on its latch clock.

**Fix:** the loop's and the twin's decks without KLU (the sparse solver from the start), and 2 ps at ff from the
start (benches/loop/deck.sh, tmax), so that no transient is run twice; the presets keep KLU (none of theirs failed).
