# The ring noise check: trnoise cannot be seeded, trrandom cuts the time step

**Seen (building `make ring-noise-check`, 2026-12-20):** a current source `trnoise(1m 1p 0 0)` into 1 Ohm gave a
different record on every run of the same deck, with `.option seed=7` in the deck, with `set rndseed=7` in the
deck's control block and in a .spiceinit, and with `setseed 7`: the check's fixed seeds would not have fixed
anything. `trrandom(2 1p 0 1m 0)` is seeded by `.option seed` (two runs the same, seed 8 another record), but it
holds each sample and jumps between them: the ring's deck with it took 4.4 time steps a picosecond (132,856 rows
for 30 ns at a 1 ps maximum step, 6 minutes of CPU), against one a picosecond without it. A seeded PWL with a
sample every 1 ps still took 4.4 steps a picosecond (ngspice restarts with a small step after each breakpoint).
Also, a later `.option seed` in a deck does not override the header's `.option seed=1`: the first one counts.

**Fix (benches/model/ring_noise_check.sh, kcmeas noisepwl):** the noise is a PWL current written by kcmeas from
std::mt19937_64 with a fixed seed, independent normal samples every 4 ps joined linearly (trnoise's own shape), of
density S below about 50 GHz: S sinc^4(f 4 ps), which the prediction (kcmeas isfjit --pwl-step) weighs harmonic
by harmonic of the ISF (0.2% on the predicted variance at tt). The clean run carries the same PWL at zero
current, so both runs have the same breakpoints. 1.7 time steps a picosecond; about 5 s of CPU a nanosecond of the ring's deck.
