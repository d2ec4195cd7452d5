# The calibration's search took a coin flip for a decision: 12 of 300 start-ups missed 20 us

**Seen (the design review, kcsim on the committed fits, word 16.4, seeds 1..20 x DAC mismatch -10..+10%):**
8 of 20 seeds at tt with 0% mismatch, 1 at ss (-5% and 0%) and 2 at ff (0%) locked with the calibration within
2% only after 20 us (worst 28.86 us at ss); the sign-off's lock_time was one run (seed 1, +5%), which missed it.

**Cause:** when the starting trim lies within about one step of the balance (g = 1.009 at tt with 0% mismatch:
0.65 step), the first 128-period window's vote decides an error that is smaller than its noise, so it is a coin
flip. The binary search (steps 8, 4, 2, 1 in windows of 128, 256, 512, 1024) could not repair a wrong early
step: seed 7 at tt went 16 -> 24 -> 20 -> 18 -> 17 (2.27% off) and tracking, at 2048 periods (8.26 us) a
step, needed one window to come back (locked at 20.54 us).

**Fix (logic/kc_gaincal.sv, the issue "The calibration at every start-up"):**
- a dead band: a decision moves the trim only when the vote's margin over the offset's share is at least
  2 sqrt(M/4), twice the noise of a vote with no signal; inside it the trim stays (in the search the step still
  halves), so a trim within about a step of the balance is left there instead of thrown a step off;
- the search's windows all 128 periods (the dead band makes the longer ones unnecessary), and tracking's first
  windows short: 256 periods, doubling after each vote in the dead band up to 2048, the same length after a
  decisive one, so a search left k steps off is repaired in about k windows of 1.1 us;
- the offset trim started in CLOSE (it needs only the halves equalised), so the search starts at lock.

Tried and not kept (model grid, 300 start-ups each, development runs of 2026-12-20 not kept): tracking windows
doubling every window from 256 without a dead band (worst 13.0 us at ss: a wrong decision at 512 periods next to
the balance cost a 1024-period window); windows shortened again after two moves the same way (worse: 33.3 us at
ss, the trim wandered one code each side of the balance at 256 periods); windows doubling only at a reversal
(worst 11.5 us); doubling unless three quarters of the vote agreed (worst 14.6 us). The dead band brought the
worst to 9.3 / 7.2 / 8.3 us (ss / ff / tt, committed fits); the sign-off figures are CI's (docs/calibration.md).
