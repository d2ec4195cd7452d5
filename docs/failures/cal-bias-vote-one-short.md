# The offset's bias vote one evaluation short of the shift that scales it

**Seen (the review of the issue "A sign-off that fits its time", item 8):** kc_gaincal's bias vote (the
comparator's vote at the kept offset code, which every gain decision subtracts in proportion) took
2^(oslen_lg-1) - 1 evaluations, but bthr scaled it as a vote of 2^(oslen_lg-1): the offset's share was
under-subtracted by 1/2^(oslen_lg-1) (0.8% at the reset oslen_lg 8; half at oslen_lg 2). oslen_lg = 0 was not
refused: its oslen_lg - 1 wraps to 15 (a vote of 2^15 periods scaled as one of half an evaluation).

**Cause:** the vote's end compared n with 2^(oslen_lg-1) - 1 while its first evaluation (n = 0, racing the code's
change) is skipped.

**Fix:** the vote ends at n = 2^(oslen_lg-1): 2^(oslen_lg-1) evaluations in 2^(oslen_lg-1) + 1 periods (a re-trim
is one period longer, 401 at the reset); cfg_err refuses oslen_lg = 0. tests/logic cal-bias-vote-exact-oslen-2 (a
noise-free comparator left with an offset far above the gain signal: the vote minus the share must be exactly 0,
the trim must not move) fails with the old count (the trim ran 16..28) and passes with the fix; cfg-err-bounds
checks oslen_lg 1 / 0. The model's calibration figures in docs/calibration.md are of the design before the change
(not rerun in the start-up grid here).
