# The DAC gain calibration

The IP's one special technique cancels the pump charge of the modulator's accumulated quantization error E
with a feed-forward DAC pulse every reference period. The cancellation holds only while the DAC's charge
per unit of E equals the pump's, so the DAC gain is calibrated in the background through the split loop
filter ("A Calibration Technique for Phase Noise Canceling Fractional-N PLLs", Chapter 1 of the reference
dissertation; the split filter, Chapter 3, section II.B). This page gives the calibration as built: why it
is an integrate-and-dump loop with an offset-trimmed comparator, its numbers, and what the model shows of it.
The logic is logic/kc_gaincal.sv (logic/README.md "Gain calibration"); the circuits are kc_lf (switches),
kc_cmp (comparator with offset trim) and kc_dac (5-bit gain trim); the model is model/ (model/README.md
"Calibration runs", which holds every run behind this page).

## The signal

csel = sgn(E) steers the pump's charge for E and the DAC's cancelling charge into filter half a (E >= 0)
or half b. What the DAC fails to cancel, (1 - g) |E| Icp Tvco a period with g the DAC's gain relative to
the pump's, lands on half a for E >= 0 and is taken from half b for E < 0, so the halves' difference
integrates

    d(va - vb) per period = (1 - g) |E| Icp Tvco / C1h

Over a locked run at word 16.4 the model's mean |E| is 0.331 VCO period, so 1% of gain error gives
0.331 x 100 uA x 243.9 ps / 85 pF = 0.95 uV a period (model, tt; the design review's figure). q = 1 (cala
above calb) means the DAC gain is too low and the trim goes up.

## Why the first design could not converge (design review, item 1)

As first built, the halves' difference was a pure integrator read once a period by a sign comparator that
stepped the trim: a double integrator under bang-bang feedback, which limit-cycles. Its error also rested
on the comparator's offset: 8.5 mV sigma under the mismatch convention, against a signal of about 10 mV
after 20 us at 2% error. The model reproduces both: without the offset trim (os_ovr_en = 1) the
calibration settles within 2% quickly at 0 mV of offset, late or never from 0.5 to 1 mV, and never at 2 to
4 mV (4 to 12% error; model/README.md "Calibration runs", earlier runs).

## The loop as built (the issue "The calibration at every start-up")

logic/kc_gaincal.sv's header is the full description; logic/README.md "Gain calibration" the short one.

1. **Enables.** The comparator's offset trim runs from CLOSE on (it needs only the halves equalised: eq = 1
   joins za-zb, lfa-lfb and cala-calb, and the ring sees their mean, which the join leaves as it is), so it is
   done by about the time the lock detector has seen its 256 good periods; the gain windows run in LOCKED.
   Either freezes with the halves released (eq = 0) when its enable falls (loss of lock, a word change).
2. **Comparator offset trim, then a bias vote.** With eq = 1 the signed 6-bit code os/oss moves one LSB
   against each decision, one step every second period, for 128 steps; the code kept is the mean of the last
   64, rounded. kc_cmp's trim acts on its preamplifier's outputs: 0.241 / 0.325 / 0.187 mV a step referred to
   the input at tt / ss / ff, range +-7.5 / +-10.1 / +-5.8 mV, against 3 sigma of the untrimmed offset of
   3.5 / 4.0 / 3.5 mV at 0.35 V and 5.0 mV at ff, 0.50 V (30 seeds, delvtrand per the mismatch convention;
   circuits/kc_cmp.sp, benches/cmp/mismatch.sh). The rounding and the mean's own error leave up to about one
   LSB, which at ss is 0.33 mV against a gain signal of about 0.08 mV a 1% at the end of a 128-period window:
   the model's grid showed runs decided the wrong way by it (docs/failures/cal-offset-residual-bias.md). So a
   vote of the comparator at the kept code follows, 128 periods with eq = 1: bias = ups - downs. The
   comparator's noise (0.36 to 0.48 mV rms in the fits) is far above the residual, so the vote is linear in it,
   and each gain decision is taken against bias x (its evaluations / 128) instead of 0.
3. **Integrate and dump, with a dead band.** Each gain window dumps the difference (eq = 1 for 16 periods; the
   switch's differential time constant is 6.9 / 11.8 / 3.7 ns at tt / ss / ff), then integrates for M periods
   and votes over its last quarter (M/4 evaluations). The trim moves only when the vote's margin over the
   offset's share is at least 2 sqrt(M/4), twice the noise of a vote with no signal: noise alone crosses that
   one way about 2% of the time, and against a signal far less. A vote inside the band says the balance is
   within about a step (less in a longer window) and moves nothing.
4. **Binary search, then tracking.** Steps 8, 4, 2, 1 from trim 16, every window 128 periods; a vote in the
   dead band moves nothing and the step still halves, so a start within a step of the balance stays there (the
   first design's coin flip, docs/failures/cal-search-coin-flip.md). Tracking: +-1 steps in windows from 256
   periods, doubling after each vote in the dead band, up to 2048; a decisive vote keeps the length, since the
   balance is then a step or more away where short windows decide well. A search left k steps off is repaired
   in about k windows of 1.1 us; next to the balance the windows grow until the trim rests there.
5. **Signal.** The divider domain counts the edges whose |E| >= 1/8 VCO period (kc_requant's flop big, an
   8-bit Gray count in kc_divmon, synchronised into the reference domain). A window with fewer than M/4 such
   edges has too little to correlate; a window with cancellation off has no DAC charge to weigh. Either moves
   nothing and advances nothing (state 9). At word 16.4, 0.77 of the edges have |E| >= 1/8; at 16.002 the
   slow pattern leaves some 128-period windows with half the usual signal, which still passes.
6. **Ends and cal_fail: reach tests.** A decisive tracking decision beyond trim 0 or 31 starts reach tests:
   512-period windows at the end code with no move. At trim 0 (the DAC too strong) kc_requant drops the DAC's
   pulse on one divider edge in 53 (a counter modulo a prime, so that the dropped edges step through every
   phase of the modulator's pattern; a random pick spread the threshold by about 30% over 512 periods), so the
   test asks whether g(0) x (1 - 1/53) is still above 1, i.e. whether the residual exceeds 1.89%. Two failed
   tests in a row raise cal_fail; a passed test gives cal_done and tracking resumes. At trim 31 (the DAC too
   weak) nothing is stronger than the end code, so a test that still asks up fails whatever the residual
   (below, "Not done here").
7. **Trim.** kc_dac's trim is binary-weighted mirror segments, 5 bits: by fin count 0.773 to 1.213 of trim
   16 over codes 0 to 31, 1.418% a step (kc_dac's header). From static currents (benches/dac/mismatch.sh's
   nominal run, 2026-12-19, kc_dac of 30f62f9): 0.780 to 1.204 at tt, 0.786 to 1.195 at ss, 0.778 to 1.207 at
   ff (1.37 / 1.32 / 1.38% a step).

Why these numbers:
- The residual is the trim step: tracking rests on or toggles between the two codes next to the balance, so
  the mean |g - 1| is about half a step (0.7%) and the largest one step (1.4%), inside the specification's 2%.
- The search's windows decide errors of a few steps at 128 periods; the dead band makes a smaller error a hold,
  not a wrong step, and tracking's short first windows finish what the search leaves.
- Time from pll_en (the logic's counts): SETTLE 1.02 us, band search about 1.2 us, CLOSE to lock about
  1.0 us (the offset trim and bias vote, 16 + 256 + 128 periods, run from CLOSE's start and end at about
  3.9 us), the search's four windows 4 x (16 + 128) periods = 2.3 us: the search ends at about 6.2 us, and
  each repair after it costs a tracking window (1.1 us at 256 periods).

## The status bits (dout, logic/README.md)

| output | means |
|---|---|
| state 6 CAL_OS | locked, the offset trim (begun in CLOSE) still running |
| state 7 CAL_SEARCH | locked, the binary search |
| state 8 CAL_TRACK | locked, tracking (and the reach tests at an end code) |
| state 9 CAL_HOLD | locked, the calibration holding its trim: the last window saw too few edges with \|E\| >= 1/8 (an integer word) or cancellation is off; it resumes where it was when a window has signal |
| cal_done = 1 | the trim is next to the balance: two opposite decisive +-1 decisions (bracketed), or a vote in the dead band in a window of 512 periods or more, or a passed reach test at trim 0; 0 at start, after cal_fail, and at each new lock after a freeze (the operating point may have moved) |
| cal_fail = 1 | two reach tests in a row found the gain out of reach (sticky until pll_en falls): at trim 0 the residual above 1.89%; at trim 31 any residual (no ruler there) |

kcsim on the committed tt fit (model, 40 us, seed 1, 5% mismatch unless named; development runs of
2026-12-20 at the issue's final logic):
- integer words 16.0, 15.0, 13.0, 19.0: state 9, trim 16 held, cal_done 0, cal_fail 0 (the logic bench's
  cases int-16.0 .. int-19.0); cancellation off: the same (case cancel-off, 60 us);
- near-integer 16.002 and 16.998: state 8, cal_done 1, within 2% by 4.96 us (cases near-16.002, near-16.998);
- the trim's reach (the end code's residual 2%: x = +29.4% and -19.2% at tt): one step inside at the strong end
  (+27.6%, residual 0.6%): cal_done 1, cal_fail 0; one step outside (+31.1%, 3.4%): cal_fail at 12.5 us; at the
  weak end one step outside (-20.4%): cal_fail at 11.4 us, and one step inside (-18.1%): cal_fail although the
  residual is 0.6% (the listed miss reach-lo-in). `make calfail` (+40%): trim 0, cal_fail at 12.5 us, cal_done 0.
- The same cases in CI's run of 765fee8 (the logic bench, tt) printed the same figures: int-16.0 and cancel-off
  state 9, trim 16, cal_done 0; calfail cal_fail at 12.507 us; reach-hi-in cal_done at 10.40 us, residual 0.60%;
  reach-hi-out cal_fail at 12.507 us (3.41%); reach-lo-out at 11.419 us (3.40%); reach-lo-in cal_fail at 13.531 us
  with a residual of 0.60% (the listed miss).
- Where the strong end's test flips (seeds 1..6): residuals 1.6 to 1.9% are failed by some seeds (the test's
  1.89% less the calibration's own offset of the balance from g = 1, 0.3 to 0.5%), 2.4% and above by every seed
  by 17.8 us (12.5 us in most).

## At every start-up: the grid (model)

The model bench's lock_time_us and cal_error_pct are the worst over a grid: word 16.4, 40 us, seeds 1..20 of
the comparator's noise x DAC gain mismatch -10, -5, 0, +5, +10%: 100 cold starts a corner on the bench's own
fit (`kcsim --grid-seeds 1-20 --grid-mismatch -0.10,-0.05,0,0.05,0.10`, model/grid.h; every run in the bench
folder's grid.csv). Each cell: the worst lock time [runs over 20 us] / the worst mean calibration error.

CI's run of 765fee8 (`bash .ci/run` on a clean clone, 2026-12-20; the same figures to every digit in CI's runs of
8f585b5 and of the final 60ad653; bench model at each corner, its own fit;
build/signoff/kiloclock/spec/model/CORNER/grid.csv holds every run). Each cell: the worst lock time [runs over 20
us] / the worst mean calibration error, over the 20 seeds at that mismatch (the bench's grid_mmK figures):

| corner | -10% | -5% | 0% | +5% | +10% | grid worst (seed, mismatch) | median |
|---|---|---|---|---|---|---|---|
| tt | 7.20 [0] 0.62 | 7.20 [0] 0.72 | 8.29 [0] 0.71 | 7.20 [0] 1.41 | 5.53 [0] 0.96 | 8.29 us (seed 5, 0%) / 1.41% (seed 8, +5%) | 4.96 us |
| ss | 8.29 [0] 0.58 | 9.31 [0] 0.89 | 7.20 [0] 0.75 | 7.20 [0] 0.72 | 8.29 [0] 0.82 | 9.31 us (seed 12, -5%) / 0.89% (seed 3, -5%) | 6.11 us |
| ff | 7.20 [0] 0.68 | 4.96 [0] 0.76 | 7.20 [0] 0.75 | 6.11 [0] 1.01 | 7.20 [0] 0.81 | 7.20 us (seed 17, -10%) / 1.01% (seed 13, +5%) | 4.96 us |

No run of the 300 misses 20 us, and none 10 us (the issue's aim); no run ends without cal_done or with cal_fail.
Against the design review's grid of the first calibration on the committed fits (12 of 300 over 20 us, worst
28.86 us at ss; docs/failures/cal-search-coin-flip.md). The worst calibration error, 1.41% (tt, +5%, seed 8), is a run
whose trim rests on trim 12 (g = 1.0022, the model's best code) until a 2048-period window moves it to 13 (g =
1.0166) at 30.1 us and the next one back at 38.3 us, so the run's last quarter sits mostly on 13 (kcsim by hand
on the committed tt fit gives the same run). A decisive window asked up at a code already 0.2% high: either the
calibration's null lies above g = 1 there or that vote's offset share was off by the bias vote's own error; the
two were not separated. Inside the row either way.

## A word change while running (model)

kcsim --word-at-us 20 --word X (model/README.md "A word change while running"): FRAC then NINT written 20 us
after pll_en, the logic commits on the NINT write, the sequencer searches, closes and locks again (lol stays
0), the calibration resumes. Time from the write to lock with the calibration within 2% (relock_us), committed
fits, seed 1, 5% mismatch, 60 us (development runs of 2026-12-20 at the final logic):

| corner | 16.4 -> 18.2 (band) | 16.0 -> 16.4 (band) |
|---|---|---|
| tt | 3.29 us (7 -> 9) | 4.42 us (5 -> 7) |
| ss | 3.25 us (12 -> 13) | 4.39 us (11 -> 11) |
| ff | 3.24 us (4 -> 5) | 4.44 us (4 -> 4) |

The tt column is also CI's: the logic bench's cases word-16.4-18.2 and word-16.0-16.4 in the run of 765fee8
printed relock_us 3.293 and 4.421 us (lock again after 3.293 and 3.269 us, band 9 and 7 after the change, lol 0,
cal_done again at 26.49 and 28.77 us after pll_en: cleared at the new lock, raised at the next bracket).

From 16.4 the trim is already at the balance (the DAC's ratio barely moves with the word), so the relock is
the sequencer's (settle, search, lock). From the integer word the calibration held trim 16 (state 9) and
resumes its search with the new word's signal: about a microsecond more. The logic bench checks both
(word-16.4-18.2, word-16.0-16.4).

## The trim's cover of the pump-to-DAC ratio (issue "Analog margins")

The trim has to bring the DAC's gain against the pump's, g = 2 I_dac / Icp (1 by design: full scale
Icp/2), back to 1 on a part at 3 sigma of mismatch and with the model's 5% preset mismatch on top: it needs
trim ratios from 1 / (g_hi x 1.05) to 1 / (g_lo x 0.95), with g_lo and g_hi the sample mean minus and plus 3
sample sigma of g. benches/dac/mismatch.sh (`make dac-mismatch CORNER=...`, by hand, not in CI) draws
delvtrand per the mismatch convention (the design note "Mismatch and noise: how the project applies the
specification", section Mismatch; the same generator as benches/cmp/mismatch.sh, now the project's shared
scripts/mismatch-draws.sh, checked byte for byte by tests/mismatch/test_draws.sh) on every transistor of kc_bias, kc_cp (as on main) and kc_dac, seeds 1..30, and reads the
static currents at 0.35 V (up leg on with the DAC sourcing code 63, then dn leg on with the DAC sinking;
g = 2 (Isrc + Isnk) / (Iup + Idn)), against the trim range of the nominal DAC. Schematic, ngspice,
2026-12-19, development runs on the DAC branch at 30f62f9, recorded in commit 3441b51 and not kept (all three
blocks, the default KC_MM_BLOCKS; kc_bias and kc_dac only, the pump without mismatch, KC_MM_BLOCKS="kc_bias kc_dac"):

| corner | mismatch on | g nominal | g mean | g sigma | g_lo .. g_hi | trim needed | trim range | margins low / high | covers |
|---|---|---|---|---|---|---|---|---|---|
| tt | kc_bias, kc_dac | 1.019 | 1.015 | 2.01% | 0.954 .. 1.076 | 0.885 .. 1.103 | 0.780 .. 1.204 | 10.5 / 10.1% | yes |
| ss | kc_bias, kc_dac | 1.031 | 1.028 | 1.48% | 0.982 .. 1.074 | 0.887 .. 1.071 | 0.786 .. 1.195 | 10.1 / 12.3% | yes |
| ff | kc_bias, kc_dac | 1.019 | 1.014 | 2.60% | 0.935 .. 1.093 | 0.871 .. 1.126 | 0.778 .. 1.207 | 9.3 / 8.1% | yes |
| tt | kc_bias, kc_cp, kc_dac | 1.019 | 1.023 | 5.84% | 0.844 .. 1.202 | 0.792 .. 1.247 | 0.780 .. 1.204 | 1.3 / -4.3% | no |
| ss | kc_bias, kc_cp, kc_dac | 1.031 | 1.033 | 4.03% | 0.908 .. 1.158 | 0.822 .. 1.159 | 0.786 .. 1.195 | 3.6 / 3.6% | yes |
| ff | kc_bias, kc_cp, kc_dac | 1.019 | 1.025 | 7.79% | 0.786 .. 1.265 | 0.753 .. 1.340 | 0.778 .. 1.207 | -2.5 / -13.3% | no |

| tt | kc_bias, kc_cp (redesigned), kc_dac | 1.022 | 1.021 | 2.58% | 0.942 .. 1.100 | 0.866 .. 1.117 | 0.780 .. 1.204 | 8.6 / 8.7% | yes |
| ss | kc_bias, kc_cp (redesigned), kc_dac | 1.047 | 1.046 | 1.88% | 0.987 .. 1.105 | 0.862 .. 1.066 | 0.786 .. 1.195 | 7.6 / 12.8% | yes |
| ff | kc_bias, kc_cp (redesigned), kc_dac | 1.018 | 1.018 | 3.41% | 0.913 .. 1.122 | 0.849 .. 1.153 | 0.778 .. 1.207 | 7.1 / 5.5% | yes |
| tt | kc_bias, kc_cp, kc_dac (saturation margins, c8cabf1) | 1.010 | 1.007 | 2.84% | 0.922 .. 1.093 | 0.871 .. 1.142 | 0.779 .. 1.205 | 9.2 / 6.3% | yes |
| ss | kc_bias, kc_cp, kc_dac (saturation margins, c8cabf1) | 1.033 | 1.030 | 2.10% | 0.965 .. 1.095 | 0.870 .. 1.091 | 0.785 .. 1.197 | 8.5 / 10.6% | yes |
| ff | kc_bias, kc_cp, kc_dac (saturation margins, c8cabf1) | 1.007 | 1.003 | 3.68% | 0.893 .. 1.114 | 0.855 .. 1.179 | 0.777 .. 1.208 | 7.8 / 2.8% | yes |
| tt | kc_bias, kc_cp, kc_dac (l = 20n, 8f3ecad) | 1.048 | 1.044 | 3.01% | 0.950 .. 1.139 | 0.836 .. 1.108 | 0.784 .. 1.197 | 5.2 / 8.9% | yes |
| ss | kc_bias, kc_cp, kc_dac (l = 20n, 8f3ecad) | 1.075 | 1.073 | 2.25% | 1.000 .. 1.145 | 0.832 .. 1.052 | 0.788 .. 1.192 | 4.4 / 14.0% | yes |
| ff | kc_bias, kc_cp, kc_dac (l = 20n, 8f3ecad) | 1.030 | 1.027 | 3.91% | 0.907 .. 1.147 | 0.830 .. 1.161 | 0.784 .. 1.198 | 4.6 / 3.7% | yes |

The last three rows are the merged design (the redesigned pump of the same issue, its sources at l = 120n:
benches/dac/mismatch.sh at each corner on main after the merge, build/dac-mm/CORNER, 30 seeds, 2026-12-19):
the trim covers 3 sigma of the ratio plus the 5% preset at every corner, with at least 5.5% to spare (ff,
the high end). The rows above them are the DAC branch's own runs against main's pump of before.
The three rows after them are the circuits of the issue "A clock for a real clock tree", repair 2 (the pump's,
the DAC's and the bias's sources sized for their saturation margins, commit c8cabf1; the same bench, 30 seeds,
2026-12-21, by hand, run folders not kept): the lower current densities raise gm / I, so the ratio's sigma grew
by 0.2 to 0.3 points; the trim still covers every corner, the high end at ff now with 2.8% to spare (kc_cp's
B1 reference runs at 40 uA for it: at 10 uA the ff cover was short by 0.15%, kc_cp's header).
The last three rows are kc_dac redrawn with every transistor at l = 20n (the issue "Every transistor on the kit's
one 20 nm gate"; kc_bias and kc_cp as on the branch's base 74721a4, which that issue redraws too): the same bench,
30 seeds, KC_JOBS=1, 2026-12-22, in the dac26 worktree, run folders build/dac-mm/CORNER not kept. With the
first 20 nm netlist (Mpi 138 fins) g came out 3% lower (ff: g nominal 0.974, sigma 3.92%, margins 9.4 / -3.1%:
the high end not covered); Mpi at 130 fins raises the DAC's current by 6% and the trim covers every corner again,
the high end at ff with 3.7% to spare. These rows hold until the redrawn kc_bias and kc_cp are merged, after which
the bench must be run again.

(kc_dac and kc_bias as committed in 30f62f9; seed 14 of the ss run with all three blocks failed its
operating point under KLU and converged on the bench's rerun with the sparse solver and noopiter. The
static g is 1.9 to 3.1% above 1 because the trim base carries 2.2% more current than the nominal ratio;
the pulse charge is 0.3 to 1.7% above ideal, kc_dac's header.)

What this says:
- kc_bias and kc_dac as redesigned contribute 1.5 to 2.6% sigma (3 sigma 4.5 to 7.8%); on main they gave
  7.9% (kc_bias, its 4-fin l = 80n mirror sources) and 2.5% (kc_dac) at tt (same bench, mismatch on each
  block alone, development runs on main's circuits of 3b2172c, recorded in commit 5c09bac). kc_bias's share
  is now 0.66% (mismatch on kc_bias alone, tt, a development run recorded in commit 5c09bac), kc_dac's about 1.9% (kc_dac alone,
  tt, with the 100-fin references before the last switching-order change, a development run recorded in commit 5c09bac).
- With the pump as it is on main the cover fails at tt and ff: main's kc_cp alone gives 5.8% sigma at tt
  (a development run on 3b2172c's circuits, recorded in commit 5c09bac), and about 7.3% at ff (the quadrature difference of the rows above). The trim
  covers every corner with zero margin when the pump's own sigma is at most about 4.2% (ff; 4.4% tt, 4.7%
  ss), and with 3% of margin at the high end when it is about 3.4% or less (ff; 3.6% tt, 3.9% ss): that is
  the budget left for the pump's redesign (another helper's block, run here as it is on main). (Budget: g_lo
  must stay above
  1 / (0.95 t_max), with the all-blocks mean of g and kc_bias + kc_dac's own sigma taken in quadrature.)
- The trim cannot be widened much further within the 2% row: 5 bits at 1.418% a step (1.32 to 1.38% as
  simulated) already give a mean residual of about 0.7% and a largest of about 1.4% plus the comparator's
  noise.
- g's nominal moves by 1.2% from ff to ss; the preset 5% and the 3-sigma spread are taken about each
  corner's own mean.
- These are static currents; the pulse charge (the model fit's code table) differs from them by the
  transient terms, the same on every seed to first order (kc_dac's window bench shows them).

### The model on the redesigned DAC and bias

(Runs on the calibration as it was before the issue "The calibration at every start-up": binary search in
windows of 128 to 1024 periods, tracking at 2048, cal_fail after four windows beyond an end; kept as the record of
the DAC's and bias's redesign.)

`benches/model/fit.sh DIR ss` (KC_FIT_JOBS=2, 2026-12-19, at 74cd261, clean; 147 s wall, 253 s
of ngspice CPU with the other helpers' runs on the machine; the DAC's decks 26 / 13 / 9 s for the code
table, the other voltages and the trim; every fit value equal to the development run at 30f62f9 recorded in commit 970a918),
then the model as benches/model/run.sh does (KC_FIT_DONE=1 on that fit): cal_error_pct 0.820,
lock_time_us 12.421, cancel_gain_db 3.852, jitter_ps 2.864 (word 16.4, 5% preset, calibration on, 40 us);
bandwidth and phase margin as on main's fit. The fit's trim: 0.788 .. 1.192 of trim 16, monotonic (the
fit's new check); its DAC LSB at 0.20 / 0.275 / 0.35 / 0.425 / 0.50 V: 0.3935 / 0.3930 / 0.3933 / 0.3886 /
0.3637 fC sourced, 0.3918 / 0.3953 / 0.3941 / 0.3939 / 0.3934 fC sunk (the source falls outside the window at
0.50 V, ss). On main's committed ss fit (tests/cases/model/fit_ss.txt) the same run gives 0.455 / 8.261 /
3.562 / 2.996. On the new ss fit, kcsim with a preset of +40% (make calfail's case; 80 us): the trim runs to
0, cal_error 11.4%, cal_fail rises at 53.7 us. Presets inside the widened trim calibrate: +20% to 0.58% (trim
2), +15% to 0.78% (trim 6), -10% to 0.76% (trim 24), -15% to 0.38% (trim 28), cal_fail 0 (40 us each).
At tt (`benches/model/fit.sh DIR tt`, at 970a918, clean; 139 s wall, 242 s of ngspice CPU):
cal_error_pct 0.949, lock_time_us 12.257, cancel_gain_db 6.720, jitter_ps 2.202 (main's committed tt fit:
0.483 / 5.985 / 6.517 / 2.257); trim 0.781 .. 1.203, monotonic; +40% fails at 53.5 us (trim 0).
At ff (`benches/model/fit.sh DIR ff`, at 970a918, clean; 183 s wall, 326 s of ngspice CPU):
0.898 / 12.257 / 8.667 / 1.831 (main's committed ff fit: 0.380 / 5.985 / 8.563 / 1.848); trim 0.780 .. 1.205,
monotonic; +40% fails at 53.5 us (trim 0). frac_spur_dbc printed -52.26 at ff: the model found no line 10 dB
over the floor and printed its detection bound (its comment line says so); frac_spur_max_dbc -41.36 against
-41.15 on main's ff fit.
The lock time moves between 6.1 and 12.4 us from preset to preset (the calibration's search windows);
still inside the 20 us row. Runs of intermediate netlists on the way (5c09bac: 0.569 / 6.149 / 3.844 /
2.866 at ss; 35c77b4 at tt 0.749 / 8.097 / 6.727 / 2.200 and ff 0.807 / 8.097 / 8.645 / 1.836) were
development fits whose folders are not kept.

## The offset trim over temperature (the issue "A clock for a real clock tree", repair 6)

**The drift, measured** (schematic: `make cmp-drift`, benches/cmp/drift.sh, 2026-12-21, on kc_cmp as committed; the
cmp bench's binary search inside one transient, 4 uV resolution; tt models at 0.7 V, inputs at 0.35 V; a part with
3.5 mV of threshold offset on the input device Nmpa, about the mismatch bench's 3 sigma at tt, 3.49 mV; 5.5
CPU-minutes):

| | 25 C | 125 C | -40 C |
|---|---|---|---|
| untrimmed offset (mV) | -3.504 | -3.488 | -3.504 |
| trim step (mV a code, from code 31 of each sign) | 0.2410 | 0.3126 | 0.1944 |
| residual with code +14 held (mV), the code trimmed at 25 C | +0.070 | +1.148 | -0.617 |
| drift of the trimmed offset from 25 C (mV; % of the 3.5 mV trimmed) | 0 | +1.078 (+30.8%) | -0.688 (-19.6%) |

The step follows absolute temperature (0.3126 / 0.2410 = 1.297, 398 / 298 = 1.336; -40 C: 0.807 against 0.782) and
the offset does not, so the code's correction grows by about 30% from 25 to 125 C: a code set at 25 C leaves 1.15
mV, 33% of the offset, at 125 C, the issue's figure. (Code 14 is the one of 13, 14 and 15 with the smallest
residual at 25 C, 0.07 mV; round(3.504 / 0.2410) = 15 leaves 0.31 mV: the trim's range compresses towards code 31,
kc_cmp's header, so the mid-scale codes are a little larger than the code-31 step.) At ss the step is larger and
the 3-sigma offset too (4.0 mV at 0.35 V), so the same 30% is about 1.2 mV there.

**The choice: re-trim in the background, by default.** Two ways were open: make kc_cmp's step independent of
temperature, or trim again while running. The step scales as n kT/q because the trim is a ratio of resistors on the
preamplifier's outputs referred through its gm; a step that does not would need the legs switched into a current
set by a temperature-stable reference, which kc_cmp does not have (kc_bias's 10 uA is what the preamp runs on), a
new mismatch term and area, and it would still hold the code right only for an offset that does not move itself.
The re-trim needs no analog change, costs 1.2% of the tracking time once the windows are long (at most 9%), and
follows any drift of the offset whatever its cause. The old os_refresh (one bang-bang offset step at the end of each dump) could not simply
be switched on: its step moved the code, and the residual, by an LSB from window to window (0.19 to 0.33 mV against
a gain signal of about 0.1 mV a 1% at 128 periods) while the bias vote stayed the one measured at the start-up code.

**What os_refresh does now** (logic/kc_gaincal.sv; reset 1, logic/kc_regs.sv's OSREF_RST): after every 16 tracking
windows the whole offset trim again, as at start-up: the dump (16 periods), 128 steps from the code held, the mean
of the last 64, and the bias vote at the kept code (128 periods), 401 periods (1.6 us) in all (400 until the issue "A
sign-off that fits its time", whose bias vote takes the 2^(oslen_lg-1) evaluations its threshold assumes, one more;
the model runs of this section are of the logic before that change), with the gain trim
held and the halves equalised; tracking then resumes with its window length and history as they were (a re-trim is
phase OS, state 6, while LOCKED). Code and bias are renewed together. A loss of lock or a word change freezes it as
before. With os_refresh = 0 the start-up trim is held for ever, as the old default did.

**In the model** (kcsim on the committed fits tests/cases/model/fit_{tt,ss,ff}.txt, by hand, 2026-12-21: `--fcw 16.4
--dac-mismatch 0.05 --cal on --time-us 400 --cmp-offset-mv 4 --cmp-drift-us 20 --cmp-drift-mv +-1.2 --seed 1..5`,
10 runs a cell; the calibration error over the last quarter of the run, 300 to 400 us; os_refresh off by `--reg
6=25271`, the reset word less bit 12; 2.0 CPU-minutes in all):

| corner | os_refresh on: worst cal_error / worst max abs(g - 1) (%) | off: the same (%) | on, no drift: worst cal_error (%) | locked, cal_done at the end |
|---|---|---|---|---|
| tt | 0.64 / 1.66 | 0.93 / 1.66 | 0.64 | 10 of 10 in each cell |
| ss | 0.70 / 0.83 | 1.59 / 2.26 | 0.70 | 10 of 10 |
| ff | 0.74 / 1.19 | 1.01 / 1.74 | 0.74 | 10 of 10 |

With the re-trim the drift leaves the calibration error where it is without a drift (in the ss run of seed 1 with
+1.2 mV the re-trims fall at 101 and 235 us after pll_en, 16 tracking windows apart, most of them 2048 periods
long, and move the code from -13 to -16 and then -17: 1.2 mV is 3.8 of ss's 0.316 mV steps); without it the
error grows by up to 0.9 points at ss, where the step and the noise are largest. The move of 1.2 mV is a little
more than the +1.08 and -0.69 mV measured at tt above, about what ss's larger step and offset give. The model
bench (benches/model/run.sh) prints the same run, seed 1, +-1.2 mV, as cal_error_osdrift_pct (the worse sign) and
lock_osdrift at each corner:

| corner | cal_error_osdrift_pct | lock_osdrift | the run |
|---|---|---|---|
| ss | 0.695 (-1.2 mV; +1.2 mV: 0.691) | 1 | `KC_FIT_JOBS=1 bash benches/model/run.sh ss` on its own fit, 2026-12-21 00:10, CPU 358.1 + 7.1 s (the whole bench) |
| tt | 0.415 (both moves the same to 6 digits) | 1 | `KC_FIT_JOBS=1 bash benches/model/run.sh tt`, own fit, 2026-12-21 00:22, CPU 410.8 + 8.0 s |
| ff | 0.745 (-1.2 mV; +1.2 mV: 0.731) | 1 | `KC_FIT_JOBS=1 bash benches/model/run.sh ff`, own fit, 2026-12-21 00:29, CPU 560.5 + 8.4 s |

The same bench runs' start-up grids (100 cold starts a corner, os_refresh on): lock_time_us 8.285 / 9.309 / 7.197
and cal_error_pct 1.407 / 0.886 / 1.013 at tt / ss / ff (the specification's 20 us and 2%; CI's run of 60ad653:
8.29 / 9.31 / 7.20 us and 1.41 / 0.89 / 1.01%), cal_done_missing 0 and cal_fail_count 0 at each.

The start-up grid on the committed fits (100 cold starts a corner, 40 us) gives the same lock_time_us and
cal_error_pct with os_refresh on as with it off, to every digit printed (tt 8.285 us / 1.407%, ss 9.309 us /
0.886%, ff 7.197 us / 1.013%): the first re-trim comes about 100 us after pll_en, past the grid's 40 us.
In steady tracking a re-trim costs 401 of every 16 x 2064 periods (1.2%; 9% while the windows are 256 periods).
The logic bench (`make logic-bench`, 2026-12-21): failures = 0, cases = 32, listed_misses = 2 (the two checks of
reach-lo-in, as before); the logic's own tests 80 passed, 0 failed, their state-code check now taking the
re-trim's 6 and 8 after the first 8.

## Not done here

- No transistor run of the calibration: the loop bench runs 40 reference cycles with the calibration off;
  cold start and calibration are judged on the model, as the specification says.
- The weak end's reach test has no ruler: at trim 31 no DAC code is stronger, so cal_fail rises for a balance
  past 31 whatever the residual, also inside the row (the logic bench's listed miss reach-lo-in, signoff/pending
  cal-fail-weak-end). A stronger code beyond the trim's range (a sixth, small segment in kc_dac) or a scale of
  the DAC code in the requantizer (which today's timing at the fast corner cannot take on the E -> d path)
  would give it one.
- The strong end's threshold is 1.89% of the DAC's own gain plus the calibration's own offset of the balance
  from g = 1 (0.3 to 0.5% in the model), so residuals from about 1.6% to 2% may be failed: a conservative flag,
  not the row's exact edge.
- The grid is the model's, on each corner's fit; the comparator's offset is the fit's (0 mV, the trim's
  residual is what the grid sees) and runs with offsets of +3 and -4.5 mV were made by hand only (development
  runs of 2026-12-20: worst 9.3 and 10.4 us, ss).
