# Loop bench: the preset run's frequency window did not hold below about 3.7 GHz

**Seen.** At the review of c09a182 (issue "A sign-off that fits its time", part 11): copies of the loop deck
at words 13.37 (ff, band 2) and 12.8 (ss, band 8) stopped in their first preset run with `kcmeas: error: freq:
30 rising edges, need 33` (31 at 12.8).

**Cause.** Every preset run was 9 ns long and kcmeas freq skipped 16 rising edges and counted 16 periods: 33
edges, which 9 ns holds only down to 3.67 GHz (and the first run, at the fixed 0.33 V, may run below the
target).

**Fix.** benches/loop/deck.sh (pre_tstop): each preset run is at least 33 periods long at 0.9 times the word's
target frequency and at 0.97 times the fit's ring table's frequency at the run's voltage (the first run, at the
fixed 0.33 V, may lie below the target), in 0.1 ns steps, and never shorter than 9 ns: 9 ns at 16.4 at every
corner as before, 11.5 ns at 12.8. `make loop CORNER=ss WORD=12.8` then locked (docs/loop.md, "The bench for
less").
