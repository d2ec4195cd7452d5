# Loop bench: locked = 0 at word 19.199 from the MASH pattern's residue, not the loop

**Seen.** At the review of c09a182 (issue "A sign-off that fits its time", part 11; a copy of the deck with
NINT 19, FRAC 13042, ss, band 14, 40 cycles; the review's run, not repeated here as such): the phase less
E * Tvco settled from 20.2 ps to 1.4 ps, drift 2.51 ps, pe_max 133 ps, step_error_pct 3.77, yet the bench
printed `locked = 0`: kcmeas loop read fdiv_err 2662 ppm over the 20-period window.

**Cause.** The MASH mode's criterion was made on pe as measured. Its divider period over 20 whole periods
carries (E(last) - E(first)) Tvco / 20 of the modulator's pattern, which is zero only when the pattern's
period divides the window (16.4: period 5). At 19.199 E moved by 1.02 VCO periods between the window's ends:
212.5 ps over 80 ns = 2656 ppm. The half-window means carry the pattern the same way.

**Fix.** benches/loop/run.sh judges lock on pe less E * Tvco in both modes (kcmeas loop --pattern, E from the
logic's own m in the run), as the bench loop_sq already did, and prints the figures as measured beside them
with the prefix raw_. Known-answer tests in make meas-test (tests/meas/test_meas.cpp): a MASH 1-1-1 series at
19.199 with a 20 ps delay reads -2552 ppm and locked = 0 as measured, locked = 1 with --pattern; 300 ppm slow,
fdiv_err +300 ppm and locked = 0 with --pattern; a pattern file cut short or missing fails.
