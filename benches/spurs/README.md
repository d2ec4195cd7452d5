# benches/spurs: the command bench `spurs` (the fractional-spur set of the sign-off)

    benches/spurs/run.sh [CORNER]     the bench: its own fit (benches/model/fit.sh DIR CORNER spur), the set, the rows
    make spurs-bench CORNER=tt        the same by hand, in build/spurs-bench/CORNER
    make spurs-bench-test             the bench around a made-up kcsim (tests/model/test_spurs_bench.sh; in make test)
    make spurs CORNER=tt              the full set (scripts/spurs.sh): every word at 2^21 periods, cancellation on and
                                      off, with the table and plots of docs/spurs.md; not a sign-off bench

The issue "A sign-off that fits its time" took the set out of the model bench (which ran it at every corner, and
again in the comparator fault's three reruns, for about 715 CPU-s a corner) and made it a bench of its own that
finds the same worst case for less. Under the sign-off command it reads the corner's header and leaf netlist
from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR; by hand it writes the header with
scripts/header.sh and collects the leaves from circuits/. It reads no other bench's results and writes no cache.

## What it runs

1. **The fit, less what the set does not read.** `benches/model/fit.sh DIR CORNER spur`: the model bench's block
   benches without the ring's noise bench (ring_noise.sh: its ISF kick runs and .noise, about 65 CPU-s of the
   fit's 314 at tt) and without the pump's and DAC's .noise decks (about 3 CPU-s); the comparator's .noise deck
   stays, since the calibration's cold start draws the comparator's noise (cmp_noise_mv). The fit is marked
   `# subset spur` and kcsim serves it for `--spur-set` only (model/README.md): the set's spectra are the modulator
   path's alone (model/openloop.h) and read no noise key.
2. **Short records of every word.** The 64 words of tests/cases/model/spur_words.txt, three modes (mash: the MASH 1-1
   in the plain loop; sq: the segmented quantizer as the register map sets it, in the low-spur configuration, CTRL sq
   and ls; lin: the MASH 1-1 in the low-spur configuration, CTRL ls; docs/spurs.md "The low-spur configuration"),
   cancellation on, both pump cases (nominal; 3sigma, benches/model/spur_shift.sh), each a
   cold start (5% DAC gain mismatch, calibration on, 40 us) and then the logic on open loop for 2^19 periods
   (2^18-period segments, 954 Hz bins).
3. **Long records where the worst may stand.** `kcsim --spur-select` picks, in each group (mode, pump case), the
   words whose short figure lies within 3.5 dB of the group's worst; those run again at 2^21 periods (2^20-period
   segments: the full set's records, the same cold start and seeds, so the same case lines as `make spurs`); then
   the selection again against the long records' worst (a long record that fell, say a short bound that was no
   line, can leave other words within 3.5 dB of the new worst), until none is left (at most 4 rounds).
4. **The figures.** `kcsim --spur-merge SHORT --spur-long LONG`: the worst over every case, each long record's case
   in place of its word's short one.

Why it finds the full set's worst: a line's level moves by about 0.1 dB from 2^21 to 2^19 periods and a bound
rises by about 6.5 dB (the review's runs on the committed tt fit, and this bench's own runs, docs/spurs.md "The
sign-off's set"), so a word's short figure is never much below its long one. If the short figure is never more
than E = 1.75 dB below the long one, every word that could hold a group's worst at 2^21 lies within 3.5 dB of the
short worst and is run long, and every word left short lies more than 3.5 dB under a long record's level: the
group's figure is then that of the full set to the digit (with a larger E a missed word can stand at most 2 E - 3.5
dB above it: 0.5 dB for E = 2 dB). The largest E measured here, over every word, mode, pump case and corner, is
1.88 dB (the segmented quantizer's nominal pump at ff, word 13.999: a line at 251.8 kHz a few dB over the short
record's floor); at every corner, mode and pump case the set gave the full set's figure to the digit on the same
fit (docs/spurs.md).

## What it prints

`frac_spur_dbc` (MASH 1-1, plain), `frac_spur_sq_dbc` (the segmented quantizer in ls) and `frac_spur_lin_dbc` (the
MASH 1-1 in ls), each with `_worst_word`, `_worst_frac`, `_worst_hz`, `_worst_pump` (0 nominal, 1 3sigma),
`_is_line` (1 a line, 0 a bound), `_words` and a comment line; for the record `spurs_long_words_mash`,
`spurs_long_words_sq`, `spurs_long_words_lin` (words run long) and `spurs_rounds`. A figure that is a bound above -70
dBc fails the bench (no line found and records too short to place the level).

With the logic of 1997eb8 the ls cold starts did not lock at most of the quantizer's words and at the MASH's lowest
(docs/failures/ls-lock-count-race.md, fixed in the logic by 07d8cc9); a case that ends unlocked or uncalibrated fails
the bench, naming the word. By hand only
(refused under the sign-off command): `KC_SPUR_LS_START=plain` runs the ls modes' cold starts with ls = 0 and their
records in ls (`kcsim --spur-ls-start plain`, a development route, marked in the output), and `KC_SPUR_MODES` another
list of modes (`sq-plain`, the quantizer in the plain loop, prints `frac_spur_sq_plain_*`).
Any failure of the fit or of kcsim, or a figure kcsim does not print, exits non-zero naming it. The bench's CPU
(fit and kcsim, children included) goes to DIR/bench_cpu.txt (scripts/bench-cpu.sh; .ci/run lists it), its
split (fit, short records, long records) to DIR/bench_cpu_parts.txt. Under the sign-off command it runs at nice
19 (scripts/bench-nice.sh) with 8 processes (KC_SPUR_JOBS; 3 by hand) and 8 fit slots; which part runs where
changes no figure (tests/model/test_spurs_bench.sh: the rows with 1 process and with 3 the same).

By hand only (refused under the sign-off command): `KC_FIT_DONE=1` takes the fit already in DIR/fit.txt (so the
set can run on the same fit as `make spurs SPUR_FIT=...`), `KC_SPUR_DIR` another run folder, `KC_SPUR_MARGIN_DB`
another margin.

## CPU

By hand with its own fit (`KC_SPUR_JOBS=3 bash benches/spurs/run.sh CORNER`, commit b22c8fe, 2026-12-21; user +
system, children included): tt 504.6 s (the fit 223.7, the short records 135.3, the long 145.4), ss 470.1 s,
ff 561.8 s; under the sign-off command at tt (`signoff sim signoff/kiloclock.toml spurs --corner tt` with
KC_SPUR_JOBS=3 KC_FIT_JOBS=3, commit c1c97b1) 389.7 s (the fit 168.5). The model bench ran the same rows for
about 715 CPU-s a corner on top of its fit, and again in the comparator fault's three reruns. docs/spurs.md "The
sign-off's set" has every run (command, commit, date) and the comparison with the full set on the same fit.

With the low-spur modes (this issue, "A low-spur configuration"): `KC_SPUR_JOBS=4 KC_FIT_JOBS=4 signoff sim
signoff/kiloclock.toml spurs --corner tt`, one after the other on this machine (2026-12-22, the fit its own on the
circuits of 1997eb8): before (a copy of 1997eb8, modes mash and sq plain) 524.7 CPU-s (the fit 246.6, the short records
118.1, the long 159.9), 3.1 minutes wall, frac_spur_dbc -30.62, frac_spur_sq_dbc -38.12 dBc; after (this branch at
01c5e08's model and 07d8cc9's logic, modes mash, sq in ls, lin) 756.4 CPU-s (the fit 260.3, the short records 190.5,
the long 305.5; 57 of the quantizer's words run long, its worst lines within 3.5 dB of its bounds), 6.1 minutes wall
at a higher machine load: frac_spur_dbc -30.62, frac_spur_sq_dbc -56.28 dBc (16.002, 1.999 MHz, the 3-sigma pump: the
row's -50 met, the stretch -60 not), frac_spur_lin_dbc -49.10 dBc (19.001, 251.8 kHz, nominal: the stretch -50
missed by 0.9 dB). +231.7 CPU-s (+44%) a corner.
