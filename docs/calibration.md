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

## The loop as built

1. **Frozen until lock.** The calibration runs only once the lock detector has seen 256 good periods
   (sequencer state LOCKED), and freezes with the halves released on loss of lock.
2. **Comparator offset trim.** With the halves equalised (eq = 1: kc_lf's transistor switches join za-zb,
   lfa-lfb and cala-calb; the common mode, and so the ring, is untouched), a decision q = 1 means a positive
   offset: the signed 6-bit code os/oss moves one LSB against each decision, one step every second period,
   for 128 steps; the code kept is the mean of the last 64. kc_cmp's trim acts on its preamplifier's
   outputs: 0.241 / 0.325 / 0.187 mV a step referred to the input at tt / ss / ff, range +-7.5 / +-10.1 /
   +-5.8 mV, against 3 sigma of the untrimmed offset of 3.5 / 4.0 / 3.5 mV at 0.35 V and 5.0 mV at ff,
   0.50 V (30 seeds, delvtrand per the mismatch convention; circuits/kc_cmp.sp, benches/cmp/mismatch.sh).
   The untrimmed offset sigma is 1.1 to 1.6 mV (it was 8.5 mV: a resistor-loaded preamplifier with larger,
   longer input devices, gain 3.6 to 4.2).
3. **Integrate and dump.** Each gain window dumps the difference (eq = 1 for 16 periods; the switch's
   differential time constant is 6.9 / 11.8 / 3.7 ns at tt / ss / ff, so 64 ns leaves 0.01% / 0.4% / 0), then
   integrates for M periods (eq = 0) and decides by a vote of the comparator's evaluations over the window's
   last quarter (M/4 decisions, each with its own noise: the vote's noise is about sqrt(M/4) below one
   decision's, so a 0.4 to 0.5 mV rms comparator still decides one trim step at M = 128).
4. **Binary search, then tracking.** Steps 8, 4, 2, 1 with M = 128, 256, 512, 1024 periods (cal_done after
   the last), then +-1 steps with M = 2048 for ever. cal_fail rises after 4 windows in a row that ask
   beyond the trim's end.
5. **Trim.** kc_dac's trim is binary-weighted mirror segments, 5 bits: by fin count 0.773 to 1.213 of trim
   16 over codes 0 to 31, 1.418% a step (kc_dac's header; the issue "Analog margins" widened it from
   0.846..1.144, 0.96% a step). From static currents (benches/dac/mismatch.sh's nominal run, 2026-12-19,
   kc_dac of 30f62f9): 0.780 to 1.204 at tt, 0.786 to 1.195 at ss, 0.778 to 1.207 at ff (1.37 / 1.32 /
   1.38% a step); the model fit's pulse charge: see "The model on the redesigned DAC and bias".

Why these numbers:
- The residual is the trim step: tracking toggles between the two codes next to the balance, so the mean
  |g - 1| is about half a step (0.7% with the widened trim; 0.5% before) and the largest one step (1.4%;
  0.93% before), inside the specification's 2%. With
  ideal blocks (linear DAC, flat pump, no offsets or comparator noise) the model gives the same residual,
  so it is the step's, not a bias of the balance (model/README.md).
- Every search window must decide an error of one step reliably: a wrong decision leaves the search at
  least one step further off than its remaining steps can repair, and tracking then needs one 2048-period
  window (8.2 us) a step. With the vote, 128 periods serve at tt and ff; at ss one run in 105 still goes
  wrong (below).
- Time: from pll_en the sequencer settles for 256 periods with the filter held at vmid (1.0 us), searches
  the band (about 1.2 us), closes and locks (about 1.0 us), trims the offset (1.1 us), and the four search
  windows end 12.3 us after pll_en. So the calibration is within 2% by 6 to 12.4 us in every run but one,
  against the specification's 20 us.

## What the model shows (model, on the committed fits tests/cases/model/fit_{tt,ss,ff}.txt)

`KC_CALRUNS_SETTINGS=as_built bash model/calruns.sh tests/cases/model/fit_CORNER.txt 40`: word 16.4, 40 us,
comparator offsets 0, +-0.5, +-2, +-5 mV (each fit's own comparator noise and trim step), DAC mismatch
-10, -5, 0, +5, +10%, seeds 1..3: 105 runs a corner. Worst over mismatch and seed:

| corner | lock_time_us, worst (offsets 0..+-5 mV) | cal_error_pct, worst mean | largest | cal_fail |
|---|---|---|---|---|
| tt | 12.26 | 0.96 | 1.27 | 0 of 105 |
| ss | 12.42, but 20.68 in 1 of 105 (+0.5 mV, -10%, one seed) | 0.78 | 1.24 | 0 of 105 |
| ff | 12.26 | 0.64 | 0.88 | 0 of 105 |

The offsets move nothing up to +-5 mV (the trim removes them): the calibration's error does not depend on
the comparator's offset within the trim's range, which covers 3 sigma at every corner. At ss the one late
run is the comparator's noise (0.47 mV rms there, the fit) deciding the first window wrong; tracking
repairs it by 20.7 us. That run misses the 20 us row by 0.7 us; the sign-off figure is one run at the
default seed (benches/model/run.sh), so this is stated here as a known margin, not hidden by it.

`make calfail` (the logic bench's case: 40% DAC gain mismatch, beyond the trim's reach): the trim runs
to 0 and cal_fail rises 53.5 us after pll_en (model, tt fit of main, trim -15..+14%). With the widened trim
the case stays outside by design: a 40% strong DAC needs a trim ratio of 1/1.40 = 0.714, and the trim's
lowest code gives 0.778 to 0.786 at every corner (above; 0.788 in the ss fit's pulse charge), 6.4 to 7.2%
short; the case's DAC is not weakened.
The logic bench runs on the committed fits (tests/cases/model), which still hold main's trim table until
the fits are redone after the merge; on the new ss fit, kcsim gives the result in "The trim's cover" below.

The sign-off figures (cal_error_pct, lock_time_us at each corner, from benches/model/run.sh in CI) are in
the README's results table with the run that made them.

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

The last three rows are the merged design (the redesigned pump of the same issue, its sources at l = 120n:
benches/dac/mismatch.sh at each corner on main after the merge, build/dac-mm/CORNER, 30 seeds, 2026-12-19):
the trim covers 3 sigma of the ratio plus the 5% preset at every corner, with at least 5.5% to spare (ff,
the high end). The rows above them are the DAC branch's own runs against main's pump of before.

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

## Not done here

- No transistor run of the calibration: the loop bench runs 40 reference cycles with the calibration off;
  cold start and calibration are judged on the model, as the specification says.
